# WEAKTEL

WEAKTEL is a fully differential telescopic-cascode OTA hard macro for a SKY130 sensor-interface
chip. It gives 75 MHz of loop-gain unity-gain bandwidth into 0.5 pF per side from about 150 uW at
1.8 V. Its input pair runs in weak inversion near gm/Id of 22, and a weak-inversion beta-multiplier
bias holds the transconductance over process and temperature. The resistor spread that the bias
cannot remove is taken out by a 4-bit production trim, searched once per part on the ITEST pin.

Every block is real transistors on the kit. The core (telescopic stage and CMFB) is drawn, and the
macro's sign-off simulates its extracted netlist (capacitance only). The bias and cascode-bias
cells are simulated from their xschem schematics with junction areas and estimated wire loads.

```
          TRIM3..TRIM0                        VCM_REF
               |                                 |
   +-----------v-----------+   VBN   +-----------v-----------+
   | weaktel_bias          |-------->| weaktel_cbias         |
   | beta multiplier       |         | VB_CN from a replica  |
   | start-up branch       |         | of the input device   |
   | 4-bit PMOS trim DAC   |         | VB_CP from a resistor |
   | ITEST sink            |         | stack below VDD       |
   +---+-------------+-----+         +-----+-----------+-----+
       |             | VBN                 | VB_CN     | VB_CP
     ITEST           v                     v           v
   +---------------------------------------------------------+
   | weaktel_core                                            |
   |   weaktel_tele: tail, nfet_01v8 pair, NMOS and lvt PMOS |
   |                 cascodes, lvt PMOS loads on CTRL        |
   |   weaktel_cmfb: two sense pairs against VCM_REF,        |
   |                 cascoded lvt diode on CTRL, dummy stack,|
   |                 MIM lead from each output to CTRL       |
   +----------------------------+----------------------------+
            INP, INN  --------->|-------->  OUTP, OUTN
```

## Results

All figures below come from the run `signoff run signoff/weaktel.toml` that `.ci/run` made on
commit 3618861 in a clean clone with an empty HOME (SIGNOFF PASS, lock compared, 22 of 22 rows and
4 of 4 faults), with the core extracted and the bias cells from their schematics (signoff's table says
"on the schematic" for every row, because the bias cells have no layout). The CM loop row is
judged on the leaf schematics of the core with the extracted wiring added by its bench. Rows after
trim use the code that the trim search finds at 27 C and 1.8 V with the corner's process and
resistors (tt 1000, ss 1100, ff 0011), and each mismatch sample is trimmed on its own. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C,
resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). Rows at 27 C
use the corner's process and passives at 27 C.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Loop gain at 1 kHz (dB) | at least 55 | 63.6 | 63.7 | 62.0 | extracted core |
| Loop gain at 1 kHz, 10 mismatch samples at ss (dB), project row | at least 55 | | 62.6 to 64.4 | | extracted core |
| Loop gain at 1.62 V, VCM_REF 0.9 and 1.1 V (dB), project row | at least 55 | 63.0, 60.3 | 64.4, 62.2 | 60.5, 56.8 | extracted core |
| Loop gain at 1.98 V, VCM_REF 0.9 and 1.1 V (dB), project row | at least 55 | 64.6, 64.1 | 66.0, 65.5 | 62.3, 61.8 | extracted core |
| Loop UGBW after trim (MHz) | at least 60 | 75.1 | 71.3 | 77.3 | extracted core |
| UGBW after trim at 27 C (MHz) | 69 to 81 | 75.1 | 71.6 | 77.5 | extracted core |
| UGBW after trim at 27 C, 20 mismatch samples at ss (MHz), project row | 69 to 81 | | 70.2 to 72.8 | | extracted core |
| Trim target inside the DAC's range (in_range), 27 C, project row | at least 1 | 1 | 1 | 1 | bias schematic |
| The same, 20 mismatch samples at ss, project row | at least 1 | | 1 on every sample | | bias schematic |
| Loop phase margin after trim (deg) | at least 60 | 81.4 | 81.4 | 81.6 | extracted core |
| CM loop phase margin (deg), project row | at least 60 | 73.2 | 78.8 | 67.0 | leaf schematics, extracted wiring |
| CM overshoot after a 50 mV VCM_REF step (%), project row | at most 9 | 1.5 | 0.4 | 4.3 | extracted core |
| Output CM error, 20 mismatch samples (mV) | at most 50 | 10.3 | 11.0 | 9.5 | extracted core |
| CMFB settling to 1% (ns) | at most 300 | 55.2 | 46.4 | 51.7 | extracted core |
| Total power (uW) | at most 220 | 148.3 | | | extracted core |
| Buffer error 100 ns after a 100 mV step (%) | at most 0.5 | 0.066 | 0.077 | 0.064 | extracted core |
| Start-up after 90% VDD (us) | at most 20 | 0.24 | 2.09 | 0 | extracted core |
| ITEST shift at 1.62 V, 27 C (%), project row | -1 to 1 | -0.18 | -0.21 | -0.18 | bias schematic |
| ITEST shift at 1.98 V, 27 C (%), project row | -1 to 1 | 0.08 | 0.09 | 0.06 | bias schematic |
| Noise at 1 MHz, stretch (nV/rtHz) | at most 15 | 18.0 (missed) | | | extracted core |
| Untrimmed UGBW error at 27 C, stretch (%) | none | +0.2 | -13.3 | +18.6 | extracted core |
| CM tracking slope, stretch | 0.95 to 1.05 | 1.008 | 1.007 | 1.017 | model |
| Model UGBW against transistors (%) | at most 10 | 0.81 | 0.77 | 0.86 | model against extracted core |
| Model CM error at VCM_REF 1.0 V (mV), project row | at most 50 | 0.80 | 1.12 | 0.37 | model |

