| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| on-resistance, worst over a 0.5 to 4.5 V signal, extracted core | at most 400 | 187.58 | ohm | fast | 164.07 | met on the schematic |
