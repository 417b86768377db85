* rewake: ready after sleeps of 5, 10, 20 and 50 ns
.param seed_mv=0.1 vthr_v=1.6 vcrit=10 ibias_ua=10 code=15

* supplies through 1 ohm
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* five bursts of 40 ns: en rises at 1, 46, 96, 156 and 246 ns
Ven en_s 0 PWL(0 0 0.95n 0 1.05n {vdig}
+ 40.95n {vdig} 41.05n 0 45.95n 0 46.05n {vdig}
+ 85.95n {vdig} 86.05n 0 95.95n 0 96.05n {vdig}
+ 135.95n {vdig} 136.05n 0 155.95n 0 156.05n {vdig}
+ 195.95n {vdig} 196.05n 0 245.95n 0 246.05n {vdig})
Ren en_s en 1k

* bias reference and mixer bias
Iib 0 ibias {ibias_ua*1u}
Rib ibias 0 1Meg
Vmix mix_s 0 0.45

.include $ROOT/benches/burst_body.inc

.csparam half_vdig={vdig/2}
.csparam period={1.25/2.45e9}

.control
save v(lo_p) v(lo_n) v(ready)
tran 20p 286n 0 20p
let lo = v(lo_p) - v(lo_n)

* first rise of ready in each re-wake, and the amplitude over the cycle before it
meas tran t_5 WHEN v(ready)=$&half_vdig RISE=1 TD=46n
let t_cycle = t_5 - period
meas tran hi_5 MAX lo FROM=$&t_cycle TO=$&t_5
meas tran lo_5 MIN lo FROM=$&t_cycle TO=$&t_5
let rewake_5ns_mv = 1000*(hi_5 - lo_5)/2
let rewake_5ns_ready_ns = 1e9*t_5 - 46
meas tran t_10 WHEN v(ready)=$&half_vdig RISE=1 TD=96n
let t_cycle = t_10 - period
meas tran hi_10 MAX lo FROM=$&t_cycle TO=$&t_10
meas tran lo_10 MIN lo FROM=$&t_cycle TO=$&t_10
let rewake_10ns_mv = 1000*(hi_10 - lo_10)/2
let rewake_10ns_ready_ns = 1e9*t_10 - 96
meas tran t_20 WHEN v(ready)=$&half_vdig RISE=1 TD=156n
let t_cycle = t_20 - period
meas tran hi_20 MAX lo FROM=$&t_cycle TO=$&t_20
meas tran lo_20 MIN lo FROM=$&t_cycle TO=$&t_20
let rewake_20ns_mv = 1000*(hi_20 - lo_20)/2
let rewake_20ns_ready_ns = 1e9*t_20 - 156
meas tran t_50 WHEN v(ready)=$&half_vdig RISE=1 TD=246n
let t_cycle = t_50 - period
meas tran hi_50 MAX lo FROM=$&t_cycle TO=$&t_50
meas tran lo_50 MIN lo FROM=$&t_cycle TO=$&t_50
let rewake_50ns_mv = 1000*(hi_50 - lo_50)/2
let rewake_50ns_ready_ns = 1e9*t_50 - 246
print rewake_5ns_mv rewake_10ns_mv rewake_20ns_mv rewake_50ns_mv
print rewake_5ns_ready_ns rewake_10ns_ready_ns rewake_20ns_ready_ns rewake_50ns_ready_ns
.endc
.end
