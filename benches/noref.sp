* noref: ibias at 0, the LO must stay off and ready low
.param seed_mv=0.1 vthr_v=1.6 vcrit=10 code=0 ibias_ua=0
.include $ROOT/benches/steady_body.inc

.control
* the ready chain settles within 30 ns of enable
save v(tank_p) v(tank_n) v(ready) v(en) v(vdig)
tran 10p 100n 0 10p
let tank = v(tank_p)-v(tank_n)
set wr_singlescale
set wr_vecnames
wrdata noref.dat tank v(ready) v(en) v(vdig)
.endc
.end
