* count: one window of the prescaler and its counter against the LO cycles
.param f_ghz=2.8 lo_mv=400

* vdig through 1 ohm
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* LO drive at the mixer gates, as the trip bench drives them: each side through 200 fF like the
* pair's output cap, sized for lo_mv peak differential at the gates
* The rows run 2.1 GHz, below code 15 at every corner (2.106 GHz at the slow corners on the whole LO),
* 2.5 GHz, above code 0 at the slow corners (2.496 GHz), and 2.8 GHz, above code 0 at tt and the fast
* corners (2.771 GHz); 400 mV is the least settled amplitude the specification allows.
.param drive = {lo_mv/1000/2*(200f + 36f)/200f}
BSP drive_p 0 V = 0.45 + {drive}*sin(2*pi*{f_ghz*1e9}*time)
BSN drive_n 0 V = 0.45 - {drive}*sin(2*pi*{f_ghz*1e9}*time)
CDP drive_p lo_p 200f
CDN drive_n lo_n 200f

* mixer switch gates, biased at 0.45 V through 20 kOhm
.include $ROOT/benches/mixer_load.inc
Vmix mix_s 0 0.45
Xmixp lo_p mix_s 0 mixer_load
Xmixn lo_n mix_s 0 mixer_load

* load rail of the prescaler's outputs
Vvdigl vdigl_s 0 {vdig}
Rvdigl vdigl_s vdigl 1
.include $ROOT/circuits/tk_prescale.spice

* window: prescaler on at 5 ns, clear until 15 ns, gate open for five ref periods from 20.03 ns
.param t_on=5n t_clr=15n t_open=20.03n t_window=156.25n
Venb enb_s 0 PWL(0 {vdig} {t_on-50p} {vdig} {t_on+50p} 0)
Renb enb_s en_b 1k
Vclr clr_s 0 PWL(0 0 1n 0 1.1n {vdig} {t_clr-50p} {vdig} {t_clr+50p} 0)
Rclr clr_s clr 1k
Vgate gate_s 0 PWL(0 0 {t_open-50p} 0 {t_open+50p} {vdig} {t_open+t_window-50p} {vdig} {t_open+t_window+50p} 0)
Rgate gate_s gate 1k

* prescaler on the LO outputs
Xpre lo_p lo_n en_b gate clr q0 q1 vdig 0 tk_prescale

* its loads: an hd inverter input and 5 fF each, on the load rail
Xq0l q0 0 0 vdigl vdigl q0_l sky130_fd_sc_hd__inv_1
Xq1l q1 0 0 vdigl vdigl q1_l sky130_fd_sc_hd__inv_1
Cq0 q0 0 5f
Cq1 q1 0 5f

* counter above the divider, the RTL compiled by Verilator (make vvp)
* Equal bridge thresholds leave no unknown state for the counter to take as an edge.
aadc [q1 clr] [dq1 dclr] adc
.model adc adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p
acnt [dq1 dclr] [d8 d7 d6 d5 d4 d3 d2 d1 d0] null counter
.model counter d_cosim simulation="$ROOT/build/vvp/lo_count.so"
adac [d8 d7 d6 d5 d4 d3 d2 d1 d0] [n8 n7 n6 n5 n4 n3 n2 n1 n0] dac
.model dac dac_bridge out_low=0 out_high={vdig} t_rise=50p t_fall=50p

.csparam vdig_v={vdig}
.csparam t_open={t_open}
.csparam t_end={t_open+t_window+5n}

.control
* only what the figures read
save v(lo_p) v(lo_n) v(gate) v(q0) v(q1) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8)
* the count is read 5 ns after the gate closes, once the ripple has stopped
tran 10p $&t_end 0 10p
rusage cputime

* the LO at the gates through the window
meas tran lo_top MAX v(lo_p) FROM=$&t_open TO=$&t_end
meas tran lo_bottom MIN v(lo_p) FROM=$&t_open TO=$&t_end
let lo_amp_mv = 1000*(lo_top - lo_bottom)
print lo_amp_mv

* waveforms for the figures
let lo = v(lo_p)-v(lo_n)
let vdig_level = 0*lo + vdig_v
set wr_singlescale
set wr_vecnames
wrdata count.dat lo v(gate) v(q0) v(q1) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) vdig_level
.endc
.end
