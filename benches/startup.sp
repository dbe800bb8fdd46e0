* startup: en rising from the disabled state to the first output period within 5% of the settled period
.include $ROOT/oscillator/trim_table.spice
.param code={trim_table_code(corner_id)} rise=20n

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 {rise} 0 {rise + 1n} {vdd})
Vcode code 0 {code}
Vtrim0 trim0 0 {vdd * (code % 2)}
Vtrim1 trim1 0 {vdd * (floor(code / 2) % 2)}
Vtrim2 trim2 0 {vdd * (floor(code / 4) % 2)}
Vtrim3 trim3 0 {vdd * (floor(code / 8) % 2)}
Xdut vdd 0 en trim0 trim1 trim2 trim3 clk ring_oscillator
Cload clk 0 70f

* period counter
* An XSPICE ripple counter of the clock's rising edges raises done at the 32nd,
* which stops the run.
Aclk [clk] [clk_logic] threshold
Acount0 count0_n clk_logic NULL NULL count0 count0_n toggle
Acount1 count1_n count0_n NULL NULL count1 count1_n toggle
Acount2 count2_n count1_n NULL NULL count2 count2_n toggle
Acount3 count3_n count2_n NULL NULL count3 count3_n toggle
Acount4 count4_n count3_n NULL NULL count4 count4_n toggle
Acount5 count5_n count4_n NULL NULL count5 count5_n toggle
Adone [count5] [done] level
.model threshold adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model toggle d_dff(clk_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model level dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)

.control
set num_threads=1
* analog step control as in a deck without XSPICE devices (benches/tune.sp)
set xtrtol=7
if @vcode[dc] < 0
  echo "Error: corner_id has no row in the trim table"
  quit 1
end
stop when v(done) > 0.5
tran 0.3n 8u
let half = v(vdd)[0] / 2
meas tran t_enable when v(en)=$&half rise=1

* settled period over the last four
meas tran t_settled_first when v(clk)=$&half rise=28
meas tran t_settled_last when v(clk)=$&half rise=32
let settled_ns = (t_settled_last - t_settled_first) / 4 * 1e9

* first period within 5% of it
let edge = 1
let started = 0
while started = 0 and edge < 28
  let next = edge + 1
  meas tran t_edge when v(clk)=$&half rise=$&edge
  meas tran t_next when v(clk)=$&half rise=$&next
  if abs((t_next - t_edge) * 1e9 / settled_ns - 1) < 0.05
    let started = 1
  else
    let edge = next
  end
end
if started = 0
  echo "Error: no output period within 5% of the settled period"
  quit 1
end
let time_us = (t_edge - t_enable) * 1e6
let first_period_ns = (t_next - t_edge) * 1e9
print time_us edge first_period_ns settled_ns
.endc
.end
