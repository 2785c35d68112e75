* startup_slow: as startup, with a 10 ms supply ramp that gives the bias no capacitive kick.
* Runs in the sign-off beside startup (about 10 s a corner) and by make startup-slow; the same
* post script judges it.

.param tramp=10m
.control
set tstep=1u
set tstop=10.04m
.endc
.include benches/startup_pair.spice
.end
