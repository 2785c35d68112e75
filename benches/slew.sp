* slew: differential output of the unity-gain buffer after a 0.6 V differential step and back

* DUT, VCM_REF from a parameter of signoff's when one is set
.param vcm_ref=1.0
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
.include benches/macro.spice
.include benches/nodesets_extracted.spice

* Steps with 1 ns edges in series with each feedback path: v(outp) - v(outn) goes from -0.3 V to
* +0.3 V at 1 us and back at 1.5 us
Vstepp fbp outp pwl(0 0.15 1u 0.15 1.001u -0.15 1.5u -0.15 1.501u 0.15)
Vstepn fbn outn pwl(0 -0.15 1u -0.15 1.001u 0.15 1.5u 0.15 1.501u -0.15)
Rfbp fbp inn 1k
Rfbn fbn inp 1k

* Differential output for tclsh benches/slew_post.tcl
.control
save v(outp) v(outn)
tran 0.05n 2u
let vd = v(outp) - v(outn)
linearize vd
set wr_singlescale
set wr_vecnames
wrdata slew.txt vd
.endc
.end
