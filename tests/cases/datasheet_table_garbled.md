| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tuning: restorer output at the lowest code | at most 15 | 9.625 | MHz | ff_hot | 5.19 | 9.625 | met |
| Calibration: carrier error after the search | at least -1, at most 1 | -0.62 | % | ss_cold | -0.62 | met |
