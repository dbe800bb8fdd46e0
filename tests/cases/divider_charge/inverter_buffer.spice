* buffer input with a round capacitance for the divider charge tests
.subckt inverter_buffer in out vdd vss
C1 in vss 5f
C2 out vss 7f
.ends inverter_buffer
