* bank: loss and capacitance at 2.45 GHz

* supplies through 1 ohm
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* code pins through 1 kOhm, code 15 first
Vc0 c0_s 0 {vdig}
Vc1 c1_s 0 {vdig}
Vc2 c2_s 0 {vdig}
Vc3 c3_s 0 {vdig}
Rc0 c0_s code0 1k
Rc1 c1_s code1 1k
Rc2 c2_s code2 1k
Rc3 c3_s code3 1k

* tank nodes held at vdd, driven differentially
Vtp tank_p vdd DC 0 AC 0.5
Vtn tank_n vdd DC 0 AC 0.5 180
Xbank tank_p tank_n code0 code1 code2 code3 vdig vdd vdig 0 tk_bank

.csparam vdig_v = {vdig}

.control
set num_threads=1

* differential admittance at code 15 and at code 0
op
ac lin 1 2.45e9 2.45e9
let ydiff = (i(vtn) - i(vtp))/2
let loss_ms = 1e3*real(ydiff)
let c15_ff = 1e15*imag(ydiff)/(2*pi*2.45e9)
print loss_ms c15_ff
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
op
ac lin 1 2.45e9 2.45e9
let ydiff0 = (i(vtn) - i(vtp))/2
let loss0_ms = 1e3*real(ydiff0)
let c0_ff = 1e15*imag(ydiff0)/(2*pi*2.45e9)
print loss0_ms c0_ff

* capacitance of every code: each must exceed the one below it
* The state lives in set variables, because each analysis starts a new plot.
set k = 0
set previous = 0
set reversals = 0
set step_min = 1e6
repeat 16
  let v0 = vdig_v*($k - 2*floor($k/2))
  let v1 = vdig_v*(floor($k/2) - 2*floor($k/4))
  let v2 = vdig_v*(floor($k/4) - 2*floor($k/8))
  let v3 = vdig_v*floor($k/8)
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  op
  ac lin 1 2.45e9 2.45e9
  let cap = 1e15*imag((i(vtn) - i(vtp))/2)/(2*pi*2.45e9)
  if $k > 0
    let step = cap - $previous
    if step <= 0
      let count = $reversals + 1
      set reversals = "$&count"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set previous = "$&cap"
  let next = $k + 1
  set k = "$&next"
end
echo reversals = $reversals
echo step_min_ff = $step_min
.endc
.end
