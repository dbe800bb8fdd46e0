* starved inverter stage at a fixed bias current
.param ibias=2u cload=8f
Vdd vdd 0 {vdd}
Vss vss 0 0
* bias diodes, same size and length as the starving devices
Ip vp 0 {ibias}
XDP vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XDP2 vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
In vdd vn {ibias}
XDN vn vn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XDN2 vn vn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
* the second stage has its own diodes: shared bias nodes are kicked by both stages' edges
Ip2 vp2 0 {ibias}
XDP3 vp2 vp2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XDP4 vp2 vp2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
In2 vdd vn2 {ibias}
XDN3 vn2 vn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XDN4 vn2 vn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
Vin in 0 pulse(0 {vdd} 20n 0.5n 0.5n 100n 200n)
Xstage in out vp vn vdd vss starved_inverter
Cload out 0 {cload}
Xstage_dnw in out_dnw vp2 vn2 vdd vss starved_inverter_dnw
Cload_dnw out_dnw 0 {cload}
.control
set num_threads=1
tran 0.05n 220n
let half = v(vdd)[0] / 2
meas tran fall_s trig v(in) val=$&half rise=1 targ v(out) val=$&half fall=1
meas tran rise_s trig v(in) val=$&half fall=1 targ v(out) val=$&half rise=1
meas tran fall_dnw_s trig v(in) val=$&half rise=1 targ v(out_dnw) val=$&half fall=1
meas tran rise_dnw_s trig v(in) val=$&half fall=1 targ v(out_dnw) val=$&half rise=1
let fall_ns = fall_s * 1e9
let rise_ns = rise_s * 1e9
let fall_dnw_ns = fall_dnw_s * 1e9
let rise_dnw_ns = rise_dnw_s * 1e9
print fall_ns rise_ns fall_dnw_ns rise_dnw_ns
.endc
.end
