| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC error, two points | at most 0.4 | 0.0456 | % | ss_hot_lowpass vin_fs=-0.9 | 0.0222 | 0.0456 | met on the schematic |
| Residue error, nominal devices | at most 6 | 2.03 | mV | ss_hot_lowpass | 2.03 | 2.03 | met on the schematic |
