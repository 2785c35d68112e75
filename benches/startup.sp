* startup: the macro from a zero supply in 10 us with no nodesets, beside a reference copy
* started from nodesets

.param tramp=10u
.include benches/startup_pair.spice

* Record for startup_post.tcl
.control
save v(vramp) v(outpr) v(outnr) v(vcm_ref) i(vramp) i(vdd)
tran 10n 40u
let vcm = (v(outpr) + v(outnr))/2
let iramp = -i(vramp)
let iref = -i(vdd)
linearize v(vramp) vcm v(vcm_ref) iramp iref
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vramp) vcm v(vcm_ref) iramp iref
.endc
.end
