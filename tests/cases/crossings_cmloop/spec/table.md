| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CM loop phase margin, Tian probe in CTRL between the CMFB diode and the load gates, code 1000 | at least 60 | 82.69 | deg | slow_cold vcm_ref=0.9 | 82.69 | 82.69 | met on the schematic |
