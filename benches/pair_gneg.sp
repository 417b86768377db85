* pair_gneg: tk_pair alone, negative conductance over a fixed tank loss at 2.45 GHz
.param boosting=1

* supplies
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* logic levels through 1 kOhm
Ven en_s 0 {vdig}
Ren en_s bias_en 1k
Venb enb_s 0 0
Renb enb_s bias_en_b 1k
Vboost boost_s 0 {vdig*(1-boosting)}
Rboost boost_s boost_b 1k

* reference current
Ibias 0 ibias 10u
Ribias ibias 0 1meg

* drains forced to vdd with a differential test signal, through ammeters
Vtank_p tank_p 0 dc {vdd} ac 0.5
Vtank_n tank_n 0 dc {vdd} ac 0.5 180
Vpair_p tank_p pair_p 0
Vpair_n tank_n pair_n 0
Xpair pair_p pair_n pair_lo_p pair_lo_n ibias nbias bias_en bias_en_b boost_b vdig 0 tk_pair

* mixer switch gates on the LO outputs, through ammeters
Vlo_p pair_lo_p lo_p 0
Vlo_n pair_lo_n lo_n 0
.include $ROOT/benches/mixer_load.inc
Vmix mix_s 0 0.45
Xmixp lo_p mix_s 0 mixer_load
Xmixn lo_n mix_s 0 mixer_load

.control
set num_threads=1

* boost bias
op
let ipair_boost_ua = 1e6*(i(vpair_p)+i(vpair_n))
print ipair_boost_ua
ac lin 1 2.45e9 2.45e9
let ypair = (i(vpair_p)-i(vpair_n)-i(vlo_p)+i(vlo_n))/2
let gpair_ms = -1e3*real(ypair)
* The rest of the tank stands as a fixed 0.80 mS.
let ratio = -real(ypair)/0.8e-3
let cpair_ff = 1e15*2*imag(ypair)/(2*pi*2.45e9)
print ratio gpair_ms cpair_ff

* run bias
alterparam boosting=0
reset
op
let ipair_run_ua = 1e6*(i(vpair_p)+i(vpair_n))
print ipair_run_ua
ac lin 1 2.45e9 2.45e9
let ypair = (i(vpair_p)-i(vpair_n)-i(vlo_p)+i(vlo_n))/2
let ratio_run = -real(ypair)/0.8e-3
print ratio_run
.endc
.end
