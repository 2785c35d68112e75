# WEAKTEL crossings

Written by `tools/crossings.tcl` from the run `make crossings` on commit 747a0f9, 2026-12-25 15:45
UTC. Rerun the target to renew this file rather than editing it.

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
1.1 V (`--at vcm_ref=0.9`), with the bias and cascode-bias cells from their schematics and the
core from its extracted netlist. cmloop instances the core's two leaf schematics apart, so that
CTRL can be broken, and adds the drawn core's wiring capacitance. headroom runs on the schematics
(`--schematic`) for its device probes and steps VCM_REF through 0.9, 1.0 and 1.1 V itself. No case runs mismatch samples
(`--samples 0`), because the rows with samples hold at their named corners in the sign-off runs.

Each case below gives its command, its `spec/table.md` and the console output of `signoff sim`,
all as signoff wrote them in the case's run folder. The verdicts are signoff's. Note that
`signoff sim` judges every row of a bench at the corner it is given, so the tt row func_tt shows
up at every crossing, and the loopgain rows dc_gain_low_supply and dc_gain_high_supply add runs at
1.62 and 1.98 V. The headroom margins and the CM loop's crossover (cm_ugbw_mhz) have no row and
are read from the console output. A headroom margin is VDS - VDSAT in mV (margin_ctrl_mv_vcm09 is
the CMFB diode cascode at VCM_REF 0.9 V), and one below zero means that the device has left
saturation. signoff sim exits with status 1 on a missed row, so a miss also shows up under
failed cases.

## Failed cases

- `swing@slow_cold@0.9`: signoff sim exited with status 1
- `swing@slow_cold@1.1`: signoff sim exited with status 1
- `swing@fast_hot_1v62@1.1`: signoff sim exited with status 1
- `swing@slow_rc_low@0.9`: signoff sim exited with status 1
- `swing@slow_rc_low@1.1`: signoff sim exited with status 1
- `swing@fast_rc_high@0.9`: signoff sim exited with status 1

## slow_cold

### buffer at VCM_REF 0.9 V

    signoff sim benches/crossings.toml buffer --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/buffer@slow_cold@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.06898 | % | slow_cold vcm_ref=0.9 | 0.06898 | 0.06898 | met on the schematic |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.06898 | % | slow_cold vcm_ref=0.9 | 0.06898 | 0.06898 | met on the schematic |

```
buffer slow_cold vcm_ref=0.9: vd_before=2.7636e-14, vd_after=-0.099931, err_pct=0.06898
row func_tt, met on the schematic: 0.06898 % (at most 0.5) at slow_cold vcm_ref=0.9
row func, met on the schematic: 0.06898 % (at most 0.5) at slow_cold vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/buffer@slow_cold@0.9/spec
```

### buffer at VCM_REF 1.1 V

    signoff sim benches/crossings.toml buffer --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/buffer@slow_cold@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.08763 | % | slow_cold vcm_ref=1.1 | 0.08763 | 0.08763 | met on the schematic |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.08763 | % | slow_cold vcm_ref=1.1 | 0.08763 | 0.08763 | met on the schematic |

```
buffer slow_cold vcm_ref=1.1: vd_before=-3.8357e-13, vd_after=-0.099912, err_pct=0.08763
row func_tt, met on the schematic: 0.08763 % (at most 0.5) at slow_cold vcm_ref=1.1
row func, met on the schematic: 0.08763 % (at most 0.5) at slow_cold vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/buffer@slow_cold@1.1/spec
```

### cmfb at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmfb --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmfb@slow_cold@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 83.823 | ns | slow_cold vcm_ref=0.9 | 83.823 | 83.823 | met on the schematic |
| Output CM overshoot after a 50 mV VCM_REF step, extracted core | at most 9 | 1.8576 | % | slow_cold vcm_ref=0.9 | 1.8576 | 1.8576 | met on the schematic |

```
cmfb slow_cold vcm_ref=0.9: settle_ns=83.823, overshoot_pct=1.8576
row cmfb_settle, met on the schematic: 83.8233 ns (at most 300) at slow_cold vcm_ref=0.9
row cm_overshoot, met on the schematic: 1.85764 % (at most 9) at slow_cold vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmfb@slow_cold@0.9/spec
```

### cmfb at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmfb --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmfb@slow_cold@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 78.02 | ns | slow_cold vcm_ref=1.1 | 78.02 | 78.02 | met on the schematic |
| Output CM overshoot after a 50 mV VCM_REF step, extracted core | at most 9 | 1.5449 | % | slow_cold vcm_ref=1.1 | 1.5449 | 1.5449 | met on the schematic |

```
cmfb slow_cold vcm_ref=1.1: settle_ns=78.02, overshoot_pct=1.5449
row cmfb_settle, met on the schematic: 78.0197 ns (at most 300) at slow_cold vcm_ref=1.1
row cm_overshoot, met on the schematic: 1.54489 % (at most 9) at slow_cold vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmfb@slow_cold@1.1/spec
```

### loopgain at VCM_REF 0.9 V

    signoff sim benches/crossings.toml loopgain --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/loopgain@slow_cold@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 63.414 | dB | slow_cold vcm_ref=0.9 | 63.414 | 63.414 | met on the schematic |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 72.386 | MHz | slow_cold vcm_ref=0.9 | 72.386 | 72.386 | met on the schematic |
| Loop-gain phase margin after trim; extracted core | at least 60 | 78.587 | deg | slow_cold vcm_ref=0.9 | 78.587 | 78.587 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 63.414 | dB | slow_cold vcm_ref=0.9 vdd=1.62 | 63.414 | 63.414 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 65.488 | dB | slow_cold vcm_ref=0.9 vdd=1.98 | 65.488 | 65.488 | met on the schematic |

```
loopgain slow_cold vcm_ref=0.9: dc_gain_db=63.414, ugbw_mhz=72.386, pm_deg=78.587, code=7, in_range=1, itest_ua=20.155, f135_mhz=304.91, f150_mhz=426.48
loopgain slow_cold vcm_ref=0.9 vdd=1.62: dc_gain_db=63.414, ugbw_mhz=72.386, pm_deg=78.587, code=7, in_range=1, itest_ua=20.155, f135_mhz=304.91, f150_mhz=426.48
loopgain slow_cold vcm_ref=0.9 vdd=1.98: dc_gain_db=65.488, ugbw_mhz=73.233, pm_deg=78.56, code=7, in_range=1, itest_ua=20.155, f135_mhz=308.3, f150_mhz=431.24
row dc_gain, met on the schematic: 63.4143 dB (at least 55) at slow_cold vcm_ref=0.9
row ugbw, met on the schematic: 72.386 MHz (at least 60) at slow_cold vcm_ref=0.9
row pm, met on the schematic: 78.587 deg (at least 60) at slow_cold vcm_ref=0.9
row dc_gain_low_supply, met on the schematic: 63.4143 dB (at least 55) at slow_cold vcm_ref=0.9 vdd=1.62
row dc_gain_high_supply, met on the schematic: 65.4881 dB (at least 55) at slow_cold vcm_ref=0.9 vdd=1.98
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/loopgain@slow_cold@0.9/spec
```

