| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 63.451 | dB | fast_rc_high vcm_ref=1.1 | 63.451 | 63.451 | met on the schematic |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 74.61 | MHz | fast_rc_high vcm_ref=1.1 | 74.61 | 74.61 | met on the schematic |
| Loop-gain phase margin after trim; extracted core | at least 60 | 81.004 | deg | fast_rc_high vcm_ref=1.1 | 81.004 | 81.004 | met on the schematic |
| Differential loop gain at 1 kHz after trim, 1.62 V, VCM_REF 0.9 and 1.1 V | at least 55 | 54.2 | dB | fast_rc_high vcm_ref=1.1 vdd=1.62 | 54.2 | 54.2 | missed on the schematic |
| Differential loop gain at 1 kHz after trim, 1.98 V, VCM_REF 0.9 and 1.1 V | at least 55 | 63.451 | dB | fast_rc_high vcm_ref=1.1 vdd=1.98 | 63.451 | 63.451 | met on the schematic |
