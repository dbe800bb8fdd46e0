* ladder_switch: the en switch's drop and the reference current beside the same branch without the switch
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

* The oscillator's ladder current is read from a copy of its ladder held at the same
* voltage, since the ladder has no port of its own to measure through.
Esense sense 0 xdut.ladder_top 0 1
Vsense sense sense_top 0
Xsense sense_top 0 0 ring_oscillator_ladder

* the same reference diode and ladder without the switch; the bank's output sits at vdd,
* where it carries no current
Xbank_free pref_free vdd vdd vdd vdd vdd vdd ring_oscillator_bank
Vfree pref_free free_top 0
Xladder_free free_top 0 0 ring_oscillator_ladder

.control
set num_threads=1
if @vcode[dc] < 0
  echo "Error: corner_id has no row in the trim table"
  quit 1
end
op
let drop_mv = (v(xdut.pref) - v(xdut.ladder_top)) * 1000
let ladder_v = v(xdut.ladder_top)
let current_ua = i(vsense) * 1e6
let current_free_ua = i(vfree) * 1e6
let current_change_pct = (current_ua / current_free_ua - 1) * 100
print drop_mv ladder_v current_ua current_free_ua current_change_pct
.endc
.end
