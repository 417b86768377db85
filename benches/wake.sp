* wake: one burst from a 0.1 mV seed, then a sleep
.param seed_mv=0.1 vthr_v=1.6 vcrit=10 ibias_ua=10
.include $ROOT/benches/steady_body.inc

.control
* only what the figures read
save v(tank_p) v(tank_n) v(lo_p) v(lo_n) v(ready) v(en) v(vdig) v(xdut.vaux)
save v(vdd_s) v(vdig_s) v(ibias) v(vthr_s) i(vvdd) i(vvdig) i(vibm) i(vthr)
save v(xdut.xpair.gate_p) v(xdut.xpair.gate_n)
tran 20p 301n 0 20p

* waveforms for the figures
let ptot = -v(vdd_s)*i(vvdd) - v(vdig_s)*i(vvdig) + v(ibias)*i(vibm) - v(vthr_s)*i(vthr)
let psupply = -v(vdd_s)*i(vvdd) - v(vdig_s)*i(vvdig)
let tank = v(tank_p)-v(tank_n)
let lo = v(lo_p)-v(lo_n)
let gates = (v(xdut.xpair.gate_p)+v(xdut.xpair.gate_n))/2
let vcrit = 0*gates + $vghi
let vaux = v(xdut.vaux)
set wr_singlescale
set wr_vecnames
wrdata wake.dat tank lo v(ready) v(en) v(vdig) ptot psupply gates vcrit vaux
.endc
.end
