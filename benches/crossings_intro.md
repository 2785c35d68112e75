WEAKTEL is signed off at tt and at two corners that tie the process to the supply, the
temperature and the passives: ss at 1.62 V and 0 C with resistors and capacitors high, and ff at
1.98 V and 85 C with them low. The ranges of the specification (supply 1.62 to 1.98 V, 0 to 85 C,
VCM_REF 0.9 to 1.1 V) allow other combinations, the crossings below, where a block can stop
working although every corner passes. Each block's shortest bench runs once at each crossing,
outside CI. A block that stops working or misses a row here must be mended, or the case is listed
in `signoff/pending` with its figure.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 | 0 | typical |
| fast_hot_1v62 | ff | 1.62 | 85 | typical |
| slow_rc_low | ss | 1.62 | 0 | low |
| fast_rc_high | ff | 1.98 | 85 | high |

| Bench | Block | Why this bench |
|---|---|---|
| buffer | whole macro as a unity-gain buffer | One 1.2 us transient settles a 100 mV step. |
| cmfb | CMFB | A 50 mV VCM_REF step in a 2 us transient gives the CM loop's settling and overshoot together. cmerr needs 20 mismatch samples and says nothing of stability. |
| loopgain | differential loop | One trim search at 27 C and 1.8 V and one AC run at the crossing give gain, UGBW and phase margin. trimshow stays at 27 C. |
| startup | bias generator and its start-up branch | A 10 us ramp from zero with no nodesets, against about 10 s a run for startup_slow on its 10 ms ramp. |
| cmloop | CM loop | A Tian probe at CTRL gives the loop's phase margin and crossover in one AC run, where the CMFB step shows them only through its overshoot. |
| swing | output range of the whole macro | A level sweep of 1.2 us buffer transients gives the output CM and the settling error together. The sense pairs' half tails lose their VDS first at a low VCM_REF. |
| headroom | telescopic stack and sense pairs | One operating point for each VCM_REF gives the VDS margin of every signal-path device. |

The crossings are corners of `benches/crossings.toml`, which includes `signoff/weaktel.toml` and
so uses its cells, benches and rows unchanged. Every bench but headroom runs at VCM_REF 0.9 and
1.1 V (`--at vcm_ref=0.9`) on the macro extracted as one cell. cmloop instances the four leaf
schematics apart, so that CTRL can be broken, and adds the drawn macro's wiring capacitance of
CTRL and the outputs. headroom runs on the schematics (`--schematic`) for its device probes and
steps VCM_REF through 0.9, 1.0 and 1.1 V itself. No case runs mismatch samples (`--samples 0`),
because the rows with samples hold at their named corners in the sign-off runs.

Each case below gives its command, its `spec/table.md` and the console output of `signoff sim`,
all as signoff wrote them in the case's run folder. The verdicts are signoff's. Note that
`signoff sim` judges every row of a bench at the corner it is given, so the tt row func_tt shows
up at every crossing, and the loopgain rows dc_gain_low_supply and dc_gain_high_supply add runs at
1.62 and 1.98 V. The headroom margins and the CM loop's crossover (cm_ugbw_mhz) have no row and
are read from the console output. A headroom margin is VDS - VDSAT in mV (margin_ctrl_mv_vcm09 is
the CMFB diode cascode at VCM_REF 0.9 V), and one below zero means that the device has left
saturation. signoff sim exits with status 1 on a missed row, so a miss also shows up under
failed cases.
