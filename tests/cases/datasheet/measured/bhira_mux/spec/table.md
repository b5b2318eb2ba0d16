| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst on-resistance error of the Verilog-A model against the transistors over the signal range | at most 10 | 6.3 | % | slow | 2.1 | 6.3 | met |
| worst setup slack, slow corner | at least 0 | 3.1 | ns | tt | 3.1 | 3.1 | met |