The drawn core's own configuration, `signoff run signoff/weaktel_core.toml` in the same CI run,
gave SIGNOFF PASS: no DRC violation in the KLayout deck or in Magic's full rules, an LVS match, and a
buffer error of 0.066, 0.077 and 0.064% at tt, ss and ff on the extracted core (at most 0.5%).

The start-up figure of 0 at ff is real. The output CM is inside its 50 mV band before VDD reaches
90% of its final value there, so the time after that point is zero.

The CM loop row comes from the cmloop bench, which breaks the CMFB loop at CTRL between the
diode and the load gates with a Tian probe. The cut needs CTRL split, which only the leaf
schematics allow, so the bench includes them itself and adds the wiring of CTRL and of the outputs
(75 and 65 fF, rounded up from the extracted 71 and 64 fF). On the extracted core the CM loop is
held by the overshoot row, since 9% is what a two-pole loop with 60 degrees gives.

Three more benches print figures that no row holds. `make headroom` prints the VDS margin
(VDS - VDSAT) of every signal-path device at VCM_REF of 0.9, 1.0 and 1.1 V. Every margin is
positive at every corner and VCM_REF, and the smallest are 43, 45 and 22 mV at tt, ss and ff
(the CMFB tails at VCM_REF of 0.9 V). `make startup-slow` starts the macro on a 10 ms supply ramp
(0 us after 90% VDD at every corner). `make cmerr-nominal` gives the CM error without mismatch (0.8, 1.1 and 0.4 mV at tt, ss and ff).
`.ci/run` runs all three after the sign-off.

`make crossings` runs each block's shortest bench at the crossings that the ranges allow beyond
the three corners (ss at 1.62 V and 0 C, ff at 1.62 V and 85 C, ss with resistors and capacitors
low, ff with them high) and at VCM_REF of 0.9 and 1.1 V, and writes `doc/crossings.md`. It runs
outside CI and takes a few minutes on 8 cores. Each case runs without mismatch samples
(`--samples 0`); the rows with samples hold at their named corners in the sign-off runs. The
record, run on commit 3618861, shows every row met at every crossing, and every headroom margin at
12.5 mV or more. The crossings are corners of
`benches/crossings.toml`, which includes the sign-off configuration and stays out of `signoff/`
so that CI does not run it. A bench joins the run with one line in the table of
`tools/crossings.tcl`, which also names every row that signoff judges on that bench; a new row on
one of these benches must be added to its line, or the case fails. The cases that missed there before the mends (loop gain at 1.62 V and
VCM_REF of 1.1 V) are kept as the two loop-gain rows over the supply range.