### loopgain at VCM_REF 1.1 V

    signoff sim benches/crossings.toml loopgain --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/loopgain@slow_cold@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 61.43 | dB | slow_cold vcm_ref=1.1 | 61.43 | 61.43 | met on the schematic |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 74.034 | MHz | slow_cold vcm_ref=1.1 | 74.034 | 74.034 | met on the schematic |
| Loop-gain phase margin after trim; extracted core | at least 60 | 78.645 | deg | slow_cold vcm_ref=1.1 | 78.645 | 78.645 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 61.43 | dB | slow_cold vcm_ref=1.1 vdd=1.62 | 61.43 | 61.43 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 64.984 | dB | slow_cold vcm_ref=1.1 vdd=1.98 | 64.984 | 64.984 | met on the schematic |

```
loopgain slow_cold vcm_ref=1.1: dc_gain_db=61.43, ugbw_mhz=74.034, pm_deg=78.645, code=7, in_range=1, itest_ua=20.155, f135_mhz=312.94, f150_mhz=437.2
loopgain slow_cold vcm_ref=1.1 vdd=1.62: dc_gain_db=61.43, ugbw_mhz=74.034, pm_deg=78.645, code=7, in_range=1, itest_ua=20.155, f135_mhz=312.94, f150_mhz=437.2
loopgain slow_cold vcm_ref=1.1 vdd=1.98: dc_gain_db=64.984, ugbw_mhz=75.411, pm_deg=78.621, code=7, in_range=1, itest_ua=20.155, f135_mhz=319.01, f150_mhz=446.07
row dc_gain, met on the schematic: 61.43 dB (at least 55) at slow_cold vcm_ref=1.1
row ugbw, met on the schematic: 74.0338 MHz (at least 60) at slow_cold vcm_ref=1.1
row pm, met on the schematic: 78.6447 deg (at least 60) at slow_cold vcm_ref=1.1
row dc_gain_low_supply, met on the schematic: 61.43 dB (at least 55) at slow_cold vcm_ref=1.1 vdd=1.62
row dc_gain_high_supply, met on the schematic: 64.9837 dB (at least 55) at slow_cold vcm_ref=1.1 vdd=1.98
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/loopgain@slow_cold@1.1/spec
```

### startup at VCM_REF 0.9 V

    signoff sim benches/crossings.toml startup --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/startup@slow_cold@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0.80651 | us | slow_cold vcm_ref=0.9 | 0.80651 | 0.80651 | met on the schematic |

```
startup slow_cold vcm_ref=0.9: supply_mismatch_pct=1.0114e-05, startup_us=0.80651
row startup, met on the schematic: 0.806513 us (at most 20) at slow_cold vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/startup@slow_cold@0.9/spec
```

### startup at VCM_REF 1.1 V

    signoff sim benches/crossings.toml startup --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/startup@slow_cold@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0.81678 | us | slow_cold vcm_ref=1.1 | 0.81678 | 0.81678 | met on the schematic |

```
startup slow_cold vcm_ref=1.1: supply_mismatch_pct=-1.9779e-05, startup_us=0.81678
row startup, met on the schematic: 0.816785 us (at most 20) at slow_cold vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/startup@slow_cold@1.1/spec
```

### cmloop at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmloop --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmloop@slow_cold@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 80.214 | deg | slow_cold vcm_ref=0.9 | 80.214 | 80.214 | met on the schematic |

```
cmloop slow_cold vcm_ref=0.9: out_cm_v=0.90321, cm_dc_gain_db=22.356, cm_ugbw_mhz=8.5459, cm_pm_deg=80.214
row cm_pm, met on the schematic: 80.2141 deg (at least 60) at slow_cold vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmloop@slow_cold@0.9/spec
```

### cmloop at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmloop --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmloop@slow_cold@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 76.395 | deg | slow_cold vcm_ref=1.1 | 76.395 | 76.395 | met on the schematic |

```
cmloop slow_cold vcm_ref=1.1: out_cm_v=1.1015, cm_dc_gain_db=28.739, cm_ugbw_mhz=9.5809, cm_pm_deg=76.395
row cm_pm, met on the schematic: 76.3955 deg (at least 60) at slow_cold vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmloop@slow_cold@1.1/spec
```

### swing at VCM_REF 0.9 V

    signoff sim benches/crossings.toml swing --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/swing@slow_cold@0.9

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 445.58 | mV | slow_cold vcm_ref=0.9 | 445.58 | 445.58 | missed on the schematic |

```
swing slow_cold vcm_ref=0.9: vd_before=-0.74926..0.84849, vd_after=-0.84848..0.74926, vcm_before=0.78981..0.90161, vcm_after=0.78977..0.90161, err_zero_pct=0.06892, cm_zero_v=0.90158, swing_positive_mv=445.64, swing_positive_cm_mv=445.64, swing_positive_error_mv=655.72, swing_negative_mv=445.58, swing_negative_cm_mv=445.58, swing_negative_error_mv=655.5, swing_mv=445.58
row swing, missed on the schematic: 445.582 mV (at least 450) at slow_cold vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/swing@slow_cold@0.9/spec
```

### swing at VCM_REF 1.1 V

    signoff sim benches/crossings.toml swing --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/swing@slow_cold@1.1

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 371.28 | mV | slow_cold vcm_ref=1.1 | 371.28 | 371.28 | missed on the schematic |

```
swing slow_cold vcm_ref=1.1: vd_before=-0.74707..0.84624, vd_after=-0.84609..0.74713, vcm_before=1.0292..1.0998, vcm_after=1.0297..1.0998, err_zero_pct=0.08698, cm_zero_v=1.0998, swing_positive_mv=371.51, swing_positive_cm_mv=595.21, swing_positive_error_mv=371.51, swing_negative_mv=371.28, swing_negative_cm_mv=595.62, swing_negative_error_mv=371.28, swing_mv=371.28
row swing, missed on the schematic: 371.284 mV (at least 450) at slow_cold vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/swing@slow_cold@1.1/spec
```

### headroom over its own VCM_REF sweep

    signoff sim benches/crossings.toml headroom --corner slow_cold --schematic --samples 0 -j 1 --out build/crossings/headroom@slow_cold@own

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

