* offset: differential input of the unity-feedback loop at zero input, code 1000

* DUT, VCM_REF from a parameter of signoff's when one is set
.param vcm_ref=1.0
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
.include benches/macro.spice
.include benches/nodesets_extracted.spice
Rfbp outp inn 1k
Rfbn outn inp 1k

* The loop holds the inputs where the pair balances, so v(inp) - v(inn) is the input offset
.control
save v(outp) v(outn) v(inp) v(inn)
tran 2n 2u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran vin_end avg vin from=1.5u to=2u
meas tran vout_end avg vout from=1.5u to=2u
let offset = 1000 * vin_end
let output = 1000 * vout_end
echo "offset_mv = $&offset"
echo "output_offset_mv = $&output"
.endc
.end
