* cmerr: output CM error before trim, unity-feedback loop at code 1000

* DUT, VCM_REF from a parameter of signoff's when one is set
.param vcm_ref=1.0
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
.include benches/macro.spice
.include benches/nodesets_extracted.spice
Rfbp outp inn 1k
Rfbn outn inp 1k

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
