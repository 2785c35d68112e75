# WEAKTEL crossings

Written by `tools/crossings.tcl` from the run `make crossings` on commit 4e990c2, 2026-12-25 16:32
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
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.06671 | % | slow_cold vcm_ref=0.9 | 0.06671 | 0.06671 | met |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.06671 | % | slow_cold vcm_ref=0.9 | 0.06671 | 0.06671 | met |

```
buffer slow_cold vcm_ref=0.9: vd_before=2.7669e-13, vd_after=-0.099933, err_pct=0.06671
row func_tt, met: 0.06671 % (at most 0.5) at slow_cold vcm_ref=0.9
row func, met: 0.06671 % (at most 0.5) at slow_cold vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/buffer@slow_cold@0.9/spec
```

### buffer at VCM_REF 1.1 V

    signoff sim benches/crossings.toml buffer --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/buffer@slow_cold@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.08484 | % | slow_cold vcm_ref=1.1 | 0.08484 | 0.08484 | met |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.08484 | % | slow_cold vcm_ref=1.1 | 0.08484 | 0.08484 | met |

```
buffer slow_cold vcm_ref=1.1: vd_before=7.3577e-14, vd_after=-0.099915, err_pct=0.08484
row func_tt, met: 0.08484 % (at most 0.5) at slow_cold vcm_ref=1.1
row func, met: 0.08484 % (at most 0.5) at slow_cold vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/buffer@slow_cold@1.1/spec
```

### cmfb at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmfb --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmfb@slow_cold@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 82.79 | ns | slow_cold vcm_ref=0.9 | 82.79 | 82.79 | met |
| Output CM overshoot after a 50 mV VCM_REF step, extracted macro | at most 9 | 1.6992 | % | slow_cold vcm_ref=0.9 | 1.6992 | 1.6992 | met |

```
cmfb slow_cold vcm_ref=0.9: settle_ns=82.79, overshoot_pct=1.6992
row cmfb_settle, met: 82.7898 ns (at most 300) at slow_cold vcm_ref=0.9
row cm_overshoot, met: 1.69919 % (at most 9) at slow_cold vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/cmfb@slow_cold@0.9/spec
```

### cmfb at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmfb --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmfb@slow_cold@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 77.876 | ns | slow_cold vcm_ref=1.1 | 77.876 | 77.876 | met |
| Output CM overshoot after a 50 mV VCM_REF step, extracted macro | at most 9 | 1.4707 | % | slow_cold vcm_ref=1.1 | 1.4707 | 1.4707 | met |

```
cmfb slow_cold vcm_ref=1.1: settle_ns=77.876, overshoot_pct=1.4707
row cmfb_settle, met: 77.8765 ns (at most 300) at slow_cold vcm_ref=1.1
row cm_overshoot, met: 1.47073 % (at most 9) at slow_cold vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/cmfb@slow_cold@1.1/spec
```

### loopgain at VCM_REF 0.9 V

    signoff sim benches/crossings.toml loopgain --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/loopgain@slow_cold@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 63.691 | dB | slow_cold vcm_ref=0.9 | 63.691 | 63.691 | met |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 70.189 | MHz | slow_cold vcm_ref=0.9 | 70.189 | 70.189 | met |
| Loop-gain phase margin after trim; extracted core | at least 60 | 78.819 | deg | slow_cold vcm_ref=0.9 | 78.819 | 78.819 | met |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 63.691 | dB | slow_cold vcm_ref=0.9 vdd=1.62 | 63.691 | 63.691 | met |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 65.731 | dB | slow_cold vcm_ref=0.9 vdd=1.98 | 65.731 | 65.731 | met |

```
loopgain slow_cold vcm_ref=0.9: dc_gain_db=63.691, ugbw_mhz=70.189, pm_deg=78.819, code=7, in_range=1, itest_ua=19.875, f135_mhz=301.59, f150_mhz=421.85
loopgain slow_cold vcm_ref=0.9 vdd=1.62: dc_gain_db=63.691, ugbw_mhz=70.189, pm_deg=78.819, code=7, in_range=1, itest_ua=19.875, f135_mhz=301.59, f150_mhz=421.85
loopgain slow_cold vcm_ref=0.9 vdd=1.98: dc_gain_db=65.731, ugbw_mhz=70.986, pm_deg=78.799, code=7, in_range=1, itest_ua=19.875, f135_mhz=304.79, f150_mhz=426.35
row dc_gain, met: 63.691 dB (at least 55) at slow_cold vcm_ref=0.9
row ugbw, met: 70.1891 MHz (at least 60) at slow_cold vcm_ref=0.9
row pm, met: 78.8188 deg (at least 60) at slow_cold vcm_ref=0.9
row dc_gain_low_supply, met: 63.691 dB (at least 55) at slow_cold vcm_ref=0.9 vdd=1.62
row dc_gain_high_supply, met: 65.7305 dB (at least 55) at slow_cold vcm_ref=0.9 vdd=1.98
Not a sign-off. Configured netlists; runs in build/crossings/loopgain@slow_cold@0.9/spec
```

### loopgain at VCM_REF 1.1 V

    signoff sim benches/crossings.toml loopgain --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/loopgain@slow_cold@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 61.697 | dB | slow_cold vcm_ref=1.1 | 61.697 | 61.697 | met |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 71.787 | MHz | slow_cold vcm_ref=1.1 | 71.787 | 71.787 | met |
| Loop-gain phase margin after trim; extracted core | at least 60 | 78.876 | deg | slow_cold vcm_ref=1.1 | 78.876 | 78.876 | met |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 61.697 | dB | slow_cold vcm_ref=1.1 vdd=1.62 | 61.697 | 61.697 | met |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 65.243 | dB | slow_cold vcm_ref=1.1 vdd=1.98 | 65.243 | 65.243 | met |

