# WEAKTEL datasheet

WEAKTEL is a fully differential telescopic-cascode OTA hard macro on SKY130 (sky130A). In unity
feedback it gives 75 MHz of loop-gain unity-gain bandwidth into 0.5 pF per side at typical, from
107.5 uW at 1.8 V, with at least ±450 mV of differential output swing at tt, ss and ff with VCM_REF
at 1.0 V, and less at 1.62 V and 85 C. The input pair runs in weak inversion, and a weak-inversion
beta-multiplier bias holds its transconductance over process and temperature. What that bias cannot
remove, the spread of the poly resistor, is taken out by a 4-bit trim of the bias current, found
once per part on the ITEST pin at 27 C and 1.8 V. A continuous-time CMFB holds the output common
mode at the VCM_REF pin. The macro has no clock and no logic.

Every figure below comes from ngspice on the kit's device models, with the whole macro drawn and
extracted as one cell (capacitance only), bias routes and pins included, unless its source column
says otherwise. Three rows are on the real-number model, and the CM loop's phase margin is on the
leaf schematics with the extracted wiring added, since only they let CTRL be split.

## Block diagram

```
              TRIM3..TRIM0                      VCM_REF
                   |                               |
   +---------------v----------+  VBQ   +-----------v-------------+
   | weaktel_bias             |------->| weaktel_cbias           |
   |  beta multiplier (R1)    |        |  VB_CN: replica of the  |
   |  start-up branch         |        |  input device on VCM_REF|
   |  4-bit PMOS trim DAC     |        |  VB_CP: drop below VDD  |
   |  VBN diode, ITEST sink   |        +-----+-------------+-----+
   +---+-----------+----------+              | VB_CN       | VB_CP
       |           | VBN                     |             |
     ITEST         v                         v             v
   +----------------------------------------------------------------+
   | weaktel_core (drawn)                                           |
   |  weaktel_tele: tail, nfet_01v8 input pair, NMOS cascodes,      |
   |                lvt PMOS cascodes, lvt PMOS loads on CTRL       |
   |  weaktel_cmfb: two degenerated sense pairs against VCM_REF,    |
   |                cascoded lvt diode on CTRL, 39 fF leads to CTRL |
   +--------------------------------+-------------------------------+
        INP, INN  ----------------->|----------------->  OUTP, OUTN
```

