* charge pump source pair biased from real diodes, up and down held at mid supply
.param iunit=1u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* one unit diode of each kind, the cell's own finger size, fed from the bench
.subckt diodes_big vp vn vdd
Ip vp 0 {iunit}
XDP vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=2
In vdd vn {iunit}
XDN vn vn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=2
.ends diodes_big

.subckt diodes_small vp vn vdd
Ip vp 0 {iunit}
XDP vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
In vdd vn {iunit}
XDN vn vn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends diodes_small

* source_pair has 2 units of 0.84/2 um, source_pair_small 1 unit of 0.42/0.5 um
Xbias vp vn vdd diodes_big
Vup up mid 0
Vdown mid down 0
Xpair up down vp vn vdd vss source_pair
Xbias_small vp_small vn_small vdd diodes_small
Vup_small up_small mid 0
Vdown_small mid down_small 0
Xpair_small up_small down_small vp_small vn_small vdd vss source_pair_small

.control
set num_threads=1
op
let up_ua = i(vup) * 1e6
let down_ua = i(vdown) * 1e6
let mismatch_pct = (up_ua / down_ua - 1) * 100
let vsg_p_v = v(vdd) - v(vp)
let vgs_n_v = v(vn)
let up_small_ua = i(vup_small) * 1e6
let down_small_ua = i(vdown_small) * 1e6
let mismatch_small_pct = (up_small_ua / down_small_ua - 1) * 100
print up_ua down_ua mismatch_pct vsg_p_v vgs_n_v
print up_small_ua down_small_ua mismatch_small_pct
.endc
.end