```
headroom slow_cold: margin_tail_mv_vcm09=101.97, margin_x_mv_vcm09=128.53, margin_out_low_mv_vcm09=419.01, margin_out_high_mv_vcm09=447.25, margin_p_mv_vcm09=83.692, margin_ctrl_mv_vcm09=410.27, margin_sense_out_mv_vcm09=640.27, margin_sense_source_mv_vcm09=117.9, margin_tail_mv_vcm10=184.26, margin_x_mv_vcm10=122.72, margin_out_low_mv_vcm10=440.41, margin_out_high_mv_vcm10=349.12, margin_p_mv_vcm10=80.845, margin_ctrl_mv_vcm10=411.77, margin_sense_out_mv_vcm10=557.5, margin_sense_source_mv_vcm10=199.77, margin_tail_mv_vcm11=267.31, margin_x_mv_vcm11=109.09, margin_out_low_mv_vcm11=469.4, margin_out_high_mv_vcm11=250.61, margin_p_mv_vcm11=78.288, margin_ctrl_mv_vcm11=412.82, margin_sense_out_mv_vcm11=474.06, margin_sense_source_mv_vcm11=282.37, margin_min_mv=78.288
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias, weaktel_core; runs in build/crossings/headroom@slow_cold@own/spec
```

## fast_hot_1v62

### buffer at VCM_REF 0.9 V

    signoff sim benches/crossings.toml buffer --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/buffer@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.06818 | % | fast_hot_1v62 vcm_ref=0.9 | 0.06818 | 0.06818 | met on the schematic |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.06818 | % | fast_hot_1v62 vcm_ref=0.9 | 0.06818 | 0.06818 | met on the schematic |

```
buffer fast_hot_1v62 vcm_ref=0.9: vd_before=-6.7804e-14, vd_after=-0.099932, err_pct=0.06818
row func_tt, met on the schematic: 0.06818 % (at most 0.5) at fast_hot_1v62 vcm_ref=0.9
row func, met on the schematic: 0.06818 % (at most 0.5) at fast_hot_1v62 vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/buffer@fast_hot_1v62@0.9/spec
```

### buffer at VCM_REF 1.1 V

    signoff sim benches/crossings.toml buffer --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/buffer@fast_hot_1v62@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.12174 | % | fast_hot_1v62 vcm_ref=1.1 | 0.12174 | 0.12174 | met on the schematic |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.12174 | % | fast_hot_1v62 vcm_ref=1.1 | 0.12174 | 0.12174 | met on the schematic |

```
buffer fast_hot_1v62 vcm_ref=1.1: vd_before=2.0748e-13, vd_after=-0.099878, err_pct=0.12174
row func_tt, met on the schematic: 0.12174 % (at most 0.5) at fast_hot_1v62 vcm_ref=1.1
row func, met on the schematic: 0.12174 % (at most 0.5) at fast_hot_1v62 vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/buffer@fast_hot_1v62@1.1/spec
```

### cmfb at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmfb --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmfb@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 93.06 | ns | fast_hot_1v62 vcm_ref=0.9 | 93.06 | 93.06 | met on the schematic |
| Output CM overshoot after a 50 mV VCM_REF step, extracted core | at most 9 | 3.193 | % | fast_hot_1v62 vcm_ref=0.9 | 3.193 | 3.193 | met on the schematic |

```
cmfb fast_hot_1v62 vcm_ref=0.9: settle_ns=93.06, overshoot_pct=3.193
row cmfb_settle, met on the schematic: 93.0598 ns (at most 300) at fast_hot_1v62 vcm_ref=0.9
row cm_overshoot, met on the schematic: 3.19299 % (at most 9) at fast_hot_1v62 vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmfb@fast_hot_1v62@0.9/spec
```

### cmfb at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmfb --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmfb@fast_hot_1v62@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 90.355 | ns | fast_hot_1v62 vcm_ref=1.1 | 90.355 | 90.355 | met on the schematic |
| Output CM overshoot after a 50 mV VCM_REF step, extracted core | at most 9 | 2.9341 | % | fast_hot_1v62 vcm_ref=1.1 | 2.9341 | 2.9341 | met on the schematic |

```
cmfb fast_hot_1v62 vcm_ref=1.1: settle_ns=90.355, overshoot_pct=2.9341
row cmfb_settle, met on the schematic: 90.355 ns (at most 300) at fast_hot_1v62 vcm_ref=1.1
row cm_overshoot, met on the schematic: 2.93414 % (at most 9) at fast_hot_1v62 vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmfb@fast_hot_1v62@1.1/spec
```

### loopgain at VCM_REF 0.9 V

    signoff sim benches/crossings.toml loopgain --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/loopgain@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 63.367 | dB | fast_hot_1v62 vcm_ref=0.9 | 63.367 | 63.367 | met on the schematic |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 73.59 | MHz | fast_hot_1v62 vcm_ref=0.9 | 73.59 | 73.59 | met on the schematic |
| Loop-gain phase margin after trim; extracted core | at least 60 | 79.473 | deg | fast_hot_1v62 vcm_ref=0.9 | 79.473 | 79.473 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 63.367 | dB | fast_hot_1v62 vcm_ref=0.9 vdd=1.62 | 63.367 | 63.367 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 65.278 | dB | fast_hot_1v62 vcm_ref=0.9 vdd=1.98 | 65.278 | 65.278 | met on the schematic |

```
loopgain fast_hot_1v62 vcm_ref=0.9: dc_gain_db=63.367, ugbw_mhz=73.59, pm_deg=79.473, code=8, in_range=1, itest_ua=19.964, f135_mhz=334.6, f150_mhz=466.52
loopgain fast_hot_1v62 vcm_ref=0.9 vdd=1.62: dc_gain_db=63.367, ugbw_mhz=73.59, pm_deg=79.473, code=8, in_range=1, itest_ua=19.964, f135_mhz=334.6, f150_mhz=466.52
loopgain fast_hot_1v62 vcm_ref=0.9 vdd=1.98: dc_gain_db=65.278, ugbw_mhz=74.407, pm_deg=79.44, code=8, in_range=1, itest_ua=19.964, f135_mhz=337.94, f150_mhz=471.26
row dc_gain, met on the schematic: 63.3668 dB (at least 55) at fast_hot_1v62 vcm_ref=0.9
row ugbw, met on the schematic: 73.5895 MHz (at least 60) at fast_hot_1v62 vcm_ref=0.9
row pm, met on the schematic: 79.4728 deg (at least 60) at fast_hot_1v62 vcm_ref=0.9
row dc_gain_low_supply, met on the schematic: 63.3668 dB (at least 55) at fast_hot_1v62 vcm_ref=0.9 vdd=1.62
row dc_gain_high_supply, met on the schematic: 65.2785 dB (at least 55) at fast_hot_1v62 vcm_ref=0.9 vdd=1.98
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/loopgain@fast_hot_1v62@0.9/spec
```

