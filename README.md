# WEAKTEL

WEAKTEL is a fully differential telescopic-cascode OTA hard macro for a SKY130 sensor-interface
chip. It gives 75 MHz of loop-gain unity-gain bandwidth into 0.5 pF per side from about 110 uW at
1.8 V, with at least ±450 mV of differential output swing at tt, ss and ff with VCM_REF at 1.0 V,
and less at 1.62 V and 85 C, for the switched-capacitor stage and SAR ADC around it. The input pair
runs in weak inversion, a weak-inversion beta-multiplier bias holds its transconductance over
process and temperature, and a 4-bit production trim, found once per part on the ITEST pin, removes
the spread of the poly resistor that the bias cannot.

The macro is one drawn cell of 136.1 by 284.3 um with its pins on the boundary and a LEF. Every
figure below but the CM loop's phase margin is simulated on that cell extracted as a whole
(capacitance only), bias routes included.

```
          TRIM3..TRIM0                        VCM_REF
               |                                 |
   +-----------v-----------+   VBQ   +-----------v-----------+
   | weaktel_bias          |-------->| weaktel_cbias         |
   | beta multiplier, 1/4  |         | VB_CN from a replica  |
   | unit, start-up branch |         | of the input device   |
   | 4-bit PMOS trim DAC   |         | VB_CP from a resistor |
   | VBN diode, ITEST sink |         | drop below VDD        |
   +---+-------------+-----+         +-----+-----------+-----+
       |             | VBN                 | VB_CN     | VB_CP
     ITEST           v                     v           v
   +---------------------------------------------------------+
   | weaktel_core: tail, nfet_01v8 pair, NMOS and lvt PMOS   |
   | cascodes, lvt PMOS loads on CTRL; CMFB with two         |
   | degenerated sense pairs against VCM_REF, cascoded lvt   |
   | diode on CTRL, 39 fF lead to each output                |
   +---------------------------------------------------------+
            INP, INN  ------------------------>  OUTP, OUTN
```

## Results

From `signoff run signoff/weaktel.toml` on commit 1f1a80e (SIGNOFF PASS, the noise stretch
row missed, the power goal met, 4 of 4 faults caught), every row on the macro extracted as one cell.
Rows after trim use the code found at 27 C and 1.8 V with the corner's process and resistors (tt
1000, ss 1100, ff 0011), and each mismatch sample is trimmed on its own. The corners are tt (1.8 V,
27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and
capacitors low). Rows marked 27 C keep the corner's process and passives.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Loop gain at 1 kHz (dB) | at least 55 | 64.6 | 62.4 | 65.9 |
| Loop gain at 1.62 V, VCM_REF 0.9 and 1.1 V (dB) | at least 55 | 63.8, 61.1 | 63.0, 61.1 | 64.2, 58.9 |
| Loop gain at 1.98 V, VCM_REF 0.9 and 1.1 V (dB) | at least 55 | 65.8, 65.3 | 65.2, 64.7 | 66.0, 65.8 |
| Loop gain, ff, 1.62 V, VCM_REF 1.1 V, 10 mismatch samples (dB) | at least 55 | | | 57.3 to 60.2 |
| Loop UGBW after trim (MHz) | at least 60 | 74.0 | 71.5 | 74.2 |
| UGBW after trim, 27 C (MHz) | 69 to 81 | 74.0 | 72.2 | 74.2 |
| UGBW after trim, 27 C, 20 mismatch samples (MHz) | 69 to 81 | | 70.4 to 72.5 | 72.0 to 76.2 |
| Trim target inside the DAC's range, 27 C, also with 20 samples at ss and ff | 1 | 1 | 1 | 1 |
| ITEST over tail current, spread with 100 mismatch samples (sigma/mean) | at most 0.01 | 0.0096 | | |
| Loop phase margin after trim (deg) | at least 60 | 79.2 | 78.9 | 79.6 |
| CM loop phase margin (deg) | at least 60 | 75.7 | 80.6 | 70.4 |
| CM overshoot after a 50 mV VCM_REF step (%) | at most 9 | 1.9 | 0.7 | 4.6 |
| Output CM error, 20 mismatch samples (mV) | at most 50 | 29.3 | 29.4 | 31.1 |
| CMFB settling to 1% (ns) | at most 300 | 82.8 | 61.5 | 78.0 |
| Output swing, VCM_REF 1.0 V, the smaller side (mV) | at least 450 | 638 | 570 | 463 |
| Total power (uW) | at most 220, goal 110 | 107.5 | | |
| Buffer error 100 ns after a 100 mV step (%) | at most 0.5 | 0.059 | 0.071 | 0.055 |
| Start-up after 90% VDD (us) | at most 20 | 0 | 1.03 | 0 |
| Recovery from a supply dip to 0.4 V (us) | at most 20 | | 1.05 | |
| ITEST shift at 1.62 V and at 1.98 V, 27 C (%) | -1 to 1 | -0.10, +0.06 | -0.12, +0.07 | -0.09, +0.05 |
| Noise at 1 MHz, stretch (nV/rtHz) | at most 15 | 17.2 (missed) | | |
| Model UGBW against the transistors (%) | at most 10 | 1.24 | 1.23 | 1.29 |
| Model CM error at VCM_REF 1.0 V (mV) | at most 50 | 1.66 | 0.55 | 4.55 |
| CM tracking slope of the model, stretch | 0.95 to 1.05 | 0.994 | 0.992 | 0.994 |

