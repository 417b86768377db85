* one-burst bench body: top level, coil, seed and loads

* KLU: a quarter less CPU than the default sparse solver on the extracted core
.options klu
.include $ROOT/circuits/tahr_kindle.spice
.include $ROOT/benches/mixer_load.inc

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

* threshold reference
Vthr vthr_s 0 {vthr_v}
Rthr vthr_s vthr 10k

* device under test
Xdut vdd 0 vdig tank_p tank_n lo_p lo_n en code0 code1 code2 code3 ibias vthr ready tahr_kindle

* coil halves; the seed sits in series with the tank_n half
* The seed steps in once the gates reach the start-up bias and vdd is within 10 % of its value,
* because with vdd late the pair has no gain before that.
Lp tank_p vdd 3.88n
Ln tank_n ctn 3.88n
Rpar tank_p tank_n 1.6k
Bseed ctn vdd V={seed_mv*1m}*(0.5+0.5*tanh((v(xdut.xpair.gate_p)+v(xdut.xpair.gate_n)-2*vcrit)/2m))*(0.5+0.5*tanh((v(vdd)-0.9*vdd)/2m))

* mixer switch gates, biased from mix_s
Xmixp lo_p mix_s 0 mixer_load
Xmixn lo_n mix_s 0 mixer_load

* ready load on a rail of its own, so the IP's supply currents leave it out
Vvdigl vdigl_s 0 {vdig}
Rvdigl vdigl_s vdigl 1
Xrl ready 0 0 vdigl vdigl ready_l sky130_fd_sc_hd__inv_1
Crl ready 0 10f

* start-up probe: a copy of the pair with bank and mixer load, drains forced
* It has supplies, code pins and mixer bias of its own, so the search sees settled supplies whatever
* the deck ramps, and quiet nodes let the simulator bypass its devices once the search is done,
* which halves the cost of the transient on the extracted core.
Vprv pr_vdd 0 {vdd}
Vprd pr_vdig 0 {vdig}
Vprm pr_mix 0 0.45
Vprc0 pr_c0 0 {vdig*b0}
Vprc1 pr_c1 0 {vdig*b1}
Vprc2 pr_c2 0 {vdig*b2}
Vprc3 pr_c3 0 {vdig*b3}
Vprp pr_p pr_vdd DC 0 AC 0.5
Vprn pr_n pr_vdd DC 0 AC 0.5 180
Iprobe 0 pr_ibias 10u
Xprobe pr_p pr_n pr_lop pr_lon pr_ibias pr_nbias pr_vdig 0 0 pr_vdig 0 tk_pair
Xprbank pr_p pr_n pr_c0 pr_c1 pr_c2 pr_c3 pr_vdig pr_vdd pr_vdig 0 tk_bank
Xprmixp pr_lop pr_mix 0 mixer_load
Xprmixn pr_lon pr_mix 0 mixer_load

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