`make datasheet-records` runs the datasheet sweeps of `benches/datasheet.toml` (output swing,
slew rate, input offset, PSRR and CMRR, the noise spectrum, start-up, the trim range, the loop
gain and the CMFB step) at tt, ss and ff, outside CI, and writes one record per sweep in
`doc/records/`. Each sweep has its own target (`make datasheet-swing` and so on), and a sweep
with a failed run or a missing value writes its record and then fails. `make plots` draws the
datasheet's plots into `doc/plots/` from what the sweeps leave in `build/datasheet/`, and needs
gnuplot (`apt-get install -y gnuplot-nox`). The datasheet itself is `doc/datasheet.md`.

Three planted faults are caught in CI, two of them by two rows each. Each is a patch in
`tests/faults/`, written by `make fault-patches` (`tools/fault_patches.sh`) against the current
schematics and layout script.

| Fault | Patch | Caught by |
|---|---|---|
| CMFB mirror diode one unit off its count, in the schematic and the layout script | `cmfb_ratio.patch` | cm_err, up to 89.7 mV, and model_cm_err through the model, 61.1 to 79.3 mV |
| ITEST mirror at twice its unit count (MTEST at eight tail units instead of four) | `itest_mirror.patch` | ugbw_spread, 51.2 MHz at ss (code 0000), and in_range (entry itest_mirror_range), 0 at tt, ss and ff |
| One input-pair finger on the wrong gate, in the layout script | `pair_finger.patch` | LVS of the core |

Items not met stand in `signoff/pending`, which CI prints. At this commit it holds one row, the
noise stretch row, missed at 18.0 nV/rtHz after the three attempts recorded in the failure notes.
Every other row of the specification is met.

### Release

`signoff run --release` was run once on each configuration, on commit 0aff318 in a clean clone
placed beside the locked limits, so the lock was compared. `signoff/weaktel_core.toml` ended
SIGNOFF PASS (lock, DRC, LVS, extraction, its two rows and the pair_finger fault).
`signoff/weaktel.toml` ended SIGNOFF PASS (lock, 18 of 18 rows and 3 of 3 faults). The stretch
rows are printed and gate nothing: cm_slope is met, the untrimmed UGBW error has no limit, and the
noise row stays missed at 18.0 nV/rtHz with its pending row. The commits after 0aff318 change the
README, the datasheet and CI's time print, and make two measurement helpers shared (the loop
table read once, one column lookup, one signed level crossing). With those, `signoff sim` at tt
gave the same model, loopgain, trimshow and slew figures to every printed digit, and `.ci/run`
passed on a clean clone.

The benches and the trim changed after that release: the loop gain is read from both sides of
the probe, the trim search measures its result and the neighbours again, MTEST is four tail units
with the trim target at 22.48 uA, and the rows dc_gain_mismatch, in_range, in_range_mismatch and
ugbw_spread_mismatch and the fault entry itest_mirror_range were added. `signoff run --release`
has not been run again since. The figures above are from the CI run on 3618861, which compared
the lock and ended SIGNOFF PASS on both configurations; the datasheet (`doc/datasheet.md`) gives
every figure of that run with its source, beside the sweeps of `make datasheet-records`.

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

The tester holds ITEST at 0.9 V, and `tcl/trim.tcl` searches the code MSB first against the ITEST
target (22.48 uA), then measures the code it found and both neighbours again and keeps the code
whose new reading is closest. The search's own readings are not reused in that choice, so one
bad reading cannot steer it. A target outside the DAC's range returns the end code with
`in_range = 0`, and the project rows in_range (every corner) and in_range_mismatch (20 samples at
ss) hold it at 1. The search runs once at 27 C and 1.8 V, and
the code is then applied unchanged at every supply and temperature. The DAC covers -23% to +20%
around code 1000 in steps of about 2.9%.

