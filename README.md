# WEAKTEL

WEAKTEL is a fully differential telescopic-cascode OTA hard macro for a SKY130 sensor-interface
chip. It gives 75 MHz of loop-gain unity-gain bandwidth into 0.5 pF per side from about 110 uW at
1.8 V, with at least ±450 mV of differential output swing for the switched-capacitor stage and SAR
ADC that sit around it. Its input pair runs in weak inversion near gm/Id of 21, and a
weak-inversion beta-multiplier bias holds the transconductance over process and temperature. The
resistor spread that the bias cannot remove is taken out by a 4-bit production trim, searched once
per part on the ITEST pin.

Every block is real transistors on the kit. The core (telescopic stage and CMFB) is drawn, and the
macro's sign-off simulates its extracted netlist (capacitance only). The bias and cascode-bias
cells are simulated from their xschem schematics with junction areas and estimated wire loads.

```
          TRIM3..TRIM0                        VCM_REF
               |                                 |
   +-----------v-----------+   VBQ   +-----------v-----------+
   | weaktel_bias          |-------->| weaktel_cbias         |
   | beta multiplier at a  |         | VB_CN from a replica  |
   | quarter unit, start-up|         | of the input device   |
   | 4-bit PMOS trim DAC   |         | VB_CP from a resistor |
   | VBN diode, ITEST sink |         | drop below VDD        |
   +---+-------------+-----+         +-----+-----------+-----+
       |             | VBN                 | VB_CN     | VB_CP
     ITEST           v                     v           v
   +---------------------------------------------------------+
   | weaktel_core                                            |
   |   weaktel_tele: tail, nfet_01v8 pair, NMOS and lvt PMOS |
   |                 cascodes, lvt PMOS loads on CTRL        |
   |   weaktel_cmfb: two degenerated sense pairs against     |
   |                 VCM_REF, cascoded lvt diode on CTRL,    |
   |                 dummy stack, 39 fF lead to each output  |
   +----------------------------+----------------------------+
            INP, INN  --------->|-------->  OUTP, OUTN
```

## Results

The figures below come from `signoff run signoff/weaktel.toml` on commit 7276e4b, run in the
working tree on this machine (SIGNOFF PASS, lock compared, 24 of 24 rows, the power goal and 4 of
4 faults), with the core extracted and the bias cells from their schematics. signoff's table says
"on the schematic" for every row, because the bias cells have no layout. The CM loop row is judged
on the leaf schematics of the core with the extracted wiring added by its bench. Rows after trim
use the code that the trim search finds at 27 C and 1.8 V with the corner's process and resistors
(tt 0111, ss 1011, ff 0011), and each mismatch sample is trimmed on its own. The corners are tt
(1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and
capacitors low). Rows at 27 C use the corner's process and passives at 27 C.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Loop gain at 1 kHz (dB) | at least 55 | 64.5 | 62.2 | 65.7 | extracted core |
| Loop gain at 1.62 V, VCM_REF 0.9 and 1.1 V (dB), project row | at least 55 | 63.7, 61.1 | 62.9, 61.0 | 63.9, 58.8 | extracted core |
| Loop gain at 1.98 V, VCM_REF 0.9 and 1.1 V (dB), project row | at least 55 | 65.6, 65.2 | 65.1, 64.5 | 65.7, 65.5 | extracted core |
| Loop gain at 1.62 V and VCM_REF 1.1 V, 10 mismatch samples (dB), project row | at least 55 | | | 58.4 to 59.9 | extracted core |
| Loop UGBW after trim (MHz) | at least 60 | 73.9 | 72.0 | 76.0 | extracted core |
| UGBW after trim at 27 C (MHz) | 69 to 81 | 73.9 | 72.6 | 76.0 | extracted core |
| UGBW after trim at 27 C, 20 mismatch samples (MHz), project row | 69 to 81 | | 71.3 to 74.6 | 74.7 to 77.8 | extracted core |
| Trim target inside the DAC's range (in_range), 27 C, project row | at least 1 | 1 | 1 | 1 | bias schematic |
| The same, 20 mismatch samples, project row | at least 1 | | 1 on every sample | 1 on every sample | bias schematic |
| Loop phase margin after trim (deg) | at least 60 | 79.0 | 78.7 | 79.4 | extracted core |
| CM loop phase margin (deg), project row | at least 60 | 75.7 | 80.6 | 70.4 | leaf schematics, extracted wiring |
| CM overshoot after a 50 mV VCM_REF step (%), project row | at most 9 | 2.1 | 0.7 | 4.8 | extracted core |
| Output CM error, 20 mismatch samples (mV) | at most 50 | 23.1 | 23.5 | 25.1 | extracted core |
| CMFB settling to 1% (ns) | at most 300 | 83.7 | 60.5 | 78.0 | extracted core |
| Output swing at VCM_REF 1.0 V, the smaller side (mV), project row | at least 450 | 644 | 576 | 476 | extracted core |
| Total power (uW) | at most 220, goal 110 | 108.6 | | | extracted core |
| Buffer error 100 ns after a 100 mV step (%) | at most 0.5 | 0.061 | 0.073 | 0.057 | extracted core |
| Start-up after 90% VDD (us) | at most 20 | 0 | 0.82 | 0 | extracted core |
| Recovery from a supply dip to 0.4 V (us), project row | at most 20 | | 0.31 | | extracted core |
| ITEST shift at 1.62 V, 27 C (%), project row | -1 to 1 | -0.10 | -0.11 | -0.09 | bias schematic |
| ITEST shift at 1.98 V, 27 C (%), project row | -1 to 1 | 0.06 | 0.07 | 0.05 | bias schematic |
| Noise at 1 MHz, stretch (nV/rtHz) | at most 15 | 17.2 (missed) | | | extracted core |
| Untrimmed UGBW error at 27 C, stretch (%) | none | +1.4 | -10.4 | +17.6 | extracted core |
| CM tracking slope, stretch | 0.95 to 1.05 | 0.993 | 0.992 | 0.994 | model |
| Model UGBW against transistors (%) | at most 10 | 1.32 | 1.28 | 1.23 | model against extracted core |
| Model CM error at VCM_REF 1.0 V (mV), project row | at most 50 | 1.71 | 0.55 | 4.59 | model |

