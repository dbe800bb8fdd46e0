* search: the code nearest 20 MHz by a binary search of the 16 codes, in one run

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* trim pins, set by the search
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Xdut vdd 0 en trim0 trim1 trim2 trim3 clk ring_oscillator
Cload clk 0 70f

* period counter
* An XSPICE ripple counter of the clock's rising edges raises done at the eighth,
* which stops each run, so that every code runs for a fixed number of periods.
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
set appendwrite

* Vectors made before the first analysis stay in the constants plot, which
* every later plot sees, so the search's state lives there. The code is set by
* altering the trim sources, because a reset with XSPICE devices in the circuit
* makes every later run about four times slower.
let v_supply = @vdd[dc]
let target_mhz = 20
let freqs = vector(16) * 0
let low = 0
let high = 16
let runs = 0
let code = 0
stop when v(done) > 0.5

* least code that reaches the target, 16 if none does
while low < high
  let code = floor((low + high) / 2)
  let level0 = v_supply * (code - 2 * floor(code / 2))
  let level1 = v_supply * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = v_supply * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = v_supply * floor(code / 8)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  tran 0.3n 2u
  let half = v(vdd)[0] / 2
  meas tran t_first when v(clk)=$&half rise=3
  meas tran t_last when v(clk)=$&half rise=8
  let measured_mhz = 5e-6 / (t_last - t_first)
  let freqs[code] = measured_mhz
  let runs = runs + 1
  echo "search: code $&code gives $&measured_mhz MHz"
  echo "window $&runs $&t_first $&t_last $&measured_mhz $&code" >> crossings.txt
  write crossings.raw v(clk) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3)
  if measured_mhz < target_mhz
    let low = code + 1
  else
    let high = code
  end
end

* The codes on either side of the target were both measured on the way. The
* result goes to the constants plot so that it prints under its own name.
setplot const
let code = low
if low = 16
  let code = 15
end
if low > 0 and low < 16
  if abs(freqs[low - 1] - target_mhz) < abs(freqs[low] - target_mhz)
    let code = low - 1
  end
end
let freq_mhz = freqs[code]
print code freq_mhz
.endc
.end
