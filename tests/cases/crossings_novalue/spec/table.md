| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical | at most 0.5 |  | % |  |  |  | not measured |
| Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | at most 0.5 |  | % |  |  |  | not measured |