### loopgain at VCM_REF 1.1 V

    signoff sim benches/crossings.toml loopgain --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/loopgain@fast_hot_1v62@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 58.594 | dB | fast_hot_1v62 vcm_ref=1.1 | 58.594 | 58.594 | met on the schematic |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 73.747 | MHz | fast_hot_1v62 vcm_ref=1.1 | 73.747 | 73.747 | met on the schematic |
| Loop-gain phase margin after trim; extracted core | at least 60 | 79.509 | deg | fast_hot_1v62 vcm_ref=1.1 | 79.509 | 79.509 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 58.594 | dB | fast_hot_1v62 vcm_ref=1.1 vdd=1.62 | 58.594 | 58.594 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 65.026 | dB | fast_hot_1v62 vcm_ref=1.1 vdd=1.98 | 65.026 | 65.026 | met on the schematic |

```
loopgain fast_hot_1v62 vcm_ref=1.1: dc_gain_db=58.594, ugbw_mhz=73.747, pm_deg=79.509, code=8, in_range=1, itest_ua=19.964, f135_mhz=333.57, f150_mhz=464.45
loopgain fast_hot_1v62 vcm_ref=1.1 vdd=1.62: dc_gain_db=58.594, ugbw_mhz=73.747, pm_deg=79.509, code=8, in_range=1, itest_ua=19.964, f135_mhz=333.57, f150_mhz=464.45
loopgain fast_hot_1v62 vcm_ref=1.1 vdd=1.98: dc_gain_db=65.026, ugbw_mhz=76.47, pm_deg=79.472, code=8, in_range=1, itest_ua=19.964, f135_mhz=348.15, f150_mhz=485.16
row dc_gain, met on the schematic: 58.5941 dB (at least 55) at fast_hot_1v62 vcm_ref=1.1
row ugbw, met on the schematic: 73.7467 MHz (at least 60) at fast_hot_1v62 vcm_ref=1.1
row pm, met on the schematic: 79.5087 deg (at least 60) at fast_hot_1v62 vcm_ref=1.1
row dc_gain_low_supply, met on the schematic: 58.5941 dB (at least 55) at fast_hot_1v62 vcm_ref=1.1 vdd=1.62
row dc_gain_high_supply, met on the schematic: 65.0261 dB (at least 55) at fast_hot_1v62 vcm_ref=1.1 vdd=1.98
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/loopgain@fast_hot_1v62@1.1/spec
```

### startup at VCM_REF 0.9 V

    signoff sim benches/crossings.toml startup --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/startup@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0.0004018 | us | fast_hot_1v62 vcm_ref=0.9 | 0.0004018 | 0.0004018 | met on the schematic |

```
startup fast_hot_1v62 vcm_ref=0.9: supply_mismatch_pct=1.2119e-06, startup_us=0.0004018
row startup, met on the schematic: 0.000401804 us (at most 20) at fast_hot_1v62 vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/startup@fast_hot_1v62@0.9/spec
```

### startup at VCM_REF 1.1 V

    signoff sim benches/crossings.toml startup --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/startup@fast_hot_1v62@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0 | us | fast_hot_1v62 vcm_ref=1.1 | 0 | 0 | met on the schematic |

```
startup fast_hot_1v62 vcm_ref=1.1: supply_mismatch_pct=9.2884e-07, startup_us=0
row startup, met on the schematic: 0 us (at most 20) at fast_hot_1v62 vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/startup@fast_hot_1v62@1.1/spec
```

### cmloop at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmloop --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmloop@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 76.213 | deg | fast_hot_1v62 vcm_ref=0.9 | 76.213 | 76.213 | met on the schematic |

```
cmloop fast_hot_1v62 vcm_ref=0.9: out_cm_v=0.90261, cm_dc_gain_db=23.498, cm_ugbw_mhz=8.2639, cm_pm_deg=76.213
row cm_pm, met on the schematic: 76.2132 deg (at least 60) at fast_hot_1v62 vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmloop@fast_hot_1v62@0.9/spec
```

### cmloop at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmloop --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmloop@fast_hot_1v62@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 73.601 | deg | fast_hot_1v62 vcm_ref=1.1 | 73.601 | 73.601 | met on the schematic |

```
cmloop fast_hot_1v62 vcm_ref=1.1: out_cm_v=1.1011, cm_dc_gain_db=28.138, cm_ugbw_mhz=8.8479, cm_pm_deg=73.601
row cm_pm, met on the schematic: 73.601 deg (at least 60) at fast_hot_1v62 vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmloop@fast_hot_1v62@1.1/spec
```

### swing at VCM_REF 0.9 V

    signoff sim benches/crossings.toml swing --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/swing@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 460.02 | mV | fast_hot_1v62 vcm_ref=0.9 | 460.02 | 460.02 | met on the schematic |

```
swing fast_hot_1v62 vcm_ref=0.9: vd_before=-0.74802..0.84631, vd_after=-0.84634..0.74801, vcm_before=0.8278..0.90417, vcm_after=0.82808..0.90417, err_zero_pct=0.0679, cm_zero_v=0.90414, swing_positive_mv=460.02, swing_positive_cm_mv=540.75, swing_positive_error_mv=460.02, swing_negative_mv=460.02, swing_negative_cm_mv=540.75, swing_negative_error_mv=460.02, swing_mv=460.02
row swing, met on the schematic: 460.022 mV (at least 450) at fast_hot_1v62 vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/swing@fast_hot_1v62@0.9/spec
```

### swing at VCM_REF 1.1 V

    signoff sim benches/crossings.toml swing --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/swing@fast_hot_1v62@1.1

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 244.58 | mV | fast_hot_1v62 vcm_ref=1.1 | 244.58 | 244.58 | missed on the schematic |

```
swing fast_hot_1v62 vcm_ref=1.1: vd_before=-0.74316..0.83991, vd_after=-0.83987..0.74318, vcm_before=1.0371..1.1027, vcm_after=1.0371..1.1027, err_zero_pct=0.11846, cm_zero_v=1.1027, swing_positive_mv=244.59, swing_positive_cm_mv=520, swing_positive_error_mv=244.59, swing_negative_mv=244.58, swing_negative_cm_mv=521.37, swing_negative_error_mv=244.58, swing_mv=244.58
row swing, missed on the schematic: 244.584 mV (at least 450) at fast_hot_1v62 vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/swing@fast_hot_1v62@1.1/spec
```

### headroom over its own VCM_REF sweep

    signoff sim benches/crossings.toml headroom --corner fast_hot_1v62 --schematic --samples 0 -j 1 --out build/crossings/headroom@fast_hot_1v62@own

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

