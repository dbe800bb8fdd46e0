* MOS capacitor C-V, gate swept with the well at vdd and at vss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cap.spice

* well at vdd
Vwell_vdd well_vdd 0 3.3
Vgate_vdd gate_vdd 0 dc 0 ac 1
Xvdd gate_vdd well_vdd mos_capacitor_vdd_core

* well at vss
Vwell_vss well_vss 0 0
Vgate_vss gate_vss 0 dc 0 ac 1
Xvss gate_vss well_vss mos_capacitor_vss_core

.control
set num_threads=1
option temp=27

* sweep grid, 0 to 3.6 V
let vstep = 0.05
let points = 73
let vg = vector(points) * vstep
* Results start at zero, not at vector()'s 0, 1, 2, so that a point that failed
* to be written is caught by the driver as a non-positive capacitance.
let c_vdd = 0 * vector(points)
let c_vss = 0 * vector(points)

* one AC point per gate voltage
let k = 0
while k < points
  alter vgate_vdd dc = vg[k]
  alter vgate_vss dc = vg[k]
  ac lin 1 1meg 1meg
  let omega = 2 * pi * real(frequency)
  let c_vdd[k] = -imag(i(vgate_vdd)) / omega
  let c_vss[k] = -imag(i(vgate_vss)) / omega
  destroy
  let k = k + 1
end

* table in farads
setplot const
setscale vg
set wr_singlescale
set wr_vecnames
wrdata cv.dat c_vdd c_vss
quit
.endc
.end
