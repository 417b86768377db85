* ready-chain body of the trip and idle benches: supplies, bias and threshold references, the lo
* drive from an amplitude node amp that the deck defines, the mixer load, the chain and its load;
* the deck defines en_src and amp
.param vthr_v=1.6

* supplies
VVDIG vdig_src 0 {vdig}
RVDIG vdig_src vdig 1
REN en_src en 1k

* bias reference, a copy of the pair's replica diode
IIB 0 nbias 10u
RIB nbias 0 1meg
XMB nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold reference
VTHR vthr_src 0 {vthr_v}
RTHR vthr_src vthr 10k

* lo drive: each side through 200 fF like the pair's output cap, amplitude v(amp) per side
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
* control, no search: busy and rearm on vss
XCTL en cmp 0 0 ready flag hdr_b bias_en bias_en_b boost_b sleep vdig 0 tk_ctrl

* ready load
XLD ready 0 0 vdig vdig ready_b sky130_fd_sc_hd__inv_1
CLD ready 0 10f

.csparam half_vdig = {vdig/2}
.csparam vdig_v = {vdig}