```
loopgain slow_cold vcm_ref=1.1: dc_gain_db=61.697, ugbw_mhz=71.787, pm_deg=78.876, code=7, in_range=1, itest_ua=19.875, f135_mhz=309.4, f150_mhz=432.3
loopgain slow_cold vcm_ref=1.1 vdd=1.62: dc_gain_db=61.697, ugbw_mhz=71.787, pm_deg=78.876, code=7, in_range=1, itest_ua=19.875, f135_mhz=309.4, f150_mhz=432.3
loopgain slow_cold vcm_ref=1.1 vdd=1.98: dc_gain_db=65.243, ugbw_mhz=73.099, pm_deg=78.848, code=7, in_range=1, itest_ua=19.875, f135_mhz=315.53, f150_mhz=440.93
row dc_gain, met: 61.6972 dB (at least 55) at slow_cold vcm_ref=1.1
row ugbw, met: 71.7873 MHz (at least 60) at slow_cold vcm_ref=1.1
row pm, met: 78.8756 deg (at least 60) at slow_cold vcm_ref=1.1
row dc_gain_low_supply, met: 61.6972 dB (at least 55) at slow_cold vcm_ref=1.1 vdd=1.62
row dc_gain_high_supply, met: 65.2427 dB (at least 55) at slow_cold vcm_ref=1.1 vdd=1.98
Not a sign-off. Configured netlists; runs in build/crossings/loopgain@slow_cold@1.1/spec
```

### startup at VCM_REF 0.9 V

    signoff sim benches/crossings.toml startup --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/startup@slow_cold@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 1.0157 | us | slow_cold vcm_ref=0.9 | 1.0157 | 1.0157 | met |

```
startup slow_cold vcm_ref=0.9: supply_mismatch_pct=-0.0010416, startup_us=1.0157
row startup, met: 1.01571 us (at most 20) at slow_cold vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/startup@slow_cold@0.9/spec
```

### startup at VCM_REF 1.1 V

    signoff sim benches/crossings.toml startup --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/startup@slow_cold@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 1.0292 | us | slow_cold vcm_ref=1.1 | 1.0292 | 1.0292 | met |

```
startup slow_cold vcm_ref=1.1: supply_mismatch_pct=0.00025552, startup_us=1.0292
row startup, met: 1.0292 us (at most 20) at slow_cold vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/startup@slow_cold@1.1/spec
```

### cmloop at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmloop --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmloop@slow_cold@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 80.071 | deg | slow_cold vcm_ref=0.9 | 80.071 | 80.071 | met |

```
cmloop slow_cold vcm_ref=0.9: out_cm_v=0.90318, cm_dc_gain_db=22.477, cm_ugbw_mhz=8.4886, cm_pm_deg=80.071
row cm_pm, met: 80.071 deg (at least 60) at slow_cold vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/cmloop@slow_cold@0.9/spec
```

### cmloop at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmloop --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmloop@slow_cold@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 76.397 | deg | slow_cold vcm_ref=1.1 | 76.397 | 76.397 | met |

```
cmloop slow_cold vcm_ref=1.1: out_cm_v=1.1015, cm_dc_gain_db=28.782, cm_ugbw_mhz=9.5022, cm_pm_deg=76.397
row cm_pm, met: 76.3971 deg (at least 60) at slow_cold vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/cmloop@slow_cold@1.1/spec
```

### swing at VCM_REF 0.9 V

    signoff sim benches/crossings.toml swing --corner slow_cold --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/swing@slow_cold@0.9

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 447.55 | mV | slow_cold vcm_ref=0.9 | 447.55 | 447.55 | missed |

```
swing slow_cold vcm_ref=0.9: vd_before=-0.74925..0.84846, vd_after=-0.84846..0.74926, vcm_before=0.78947..0.90157, vcm_after=0.78944..0.90157, err_zero_pct=0.06664, cm_zero_v=0.90153, swing_positive_mv=447.62, swing_positive_cm_mv=447.62, swing_positive_error_mv=650.57, swing_negative_mv=447.55, swing_negative_cm_mv=447.55, swing_negative_error_mv=650.51, swing_mv=447.55
row swing, missed: 447.552 mV (at least 450) at slow_cold vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/swing@slow_cold@0.9/spec
```

### swing at VCM_REF 1.1 V

    signoff sim benches/crossings.toml swing --corner slow_cold --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/swing@slow_cold@1.1

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 367.68 | mV | slow_cold vcm_ref=1.1 | 367.68 | 367.68 | missed |

```
swing slow_cold vcm_ref=1.1: vd_before=-0.74712..0.84632, vd_after=-0.84617..0.74719, vcm_before=1.028..1.0999, vcm_after=1.0287..1.0999, err_zero_pct=0.08418, cm_zero_v=1.0998, swing_positive_mv=367.8, swing_positive_cm_mv=594.07, swing_positive_error_mv=367.8, swing_negative_mv=367.68, swing_negative_cm_mv=594.49, swing_negative_error_mv=367.68, swing_mv=367.68
row swing, missed: 367.677 mV (at least 450) at slow_cold vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/swing@slow_cold@1.1/spec
```

### headroom over its own VCM_REF sweep

    signoff sim benches/crossings.toml headroom --corner slow_cold --schematic --samples 0 -j 1 --out build/crossings/headroom@slow_cold@own

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

```
headroom slow_cold: margin_tail_mv_vcm09=102.78, margin_x_mv_vcm09=127.1, margin_out_low_mv_vcm09=420.47, margin_out_high_mv_vcm09=449.25, margin_p_mv_vcm09=82.333, margin_ctrl_mv_vcm09=411.69, margin_sense_out_mv_vcm09=640.64, margin_sense_source_mv_vcm09=118.75, margin_tail_mv_vcm10=185.07, margin_x_mv_vcm10=121.43, margin_out_low_mv_vcm10=441.73, margin_out_high_mv_vcm10=351.12, margin_p_mv_vcm10=79.495, margin_ctrl_mv_vcm10=413.18, margin_sense_out_mv_vcm10=557.86, margin_sense_source_mv_vcm10=200.62, margin_tail_mv_vcm11=268.13, margin_x_mv_vcm11=108.35, margin_out_low_mv_vcm11=470.16, margin_out_high_mv_vcm11=252.62, margin_p_mv_vcm11=76.942, margin_ctrl_mv_vcm11=414.24, margin_sense_out_mv_vcm11=474.42, margin_sense_source_mv_vcm11=283.22, margin_min_mv=76.942
Not a sign-off. Schematic of weaktel; runs in build/crossings/headroom@slow_cold@own/spec
```

## fast_hot_1v62

### buffer at VCM_REF 0.9 V

    signoff sim benches/crossings.toml buffer --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/buffer@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.06584 | % | fast_hot_1v62 vcm_ref=0.9 | 0.06584 | 0.06584 | met |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.06584 | % | fast_hot_1v62 vcm_ref=0.9 | 0.06584 | 0.06584 | met |

```
buffer fast_hot_1v62 vcm_ref=0.9: vd_before=4.6805e-13, vd_after=-0.099934, err_pct=0.06584
row func_tt, met: 0.06584 % (at most 0.5) at fast_hot_1v62 vcm_ref=0.9
row func, met: 0.06584 % (at most 0.5) at fast_hot_1v62 vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/buffer@fast_hot_1v62@0.9/spec
```

