* trim: output frequency at each of the 16 codes in one run, and the steps between them

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut vdd 0 en trim0 trim1 trim2 trim3 clk ring_oscillator
Cload clk 0 70f

* code counter
* An XSPICE ripple counter of the clock's rising edges steps the code every eight
* periods, so that each code runs for a fixed number of periods whatever its
* frequency. done rises after code 15 and stops the run.
Aclk [clk] [clk_logic] threshold
Acount0 count0_n clk_logic NULL NULL count0 count0_n toggle
Acount1 count1_n count0_n NULL NULL count1 count1_n toggle
Acount2 count2_n count1_n NULL NULL count2 count2_n toggle
Acode0 code0_n count2_n NULL NULL code0 code0_n toggle
Acode1 code1_n code0_n NULL NULL code1 code1_n toggle
Acode2 code2_n code1_n NULL NULL code2 code2_n toggle
Acode3 code3_n code2_n NULL NULL code3 code3_n toggle
Afinish finish_n code3_n NULL NULL finish finish_n toggle
Apins [code0 code1 code2 code3] [trim0 trim1 trim2 trim3] pins
Adone [finish] [done] level
.model threshold adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model toggle d_dff(clk_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model pins dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model level dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)

* settled bias at code 0, ring released from S1 low
.ic v(xdut.s1)=0

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE devices are
* present, which makes the run slower. The counter needs no such accuracy, so the
* analog step control is kept as in a deck without them.
set xtrtol=7
stop when v(done) > 0.5
tran 0.3n 16u
let half = v(vdd)[0] / 2
let periods = 8
let skipped = 3
let measured = periods - skipped
let freqs = vector(16)
let code = 0
while code < 16
  let rise_first = periods * code + skipped
  let rise_last = periods * (code + 1)
  meas tran t_first when v(clk)=$&half rise=$&rise_first
  meas tran t_last when v(clk)=$&half rise=$&rise_last
  let freq_mhz = measured * 1e-6 / (t_last - t_first)
  let freqs[code] = freq_mhz
  print freq_mhz
  echo "window 1 $&t_first $&t_last $&freq_mhz $&code" >> crossings.txt
  let code = code + 1
end

* steps as a share of 20 MHz
let code = 0
while code < 15
  let step_pct = (freqs[code + 1] - freqs[code]) / 20 * 100
  print step_pct
  let code = code + 1
end
write crossings.raw v(clk) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end
