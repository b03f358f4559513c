| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core temperature coefficient | at most 400 | 340 | ppm/C | fast_1p32V_70C | 90 | 340 | met |