The CM loop phase margin comes from the leaf schematics with a Tian probe in CTRL, since only they
let CTRL be split, with the extracted wiring of CTRL and the outputs added. On the extracted macro
the overshoot row holds the CM loop. `signoff run signoff/weaktel_macro.toml` on the same commit
gave SIGNOFF PASS: DRC clean in the KLayout deck and Magic's full rules, LVS matched, the LEF
check passed, and the buffer error above at every corner. `signoff run signoff/weaktel_core.toml`
signs off the core alone in the same way. The datasheet (`doc/datasheet.md`) has the full table,
the sweeps and the plots.

## Using the project

From a fresh clone, with the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`):

    make signoff    # the drawn core, the drawn macro, then every row on the extracted macro
    make test       # the model's testbench in Icarus, then the tcltest suite

`signoff` is the project's sign-off command. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed stands in `signoff/pending`. The project also needs
ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog and Tcl 8.6 with tcllib. `.ci/run` installs
the Debian packages, builds everything from source, runs `make test`, then `signoff run` whole on
the three configurations, prints the pending list and runs `make records`. On this machine's 8
cores it took 871 s on commit 9b65502, most of it in the trim searches of the mismatch samples.

One bench at one corner runs while designing, at another VCM_REF if need be:

    signoff sim signoff/weaktel.toml buffer --corner tt --at vcm_ref=0.9

## Ports and pins

The macro is 136.07 by 284.31 um (`build/lef/weaktel.lef`, CLASS BLOCK). Every pin is on the
boundary and 1 um or more a side.

| Pin | Direction | Edge | Layer | Use |
|---|---|---|---|---|
| VDD | supply | top, full width | met2 | 1.62 to 1.98 V |
| VSS | supply | bottom, full width | met2 | ground |
| INP, INN | input | top, at x = -43.5 and 43.5 um from the core's axis | met3 | gates only, common mode at VCM_REF |
| OUTP, OUTN | output | top, at x = -41.5 and 41.5 um | met3 | 0.5 pF per side, common mode at VCM_REF |
| VCM_REF | input | bottom | met3 | 0.9 to 1.1 V, gates only |
| TRIM3 to TRIM0 | input | bottom | met3 | static CMOS levels, 1000 untrimmed, TRIM3 the MSB |
| ITEST | output (sink) | bottom | met3 | held at 0.9 V by the tester, tied to VSS in use |

The signal pins leave on the top edge, mirrored about the core's axis, and the static pins on the
bottom edge, so no static route crosses a signal route. The LEF covers metals 1 to 4 over the
whole macro with obstructions, because the lead capacitors' top plates and their CTRL straps,
the CM loop's high-impedance node, are on metal 4. The chip routes over the macro on metal 5 only.

![The drawn macro](doc/weaktel.png)

## Design

The beta multiplier runs at a quarter of the VBN unit, and the DAC copies it into the VBN diode
with a gain of four, I(VBN) = I(M1)·(24 + code)/8, which covers -25% to +22% around code 1000 in
steps of 3.1%. The tester holds ITEST at 0.9 V and `tcl/trim.tcl` searches the code MSB first
against a target of 20.0 uA, then measures the code and both neighbours again and keeps the
closest. MTEST is eight of the tail's own 2/2 fingers, drawn in the bias cell's top row next to the
tail row, so ITEST is half the tail current. The CMFB senses each output with a degenerated pair
against VCM_REF and sets the loads through a cascoded diode at a fixed mirror ratio.

Each cell is drawn by a Magic Tcl script on the kit's device generators (`layout/`), in rows of
single-finger units with end dummies, metal 1 inside rows, metal 2 across and metal 3 up and
down. Every tap stripe and ring side is strapped with contacts and metal 1 along its full length.
The bias cell draws M1 and M2 as one common-centroid row, R1 as two equal res_high_po segments
with end dummies, and the DAC and reference mirror as one array of 55 units symmetric about its
centre. The cascode-bias cell draws its resistors as equal 33.7 um segments. `layout/weaktel.tcl`
places the core at the origin and the two bias cells under its tail end, and routes VBN, VB_CN and
VB_CP on metal 2 and 3 between VSS shields with no router. Nothing drawn is committed; `make
macro` draws every cell, the macro and the LEF in `build/`.

`tools/halves.tcl` gives each differential net's two halves from the extracted macro (to ground
and to every other net, fF, `make extract` on 1f1a80e) and fails when they differ by more than 3%:

| Net pair | First half | Second half | Difference (%) |
|---|---|---|---|
| OUTP / OUTN | 67.66 | 66.97 | +1.02 |
| XP / XN | 29.35 | 29.43 | -0.26 |
| PP / PN | 56.56 | 55.46 | +1.97 |
| INP / INN | 28.31 | 27.99 | +1.11 |
| SAO / SBO | 10.73 | 10.73 | 0.00 |
| SAR / SBR | 10.46 | 10.46 | 0.00 |

The nodes inside the degeneration chains have no names in the macro's extraction, since LVS
merges series resistors, so they are not in the table.

Extraction flattens the macro, so its inner nodes take names such as `xdut.xcore_xtele_tail` and
`xdut.xbias_pg`. The plain decks name nodesets as the schematic does, which signoff renames for
the drawn cell at the deck's top level; the Tcl command benches, whose decks signoff does not
rename, include `benches/nodesets_macro.spice`. Every inner value is an expression of VDD or
VCM_REF, so a node that is missing stops ngspice at once, and `tests/nodesets.test` checks every
name against the extracted macro.

The real-number model (`model/weaktel.sv`) carries A0, two poles, the CM error against VCM_REF and
the supply and ITEST currents, each measured on the transistors at the corner by
`benches/model.tcl`, and its UGBW agrees with theirs within 1.3%.

## Verification

The planted faults are patches in `tests/faults/`, written by `make fault-patches`, each a slip that
a designer could make, and each reaching the layout script of the device that it changes.

| Fault | Caught by |
|---|---|
| CMFB mirror diode one unit off its count, in the schematic and the core's script | cm_err, and model_cm_err through the model |
| ITEST mirror at twice its unit count, in the schematic and the bias cell's script | ugbw_spread, and in_range |
| One input-pair finger on the wrong gate, in the core's script | LVS of the core |

`signoff/pending`, which CI prints, holds the noise stretch row (17.2 nV/rtHz after four recorded
attempts) and the swing cases of the crossings record, where the swing falls below 450 mV away from
VCM_REF 1.0 V (239.6 mV at ff, 1.62 V and VCM_REF 1.1 V). The swing also fails 450 mV at 1.62 V and
85 C with VCM_REF at 1.0 V; the swing row holds at VCM_REF 1.0 V at tt, ss and ff only. Every other
crossing case meets its rows, and the thinnest headroom there is the CMFB diode cascode's, +1.1 mV
at fast_rc_high and VCM_REF 0.9 V. Each design failure on the way has a note in `doc/failures.md`,
and `doc/design_review.rst` gives each review finding with the run that covers it.

Runs outside the sign-off keep their records in `doc/`. `make records` (also in CI) prints the VDS
margin of every signal-path device, the start-up on a 10 ms ramp and the CM error without
mismatch. `make crossings` runs the shortest benches at the corners that the ranges allow between
tt, ss and ff and writes `doc/crossings.md` (22 minutes on four cores on 4e990c2). `make
datasheet-records` runs the datasheet sweeps into `doc/records/`, and `make plots` draws their
plots with gnuplot.

## Files

| Path | Contents |
|---|---|
| `xschem/` | the four leaf cells as xschem schematics |
| `spice/` | `weaktel_core` and `weaktel`, hand-written SPICE above the leaf cells |
| `layout/` | the Magic scripts of the core, the two bias cells and the macro, and their shared procedures |
| `benches/` | ngspice decks, the Tcl command benches, nodesets, and the crossings and datasheet configurations |
| `tcl/` | the trim procedure, measurements, shared bench steps, the model's parameters and the record writers |
| `model/` | the real-number SystemVerilog model and its testbench |
| `signoff/` | the three configurations, the copies of the locked limits and the pending list |
| `tests/` | the tcltest suite, its inputs in `tests/cases/` and the fault patches in `tests/faults/` |
| `tools/` | the halves table, the fault-patch writer, the record generators and the picture scripts |
| `doc/` | the datasheet, the design review, the failure notes, the records, plots and pictures |
