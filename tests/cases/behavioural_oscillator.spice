* Behavioural stand-in for ring_oscillator in the bench tests: the clock runs at
* 12 + 0.8 code MHz and draws 20 + code uA. It is not a model of the design.
.subckt ring_oscillator vdd vss en trim0 trim1 trim2 trim3 clk
.param base_mhz=12 step_mhz=0.8
Bcode code vss V = (v(trim0) > v(vdd) / 2) + 2 * (v(trim1) > v(vdd) / 2)
+ + 4 * (v(trim2) > v(vdd) / 2) + 8 * (v(trim3) > v(vdd) / 2)
* cycles counted on a 1 F capacitor from time zero
Bcycles vss cycles I = (time > 0) * (base_mhz + step_mhz * v(code)) * 1e6
Ccycles cycles vss 1
Rcycles cycles vss 1e15
Bclk clk vss V = v(vdd) * (0.5 + 0.5 * tanh(40 * sin(2 * pi * (v(cycles) - 0.25))))
Bsupply vdd vss I = (20 + v(code)) * 1e-6
* the node that the benches release from
Rs1 s1 vss 1k
.ends ring_oscillator
