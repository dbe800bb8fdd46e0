* disabled: en falling from a running ring, as built and with nbias held as a loop filter would hold it
.include $ROOT/oscillator/trim_table.spice
.param code={trim_table_code(corner_id)} fall=300n pump=100n nbias_running=0

Vcode code 0 {code}
Vfall fall_time 0 {fall}
Vtrim0 trim0 0 {vdd * (code % 2)}
Vtrim1 trim1 0 {vdd * (floor(code / 2) % 2)}
Vtrim2 trim2 0 {vdd * (floor(code / 4) % 2)}
Vtrim3 trim3 0 {vdd * (floor(code / 8) % 2)}

* three copies of the oscillator, each on its own supply and enable
Vdd_built vdd_built 0 {vdd}
Xbuilt vdd_built 0 en_built trim0 trim1 trim2 trim3 clk_built ring_oscillator
Cload_built clk_built 0 70f
Vdd_held vdd_held 0 {vdd}
Xheld vdd_held 0 en_held trim0 trim1 trim2 trim3 clk_held ring_oscillator
Cload_held clk_held 0 70f
Vdd_pumped vdd_pumped 0 {vdd}
Xpumped vdd_pumped 0 en_pumped trim0 trim1 trim2 trim3 clk_pumped ring_oscillator
Cload_pumped clk_pumped 0 70f

* Each en falls once its own copy's S4 is above 60% of vdd after the time fall. S5's
* pull-down is then on as the pull takes over, the phase in which a fight between them
* shows (review R3-2). The trip node latches on a capacitor, and it keeps charging once
* it has begun, since S4 may fall again before en is down and would leave the copy
* half enabled.
.subckt trip s4 en
Bcharge 0 charged I = ((time > {fall}) * (v(s4) > {0.6 * vdd}) + (v(charged) > 0.01) > 0)
+ * (v(charged) < 1) * 1m
Ccharge charged 0 1p
Rcharge charged 0 1e12
Ben en 0 V = {vdd} * (1 - min(v(charged), 1))
.ends trip
Xtrip_built xbuilt.s4 en_built trip
Xtrip_held xheld.s4 en_held trip
Xtrip_pumped xpumped.s4 en_pumped trip

* nbias held at its running value throughout, and pumped to vdd after en falls (review R3-2)
Vnbias_held xheld.nbias 0 {nbias_running}
Vnbias_pumped xpumped.nbias 0 pwl(0 {nbias_running} {fall + 30n} {nbias_running} {fall + 30n + pump} {vdd})

* settled bias, rings released from S1 low
.ic v(xbuilt.s1)=0 v(xheld.s1)=0 v(xpumped.s1)=0

.control
set num_threads=1
if @vcode[dc] < 0
  echo "Error: corner_id has no row in the trim table"
  quit 1
end
* running value of nbias from the operating point with en high; a vector made before
* the first analysis stays in the constants plot, which the transient's plot sees
let nbias_op = 0
op
let nbias_op = v(xbuilt.nbias)
alterparam nbias_running = $&nbias_op
reset
tran 0.3n 2.3u
let half = v(vdd_built)[0] / 2
let fall = @vfall[dc]
let end = 2.3u
let settled = end - 100n

* each ring ran before en fell
meas tran built_edges trig v(clk_built) val=$&half rise=1 targ v(clk_built) val=$&half rise=2
meas tran held_edges trig v(clk_held) val=$&half rise=1 targ v(clk_held) val=$&half rise=2
meas tran pumped_edges trig v(clk_pumped) val=$&half rise=1 targ v(clk_pumped) val=$&half rise=2
meas tran nbias_running_avg avg v(xbuilt.nbias) from=100n to=$&fall
meas tran built_disable when v(en_built)=$&half fall=1
meas tran held_disable when v(en_held)=$&half fall=1
meas tran pumped_disable when v(en_pumped)=$&half fall=1

meas tran built_supply avg i(vdd_built) from=$&settled to=$&end
meas tran held_supply avg i(vdd_held) from=$&settled to=$&end
meas tran pumped_supply avg i(vdd_pumped) from=$&settled to=$&end

* A source on a net name that the oscillator lacks makes a node of its own and holds
* nothing. Both sources must carry the nbias diode's current once en is low.
meas tran held_source avg i(vnbias_held) from=$&settled to=$&end
meas tran pumped_source avg i(vnbias_pumped) from=$&settled to=$&end
if abs(held_source) < 10n or abs(pumped_source) < 10n
  echo "Error: a source on nbias carries no current, so it does not reach the oscillator's nbias"
  quit 1
end

meas tran built_s5 find v(xbuilt.s5) at=$&end
meas tran held_s5 find v(xheld.s5) at=$&end
meas tran pumped_s5 find v(xpumped.s5) at=$&end
meas tran built_nbias find v(xbuilt.nbias) at=$&end
let idd_built_na = -built_supply * 1e9
let idd_held_na = -held_supply * 1e9
let idd_pumped_na = -pumped_supply * 1e9
let s5_built_pct = built_s5 / half * 50
let s5_held_pct = held_s5 / half * 50
let s5_pumped_pct = pumped_s5 / half * 50
print idd_built_na idd_held_na idd_pumped_na
print s5_built_pct s5_held_pct s5_pumped_pct
print nbias_op
print nbias_running_avg built_nbias
.endc
.end