```
headroom fast_hot_1v62: margin_tail_mv_vcm09=133.6, margin_x_mv_vcm09=152.97, margin_out_low_mv_vcm09=278.1, margin_out_high_mv_vcm09=350.32, margin_p_mv_vcm09=103.08, margin_ctrl_mv_vcm09=16.252, margin_sense_out_mv_vcm09=853.17, margin_sense_source_mv_vcm09=148.43, margin_tail_mv_vcm10=216.02, margin_x_mv_vcm10=128.91, margin_out_low_mv_vcm10=317.89, margin_out_high_mv_vcm10=251.79, margin_p_mv_vcm10=100.1, margin_ctrl_mv_vcm10=17.527, margin_sense_out_mv_vcm10=769.63, margin_sense_source_mv_vcm10=230.71, margin_tail_mv_vcm11=298.59, margin_x_mv_vcm11=93.286, margin_out_low_mv_vcm11=369.23, margin_out_high_mv_vcm11=153.38, margin_p_mv_vcm11=96.95, margin_ctrl_mv_vcm11=18.511, margin_sense_out_mv_vcm11=685.79, margin_sense_source_mv_vcm11=313.51, margin_min_mv=16.252
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias, weaktel_core; runs in build/crossings/headroom@fast_hot_1v62@own/spec
```

## slow_rc_low

### buffer at VCM_REF 0.9 V

    signoff sim benches/crossings.toml buffer --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/buffer@slow_rc_low@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.07099 | % | slow_rc_low vcm_ref=0.9 | 0.07099 | 0.07099 | met on the schematic |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.07099 | % | slow_rc_low vcm_ref=0.9 | 0.07099 | 0.07099 | met on the schematic |

```
buffer slow_rc_low vcm_ref=0.9: vd_before=-4.888e-13, vd_after=-0.099929, err_pct=0.07099
row func_tt, met on the schematic: 0.07099 % (at most 0.5) at slow_rc_low vcm_ref=0.9
row func, met on the schematic: 0.07099 % (at most 0.5) at slow_rc_low vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/buffer@slow_rc_low@0.9/spec
```

### buffer at VCM_REF 1.1 V

    signoff sim benches/crossings.toml buffer --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/buffer@slow_rc_low@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.09234 | % | slow_rc_low vcm_ref=1.1 | 0.09234 | 0.09234 | met on the schematic |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.09234 | % | slow_rc_low vcm_ref=1.1 | 0.09234 | 0.09234 | met on the schematic |

```
buffer slow_rc_low vcm_ref=1.1: vd_before=-4.0578e-13, vd_after=-0.099908, err_pct=0.09234
row func_tt, met on the schematic: 0.09234 % (at most 0.5) at slow_rc_low vcm_ref=1.1
row func, met on the schematic: 0.09234 % (at most 0.5) at slow_rc_low vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/buffer@slow_rc_low@1.1/spec
```

### cmfb at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmfb --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmfb@slow_rc_low@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 74.844 | ns | slow_rc_low vcm_ref=0.9 | 74.844 | 74.844 | met on the schematic |
| Output CM overshoot after a 50 mV VCM_REF step, extracted core | at most 9 | 3.2664 | % | slow_rc_low vcm_ref=0.9 | 3.2664 | 3.2664 | met on the schematic |

```
cmfb slow_rc_low vcm_ref=0.9: settle_ns=74.844, overshoot_pct=3.2664
row cmfb_settle, met on the schematic: 74.8445 ns (at most 300) at slow_rc_low vcm_ref=0.9
row cm_overshoot, met on the schematic: 3.26637 % (at most 9) at slow_rc_low vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmfb@slow_rc_low@0.9/spec
```

### cmfb at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmfb --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmfb@slow_rc_low@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 70.254 | ns | slow_rc_low vcm_ref=1.1 | 70.254 | 70.254 | met on the schematic |
| Output CM overshoot after a 50 mV VCM_REF step, extracted core | at most 9 | 2.8909 | % | slow_rc_low vcm_ref=1.1 | 2.8909 | 2.8909 | met on the schematic |

```
cmfb slow_rc_low vcm_ref=1.1: settle_ns=70.254, overshoot_pct=2.8909
row cmfb_settle, met on the schematic: 70.2538 ns (at most 300) at slow_rc_low vcm_ref=1.1
row cm_overshoot, met on the schematic: 2.89092 % (at most 9) at slow_rc_low vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmfb@slow_rc_low@1.1/spec
```

### loopgain at VCM_REF 0.9 V

    signoff sim benches/crossings.toml loopgain --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/loopgain@slow_rc_low@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 64.153 | dB | slow_rc_low vcm_ref=0.9 | 64.153 | 64.153 | met on the schematic |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 72.565 | MHz | slow_rc_low vcm_ref=0.9 | 72.565 | 72.565 | met on the schematic |
| Loop-gain phase margin after trim; extracted core | at least 60 | 78.552 | deg | slow_rc_low vcm_ref=0.9 | 78.552 | 78.552 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 64.153 | dB | slow_rc_low vcm_ref=0.9 vdd=1.62 | 64.153 | 64.153 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 66.107 | dB | slow_rc_low vcm_ref=0.9 vdd=1.98 | 66.107 | 66.107 | met on the schematic |

```
loopgain slow_rc_low vcm_ref=0.9: dc_gain_db=64.153, ugbw_mhz=72.565, pm_deg=78.552, code=2, in_range=1, itest_ua=20.054, f135_mhz=304.3, f150_mhz=425.55
loopgain slow_rc_low vcm_ref=0.9 vdd=1.62: dc_gain_db=64.153, ugbw_mhz=72.565, pm_deg=78.552, code=2, in_range=1, itest_ua=20.054, f135_mhz=304.3, f150_mhz=425.55
loopgain slow_rc_low vcm_ref=0.9 vdd=1.98: dc_gain_db=66.107, ugbw_mhz=73.411, pm_deg=78.524, code=2, in_range=1, itest_ua=20.054, f135_mhz=307.59, f150_mhz=430.18
row dc_gain, met on the schematic: 64.1529 dB (at least 55) at slow_rc_low vcm_ref=0.9
row ugbw, met on the schematic: 72.5648 MHz (at least 60) at slow_rc_low vcm_ref=0.9
row pm, met on the schematic: 78.5519 deg (at least 60) at slow_rc_low vcm_ref=0.9
row dc_gain_low_supply, met on the schematic: 64.1529 dB (at least 55) at slow_rc_low vcm_ref=0.9 vdd=1.62
row dc_gain_high_supply, met on the schematic: 66.1073 dB (at least 55) at slow_rc_low vcm_ref=0.9 vdd=1.98
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/loopgain@slow_rc_low@0.9/spec
```

### loopgain at VCM_REF 1.1 V

    signoff sim benches/crossings.toml loopgain --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/loopgain@slow_rc_low@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 62.094 | dB | slow_rc_low vcm_ref=1.1 | 62.094 | 62.094 | met on the schematic |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 74.183 | MHz | slow_rc_low vcm_ref=1.1 | 74.183 | 74.183 | met on the schematic |
