* Macro at trim code 1000 with its 0.5 pF loads, for the plain decks. The including deck sets
* .param vcm_ref, drives the net vcm_ref, closes the loop around inp, inn, outp and outn, and
* includes the core nodesets of the netlist it runs on.
.include spice/weaktel_core.spice
.include spice/weaktel.spice
Vdd vdd 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
xdut vdd 0 inp inn outp outn vcm_ref trim3 trim2 trim1 trim0 0 weaktel
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
.include benches/nodesets.spice
