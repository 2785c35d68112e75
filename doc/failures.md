# Design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic, from
`signoff sim signoff/weaktel.toml BENCH --corner CORNER` runs unless another run is named.

## Circuits

### Trim off centre with the first bias resistor

With R1 at 46 um the ITEST current at code 1000 came out below the target, so the search at tt
moved away from the mid code and the DAC's range was spent unevenly. The beta multiplier's current
was lower than the hand estimate. R1 was shortened to 40.7 um (ITEST 3.68 uA at code 1000, tt),
and later to 38.6 um with the wider input pair (ITEST 3.88 uA, tt code 1000, trimmed UGBW 74.6 MHz).

### CMFB diode cascode out of saturation

The first VB_CP stack (MPTOP W=1.5 um) dropped about 0.41 V, so the loads sat at 0.34 to 0.52 V of
VSD. The diode branch cannot follow that, because its cascode MDCAS only has the diode's VSG less
the load VSD to work with. headroom gave the CTRL margin as 0 mV at tt and -318 mV at ff, and the
PMOS cascode margin at ss and VCM_REF 1.1 V was 55 mV. MPTOP was widened to W=4 um, which holds the
loads at 0.21 V of VSD at ss as the plan asks.

This is still open at ff. The lvt loads have only about 0.40 V of VSG at ff and 85 C, so MDCAS
stays in triode with a margin of -54 mV, and the diode copies at a lower VSD than the loads. The
systematic CM error that this leaves is 3.3 mV at ff (cmerr_nominal), well inside the cm_err row.
It goes to the corner work.

### Cascode gate bias pulled down by VB_CP

After the VB_CP change the loop gain fell from 62.4 to 55.8 dB at tt and to 53.0 dB at ss, below
the dc_gain row, and the UGBW fell by 7%. The feed into the VB_CN diode (MPSRC) took its gate from
VB_CP, so it lost current when VB_CP rose, and the input pair's VDS margin fell from 169 to 45 mV.
The feed is now a half-size copy of the VB_CP stack itself (MPSRC and MPSCAS), so it carries half a
unit whatever MPTOP drops. The pair margin came back to 108 mV at tt.

### PMOS side output resistance at 0.2 V of load VSD

With the loads at 0.21 V the PMOS side of the output resistance fell to about 1.7 Mohm at ss
(cascode gds 7.3 uS, load gds 11.3 uS at L of 0.5 and 1 um), and the loop gain at ss was 54.5 dB.
The PMOS cascodes went to L of 1 um at the same W/L, and the cascodes of the VB_CP stack, the
CMFB diode and the dummy followed so that their VSG still matches. The loop gain is now 59.5 dB at
ss and 62.7 dB at tt.

### Noise at 1 MHz above the stretch row

The first cut gave 23.9 nV/rtHz at 1 MHz, tt. A per-device noise run showed the input pair's
flicker noise as the largest share (1.14 uV/rtHz at the output from each device, against 0.78
uV/rtHz of its thermal noise and 0.40 uV/rtHz from each load). Three attempts, each at tt with the first cut's R1 and ITEST target:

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
built.

## Benches

### power gave no value

The deck multiplied by `vdd`, which is a parameter of the netlist and not a vector in the control
section. It now averages `-v(vdd)*i(vdd)` over the last microsecond.

### noise gave no value

`meas` does not read a noise plot in ngspice 45. The deck now runs a one-point noise analysis at
1 MHz and takes `inoise_spectrum` from it.

### headroom gave no value, then a wrong minimum

In an ngspice control section `<` and `>` redirect input and output, so the comparisons in `let`
and `if` were not read as comparisons. The deck now uses `lt` and `ge` and takes the minimum
arithmetically.

### buffer on the extracted core gave no value

The first core deck included the macro's nodesets, which name the core's inner nodes
hierarchically (`xdut.xcore.xtele.pp`). Extraction flattens the core, so those nodes do not exist,
and ngspice stops with `.nodeset syntax error` on a missing node whose value is an expression
(`{vdd-0.4}`). A missing node with a plain number is only warned about. The core deck now
includes its own nodesets, which name the inner nodes by their extracted names only
(`xdut.xcore.xtele_pp`). Writing each nodeset under both names does not avoid the error.