The drawn core's own configuration, `signoff run signoff/weaktel_core.toml` on the same commit,
gave SIGNOFF PASS: no DRC violation in the KLayout deck or in Magic's full rules, an LVS match, the
pair_finger fault caught by LVS, and a buffer error of 0.061, 0.073 and 0.057% at tt, ss and ff on
the extracted core (at most 0.5%).

The power is 60.3 uA from 1.8 V at tt and code 1000. The tail takes 16 unit fingers, the four CMFB
half tails one each, the VBN diode two, and the beta multiplier's two branches, the VB_CP stack, the
VB_CN feed and its replica each run at a quarter of the VBN unit.

The start-up figure of 0 at tt and ff is real. The output CM is inside its 50 mV band before VDD
reaches 90% of its final value there, so the time after that point is zero. The supply-dip bench
lets the settled macro's supply fall to 0.4 V in 1 us, holds it for 10 us and ramps it back in
10 us, and it returns no value unless the supply current after the dip comes back within 10% of
its value before it.

The CM loop row comes from the cmloop bench, which breaks the CMFB loop at CTRL between the
diode and the load gates with a Tian probe. The cut needs CTRL split, which only the leaf
schematics allow, so the bench includes them itself and adds the wiring of CTRL and of the outputs
(65 fF each, rounded up from the extracted 60.8, 63.0 and 62.3 fF). On the extracted core the CM
loop is held by the overshoot row, since 9% is what a two-pole loop with 60 degrees gives.

The rows with mismatch samples run where their margin is least, and each row's reason gives the
figure. The loop gain is lowest at ff, 1.62 V and VCM_REF 1.1 V, where the two PMOS devices above
each output share the least VSD. The trimmed UGBW sits nearest the window's edges at ss (which uses
the top trim codes) and ff (the bottom ones), so in_range and the window run with 20 samples at
both.