The target was re-centred on the extracted core. On the schematic with estimated wiring it was
4.77 uA with R1 at 31.2 um (15.0 kohm). The drawn wiring (64 fF on each output against the 15 fF
estimate), the wider PMOS devices of the crossings mends and the larger lead capacitors
took the UGBW at code 1000 down by about 15%, so R1 went to 26.7 um (12.9 kohm) and the target
to 5.62 uA. Code 1000 now gives 75.1 MHz at tt, and the ss and ff codes (1100 and 0011) sit three
codes from the ends of the DAC. The steps are in the failure notes.

MTEST was then drawn as four tail units instead of one (W of 16 um, L of 2 um, four fingers), so
that ITEST tracks the tail more closely under mismatch; it carries no current in use, where ITEST
is tied to VSS. ITEST at code 1000 went from 5.640 to 22.561 uA at tt, and the target moved with
it, at the same ratio, to 22.48 uA (`signoff sim signoff/weaktel.toml trimshow --corner tt`). With
20 mismatch samples at ss the codes needed are 10 to 14, where two of the same seeds needed 1111
before, so one code of room is left at the top.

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
mismatch, so it is the systematic part and stays well under 1 mV. The project row model_cm_err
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
OUTP's half on the left. The core is 57.1 um wide and 109.7 um tall.

| Row, top to bottom | Units (finger W/L in um) | Order |
|---|---|---|
| PMOS loads | MLP 8, MLN 8, MDIO 2, MDUM 2 (8/1) | MLP and MLN interleaved, mirrored about the axis, MDUM MDIO MDIO MDUM in the middle, end dummies |
| PMOS cascodes | MCPP 8, MCPN 8, MDCAS 2, MDUMCAS 2 (12/1) | the order of the loads |
| NMOS cascodes | MCNP 2, MCNN 2 (6/0.5) | MCNP left, MCNN right, end dummies |
| Input pair | MINP 8, MINN 8 (6/0.5) in two rows | ABBA over BAAB, end dummies, one TAIL strap between the rows |
| CMFB sense | MSAO, MSBR, MSAR, MSBO (2.4/1.5) | each pair across the axis, end dummies |
| Lead capacitors | CLP, CLN (cap_mim_m3_1, 9 by 9) | beside the sense row, one each side, top plate on CTRL |
| Tails | MTAIL 8, MTA 1, MTB 1 (4/2) | MTA and MTB at mirrored places inside MTAIL, end dummies |

Dummies have every terminal on their row's supply, so LVS drops them. The NMOS rows sit in a P+
ring on VSS and the PMOS rows in an N-well with an N+ ring on VDD, with tap stripes between the
rows. The sizes stand at the head of the script, and a size in the CMFB or tele schematic must be
changed there too. The input pair's gates are one list entry per finger, and the CMFB diode's
unit count is `diode_fingers`. The lead capacitors have their bottom plate on the output, where
its stray capacitance adds to a large load, and their top plate on CTRL.

Within each band of metal 2 tracks the two sides of a differential pair are nested about each
other, so both sides cross the same tracks and have the same neighbours. The extracted
capacitance of each net (to ground and to every other net, in fF) is:

| OUTP | OUTN | XP | XN | PP | PN | INP | INN | CTRL | TAIL |
|---|---|---|---|---|---|---|---|---|---|
| 64.2 | 64.0 | 26.2 | 26.4 | 57.2 | 56.3 | 16.2 | 16.6 | 71.4 | 49.2 |

The whole wiring comes to 698 fF (`weaktel_core.wiring_fF`), most of it on VDD and VSS. The
PMOS cascodes are drawn in 12 um fingers, so their row has the loads' 20 units and the core keeps
the loads' width. `signoff run signoff/weaktel_core.toml` (about 6 s) runs DRC in both decks,
LVS, the extraction and the macro's buffer deck `benches/buffer.sp` on the extracted core. That
deck includes the bias and cascode-bias netlists itself, since this configuration lists only the
core. `signoff extract signoff/weaktel_core.toml` runs only the match and writes
`build/extracted/weaktel_core.spice`.

