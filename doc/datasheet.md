# WEAKTEL datasheet

WEAKTEL is a fully differential telescopic-cascode OTA hard macro on SKY130 (sky130A). In unity
feedback it gives 75 MHz of loop-gain unity-gain bandwidth into 0.5 pF per side at typical, from
109 uW at 1.8 V, with at least ±450 mV of differential output swing. The input pair runs in weak inversion, and a weak-inversion beta-multiplier bias
holds its transconductance over process and temperature. What that bias cannot remove, the spread
of the poly resistor, is taken out by a 4-bit trim of the bias current, found once per part on the
ITEST pin at 27 C and 1.8 V. A continuous-time CMFB holds the output common mode at the VCM_REF
pin. The macro has no clock and no logic.

Every figure below comes from ngspice on the kit's device models. The core (telescopic stage and
CMFB) is drawn, and its extracted netlist (capacitance only) is what is simulated. The bias and
cascode-bias cells have no layout yet, so they are simulated from their xschem schematics with
junction areas and estimated wire loads. For that reason signoff labels every row of
`signoff/weaktel.toml` "on the schematic", although the core in those runs is extracted. The
three rows on the real-number model say so in their source column.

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

## Schematics and netlists

| Cell | Source | Contents |
|---|---|---|
| `weaktel_bias` | `xschem/weaktel_bias.sch` | beta multiplier on res_high_po, start-up branch, trim DAC, VBN unit, ITEST sink |
| `weaktel_cbias` | `xschem/weaktel_cbias.sch` | VB_CN from an input-device replica, VB_CP from a resistor drop below VDD, each at a quarter unit |
| `weaktel_tele` | `xschem/weaktel_tele.sch` | telescopic stage |
| `weaktel_cmfb` | `xschem/weaktel_cmfb.sch` | double differential pair CMFB with split-source degeneration, and lead capacitors |
| `weaktel_core` | `spice/weaktel_core.spice`, layout `layout/weaktel_core.tcl` | tele and cmfb, drawn as one cell (79.1 by 131.0 um) |
| `weaktel` | `spice/weaktel.spice` | the macro: bias, cascode bias and core |

The leaf cells are drawn and edited as xschem schematics, with the reason for each size beside
its device. `make schematic-png` prints the pictures below. A picture of the drawn core is in
`doc/weaktel_core.png` (`make layout-png`).

![weaktel_bias](schematics/weaktel_bias.png)

![weaktel_cbias](schematics/weaktel_cbias.png)

![weaktel_tele](schematics/weaktel_tele.png)

![weaktel_cmfb](schematics/weaktel_cmfb.png)

![Drawn core](weaktel_core.png)

## Ports

| Pin | Direction | Use |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| INP, INN | input | differential input, MOS gates only, common mode at VCM_REF |
| OUTP, OUTN | output | differential output, designed for 0.5 pF per side, common mode at VCM_REF |
| VCM_REF | input | output common-mode reference, 0.9 to 1.1 V, MOS gates only (CMFB sense pairs and the VB_CN replica) |
| TRIM3 to TRIM0 | input | static CMOS levels from the host's trim register, TRIM3 is the MSB, 1000 untrimmed |
| ITEST | output (sink) | sinks four VBN units (about half the tail current, 20.4 uA at tt and code 1000) when held near 0.9 V by the tester, tied to VSS in use |

The trim pins drive static inverters and gate switches inside the DAC, so they must be held at
VSS or VDD and never left floating. In every bench the macro's inputs are driven through 1 kohm
per side and each output also carries the opposite input gate through the feedback path.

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
55 dB once VCM_REF rises above 1.15 V: 58.8 dB at 1.1 V, 55.1 dB at 1.15 V and 49.8 dB at 1.2 V
(run `signoff sim signoff/weaktel.toml loopgain --corner ff --at vdd=1.62 --at
vcm_ref=1.1,1.15,1.2 --samples 0` on commit 7276e4b, extracted core, code 0011). The telescopic stack then runs out of headroom
between the output CM and the supply. Keep VCM_REF at 1.1 V or below.

`make headroom`, which prints the VDS margin of every signal-path device, runs on the leaf
schematics of the core with their wire estimates (`--schematic`), not on the extracted core,
because it reads the devices' operating points by their hierarchical names.

## Trim

The bias current is set by R1 in the beta multiplier, whose sheet resistance spreads by +13.8% and
-14.8% over the kit's corners. The DAC copies the beta-multiplier current into the VBN unit
scaled by (26 + code)/34, so code 1000 passes the reference current itself and each code adds an
equal step of 1/34 (2.9%) of the corner's own current at code 1000. Against the fixed ITEST
target the step is larger where that current is higher (up to 3.5% at ff) and smaller where it
is lower.

The part is trimmed once, at 27 C and 1.8 V:

