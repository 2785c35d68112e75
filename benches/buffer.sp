* buffer: the whole macro as a unity-gain buffer, 100 mV differential step in the feedback

* DUT, VCM_REF from a parameter of signoff's when one is set. The bias netlists are included here
* for the core's own configuration, which lists only the core; where signoff supplies a cell, its
* copy comes first and the deck's is not used.
.param vcm_ref=1.0
.include build/netlist/weaktel_bias.spice
.include build/netlist/weaktel_cbias.spice
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
.include benches/macro.spice
.include benches/nodesets_extracted.spice

* Step source, 1 ns edge, in series with each feedback path
Vstepp fbp outp pwl(0 0 1u 0 1.001u 50m)
Vstepn fbn outn pwl(0 0 1u 0 1.001u -50m)
Rfbp fbp inn 1k
Rfbn fbn inp 1k

* Measure
.control
save v(outp) v(outn)
tran 0.2n 1.2u
let vd = v(outp) - v(outn)
meas tran vd_before find vd at=0.99u
meas tran vd_after find vd at=1.101u
let error = 100*abs((vd_after - vd_before) + 0.1)/0.1
echo "err_pct = $&error"
.endc
.end
