* power: idle supply power of the macro in its unity-feedback loop, code 1000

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
save vdd i(vdd)
tran 2n 2u
let pdd = -v(vdd)*i(vdd)
meas tran pavg avg pdd from=1u to=2u
meas tran idd avg i(vdd) from=1u to=2u
let idd_ua = -1e6*idd
let power = 1e6*pavg
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power"
.endc
.end