Three more benches print figures that no row holds, and `.ci/run` runs all three after the
sign-off (`make records`). `make headroom` prints the VDS margin (VDS - VDSAT) of every
signal-path device at VCM_REF of 0.9, 1.0 and 1.1 V. Every margin is positive at every corner and
VCM_REF, and the smallest are 93, 83 and 11 mV at tt, ss and ff (the PMOS side at VCM_REF 1.1 V at
tt and ss, the CMFB diode cascode at ff). `make startup-slow` starts the macro on a 10 ms supply
ramp (0 us after 90% VDD at every corner). `make cmerr-nominal` gives the CM error without
mismatch (1.7, 0.6 and 4.6 mV at tt, ss and ff). These are from the same commit.

`make crossings` runs each block's shortest bench at the crossings that the ranges allow beyond
the three corners (ss at 1.62 V and 0 C, ff at 1.62 V and 85 C, ss with resistors and capacitors
low, ff with them high) and at VCM_REF of 0.9 and 1.1 V. Each case is one `signoff sim` run with
its run folder in `build/crossings/`, and the record `doc/crossings.md` gives every case's command,
signoff's table and its console output. The run is outside CI and takes about 22 minutes with two
jobs (`make crossings CROSSINGS_JOBS=2`, four by default). A case whose `signoff sim` exits
non-zero, as it does on a missed row, is listed in the record, and the target then fails with the
case's name and console output. The crossings are corners of `benches/crossings.toml`, which
includes the sign-off configuration and stays out of `signoff/` so that CI does not run it, and
the cases are listed in the Makefile.

`make datasheet-records` runs the datasheet sweeps of `benches/datasheet.toml` (output swing,
slew rate, input offset, PSRR and CMRR, the noise spectrum, start-up, the trim range, the loop
gain and the CMFB step) at tt, ss and ff, outside CI, and writes one record per sweep in
`doc/records/`. Each sweep has its own target (`make datasheet-swing` and so on), and a sweep
with a failed run or a missing value writes its record and then fails. `make plots` draws the
datasheet's plots into `doc/plots/` from what the sweeps leave in `build/datasheet/`, and needs
gnuplot (`apt-get install -y gnuplot-nox`). The datasheet itself is `doc/datasheet.md`.

Three planted faults are caught in CI, two of them by two rows each. Each is a patch in
`tests/faults/`, written by `make fault-patches` (`tools/fault_patches.sh`) against the current
schematics and layout script. The figures are from the run on 7276e4b.

| Fault | Patch | Caught by |
|---|---|---|
| CMFB mirror diode one unit off its count, in the schematic and the layout script | `cmfb_ratio.patch` | cm_err, 117 to 213 mV, and model_cm_err through the model, 153 to 189 mV |
| ITEST mirror at twice its unit count (each MTEST finger drawn as two) | `itest_mirror.patch` | ugbw_spread, 51.9 MHz at ss (code 0000), and in_range (entry itest_mirror_range), 0 at tt, ss and ff |
| One input-pair finger on the wrong gate, in the layout script | `pair_finger.patch` | LVS of the core |

Items not met stand in `signoff/pending`, which CI prints. It holds the noise stretch row, missed
at 17.2 nV/rtHz after the four attempts recorded in the failure notes, and two cases of the
crossings record (the swing away from VCM_REF 1.0 V and the CMFB diode cascode margin at
fast_rc_high). Every row of the specification that signoff judges is met, and so is the power goal.

`signoff run --release` was last run on commit 0aff318, before the power and swing work, and has
not been run on the present circuits.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, common mode at VCM_REF |
| OUTP, OUTN | output | differential output, 0.5 pF per side |
| VCM_REF | input | output common-mode reference, 0.9 to 1.1 V |
| TRIM3 to TRIM0 | input | static trim code from the host's trim register, 1000 by default |
| ITEST | input/output | sinks four VBN units (about half the tail current) when held near 0.9 V, tied to VSS in use |

The macro has no logic. The trim pins are static levels, so no reset test, logic flow or logic
fault applies.

## Trim

The beta multiplier carries a quarter unit, and the DAC copies it into the VBN diode with a gain
of four, I(VBN) = I(M1)·(24 + code)/8, so the DAC covers -25% to +22% around code 1000 in steps of
3.1%. Its units are switched at their gates, so it is monotonic by construction.

