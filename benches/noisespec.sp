* noisespec: input-referred noise spectrum of the open loop, 1 kHz to 100 MHz, code 1000

* DUT, VCM_REF from a parameter of signoff's when one is set
.param vcm_ref=1.0
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k noisy=0
.include benches/macro.spice
.include benches/nodesets_extracted.spice

* Differential source through noiseless 1 kohm, AC-coupled, as in the noise bench
Vsig sig 0 dc 0 ac 1
Esigp srcp 0 sig 0 0.5
Esign srcn 0 sig 0 -0.5
Ccoupp srcp cp 1
Ccoupn srcn cn 1
Rsrcp cp inp 1k noisy=0
Rsrcn cn inn 1k noisy=0

* Bench low-pass: the loop holds the operating point, corner near 0.2 Hz
Lholdp outn inp 1k
Lholdn outp inn 1k

* Spectrum for tclsh benches/noisespec_post.tcl
.control
noise v(outp, outn) vsig dec 20 1k 100meg
setplot noise1
let vn = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt vn
.endc
.end
