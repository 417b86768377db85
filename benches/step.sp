* step: envelope after a bias step and a supply step at run bias
.param seed_mv=0.1 vthr_v=1.6 vcrit=10 ibias_ua=10 code=0

* vdd steps up by 50 mV at 120 ns, 1 ns edge
Vvdd vdd_s 0 PWL(0 {vdd} 120n {vdd} 121n {vdd+0.05})
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* enable at 1 ns
Ven en_s 0 PWL(0 0 0.95n 0 1.05n {vdig})
Ren en_s en 1k

* bias reference up by 10 % from 60 to 90 ns, 1 ns edges
Iib 0 ibias PWL(0 {ibias_ua*1u} 60n {ibias_ua*1u} 61n {ibias_ua*1.1u} 90n {ibias_ua*1.1u} 91n {ibias_ua*1u})
Rib ibias 0 1Meg
Vmix mix_s 0 0.45

.include $ROOT/benches/burst_body.inc

.control
save tank_p tank_n ready vdig
tran 20p 160n 0 20p
let tank = v(tank_p) - v(tank_n)
set wr_singlescale
set wr_vecnames
wrdata step.dat tank v(ready) v(vdig)
.endc
.end
