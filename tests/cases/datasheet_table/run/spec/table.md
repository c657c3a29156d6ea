| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band-pass gain at centre | at least -1.5, at most 1.5 | 0.5 | dB | tt | -0.1 | 0.5 | met on the schematic |
| Calibration done after enable, model | at most 40 | 39.5 | ms | tt | 37.8 | 39.5 | met on the schematic (stretch) |
| Mode gate on-resistance | at most 1000000 | 1.4e+05 | Ohm | ss_cold | 21446 | 1.4e+05 | met on the schematic |
