| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Half range of the trim mirror | at least 35 | 35.5 | % | fast_1p32V_70C | 35.5 | 37 | met |
| Current from iset with en low | at most 0.1 | 0.003 | nA | fast_1p32V_70C | 0.0002 | 0.003 | met |
