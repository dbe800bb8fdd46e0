* MOS capacitor at mid swing, both well connections
Vdd vdd 0 {vdd}
Vss vss 0 0
Vgvdd gvdd 0 dc {vdd/2} ac 1
Vgvss gvss 0 dc {vdd/2} ac 1
Xvdd gvdd vdd mos_capacitor_vdd
Xvss gvss vss mos_capacitor_vss
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_vdd_ff = -imag(i(vgvdd)) / (2 * pi * 1e6) * 1e15
let c_vss_ff = -imag(i(vgvss)) / (2 * pi * 1e6) * 1e15
print c_vdd_ff c_vss_ff
.endc
.end
