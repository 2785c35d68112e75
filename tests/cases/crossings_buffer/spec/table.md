| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 | 0.39342 | % | slow_cold vcm_ref=1.1 | 0.39342 | 0.39342 | met on the schematic |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 | 0.39342 | % | slow_cold vcm_ref=1.1 | 0.39342 | 0.39342 | met on the schematic |
