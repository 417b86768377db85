* steady supplies and one burst of en around the one-burst body
* supplies through 1 ohm
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* one burst: en rises at 1 ns and falls at 161 ns, 10 ns after the function row's 150 ns; the
* settled figures read at 160 ns were within 5 mV and 0.5 uW of those at 200 ns at every corner
* (wake runs of 4c374fa's clean-clone CI, which held en to 201 ns)
Ven en_s 0 PWL(0 0 0.95n 0 1.05n {vdig} 160.95n {vdig} 161.05n 0)
Ren en_s en 1k

* bias reference through an ammeter, and mixer bias
Iib 0 ibias_s {ibias_ua*1u}
Rib ibias_s 0 1Meg
Vibm ibias_s ibias 0
Vmix mix_s 0 0.45

.include $ROOT/benches/burst_body.inc
