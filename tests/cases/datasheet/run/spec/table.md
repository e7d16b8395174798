| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF error after trim, 27 C, every mismatch sample | at least -2, at most 2 | -1.25 | mV | tt temp=27 sample 2 | -1.25 | 1 | met on the schematic |
| Untrimmed VREF spread, 27 C (reported) | no limit | 8.5 | mV | tt temp=27, sigma of 3 samples | 8.5 | 8.5 | measured on the schematic (stretch) |
| Temperature coefficient, box method | at most 70 | 21.75 | ppm/C | ss | 19.5 | 21.75 | met on the schematic |
| PSRR at 10 kHz | at least 40 | 45.25 | dB | ss | 45.25 | 47.5 | met on the schematic |
| Verilog-A model against transistors | at most 1 |  | mV |  |  |  | not measured |
| Final mean VREF of the wake-up run | at least 0.55, at most 0.65 | 0.604 | V | tt | 0.602 | 0.604 | met on the schematic |