| Loop-gain phase margin after trim; extracted core | at least 60 | 78.61 | deg | slow_rc_low vcm_ref=1.1 | 78.61 | 78.61 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 62.094 | dB | slow_rc_low vcm_ref=1.1 vdd=1.62 | 62.094 | 62.094 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 65.638 | dB | slow_rc_low vcm_ref=1.1 vdd=1.98 | 65.638 | 65.638 | met on the schematic |

```
loopgain slow_rc_low vcm_ref=1.1: dc_gain_db=62.094, ugbw_mhz=74.183, pm_deg=78.61, code=2, in_range=1, itest_ua=20.054, f135_mhz=312.1, f150_mhz=435.94
loopgain slow_rc_low vcm_ref=1.1 vdd=1.62: dc_gain_db=62.094, ugbw_mhz=74.183, pm_deg=78.61, code=2, in_range=1, itest_ua=20.054, f135_mhz=312.1, f150_mhz=435.94
loopgain slow_rc_low vcm_ref=1.1 vdd=1.98: dc_gain_db=65.638, ugbw_mhz=75.585, pm_deg=78.587, code=2, in_range=1, itest_ua=20.054, f135_mhz=318.32, f150_mhz=444.94
row dc_gain, met on the schematic: 62.0936 dB (at least 55) at slow_rc_low vcm_ref=1.1
row ugbw, met on the schematic: 74.1835 MHz (at least 60) at slow_rc_low vcm_ref=1.1
row pm, met on the schematic: 78.6096 deg (at least 60) at slow_rc_low vcm_ref=1.1
row dc_gain_low_supply, met on the schematic: 62.0936 dB (at least 55) at slow_rc_low vcm_ref=1.1 vdd=1.62
row dc_gain_high_supply, met on the schematic: 65.6381 dB (at least 55) at slow_rc_low vcm_ref=1.1 vdd=1.98
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/loopgain@slow_rc_low@1.1/spec
```

### startup at VCM_REF 0.9 V

    signoff sim benches/crossings.toml startup --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/startup@slow_rc_low@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0.80122 | us | slow_rc_low vcm_ref=0.9 | 0.80122 | 0.80122 | met on the schematic |

```
startup slow_rc_low vcm_ref=0.9: supply_mismatch_pct=6.4077e-06, startup_us=0.80122
row startup, met on the schematic: 0.801223 us (at most 20) at slow_rc_low vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/startup@slow_rc_low@0.9/spec
```

### startup at VCM_REF 1.1 V

    signoff sim benches/crossings.toml startup --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/startup@slow_rc_low@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0.81392 | us | slow_rc_low vcm_ref=1.1 | 0.81392 | 0.81392 | met on the schematic |

```
startup slow_rc_low vcm_ref=1.1: supply_mismatch_pct=-2.1188e-05, startup_us=0.81392
row startup, met on the schematic: 0.813923 us (at most 20) at slow_rc_low vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/startup@slow_rc_low@1.1/spec
```

### cmloop at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmloop --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmloop@slow_rc_low@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 77.999 | deg | slow_rc_low vcm_ref=0.9 | 77.999 | 77.999 | met on the schematic |

```
cmloop slow_rc_low vcm_ref=0.9: out_cm_v=0.90332, cm_dc_gain_db=20.91, cm_ugbw_mhz=9.6407, cm_pm_deg=77.999
row cm_pm, met on the schematic: 77.9985 deg (at least 60) at slow_rc_low vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmloop@slow_rc_low@0.9/spec
```

### cmloop at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmloop --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmloop@slow_rc_low@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 72.683 | deg | slow_rc_low vcm_ref=1.1 | 72.683 | 72.683 | met on the schematic |

```
cmloop slow_rc_low vcm_ref=1.1: out_cm_v=1.1014, cm_dc_gain_db=28.57, cm_ugbw_mhz=11.028, cm_pm_deg=72.683
row cm_pm, met on the schematic: 72.6833 deg (at least 60) at slow_rc_low vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmloop@slow_rc_low@1.1/spec
```

### swing at VCM_REF 0.9 V

    signoff sim benches/crossings.toml swing --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/swing@slow_rc_low@0.9

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 425.23 | mV | slow_rc_low vcm_ref=0.9 | 425.23 | 425.23 | missed on the schematic |

```
swing slow_rc_low vcm_ref=0.9: vd_before=-0.74925..0.84853, vd_after=-0.84852..0.74925, vcm_before=0.79233..0.90181, vcm_after=0.7923..0.90181, err_zero_pct=0.07092, cm_zero_v=0.90176, swing_positive_mv=425.24, swing_positive_cm_mv=425.24, swing_positive_error_mv=656.65, swing_negative_mv=425.23, swing_negative_cm_mv=425.23, swing_negative_error_mv=655.86, swing_mv=425.23
row swing, missed on the schematic: 425.226 mV (at least 450) at slow_rc_low vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/swing@slow_rc_low@0.9/spec
```

### swing at VCM_REF 1.1 V

    signoff sim benches/crossings.toml swing --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/swing@slow_rc_low@1.1

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 359.4 | mV | slow_rc_low vcm_ref=1.1 | 359.4 | 359.4 | missed on the schematic |

```
swing slow_rc_low vcm_ref=1.1: vd_before=-0.74682..0.84598, vd_after=-0.84591..0.74684, vcm_before=1.0261..1.0997, vcm_after=1.0263..1.0997, err_zero_pct=0.09156, cm_zero_v=1.0997, swing_positive_mv=359.58, swing_positive_cm_mv=584.81, swing_positive_error_mv=359.58, swing_negative_mv=359.4, swing_negative_cm_mv=585.12, swing_negative_error_mv=359.4, swing_mv=359.4
row swing, missed on the schematic: 359.4 mV (at least 450) at slow_rc_low vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/swing@slow_rc_low@1.1/spec
```

### headroom over its own VCM_REF sweep

    signoff sim benches/crossings.toml headroom --corner slow_rc_low --schematic --samples 0 -j 1 --out build/crossings/headroom@slow_rc_low@own

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

```
headroom slow_rc_low: margin_tail_mv_vcm09=86.888, margin_x_mv_vcm09=127.1, margin_out_low_mv_vcm09=420.09, margin_out_high_mv_vcm09=440.94, margin_p_mv_vcm09=77.625, margin_ctrl_mv_vcm09=415.85, margin_sense_out_mv_vcm09=632.02, margin_sense_source_mv_vcm09=102.79, margin_tail_mv_vcm10=168.93, margin_x_mv_vcm10=121, margin_out_low_mv_vcm10=441.71, margin_out_high_mv_vcm10=342.94, margin_p_mv_vcm10=74.564, margin_ctrl_mv_vcm10=417.52, margin_sense_out_mv_vcm10=549.32, margin_sense_source_mv_vcm10=184.58, margin_tail_mv_vcm11=251.88, margin_x_mv_vcm11=106.29, margin_out_low_mv_vcm11=471.77, margin_out_high_mv_vcm11=244.42, margin_p_mv_vcm11=71.936, margin_ctrl_mv_vcm11=418.63, margin_sense_out_mv_vcm11=465.89, margin_sense_source_mv_vcm11=267.14, margin_min_mv=71.936
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias, weaktel_core; runs in build/crossings/headroom@slow_rc_low@own/spec
```

