* cmloop: CM loop gain broken at CTRL between the CMFB diode and the load gates, code 1000

* Leaf cells, instanced apart so that CTRL can be split. signoff supplies only the drawn macro,
* so the deck includes their schematics itself.
.include build/netlist/weaktel_bias.spice
.include build/netlist/weaktel_cbias.spice
.include build/netlist/weaktel_tele.spice
.include build/netlist/weaktel_cmfb.spice

* DUT
Vdd vdd 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
.param vcm_ref=1.0
Vref ref 0 {vcm_ref}
Rref ref vcm_ref 1k
xbias vdd 0 trim3 trim2 trim1 trim0 vbn vbq 0 weaktel_bias
xcbias vdd 0 vbq vcm_ref vb_cn vb_cp weaktel_cbias
xtele vdd 0 inp inn outp outn vbn vb_cn vb_cp ctrl_load weaktel_tele
xcmfb vdd 0 outp outn vcm_ref vbn vb_cp ctrl_diode weaktel_cmfb
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Rfbp outp inn 1k
Rfbn outn inp 1k

* Wiring of the drawn macro, rounded up from its extraction (CTRL 57.3 fF, OUTP 67.7 fF and OUTN
* 67.0 fF, halves::totals on build/extracted/weaktel.spice), since the leaf netlists carry none.
* CTRL's route runs from the sense row to the load gates and the leads.
Cwire_ctrl ctrl_load 0 60f
Cwire_outp outp 0 70f
Cwire_outn outn 0 70f

* Tian probe in CTRL, diode side driving the load gates
Vprobe ctrl_load ctrl_diode dc 0 ac 0
Iprobe 0 ctrl_diode dc 0 ac 0

.include benches/nodesets_bias.spice
.include benches/nodesets_cmloop.spice

* Loop gain by double injection, for cmloop_post.tcl
.control
op
let vcm = (v(outp) + v(outn))/2
echo "out_cm_v = $&vcm"
alter @vprobe[acmag] = 1
ac dec 20 100 10g
let b = v(ctrl_diode)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 10g
let c = i(vprobe)
let tv = -ac1.b/(1 + ac1.b)
let ti = -(1 + c)/c
let t = (tv*ti - 1)/(tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata cmloop.txt real(t) imag(t)
.endc
.end
