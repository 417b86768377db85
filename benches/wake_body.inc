* wake bench body, shared by the seeded and the null decks
.include $ROOT/circuits/tahr_kindle.spice
.include $ROOT/benches/mixer_load.inc

* supplies through 1 ohm
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 1
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* two bursts: en rises at 1 ns and 351 ns, falls at 251 ns
Ven en_s 0 PWL(0 0 0.95n 0 1.05n {vdig} 250.95n {vdig} 251.05n 0 350.95n 0 351.05n {vdig})
Ren en_s en 1k

* static code pins
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
Vc0 c0_s 0 {vdig*b0}
Vc1 c1_s 0 {vdig*b1}
Vc2 c2_s 0 {vdig*b2}
Vc3 c3_s 0 {vdig*b3}
Rc0 c0_s code0 1k
Rc1 c1_s code1 1k
Rc2 c2_s code2 1k
Rc3 c3_s code3 1k

* bias and threshold references
Iib 0 ibias_s {ibias_ua*1u}
Rib ibias_s 0 1Meg
Vibm ibias_s ibias 0
Vthr vthr_s 0 {vthr_v}
Rthr vthr_s vthr 10k

* device under test
Xdut vdd 0 vdig tank_p tank_n lo_p lo_n en code0 code1 code2 code3 ibias vthr ready tahr_kindle

* coil halves; the seed sits in series with the tank_n half
Lp tank_p vdd 3.88n
Ln tank_n ctn 3.88n
Rpar tank_p tank_n 1.6k
Bseed ctn vdd V={seed_mv*1m}*(0.5+0.5*tanh((v(xdut.xpair.gate_p)+v(xdut.xpair.gate_n)-2*vcrit)/2m))

* mixer switch gates
Vmix mix_s 0 0.45
Xmixp lo_p mix_s 0 mixer_load
Xmixn lo_n mix_s 0 mixer_load

* ready load on a rail of its own, so the IP's supply currents leave it out
Vvdigl vdigl_s 0 {vdig}
Rvdigl vdigl_s vdigl 1
Xrl ready 0 0 vdigl vdigl ready_l sky130_fd_sc_hd__inv_1
Crl ready 0 10f

* start-up probe: a copy of the pair with bank and mixer load, drains forced
Vprp pr_p vdd DC 0 AC 0.5
Vprn pr_n vdd DC 0 AC 0.5 180
Iprobe 0 pr_ibias 10u
Xprobe pr_p pr_n pr_lop pr_lon pr_ibias pr_nbias vdig 0 0 vdig 0 tk_pair
Xprbank pr_p pr_n code0 code1 code2 code3 vdd vdig 0 tk_bank
Xprmixp pr_lop mix_s 0 mixer_load
Xprmixn pr_lon mix_s 0 mixer_load

.control
set num_threads=1

* gate voltage where the pair first meets the start-up condition
* Bisect the probe's bias current between no start and a sure start.
set ilo = 0.05e-6
set ihi = 10e-6
set vghi = 10
alter iprobe dc = $ihi
op
ac lin 1 2.45e9 2.45e9
let g = real(-i(vprp)) + 1/1600
if g < 0
  repeat 12
    let mid = sqrt($ilo*$ihi)
    set imid = "$&mid"
    alter iprobe dc = $imid
    op
    let vgm = (v(xprobe.gate_p)+v(xprobe.gate_n))/2
    set vgmid = "$&vgm"
    ac lin 1 2.45e9 2.45e9
    let g = real(-i(vprp)) + 1/1600
    if g < 0
      set ihi = "$imid"
      set vghi = "$vgmid"
    else
      set ilo = "$imid"
    end
  end
end
let vcrit_mv = 1000*$vghi
print vcrit_mv
alterparam vcrit = $vghi
reset
alter iprobe dc = 0
.endc
