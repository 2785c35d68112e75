* cmfb: output CM after a 50 mV VCM_REF step, code 1000

* DUT, VCM_REF from a parameter of signoff's when one is set
.param vcm_ref=1.0
.include spice/weaktel_core.spice
.include spice/weaktel.spice
Vdd vdd 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vref ref 0 pwl(0 {vcm_ref} 1u {vcm_ref} 1.001u {vcm_ref+0.05})
Rref ref vcm_ref 1k
xdut vdd 0 inp inn outp outn vcm_ref trim3 trim2 trim1 trim0 0 weaktel
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Rfbp outp inn 1k
Rfbn outn inp 1k
.include benches/nodesets.spice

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
