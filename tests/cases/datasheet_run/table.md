| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tuning: restorer output at the lowest code | at most 15 | 9.625 | MHz | ff_hot | 5.19 | 9.625 | met on the schematic |
| Calibration: carrier error after the search | at least -1, at most 1 | -0.62 | % | ss_cold | -0.62 | 0.41 | met on the schematic |
| Calibration, stretch: carrier error after the search | at least -0.5, at most 0.5 | -0.62 | % | ss_cold | -0.62 | 0.41 | not met (stretch) |
| Linearity: DNL, all 256 codes | at most 0.75 | 0.3 | LSB | ss_cold sample 1 | 0.1 | 0.3 | met |
| Model against transistors | at most 2 |  | % |  |  |  | not measured |
| Code 0 keeps the ring running | at least 3 | 5.19 | MHz | ss_cold | 5.19 | 9.625 | met on the schematic |