The tester holds ITEST at 0.9 V, and `tcl/trim.tcl` searches the code MSB first against the ITEST
target (20.0 uA, the current that gives 75 MHz on the extracted core at tt), then measures the
code it found and both neighbours again and keeps the code whose new reading is closest. That
last step is the tester's procedure against one noisy reading of the final code or of its
neighbours, and no more than that: a bad reading on a higher bit still steers the search. In
simulation the same deck and seed read the same again, so the step is tested with a noisy mock in
`tests/trim.test`. A target outside the DAC's range returns the end code with `in_range = 0`, and
the project rows in_range (every corner) and in_range_mismatch (20 samples at ss and ff) hold it
at 1. The search runs once at 27 C and 1.8 V, and the code is then applied unchanged at every
supply and temperature.

The bias puts the target 2% under ITEST at code 1000, so tt trims to 0111 (73.9 MHz, the step
below 75 MHz) and the range is shared evenly between ss and ff. With 20 mismatch samples the ss
parts need codes 1011 to 1101 and the ff parts 0011 to 0100 (run on 7276e4b), which leaves two
codes of room above ss and three below ff. MTEST is eight single 2/2 fingers, four tail units,
and ITEST carries no current in use, where it is tied to VSS.

## Model

`model/weaktel.sv` is a real-number SystemVerilog model of the macro at one corner, for system
simulation in Icarus (`iverilog -g2012`). The differential path is the DC gain A0 with two real
poles, the output CM is VCM_REF plus a static error through one time constant, and ITEST and the
supply current follow the trim DAC. The DAC gives DAC_FIXED + code units against DAC_FIXED + 8 at
code 1000. In weak inversion gm follows the current and ro its inverse, so the code scales both
poles and the CM time constant and leaves A0 alone.

