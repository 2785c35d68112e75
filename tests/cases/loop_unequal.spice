* Differential loop of two transconductors with unequal halves and a CM loop, written for the loop
* readout tests. The including deck sets gp, rp (outp half), gn, rn (outn half), gcp, gcn (each
* half's CM feedback), rin and cp. Each half drives its own RC, loaded by the opposite input's
* resistor through the 1 ohm wire, and sinks its own share of the output CM (outp+outn)/2. With
* Yp = 1/rp + 1/(rin+1) + j w cp, Yn likewise with rn and cn, and k = rin/(rin+1), the loop gain
* broken at the pair's input is
*   T = k (gn Yp + gp Yn + gcp gn + gcn gp) / (Yp Yn + (gcp Yn + gcn Yp)/2)
* Unequal CM gains turn the CM correction into a differential signal, so the two modes couple.
* Cn gives both halves the same pole, which with gcp = gcn = 0 leaves one pole:
*   T = k (gp rp' + gn rn') / (1 + j f/fp), fp = 1/(2 pi rp' cp)
* with rp' and rn' each half's resistor in parallel with rin+1.
Gp 0 outp inp inn {gp}
Rp outp 0 {rp}
Cp outp 0 {cp}
Gn outn 0 inp inn {gn}
Rn outn 0 {rn}
Cn outn 0 {cp*(rp*(rin+1)/(rp+rin+1))/(rn*(rin+1)/(rn+rin+1))}
Gcpp outp 0 outp 0 {gcp/2}
Gcpn outp 0 outn 0 {gcp/2}
Gcnp outn 0 outp 0 {gcn/2}
Gcnn outn 0 outn 0 {gcn/2}
Rinp inp 0 {rin}
Rinn inn 0 {rin}
Vprobep fbp outp dc 0 ac 0
Iprobep 0 outp dc 0 ac 0
Rwirep fbp inn 1
Vproben fbn outn dc 0 ac 0
Iproben 0 outn dc 0 ac 0
Rwiren fbn inp 1
