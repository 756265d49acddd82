| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tuning: restorer output at the lowest code | at most 15 | 9.625 | MHz | ff_hot | 5.19 | 9.625 | met |
| Calibration: carrier error after the search | at least -1, at most 1 | -0.62 | % | ss_cold | -0.62 | 0.41 | met on the schematic |
| Calibration, stretch: carrier error after the search | at least -0.5, at most 0.5 | -0.62 | % | ss_cold | -0.62 | 0.41 | missed (stretch) |
| Linearity: DNL, all 256 codes | at most 0.75 | 0.3 | LSB | ss_cold sample 1 | 0.1 | 0.3 | met |
| Power: VDD, ladder reference and bias currents together, 28.5 MHz, modulating | at most 0.9 | 0.8548 | mA | tt | 0.8548 | 0.8548 | met on the schematic |
| Model against transistors | at most 2 |  | % |  |  |  | not measured |
| Logic: self-checking bench of the search around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic flow: worst setup slack over the slow and fast corners | at least 0 | 3.645 | ns | tt | 3.645 | 3.645 | met |
| Code 0 keeps the ring running | at least 3 | 5.19 | MHz | ss_cold | 5.19 | 9.625 | met |
| Highest TANK voltage over the pattern | at most 5.5 | 4.02 | V | ff_hot | 3.3 | 4.02 | met on the schematic |
| Lowest TANK voltage over the pattern | at least -0.3 | -0.21 | V | ss_cold | -0.21 | -0.05 | met on the schematic |
