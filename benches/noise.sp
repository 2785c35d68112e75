* noise: input-referred noise of the open loop at 1 MHz, typical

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
Rref ref vcm_ref 1k noisy=0
xdut vdd 0 inp inn outp outn vcm_ref trim3 trim2 trim1 trim0 0 weaktel
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
.include benches/nodesets.spice
.include benches/nodesets_extracted.spice

* Differential source through noiseless 1 kohm, AC-coupled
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

* Measure
.control
* .meas does not read a noise plot: the figure comes from a one-point run at 1 MHz
noise v(outp, outn) vsig lin 1 1meg 1meg
setplot noise1
let nv = inoise_spectrum*1e9
echo "vn_nv_rthz = $&nv"
.endc
.end
