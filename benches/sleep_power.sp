* sleep_power: static supply power and current asleep, once the recharge after a burst has ended
.param seed_mv=0.1 vthr_v=1.6 vcrit=10 ibias_ua=10 code=15

* supplies through 1 ohm
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* one burst: en rises at 1 ns and falls at 41 ns, then a sleep of 2 us
Ven en_s 0 PWL(0 0 0.95n 0 1.05n {vdig} 40.95n {vdig} 41.05n 0)
Ren en_s en 1k

* bias reference and mixer bias
Iib 0 ibias {ibias_ua*1u}
Rib ibias 0 1Meg
Vmix mix_s 0 0.45

.include $ROOT/benches/burst_body.inc

.control
save v(vdd_s) v(vdig_s) i(vvdd) i(vvdig)

* Steps of up to 2 ns. They do not resolve the LO in the burst, which only has to leave the bias,
* the bank's dividers and the chain's clamps in their awake state; asleep nothing moves but those
* recharging.
tran 20p 2041n 0 2n
let psupply = -v(vdd_s)*i(vvdd) - v(vdig_s)*i(vvdig)
let isupply = -i(vvdd) - i(vvdig)

* static figures over the last 500 ns; the span before it shows how far the recharge has come
meas tran p_late AVG psupply FROM=1541n TO=2041n
meas tran p_early AVG psupply FROM=1041n TO=1541n
meas tran i_late AVG isupply FROM=1541n TO=2041n
meas tran p_recharge AVG psupply FROM=91n TO=101n
let sleep_nw = 1e9*p_late
let sleep_ua = 1e6*i_late
let sleep_drift_nw = 1e9*(p_early - p_late)
let recharge_nw = 1e9*p_recharge
print sleep_nw sleep_ua sleep_drift_nw recharge_nw
.endc
.end
