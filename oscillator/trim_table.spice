* Trim table of ring_oscillator. Written by python3 -m oscillator.trim_table; do not edit.
* Best code of each corner at 27 C and 3.3 V, from the search bench on the schematic.
* corner_id  corner    code
*         0  tt           8
*         1  ss          11
*         2  ff           5
*         3  sf           8
*         4  fs           8
.func trim_table_code(id) {id == 0 ? 8 : id == 1 ? 11 : id == 2 ? 5 : id == 3 ? 8 : id == 4 ? 8 : -1}
