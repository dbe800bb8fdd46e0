* divide-by-two flip-flop clocked through the restoring inverter
.param fin=50meg
Vdd vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vss vss 0 0

* ramps as slow as a starved stage's, inverted by the restoring inverter
Vring ring 0 pulse(0 {vdd} 0 8n 8n {0.5/fin - 8n} {1/fin})
Xrestore ring clk vdd vss inverter_restoring
Vclock clk clk_divider 0
Vclear clear 0 pwl(0 {vdd} 60n {vdd} 60.5n 0)
Xff qb clk_divider clear q qb vdd_divider vss flip_flop
Xbuffer q clk_out vdd vss inverter_buffer
Cload clk_out 0 70f

.control
set num_threads=1

* function at 50 MHz in
tran 0.05n 400n
let half = v(vdd)[0] / 2
meas tran cleared_v max v(q) from=10n to=60n
meas tran in_first when v(clk)=$&half rise=10
meas tran in_last when v(clk)=$&half rise=18
meas tran out_first when v(q)=$&half rise=3
meas tran out_last when v(q)=$&half rise=7
meas tran out_fall when v(q)=$&half fall=3
meas tran buffer_rise when v(clk_out)=$&half rise=3
meas tran buffer_fall when v(clk_out)=$&half fall=4
let divide_ratio = ((out_last - out_first) / 4) / ((in_last - in_first) / 8)
let period = (out_last - out_first) / 4
let duty_pct = (out_fall - out_first) / period * 100
let clk_duty_pct = (buffer_fall - buffer_rise) / period * 100
let cleared_pct = cleared_v / v(vdd)[0] * 100
print divide_ratio duty_pct clk_duty_pct cleared_pct

* charge at the ring's 40 MHz
alterparam fin=40meg
reset
tran 0.05n 400n
let half = v(vdd)[0] / 2
meas tran charge_first when v(q)=$&half rise=3
meas tran charge_last when v(q)=$&half rise=7
meas tran supply_q integ i(Vdivider) from=charge_first to=charge_last
meas tran clock_edge when v(clk)=$&half rise=12
let quarter = 0.25 / 40e6
let clock_from = clock_edge - quarter
let clock_to = clock_edge + quarter
meas tran clock_q integ i(Vclock) from=clock_from to=clock_to
let supply_ua = -supply_q / (charge_last - charge_first) * 1e6
let supply_fc = -supply_q / 4 * 1e15
let clock_fc = 2 * clock_q * 1e15
let charge_fc = supply_fc + clock_fc
print supply_ua supply_fc clock_fc charge_fc
.endc
.end
