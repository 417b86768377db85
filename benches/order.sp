* order: vdd or the mixer bias late against enable
.param seed_mv=0.1 vthr_v=1.6 vcrit=10 ibias_ua=10 code=15 case=0

* cases: 0 every supply up before en; 1-3 vdd ramps of 1, 5, 20 ns from en;
* 4-6 the same ramps 30 ns after en; 7 the mixer bias rising 30 ns after en
.param t_en=1n
.param vdd_late={case >= 1 && case <= 6}
.param vdd_ramp={case == 1 || case == 4 ? 1n : case == 2 || case == 5 ? 5n : 20n}
.param vdd_from={case >= 4 ? t_en+30n : t_en}
.param mix_late={case == 7}
.param t_vdd90={vdd_late ? vdd_from+0.9*vdd_ramp : t_en}

* supplies through 1 ohm
Vvdd vdd_s 0 PWL(0 {vdd*(1-vdd_late)} {vdd_from} {vdd*(1-vdd_late)} {vdd_from+vdd_ramp} {vdd})
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* enable at 1 ns
Ven en_s 0 PWL(0 0 0.95n 0 1.05n {vdig})
Ren en_s en 1k

* bias reference
Iib 0 ibias {ibias_ua*1u}
Rib ibias 0 1Meg

* mixer bias, late in case 7
Vmix mix_s 0 PWL(0 {0.45*(1-mix_late)} {t_en+30n} {0.45*(1-mix_late)} {t_en+31n} 0.45)

.include $ROOT/benches/burst_body.inc

.csparam half_vdig={vdig/2}
.csparam t_from={t_vdd90}
.csparam period={1.25/2.45e9}

* the run ends 60 ns after vdd is up: a later ready fails as a missing figure
.csparam t_stop={t_vdd90+60n}

.control
save v(lo_p) v(lo_n) v(ready)
* the run also stops once ready is up: nothing after it is read
let ready_up = 1.8*half_vdig
stop when v(ready) > $&ready_up
tran 20p $&t_stop 0 20p

* ready after vdd is up, and the amplitude over the cycle before it
let lo = v(lo_p) - v(lo_n)
meas tran t_ready WHEN v(ready)=$&half_vdig RISE=1
let t_cycle = t_ready - period
meas tran lo_max MAX lo FROM=$&t_cycle TO=$&t_ready
meas tran lo_min MIN lo FROM=$&t_cycle TO=$&t_ready
let amp_at_ready_mv = 1000*(lo_max - lo_min)/2
let ready_ns = 1e9*(t_ready - t_from)
print amp_at_ready_mv ready_ns
.endc
.end