## fast_rc_high

### buffer at VCM_REF 0.9 V

    signoff sim benches/crossings.toml buffer --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/buffer@fast_rc_high@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.05335 | % | fast_rc_high vcm_ref=0.9 | 0.05335 | 0.05335 | met on the schematic |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.05335 | % | fast_rc_high vcm_ref=0.9 | 0.05335 | 0.05335 | met on the schematic |

```
buffer fast_rc_high vcm_ref=0.9: vd_before=-2.6161e-13, vd_after=-0.099947, err_pct=0.05335
row func_tt, met on the schematic: 0.05335 % (at most 0.5) at fast_rc_high vcm_ref=0.9
row func, met on the schematic: 0.05335 % (at most 0.5) at fast_rc_high vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/buffer@fast_rc_high@0.9/spec
```

### buffer at VCM_REF 1.1 V

    signoff sim benches/crossings.toml buffer --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/buffer@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.05463 | % | fast_rc_high vcm_ref=1.1 | 0.05463 | 0.05463 | met on the schematic |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.05463 | % | fast_rc_high vcm_ref=1.1 | 0.05463 | 0.05463 | met on the schematic |

```
buffer fast_rc_high vcm_ref=1.1: vd_before=-1.5817e-12, vd_after=-0.099945, err_pct=0.05463
row func_tt, met on the schematic: 0.05463 % (at most 0.5) at fast_rc_high vcm_ref=1.1
row func, met on the schematic: 0.05463 % (at most 0.5) at fast_rc_high vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/buffer@fast_rc_high@1.1/spec
```

### cmfb at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmfb --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmfb@fast_rc_high@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 100.61 | ns | fast_rc_high vcm_ref=0.9 | 100.61 | 100.61 | met on the schematic |
| Output CM overshoot after a 50 mV VCM_REF step, extracted core | at most 9 | 1.7047 | % | fast_rc_high vcm_ref=0.9 | 1.7047 | 1.7047 | met on the schematic |

```
cmfb fast_rc_high vcm_ref=0.9: settle_ns=100.61, overshoot_pct=1.7047
row cmfb_settle, met on the schematic: 100.606 ns (at most 300) at fast_rc_high vcm_ref=0.9
row cm_overshoot, met on the schematic: 1.7047 % (at most 9) at fast_rc_high vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmfb@fast_rc_high@0.9/spec
```

### cmfb at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmfb --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmfb@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 96.708 | ns | fast_rc_high vcm_ref=1.1 | 96.708 | 96.708 | met on the schematic |
| Output CM overshoot after a 50 mV VCM_REF step, extracted core | at most 9 | 1.5635 | % | fast_rc_high vcm_ref=1.1 | 1.5635 | 1.5635 | met on the schematic |

```
cmfb fast_rc_high vcm_ref=1.1: settle_ns=96.708, overshoot_pct=1.5635
row cmfb_settle, met on the schematic: 96.708 ns (at most 300) at fast_rc_high vcm_ref=1.1
row cm_overshoot, met on the schematic: 1.56346 % (at most 9) at fast_rc_high vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmfb@fast_rc_high@1.1/spec
```

### loopgain at VCM_REF 0.9 V

    signoff sim benches/crossings.toml loopgain --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/loopgain@fast_rc_high@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 64.831 | dB | fast_rc_high vcm_ref=0.9 | 64.831 | 64.831 | met on the schematic |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 74.495 | MHz | fast_rc_high vcm_ref=0.9 | 74.495 | 74.495 | met on the schematic |
| Loop-gain phase margin after trim; extracted core | at least 60 | 79.48 | deg | fast_rc_high vcm_ref=0.9 | 79.48 | 79.48 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 62.846 | dB | fast_rc_high vcm_ref=0.9 vdd=1.62 | 62.846 | 62.846 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 64.831 | dB | fast_rc_high vcm_ref=0.9 vdd=1.98 | 64.831 | 64.831 | met on the schematic |

```
loopgain fast_rc_high vcm_ref=0.9: dc_gain_db=64.831, ugbw_mhz=74.495, pm_deg=79.48, code=13, in_range=1, itest_ua=20.132, f135_mhz=340.19, f150_mhz=474.4
loopgain fast_rc_high vcm_ref=0.9 vdd=1.62: dc_gain_db=62.846, ugbw_mhz=73.676, pm_deg=79.512, code=13, in_range=1, itest_ua=20.132, f135_mhz=336.78, f150_mhz=469.6
loopgain fast_rc_high vcm_ref=0.9 vdd=1.98: dc_gain_db=64.831, ugbw_mhz=74.495, pm_deg=79.48, code=13, in_range=1, itest_ua=20.132, f135_mhz=340.19, f150_mhz=474.4
row dc_gain, met on the schematic: 64.8311 dB (at least 55) at fast_rc_high vcm_ref=0.9
row ugbw, met on the schematic: 74.4953 MHz (at least 60) at fast_rc_high vcm_ref=0.9
row pm, met on the schematic: 79.4802 deg (at least 60) at fast_rc_high vcm_ref=0.9
row dc_gain_low_supply, met on the schematic: 62.8457 dB (at least 55) at fast_rc_high vcm_ref=0.9 vdd=1.62
row dc_gain_high_supply, met on the schematic: 64.8311 dB (at least 55) at fast_rc_high vcm_ref=0.9 vdd=1.98
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/loopgain@fast_rc_high@0.9/spec
```

### loopgain at VCM_REF 1.1 V

    signoff sim benches/crossings.toml loopgain --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/loopgain@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 64.543 | dB | fast_rc_high vcm_ref=1.1 | 64.543 | 64.543 | met on the schematic |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 76.556 | MHz | fast_rc_high vcm_ref=1.1 | 76.556 | 76.556 | met on the schematic |
| Loop-gain phase margin after trim; extracted core | at least 60 | 79.512 | deg | fast_rc_high vcm_ref=1.1 | 79.512 | 79.512 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 58.3 | dB | fast_rc_high vcm_ref=1.1 vdd=1.62 | 58.3 | 58.3 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 64.543 | dB | fast_rc_high vcm_ref=1.1 vdd=1.98 | 64.543 | 64.543 | met on the schematic |

