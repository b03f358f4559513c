| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output error at mid-scale code | at most 35 | 4 | % | slow_1p08V_0C | 1 | 4 | met |
| Output error after trim | at most 5 | 3.2 | % | slow_1p08V_0C | 0.5 | 3.2 | met |
| Temperature coefficient | at most 400 | 300 | ppm/C | fast_1p32V_70C | 50 | 300 | met |
| Temperature coefficient at typical, stretch | at most 180 | 100 | ppm/C | typ_1p20V_27C | 100 | 100 | met (stretch) |
| Line sensitivity | at most 4 | 3 | %/V | slow_1p08V_0C | 1 | 3 | met |
| Branch mismatch sigma | at most 1.5 | 0.8 | % | typ_1p20V_27C, mean of 3 samples | 0.8 | 0.8 | met |
| Sink change | at most 2 | 0.7 | % | slow_1p08V_0C | 0.7 | 0.7 | met |
| Source change | at most 2 | 0.01 | % | slow_1p08V_0C | 0.01 | 0.01 | met |
| Settling after a 10 us ramp | at most 100 | 90 | us | fast_1p32V_70C | 40 | 90 | met |
| Smallest output after a 10 us ramp | at least 125 | 230 | nA | slow_1p08V_0C | 230 | 245 | met |
| Settling after a 1 ms ramp | at most 100 | 0 | us | typ_1p20V_27C | 0 | 0 | met |
| Smallest output after a 1 ms ramp | at least 125 | 228 | nA | fast_1p32V_70C | 228 | 241 | met |
| Own power | at most 1.5 | 1.1 | uW | typ_1p20V_27C | 1.1 | 1.1 | met |
| Model against transistors | at most 2 |  | % |  |  |  | not measured |
| Trim code chosen | at least 2, at most 61 | 36 |  | slow_1p08V_0C | 24 | 36 | met |
| Core current | at least 37, at most 78 | 55 | nA | fast_1p32V_70C | 45 | 55 | met |
| Temperature coefficient over samples | at most 400 | 600 | ppm/C | typ_1p20V_27C sample 3 | 100 | 600 | missed |
| Common sigma over mean | at most 0.03 | 0.025 |  | typ_1p20V_27C, sigma/mean of 3 samples | 0.025 | 0.025 | met |
| Output with en low | at most 1 | 0.2 | nA | fast_1p32V_70C | 0.005 | 0.2 | met |
| Settling after en rises | at most 100 | 105 | us | fast_1p32V_70C | 80 | 105 | missed |
