* null: the seeded start against a run with the seed at 0
.param seed_mv=0.1 vthr_v=1.6 vcrit=10 code=0 ibias_ua=10
.include $ROOT/benches/steady_body.inc

.control
set wr_singlescale
set wr_vecnames

* seeded
save v(tank_p) v(tank_n) v(en) v(vdig)
tran 20p 60n 0 20p
let tank = v(tank_p)-v(tank_n)
wrdata null_seeded.dat tank v(en) v(vdig)

* seed at 0, same start condition
alterparam seed_mv = 0
reset
save v(tank_p) v(tank_n) v(en) v(vdig)
tran 20p 60n 0 20p
let tank = v(tank_p)-v(tank_n)
wrdata null_free.dat tank v(en) v(vdig)
.endc
.end
