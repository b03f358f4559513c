| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tree compliance | at most 2 | 0.69 | % | slow_1p08V_0C | 0.69 | 0.69 | met |
