| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first-integrator OTA, differential loop under its integrator load, worse of the two phases | at least 60 | 76.726 | deg | tt | 76.726 | 76.726 | met on the schematic |
| first-integrator common-mode loop, worse of the two phases | at least 45 | 88.509 | deg | tt | 88.509 | 88.509 | met on the schematic |
