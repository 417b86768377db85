* wake: one burst from a 0.1 mV seed, then a sleep
.param seed_mv=0.1 vthr_v=1.6 vcrit=10 ibias_ua=10
.include $ROOT/benches/steady_body.inc
* the kit's mismatch switch, on in a mismatch sample
.csparam mismatch_run={MC_MM_SWITCH}
.csparam vdig_v={vdig}

.control
* only what the figures read
save v(tank_p) v(tank_n) v(lo_p) v(lo_n) v(ready) v(en) v(vdig) v(xdut.vaux)
save v(vdd_s) v(vdig_s) v(ibias) v(vthr_s) i(vvdd) i(vvdig) i(vibm) i(vthr)
save v(xdut.xpair.gate_p) v(xdut.xpair.gate_n)
* A mismatch sample stops once ready is up: the one row over samples reads the amplitude at ready,
* and the burst after it is most of the run's cost.
if mismatch_run > 0
  let ready_up = 0.9*vdig_v
  stop when v(ready) > $&ready_up
end
* the sleep power averages from 50 to 100 ns after en falls
tran 20p 261n 0 20p

* waveforms for the figures
let ptot = -v(vdd_s)*i(vvdd) - v(vdig_s)*i(vvdig) + v(ibias)*i(vibm) - v(vthr_s)*i(vthr)
let psupply = -v(vdd_s)*i(vvdd) - v(vdig_s)*i(vvdig)
let tank = v(tank_p)-v(tank_n)
let lo = v(lo_p)-v(lo_n)
let gates = (v(xdut.xpair.gate_p)+v(xdut.xpair.gate_n))/2
let vcrit = 0*gates + $vghi
let vaux = v(xdut.vaux)
let mismatch = 0*gates + mismatch_run
set wr_singlescale
set wr_vecnames
wrdata wake.dat tank lo v(ready) v(en) v(vdig) ptot psupply gates vcrit vaux mismatch
.endc
.end