### buffer at VCM_REF 1.1 V

    signoff sim benches/crossings.toml buffer --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/buffer@fast_hot_1v62@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.11975 | % | fast_hot_1v62 vcm_ref=1.1 | 0.11975 | 0.11975 | met |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.11975 | % | fast_hot_1v62 vcm_ref=1.1 | 0.11975 | 0.11975 | met |

```
buffer fast_hot_1v62 vcm_ref=1.1: vd_before=3.2773e-13, vd_after=-0.09988, err_pct=0.11975
row func_tt, met: 0.11975 % (at most 0.5) at fast_hot_1v62 vcm_ref=1.1
row func, met: 0.11975 % (at most 0.5) at fast_hot_1v62 vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/buffer@fast_hot_1v62@1.1/spec
```

### cmfb at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmfb --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmfb@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 93.119 | ns | fast_hot_1v62 vcm_ref=0.9 | 93.119 | 93.119 | met |
| Output CM overshoot after a 50 mV VCM_REF step, extracted macro | at most 9 | 3.0623 | % | fast_hot_1v62 vcm_ref=0.9 | 3.0623 | 3.0623 | met |

```
cmfb fast_hot_1v62 vcm_ref=0.9: settle_ns=93.119, overshoot_pct=3.0623
row cmfb_settle, met: 93.119 ns (at most 300) at fast_hot_1v62 vcm_ref=0.9
row cm_overshoot, met: 3.06231 % (at most 9) at fast_hot_1v62 vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/cmfb@fast_hot_1v62@0.9/spec
```

### cmfb at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmfb --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmfb@fast_hot_1v62@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 90.492 | ns | fast_hot_1v62 vcm_ref=1.1 | 90.492 | 90.492 | met |
| Output CM overshoot after a 50 mV VCM_REF step, extracted macro | at most 9 | 2.8265 | % | fast_hot_1v62 vcm_ref=1.1 | 2.8265 | 2.8265 | met |

```
cmfb fast_hot_1v62 vcm_ref=1.1: settle_ns=90.492, overshoot_pct=2.8265
row cmfb_settle, met: 90.4915 ns (at most 300) at fast_hot_1v62 vcm_ref=1.1
row cm_overshoot, met: 2.82654 % (at most 9) at fast_hot_1v62 vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/cmfb@fast_hot_1v62@1.1/spec
```

### loopgain at VCM_REF 0.9 V

    signoff sim benches/crossings.toml loopgain --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/loopgain@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 63.673 | dB | fast_hot_1v62 vcm_ref=0.9 | 63.673 | 63.673 | met |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 71.954 | MHz | fast_hot_1v62 vcm_ref=0.9 | 71.954 | 71.954 | met |
| Loop-gain phase margin after trim; extracted core | at least 60 | 79.677 | deg | fast_hot_1v62 vcm_ref=0.9 | 79.677 | 79.677 | met |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 63.673 | dB | fast_hot_1v62 vcm_ref=0.9 vdd=1.62 | 63.673 | 63.673 | met |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 65.548 | dB | fast_hot_1v62 vcm_ref=0.9 vdd=1.98 | 65.548 | 65.548 | met |

```
loopgain fast_hot_1v62 vcm_ref=0.9: dc_gain_db=63.673, ugbw_mhz=71.954, pm_deg=79.677, code=8, in_range=1, itest_ua=19.881, f135_mhz=333.42, f150_mhz=464.88
loopgain fast_hot_1v62 vcm_ref=0.9 vdd=1.62: dc_gain_db=63.673, ugbw_mhz=71.954, pm_deg=79.677, code=8, in_range=1, itest_ua=19.881, f135_mhz=333.42, f150_mhz=464.88
loopgain fast_hot_1v62 vcm_ref=0.9 vdd=1.98: dc_gain_db=65.548, ugbw_mhz=72.744, pm_deg=79.644, code=8, in_range=1, itest_ua=19.881, f135_mhz=336.75, f150_mhz=469.59
row dc_gain, met: 63.673 dB (at least 55) at fast_hot_1v62 vcm_ref=0.9
row ugbw, met: 71.9541 MHz (at least 60) at fast_hot_1v62 vcm_ref=0.9
row pm, met: 79.677 deg (at least 60) at fast_hot_1v62 vcm_ref=0.9
row dc_gain_low_supply, met: 63.673 dB (at least 55) at fast_hot_1v62 vcm_ref=0.9 vdd=1.62
row dc_gain_high_supply, met: 65.548 dB (at least 55) at fast_hot_1v62 vcm_ref=0.9 vdd=1.98
Not a sign-off. Configured netlists; runs in build/crossings/loopgain@fast_hot_1v62@0.9/spec
```

### loopgain at VCM_REF 1.1 V

    signoff sim benches/crossings.toml loopgain --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/loopgain@fast_hot_1v62@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 58.754 | dB | fast_hot_1v62 vcm_ref=1.1 | 58.754 | 58.754 | met |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 72.093 | MHz | fast_hot_1v62 vcm_ref=1.1 | 72.093 | 72.093 | met |
| Loop-gain phase margin after trim; extracted core | at least 60 | 79.715 | deg | fast_hot_1v62 vcm_ref=1.1 | 79.715 | 79.715 | met |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 58.754 | dB | fast_hot_1v62 vcm_ref=1.1 vdd=1.62 | 58.754 | 58.754 | met |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 65.328 | dB | fast_hot_1v62 vcm_ref=1.1 vdd=1.98 | 65.328 | 65.328 | met |

```
loopgain fast_hot_1v62 vcm_ref=1.1: dc_gain_db=58.754, ugbw_mhz=72.093, pm_deg=79.715, code=8, in_range=1, itest_ua=19.881, f135_mhz=332.33, f150_mhz=462.7
loopgain fast_hot_1v62 vcm_ref=1.1 vdd=1.62: dc_gain_db=58.754, ugbw_mhz=72.093, pm_deg=79.715, code=8, in_range=1, itest_ua=19.881, f135_mhz=332.33, f150_mhz=462.7
loopgain fast_hot_1v62 vcm_ref=1.1 vdd=1.98: dc_gain_db=65.328, ugbw_mhz=74.764, pm_deg=79.668, code=8, in_range=1, itest_ua=19.881, f135_mhz=346.88, f150_mhz=483.4
row dc_gain, met: 58.7543 dB (at least 55) at fast_hot_1v62 vcm_ref=1.1
row ugbw, met: 72.0934 MHz (at least 60) at fast_hot_1v62 vcm_ref=1.1
row pm, met: 79.715 deg (at least 60) at fast_hot_1v62 vcm_ref=1.1
row dc_gain_low_supply, met: 58.7543 dB (at least 55) at fast_hot_1v62 vcm_ref=1.1 vdd=1.62
row dc_gain_high_supply, met: 65.3278 dB (at least 55) at fast_hot_1v62 vcm_ref=1.1 vdd=1.98
Not a sign-off. Configured netlists; runs in build/crossings/loopgain@fast_hot_1v62@1.1/spec
```

