* flip-flop nets with round capacitances for the divider charge tests
.subckt flip_flop d clk clear q qb vdd vss
C1 xcore_clkb vss 10f
C2 xcore_master_in vss 2f
C3 xcore_master vss 2f
C4 xcore_master_back vss 2f
C5 xcore_master_series vss 2f
C6 xcore_slave_in vss 2f
C7 xcore_slave_series vss 2f
C8 q vss 2f
C9 qb vss 2f
C10 d vss 1f
C11 xcore_master xcore_slave_in 1f
C12 clk vss 4f
C13 clear vss 3f
.ends flip_flop
