| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 1 kHz, unity feedback, after trim; extracted core | at least 55 | 48.498 | dB | slow_cold vcm_ref=1.1 | 48.498 | 48.498 | missed on the schematic |
| Loop-gain unity-gain bandwidth after trim, worst corner; extracted core | at least 60 | 71.681 | MHz | slow_cold vcm_ref=1.1 | 71.681 | 71.681 | met on the schematic |
| Loop-gain phase margin after trim; extracted core | at least 60 | 81.186 | deg | slow_cold vcm_ref=1.1 | 81.186 | 81.186 | met on the schematic |