1. Hold ITEST at 0.9 V and measure the current that it sinks.
2. Search the code MSB first against the ITEST target of 22.48 uA: a bit is kept when the current
   at the trial code is at or below the target.
3. Measure the result and its two neighbours again, and keep the code whose new reading is
   closest to the target. The readings of the search are not reused, so one bad reading cannot
   steer the choice.
4. If the kept code is 0000 and the target lies below its new reading, or 1111 and the target
   lies above it, the code is flagged as out of range (`in_range = 0`). The sign-off holds
   `in_range` at 1 at every corner and on 20 mismatch samples at ss.
5. Write the code to the host's trim register. It is applied unchanged at every supply and
   temperature.

`tcl/trim.tcl` holds the search and `tcl/bench.tcl` the target and the trim conditions. The target
is the ITEST at which the extracted core gives 75 MHz at tt, 27 C and 1.8 V. The codes that the
search finds at the three corners are 1000 (tt), 1100 (ss) and 0011 (ff).

The sweep of every code at trim conditions (`make datasheet-trimsweep` on commit 3618861,
`doc/records/trimsweep.md`, bias cell from its schematic):

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| ITEST at 0000 | 17.3 | 15.6 | 20.0 | uA |
| ITEST at 1000 | 22.6 | 20.2 | 26.0 | uA |
| ITEST at 1111 | 27.1 | 24.2 | 31.4 | uA |
| Range against the target, 0000 to 1111 | -22.9 to +20.6 | -30.7 to +7.6 | -11.2 to +39.6 | % |
| Step per code, of the target (least to greatest) | 2.88 to 2.91 | 2.44 to 2.85 | 3.06 to 3.51 | % |
| Code found | 1000 | 1100 | 0011 | |

The target lies inside the range at every corner, with three codes of room beyond the ss and ff
codes. The residual trim error is at most half a step, which is 1.8% of the target at ff.
Mismatch takes part of that room: in the CI run on commit 3618861 the 20 mismatch samples at ss
needed codes 1010 to 1110 (nine of them 1100, two 1110), so one code is left at the top there,
and every sample was in range with a trimmed UGBW of 70.2 to 72.8 MHz at 27 C. No run with samples
has been made at ff.

![ITEST against trim code](plots/trim_itest.png)

## Electrical characteristics

The rows of the specification and the project's own rows, on the transistors and on the model.
Min and max are taken over tt, ss and ff, and typ is the tt figure. Unless a row says otherwise it
is from the run `signoff run signoff/weaktel.toml` on commit 7276e4b (SIGNOFF PASS, with the lock
compared, the power goal met and every fault caught), with the core extracted and the bias cells
from their schematics. Each mismatch sample is trimmed on its own. The model rows take their
parameters from the same transistors at each corner. Rows after trim use the code found at the
corner (0111, 1011, 0011), every other row code 1000.

