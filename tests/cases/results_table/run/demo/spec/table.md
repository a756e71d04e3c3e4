| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain | at least 60 | 61.4 | dB | ss_cold | 61.4 | 65.2 | met |
| Residual offset, # of samples 3 | at most 2 | 2.3 | mV | ss_cold sample 2 | 0.8 | 2.3 | missed |
| SNDR on the model | at least 72 | 78.8 | dB | ff_hot | 78.8 | 81 | met |
| Stretch SNDR on the model | at least 78 | 78.8 | dB | ff_hot | 78.8 | 81 | met (stretch) |
| Step linearity \| zero step subtracted | at least -0.1, at most 0.1 | -0.05 | % | ss_cold gate_wire=30f temp=85 | -0.05 | 0.03 | met |
| Comparator decision time | at most 50 | 55 | ns | tt | 30 | 55 | missed |
