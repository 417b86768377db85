* trim: frequency of every code in one transient, tank loaded by the whole LO
.include $ROOT/circuits/tahr_kindle.spice
.include $ROOT/benches/mixer_load.inc

* supplies through 1 ohm
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* enable at 1 ns, then held high; the wake logic runs boost until ready
Ven en_s 0 PWL(0 0 0.95n 0 1.05n {vdig})
Ren en_s en 1k

* bias and threshold references
Iib 0 ibias 10u
Rib ibias 0 1Meg
Vthr vthr_s 0 1.6
Rthr vthr_s vthr 10k

* code steps every 20 ns from 45 ns, 0 to 15
Vc0 c0_s 0 PULSE(0 {vdig} 44.95n 100p 100p 19.9n 40n)
Vc1 c1_s 0 PULSE(0 {vdig} 64.95n 100p 100p 39.9n 80n)
Vc2 c2_s 0 PULSE(0 {vdig} 104.95n 100p 100p 79.9n 160n)
Vc3 c3_s 0 PULSE(0 {vdig} 184.95n 100p 100p 1u 2u)
Rc0 c0_s code0 1k
Rc1 c1_s code1 1k
Rc2 c2_s code2 1k
Rc3 c3_s code3 1k

* the whole LO: pair, bank, header, detector, comparator and wake logic
Xdut vdd 0 vdig tank_p tank_n lo_p lo_n en code0 code1 code2 code3 ibias vthr ready tahr_kindle

* coil halves, the seed stepping in series with the tank_n half at 6 ns
* The step comes after the pair's gates reach their start-up bias at every corner; a step before
* that decays before the pair has gain.
Lp tank_p vdd 3.88n
Ln tank_n ctn 3.88n
Rpar tank_p tank_n 1.6k
Vseed ctn vdd PWL(0 0 6n 0 6.01n 0.1m)

* mixer switch gates, two per side
Vmix mix_s 0 0.45
Xmixp lo_p mix_s 0 mixer_load
Xmixn lo_n mix_s 0 mixer_load

* ready load on a rail of its own
Vvdigl vdigl_s 0 {vdig}
Rvdigl vdigl_s vdigl 1
Xrl ready 0 0 vdigl vdigl ready_l sky130_fd_sc_hd__inv_1
Crl ready 0 10f

.control
set num_threads=1
save v(tank_p) v(tank_n)
tran 5p 345n 0 5p

* time 12 periods late in each code's step
let vtank = v(tank_p) - v(tank_n)
let freq = vector(16)*0 - 1
let k = 0
while k < 16
  let tend = 45n + 20n*k
  let tbeg = tend - 7.5n
  meas tran trfirst when vtank=0 rise=1 from=$&tbeg to=$&tend
  meas tran trlast when vtank=0 rise=13 from=$&tbeg to=$&tend
  let freq[k] = 12/(trlast - trfirst)/1e9
  unlet trfirst trlast
  let k = k + 1
end

* figures, only when every code gave a frequency
let missing = 0
let k = 0
while k < 16
  if freq[k] <= 0
    let missing = missing + 1
  end
  let k = k + 1
end
if missing > 0
  echo "trim: $&missing codes gave no frequency"
  quit 1
end
* one line a code, for the post script
let k = 0
while k < 16
  let fk = freq[k]
  echo f{$&k}_ghz = $&fk
  let k = k + 1
end
.endc

.end
