* sleep_short: ready after sleeps of 0.3 to 4 ns, and after a sleep in mid growth
.param seed_mv=0.1 vthr_v=1.6 vcrit=10 ibias_ua=10 code=15 glitch=55n

* supplies through 1 ohm
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* en rises at 1 ns and sleeps for 3 ns from glitch, in mid growth, then for 0.3, 0.5, 1, 2, 3 and
* 4 ns from 75, 130, 185, 240, 295 and 350 ns, each after a ready
Ven en_s 0 PWL(0n 0 0.95n 0 1.05n {vdig} {glitch-5e-11} {vdig} {glitch+5e-11} 0 {glitch+2.95e-9} 0
+ {glitch+3.05e-9} {vdig} 74.95n {vdig} 75.05n 0 75.25n 0 75.35n {vdig} 129.95n {vdig}
+ 130.05n 0 130.45n 0 130.55n {vdig} 184.95n {vdig} 185.05n 0 185.95n 0
+ 186.05n {vdig} 239.95n {vdig} 240.05n 0 241.95n 0 242.05n {vdig} 294.95n {vdig}
+ 295.05n 0 297.95n 0 298.05n {vdig} 349.95n {vdig} 350.05n 0 353.95n 0
+ 354.05n {vdig})
Ren en_s en 1k

* bias reference and mixer bias
Iib 0 ibias {ibias_ua*1u}
Rib ibias 0 1Meg
Vmix mix_s 0 0.45

.include $ROOT/benches/burst_body.inc

.csparam half_vdig={vdig/2}
.csparam ready_up={0.9*vdig}
.csparam period={1.25/2.45e9}

.control
save v(lo_p) v(lo_n) v(ready) v(xdut.bias_en)

* first ready of an undisturbed wake; the mid-growth sleep then starts 1.5 ns before it
stop when v(ready) > $&half_vdig
tran 20p 60n 0 20p
meas tran t_first WHEN v(ready)=$&half_vdig RISE=1
let first_ready_ns = 1e9*t_first - 1
print first_ready_ns
let glitch_at = t_first - 1.5e-9
let wake_growth = glitch_at + 3e-9
set wake_growth = "$&wake_growth"
alterparam glitch = $&glitch_at
reset
delete all
destroy all

* every sleep, stopped once ready is up after the last
stop when time > 354n when v(ready) > $&ready_up
tran 20p 450n 0 20p
let lo = v(lo_p) - v(lo_n)

* sleep that the control holds after an en-low of 0.3 ns: en's fall to the pair's bias enable
meas tran t_rebias WHEN v(xdut.bias_en)=$&half_vdig RISE=1 TD=75n
let min_sleep_ns = 1e9*t_rebias - 75
print min_sleep_ns

* each sleep: ready must fall in it; then its first rise after en and the amplitude over the cycle
* before it
* sleep in mid growth: en low 3 ns from 1.5 ns before the first ready
meas tran t_growth WHEN v(ready)=$&half_vdig RISE=1 TD=$wake_growth
let t_cycle = t_growth - period
meas tran hi_growth MAX lo FROM=$&t_cycle TO=$&t_growth
meas tran lo_growth MIN lo FROM=$&t_cycle TO=$&t_growth
let growth_3ns_ready_ns = 1e9*(t_growth - $wake_growth)
if t_growth < 75e-9
  let growth_3ns_mv = 1000*(hi_growth - lo_growth)/2
  print growth_3ns_mv growth_3ns_ready_ns
else
  echo "growth_3ns: ready did not rise before the next sleep"
end

* en low 0.3 ns from 75 ns
meas tran low_rewake_300ps MIN v(ready) FROM=75n TO=77.3n
meas tran t_rewake_300ps WHEN v(ready)=$&half_vdig RISE=1 TD=75.3n
let t_cycle = t_rewake_300ps - period
meas tran hi_rewake_300ps MAX lo FROM=$&t_cycle TO=$&t_rewake_300ps
meas tran lo_rewake_300ps MIN lo FROM=$&t_cycle TO=$&t_rewake_300ps
let rewake_300ps_ready_ns = 1e9*t_rewake_300ps - 75.3
if low_rewake_300ps < half_vdig & t_rewake_300ps < 130e-9
  let rewake_300ps_mv = 1000*(hi_rewake_300ps - lo_rewake_300ps)/2
  print rewake_300ps_mv rewake_300ps_ready_ns
else
  echo "rewake_300ps: ready did not fall in the sleep or rise before the next one"
end

