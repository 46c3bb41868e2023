| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC error, two points | at most 0.4 | 0.0379 | % | ff_hot_lowv vin_fs=0.8 | 0.0121 | 0.0379 | met on the schematic |
| Residue error, nominal devices | at most 6 | 7.25 | mV | ff_hot_lowv | 7.25 | 7.25 | missed on the schematic |
