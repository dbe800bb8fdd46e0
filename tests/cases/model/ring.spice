* five plain inverters with one stage capacitor and wiring on s1, for the node capacitance tests
.subckt inverter in out vdd vss
XN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
.ends inverter

.subckt capacitor gate vss
XC vss gate vss vss sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1
.ends capacitor

.subckt ring_oscillator vdd vss
Xstage1 s5 s1 vdd vss inverter
Rjoin s1 s1_far 12.5
Xstage2 s1_far s2 vdd vss inverter
Xstage3 s2 s3 vdd vss inverter
Xstage4 s3 s4 vdd vss inverter
Xstage5 s4 s5 vdd vss inverter
Xload s1 vss capacitor
Cground s1_far vss 1f
Ccouple s1 s2 0.5f
Xrestoring s5 restored vdd vss inverter
.ends ring_oscillator
.end
