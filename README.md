# WEAKTEL

WEAKTEL is a fully differential telescopic-cascode OTA hard macro for a SKY130 sensor-interface
chip. It gives 75 MHz of loop-gain unity-gain bandwidth into 0.5 pF per side from about 125 uW at
1.8 V. Its input pair runs in weak inversion near gm/Id of 22, and a weak-inversion beta-multiplier
bias holds the transconductance over process and temperature. The resistor spread that the bias
cannot remove is taken out by a 4-bit production trim, searched once per part on the ITEST pin.

Every block is real transistors on the kit, simulated from its xschem schematic with junction
areas. The bias cells carry estimated wire loads. The core (telescopic stage and CMFB) is drawn,
and its wiring comes from the extraction of that layout, so its leaf schematics carry none.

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

All figures below come from the schematic (no layout is extracted yet), from the run
`signoff run signoff/weaktel.toml` that `.ci/run` makes on this commit. Rows after trim use the
code that the trim search finds at 27 C and 1.8 V with the corner's process and resistors
(tt 1000, ss 1100, ff 0011). The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and
capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). Rows at 27 C use the
corner's process and passives at 27 C.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Loop gain at 1 kHz (dB) | at least 55 | 61.6 | 60.5 | 60.8 | schematic, sign-off |
| Loop UGBW after trim (MHz) | at least 60 | 75.0 | 72.2 | 76.4 | schematic, sign-off |
| UGBW after trim at 27 C (MHz) | 69 to 81 | 75.0 | 72.7 | 76.1 | schematic, sign-off |
| Loop phase margin after trim (deg) | at least 60 | 82.0 | 81.9 | 82.2 | schematic, sign-off |
| CM loop phase margin (deg), project row | at least 60 | 74.0 | 80.1 | 67.3 | schematic, sign-off |
| Output CM error, 20 mismatch samples (mV) | at most 50 | 15.2 | 17.9 | 12.0 | schematic, sign-off |
| CMFB settling to 1% (ns) | at most 300 | 54.9 | 48.9 | 52.3 | schematic, sign-off |
| Total power (uW) | at most 220 | 126.4 | | | schematic, sign-off |
| Buffer error 100 ns after a 100 mV step (%) | at most 0.5 | 0.083 | 0.106 | 0.077 | schematic, sign-off |
| Start-up after 90% VDD (us) | at most 20 | 0.24 | 2.08 | 0 | schematic, sign-off |
| ITEST shift at 1.62 V, 27 C (%) | -1 to 1 | -0.14 | -0.17 | -0.13 | schematic, sign-off |
| ITEST shift at 1.98 V, 27 C (%) | -1 to 1 | 0.08 | 0.10 | 0.06 | schematic, sign-off |
| Noise at 1 MHz, stretch (nV/rtHz) | at most 15 | 18.3 (missed) | | | schematic, sign-off |
| Untrimmed UGBW error at 27 C, stretch (%) | none | 0.0 | -12.2 | +16.9 | schematic, sign-off |
| CM tracking slope, stretch | 0.95 to 1.05 | not built | | | model, not built |
| Model UGBW against transistors (%) | at most 10 | not built | | | model, not built |

These figures were taken while the core's leaf schematics still carried estimated wire loads
(15 fF on each output, 5 fF on X, P and TAIL, 10 fF on CTRL). Without them the same run gives 2
to 2.5% more UGBW after trim (76.4 MHz at tt and 27 C, 75.1 MHz at ss), up to 3.5% shorter CMFB
settling and an untrimmed UGBW error of +1.8% at tt, and the other rows stay within 1% of the
table. The figures are renewed once the macro's configuration simulates the extracted core.

The start-up figure of 0 at ff is real. The output CM is inside its 50 mV band before VDD reaches
90% of its final value there, so the time after that point is zero.

The CM loop row comes from the cmloop bench, which breaks the CMFB loop at CTRL between the
diode and the load gates with a Tian probe. The cmfb bench also prints the overshoot after the
50 mV VCM_REF step (1.6, 0.3 and 4.5% at tt, ss and ff), which becomes a row on the drawn core.

