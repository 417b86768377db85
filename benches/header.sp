* header: drop at 30 uA and sleep leakage

* vdig through 1 ohm
Vvdig vdig_s 0 {vdig}
Rvdig vdig_s vdig 1

* header on, 30 uA drawn from vaux
Von on_s 0 0
Ron on_s hdr_on 1k
Iload vaux_on 0 30u
Xon vaux_on hdr_on vdig tk_header

* header off, vaux held at 0 V
Voff off_s 0 {vdig}
Roff off_s hdr_off 1k
Vaux vaux_off 0 0
Xoff vaux_off hdr_off vdig tk_header

.control
set num_threads=1
op
let drop_mv = 1e3*(v(vdig) - v(vaux_on))
let leak_na = 1e9*i(vaux)
print drop_mv leak_na
.endc
.end
