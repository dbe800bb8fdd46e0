* ladder segment resistance over temperature, high_po against xhigh_po
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* same drawn size, 0.35 um by 50 um
* The xhigh_po body scales with v(sub,r1) and with the field across it, so the
* substrate sits at r1 and 1 V keeps the field term negligible.
vhigh high 0 1
xhigh high 0 0 sky130_fd_pr__res_high_po w=0.35 l=50
vxhigh xhigh 0 1
xxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=50

.control
set num_threads=1
foreach celsius -40 27 125
  reset
  * reset re-applies the deck's options, so the temperature is set after it
  option temp=$celsius
  op
  let r_high = 1/(-i(vhigh))
  let r_xhigh = 1/(-i(vxhigh))
  echo "ladder_tc $celsius $&r_high $&r_xhigh"
end
.endc
.end
