# Design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic, from `signoff
sim signoff/weaktel.toml BENCH --corner CORNER` runs unless another run is named.

## Circuits

### Trim off centre with the first bias resistor

With R1 at 46 um the ITEST current at code 1000 came out below the target, so the search at tt moved
away from the mid code and the DAC's range was spent unevenly. The beta multiplier's current was
lower than the hand estimate. R1 was shortened to 40.7 um (ITEST 3.68 uA at code 1000, tt), and
later to 38.6 um with the wider input pair (ITEST 3.88 uA, tt code 1000, trimmed UGBW 74.6 MHz).

The CM loop leads and the wider PMOS cascodes added load on the outputs, and the UGBW at code 1000
and tt fell to 64.0 MHz (trimshow). R1 went to 31.2 um, which gives 75.0 MHz at code 1000 with 4.82
uA of ITEST. With the target at that current the ss part needs 12.5 codes above the mid code and the
ff part 4.9 below it, so ss rounded up to 1101 and had only two codes left above it. The target is
therefore 4.77 uA, 1% below the code 1000 current. The codes are 1000, 1100 and 0011 at tt, ss and
ff, with three codes of room on each side of ss and ff.

### CMFB diode cascode out of saturation

The first VB_CP stack (MPTOP W=1.5 um) dropped about 0.41 V, so the loads sat at 0.34 to 0.52 V of
VSD. The diode branch cannot follow that, because its cascode MDCAS only has the diode's VSG less
the load VSD to work with. headroom gave the CTRL margin as 0 mV at tt and -318 mV at ff, and the
PMOS cascode margin at ss and VCM_REF 1.1 V was 55 mV. MPTOP was widened to W=4 um, which holds the
loads at 0.21 V of VSD at ss as the plan asks.

MDCAS still sat in triode at ff with a margin of -54 mV. The fix came later and has its own note
(diode cascode in triode at ff).

### Cascode gate bias pulled down by VB_CP

After the VB_CP change the loop gain fell from 62.4 to 55.8 dB at tt and to 53.0 dB at ss, below the
dc_gain row, and the UGBW fell by 7%. The feed into the VB_CN diode (MPSRC) took its gate from
VB_CP, so it lost current when VB_CP rose, and the input pair's VDS margin fell from 169 to 45 mV.
The feed is now a half-size copy of the VB_CP stack itself (MPSRC and MPSCAS), so it carries half a
unit whatever MPTOP drops. The pair margin came back to 108 mV at tt.

### PMOS side output resistance at 0.2 V of load VSD

With the loads at 0.21 V the PMOS side of the output resistance fell to about 1.7 Mohm at ss
(cascode gds 7.3 uS, load gds 11.3 uS at L of 0.5 and 1 um), and the loop gain at ss was 54.5 dB.
The PMOS cascodes went to L of 1 um at the same W/L, and the cascodes of the VB_CP stack, the CMFB
diode and the dummy followed so that their VSG still matches. The loop gain went to 59.5 dB at ss and 62.7 dB at tt.

### Diode cascode in triode at ff

With the loads at 0.2 V the CMFB diode cascode MDCAS was still in triode at ff, with a margin of -54
mV at every VCM_REF (`make headroom`). The lvt diode has only 0.42 V of VSG at ff and 85 C, and it
must hold both its own VSD, which has to equal the loads', and the VDSAT of MDCAS (about 0.2 V
there). MPTOP in triode dropped 0.17 V at ss but 0.27 V at ff, so the loads took 0.29 V at ff and
left MDCAS 0.12 V. Two changes fixed it:

- MPTOP became a res_high_po resistor (RTOP, 85 um, 41 kohm), and MPSRC two units of the same
  resistor in series (RSRCA, RSRCB), so the VB_CN feed still carries half a unit. The drop is I
  times R, which is PTAT with the resistor spread cancelled at a fixed code, and it goes from 0.18 V
  at ss to 0.24 V at ff, close to the loads' VDSAT.
- Every PMOS cascode was made twice as wide at L of 1 um (MCPP and MCPN 48 um, MDCAS, MDUMCAS and
  MPCAS 12 um, MPSCAS 6 um), which keeps their densities equal and lowers the VDSAT of MDCAS.

The resistor alone (88 um, first cascodes, scratch copy of the netlists) also gave a positive margin
at ff (15 mV), but the loads fell to about 0.21 V of VSD at ff, the loop gain at ff fell from 64.0
to 59.3 dB and the CM loop lost 9 degrees at ff. With the wider cascodes the loop gain was 61.4,
60.4 and 60.7 dB at tt, ss and ff. The margins of that step are in the next table, and the smallest (14 mV)
is now the CMFB tail at VCM_REF 0.9 V and ff, as in the first cut.

| Smallest margin, `make headroom` (mV) | tt | ss | ff |
|---|---|---|---|
| first cut | 27.3 | 23.6 | -54.2 |
| now | 32.8 | 32.7 | 14.0 |
| diode cascode MDCAS, now | 270.6 | 427.5 | 41.1 |
| loads, now | 56.8 | 56.2 | 52.9 |

The loads now sit at 0.21, 0.19 and 0.26 V of VSD at tt, ss and ff, against 0.23, 0.18 and 0.29 V
before.

### CMFB tail margin lost to the recentred bias

Shortening R1 to 32.3 um raised every bias current by about 18%, and the CMFB tail margin at VCM_REF
0.9 V went to 5, 5 and -15 mV at tt, ss and ff, because the sense devices need more VGS. The sense
pairs went from W of 1 to 1.5 um at L of 1.5 um, which gave 37, 36 and 19 mV in a scratch run. Their
gm at tt is now 29 uS, against 22 uS on the first cut. RTOP went from 100 to 85 um at the same time,
since its drop follows the bias current. The CM loop crossover rose from 16 to about 20 MHz with the
stronger sense pairs, which the lead absorbs (next note).

### CM loop phase margin near 45 degrees

The cmloop bench breaks the CMFB loop at CTRL between the diode and the load gates with a Tian
probe. On the first cut it gave 46.8, 49.2 and 43.9 degrees at tt, ss and ff with a crossover of
15.7 to 17.9 MHz, and the cmfb bench overshot the 50 mV VCM_REF step by 23.6, 20.8 and 27.7%. The
CTRL pole (diode gm of 40 uS into about 0.3 pF of load gates) sits right at the crossover. The fix
is a lead, a MIM capacitor from each output to CTRL (CLP and CLN, top plate on CTRL), which puts a
zero at the sense gm over the lead capacitance and lets the loop pass around the CTRL pole. Each
step below was followed by cmloop and cmfb at tt, ss and ff.

| Step | Lead, each side | cm_pm tt, ss, ff (deg) | Overshoot tt, ss, ff (%) |
|---|---|---|---|
| first cut | none | 46.8, 49.2, 43.9 | 23.6, 20.8, 27.7 |
| lead alone | 6 by 6 um, 77 fF | 72.8, 77.7, 67.5 | 3.0, 1.3, 6.0 |
| diode cascode in saturation | 6 by 6 um | 70.4, 76.9, 63.6 | 3.8, 1.4, 7.9 |
| lead raised | 7 by 7 um, 103 fF | 76.0, 82.3, 69.2 | 1.3, 0.1, 4.1 |
| sense pairs at W of 1.5 um | 7 by 7 um | 68.6, 75.2, 61.6 | 4.2, 1.5, 8.7 |
| lead raised, R1 recentred | 8 by 8 um, 134 fF | 74.0, 80.1, 67.3 | 1.5, 0.1, 4.6 |

The middle rows are scratch runs on edited copies of the netlists. Bringing MDCAS into saturation
cost about 4 degrees at ff. The lead is sized for ff, where the MIM is 11% low. The cm_err run at this step
(`signoff sim signoff/weaktel.toml cmerr --corner tt,ss,ff --samples 20`) gave 15.2, 17.9 and 12.0
mV worst at tt, ss and ff, against 15.2, 17.6 and 16.9 mV on the first cut, because the wider sense
pairs have more gm and less mismatch. cmerr_nominal gave 1.2, 0.5 and 3.3 mV.

Until the core is drawn, the cmloop deck counts the CTRL and output wiring twice, once in the leaf
tables (CW_CTRL, CW_OUTP, CW_OUTN) and once in its own estimate. Without its own estimate the first
cut gave 46.9, 49.4 and 43.9 degrees, so the double count costs well under a degree. For the drawn
core, scratch runs at ff with VCM_REF at 1.1 V, the least stable case, gave 65.9 degrees with the
deck's 10 fF on CTRL, 63.7 degrees with 60 fF and 61.8 degrees with 110 fF.

The figures of that step at tt, ss and ff (schematic) are:

| Figure | tt | ss | ff |
|---|---|---|---|
| CM loop phase margin (deg) | 74.0 | 80.1 | 67.3 |
| CM loop crossover (MHz) | 19.8 | 19.6 | 20.1 |
| CMFB settling (ns) | 54.9 | 48.9 | 52.3 |
| CMFB overshoot (%) | 1.5 | 0.1 | 4.6 |
| Loop gain (dB) | 61.6 | 60.5 | 60.8 |
| Loop UGBW after trim (MHz) | 75.0 | 72.2 | 76.4 |
| Loop phase margin (deg) | 82.0 | 81.9 | 82.2 |
| Trim code | 1000 | 1100 | 0011 |
| UGBW after trim at 27 C (MHz) | 75.0 | 72.7 | 76.1 |

Power at tt went from 101.8 to 126.4 uW with the higher bias current.

### Loop gain at 1.62 V and VCM_REF 1.1 V

The crossings run (`make crossings`) gave 50.2 dB of loop gain at fast_hot_1v62 (ff, 1.62 V, 85 C)
with VCM_REF at 1.1 V and 54.4 dB at slow_rc_low (ss, 1.62 V, 0 C, resistors and capacitors low),
below the dc_gain row's 55 dB. slow_cold gave 55.9 dB. At 1.62 V and an output CM of 1.1 V the load
and the PMOS cascode above each output share 0.52 V. A scratch deck with @m probes (`--schematic`)
at fast_hot_1v62 and 1.1 V showed the load at 0.243 V of VSD against 0.192 V of VDSAT (gm/gds of
8.2) and the cascode at 0.273 V against 0.158 V (gm/gds of 15), so the PMOS side came to about 0.8
Mohm against 6.3 Mohm on the NMOS side. The loads' VSD is the RTOP drop and the cascode takes what
is left, so the fix lowers the VDSAT of both devices rather than moving the drop.

Each step below is an edit of the tables, followed by `signoff sim benches/crossings.toml loopgain
--corner CROSSING --at vcm_ref=1.1`, the same for cmloop at ff, and `signoff sim
benches/crossings.toml headroom --corner CROSSING --schematic`. The diode cascode column is the
least margin of MDCAS over the crossings and corners, always at fast_rc_high or ff.

| Step | Change | Gain, fast_hot_1v62 (dB) | Gain, slow_rc_low (dB) | cm_pm at ff, 1.1 V (deg) | MDCAS margin (mV) |
|---|---|---|---|---|---|
| first cut | loads W=32, cascodes W=48, L of 1 um | 50.2 | 54.4 | 65.9 | 27.5 |
| 1 | loads W=48 (MDIO, MDUM 12) | 52.7 | 56.4 | 68.0 | -0.2 |
| 2 | loads W=96 L=2 (MDIO, MDUM 24 by 2) | 55.8 | 58.7 | 43.0 | 14.0 |
| 3 | loads W=48, PMOS cascodes W=72 | 55.1 | 56.6 | 68.6 | 20.6 |
| 4 | loads W=64, PMOS cascodes W=96 | 57.9 | 57.7 | 69.3 | 14.1 |
| 5 | step 4 with RTOP, RSRCA and RSRCB at 95 um | 58.3 | 59.3 | not run | -11.9 |
| 6 | step 4, sense pairs W=1.8, 6 um fingers in every PMOS cascode | 57.8 | 57.3 | 66.5 | 14.5 |
| 7 (kept) | step 6 with MNSH L=6 | 58.5 | 57.7 | 66.5 | 14.5 |
| 8 | step 7 with PMOS cascodes W=144 L=1.5 | 61.5 | 61.6 | 61.6 | 5 |

A longer load (step 2) adds gate area on CTRL, which pulls the CTRL pole below the CM crossover
that the lead was sized for. A wider diode has less VSG, so MDCAS needs the wider cascodes of steps 3
and 4 to stay saturated. The RTOP drop carries the resistor spread once the trim has restored the
current, so resistors low give the loads the least VSD (the gain minimum) and resistors high give
MDCAS the least room. Step 5 shows that moving the drop only trades one for the other, and step 8
that a longer cascode costs the CM loop too much at the P node.

Step 6 left the trimmed UGBW at tt at 73.7 MHz. The trim cannot bring it back by the target alone,
since code 1000 stays the nearest code at tt and a target one LSB higher puts ss on 1101. The row
dc_gain_low_supply then showed the ff corner itself (resistors low) at 1.62 V and 1.1 V as the
lowest case, at 56.6 dB, where the NMOS side had started to count (input pair VDS margin 87 mV).
MNSH at L=6 raises VB_CN by about 50 mV, which gives the pair 120 mV of margin or more and the NMOS
side 7.6 Mohm there, and it also brings the UGBW at tt back to 74.9 MHz. R1 and the ITEST target are
therefore unchanged (a scratch run with R1 at 30.6 um and 4.87 uA also gave 75.1 MHz, but step 7
made it unnecessary).

At fast_hot_1v62 and 1.1 V the load now sits at 0.231 V against 0.142 V of VDSAT (gm/gds of 16) and
the cascode at 0.288 V against 0.119 V (gm/gds of 30).

### CMFB tail margin at VCM_REF 0.9 V with resistors low

At slow_rc_low and VCM_REF 0.9 V the CMFB tails had -0.8 mV of margin. Their VDS is VCM_REF less
the sense VGS, so the sense pairs must be wider, and the CM loop then crosses over higher. With the
loads and cascodes of step 4 above:

| Sense pairs, lead | Tail margin at slow_rc_low, 0.9 V (mV) | cm_pm at ff, 1.1 V (deg) | UGBW at tt, code 1000 (MHz) |
|---|---|---|---|
| W=1.5, 8 by 8 um | -1.4 | 69.3 | 73.9 |
| W=2, 8 by 8 um | 18.9 | 64.9 | not run |
| W=2, 8.5 by 8.5 um | not run | 67.4 | 72.2 |
| W=1.8, 8 by 8 um (kept) | 11.9 | 66.4 | not run |

The larger lead keeps the phase but loads the outputs beyond what the trim could then take back,
so the pairs stayed at W=1.8 with the 8 by 8 um lead, and the crossings record of that schematic
gave 11.6 mV there. The drawn core's higher current later took this margin away again, and R1 was
re-centred with it (see the notes on the extracted core below).

The figures of that schematic, from `signoff sim signoff/weaktel.toml BENCH --corner tt,ss,ff` (power at tt,
cmerr with `--samples 20`) and `make headroom`, are:

| Figure | tt | ss | ff |
|---|---|---|---|
| Loop gain (dB) | 63.3 | 63.3 | 62.2 |
| Least loop gain at 1.62 V, VCM_REF 0.9 and 1.1 V (dB) | 60.1 | 61.8 | 57.0 |
| Loop UGBW after trim (MHz) | 74.9 | 72.1 | 76.1 |
| Loop phase margin (deg) | 82.3 | 82.3 | 82.5 |
| Trim code | 1000 | 1100 | 0011 |
| UGBW after trim at 27 C (MHz) | 74.9 | 72.5 | 76.0 |
| CM loop phase margin (deg) | 74.4 | 80.2 | 67.8 |
| CMFB settling (ns) | 55.3 | 46.5 | 51.9 |
| CMFB overshoot (%) | 1.6 | 0.3 | 4.5 |
| Output CM error, 20 samples (mV) | 15.8 | 18.0 | 13.6 |
| Output CM error without mismatch (mV) | 1.1 | 2.6 | 0.6 |
| Smallest headroom margin (mV) | 44.0 | 43.8 | 25.5 |

Power at tt is 126.5 uW (126.4 uW before). The wider loads raise the noise at 1 MHz from 18.3 to 18.6
nV/rtHz, since their gm/Id went from 12 to 15 at ss.

### UGBW short on the extracted core

With the macro's configuration switched to the extracted core, the trimmed UGBW at tt fell from
75.0 to 68.1 MHz (loopgain, tt, code 1000, before the crossings mends). The drawn wiring puts
65 fF on each output and 60 fF on CTRL, against the 15 fF and 10 fF that the leaf schematics had
estimated, and 50 fF on each P node. Raising the ITEST target alone would have moved the ss code to
the top of the DAC, so R1 was shortened and the target raised with it. Three changes after that
moved the operating point again, and each was followed by the same re-centring:

| Step | R1 (um) | ITEST target (uA) | Codes tt, ss, ff | Trimmed UGBW at 27 C (MHz) |
|---|---|---|---|---|
| schematic with estimated wiring | 31.2 | 4.77 | 1000, 1100, 0011 | 74.9, 72.5, 76.0 |
| extracted core | 27.35 | 5.35 | 0111, 1011, 0010 | 74.9, 71.8, 76.3 |
| wider PMOS loads and cascodes | 27.35 | 5.5 | 1000, 1100, 0011 | 75.2, 71.9, 77.2 |
| sense pairs at W 2.4, lead capacitors at 9 um | 26.3 | 5.72 | 1000, 1100, 0011 | 74.7, 71.2, 77.0 |
| PMOS cascodes in 12 um fingers, core 57 um wide | 26.7 | 5.62 | 1000, 1100, 0011 | 75.2, 71.6, 77.5 |

The figures are from trimshow at tt, ss and ff. The ss figure sits about 5% below tt at the same
ITEST because the lead capacitors are kit MIMs, which are high at ss, and their spread is a share
of the output load that the current trim cannot see. Power at tt rose from 126.4 to 148.3 uW.
The last step redrew the PMOS cascodes in 12 um fingers, half as many, so that their row matches
the loads' row and the core shrank from 102.7 to 57.1 um in width. The output wiring fell from
79 to 64 fF and the P nodes from 69 to 57 fF, and the UGBW at code 1000 rose by 2%.

### CMFB tail and diode cascode margins lost to the higher current

The re-centred bias carries about 20% more current than the schematic that these margins were set on (ITEST 5.72 against 4.77 uA).
`make headroom` then gave -1.6 mV on the CMFB diode cascode MDCAS at ff and VCM_REF 0.9 V, and the
crossings run gave -3.8 mV on the CMFB tails at slow_rc_low and 0.9 V. RTOP carries one VBN unit,
so its drop had grown with the current and taken VSD from MDCAS. RTOP and the two feed resistors
went from L 85 to 75 um, which brings the drop back to where the stack was designed. The sense
pairs went from W 1.8 to 2.4 um, which lowers their VGS and gives the CMFB tails VDS. The wider
sense pairs raised the CM crossover from 20 to 22 MHz and cost 5 degrees at ff (62.2 degrees,
cmloop), so the lead capacitors went from 8 to 9 um square (168 fF), which gave 67.2 degrees back.
The smallest headroom margins are now 43, 45 and 22 mV at tt, ss and ff, and 12.5 mV at the
crossings (CMFB tails, slow_rc_low, 0.9 V), after the last re-centring below.

### Noise at 1 MHz above the stretch row

The first cut gave 23.9 nV/rtHz at 1 MHz, tt. A per-device noise run showed the input pair's flicker
noise as the largest share (1.14 uV/rtHz at the output from each device, against 0.78 uV/rtHz of its
thermal noise and 0.40 uV/rtHz from each load). Three attempts, each at tt with the first cut's R1
and ITEST target:

| Attempt | Input pair | Noise (nV/rtHz) | UGBW (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| first cut | W=24 L=0.5 nf=4 | 23.9 | 74.9 | 83.1 |
| 1 | W=24 L=1 nf=4 | 21.2 | 62.6 | 81.7 |
| 2 | W=48 L=1 nf=8 | 17.7 | 57.9 | 78.3 |
| 3 | W=48 L=0.5 nf=8 | 19.3 | 71.8 | 80.6 |

Attempt 2 misses the ugbw row, because the longer pair loses gm/Id and adds gate load on the
outputs. Attempt 3 is kept, with R1 at 38.6 um and the ITEST target at 3.88 uA to bring the UGBW
back to 74.6 MHz for about 5 uW more. The row stays missed at 19.2 nV/rtHz. In the first cut the
pair's thermal noise alone came to about 13 nV/rtHz, so the 15 nV/rtHz stretch row needs more tail
current as well as more pair area. It stays in `signoff/pending` until the whole specification is
built. With the higher bias current of the CM loop work (R1 at 31.2 um) the row gave 18.3 nV/rtHz, and on the extracted core with R1 at 26.7 um it gave 18.0 nV/rtHz.

A fourth attempt came with the power work, once the leads had shrunk to 39 fF. At the quarter-unit
bias with W=48 the row gave 18.5 nV/rtHz (extracted core, 106.3 uW). Each output drives the other
side's input gate, so a wider pair costs UGBW, and the current that buys it back costs power against
the 110 uW goal. Runs at tt with `signoff sim signoff/weaktel.toml loopgain noise power` on the
extracted core:

| Attempt 4 | Input pair | Noise (nV/rtHz) | UGBW at 19.35 uA ITEST (MHz) | Power for 75 MHz (uW) |
|---|---|---|---|---|
| before | W=48 L=0.5 nf=8 | 18.5 | 74.0 | 106.3 |
| a | W=72 L=0.5 nf=8 | 16.4 | 70.7 | about 113, over the goal |
| b, kept | W=60 L=0.5 nf=8 | 17.2 | 72.5 | 108.6 |

W=60 is kept, with the bias resistors 2% shorter and the ITEST target at 20.0 uA. The row stays
missed at 17.2 nV/rtHz. The W of 112 um that reaches 14.2 nV/rtHz on the schematic would need about
115 uW.

### ITEST tracked the tail through one unit

MTEST was one 4/2 unit against the tail's eight, in another cell, so the ratio of ITEST to the
tail current had a sigma of 1.6% (300 mismatch samples at tt), and at ss with 20 samples two
parts needed code 1111, one of them only 0.5% inside the DAC's top. MTEST is now four tail units
(W of 16 um, four fingers), and the trim target moved with it to 22.48 uA. With the same 20 seeds
at ss the codes needed are now 10 to 14 (`signoff sim signoff/weaktel.toml trimshow --corner ss`,
extracted core, bias from its schematic).

### Bias branches at a quarter unit

The beta multiplier, the VB_CP stack and the VB_CN feed moved to a quarter of the VBN unit (M1's
current, 1.23 uA at tt) with the DAC at a gain of four. Five things failed on the way, each on the
leaf schematics at tt, ss and ff:

- At a quarter unit the PCD cascode bias was too weak and the multiplier's PMOS fell to 0.12 V of
  VSD. MPB became 0.42/16.
- VB_CN came out 140 mV low, and a strong-inversion MNSH gave it a steep temperature slope. MNSH is
  now a replica of the NMOS cascode (1/0.5) on top of RSH, so the pair's VDS is a PTAT drop with the
  resistor spread cancelled.
- With RTOP at 360 um and MPCAS at W=4 the CTRL margin at ff was -19 mV. MPCAS at W=6 and RTOP at
  344 um gave +8 mV.
- With 1/4 PMOS DAC units (8 against 32 fingers) ITEST had a sigma of 3.35% at code 1000 and some ss
  samples needed code 1111. Units of 2/16 brought it to 1.84%. For the lvt PMOS the length mattered
  more than the area.
- At ss the start-up took 10.8 us, because the kick device MS3 got little gate drive above M1's VGS
  into the larger PG capacitance. MS3 now pulls PG to VSS, and the ss start-up takes 0.8 us.

### Multi-finger devices at ss and ff

With 100 um of degeneration the systematic CM error was -7.8 and +5.4 mV at ss and ff. The kit's ss
and ff models give one W=32 nf=16 device 3.9% more and 2.3% less current than 16 single fingers of
the same size (at tt they agree), so the tail drawn as one device moved against the single-finger
CMFB half tails with the corner. The tail is now 16 single 2/2 fingers, which gave -0.8 and -1.2 mV.
MTEST (W=16 nf=8) then no longer tracked the tail at ss, and the trimmed UGBW at ss fell from 2.3%
to 4.3% below tt in a scratch run. MTEST is now eight single fingers and the VBN diode two, like the
tail.

### CM error from the first half tails

The first split-source CMFB kept the old 4/2 pair tails beside a tail of 2/2 fingers, and the
systematic CM error was 9.7 mV at tt (`cmerr_nominal`). A 4/2 finger does not carry twice a 2/2
finger. The half tails are now one 2/2 finger each, the tail's own finger.

### Swing at ss and VCM_REF 0.9 V

With the sense devices at W=8 L=1 the swing at ss and VCM_REF of 0.9 V was 438 mV. The half tail
under the falling output ran out of VDS, since the degeneration's i*R comes out of it. Sense devices
at W=12 L=1 need less VGS and gave 476 mV there, for 2.5% of UGBW against the first 2.4/1.5.

### CM loop phase margin with degeneration

With the 12/1 sense devices, 100 um of degeneration and a 35 fF lead the CM loop had 59, 64 and 53
degrees at tt, ss and ff, with its crossover at 13 to 15 MHz. At 175 um the ff overshoot was 7.2%,
and 8.2% with the extracted wiring added to the deck. 200 um a pair with a 39 fF lead (4.25 by 4.25
um) gave 76.5, 81.6 and 70.8 degrees on the schematic, at a cost in CM error (24.4 mV worst of 20
samples at ss against 22.0 mV at 175 um). Note that the worst of 20 samples moves with the netlist's
device count, because the mismatch draws move: the same 200 um gave 29.4 mV as four segments and
24.4 mV as eight.

### Swing and diode cascode margin at the crossings

`make crossings` on commit 8ece680 ran the swing bench at VCM_REF 0.9 and 1.1 V at each crossing.
The swing fell below 450 mV in six of the eight cases, down to 244.6 mV at ff, 1.62 V, 85 C and
VCM_REF 1.1 V. There the two PMOS devices above each output share 0.52 V, so the output cannot rise
by 225 mV without them leaving saturation, and the buffer error doubles first. The same headroom
run gave the CMFB diode cascode -0.7 mV of margin at fast_rc_high and VCM_REF 0.9 V, because the
PTAT VB_CP drop grows at 85 C with the resistors high. The CM loop there still had 79.5 degrees and
settled in 101 ns. Raising the diode's VSG or shrinking RTOP would mend the margin at the cost of
the PMOS side's VSD and the loop gain at ss, which the bias already traded once (ff CTRL margin
against ss loop gain). Neither case is a row of the specification (the swing row holds at VCM_REF
1.0 V at tt, ss and ff), and both stood in the pending list as crossing cases with their figures.

On the drawn macro (`make crossings` on commit 4e990c2) the swing cases are much the same, 239.6 mV
at worst, and the swing stays in the pending list. The diode cascode's margin at fast_rc_high and
VCM_REF 0.9 V came out at +1.1 mV, because the drawn cascode-bias cell's resistor segments add end
resistance to RTOP and RSH alike and lower VB_CP by about 5 mV. The margin is thin but no longer
negative, so that case left the pending list.

### Swing at 1.62 V and 85 C with VCM_REF 1.0 V

The openings of the README and the datasheet promised at least ±450 mV of differential swing with no
condition, and the pending list said that the swing fell short only away from VCM_REF 1.0 V. A
unity-gain buffer run outside the project's benches and records, set up as the swing bench at 1.62 V
and 85 C with VCM_REF 1.0 V, gave less than 450 mV with the ff and with the tt device models. Cause:
at low supply and high temperature the PMOS cascode and load above each output have the least VSD,
so the rising output takes them out of saturation before 450 mV. The swing row runs at tt, ss and
ff, and none of these is both at 1.62 V and hot (ss is cold, ff is at 1.98 V); `make crossings` runs
the swing at VCM_REF 0.9 and 1.1 V only. Fix: none in the circuit, since no row of the specification
is missed. The openings now give the swing at tt, ss and ff with VCM_REF 1.0 V and say that it is
less at 1.62 V and 85 C, and the pending row crossing_swing lists the case as failing. No run of the
project's own gives its figure yet.

## Layout

### Core redrawn for the new CMFB

Each of these stopped DRC or LVS of `signoff run signoff/weaktel_core.toml`:

| Failure | Cause | Fix |
|---|---|---|
| DRC m1.2 at both rails | The tap stripes' new metal 1 sat 0.13 um from the rail's metal 1. | The rail's metal 1 covers its own stripe. |
| DRC m3.1 and m3.4 at the CLN bottom-plate via | The via landed on the plate's edge after the sense gate band was reordered. | A metal 3 strap runs from the via into the plate. |
| Script error "split track meets at the axis" | The script's own guard was too strict (the pieces were 0.39 um apart). | The guard asks for a 0.3 um gap. |
| LVS open resistor end, then DRC via.5a | Float rounding made a via1 0.255 um wide, so it got no cut. | Via and stub centres are rounded to the grid. |
| DRC LU.2 | The 12 um sense devices sat more than 15 um from a P-tap. | A P-tap under the sense band, the resistors below it. |
| LVS open chain ends, DRC m1.2 at the resistor pads | The L routes only touched the generator's pads, which are one grid unit off in GDS. | The L routes overlap the pads by 0.3 um. |
| DRC m1.2 and via.2 beside the end dummy | With eight segments both chain ends sit on the inner side, and the bottom dummy's outer drop landed 0.05 um from the end dummy's VSS stub. | The drop is placed on that stub, so the two merge. |

LVS merges series resistors, so it does not check the segment count. The chains are drawn with the
schematic's eight segments, and the extracted netlist shows them.

### Bias cells drawn

Each of these stopped DRC or LVS of the cell alone in a scratch configuration of kind analog
(`signoff run CONFIG --only drc,lvs`), before the macro was assembled:

| Failure | Cause | Fix |
|---|---|---|
| LVS of both cells: ideal elements | The schematics still held their estimated wire loads (CW_VBN, CW_PG, CW_PCD, CW_VBQ, CW_VB_CP, CW_VB_CN, CW_NQ). | Removed, since the cells are now drawn and extracted. |
| Bias cell LVS, and DRC m2.5 on about 3000 via1 enclosures | The script's point list added each stub to its band rather than its net, so every net kept only its last point and most vias sat on bare pads. | Points are kept per band and net. |
| Bias cell DRC LU.3, 52 errors | The middle row of the DAC array sat more than 15 um from an N-tap. | An N-tap on either side of every DAC row. |
| Cascode-bias cell DRC nwell.2a and hvi.5 under the PMOS row | Each PMOS unit's own well reaches 0.31 um past its diffusion, and the painted well stopped 0.3 um past it, which left slivers. | The painted well reaches 0.2 um further. |

### Bias current lower with R1 in segments

With R1 drawn as four 30.1 um segments the extracted bias cell gave 2.1% less current than its
schematic. The kit's res_high_po_0p69 model adds about 390 ohm of end resistance to every instance,
and LVS, which merges series resistors by length, cannot see it. R1 is now two 60.25 um segments,
in the schematic too, so both simulate alike (0.31% apart, all of it from the schematic's
multi-finger devices). The cascode-bias cell keeps single resistors in its schematic while its
layout draws 33.7 um segments, so its extracted VB_CP is 5.3 mV lower and VB_CN 5.4 mV higher than
the schematic's at tt. Every row runs on the extracted macro, so the drawn values are the ones
judged; the cmloop bench, which uses the schematics, differs from them by that much.

### Macro assembly

Each of these stopped `signoff run signoff/weaktel_macro.toml` or the LEF:

| Failure | Cause | Fix |
|---|---|---|
| LVS: the ports TRIM3 and ITEST are shorted | The bias cell's ports on the bottom edge came 1 um apart, and the macro's 1 um pin squares on them touched. | The bias cell keeps its bottom ports 2 um apart. |
| DRC m2.2 beside the core's left edge | With the cascode bias placed to line up VBQ, it rose beside the core, and the VCM_REF route crossed its rail. | Both bias cells hang from one line under the core, and VBQ runs as an L up the cascode bias's right edge and across the gap. |
| The LEF twice the macro's size | `FIXED_BBOX` is read in Magic's lambda units, half of the internal units that `box values` gives after the generators' cells are loaded. | The script scales the box by `tech lambda`. |
| The VDD and VSS pins 1.4 um long | Magic writes a pin as the one piece of metal under the label, and the rail's via rows cut it into short pieces. | The vias keep to the rail's inner edge, and the pin is the outer band along the whole edge. |
| No metal 4 obstruction outside the lead plates | `lef write -hide` covers only the metals below the pins' top layer; the kit's set-up locks Magic's obstruction layers. | The script unlocks obsm4 and paints it over the whole macro. |
| The cmfb_ratio faults gave no value: an nfet of W 0.41 and L 0.14 with no model | The fault's build drew only the core again, which rewrote the device cells that it shares with the bias cell with new time stamps. Magic then loaded the bias cell against time stamps that no longer matched, and in the macro the gates of the trim inverters lost their nets. | Every layout cell is drawn again together whenever one script changes. |
| func gave no value: `.nodeset syntax error` | NQS1, the joint of RSRCA and RSRCB, is inside a series chain that LVS merges, so the extracted macro has no net of that name. | The nodeset on NQS1 is gone from every file; it was not needed for the operating point. |

## Benches

### Crossings record refused the swing bench

The swing deck steps its level in one run, and ngspice prints its `vd_before` and other measures
once a point. The crossings record read every "name = number" line of a case and failed on a name
with two values, so all eight swing cases failed although signoff had judged the row. The record
now reads only the figures that its bench table names (and their `_vcm09` forms). In the same run
the start-up case at ff, 1.62 V and VCM_REF 0.9 V gave no value, because signoff took 0.0004 us
for a figure in the wrong unit. The CM enters its band 0.4 ns after VDD reaches 90% there, so the
startup bench's figure is now taken as printed.

### power gave no value

The deck multiplied by `vdd`, which is a parameter of the netlist and not a vector in the control
section. It now averages `-v(vdd)*i(vdd)` over the last microsecond.

### noise gave no value

`meas` does not read a noise plot in ngspice 45. The deck now runs a one-point noise analysis at 1
MHz and takes `inoise_spectrum` from it.

### headroom gave no value, then a wrong minimum

In an ngspice control section `<` and `>` redirect input and output, so the comparisons in `let` and
`if` were not read as comparisons. The deck now uses `lt` and `ge` and takes the minimum
arithmetically.

### Nodesets on extracted names stopped the run

The first copy of the core nodesets under their extracted names kept the supply-tracking values
(`v(xdut.xcore.xtele_pp)={vdd-0.4}`), and every bench stopped with `.nodeset syntax error` on the
schematic netlist. ngspice 45 skips a nodeset on a node that does not exist with a warning only
when the value is a literal. A parameter expression is substituted as a number with leading
blanks, the skip takes only the `=`, and the number is then read as the next node. A scratch deck
of two resistors showed the same with one missing node. A `.if` on the supply in the nodeset file
broke the kit's own parameters. The inner core nodes now take literal values under both names,
set between their values at 1.62 and 1.98 V, and only the nets that keep one name in both views
(CTRL, the bias nets, the outputs) track the supply and VCM_REF. The figures at tt, ss and ff were
unchanged to four digits on buffer, cmerr_nominal and cmfb, and within 0.2% on loopgain.

### Crossings record refused the loop gain rows' runs

With the rows dc_gain_low_supply and dc_gain_high_supply, every loopgain case of `make crossings`
also ran at 1.62 and 1.98 V, because signoff combines a row's `at` with the `--at vcm_ref` of the
case. The record generator took those runs as unexpected and failed. Rows whose `at` sets anything
but VCM_REF now stay out of the crossings record, as rows at named corners do, together with the
runs they add. A run with any other extra setting, or at another crossing, is still a failure.

### itest_mirror fault patch no longer applied

The fault's patch carried context lines of the bias table and schematic, and each change of R1
or of the current unit's comment left it stale, so patch rejected its hunks and signoff run
reported the faults check as an error. The patch was made again from the tables after every such
change, and `signoff run signoff/weaktel.toml --only faults` showed it caught. The tables have
since given way to the drawn schematics, and `make fault-patches` now writes the patch from the
bias schematic, which must be done again after any edit near MTEST. When MTEST moved to 2/2 fingers
its sed line still looked for four fingers, so `make fault-patches` stopped and the old patch no
longer applied. The sed lines follow MTEST now, and with MTEST as eight single fingers the fault
draws each of them as two.

### Model CM error read across the VCM_REF edge

The model bench first averaged each VCM_REF plateau of its CM run up to the plateau's last
instant, where the source already ramps to the next level within 1 ns. The mean of VCM_REF then
sat about 0.17 mV off its level, and the CM error at 1.0 V read 0.63 mV at tt instead of 0.80 mV.
The test on a synthetic run with known errors failed on it. Each window now stops 5 ns before the
next edge.

### Loop gain read from one side of the probe

The loop-gain deck read v(outp) and i(vprobep) alone, which gives the loop gain only when both
halves of the netlist are equal. With mismatch on it gave 39.2 to 50.3 dB at tt, or stopped with
the phase at -180 degrees, where the loop had 63.0 to 64.3 dB. The deck now takes half the
difference of the two sides for both readings, and a test on a loop with unequal halves and a
closed-form answer fails with the one-sided reading.

### Trim verify measured nothing new

The search kept every reading, and its neighbour check looked the neighbours up in that cache,
so a first reading 3% high at code 1000 left the search at 0111 (-2.8%) instead of 1000 (+0.1%).
The chosen code and both neighbours are now simulated again after the search, and the choice and
the reported current come from those runs.

### Record targets failed on a fresh checkout

`make crossings`, `make datasheet-records` and the three record targets depended on the netlists
only, while every configuration lists the extracted core, so on a fresh checkout signoff refused
each run for the missing `build/netlist/weaktel_core.spice`. They now build the drawn core first.
