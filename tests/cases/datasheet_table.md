| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC error, OSR 32, two points, every corner | at most 0.4 | 0.0595 | % | ss_cold vin_fs=-0.9 | 0.00541 | 0.0595 | met on the schematic |
| Phase margin, integrator OTA differential loop | at least 55 | 80.61 | deg | ss_cold | 80.61 | 86.58 | met on the schematic |
| Residue error, extracted quantizer core, two samples a corner | at most 6 | 5.5713 | mV | ss_cold sample 1 | 1.8254 | 5.5713 | met |
| Adder settling at the top-plate opening | at most 0.5 |  | % |  |  |  | not measured |