| Parameter | Taken from (transistors, the corner's own conditions, code 1000) |
|---|---|
| A0 | loop gain at 100 Hz (Tian probe, the loopgain bench's loop) |
| FP1 | the point 3 dB below A0 |
| FP2 | the phase at A0 times FP1, less the dominant pole's share |
| CM_ERR_0V9, _1V0, _1V1 | output CM less VCM_REF on plateaus at 0.9, 1.0 and 1.1 V (the cmerr loop, no mismatch) |
| TAU_CM | 63% of the output CM step when VCM_REF falls from 1.0 to 0.9 V |
| ITEST_MID, DAC_FIXED | ITEST at codes 1000 and 0000 |
| IDD_MID, IDD_FIXED | supply current at codes 1000 and 0000 |

The model bench (`benches/model.tcl`) measures these, builds the model with them, and runs it in
the same unity-feedback loop (`model/weaktel_char.sv`, `model/weaktel_loop.sv`). The loop gain of
the model is read by a 1 mV voltage injection, and its UGBW by halving a frequency bracket. The
bench prints `ugbw_err_pct` against the transistor loop's UGBW at the same corner and code,
`cm_slope` from the model's output CM at VCM_REF of 0.9 and 1.1 V, and `cm_err_mv`, the model's CM
error at 1.0 V. A0 and the poles never use the transistor UGBW. The CM error is read without
mismatch, so it is the systematic part and stays at a few millivolts. The project row model_cm_err
holds it to 50 mV, and catches the CMFB ratio slip through the model.

`model/weaktel_tb.sv` is the model's self-checking testbench (`make model-test`, part of
`make test`). It checks a one-pole loop's UGBW (FP1 times the square root of A0 squared less one)
and closed-loop step, a two-pole loop's UGBW and phase, the CM parabola and step, and the
currents at codes 0000, 1000 and 1111 against their closed forms.

## Drawn core

`layout/weaktel_core.tcl` draws `weaktel_core` in Magic from the kit's device generators, one
single-finger unit at a time, and wires it with plain metal: metal 1 stubs inside the rows, metal 2
tracks across, metal 3 columns up and down. `make layout` writes `build/layout/weaktel_core.mag`
and `.gds`, and `make core` also writes the LVS schematic `build/netlist/weaktel_core.spice` from
the two leaf netlists. Nothing drawn is committed. The rows stack about a vertical axis, with
OUTP's half on the left. The core is 79.1 um wide and 131.0 um tall.

| Row, top to bottom | Units (finger W/L in um) | Order |
|---|---|---|
| PMOS loads | MLP 8, MLN 8, MDIO 2, MDUM 2 (8/1) | swapped mirror, so each half meets one end dummy and one centre device, MDUM MDIO MDIO MDUM in the middle |
| PMOS cascodes | MCPP 8, MCPN 8, MDCAS 2, MDUMCAS 2 (12/1) | the order of the loads |
| NMOS cascodes | MCNP 2, MCNN 2 (6/0.5) | MCNP left, MCNN right, end dummies |
| Input pair | MINP 8, MINN 8 (7.5/0.5) in two rows | ABBA over BAAB, end dummies, one TAIL strap between the rows |
| CMFB sense | MSAO, MSAR, MSBR, MSBO (12/1) and the leads CLP, CLN (cap_mim_m3_1, 4.25 by 4.25) | the pairs side by side, end dummies, CLP left and CLN right of the row within its height |
| Degeneration | RDA1 to RDA8, RDB1 to RDB8 (res_high_po_0p69, 25 um) | one chain on each side of the axis, horizontal segments in one orientation, a dummy segment at each end |
| Tails | MTAIL 16, MTAO, MTAR, MTBR, MTBO 1 each (2/2) | the half tails at mirrored places inside MTAIL, end dummies |

Dummies have every terminal on their row's supply, so LVS drops them. The NMOS rows sit in a P+
ring on VSS and the PMOS rows in an N-well with an N+ ring on VDD, with tap stripes between the
rows. Every tap stripe and ring side carries contacts and metal 1 along its full length and joins
its rail's metal 1. The supply columns sit outside the OUTP and OUTN columns. The sizes stand at
the head of the script, and a size in the CMFB or tele schematic must be changed there too. The
input pair's gates are one list entry per finger, and the CMFB diode's unit count is
`diode_fingers`. LVS merges series resistors, so the degeneration chains are drawn with the
schematic's eight segments and their inner nodes carry the schematic's names.

Within each band of metal 2 tracks the two sides of a differential pair either nest about each
other or share one track split at the axis, so both sides cross the same tracks and have the same
neighbours. The static tracks (VCM_REF, VBN, VB_CN, VB_CP) run across both halves. `tools/halves.tcl`
lists the extracted capacitance of each half of every differential net (to ground and to every
other net, in fF, from `make extract` on 7276e4b), and fails when two halves differ by more than
3%:

| Net pair | First half | Second half | Difference (%) |
|---|---|---|---|
| OUTP / OUTN | 62.95 | 62.26 | +1.10 |
| XP / XN | 29.35 | 29.43 | -0.26 |
| PP / PN | 56.56 | 55.46 | +1.97 |
| INP / INN | 21.11 | 21.06 | +0.20 |
| SAO / SBO | 10.74 | 10.74 | 0.00 |
| SAR / SBR | 10.46 | 10.46 | 0.00 |
| RA1 to RA7 / RB1 to RB7 | 1.14 to 1.30 | 1.14 to 1.30 | 0.12 or less |

`signoff run signoff/weaktel_core.toml` (about 10 s) runs DRC in both decks, LVS, the extraction
and the macro's buffer deck `benches/buffer.sp` on the extracted core. That deck includes the
bias and cascode-bias netlists itself, since this configuration lists only the core.
`signoff extract signoff/weaktel_core.toml` runs only the match and writes
`build/extracted/weaktel_core.spice`.

Extraction flattens the core, so its inner nodes take names such as `xdut.xcore.xtele_tail`,
`xtele_xp`, `xtele_pp`, `xcmfb_dsum`, `xcmfb_pd` and `xcmfb_sao`, while CTRL stays
`xdut.xcore.ctrl`. Each core netlist therefore has its own nodeset file:
`benches/nodesets_extracted.spice` with the flat names and `benches/nodesets_schematic.spice` with
the hierarchical ones. Both sit beside `benches/nodesets.spice`, which holds the bias cells and the
ports. Every core value is an expression of VDD or VCM_REF (the load drains at `{vdd-0.2}`, the
tail at `{vcm_ref-0.68}`). ngspice stops with `.nodeset syntax error` when a node with an
expression is missing, so a deck run on the other netlist fails at once instead of losing its
nodesets. The plain decks include the extracted file, and `benches/headroom.sp`, which `make
headroom` runs with `--schematic`, includes the schematic one. The command benches pick the file
from the cells that signoff supplies. `tests/nodesets.test` (run by `make test` after `make
extract`) fails when a core nodeset names no net of its own netlist, when a value is a plain
number, or when the two files do not set the same nodes to the same values.

`doc/weaktel_core.png` is a picture of the drawn core, written by `make layout-png` with KLayout.

![Drawn core](doc/weaktel_core.png)

## Using the project

The project needs ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog (`iverilog`, `vvp`),
Tcl 8.6 with tcllib and tcltest, make, the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`), and
`signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

From a fresh clone, the sign-off of both configurations:

    make signoff

and the tests (the model's testbench in Icarus, then the tcltest suite of the trim procedure,
the measurements, the loop readout, the model bench's parameter extraction, the datasheet sweeps'
measurements, the supply-dip measurement, the halves table, the record steps and the core
nodesets against the extracted core):

    make test

The leaf schematics are edited in xschem with the kit's set-up, for example

    xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc xschem/weaktel_tele.sch

and `make netlists` writes their netlists to `build/netlist/`. An edit near MTEST in the bias
schematic or MDIO in the CMFB schematic needs `make fault-patches` as well, because the fault
patches carry those lines as context. `make schematic-png` writes a picture of each schematic to
`doc/schematics/` from xschem's SVG print, converted with ImageMagick (`convert`, with the DejaVu
fonts). Neither `make schematic-png` nor `make plots` runs in CI.

