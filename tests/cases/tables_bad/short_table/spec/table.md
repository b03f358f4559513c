| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Half range of the trim mirror | at least 35 | 35.5 | % | fast_1p32V_70C | 35.5 | 37 | met |
