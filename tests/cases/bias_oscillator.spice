* Behavioural stand-in for ring_oscillator in the bias benches' tests. It is not a model of
* the design. The clock runs at 20 MHz while en is high, shifted by nbias and pbias.
* nbias is 2 uA into 1 Meg and pbias 2 uA out of 1 Meg from vdd, both collapsing with a
* time constant of 1 us when en falls. Disabled, the supply draws 10 nA plus 20 nA for
* each volt on nbias, and S5 sits 10 mV under vdd for each volt on nbias. S4 follows
* the clock.
.subckt ring_oscillator_bias_core_nbias_decoupling gate vss
Rload gate vss 1Meg
.ends ring_oscillator_bias_core_nbias_decoupling

.subckt ring_oscillator_bias_core_pbias_decoupling gate vdd
Rload gate vdd 1Meg
.ends ring_oscillator_bias_core_pbias_decoupling

.subckt ring_oscillator vdd vss en trim0 trim1 trim2 trim3 clk
Bon on vss V = v(en) > v(vdd) / 2 ? 1 : 0
Bnbias_feed vss nbias I = v(on) * 2u
Rnbias nbias vss 1Meg
Cnbias nbias vss 1p
Bpbias_feed pbias vss I = v(on) * 2u
* pbias hangs from a copy of vdd, so that its current stays out of the supply's
Bpbias_rail pbias_rail vss V = v(vdd)
Rpbias pbias pbias_rail 1Meg
Cpbias pbias pbias_rail 1p
Bcycles vss cycles I = (time > 0) * v(on) * 20e6 * (1 + 0.05 * (v(nbias) - 2) + 0.02 * (v(vdd) - v(pbias) - 2))
Ccycles cycles vss 1
Rcycles cycles vss 1e15
Bclk clk vss V = v(vdd) * (0.5 + 0.5 * tanh(40 * sin(2 * pi * (v(cycles) - 0.25))))
Bsupply vdd vss I = v(on) > 0.5 ? 20u : 10n + 20n * v(nbias)
Bs5 s5 vss V = v(vdd) - 0.01 * v(nbias)
Bs4 s4 vss V = v(clk)
Rs1 s1 vss 1k
.ends ring_oscillator
