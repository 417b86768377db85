* stress: largest terminal voltage of the devices that the LO swing reaches
.param seed_mv=0.1 vthr_v=1.65 vcrit=10 ibias_ua=10 code=0

* supplies through 1 ohm
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* enable at 1 ns
Ven en_s 0 PWL(0 0 0.95n 0 1.05n {vdig})
Ren en_s en 1k

* bias reference and mixer bias
Iib 0 ibias {ibias_ua*1u}
Rib ibias 0 1Meg
Vmix mix_s 0 0.45

.include $ROOT/benches/burst_body.inc

.control
save tank_p tank_n
+ xdut.xbank.g0 xdut.xbank.g1 xdut.xbank.g2 xdut.xbank.g3 xdut.xbank.pw xdut.xbank.x
+ xdut.xpair.gate_p xdut.xpair.gate_n xdut.xpair.bias
+ xdut.xbank.a0 xdut.xbank.b0 xdut.xbank.a1 xdut.xbank.b1
+ xdut.xbank.a2 xdut.xbank.b2 xdut.xbank.a3 xdut.xbank.b3
+ xdut.vaux xdut.env xdut.ref xdut.xdet.gate_p xdut.xdet.gate_n xdut.xdet.rgate
+ vdig ready xdut.hdr_b xdut.bias_en xdut.bias_en_b xdut.boost_b xdut.sleep xdut.xpair.boost
tran 10p 60n 0 10p

* pair: drain, gate, source and bulk on vss
let gp = v(xdut.xpair.gate_p)
let gn = v(xdut.xpair.gate_n)
let pair_v = vecmax(abs(v(tank_p)))
let pair_v = max(pair_v, vecmax(abs(v(tank_n))))
let pair_v = max(pair_v, vecmax(abs(gp)))
let pair_v = max(pair_v, vecmax(abs(gn)))
let pair_v = max(pair_v, vecmax(abs(v(tank_p) - gp)))
let pair_v = max(pair_v, vecmax(abs(v(tank_n) - gn)))

* sense fingers: drain on the bias node
let bias = v(xdut.xpair.bias)
let sense_v = max(vecmax(abs(bias)), vecmax(abs(bias - gp)))
let sense_v = max(sense_v, vecmax(abs(bias - gn)))

* bank switches: either end may act as source; each gate is driven inside the bank (g) from the
* level x, and the switches sit in their own p-well (pw); the code pins reach only inverter inputs
let pw = v(xdut.xbank.pw)
let x = v(xdut.xbank.x)
let bank_v = 0
foreach bit 0 1 2 3
  let a = v(xdut.xbank.a$bit)
  let b = v(xdut.xbank.b$bit)
  let g = v(xdut.xbank.g$bit)
  let bank_v = max(bank_v, vecmax(abs(a - b)))
  let bank_v = max(bank_v, vecmax(abs(g - a)))
  let bank_v = max(bank_v, vecmax(abs(g - b)))
  let bank_v = max(bank_v, vecmax(abs(g - pw)))
  let bank_v = max(bank_v, vecmax(abs(g - x)))
end

* detector and replica followers: drain on vaux, bulk on the source in an isolated p-well
let vaux = v(xdut.vaux)
let env = v(xdut.env)
let ref = v(xdut.ref)
let det_v = max(vecmax(abs(vaux - env)), vecmax(abs(vaux - ref)))
let g = v(xdut.xdet.gate_p)
let det_v = max(det_v, max(vecmax(abs(g - env)), vecmax(abs(vaux - g))))
let g = v(xdut.xdet.gate_n)
let det_v = max(det_v, max(vecmax(abs(g - env)), vecmax(abs(vaux - g))))
let g = v(xdut.xdet.rgate)
let det_v = max(det_v, max(vecmax(abs(g - ref)), vecmax(abs(vaux - g))))

* follower gates against vss, printed only: their oxide sees the p-well, which sits on the source
let det_gate_vss_v = max(vecmax(v(xdut.xdet.gate_p)), vecmax(v(xdut.xdet.rgate)))
let det_gate_vss_v = max(det_gate_vss_v, vecmax(v(xdut.xdet.gate_n)))

* control outputs and the pair's boost line: each drives gates whose other terminals sit on vss,
* vaux or vdig, so each is read against both rails
let vdig = v(vdig)
let ctrl_v = 0
foreach net ready xdut.hdr_b xdut.bias_en xdut.bias_en_b xdut.boost_b xdut.sleep xdut.xpair.boost
  let ctrl_v = max(ctrl_v, vecmax(abs(v($net))))
  let ctrl_v = max(ctrl_v, vecmax(abs(vdig - v($net))))
end

let device_v = max(max(pair_v, sense_v), max(bank_v, det_v))
print pair_v sense_v bank_v det_v det_gate_vss_v ctrl_v device_v
.endc
.end
