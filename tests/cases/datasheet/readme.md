# bhira-mux

## Mismatch and crossings

`make mismatch` runs 30 fixed seeds.

| figure | mean | sigma | worst | limit |
|---|---|---|---|---|
| peak glitch (mV) | 1.31 | 0.04 | 1.39 | 20 |
| static VHV current (uA) | 5.66 | 0.21 | 6.11 | 20 |

`make crossings` runs the row benches.
