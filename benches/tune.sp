* tune: output frequency with the corner's code from the trim table
.include $ROOT/oscillator/trim_table.spice
.param code={trim_table_code(corner_id)}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcode code 0 {code}
Vtrim0 trim0 0 {vdd * (code % 2)}
Vtrim1 trim1 0 {vdd * (floor(code / 2) % 2)}
Vtrim2 trim2 0 {vdd * (floor(code / 4) % 2)}
Vtrim3 trim3 0 {vdd * (floor(code / 8) % 2)}
Xdut vdd 0 en trim0 trim1 trim2 trim3 clk ring_oscillator
Cload clk 0 70f

* period counter
* An XSPICE ripple counter of the clock's rising edges raises done at the eighth,
* which stops the run, so that every run lasts a fixed number of periods.
Aclk [clk] [clk_logic] threshold
Acount0 count0_n clk_logic NULL NULL count0 count0_n toggle
Acount1 count1_n count0_n NULL NULL count1 count1_n toggle
Acount2 count2_n count1_n NULL NULL count2 count2_n toggle
Acount3 count3_n count2_n NULL NULL count3 count3_n toggle
Adone [count3] [done] level
.model threshold adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model toggle d_dff(clk_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model level dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)

* settled bias, ring released from S1 low
.ic v(xdut.s1)=0

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE devices are
* present, which makes the run slower. The counter needs no such accuracy, so the
* analog step control is kept as in a deck without them.
set xtrtol=7
if @vcode[dc] < 0
  echo "Error: corner_id has no row in the trim table"
  quit 1
end
stop when v(done) > 0.5
tran 0.3n 2u
let half = v(vdd)[0] / 2

* five periods after the first two
meas tran t_first when v(clk)=$&half rise=3
meas tran t_last when v(clk)=$&half rise=8
let freq_mhz = 5e-6 / (t_last - t_first)
print freq_mhz

* S5's 10 to 90% edges, which the flip-flop bench's clock ramps must be as slow as
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
meas tran s5_rise_from when v(xdut.s5)=$&low rise=6
meas tran s5_rise_to when v(xdut.s5)=$&high rise=6
meas tran s5_fall_from when v(xdut.s5)=$&high fall=6
meas tran s5_fall_to when v(xdut.s5)=$&low fall=6
let s5_rise_ns = (s5_rise_to - s5_rise_from) * 1e9
let s5_fall_ns = (s5_fall_to - s5_fall_from) * 1e9
print s5_rise_ns s5_fall_ns
let table_code = @vcode[dc]
echo "window 1 $&t_first $&t_last $&freq_mhz $&table_code" > crossings.txt
write crossings.raw v(clk) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end
