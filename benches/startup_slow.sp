* startup_slow: as startup, with a 10 ms supply ramp that gives the bias no capacitive kick.
* Runs in the sign-off beside startup (about 10 s a corner) and by make startup-slow; the same
* post script judges it.

.param tramp=10m
.include benches/startup_pair.spice

* Record for startup_post.tcl
.control
save v(vramp) v(outpr) v(outnr) v(vcm_ref) i(vramp) i(vdd)
tran 1u 10.04m
let vcm = (v(outpr) + v(outnr))/2
let iramp = -i(vramp)
let iref = -i(vdd)
linearize v(vramp) vcm v(vcm_ref) iramp iref
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vramp) vcm v(vcm_ref) iramp iref
.endc
.end
