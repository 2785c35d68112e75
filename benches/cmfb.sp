* cmfb: output CM after a 50 mV VCM_REF step, code 1000

* DUT, VCM_REF from a parameter of signoff's when one is set
.param vcm_ref=1.0
Vref ref 0 pwl(0 {vcm_ref} 1u {vcm_ref} 1.001u {vcm_ref+0.05})
Rref ref vcm_ref 1k
.include benches/macro.spice
.include benches/nodesets_extracted.spice
Rfbp outp inn 1k
Rfbn outn inp 1k

* Output CM for the settling measure in cmfb_post.tcl
.control
save v(outp) v(outn)
tran 0.2n 2u
let vcm = (v(outp) + v(outn))/2
linearize vcm
set wr_singlescale
set wr_vecnames
wrdata cmfb.txt vcm
.endc
.end
