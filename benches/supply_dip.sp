* supply_dip: the settled macro through a supply dip to 0.4 V and back, then the output CM's
* recovery into its 50 mV band

* The supply falls in 1 us at 5 us, stays at 0.4 V for 10 us and rises again in 10 us, as slowly
* as the start-up bench's ramp, so the bias gets little capacitive kick from the edge. TRIM3
* follows the supply.
.param tdip=5u
.param vdip=0.4
Vdd vdd 0 pwl(0 {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+11u} {vdip} {tdip+21u} {vdd})
.param vcm_ref=1.0
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
.include spice/weaktel_core.spice
.include spice/weaktel.spice
xdut vdd 0 inp inn outp outn vcm_ref vdd 0 0 0 0 weaktel
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Rfbp outp inn 1k
Rfbn outn inp 1k
.include benches/nodesets.spice
.include benches/nodesets_extracted.spice

* Record for supply_dip_post.tcl
.control
save v(vdd) v(outp) v(outn) v(vcm_ref) i(vdd)
tran 10n 50u
let vcm = (v(outp) + v(outn))/2
let idd = -i(vdd)
linearize v(vdd) vcm v(vcm_ref) idd
set wr_singlescale
set wr_vecnames
wrdata supply_dip.txt v(vdd) vcm v(vcm_ref) idd
.endc
.end