* en low 0.5 ns from 130 ns
meas tran low_rewake_500ps MIN v(ready) FROM=130n TO=132.5n
meas tran t_rewake_500ps WHEN v(ready)=$&half_vdig RISE=1 TD=130.5n
let t_cycle = t_rewake_500ps - period
meas tran hi_rewake_500ps MAX lo FROM=$&t_cycle TO=$&t_rewake_500ps
meas tran lo_rewake_500ps MIN lo FROM=$&t_cycle TO=$&t_rewake_500ps
let rewake_500ps_ready_ns = 1e9*t_rewake_500ps - 130.5
if low_rewake_500ps < half_vdig & t_rewake_500ps < 185e-9
  let rewake_500ps_mv = 1000*(hi_rewake_500ps - lo_rewake_500ps)/2
  print rewake_500ps_mv rewake_500ps_ready_ns
else
  echo "rewake_500ps: ready did not fall in the sleep or rise before the next one"
end

* en low 1 ns from 185 ns
meas tran low_rewake_1ns MIN v(ready) FROM=185n TO=188n
meas tran t_rewake_1ns WHEN v(ready)=$&half_vdig RISE=1 TD=186n
let t_cycle = t_rewake_1ns - period
meas tran hi_rewake_1ns MAX lo FROM=$&t_cycle TO=$&t_rewake_1ns
meas tran lo_rewake_1ns MIN lo FROM=$&t_cycle TO=$&t_rewake_1ns
let rewake_1ns_ready_ns = 1e9*t_rewake_1ns - 186
if low_rewake_1ns < half_vdig & t_rewake_1ns < 240e-9
  let rewake_1ns_mv = 1000*(hi_rewake_1ns - lo_rewake_1ns)/2
  print rewake_1ns_mv rewake_1ns_ready_ns
else
  echo "rewake_1ns: ready did not fall in the sleep or rise before the next one"
end

* en low 2 ns from 240 ns
meas tran low_rewake_2ns MIN v(ready) FROM=240n TO=244n
meas tran t_rewake_2ns WHEN v(ready)=$&half_vdig RISE=1 TD=242n
let t_cycle = t_rewake_2ns - period
meas tran hi_rewake_2ns MAX lo FROM=$&t_cycle TO=$&t_rewake_2ns
meas tran lo_rewake_2ns MIN lo FROM=$&t_cycle TO=$&t_rewake_2ns
let rewake_2ns_ready_ns = 1e9*t_rewake_2ns - 242
if low_rewake_2ns < half_vdig & t_rewake_2ns < 295e-9
  let rewake_2ns_mv = 1000*(hi_rewake_2ns - lo_rewake_2ns)/2
  print rewake_2ns_mv rewake_2ns_ready_ns
else
  echo "rewake_2ns: ready did not fall in the sleep or rise before the next one"
end

* en low 3 ns from 295 ns
meas tran low_rewake_3ns MIN v(ready) FROM=295n TO=300n
meas tran t_rewake_3ns WHEN v(ready)=$&half_vdig RISE=1 TD=298n
let t_cycle = t_rewake_3ns - period
meas tran hi_rewake_3ns MAX lo FROM=$&t_cycle TO=$&t_rewake_3ns
meas tran lo_rewake_3ns MIN lo FROM=$&t_cycle TO=$&t_rewake_3ns
let rewake_3ns_ready_ns = 1e9*t_rewake_3ns - 298
if low_rewake_3ns < half_vdig & t_rewake_3ns < 350e-9
  let rewake_3ns_mv = 1000*(hi_rewake_3ns - lo_rewake_3ns)/2
  print rewake_3ns_mv rewake_3ns_ready_ns
else
  echo "rewake_3ns: ready did not fall in the sleep or rise before the next one"
end

* en low 4 ns from 350 ns
meas tran low_rewake_4ns MIN v(ready) FROM=350n TO=356n
meas tran t_rewake_4ns WHEN v(ready)=$&half_vdig RISE=1 TD=354n
let t_cycle = t_rewake_4ns - period
meas tran hi_rewake_4ns MAX lo FROM=$&t_cycle TO=$&t_rewake_4ns
meas tran lo_rewake_4ns MIN lo FROM=$&t_cycle TO=$&t_rewake_4ns
let rewake_4ns_ready_ns = 1e9*t_rewake_4ns - 354
if low_rewake_4ns < half_vdig
  let rewake_4ns_mv = 1000*(hi_rewake_4ns - lo_rewake_4ns)/2
  print rewake_4ns_mv rewake_4ns_ready_ns
else
  echo "rewake_4ns: ready did not fall in the sleep or rise before the next one"
end
.endc
.end
