* startup: the macro from a zero supply in 10 us with no nodesets, beside a reference copy
* started from nodesets

.param tramp=10u
.control
set tstep=10n
set tstop=40u
.endc
.include benches/startup_pair.spice
.end
