* idle: ready and the comparator with no amplitude, at the first wake and at a re-wake after a sleep
* that follows a ready

* enable: wake at 0, sleep at 200 ns, wake again at 300 ns with no amplitude
VEN en_src 0 PWL(0 0 100p {vdig} 200n {vdig} 200.1n 0 300n 0 300.1n {vdig})

* source amplitude per side: none to 60 ns, then up in 20 ns to 346 mV (about 510 mV at the gates, the
* top of the trip bench's ramp), so that ready rises and is held, then off with en at 200 ns
BAMP amp 0 V = time < 60n ? 0 : time < 80n ? 0.346*(time-60n)/20n : time < 200n ? 0.346 : 0

.include $ROOT/benches/chain_body.inc

.control
set num_threads=1
save v(ready) v(vaux) v(en) v(cmp) i(VVDIG)
tran 20p 400n 0 20p

* ready and the comparator with no amplitude, first wake and re-wake
meas tran idle_max MAX v(ready) FROM=0 TO=60n
meas tran awake_max MAX v(ready) FROM=60n TO=200n
meas tran rewake_max MAX v(ready) FROM=300n TO=400n
meas tran idle_cmp MAX v(cmp) FROM=0 TO=60n
meas tran rewake_cmp MAX v(cmp) FROM=300n TO=400n
let idle_ready_mv = 1000*idle_max
let idle_cmp_mv = 500*(idle_cmp + rewake_cmp + abs(idle_cmp - rewake_cmp))
print idle_ready_mv idle_cmp_mv
* The re-wake level counts only after a ready that rose and was held before the sleep; without
* one the run has no rewake_ready_mv, and its row fails for the missing figure.
if awake_max > half_vdig
  let rewake_ready_mv = 1000*rewake_max
  print rewake_ready_mv
else
  echo "ready did not rise with the amplitude before the sleep"
end

* auxiliary rail: rise, drop and current, awake with no amplitude
let vaux_90 = 0.9*vdig_v
meas tran t_aux WHEN v(vaux)=$&vaux_90 RISE=1
meas tran t_en WHEN v(en)=$&half_vdig RISE=1
meas tran vaux_awake AVG v(vaux) FROM=40n TO=60n
meas tran idig_awake AVG i(VVDIG) FROM=40n TO=60n
let vaux_rise_ns = 1e9*(t_aux - t_en)
let header_drop_mv = 1000*(vdig_v - vaux_awake)
let vdig_awake_ua = -1e6*idig_awake
print vaux_rise_ns header_drop_mv vdig_awake_ua
.endc
.end
