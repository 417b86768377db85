* gneg: pair negative conductance over tank loss at 2.45 GHz, boost and run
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
Vcode0 code0_s 0 {vdig*(code-2*floor(code/2))}
Vcode1 code1_s 0 {vdig*(floor(code/2)-2*floor(code/4))}
Vcode2 code2_s 0 {vdig*(floor(code/4)-2*floor(code/8))}
Vcode3 code3_s 0 {vdig*floor(code/8)}
Rcode0 code0_s code0 1k
Rcode1 code1_s code1 1k
Rcode2 code2_s code2 1k
Rcode3 code3_s code3 1k
Vhdr hdr_s 0 0
Rhdr hdr_s hdr_b 1k
Vsleep sleep_s 0 0
Rsleep sleep_s sleep 1k

* references
Ibias 0 ibias 10u
Ribias ibias 0 1meg
Vthr vthr_s 0 1.6
Rthr vthr_s vthr 10k

* tank nodes forced to vdd with a differential test signal
Vtank_p tank_p 0 dc {vdd} ac 0.5
Vtank_n tank_n 0 dc {vdd} ac 0.5 180

* pair, with its LO outputs through ammeters
Vpair_p tank_p pair_p 0
Vpair_n tank_n pair_n 0
Xpair pair_p pair_n pair_lo_p pair_lo_n ibias nbias bias_en bias_en_b boost_b vdig 0 tk_pair
Vlo_p pair_lo_p lo_p 0
Vlo_n pair_lo_n lo_n 0

* bank
Vbank_p tank_p bank_p 0
Vbank_n tank_n bank_n 0
Xbank bank_p bank_n code0 code1 code2 code3 bias_en vdd vdig 0 tk_bank

* coil loss
Vcoil_p tank_p coil_p 0
Vcoil_n tank_n coil_n 0
Rcoil coil_p coil_n 1.6k

* mixer switch gates
.include $ROOT/benches/mixer_load.inc
Vmix mix_s 0 0.45
Xmixp lo_p mix_s 0 mixer_load
Xmixn lo_n mix_s 0 mixer_load

* detector on the LO, its rail through the header
Xheader vaux hdr_b vdig tk_header
Xdet lo_p lo_n vthr env ref nbias sleep vaux 0 tk_envdet

.control
set num_threads=1

* boost bias
op
let vgate_boost = v(xpair.gate_p)
let ipair_boost_ua = 1e6*(i(vpair_p)+i(vpair_n))
print vgate_boost ipair_boost_ua
ac lin 1 2.45e9 2.45e9
let ypair = (i(vpair_p)-i(vpair_n)-i(vlo_p)+i(vlo_n))/2
let yload = (i(vlo_p)-i(vlo_n))/2
let ybank = (i(vbank_p)-i(vbank_n))/2
let ycoil = (i(vcoil_p)-i(vcoil_n))/2
let gloss = real(ycoil)+real(ybank)+real(yload)
let ratio = -real(ypair)/gloss
let alpha = mag(v(xpair.gate_p))/mag(v(tank_n))
let gpair_ms = -1e3*real(ypair)
let gloss_ms = 1e3*gloss
let cpair_ff = 1e15*2*imag(ypair)/(2*pi*2.45e9)
let gbank_ms = 1e3*real(ybank)
let gload_ms = 1e3*real(yload)
print ratio alpha gpair_ms gloss_ms gbank_ms gload_ms cpair_ff

* run bias
alterparam boosting=0
reset
op
let vgate_run = v(xpair.gate_p)
let ipair_run_ua = 1e6*(i(vpair_p)+i(vpair_n))
print vgate_run ipair_run_ua
ac lin 1 2.45e9 2.45e9
let ypair = (i(vpair_p)-i(vpair_n)-i(vlo_p)+i(vlo_n))/2
let yload = (i(vlo_p)-i(vlo_n))/2
let ybank = (i(vbank_p)-i(vbank_n))/2
let ycoil = (i(vcoil_p)-i(vcoil_n))/2
let gloss = real(ycoil)+real(ybank)+real(yload)
let ratio_run = -real(ypair)/gloss
let alpha_run = mag(v(xpair.gate_p))/mag(v(tank_n))
let gpair_run_ms = -1e3*real(ypair)
print ratio_run alpha_run gpair_run_ms
.endc
.end
