| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| on-resistance, worst over a 0.5 to 4.5 V signal, extracted core | at most 400 | 187.58 | ohm | fast | 164.07 | 187.58 | met on the schematic |
| off-isolation from bus to element for a 4 Vpp burst at 3.5 MHz, extracted core | at least 40 | 69.217 | dB | fast | 69.217 | 70.183 | met on the schematic |
| worst on-resistance error of the Verilog-A model against the transistors over the signal range | at most 10 |  | % |  |  |  | not measured |
