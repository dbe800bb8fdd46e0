* Behavioural stand-in for ring_oscillator in the start-up bench's tests: once en is
* high the clock runs at settled_mhz / early_ratio until settle_time, then at
* settled_mhz. It is not a model of the design.
.subckt ring_oscillator vdd vss en trim0 trim1 trim2 trim3 clk
.param settled_mhz=20 early_ratio=1.5 settle_time=500n
Bcycles vss cycles I = (v(en) > v(vdd) / 2)
+ * (time < settle_time ? settled_mhz / early_ratio : settled_mhz) * 1e6
Ccycles cycles vss 1
Rcycles cycles vss 1e15
Bclk clk vss V = v(vdd) * (0.5 + 0.5 * tanh(40 * sin(2 * pi * (v(cycles) - 0.25))))
.ends ring_oscillator
