* trip: amplitude at the mixer gates where ready rises

* supplies
VVDIG vdig_src 0 {vdig}
RVDIG vdig_src vdig 1

* enable: wake at 0; the idle bench runs the sleep and the re-wake
VEN en_src 0 PWL(0 0 100p {vdig})
REN en_src en 1k

* bias reference, a copy of the pair's replica diode
IIB 0 nbias 10u
RIB nbias 0 1meg
XMB nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold reference
.param vthr_v=1.6
VTHR vthr_src 0 {vthr_v}
RTHR vthr_src vthr 10k

* lo drive: each side through 200 fF like the pair's output cap
* source amplitude per side: none to 60 ns, 230 mV at 110 ns (about 340 mV at the gates),
* then 0.24 mV/ns (0.35 mV/ns at the gates) to 346 mV (about 510 mV) at 600 ns
* The chain lags the ramp a little: at ss_0c the ramp at twice this rate read 7 mV higher and at four
* times 16 mV higher (scratch runs of this deck), so the printed trip stands about 7 mV above a static one.
BAMP amp 0 V = time < 60n ? 0 : time < 110n ? 0.23*(time-60n)/50n : 0.23+0.13*(time-110n)/550n
BSP drive_p 0 V = 0.45 + v(amp)*sin(2*pi*2.45e9*time)
BSN drive_n 0 V = 0.45 - v(amp)*sin(2*pi*2.45e9*time)
CDP drive_p lo_p 200f
CDN drive_n lo_n 200f

* mixer load per side: two switch gates, biased at 0.45 V through 20 kOhm
.include $ROOT/benches/mixer_load.inc
VMB mixbias 0 0.45
XMIXP lo_p mixbias 0 mixer_load
XMIXN lo_n mixbias 0 mixer_load

* ready chain
XHDR vaux hdr_b vdig tk_header
XDET lo_p lo_n vthr env ref nbias sleep vaux 0 tk_envdet
XCMP env ref cmp nbias sleep vaux 0 tk_comp
XCTL en cmp ready hdr_b bias_en bias_en_b boost_b sleep vdig 0 tk_ctrl

* ready load
XLD ready 0 0 vdig vdig ready_b sky130_fd_sc_hd__inv_1
CLD ready 0 10f

.csparam half_vdig = {vdig/2}
.csparam vdig_v = {vdig}

.control
set num_threads=1
save v(lo_p) v(lo_n) v(ready)
* The run stops once ready is up: nothing after it is read. A ready that has not risen by 600 ns,
* the top of the ramp, leaves t_ready unmeasured and the bench without its figure.
let ready_up = 0.9*vdig_v
stop when v(ready) > $&ready_up
tran 20p 600n 0 20p

* first rise of ready, and the amplitude over the cycle before it
let lo_diff = v(lo_p) - v(lo_n)
meas tran t_ready WHEN v(ready)=$&half_vdig RISE=1
let t_from = t_ready - 1/2.45e9
meas tran lo_max MAX lo_diff FROM=$&t_from TO=$&t_ready
meas tran lo_min MIN lo_diff FROM=$&t_from TO=$&t_ready
let trip_mv = 1000*(lo_max - lo_min)/2
let ready_ns = 1e9*t_ready
print trip_mv ready_ns
.endc
.end
