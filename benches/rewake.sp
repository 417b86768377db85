* rewake: ready after sleeps of 5, 10, 20 and 50 ns
.param seed_mv=0.1 vthr_v=1.6 vcrit=10 ibias_ua=10 code=15

* supplies through 1 ohm
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* en rises at 1, 46, 106, 171 and 261 ns, after sleeps of 5, 10, 20 and 50 ns
* The control holds a sleep to its minimum (9 to 18 ns), so ready after the 5 and 10 ns sleeps comes
* up to 36 and 30 ns after en (ss_70c); those bursts last 50 and 45 ns.
Ven en_s 0 PWL(0 0 0.95n 0 1.05n {vdig}
+ 40.95n {vdig} 41.05n 0 45.95n 0 46.05n {vdig}
+ 95.95n {vdig} 96.05n 0 105.95n 0 106.05n {vdig}
+ 150.95n {vdig} 151.05n 0 170.95n 0 171.05n {vdig}
+ 210.95n {vdig} 211.05n 0 260.95n 0 261.05n {vdig})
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
save v(lo_p) v(lo_n) v(ready)

* stop once ready is up after the last sleep
stop when time > 261n when v(ready) > $&ready_up
tran 20p 311n 0 20p
let lo = v(lo_p) - v(lo_n)

* first rise of ready in each re-wake before en falls again, and the amplitude over the cycle
* before it
meas tran t_5 WHEN v(ready)=$&half_vdig RISE=1 TD=46n
let t_cycle = t_5 - period
meas tran hi_5 MAX lo FROM=$&t_cycle TO=$&t_5
meas tran lo_5 MIN lo FROM=$&t_cycle TO=$&t_5
let rewake_5ns_ready_ns = 1e9*t_5 - 46
if t_5 < 96e-9
  let rewake_5ns_mv = 1000*(hi_5 - lo_5)/2
  print rewake_5ns_mv rewake_5ns_ready_ns
else
  echo "rewake_5ns: ready did not rise before en fell again"
end
meas tran t_10 WHEN v(ready)=$&half_vdig RISE=1 TD=106n
let t_cycle = t_10 - period
meas tran hi_10 MAX lo FROM=$&t_cycle TO=$&t_10
meas tran lo_10 MIN lo FROM=$&t_cycle TO=$&t_10
let rewake_10ns_ready_ns = 1e9*t_10 - 106
if t_10 < 151e-9
  let rewake_10ns_mv = 1000*(hi_10 - lo_10)/2
  print rewake_10ns_mv rewake_10ns_ready_ns
else
  echo "rewake_10ns: ready did not rise before en fell again"
end
meas tran t_20 WHEN v(ready)=$&half_vdig RISE=1 TD=171n
let t_cycle = t_20 - period
meas tran hi_20 MAX lo FROM=$&t_cycle TO=$&t_20
meas tran lo_20 MIN lo FROM=$&t_cycle TO=$&t_20
let rewake_20ns_ready_ns = 1e9*t_20 - 171
if t_20 < 211e-9
  let rewake_20ns_mv = 1000*(hi_20 - lo_20)/2
  print rewake_20ns_mv rewake_20ns_ready_ns
else
  echo "rewake_20ns: ready did not rise before en fell again"
end
meas tran t_50 WHEN v(ready)=$&half_vdig RISE=1 TD=261n
let t_cycle = t_50 - period
meas tran hi_50 MAX lo FROM=$&t_cycle TO=$&t_50
meas tran lo_50 MIN lo FROM=$&t_cycle TO=$&t_50
let rewake_50ns_ready_ns = 1e9*t_50 - 261
let rewake_50ns_mv = 1000*(hi_50 - lo_50)/2
print rewake_50ns_mv rewake_50ns_ready_ns
.endc
.end
