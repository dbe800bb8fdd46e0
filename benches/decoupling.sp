* decoupling: the ring as built beside one with twice the decoupling on nbias and pbias
.include $ROOT/oscillator/trim_table.spice
.param code={trim_table_code(corner_id)}

Ven en 0 {vdd}
Vcode code 0 {code}
Vtrim0 trim0 0 {vdd * (code % 2)}
Vtrim1 trim1 0 {vdd * (floor(code / 2) % 2)}
Vtrim2 trim2 0 {vdd * (floor(code / 4) % 2)}
Vtrim3 trim3 0 {vdd * (floor(code / 8) % 2)}

Vdd vdd 0 {vdd}
Xdut vdd 0 en trim0 trim1 trim2 trim3 clk ring_oscillator
Cload clk 0 70f

* The bias core carries one decoupling capacitor on each net, so one more of each on the
* copy doubles its decoupling.
Vdd_doubled vdd_doubled 0 {vdd}
Xdoubled vdd_doubled 0 en trim0 trim1 trim2 trim3 clk_doubled ring_oscillator
Cload_doubled clk_doubled 0 70f
Xextra_nbias xdoubled.nbias 0 ring_oscillator_bias_core_nbias_decoupling
Xextra_pbias xdoubled.pbias vdd_doubled ring_oscillator_bias_core_pbias_decoupling

* settled bias, rings released from S1 low
.ic v(xdut.s1)=0 v(xdoubled.s1)=0

.control
set num_threads=1
if @vcode[dc] < 0
  echo "Error: corner_id has no row in the trim table"
  quit 1
end
tran 0.3n 700n
let half = v(vdd)[0] / 2

* Cells hung on a net name that the oscillator lacks would load a node of their own,
* which floats at 0 V, and the copy would not be doubled.
let nbias_start = v(xdoubled.nbias)[0]
let pbias_start = v(xdoubled.pbias)[0]
if nbias_start < 0.5 or nbias_start > 2 * half - 0.5 or pbias_start < 0.5 or pbias_start > 2 * half - 0.5
  echo "Error: the doubled copy's nbias or pbias is not a bias net of the oscillator"
  quit 1
end

* five periods after the first two, as in the tune bench
meas tran t_first when v(clk)=$&half rise=3
meas tran t_last when v(clk)=$&half rise=8
meas tran t_first_doubled when v(clk_doubled)=$&half rise=3
meas tran t_last_doubled when v(clk_doubled)=$&half rise=8
meas tran ripple_nbias pp v(xdut.nbias) from=$&t_first to=$&t_last
meas tran ripple_nbias_doubled pp v(xdoubled.nbias) from=$&t_first_doubled to=$&t_last_doubled
let freq_mhz = 5e-6 / (t_last - t_first)
let freq_doubled_mhz = 5e-6 / (t_last_doubled - t_first_doubled)
let shift_pct = (freq_doubled_mhz / freq_mhz - 1) * 100
let ripple_mv = ripple_nbias * 1000
let ripple_doubled_mv = ripple_nbias_doubled * 1000
print freq_mhz freq_doubled_mhz shift_pct ripple_mv ripple_doubled_mv
.endc
.end