Three more benches print figures that no row holds. `make headroom` prints the VDS margin
(VDS - VDSAT) of every signal-path device at VCM_REF of 0.9, 1.0 and 1.1 V. Every margin is
positive, and the smallest are 44 and 44 mV at tt and ss (the CMFB tails at VCM_REF of 0.9 V) and
26 mV at ff (the CMFB diode cascode). `make startup-slow` starts the macro on a 10 ms supply ramp.
`make cmerr-nominal` gives the CM error without mismatch (1.1, 2.6 and 0.6 mV at tt, ss and ff).
`.ci/run` runs all three after the sign-off.

`make crossings` runs each block's shortest bench at the crossings that the ranges allow beyond
the three corners (ss at 1.62 V and 0 C, ff at 1.62 V and 85 C, ss with resistors and capacitors
low, ff with them high) and at VCM_REF of 0.9 and 1.1 V, and writes `doc/crossings.md`. It runs
outside CI and takes about half a minute on 8 cores. The crossings are corners of
`benches/crossings.toml`, which includes the sign-off configuration and stays out of `signoff/`
so that CI does not run it. A bench joins the run with one line in the table of
`tools/crossings.tcl`.

Items not met or not built yet stand in `signoff/pending`, which CI prints. At this commit they
are the model and its rows, the drawn core, the planted faults, the datasheet, the crossings run
and the noise stretch row.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, common mode at VCM_REF |
| OUTP, OUTN | output | differential output, 0.5 pF per side |
| VCM_REF | input | output common-mode reference, 0.9 to 1.1 V |
| TRIM3 to TRIM0 | input | static trim code from the host's trim register, 1000 by default |
| ITEST | input/output | sinks one VBN unit (an eighth of the tail current) when held near 0.9 V |

The macro has no logic. The trim pins are static levels, so no reset test, logic flow or logic
fault applies.

## Trim

The tester holds ITEST at 0.9 V, and `tcl/trim.tcl` searches the code MSB first against the ITEST
target (4.77 uA), then checks the neighbouring codes and keeps the closest. A target outside the
DAC's range returns the end code with `in_range = 0`. The search runs once at 27 C and 1.8 V, and
the code is then applied unchanged at every supply and temperature. The DAC covers -23% to +20%
around code 1000 in steps of about 2.9%.

## Drawn core

`layout/weaktel_core.tcl` draws `weaktel_core` in Magic from the kit's device generators, one
single-finger unit at a time, and wires it with plain metal: metal 1 stubs inside the rows, metal 2
tracks across, metal 3 columns up and down. `make layout` writes `build/layout/weaktel_core.mag`
and `.gds`, and `make core` also writes the LVS schematic `build/netlist/weaktel_core.spice` from
the two leaf netlists. Nothing drawn is committed. The rows stack about a vertical axis, with
OUTP's half on the left.

| Row, top to bottom | Units (finger W/L in um) | Order |
|---|---|---|
| PMOS loads | MLP 8, MLN 8, MDIO 2, MDUM 2 (4/1) | MLP and MLN interleaved, mirrored about the axis, MDUM MDIO MDIO MDUM in the middle, end dummies |
| PMOS cascodes | MCPP 8, MCPN 8 (3/1), MDCAS 2, MDUMCAS 2 (3/1) | the order of the loads |
| NMOS cascodes | MCNP 2, MCNN 2 (6/0.5) | MCNP left, MCNN right, end dummies |
| Input pair | MINP 8, MINN 8 (6/0.5) in two rows | ABBA over BAAB, end dummies, one TAIL strap between the rows |
| CMFB sense | MSAO, MSBR, MSAR, MSBO (1/1.5) | each pair across the axis, end dummies |
| Tails | MTAIL 8, MTA 1, MTB 1 (4/2) | MTA and MTB at mirrored places inside MTAIL, end dummies |

MDCAS and MDUMCAS are drawn as two 3 um fingers, the finger of the load cascodes, against one
6 um device in the schematic. LVS merges the parallel fingers. Dummies have every terminal on
their row's supply, so LVS drops them. The NMOS rows sit in a P+ ring on VSS and the PMOS rows in
an N-well with an N+ ring on VDD, with tap stripes between the rows. The sizes stand at the head
of the script, and a size in the CMFB or tele table must be changed there too. The input pair's
gates are one list entry per finger, and the CMFB diode's unit count is `diode_fingers`.