```
loopgain fast_rc_high vcm_ref=1.1: dc_gain_db=64.543, ugbw_mhz=76.556, pm_deg=79.512, code=13, in_range=1, itest_ua=20.132, f135_mhz=350.49, f150_mhz=488.42
loopgain fast_rc_high vcm_ref=1.1 vdd=1.62: dc_gain_db=58.3, ugbw_mhz=73.895, pm_deg=79.536, code=13, in_range=1, itest_ua=20.132, f135_mhz=335.8, f150_mhz=467.63
loopgain fast_rc_high vcm_ref=1.1 vdd=1.98: dc_gain_db=64.543, ugbw_mhz=76.556, pm_deg=79.512, code=13, in_range=1, itest_ua=20.132, f135_mhz=350.49, f150_mhz=488.42
row dc_gain, met on the schematic: 64.5425 dB (at least 55) at fast_rc_high vcm_ref=1.1
row ugbw, met on the schematic: 76.5564 MHz (at least 60) at fast_rc_high vcm_ref=1.1
row pm, met on the schematic: 79.5123 deg (at least 60) at fast_rc_high vcm_ref=1.1
row dc_gain_low_supply, met on the schematic: 58.2998 dB (at least 55) at fast_rc_high vcm_ref=1.1 vdd=1.62
row dc_gain_high_supply, met on the schematic: 64.5425 dB (at least 55) at fast_rc_high vcm_ref=1.1 vdd=1.98
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/loopgain@fast_rc_high@1.1/spec
```

### startup at VCM_REF 0.9 V

    signoff sim benches/crossings.toml startup --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/startup@fast_rc_high@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0 | us | fast_rc_high vcm_ref=0.9 | 0 | 0 | met on the schematic |

```
startup fast_rc_high vcm_ref=0.9: supply_mismatch_pct=1.6238e-06, startup_us=0
row startup, met on the schematic: 0 us (at most 20) at fast_rc_high vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/startup@fast_rc_high@0.9/spec
```

### startup at VCM_REF 1.1 V

    signoff sim benches/crossings.toml startup --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/startup@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0 | us | fast_rc_high vcm_ref=1.1 | 0 | 0 | met on the schematic |

```
startup fast_rc_high vcm_ref=1.1: supply_mismatch_pct=-1.056e-06, startup_us=0
row startup, met on the schematic: 0 us (at most 20) at fast_rc_high vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/startup@fast_rc_high@1.1/spec
```

### cmloop at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmloop --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmloop@fast_rc_high@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 79.522 | deg | fast_rc_high vcm_ref=0.9 | 79.522 | 79.522 | met on the schematic |

```
cmloop fast_rc_high vcm_ref=0.9: out_cm_v=0.9037, cm_dc_gain_db=24.516, cm_ugbw_mhz=7.5247, cm_pm_deg=79.522
row cm_pm, met on the schematic: 79.5216 deg (at least 60) at fast_rc_high vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmloop@fast_rc_high@0.9/spec
```

### cmloop at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmloop --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmloop@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 77.192 | deg | fast_rc_high vcm_ref=1.1 | 77.192 | 77.192 | met on the schematic |

```
cmloop fast_rc_high vcm_ref=1.1: out_cm_v=1.1026, cm_dc_gain_db=29.21, cm_ugbw_mhz=8.032, cm_pm_deg=77.192
row cm_pm, met on the schematic: 77.1918 deg (at least 60) at fast_rc_high vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/cmloop@fast_rc_high@1.1/spec
```

### swing at VCM_REF 0.9 V

    signoff sim benches/crossings.toml swing --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/swing@fast_rc_high@0.9

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 429.68 | mV | fast_rc_high vcm_ref=0.9 | 429.68 | 429.68 | missed on the schematic |

```
swing fast_rc_high vcm_ref=0.9: vd_before=-0.74804..0.84639, vd_after=-0.84645..0.74802, vcm_before=0.8397..0.90535, vcm_after=0.8407..0.90535, err_zero_pct=0.05318, cm_zero_v=0.90532, swing_positive_mv=429.82, swing_positive_cm_mv=576.23, swing_positive_error_mv=429.82, swing_negative_mv=429.68, swing_negative_cm_mv=576.07, swing_negative_error_mv=429.68, swing_mv=429.68
row swing, missed on the schematic: 429.678 mV (at least 450) at fast_rc_high vcm_ref=0.9
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/swing@fast_rc_high@0.9/spec
```

### swing at VCM_REF 1.1 V

    signoff sim benches/crossings.toml swing --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/swing@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 503.79 | mV | fast_rc_high vcm_ref=1.1 | 503.79 | 503.79 | met on the schematic |

```
swing fast_rc_high vcm_ref=1.1: vd_before=-0.74887..0.84798, vd_after=-0.84798..0.74887, vcm_before=1.0954..1.1044, vcm_after=1.0954..1.1044, err_zero_pct=0.0545, cm_zero_v=1.1043, swing_positive_mv=503.79, swing_positive_error_mv=503.79, swing_negative_mv=503.79, swing_negative_error_mv=503.79, swing_mv=503.79
row swing, met on the schematic: 503.794 mV (at least 450) at fast_rc_high vcm_ref=1.1
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias; runs in build/crossings/swing@fast_rc_high@1.1/spec
```

### headroom over its own VCM_REF sweep

    signoff sim benches/crossings.toml headroom --corner fast_rc_high --schematic --samples 0 -j 1 --out build/crossings/headroom@fast_rc_high@own

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

```
headroom fast_rc_high: margin_tail_mv_vcm09=149.58, margin_x_mv_vcm09=185.01, margin_out_low_mv_vcm09=246.16, margin_out_high_mv_vcm09=701.93, margin_p_mv_vcm09=126.89, margin_ctrl_mv_vcm09=-0.69969, margin_sense_out_mv_vcm09=1219.6, margin_sense_source_mv_vcm09=164.72, margin_tail_mv_vcm10=232.56, margin_x_mv_vcm10=181.13, margin_out_low_mv_vcm10=265.39, margin_out_high_mv_vcm10=603.22, margin_p_mv_vcm10=124.37, margin_ctrl_mv_vcm10=0.41721, margin_sense_out_mv_vcm10=1136, margin_sense_source_mv_vcm10=247.07, margin_tail_mv_vcm11=315.98, margin_x_mv_vcm11=176.69, margin_out_low_mv_vcm11=284.83, margin_out_high_mv_vcm11=504.51, margin_p_mv_vcm11=122.11, margin_ctrl_mv_vcm11=1.2807, margin_sense_out_mv_vcm11=1052, margin_sense_source_mv_vcm11=329.84, margin_min_mv=-0.69969
Not a sign-off. Schematic of weaktel_bias, weaktel_cbias, weaktel_core; runs in build/crossings/headroom@fast_rc_high@own/spec
```
