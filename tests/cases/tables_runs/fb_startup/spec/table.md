| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core settling after a 10 us ramp | at most 100 | 80 | us | typ_1p20V_27C | 36 | 80 | met |
