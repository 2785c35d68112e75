* startup_slow: as startup, with a 10 ms supply ramp that gives the bias no capacitive kick.
* signoff run leaves it out, as no row uses it; make startup-slow runs it (about 10 s a corner), and
* .ci/run calls that target. The same post script judges it.

.param tramp=10m
.control
set tstep=1u
set tstop=10.04m
.endc
.include benches/startup_pair.spice
.end