### startup at VCM_REF 0.9 V

    signoff sim benches/crossings.toml startup --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/startup@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0.21062 | us | fast_hot_1v62 vcm_ref=0.9 | 0.21062 | 0.21062 | met |

```
startup fast_hot_1v62 vcm_ref=0.9: supply_mismatch_pct=2.1305e-07, startup_us=0.21062
row startup, met: 0.210616 us (at most 20) at fast_hot_1v62 vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/startup@fast_hot_1v62@0.9/spec
```

### startup at VCM_REF 1.1 V

    signoff sim benches/crossings.toml startup --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/startup@fast_hot_1v62@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0.20593 | us | fast_hot_1v62 vcm_ref=1.1 | 0.20593 | 0.20593 | met |

```
startup fast_hot_1v62 vcm_ref=1.1: supply_mismatch_pct=-1.9964e-07, startup_us=0.20593
row startup, met: 0.205932 us (at most 20) at fast_hot_1v62 vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/startup@fast_hot_1v62@1.1/spec
```

### cmloop at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmloop --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmloop@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 76.108 | deg | fast_hot_1v62 vcm_ref=0.9 | 76.108 | 76.108 | met |

```
cmloop fast_hot_1v62 vcm_ref=0.9: out_cm_v=0.90259, cm_dc_gain_db=23.611, cm_ugbw_mhz=8.2069, cm_pm_deg=76.108
row cm_pm, met: 76.1083 deg (at least 60) at fast_hot_1v62 vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/cmloop@fast_hot_1v62@0.9/spec
```

### cmloop at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmloop --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmloop@fast_hot_1v62@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 73.587 | deg | fast_hot_1v62 vcm_ref=1.1 | 73.587 | 73.587 | met |

```
cmloop fast_hot_1v62 vcm_ref=1.1: out_cm_v=1.1011, cm_dc_gain_db=28.202, cm_ugbw_mhz=8.779, cm_pm_deg=73.587
row cm_pm, met: 73.5874 deg (at least 60) at fast_hot_1v62 vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/cmloop@fast_hot_1v62@1.1/spec
```

### swing at VCM_REF 0.9 V

    signoff sim benches/crossings.toml swing --corner fast_hot_1v62 --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/swing@fast_hot_1v62@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 452.46 | mV | fast_hot_1v62 vcm_ref=0.9 | 452.46 | 452.46 | met |

```
swing fast_hot_1v62 vcm_ref=0.9: vd_before=-0.74799..0.84627, vd_after=-0.8463..0.74798, vcm_before=0.8279..0.90417, vcm_after=0.8282..0.90417, err_zero_pct=0.06556, cm_zero_v=0.90414, swing_positive_mv=452.46, swing_positive_cm_mv=541.71, swing_positive_error_mv=452.46, swing_negative_mv=452.46, swing_negative_cm_mv=541.71, swing_negative_error_mv=452.46, swing_mv=452.46
row swing, met: 452.461 mV (at least 450) at fast_hot_1v62 vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/swing@fast_hot_1v62@0.9/spec
```

### swing at VCM_REF 1.1 V

    signoff sim benches/crossings.toml swing --corner fast_hot_1v62 --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/swing@fast_hot_1v62@1.1

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 239.63 | mV | fast_hot_1v62 vcm_ref=1.1 | 239.63 | 239.63 | missed |

```
swing fast_hot_1v62 vcm_ref=1.1: vd_before=-0.74318..0.83994, vd_after=-0.8399..0.74319, vcm_before=1.0371..1.1028, vcm_after=1.0371..1.1028, err_zero_pct=0.11636, cm_zero_v=1.1027, swing_positive_mv=239.63, swing_positive_cm_mv=518.84, swing_positive_error_mv=239.63, swing_negative_mv=239.63, swing_negative_cm_mv=520.15, swing_negative_error_mv=239.63, swing_mv=239.63
row swing, missed: 239.63 mV (at least 450) at fast_hot_1v62 vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/swing@fast_hot_1v62@1.1/spec
```

### headroom over its own VCM_REF sweep

    signoff sim benches/crossings.toml headroom --corner fast_hot_1v62 --schematic --samples 0 -j 1 --out build/crossings/headroom@fast_hot_1v62@own

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

```
headroom fast_hot_1v62: margin_tail_mv_vcm09=134.59, margin_x_mv_vcm09=151.85, margin_out_low_mv_vcm09=279.3, margin_out_high_mv_vcm09=352.84, margin_p_mv_vcm09=101.44, margin_ctrl_mv_vcm09=18.013, margin_sense_out_mv_vcm09=853.65, margin_sense_source_mv_vcm09=149.46, margin_tail_mv_vcm10=217.03, margin_x_mv_vcm10=128.49, margin_out_low_mv_vcm10=318.38, margin_out_high_mv_vcm10=254.32, margin_p_mv_vcm10=98.473, margin_ctrl_mv_vcm10=19.287, margin_sense_out_mv_vcm10=770.12, margin_sense_source_mv_vcm10=231.74, margin_tail_mv_vcm11=299.61, margin_x_mv_vcm11=93.296, margin_out_low_mv_vcm11=369.28, margin_out_high_mv_vcm11=155.91, margin_p_mv_vcm11=95.35, margin_ctrl_mv_vcm11=20.271, margin_sense_out_mv_vcm11=686.28, margin_sense_source_mv_vcm11=314.54, margin_min_mv=18.013
Not a sign-off. Schematic of weaktel; runs in build/crossings/headroom@fast_hot_1v62@own/spec
```

## slow_rc_low

### buffer at VCM_REF 0.9 V

    signoff sim benches/crossings.toml buffer --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/buffer@slow_rc_low@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.06845 | % | slow_rc_low vcm_ref=0.9 | 0.06845 | 0.06845 | met |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.06845 | % | slow_rc_low vcm_ref=0.9 | 0.06845 | 0.06845 | met |

