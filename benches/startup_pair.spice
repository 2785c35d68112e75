* Start-up pair, included by startup.sp and startup_slow.sp: a copy of the macro on a supply
* ramped from zero with no nodesets (xramp), and a reference copy at full supply started from its
* nodesets (xdut), and the record for startup_post.tcl. The including deck sets .param tramp
* and, in a control section ahead of this include, the variables tstep and tstop.

* VCM_REF from a parameter of signoff's when one is set
.param vcm_ref=1.0

* Ramped copy: supply from 0 to vdd in tramp, TRIM3 follows the supply
.include spice/weaktel_core.spice
.include spice/weaktel.spice
Vramp vramp 0 pwl(0 0 {tramp} {vdd})
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
xramp vramp 0 inpr innr outpr outnr vcm_ref vramp 0 0 0 0 weaktel
Cloadpr outpr 0 0.5p
Cloadnr outnr 0 0.5p
Rfbpr outpr innr 1k
Rfbnr outnr inpr 1k

* Reference copy at full supply from its nodeset operating point
Vdd vdd 0 {vdd}
Vrefd refd 0 {vcm_ref}
Rrefd refd vcm_refd 1k
xdut vdd 0 inp inn outp outn vcm_refd vdd 0 0 0 0 weaktel
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Rfbp outp inn 1k
Rfbn outn inp 1k
.include benches/nodesets.spice
.include benches/nodesets_extracted.spice

* Record for startup_post.tcl
.control
save v(vramp) v(outpr) v(outnr) v(vcm_ref) i(vramp) i(vdd)
tran $tstep $tstop
let vcm = (v(outpr) + v(outnr))/2
let iramp = -i(vramp)
let iref = -i(vdd)
linearize v(vramp) vcm v(vcm_ref) iramp iref
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vramp) vcm v(vcm_ref) iramp iref
.endc