Decks read VCM_REF from the parameter `vcm_ref` and the Tcl command benches from
`SIGNOFF_VCM_REF`, both 1.0 V unless signoff sets them, so one bench runs at another VCM_REF with

    signoff sim signoff/weaktel.toml buffer --corner tt --at vcm_ref=0.9

`.ci/run` installs the packages it needs, builds every netlist from the schematics, draws and
extracts the core, runs `make test`, runs `signoff run` whole on `signoff/weaktel_core.toml` and
then on `signoff/weaktel.toml`, prints `signoff/pending` and runs `make records`. It fails on
SIGNOFF FAIL or ERROR, and its last line gives its wall time. On this machine's 8 cores the
macro's sign-off on 7276e4b took 326 s for its rows, most of it in the 20 mismatch samples of the
trim at ss and ff, and 42 s for its faults, and the core's about 10 s, so CI stays well inside the
30 minutes that it may take.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the four leaf cells as drawn xschem schematics, edited by hand |
| `layout/weaktel_core.tcl` | the Magic script that draws the core (`make layout`) |
| `tools/layout_png.py` | the KLayout script behind `make layout-png` |
| `tools/schematic_png.tcl` | the SVG to PNG step behind `make schematic-png` |
| `tools/halves.tcl` | the table of each differential net's extracted halves |
| `tools/crossings.tcl` | the generator of the crossings record from the case folders of `make crossings` |
| `tools/fault_patches.sh` | the generator of the planted-fault patches in `tests/faults/` (`make fault-patches`) |
| `spice/` | `weaktel_core` and `weaktel`, hand-written SPICE above the leaf cells |
| `model/` | the real-number SystemVerilog model, its loop and characterisation tops, and its testbench |
| `benches/` | ngspice decks, their shared macro include, the Tcl command benches (loopgain, trimshow, model), the crossings and datasheet configurations, and the introduction of the crossings record |
| `tcl/` | the trim procedure, the measurements, the shared bench steps, the model's parameters, the datasheet sweeps, the supply-dip measurement and the steps shared by the record generators |
| `tests/` | the tcltest suite, its inputs in `tests/cases/` and the fault patches in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the copies of the locked limits and the pending list |
| `tools/datasheet.tcl`, `tools/plots.gp` | the sweep table and record generator of the datasheet sweeps, and the gnuplot script of `make plots` |
| `doc/` | the datasheet, its sweep records and plots, the design review table, the failure notes, the crossings record, the picture of the drawn core and, in `doc/schematics/`, the pictures of the leaf schematics |