```
buffer slow_rc_low vcm_ref=0.9: vd_before=3.1898e-13, vd_after=-0.099932, err_pct=0.06845
row func_tt, met: 0.06845 % (at most 0.5) at slow_rc_low vcm_ref=0.9
row func, met: 0.06845 % (at most 0.5) at slow_rc_low vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/buffer@slow_rc_low@0.9/spec
```

### buffer at VCM_REF 1.1 V

    signoff sim benches/crossings.toml buffer --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/buffer@slow_rc_low@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.08916 | % | slow_rc_low vcm_ref=1.1 | 0.08916 | 0.08916 | met |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.08916 | % | slow_rc_low vcm_ref=1.1 | 0.08916 | 0.08916 | met |

```
buffer slow_rc_low vcm_ref=1.1: vd_before=1.1974e-13, vd_after=-0.099911, err_pct=0.08916
row func_tt, met: 0.08916 % (at most 0.5) at slow_rc_low vcm_ref=1.1
row func, met: 0.08916 % (at most 0.5) at slow_rc_low vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/buffer@slow_rc_low@1.1/spec
```

### cmfb at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmfb --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmfb@slow_rc_low@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 74.491 | ns | slow_rc_low vcm_ref=0.9 | 74.491 | 74.491 | met |
| Output CM overshoot after a 50 mV VCM_REF step, extracted macro | at most 9 | 3.0542 | % | slow_rc_low vcm_ref=0.9 | 3.0542 | 3.0542 | met |

```
cmfb slow_rc_low vcm_ref=0.9: settle_ns=74.491, overshoot_pct=3.0542
row cmfb_settle, met: 74.4908 ns (at most 300) at slow_rc_low vcm_ref=0.9
row cm_overshoot, met: 3.05422 % (at most 9) at slow_rc_low vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/cmfb@slow_rc_low@0.9/spec
```

### cmfb at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmfb --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmfb@slow_rc_low@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 70.43 | ns | slow_rc_low vcm_ref=1.1 | 70.43 | 70.43 | met |
| Output CM overshoot after a 50 mV VCM_REF step, extracted macro | at most 9 | 2.7723 | % | slow_rc_low vcm_ref=1.1 | 2.7723 | 2.7723 | met |

```
cmfb slow_rc_low vcm_ref=1.1: settle_ns=70.43, overshoot_pct=2.7723
row cmfb_settle, met: 70.4298 ns (at most 300) at slow_rc_low vcm_ref=1.1
row cm_overshoot, met: 2.77234 % (at most 9) at slow_rc_low vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/cmfb@slow_rc_low@1.1/spec
```

### loopgain at VCM_REF 0.9 V

    signoff sim benches/crossings.toml loopgain --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/loopgain@slow_rc_low@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 64.413 | dB | slow_rc_low vcm_ref=0.9 | 64.413 | 64.413 | met |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 70.281 | MHz | slow_rc_low vcm_ref=0.9 | 70.281 | 70.281 | met |
| Loop-gain phase margin after trim; extracted core | at least 60 | 78.788 | deg | slow_rc_low vcm_ref=0.9 | 78.788 | 78.788 | met |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 64.413 | dB | slow_rc_low vcm_ref=0.9 vdd=1.62 | 64.413 | 64.413 | met |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 66.333 | dB | slow_rc_low vcm_ref=0.9 vdd=1.98 | 66.333 | 66.333 | met |

```
loopgain slow_rc_low vcm_ref=0.9: dc_gain_db=64.413, ugbw_mhz=70.281, pm_deg=78.788, code=2, in_range=1, itest_ua=19.755, f135_mhz=300.7, f150_mhz=420.54
loopgain slow_rc_low vcm_ref=0.9 vdd=1.62: dc_gain_db=64.413, ugbw_mhz=70.281, pm_deg=78.788, code=2, in_range=1, itest_ua=19.755, f135_mhz=300.7, f150_mhz=420.54
loopgain slow_rc_low vcm_ref=0.9 vdd=1.98: dc_gain_db=66.333, ugbw_mhz=71.076, pm_deg=78.766, code=2, in_range=1, itest_ua=19.755, f135_mhz=303.8, f150_mhz=424.9
row dc_gain, met: 64.4133 dB (at least 55) at slow_rc_low vcm_ref=0.9
row ugbw, met: 70.281 MHz (at least 60) at slow_rc_low vcm_ref=0.9
row pm, met: 78.7884 deg (at least 60) at slow_rc_low vcm_ref=0.9
row dc_gain_low_supply, met: 64.4133 dB (at least 55) at slow_rc_low vcm_ref=0.9 vdd=1.62
row dc_gain_high_supply, met: 66.3328 dB (at least 55) at slow_rc_low vcm_ref=0.9 vdd=1.98
Not a sign-off. Configured netlists; runs in build/crossings/loopgain@slow_rc_low@0.9/spec
```

### loopgain at VCM_REF 1.1 V

    signoff sim benches/crossings.toml loopgain --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/loopgain@slow_rc_low@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 62.342 | dB | slow_rc_low vcm_ref=1.1 | 62.342 | 62.342 | met |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 71.849 | MHz | slow_rc_low vcm_ref=1.1 | 71.849 | 71.849 | met |
| Loop-gain phase margin after trim; extracted core | at least 60 | 78.844 | deg | slow_rc_low vcm_ref=1.1 | 78.844 | 78.844 | met |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 62.342 | dB | slow_rc_low vcm_ref=1.1 vdd=1.62 | 62.342 | 62.342 | met |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 65.88 | dB | slow_rc_low vcm_ref=1.1 vdd=1.98 | 65.88 | 65.88 | met |