| Parameter | Condition | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|---|
| Loop gain at 1 kHz | unity feedback, after trim | at least 55 | 62.2 | 64.5 | 65.7 | dB | extracted core |
| Loop gain at 1 kHz | 1.62 V, VCM_REF 0.9 and 1.1 V, after trim (project row) | at least 55 | 58.8 | 61.1 | 63.9 | dB | extracted core |
| Loop gain at 1 kHz | 1.98 V, VCM_REF 0.9 and 1.1 V, after trim (project row) | at least 55 | 64.5 | 65.2 | 65.7 | dB | extracted core |
| Loop gain at 1 kHz | ff, 1.62 V, VCM_REF 1.1 V, after trim, 10 mismatch samples (project row) | at least 55 | 58.4 | | 59.9 | dB | extracted core |
| Loop-gain UGBW | after trim | at least 60 | 72.0 | 73.9 | 76.0 | MHz | extracted core |
| Loop-gain UGBW | after trim, 27 C | 69 to 81 | 72.6 | 73.9 | 76.0 | MHz | extracted core |
| Loop-gain UGBW | after trim, 27 C, 20 mismatch samples at ss and at ff (project row) | 69 to 81 | 71.3 | | 77.8 | MHz | extracted core |
| Trim target in range | 27 C, 1 when it is (project row) | at least 1 | 1 | 1 | 1 | | bias schematic |
| Trim target in range | 27 C, 20 mismatch samples at ss and at ff (project row) | at least 1 | 1 | | 1 | | bias schematic |
| Loop-gain phase margin | after trim | at least 60 | 78.7 | 79.0 | 79.4 | deg | extracted core |
| UGBW error untrimmed (stretch) | code 1000, 27 C, against 75 MHz | none | -10.4 | +1.4 | +17.6 | % | extracted core |
| Output CM error | VCM_REF 1.0 V, code 1000, 20 mismatch samples a corner | at most 50 | | 23.1 | 25.1 | mV | extracted core |
| CMFB settling to 1% | 50 mV VCM_REF step | at most 300 | 60.5 | 83.7 | 83.7 | ns | extracted core |
| CM overshoot | 50 mV VCM_REF step (project row) | at most 9 | 0.74 | 2.08 | 4.83 | % | extracted core |
| CM loop phase margin | Tian probe in CTRL (project row) | at least 60 | 70.4 | 75.7 | 80.6 | deg | leaf schematics of the core with its extracted wiring |
| Output swing | VCM_REF 1.0 V, the smaller side (project row) | at least 450 | 476 | 644 | 644 | mV | extracted core |
| Total power | tt, 1.8 V, 27 C, idle | at most 220, goal 110 | | 108.6 | | uW | extracted core |
| Buffer error | 100 mV differential step, 100 ns after it | at most 0.5 | 0.057 | 0.061 | 0.073 | % | extracted core |
| Buffer error, drawn core's own run | as above | at most 0.5 | 0.057 | 0.061 | 0.073 | % | extracted core, `signoff run signoff/weaktel_core.toml` on the same commit |
| Start-up | 10 us ramp from zero, 90% VDD to output CM within 50 mV | at most 20 | 0 | 0 | 0.82 | us | extracted core |
| Supply dip recovery | 0.4 V for 10 us at ss, 90% VDD to output CM within 50 mV (project row) | at most 20 | | | 0.31 | us | extracted core |
| ITEST shift at 1.62 V | trimmed code, 27 C, against 1.8 V (project row) | -1 to 1 | -0.11 | -0.10 | -0.09 | % | bias schematic |
| ITEST shift at 1.98 V | trimmed code, 27 C, against 1.8 V (project row) | -1 to 1 | 0.05 | 0.06 | 0.07 | % | bias schematic |
| Input-referred noise (stretch) | 1 MHz, open loop, tt only | at most 15 | | 17.2 | | nV/rtHz | extracted core |
| Model UGBW against the transistors | code 1000, same corner | at most 10 | 1.23 | 1.32 | 1.32 | % | model, parameters from the extracted core |
| Model CM error (project row) | VCM_REF 1.0 V, code 1000 | at most 50 | 0.55 | 1.71 | 4.59 | mV | model, parameters from the extracted core |
| CM tracking slope (stretch) | VCM_REF 0.9 to 1.1 V | 0.95 to 1.05 | 0.992 | 0.993 | 0.994 | | model, parameters from the extracted core |

In the two supply rows typ is the tt figure at VCM_REF of 1.1 V (61.1 and 65.2 dB), and at 0.9 V
it is 63.7 and 65.6 dB. The CM error row is judged on every sample, so min stays empty and typ and
max are the worst sample at tt and over all corners (the smallest sample is 0.20 mV). The noise
row missed its stretch limit, because the input pair's flicker noise still dominates at 1 MHz,
and it stands in the pending list. The start-up time of 0 at tt and ff is real: the output CM
enters its band before VDD reaches 90% of its final value.

The drawn core's own configuration, `signoff run signoff/weaktel_core.toml` on commit 7276e4b,
gave SIGNOFF PASS: no DRC violation in either deck, an LVS match, the pair_finger fault caught by
LVS, and the buffer row above on the extracted core with the bias cells from their schematics.

## Further characteristics

These come from the datasheet sweeps (`make datasheet-records`, on commit 3618861), which run
outside CI at tt, ss and ff with the core extracted and the bias cells from their schematics. Each
record in `doc/records/` gives the command, the set-up and every figure per corner.

| Parameter | Condition | tt | ss | ff | Unit | Record |
|---|---|---|---|---|---|---|
| Output swing, differential | CM moved by 10 mV or buffer error doubled | ±380 | ±339 | ±390 | mV | `swing.md` |
| Limited by | | CM | CM | buffer error | | `swing.md` |
| Slew rate, differential | 0.6 V step, 20 to 80% | 45.9 | 37.1 | 62.7 | V/us | `slew.md` |
| Input offset, mean | 20 mismatch samples | 0.07 | 0.09 | 0.05 | mV | `offset.md` |
| Input offset, sigma | 20 mismatch samples | 1.93 | 1.98 | 1.88 | mV | `offset.md` |
| Input offset, worst magnitude | 20 mismatch samples | 3.63 | 3.81 | 3.45 | mV | `offset.md` |
| PSRR at 1 kHz | worst of 20 samples | 81.4 | 79.7 | 83.7 | dB | `rejection.md` |
| PSRR at 1 MHz | worst of 20 samples | 78.6 | 76.2 | 81.3 | dB | `rejection.md` |
| CMRR at 1 kHz | worst of 20 samples | 74.2 | 69.7 | 77.8 | dB | `rejection.md` |
| CMRR at 1 MHz | worst of 20 samples | 74.1 | 69.7 | 78.0 | dB | `rejection.md` |
| Supply to output CM at 1 kHz | worst of 20 samples | 54.5 | 52.2 | 56.2 | dB | `rejection.md` |
| Supply to output CM at 1 MHz | worst of 20 samples | 23.0 | 21.2 | 25.0 | dB | `rejection.md` |
| Input-referred noise at 1 kHz | open loop | 251 | 248 | 258 | nV/rtHz | `noisespec.md` |
| Input-referred noise at 10 kHz | open loop | 96.0 | 94.9 | 98.8 | nV/rtHz | `noisespec.md` |
| Input-referred noise at 100 kHz | open loop | 38.0 | 37.6 | 39.2 | nV/rtHz | `noisespec.md` |
| Input-referred noise at 1 MHz | open loop | 18.0 | 17.8 | 18.8 | nV/rtHz | `noisespec.md` |
| Input-referred noise at 10 MHz | open loop | 12.8 | 12.7 | 13.5 | nV/rtHz | `noisespec.md` |
| Start-up | as the start-up row | 0.24 | 2.09 | 0 | us | `startup.md` |
| Loop gain at 1 kHz | after trim, 10 mismatch samples a corner, least | 62.7 | 62.6 | 61.5 | dB | `loopgain.md` |