VBN is mirrored by the tail and the CMFB half tails, and VBQ (the beta multiplier's own gate) by
the cascode-bias sinks, so the trim moves the core's currents together while the cascode drops
follow the resistor ratio alone.

## Cells

| Cell | Schematic | Layout | Size (um) | Contents |
|---|---|---|---|---|
| `weaktel_bias` | `xschem/weaktel_bias.sch` | `layout/weaktel_bias.tcl` | 70.80 by 137.06 | beta multiplier on res_high_po, start-up branch, trim DAC, VBN unit, ITEST sink |
| `weaktel_cbias` | `xschem/weaktel_cbias.sch` | `layout/weaktel_cbias.tcl` | 41.14 by 69.86 | VB_CN from an input-device replica, VB_CP from a resistor drop below VDD, each at a quarter unit |
| `weaktel_tele` | `xschem/weaktel_tele.sch` | in the core | | telescopic stage |
| `weaktel_cmfb` | `xschem/weaktel_cmfb.sch` | in the core | | double differential pair CMFB with split-source degeneration, and lead capacitors |
| `weaktel_core` | `spice/weaktel_core.spice` | `layout/weaktel_core.tcl` | 79.06 by 134.00 | tele and cmfb, common-centroid pair |
| `weaktel` | `spice/weaktel.spice` | `layout/weaktel.tcl`, `build/lef/weaktel.lef` | 136.07 by 284.31 | the macro: the three drawn cells, the bias routes, rails and pins |

The leaf cells are xschem schematics with the reason for each size beside its device, and
`make schematic-png` prints the pictures below. Each layout is a Magic Tcl script on the kit's
device generators, and `make macro` draws them all and writes the LEF.

![weaktel_bias](schematics/weaktel_bias.png)

![weaktel_cbias](schematics/weaktel_cbias.png)

![weaktel_tele](schematics/weaktel_tele.png)

![weaktel_cmfb](schematics/weaktel_cmfb.png)

## Ports and pins

| Pin | Direction | Edge | Layer | Use |
|---|---|---|---|---|
| VDD | supply | top, full width | met2 | 1.62 to 1.98 V |
| VSS | supply | bottom, full width | met2 | ground |
| INP, INN | input | top, x = -43.53 and 43.53 um | met3 | differential input, MOS gates only, common mode at VCM_REF |
| OUTP, OUTN | output | top, x = -41.53 and 41.53 um | met3 | differential output, designed for 0.5 pF per side, common mode at VCM_REF |
| VCM_REF | input | bottom | met3 | output common-mode reference, 0.9 to 1.1 V, MOS gates only (CMFB sense pairs and the VB_CN replica) |
| TRIM3 to TRIM0 | input | bottom | met3 | static CMOS levels from the host's trim register, TRIM3 is the MSB, 1000 untrimmed |
| ITEST | output (sink) | bottom | met3 | sinks four VBN units (about half the tail current, 20.2 uA at tt and code 1000) when held near 0.9 V by the tester, tied to VSS in use |

Pin positions are from the core's axis. The LEF gives every shape about that axis and the core's
top, and its ORIGIN of 87.04, 280.01 um puts the macro's lower left corner on the placement point. Every pin is 1 um or more a side and lies on the boundary, the rails'
pins along the whole edge. The trim pins drive static inverters and gate switches inside the DAC,
so they must be held at VSS or VDD and never left floating. In every bench the macro's inputs are
driven through 1 kohm per side and each output also carries the opposite input gate through the
feedback path.

The LEF (`build/lef/weaktel.lef`, CLASS BLOCK) is written by Magic and judged by signoff's lef
check. Its obstructions cover metals 1 to 4 over the whole macro, because the lead capacitors' top
plates and their straps to CTRL, the CM loop's high-impedance node, are on metal 4, and GDS
layer 112/4 keeps metal 4 fill off the macro. The chip may route over the macro on metal 5 only.

## Layout

![The drawn macro](weaktel.png)

The core sits at the top with its tail row at the bottom. The bias cell hangs under the tail end
with its ITEST mirror (MTEST, eight of the tail's own 2/2 fingers) and the VBN diode in its top
row, about 5 um from the tail row, and the cascode-bias cell sits to its left. VBN rises straight
from the bias cell into the core's VBN track, and VB_CN and VB_CP rise from the cascode-bias cell
to the core's left side, each route between two VSS shields. The VB_CN and VB_CP tracks get a stub
on the core's right side too, so that they cross the OUTN and INN pin routes as they cross OUTP
and INP on the left. Metal 3 supply columns outside everything join the cells' rails to the
macro's full-width rails.

Extracted capacitance of each half of every differential net, to ground and to every other net
(`tclsh tools/halves.tcl` on `build/extracted/weaktel.spice` from `make extract` on 1f1a80e):

| Net pair | First half (fF) | Second half (fF) | Difference (%) |
|---|---|---|---|
| OUTP / OUTN | 67.66 | 66.97 | +1.02 |
| XP / XN | 29.35 | 29.43 | -0.26 |
| PP / PN | 56.56 | 55.46 | +1.97 |
| INP / INN | 28.31 | 27.99 | +1.11 |
| SAO / SBO | 10.73 | 10.73 | 0.00 |
| SAR / SBR | 10.46 | 10.46 | 0.00 |

ITEST tracks the tail current with a relative spread (sigma over mean) of 0.96% over 100
fixed-seed mismatch samples at tt, code 1000, on the extracted macro: ITEST over the sum of the
16 tail fingers' currents was 51.2 to 53.6% (project row itest_tracking, at most 1%).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 85 | C |
| VCM_REF (and input CM) | 0.9 | 1.0 | 1.1 | V |
| Load per output | | 0.5 | | pF |

The figures are given at three corners, the same ones that the sign-off uses:

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss | ss | 1.62 | 0 | high |
| ff | ff | 1.98 | 85 | low |

Rows marked 27 C run at the corner's process and passives but at 27 C. The crossings between the
corners (ss at 1.62 V with resistors low, ff at 1.62 V, and so on) are covered by `make crossings`
and its record `doc/crossings.md`.

Outside this range the loop gain is the first figure to go. At ff and 1.62 V it falls below
55 dB once VCM_REF rises above 1.15 V: 58.9 dB at 1.1 V, 55.1 dB at 1.15 V and 49.6 dB at 1.2 V
(run `signoff sim signoff/weaktel.toml loopgain --corner ff --at vdd=1.62 --at
vcm_ref=1.1,1.15,1.2 --samples 0` on commit 1f1a80e, extracted macro, code 0011). The telescopic
stack then runs out of headroom between the output CM and the supply. Keep VCM_REF at 1.1 V or below.

`make headroom`, which prints the VDS margin of every signal-path device, runs on the schematics
(`--schematic`), which carry no wiring since every cell is drawn, not on the extracted macro,
because it reads the devices' operating points by their hierarchical names.

## Trim

The bias current is set by R1 in the beta multiplier, whose sheet resistance spreads by +13.8% and
-14.8% over the kit's corners. The multiplier runs at a quarter of the VBN unit, and the DAC copies
its current into the VBN diode with a gain of four, I(VBN) = I(M1)·(24 + code)/8, so each code adds
an equal step of 1/32 (3.1%) of the corner's own current at code 1000. Against the fixed ITEST
target the step is larger where that current is higher (up to 3.7% at ff) and smaller where it is
lower.

The part is trimmed once, at 27 C and 1.8 V:

1. Hold ITEST at 0.9 V and measure the current that it sinks.
2. Search the code MSB first against the ITEST target of 20.0 uA: a bit is kept when the current
   at the trial code is at or below the target.
3. Measure the result and its two neighbours again, and keep the code whose new reading is
   closest to the target. This is the tester's procedure against one noisy reading of the final
   code or of its neighbours, and no more than that, since a bad reading on a higher bit still
   steers the search. In simulation the same deck reads the same again, so the step is tested with
   a noisy mock.
4. If the kept code is 0000 and the target lies below its new reading, or 1111 and the target
   lies above it, the code is flagged as out of range (`in_range = 0`). The sign-off holds
   `in_range` at 1 at every corner and on 20 mismatch samples at ss and at ff.
5. Write the code to the host's trim register. It is applied unchanged at every supply and
   temperature.

`tcl/trim.tcl` holds the search and `tcl/bench.tcl` the target and the trim conditions. The
target was set as the ITEST at which the extracted core gave 75 MHz at tt, 27 C and 1.8 V. On the
drawn macro the tt part trims to code 1000 at 74.0 MHz, the nearest step to 75 MHz, and the ss and
ff parts to 1100 and 0011.

The sweep of every code at trim conditions, on the whole macro (`make datasheet-trimsweep` on
commit 1f1a80e, `doc/records/trimsweep.md`, extracted macro):

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| ITEST at 0000 | 15.2 | 13.5 | 17.7 | uA |
| ITEST at 1000 | 20.2 | 17.9 | 23.5 | uA |
| ITEST at 1111 | 24.5 | 21.8 | 28.5 | uA |
| Range against the target, 0000 to 1111 | -23.9 to +22.6 | -32.5 to +8.8 | -11.5 to +42.6 | % |
| Step per code, of the target (least to greatest) | 3.09 to 3.12 | 2.74 to 2.77 | 3.59 to 3.63 | % |
| Code found | 1000 | 1100 | 0011 | |

The target lies inside the range at every corner, with three codes of room above the ss code and
three below the ff code. The residual trim error is at most half a step, which is 1.8% of the
target at ff. Mismatch takes part of that room: in the run `signoff run signoff/weaktel.toml` on
commit 1f1a80e the 20 mismatch samples at ss needed codes 1010 to 1101 and those at ff 0010 to
0100, so two codes are left at the top and two at the bottom. Every sample was in range, with a
trimmed UGBW of 70.4 to 72.5 MHz at ss and 72.0 to 76.2 MHz at ff, both at 27 C.

![ITEST against trim code](plots/trim_itest.png)

## Electrical characteristics

The rows of the specification and the project's own rows, on the transistors and on the model.
Min and max are taken over tt, ss and ff, and typ is the tt figure. Every row is from the run
`signoff run signoff/weaktel.toml` on commit 1f1a80e (SIGNOFF PASS with the noise stretch row
missed, the lock compared, the power goal met and every fault caught), with the macro extracted as
one cell. Each mismatch sample is trimmed on its own. The model rows take their parameters from
the same transistors at each corner. Rows after trim use the code found at the corner (1000, 1100,
0011), every other row code 1000.

| Parameter | Condition | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|---|
| Loop gain at 1 kHz | unity feedback, after trim | at least 55 | 62.4 | 64.6 | 65.9 | dB | extracted macro |
| Loop gain at 1 kHz | 1.62 V, VCM_REF 0.9 and 1.1 V, after trim (project row) | at least 55 | 58.9 | 61.1 | 64.2 | dB | extracted macro |
| Loop gain at 1 kHz | 1.98 V, VCM_REF 0.9 and 1.1 V, after trim (project row) | at least 55 | 64.7 | 65.3 | 66.0 | dB | extracted macro |
| Loop gain at 1 kHz | ff, 1.62 V, VCM_REF 1.1 V, after trim, 10 mismatch samples (project row) | at least 55 | 57.3 | | 60.2 | dB | extracted macro |
| Loop-gain UGBW | after trim | at least 60 | 71.5 | 74.0 | 74.2 | MHz | extracted macro |
| Loop-gain UGBW | after trim, 27 C | 69 to 81 | 72.2 | 74.0 | 74.2 | MHz | extracted macro |
| Loop-gain UGBW | after trim, 27 C, 20 mismatch samples at ss and at ff (project row) | 69 to 81 | 70.4 | | 76.2 | MHz | extracted macro |
| Trim target in range | 27 C, 1 when it is (project row) | at least 1 | 1 | 1 | 1 | | extracted macro |
| Trim target in range | 27 C, 20 mismatch samples at ss and at ff (project row) | at least 1 | 1 | | 1 | | extracted macro |
| ITEST over tail current, sigma/mean | code 1000, 100 mismatch samples at tt (project row) | at most 0.01 | | 0.0096 | | | extracted macro |
| Loop-gain phase margin | after trim | at least 60 | 78.9 | 79.2 | 79.6 | deg | extracted macro |
| UGBW error untrimmed (stretch) | code 1000, 27 C, against 75 MHz | none | -13.2 | -1.3 | +15.0 | % | extracted macro |
| Output CM error | VCM_REF 1.0 V, code 1000, 20 mismatch samples a corner | at most 50 | | 29.3 | 31.1 | mV | extracted macro |
| CMFB settling to 1% | 50 mV VCM_REF step | at most 300 | 61.5 | 82.8 | 82.8 | ns | extracted macro |
| CM overshoot | 50 mV VCM_REF step (project row) | at most 9 | 0.65 | 1.92 | 4.62 | % | extracted macro |
| CM loop phase margin | Tian probe in CTRL (project row) | at least 60 | 70.4 | 75.7 | 80.6 | deg | leaf schematics with the macro's extracted wiring of CTRL and the outputs |
| Output swing | VCM_REF 1.0 V, the smaller side (project row) | at least 450 | 463 | 638 | 638 | mV | extracted macro |
| Total power | tt, 1.8 V, 27 C, idle | at most 220, goal 110 | | 107.5 | | uW | extracted macro |
| Buffer error | 100 mV differential step, 100 ns after it | at most 0.5 | 0.055 | 0.059 | 0.071 | % | extracted macro |
| Start-up | 10 us ramp from zero, 90% VDD to output CM within 50 mV | at most 20 | 0 | 0 | 1.03 | us | extracted macro |
| Supply dip recovery | 0.4 V for 10 us at ss, 90% VDD to output CM within 50 mV (project row) | at most 20 | | | 1.05 | us | extracted macro |
| ITEST shift at 1.62 V | trimmed code, 27 C, against 1.8 V (project row) | -1 to 1 | -0.12 | -0.10 | -0.09 | % | extracted macro |
| ITEST shift at 1.98 V | trimmed code, 27 C, against 1.8 V (project row) | -1 to 1 | 0.05 | 0.06 | 0.07 | % | extracted macro |
| Input-referred noise (stretch) | 1 MHz, open loop, tt only | at most 15 | | 17.2 | | nV/rtHz | extracted macro |
| Model UGBW against the transistors | code 1000, same corner | at most 10 | 1.23 | 1.24 | 1.29 | % | model, parameters from the extracted macro |
| Model CM error (project row) | VCM_REF 1.0 V, code 1000 | at most 50 | 0.55 | 1.66 | 4.55 | mV | model, parameters from the extracted macro |
| CM tracking slope (stretch) | VCM_REF 0.9 to 1.1 V | 0.95 to 1.05 | 0.992 | 0.994 | 0.994 | | model, parameters from the extracted macro |

In the two supply rows typ is the tt figure at VCM_REF of 1.1 V (61.1 and 65.3 dB), and at 0.9 V
it is 63.8 and 65.8 dB. The CM error row is judged on every sample, so min stays empty and typ and
max are the worst sample at tt and over all corners (the smallest sample is 0.27 mV). The noise
row missed its stretch limit, because the input pair's flicker noise still dominates at 1 MHz,
and it stands in the pending list. The start-up time of 0 at tt and ff is real: the output CM
enters its band before VDD reaches 90% of its final value.

The drawn macro's own configuration, `signoff run signoff/weaktel_macro.toml` on the same commit,
gave SIGNOFF PASS: no DRC violation in either deck, an LVS match, the extraction, the lef check
and the buffer row on the macro extracted as one cell (0.055 to 0.071%). The core's own
configuration, `signoff run signoff/weaktel_core.toml`, gave SIGNOFF PASS with the pair_finger
fault caught by LVS.

## Further characteristics

These come from the datasheet sweeps (`make datasheet-records` on commit 1f1a80e), which run
outside CI at tt, ss and ff on the macro extracted as one cell. Each record in `doc/records/`
names the commit that it ran on and gives the command, the set-up and every figure per corner.

| Parameter | Condition | tt | ss | ff | Unit | Record |
|---|---|---|---|---|---|---|
| Output swing, differential | CM moved by 10 mV or buffer error doubled | ±638 | ±570 | ±463 | mV | `swing.md` |
| Limited by | | buffer error | buffer error | buffer error | | `swing.md` |
| Slew rate, differential | 0.6 V step, 20 to 80% | 47.1 | 37.8 | 64.1 | V/us | `slew.md` |
| Input offset, mean | 20 mismatch samples | 0.19 | 0.20 | 0.19 | mV | `offset.md` |
| Input offset, sigma | 20 mismatch samples | 1.26 | 1.29 | 1.22 | mV | `offset.md` |
| Input offset, worst magnitude | 20 mismatch samples | 2.58 | 2.59 | 2.57 | mV | `offset.md` |
| PSRR at 1 kHz | worst of 20 samples | 83.1 | 79.6 | 86.4 | dB | `rejection.md` |
| PSRR at 1 MHz | worst of 20 samples | 77.8 | 74.3 | 81.2 | dB | `rejection.md` |
| CMRR at 1 kHz | worst of 20 samples | 69.3 | 65.4 | 71.7 | dB | `rejection.md` |
| CMRR at 1 MHz | worst of 20 samples | 69.2 | 65.4 | 71.7 | dB | `rejection.md` |
| Supply to output CM at 1 kHz | worst of 20 samples | 48.1 | 44.7 | 49.7 | dB | `rejection.md` |
| Supply to output CM at 1 MHz | worst of 20 samples | 23.9 | 21.9 | 25.9 | dB | `rejection.md` |
| Input-referred noise at 1 kHz | open loop | 227 | 224 | 235 | nV/rtHz | `noisespec.md` |
| Input-referred noise at 10 kHz | open loop | 86.9 | 85.6 | 89.9 | nV/rtHz | `noisespec.md` |
| Input-referred noise at 100 kHz | open loop | 34.8 | 34.3 | 36.1 | nV/rtHz | `noisespec.md` |
| Input-referred noise at 1 MHz | open loop | 17.2 | 17.0 | 18.0 | nV/rtHz | `noisespec.md` |
| Input-referred noise at 10 MHz | open loop | 12.9 | 12.8 | 13.6 | nV/rtHz | `noisespec.md` |
| Start-up | as the start-up row | 0 | 1.03 | 0 | us | `startup.md` |
| CMFB settling to 1% | 50 mV VCM_REF step | 82.8 | 61.5 | 78.0 | ns | `cmfb.md` |

The loop-gain sweep (`loopgain.md`) repeats the sign-off's loop-gain rows at the three corners. Its
mismatch row ran at 1.62 V and VCM_REF 1.1 V with 10 samples at each of tt, ss and ff and gave 57.3
to 62.1 dB over the 30 samples.

The output swing is the differential level v(outp) - v(outn) in the unity-gain buffer, so each
output moves by half of it around VCM_REF. On each side of zero it ends where the output CM has
moved by 10 mV from its value at zero level, or where the buffer error (100 ns after a 100 mV step
at that level) has doubled, whichever comes first. The degenerated sense pairs hold the CM to
±600 mV or more at every corner (645, 604 and 682 mV), so at every corner the settling error is
the limit, where the output stage itself leaves its range. The sign-off holds the smaller side at
450 mV or more at every corner (project row swing). At 1.62 V and 85 C the swing fails 450 mV also
at VCM_REF 1.0 V.

PSRR and CMRR are taken in the unity-gain loop, where the closed-loop gain is 1. The response at
the output is therefore the input-referred one: PSRR is the supply signal over the differential
input that it is equivalent to, which equals the open-loop ratio of differential gain to supply
gain within 1/T. Without mismatch the differential responses are zero, so each figure is the
worst of the 20 samples at the corner. The supply to output-CM rejection falls from about 48 dB
at 1 kHz to about 24 dB at 1 MHz, so supply noise near the CM loop's bandwidth reaches the output
CM with little attenuation. It is lower than in the first release at 1 kHz because the
degeneration lowers the CM loop gain.

The offset is v(inp) - v(inn) in the unity-feedback loop at zero input, which is where the pair
balances, so it is input-referred without correction.

## Plots

Every plot is drawn by `make plots` (`tools/plots.gp`) from the runs of the datasheet sweeps on
commit 1f1a80e (the records named above), on the macro extracted as one cell.

Loop gain after trim at the three corners (loopgain bench):

![Loop-gain Bode](plots/loopgain_bode.png)

Output CM after a 50 mV VCM_REF step, code 1000 (cmfb bench):

![CMFB step](plots/cmfb_step.png)

Input-referred noise of the open loop, code 1000 (noisespec bench):

![Noise](plots/noise.png)

Start-up on a 10 us supply ramp from zero with no nodesets (startup bench). The upper panel shows
the supply and the output CM, the lower one the supply current. The bias starts late in the ramp,
at about 7.7 to 10 us, and the output CM overshoots briefly before the CMFB takes hold:

![Start-up](plots/startup.png)

## Model

`model/weaktel.sv` is a real-number SystemVerilog model of the macro for system simulation in
Icarus (`iverilog -g2012`), one corner at a time. Its ports are those of the macro as `real`
voltages, with the trim code as a 4-bit input and the supply and ITEST currents as `real` outputs.
It carries the DC gain A0 with two real poles, the output CM as VCM_REF plus a static error through
one time constant, and the currents. The trim code scales both poles, the CM time constant and the
currents by (DAC_FIXED + code)/(DAC_FIXED + 8) and leaves A0 alone. The model has no output limit,
so keep the differential level inside the swing above.

The model bench (`benches/model.tcl`) takes the parameters from the transistors at each corner
and code 1000 and runs the model in the unity-feedback loop. The parameters and figures of the
model bench in the run on commit 1f1a80e (model, parameters from the macro extracted as one
cell):

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| A0 | 64.65 | 63.03 | 65.17 | dB |
| FP1 | 43.6 | 45.7 | 47.8 | kHz |
| FP2 | 386 | 331 | 459 | MHz |
| TAU_CM | 23.3 | 26.4 | 20.8 | ns |
| DAC_FIXED | 24.39 | 24.35 | 24.41 | units |
| Supply current at code 1000 | 59.7 | 48.9 | 79.9 | uA |
| ITEST at code 1000 | 20.19 | 16.66 | 26.79 | uA |
| Model loop UGBW | 73.1 | 63.7 | 85.2 | MHz |
| Transistor loop UGBW, code 1000 | 74.0 | 64.5 | 86.3 | MHz |
| Model phase margin | 79.3 | 79.2 | 79.5 | deg |

TAU_CM is read at 63% of the output CM's response to a 100 mV VCM_REF step. The transistor
response starts later and ends faster than one pole, so the model is right in its settled CM and
only roughly right in the shape of a CM step.

## Revisions

| Revision | Commits | Changes |
|---|---|---|
| First release | up to 0aff318 | Core drawn and extracted, bias cells from their schematics. 148 uW, since the bias unit had grown by 45% to buy back the UGBW that the 167 fF CM leads and the wiring took. `signoff run --release` gave SIGNOFF PASS on both configurations on 0aff318; it has not been run on a later commit. |
| Power and swing | 7276e4b to 9e5dd33 | Bias at a quarter unit with a DAC gain of four, degenerated CMFB with 39 fF leads, single-finger VBN copies, VB_CN from a cascode replica, input pair at W 60 um. 108.6 uW, swing row at 450 mV or more. |
| Whole macro drawn | from 1f1a80e | Bias and cascode-bias cells drawn, R1 in two segments, the macro assembled with its rails, boundary, pins and LEF, and every row on the macro extracted as one cell. MTEST next to the tail row, its tracking held by a row of its own. 107.5 uW. |