```
loopgain slow_rc_low vcm_ref=1.1: dc_gain_db=62.342, ugbw_mhz=71.849, pm_deg=78.844, code=2, in_range=1, itest_ua=19.755, f135_mhz=308.28, f150_mhz=430.66
loopgain slow_rc_low vcm_ref=1.1 vdd=1.62: dc_gain_db=62.342, ugbw_mhz=71.849, pm_deg=78.844, code=2, in_range=1, itest_ua=19.755, f135_mhz=308.28, f150_mhz=430.66
loopgain slow_rc_low vcm_ref=1.1 vdd=1.98: dc_gain_db=65.88, ugbw_mhz=73.181, pm_deg=78.817, code=2, in_range=1, itest_ua=19.755, f135_mhz=314.47, f150_mhz=439.39
row dc_gain, met: 62.3421 dB (at least 55) at slow_rc_low vcm_ref=1.1
row ugbw, met: 71.8492 MHz (at least 60) at slow_rc_low vcm_ref=1.1
row pm, met: 78.8436 deg (at least 60) at slow_rc_low vcm_ref=1.1
row dc_gain_low_supply, met: 62.3421 dB (at least 55) at slow_rc_low vcm_ref=1.1 vdd=1.62
row dc_gain_high_supply, met: 65.8801 dB (at least 55) at slow_rc_low vcm_ref=1.1 vdd=1.98
Not a sign-off. Configured netlists; runs in build/crossings/loopgain@slow_rc_low@1.1/spec
```

### startup at VCM_REF 0.9 V

    signoff sim benches/crossings.toml startup --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/startup@slow_rc_low@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 1.0097 | us | slow_rc_low vcm_ref=0.9 | 1.0097 | 1.0097 | met |

```
startup slow_rc_low vcm_ref=0.9: supply_mismatch_pct=-0.00055727, startup_us=1.0097
row startup, met: 1.0097 us (at most 20) at slow_rc_low vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/startup@slow_rc_low@0.9/spec
```

### startup at VCM_REF 1.1 V

    signoff sim benches/crossings.toml startup --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/startup@slow_rc_low@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 1.0258 | us | slow_rc_low vcm_ref=1.1 | 1.0258 | 1.0258 | met |

```
startup slow_rc_low vcm_ref=1.1: supply_mismatch_pct=3.2787e-05, startup_us=1.0258
row startup, met: 1.02582 us (at most 20) at slow_rc_low vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/startup@slow_rc_low@1.1/spec
```

### cmloop at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmloop --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmloop@slow_rc_low@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 77.807 | deg | slow_rc_low vcm_ref=0.9 | 77.807 | 77.807 | met |

```
cmloop slow_rc_low vcm_ref=0.9: out_cm_v=0.90329, cm_dc_gain_db=21.055, cm_ugbw_mhz=9.5792, cm_pm_deg=77.807
row cm_pm, met: 77.8074 deg (at least 60) at slow_rc_low vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/cmloop@slow_rc_low@0.9/spec
```

### cmloop at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmloop --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmloop@slow_rc_low@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 72.689 | deg | slow_rc_low vcm_ref=1.1 | 72.689 | 72.689 | met |

```
cmloop slow_rc_low vcm_ref=1.1: out_cm_v=1.1014, cm_dc_gain_db=28.618, cm_ugbw_mhz=10.937, cm_pm_deg=72.689
row cm_pm, met: 72.6895 deg (at least 60) at slow_rc_low vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/cmloop@slow_rc_low@1.1/spec
```

### swing at VCM_REF 0.9 V

    signoff sim benches/crossings.toml swing --corner slow_rc_low --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/swing@slow_rc_low@0.9

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 426.82 | mV | slow_rc_low vcm_ref=0.9 | 426.82 | 426.82 | missed |

```
swing slow_rc_low vcm_ref=0.9: vd_before=-0.74925..0.8485, vd_after=-0.84849..0.74925, vcm_before=0.79177..0.90175, vcm_after=0.79174..0.90175, err_zero_pct=0.06838, cm_zero_v=0.90171, swing_positive_mv=426.84, swing_positive_cm_mv=426.84, swing_positive_error_mv=650.81, swing_negative_mv=426.82, swing_negative_cm_mv=426.82, swing_negative_error_mv=650.14, swing_mv=426.82
row swing, missed: 426.823 mV (at least 450) at slow_rc_low vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/swing@slow_rc_low@0.9/spec
```

### swing at VCM_REF 1.1 V

    signoff sim benches/crossings.toml swing --corner slow_rc_low --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/swing@slow_rc_low@1.1

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 356.13 | mV | slow_rc_low vcm_ref=1.1 | 356.13 | 356.13 | missed |

```
swing slow_rc_low vcm_ref=1.1: vd_before=-0.74688..0.84607, vd_after=-0.84599..0.74691, vcm_before=1.0252..1.0998, vcm_after=1.0253..1.0998, err_zero_pct=0.0884, cm_zero_v=1.0998, swing_positive_mv=356.26, swing_positive_cm_mv=584.22, swing_positive_error_mv=356.26, swing_negative_mv=356.13, swing_negative_cm_mv=584.53, swing_negative_error_mv=356.13, swing_mv=356.13
row swing, missed: 356.132 mV (at least 450) at slow_rc_low vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/swing@slow_rc_low@1.1/spec
```

### headroom over its own VCM_REF sweep

    signoff sim benches/crossings.toml headroom --corner slow_rc_low --schematic --samples 0 -j 1 --out build/crossings/headroom@slow_rc_low@own

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

```
headroom slow_rc_low: margin_tail_mv_vcm09=87.761, margin_x_mv_vcm09=125.66, margin_out_low_mv_vcm09=421.6, margin_out_high_mv_vcm09=443.04, margin_p_mv_vcm09=76.247, margin_ctrl_mv_vcm09=417.32, margin_sense_out_mv_vcm09=632.42, margin_sense_source_mv_vcm09=103.71, margin_tail_mv_vcm10=169.82, margin_x_mv_vcm10=119.73, margin_out_low_mv_vcm10=443.05, margin_out_high_mv_vcm10=345.03, margin_p_mv_vcm10=73.2, margin_ctrl_mv_vcm10=418.99, margin_sense_out_mv_vcm10=549.73, margin_sense_source_mv_vcm10=185.5, margin_tail_mv_vcm11=252.78, margin_x_mv_vcm11=105.61, margin_out_low_mv_vcm11=472.51, margin_out_high_mv_vcm11=246.51, margin_p_mv_vcm11=70.578, margin_ctrl_mv_vcm11=420.1, margin_sense_out_mv_vcm11=466.3, margin_sense_source_mv_vcm11=268.07, margin_min_mv=70.578
Not a sign-off. Schematic of weaktel; runs in build/crossings/headroom@slow_rc_low@own/spec
```

## fast_rc_high

### buffer at VCM_REF 0.9 V

    signoff sim benches/crossings.toml buffer --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/buffer@fast_rc_high@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.05185 | % | fast_rc_high vcm_ref=0.9 | 0.05185 | 0.05185 | met |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.05185 | % | fast_rc_high vcm_ref=0.9 | 0.05185 | 0.05185 | met |