Extraction flattens the core, so its inner nodes take names such as `xdut.xcore.xtele_tail`,
`xtele_xp`, `xtele_pp`, `xcmfb_dsum`, `xcmfb_pd` and `xcmfb_sa`, while CTRL stays
`xdut.xcore.ctrl`. Each core netlist therefore has its own nodeset file:
`benches/nodesets_extracted.spice` with the flat names and `benches/nodesets_schematic.spice` with
the hierarchical ones. Both sit beside `benches/nodesets.spice`, which holds the bias cells and the
ports. Every core value is an expression of VDD or VCM_REF, read from the operating points at
1.62, 1.8 and 1.98 V (the load drains at `{vdd-0.2}`, the tail at `{vcm_ref-0.68}`). ngspice
stops with `.nodeset syntax error` when a node with an expression is missing, so a deck run on the other netlist
fails at once instead of losing its nodesets. The plain decks include the extracted file, and
`benches/headroom.sp`, which `make headroom` runs with `--schematic`, includes the schematic one.
The command benches pick the file from the cells that signoff supplies. `tests/nodesets.test`
(run by `make test` after `make extract`) fails when a core nodeset names no net of its own
netlist, when a value is a plain number, or when the two files do not set the same nodes to the
same values.

`doc/weaktel_core.png` is a picture of the drawn core, written by `make layout-png` with KLayout.

![Drawn core](doc/weaktel_core.png)

## Using the project

The project needs ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog (`iverilog`, `vvp`),
Tcl 8.6 with tcllib and tcltest, make, the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off
command. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

From a fresh clone, the sign-off of both configurations:

    make signoff

and the tests (the model's testbench in Icarus, then the tcltest suite of the trim procedure,
the measurements, the model bench's parameter extraction, the datasheet sweeps' measurements, the
crossings record and the core nodesets against the extracted core):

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
SIGNOFF FAIL or ERROR, and its last line gives its wall time. In the release runs on 0aff318
(this machine's 8 cores) the macro's sign-off took 34 s for its rows and 40 s for its faults, and
the core's under 15 s in all. The CI run on 3618861, with the mismatch rows added and the
datasheet sweeps running beside it on the same cores, took 196 s in all (78 s for the macro's
rows, 52 s for its faults), so CI stays far inside the 30 minutes that it may take.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the four leaf cells as drawn xschem schematics, edited by hand |
| `layout/weaktel_core.tcl` | the Magic script that draws the core (`make layout`) |
| `tools/layout_png.py` | the KLayout script behind `make layout-png` |
| `tools/schematic_png.tcl` | the SVG to PNG step behind `make schematic-png` |
| `tools/crossings.tcl` | the bench table of the crossings run and the generator of its record |
| `tools/fault_patches.sh` | the generator of the planted-fault patches in `tests/faults/` (`make fault-patches`) |
| `spice/` | `weaktel_core` and `weaktel`, hand-written SPICE above the leaf cells |
| `model/` | the real-number SystemVerilog model, its loop and characterisation tops, and its testbench |
| `benches/` | ngspice decks, their shared macro include, the Tcl command benches (loopgain, trimshow, model), the crossings and datasheet configurations |
| `tcl/` | the trim procedure, the measurements, the shared bench steps, the model's parameters, the datasheet sweeps and the crossings record |
| `tests/` | the tcltest suite, its inputs in `tests/cases/` and the fault patches in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the copies of the locked limits and the pending list |
| `tools/datasheet.tcl`, `tools/plots.gp` | the sweep table and record generator of the datasheet sweeps, and the gnuplot script of `make plots` |
| `doc/` | the datasheet, its sweep records and plots, the design review table, the failure notes, the crossings record, the picture of the drawn core and, in `doc/schematics/`, the pictures of the leaf schematics |
