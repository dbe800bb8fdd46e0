* starved inverter stage at a fixed bias current
.param ibias=2u cload=8f
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias diodes, same size and length as the starving devices
.subckt bias_diodes vp vn vdd
Ip vp 0 {ibias}
XDP1 vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XDP2 vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
In vdd vn {ibias}
XDN1 vn vn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XDN2 vn vn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
.ends bias_diodes

* each stage has its own diodes: shared bias nodes are kicked by every stage's edges
Vin in 0 pulse(0 {vdd} 20n 0.5n 0.5n 100n 200n)
Xbias vp vn vdd bias_diodes
Xstage in out vp vn vdd vss starved_inverter
Cload out 0 {cload}
Xbias_dnw vp_dnw vn_dnw vdd bias_diodes
Xstage_dnw in out_dnw vp_dnw vn_dnw vdd vss starved_inverter_dnw
Cload_dnw out_dnw 0 {cload}
Xbias_pull vp_pull vn_pull vdd bias_diodes
Xstage_pull in out_pull vp_pull vn_pull vdd vdd vss starved_inverter_pull
Cload_pull out_pull 0 {cload}

* stopped ring: starving devices off, input at mid supply, en low
Vmid mid 0 {vdd/2}
Xheld mid out_held vdd 0 0 vdd vss starved_inverter_pull
Cload_held out_held 0 {cload}

* stopped with nbias pumped to vdd, as the PLL's charge pump may leave it (review R3-2)
Vdd_forced vdd_forced 0 {vdd}
Xforced mid out_forced vdd_forced vdd_forced 0 vdd_forced vss starved_inverter_pull
Cload_forced out_forced 0 {cload}

* for comparison only, printed without a row: the plain stage stopped the same way,
* and two stages hung on one pair of diodes
Xheld_plain mid out_held_plain vdd 0 vdd vss starved_inverter
Cload_held_plain out_held_plain 0 {cload}
Xbias_shared vp_shared vn_shared vdd bias_diodes
Xshared_a in out_shared_a vp_shared vn_shared vdd vss starved_inverter
Cload_shared_a out_shared_a 0 {cload}
Xshared_b in out_shared_b vp_shared vn_shared vdd vss starved_inverter
Cload_shared_b out_shared_b 0 {cload}

.control
set num_threads=1
tran 0.05n 220n
let half = v(vdd)[0] / 2
meas tran fall_s trig v(in) val=$&half rise=1 targ v(out) val=$&half fall=1
meas tran rise_s trig v(in) val=$&half fall=1 targ v(out) val=$&half rise=1
meas tran fall_dnw_s trig v(in) val=$&half rise=1 targ v(out_dnw) val=$&half fall=1
meas tran rise_dnw_s trig v(in) val=$&half fall=1 targ v(out_dnw) val=$&half rise=1
meas tran fall_pull_s trig v(in) val=$&half rise=1 targ v(out_pull) val=$&half fall=1
meas tran rise_pull_s trig v(in) val=$&half fall=1 targ v(out_pull) val=$&half rise=1
meas tran held_v find v(out_held) at=219n
meas tran held_plain_v find v(out_held_plain) at=219n
meas tran forced_v find v(out_forced) at=219n
meas tran forced_i find i(vdd_forced) at=219n
meas tran fall_shared_s trig v(in) val=$&half rise=1 targ v(out_shared_a) val=$&half fall=1
let fall_ns = fall_s * 1e9
let rise_ns = rise_s * 1e9
let fall_dnw_ns = fall_dnw_s * 1e9
let rise_dnw_ns = rise_dnw_s * 1e9
let fall_pull_ns = fall_pull_s * 1e9
let rise_pull_ns = rise_pull_s * 1e9
let held_pct = held_v / v(vdd)[0] * 100
let held_plain_pct = held_plain_v / v(vdd)[0] * 100
let held_forced_pct = forced_v / v(vdd)[0] * 100
let held_forced_pa = -forced_i * 1e12
let fall_shared_ns = fall_shared_s * 1e9
print fall_ns rise_ns fall_dnw_ns rise_dnw_ns fall_pull_ns rise_pull_ns held_pct
print held_forced_pct held_forced_pa
print held_plain_pct fall_shared_ns
.endc
.end