```
buffer fast_rc_high vcm_ref=0.9: vd_before=9.0855e-13, vd_after=-0.099948, err_pct=0.05185
row func_tt, met: 0.05185 % (at most 0.5) at fast_rc_high vcm_ref=0.9
row func, met: 0.05185 % (at most 0.5) at fast_rc_high vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/buffer@fast_rc_high@0.9/spec
```

### buffer at VCM_REF 1.1 V

    signoff sim benches/crossings.toml buffer --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/buffer@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.0529 | % | fast_rc_high vcm_ref=1.1 | 0.0529 | 0.0529 | met |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.0529 | % | fast_rc_high vcm_ref=1.1 | 0.0529 | 0.0529 | met |

```
buffer fast_rc_high vcm_ref=1.1: vd_before=-1.0435e-12, vd_after=-0.099947, err_pct=0.0529
row func_tt, met: 0.0529 % (at most 0.5) at fast_rc_high vcm_ref=1.1
row func, met: 0.0529 % (at most 0.5) at fast_rc_high vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/buffer@fast_rc_high@1.1/spec
```

### cmfb at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmfb --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmfb@fast_rc_high@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 99.659 | ns | fast_rc_high vcm_ref=0.9 | 99.659 | 99.659 | met |
| Output CM overshoot after a 50 mV VCM_REF step, extracted macro | at most 9 | 1.5921 | % | fast_rc_high vcm_ref=0.9 | 1.5921 | 1.5921 | met |

```
cmfb fast_rc_high vcm_ref=0.9: settle_ns=99.659, overshoot_pct=1.5921
row cmfb_settle, met: 99.6588 ns (at most 300) at fast_rc_high vcm_ref=0.9
row cm_overshoot, met: 1.5921 % (at most 9) at fast_rc_high vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/cmfb@fast_rc_high@0.9/spec
```

### cmfb at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmfb --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmfb@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMFB settling to 1% after a 50 mV VCM_REF step; also shows the CM loop is stable | at most 300 | 95.775 | ns | fast_rc_high vcm_ref=1.1 | 95.775 | 95.775 | met |
| Output CM overshoot after a 50 mV VCM_REF step, extracted macro | at most 9 | 1.4613 | % | fast_rc_high vcm_ref=1.1 | 1.4613 | 1.4613 | met |

```
cmfb fast_rc_high vcm_ref=1.1: settle_ns=95.775, overshoot_pct=1.4613
row cmfb_settle, met: 95.7745 ns (at most 300) at fast_rc_high vcm_ref=1.1
row cm_overshoot, met: 1.4613 % (at most 9) at fast_rc_high vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/cmfb@fast_rc_high@1.1/spec
```

### loopgain at VCM_REF 0.9 V

    signoff sim benches/crossings.toml loopgain --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/loopgain@fast_rc_high@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 65.132 | dB | fast_rc_high vcm_ref=0.9 | 65.132 | 65.132 | met |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 72.811 | MHz | fast_rc_high vcm_ref=0.9 | 72.811 | 72.811 | met |
| Loop-gain phase margin after trim; extracted core | at least 60 | 79.682 | deg | fast_rc_high vcm_ref=0.9 | 79.682 | 79.682 | met |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 63.187 | dB | fast_rc_high vcm_ref=0.9 vdd=1.62 | 63.187 | 63.187 | met |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 65.132 | dB | fast_rc_high vcm_ref=0.9 vdd=1.98 | 65.132 | 65.132 | met |

```
loopgain fast_rc_high vcm_ref=0.9: dc_gain_db=65.132, ugbw_mhz=72.811, pm_deg=79.682, code=13, in_range=1, itest_ua=20.037, f135_mhz=338.87, f150_mhz=472.56
loopgain fast_rc_high vcm_ref=0.9 vdd=1.62: dc_gain_db=63.187, ugbw_mhz=72.02, pm_deg=79.715, code=13, in_range=1, itest_ua=20.037, f135_mhz=335.49, f150_mhz=467.8
loopgain fast_rc_high vcm_ref=0.9 vdd=1.98: dc_gain_db=65.132, ugbw_mhz=72.811, pm_deg=79.682, code=13, in_range=1, itest_ua=20.037, f135_mhz=338.87, f150_mhz=472.56
row dc_gain, met: 65.132 dB (at least 55) at fast_rc_high vcm_ref=0.9
row ugbw, met: 72.8107 MHz (at least 60) at fast_rc_high vcm_ref=0.9
row pm, met: 79.6823 deg (at least 60) at fast_rc_high vcm_ref=0.9
row dc_gain_low_supply, met: 63.1866 dB (at least 55) at fast_rc_high vcm_ref=0.9 vdd=1.62
row dc_gain_high_supply, met: 65.132 dB (at least 55) at fast_rc_high vcm_ref=0.9 vdd=1.98
Not a sign-off. Configured netlists; runs in build/crossings/loopgain@fast_rc_high@0.9/spec
```

### loopgain at VCM_REF 1.1 V

    signoff sim benches/crossings.toml loopgain --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/loopgain@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 64.877 | dB | fast_rc_high vcm_ref=1.1 | 64.877 | 64.877 | met |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 74.829 | MHz | fast_rc_high vcm_ref=1.1 | 74.829 | 74.829 | met |
| Loop-gain phase margin after trim; extracted core | at least 60 | 79.707 | deg | fast_rc_high vcm_ref=1.1 | 79.707 | 79.707 | met |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 58.507 | dB | fast_rc_high vcm_ref=1.1 vdd=1.62 | 58.507 | 58.507 | met |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 64.877 | dB | fast_rc_high vcm_ref=1.1 vdd=1.98 | 64.877 | 64.877 | met |

```
loopgain fast_rc_high vcm_ref=1.1: dc_gain_db=64.877, ugbw_mhz=74.829, pm_deg=79.707, code=13, in_range=1, itest_ua=20.037, f135_mhz=349.1, f150_mhz=486.49
loopgain fast_rc_high vcm_ref=1.1 vdd=1.62: dc_gain_db=58.507, ugbw_mhz=72.221, pm_deg=79.739, code=13, in_range=1, itest_ua=20.037, f135_mhz=334.42, f150_mhz=465.7
loopgain fast_rc_high vcm_ref=1.1 vdd=1.98: dc_gain_db=64.877, ugbw_mhz=74.829, pm_deg=79.707, code=13, in_range=1, itest_ua=20.037, f135_mhz=349.1, f150_mhz=486.49
row dc_gain, met: 64.8766 dB (at least 55) at fast_rc_high vcm_ref=1.1
row ugbw, met: 74.8288 MHz (at least 60) at fast_rc_high vcm_ref=1.1
row pm, met: 79.707 deg (at least 60) at fast_rc_high vcm_ref=1.1
row dc_gain_low_supply, met: 58.5073 dB (at least 55) at fast_rc_high vcm_ref=1.1 vdd=1.62
row dc_gain_high_supply, met: 64.8766 dB (at least 55) at fast_rc_high vcm_ref=1.1 vdd=1.98
Not a sign-off. Configured netlists; runs in build/crossings/loopgain@fast_rc_high@1.1/spec
```

