* rejection: supply and input CM to the outputs of the unity-feedback loop, code 1000

* DUT, VCM_REF from a parameter of signoff's when one is set
.param vcm_ref=1.0
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
.include benches/macro.spice
.include benches/nodesets_extracted.spice

* Input CM source, in phase in series with each feedback path
Vcmp fbp outp dc 0 ac 0
Vcmn fbn outn dc 0 ac 0
Rfbp fbp inn 1k
Rfbn fbn inp 1k

* The closed-loop gain is 1, so a response at the output equals the input-referred one. Each
* rejection is the source amplitude over the response, in dB.
.control
save v(outp) v(outn)
alter @vdd[acmag] = 1
ac dec 1 1k 10meg
let psrr = -db(v(outp) - v(outn))
let psrr_cm = -db((v(outp) + v(outn)) / 2)
meas ac psrr_1k_db find psrr at=1k
meas ac psrr_1meg_db find psrr at=1meg
meas ac psrr_cm_1k_db find psrr_cm at=1k
meas ac psrr_cm_1meg_db find psrr_cm at=1meg
alter @vdd[acmag] = 0
alter @vcmp[acmag] = 1
alter @vcmn[acmag] = 1
ac dec 1 1k 10meg
let cmrr = -db(v(outp) - v(outn))
meas ac cmrr_1k_db find cmrr at=1k
meas ac cmrr_1meg_db find cmrr at=1meg
.endc
.end
