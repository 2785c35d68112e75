* Differential loop of two transconductors with unequal halves, written for the loop readout tests.
* The including deck sets gp, rp (outp half), gn, rn (outn half), rin and cp. Each half drives its
* own RC, loaded by the opposite input's resistor through the 1 ohm wire, and Cn gives both halves
* the same pole, so the loop gain is
*   T = k (gp rp' + gn rn') / (1 + j f/fp), k = rin/(rin+1), fp = 1/(2 pi rp' cp)
* with rp' and rn' each half's resistor in parallel with rin+1.
Gp 0 outp inp inn {gp}
Rp outp 0 {rp}
Cp outp 0 {cp}
Gn outn 0 inp inn {gn}
Rn outn 0 {rn}
Cn outn 0 {cp*(rp*(rin+1)/(rp+rin+1))/(rn*(rin+1)/(rn+rin+1))}
Rinp inp 0 {rin}
Rinn inn 0 {rin}
Vprobep fbp outp dc 0 ac 0
Iprobep 0 outp dc 0 ac 0
Rwirep fbp inn 1
Vproben fbn outn dc 0 ac 0
Iproben 0 outn dc 0 ac 0
Rwiren fbn inp 1