### startup at VCM_REF 0.9 V

    signoff sim benches/crossings.toml startup --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/startup@fast_rc_high@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0 | us | fast_rc_high vcm_ref=0.9 | 0 | 0 | met |

```
startup fast_rc_high vcm_ref=0.9: supply_mismatch_pct=1.4123e-07, startup_us=0
row startup, met: 0 us (at most 20) at fast_rc_high vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/startup@fast_rc_high@0.9/spec
```

### startup at VCM_REF 1.1 V

    signoff sim benches/crossings.toml startup --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/startup@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a zero supply, no nodesets: supply at 90% to output CM within 50 mV | at most 20 | 0 | us | fast_rc_high vcm_ref=1.1 | 0 | 0 | met |

```
startup fast_rc_high vcm_ref=1.1: supply_mismatch_pct=4.8314e-07, startup_us=0
row startup, met: 0 us (at most 20) at fast_rc_high vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/startup@fast_rc_high@1.1/spec
```

### cmloop at VCM_REF 0.9 V

    signoff sim benches/crossings.toml cmloop --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/cmloop@fast_rc_high@0.9

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 79.449 | deg | fast_rc_high vcm_ref=0.9 | 79.449 | 79.449 | met |

```
cmloop fast_rc_high vcm_ref=0.9: out_cm_v=0.90368, cm_dc_gain_db=24.616, cm_ugbw_mhz=7.4728, cm_pm_deg=79.449
row cm_pm, met: 79.4488 deg (at least 60) at fast_rc_high vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/cmloop@fast_rc_high@0.9/spec
```

### cmloop at VCM_REF 1.1 V

    signoff sim benches/crossings.toml cmloop --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/cmloop@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 77.191 | deg | fast_rc_high vcm_ref=1.1 | 77.191 | 77.191 | met |

```
cmloop fast_rc_high vcm_ref=1.1: out_cm_v=1.1026, cm_dc_gain_db=29.262, cm_ugbw_mhz=7.9713, cm_pm_deg=77.191
row cm_pm, met: 77.1905 deg (at least 60) at fast_rc_high vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/cmloop@fast_rc_high@1.1/spec
```

### swing at VCM_REF 0.9 V

    signoff sim benches/crossings.toml swing --corner fast_rc_high --at vcm_ref=0.9 --samples 0 -j 1 --out build/crossings/swing@fast_rc_high@0.9

Failed: signoff sim exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 418.18 | mV | fast_rc_high vcm_ref=0.9 | 418.18 | 418.18 | missed |

```
swing fast_rc_high vcm_ref=0.9: vd_before=-0.74799..0.84634, vd_after=-0.8464..0.74796, vcm_before=0.83995..0.90534, vcm_after=0.841..0.90534, err_zero_pct=0.05166, cm_zero_v=0.90532, swing_positive_mv=418.33, swing_positive_cm_mv=577.22, swing_positive_error_mv=418.33, swing_negative_mv=418.18, swing_negative_cm_mv=577.06, swing_negative_error_mv=418.18, swing_mv=418.18
row swing, missed: 418.182 mV (at least 450) at fast_rc_high vcm_ref=0.9
Not a sign-off. Configured netlists; runs in build/crossings/swing@fast_rc_high@0.9/spec
```

### swing at VCM_REF 1.1 V

    signoff sim benches/crossings.toml swing --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/swing@fast_rc_high@1.1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output swing, the smaller side, output CM within 10 mV and buffer error within twice its zero-level value, VCM_REF 1.0 V | at least 450 | 492.09 | mV | fast_rc_high vcm_ref=1.1 | 492.09 | 492.09 | met |

```
swing fast_rc_high vcm_ref=1.1: vd_before=-0.74883..0.84793, vd_after=-0.84793..0.74883, vcm_before=1.0954..1.1044, vcm_after=1.0954..1.1044, err_zero_pct=0.05276, cm_zero_v=1.1044, swing_positive_mv=492.09, swing_positive_error_mv=492.09, swing_negative_mv=492.09, swing_negative_error_mv=492.09, swing_mv=492.09
row swing, met: 492.09 mV (at least 450) at fast_rc_high vcm_ref=1.1
Not a sign-off. Configured netlists; runs in build/crossings/swing@fast_rc_high@1.1/spec
```

### headroom over its own VCM_REF sweep

    signoff sim benches/crossings.toml headroom --corner fast_rc_high --schematic --samples 0 -j 1 --out build/crossings/headroom@fast_rc_high@own

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

```
headroom fast_rc_high: margin_tail_mv_vcm09=150.51, margin_x_mv_vcm09=183.17, margin_out_low_mv_vcm09=248.06, margin_out_high_mv_vcm09=704.46, margin_p_mv_vcm09=125.18, margin_ctrl_mv_vcm09=1.0642, margin_sense_out_mv_vcm09=1220.1, margin_sense_source_mv_vcm09=165.69, margin_tail_mv_vcm10=233.49, margin_x_mv_vcm10=179.31, margin_out_low_mv_vcm10=267.28, margin_out_high_mv_vcm10=605.75, margin_p_mv_vcm10=122.67, margin_ctrl_mv_vcm10=2.1802, margin_sense_out_mv_vcm10=1136.4, margin_sense_source_mv_vcm10=248.05, margin_tail_mv_vcm11=316.9, margin_x_mv_vcm11=174.94, margin_out_low_mv_vcm11=286.64, margin_out_high_mv_vcm11=507.05, margin_p_mv_vcm11=120.41, margin_ctrl_mv_vcm11=3.0451, margin_sense_out_mv_vcm11=1052.5, margin_sense_source_mv_vcm11=330.81, margin_min_mv=1.0642
Not a sign-off. Schematic of weaktel; runs in build/crossings/headroom@fast_rc_high@own/spec
```
