* trip: amplitude at the mixer gates where ready rises

* enable: wake at 0; the idle bench runs the sleep and the re-wake
VEN en_src 0 PWL(0 0 100p {vdig})

* source amplitude per side: none to 60 ns, 230 mV at 110 ns (about 340 mV at the gates),
* then 0.24 mV/ns (0.35 mV/ns at the gates) to 346 mV (about 510 mV) at 600 ns
* The chain lags the ramp a little: at ss_0c the ramp at twice this rate read 7 mV higher and at four
* times 16 mV higher (scratch runs of this deck), so the printed trip stands about 7 mV above a static one.
BAMP amp 0 V = time < 60n ? 0 : time < 110n ? 0.23*(time-60n)/50n : 0.23+0.13*(time-110n)/550n

.include $ROOT/benches/chain_body.inc

.control
set num_threads=1
save v(lo_p) v(lo_n) v(ready)
* The run stops once ready is up: nothing after it is read. A ready that has not risen by 600 ns,
* the top of the ramp, leaves t_ready unmeasured and the bench without its figure.
let ready_up = 0.9*vdig_v
stop when v(ready) > $&ready_up
tran 20p 600n 0 20p

* first rise of ready, and the amplitude over the cycle before it
let lo_diff = v(lo_p) - v(lo_n)
meas tran t_ready WHEN v(ready)=$&half_vdig RISE=1
let t_from = t_ready - 1/2.45e9
meas tran lo_max MAX lo_diff FROM=$&t_from TO=$&t_ready
meas tran lo_min MIN lo_diff FROM=$&t_from TO=$&t_ready
let trip_mv = 1000*(lo_max - lo_min)/2
let ready_ns = 1e9*t_ready
print trip_mv ready_ns
.endc
.end
