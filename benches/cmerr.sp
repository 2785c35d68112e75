* cmerr: output CM error before trim, unity-feedback loop at code 1000

* DUT, VCM_REF from a parameter of signoff's when one is set
.param vcm_ref=1.0
.include spice/weaktel_core.spice
.include spice/weaktel.spice
Vdd vdd 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
xdut vdd 0 inp inn outp outn vcm_ref trim3 trim2 trim1 trim0 0 weaktel
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Rfbp outp inn 1k
Rfbn outn inp 1k
.include benches/nodesets.spice

* Measure
.control
save v(outp) v(outn) v(ref)
tran 2n 2u
let vcm = (v(outp) + v(outn))/2
meas tran vcm_end avg vcm from=1.5u to=2u
meas tran vref_end avg v(ref) from=1.5u to=2u
let error = 1000*abs(vcm_end - vref_end)
echo "cm_err_mv = $&error"
.endc
.end