The output swing is the differential level v(outp) - v(outn) in the unity-gain buffer, so each
output moves by half of it around VCM_REF. On each side of zero it ends where the output CM has
moved by 10 mV from its value at zero level, or where the buffer error (100 ns after a 100 mV step
at that level) has doubled, whichever comes first. At tt and ss the CM limit comes first (the
buffer error doubles only at about ±560 and ±630 mV), while at ff both limits meet near ±390 mV.
The sweep takes every step downward, so the two sides are not measured alike and differ by up to
20 mV.

PSRR and CMRR are taken in the unity-gain loop, where the closed-loop gain is 1. The response at
the output is therefore the input-referred one: PSRR is the supply signal over the differential
input that it is equivalent to, which equals the open-loop ratio of differential gain to supply
gain within 1/T. Without mismatch the differential responses are zero, so each figure is the
worst of the 20 samples at the corner. The supply to output-CM rejection falls from about 54 dB
at 1 kHz to about 23 dB at 1 MHz, so supply noise near the CM loop's bandwidth reaches the output
CM with little attenuation.

The offset is v(inp) - v(inn) in the unity-feedback loop at zero input, which is where the pair
balances, so it is input-referred without correction.

## Plots

Every plot is drawn by `make plots` (`tools/plots.gp`) from the runs of `make datasheet-records`
on commit 3618861, with the core extracted and the bias cells from their schematics.

Loop gain after trim at the three corners (loopgain bench):

![Loop-gain Bode](plots/loopgain_bode.png)

Output CM after a 50 mV VCM_REF step, code 1000 (cmfb bench):

![CMFB step](plots/cmfb_step.png)

Input-referred noise of the open loop, code 1000 (noisespec bench):

![Noise](plots/noise.png)

Start-up on a 10 us supply ramp from zero with no nodesets (startup bench). The upper panel shows
the supply and the output CM, the lower one the supply current:

At ss the ramped copy's supply current alternates by about 0.3 uA from one time point to the next
long after the ramp has ended, while its output CM is flat to 30 uV. The mean of the alternation
equals the reference copy's current (67.97 uA) to four digits, and its amplitude decays slowly,
as the trapezoidal rule's ringing on a capacitor current does after the corner at the top of the
ramp. The same ss deck run once more by hand with Gear integration (`.option method=gear`, not
part of any make target) gives a flat 68.00 uA from 30 to 40 us, so the alternation comes from the
integration and not from the circuit.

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
model bench in the run on commit 7276e4b (model, parameters from the extracted core with the
bias cells from their schematics):

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| A0 | 64.32 | 62.75 | 64.85 | dB |
| FP1 | 46.5 | 48.8 | 50.8 | kHz |
| FP2 | 389 | 335 | 461 | MHz |
| TAU_CM | 23.2 | 26.3 | 20.8 | ns |
| DAC_FIXED | 24.47 | 24.57 | 24.39 | units |
| Supply current at code 1000 | 60.3 | 49.7 | 80.4 | uA |
| ITEST at code 1000 | 20.39 | 16.93 | 26.93 | uA |
| Model loop UGBW | 75.0 | 65.7 | 87.2 | MHz |
| Transistor loop UGBW, code 1000 | 76.0 | 66.6 | 88.3 | MHz |
| Model phase margin | 79.1 | 78.9 | 79.3 | deg |

TAU_CM is read at 63% of the output CM's response to a 100 mV VCM_REF step. The transistor
response starts later and ends faster than one pole, so the model is right in its settled CM and
only roughly right in the shape of a CM step.