The lead capacitors CLP and CLN (OUTP and OUTN to CTRL) are drawn beside the sense row when
`lead_caps` is 1, with their top plate on the output. They stay off until they are in the CMFB
table. With them on at 8 um by 8 um and a matching table, DRC and LVS are clean too.

Within each band of metal 2 tracks the two sides of a differential pair are nested about each
other, so both sides cross the same tracks and have the same neighbours. The extracted
capacitance of each net (to ground and to every other net, in fF) is:

| OUTP | OUTN | XP | XN | PP | PN | INP | INN | CTRL | TAIL |
|---|---|---|---|---|---|---|---|---|---|
| 33.3 | 33.8 | 26.2 | 26.4 | 34.2 | 33.2 | 16.2 | 16.6 | 33.9 | 48.7 |

`signoff run signoff/weaktel_core.toml` (about 5 s) runs DRC in both decks, LVS, the extraction
(capacitance only) and the buffer deck `benches/buffer_core.sp` on the extracted core. That deck
includes the bias and cascode-bias netlists itself. `signoff extract signoff/weaktel_core.toml`
runs only the match and writes `build/extracted/weaktel_core.spice`.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | match, 10 ports |
| Size | 57.1 um by 95.3 um |
| Wiring capacitance (`weaktel_core.wiring_fF`) | 500 fF, most of it on VDD and VSS |
| Buffer error 100 ns after a 100 mV step, extracted | 0.073% tt, 0.106% ss, 0.061% ff (at most 0.5%) |

Extraction flattens the core, so its inner nodes take names such as `xdut.xcore.xtele_tail`,
`xtele_xp`, `xtele_pp`, `xcmfb_dsum`, `xcmfb_pd` and `xcmfb_sa`, while CTRL stays
`xdut.xcore.ctrl`. The buffer deck's nodesets (`benches/nodesets_core.spice`) use those names only,
because ngspice stops with `.nodeset syntax error` when a node is missing and its value is an
expression such as `{vdd-0.4}`. A missing node with a plain number is only warned about.

`doc/weaktel_core.png` is a picture of the drawn core, written by `make layout-png` with KLayout.

## Using the project

The project needs ngspice, xschem, Tcl 8.6 with tcllib and tcltest, make, the SKY130 kit under
`PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

From a fresh clone, the sign-off:

    make signoff

and the tests (the tcltest suite of the trim procedure, the measurements and the crossings
record):

    make test

Decks read VCM_REF from the parameter `vcm_ref` and the Tcl command benches from
`SIGNOFF_VCM_REF`, both 1.0 V unless signoff sets them, so one bench runs at another VCM_REF with

    signoff sim signoff/weaktel.toml buffer --corner tt --at vcm_ref=0.9

`.ci/run` installs the packages it needs, builds every netlist from the schematics and the drawn
core, runs `make test`, runs `signoff run signoff/weaktel.toml` whole and prints
`signoff/pending`, runs `signoff run signoff/weaktel_core.toml` whole, then runs `make records`. It fails on SIGNOFF FAIL or ERROR. On this machine's 8 cores it takes about
30 s (a clean clone with an empty HOME, this commit), well inside the 30 minutes that CI may take.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the four leaf cells as device tables (`.tab`) and the schematics typed out from them |
| `layout/weaktel_core.tcl` | the Magic script that draws the core (`make layout`) |
| `tools/layout_png.py` | the KLayout script behind `make layout-png` |
| `tools/typeout_sch.tcl` | the generator of the `.sch` files (`make schematics`) |
| `tools/crossings.tcl` | the bench table of the crossings run and the generator of its record |
| `spice/` | `weaktel_core` and `weaktel`, hand-written SPICE above the leaf cells |
| `benches/` | ngspice decks, the Tcl command benches (loopgain, trimshow) and the crossings configuration |
| `tcl/` | the trim procedure, the measurements, the shared bench steps and the crossings record |
| `tests/` | the tcltest suite and its inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the design review table, the failure notes, the crossings record and the picture of the drawn core |
