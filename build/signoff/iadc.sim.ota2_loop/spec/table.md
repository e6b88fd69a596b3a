| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| second-integrator OTA, differential loop, worst of its phases and of the step-2 hold | at least 60 | 74.444 | deg | tt | 74.444 | 74.444 | met on the schematic |
| second-integrator common-mode loop, worst of its phases and of the step-2 hold | at least 45 | 87.35 | deg | tt | 87.35 | 87.35 | met on the schematic |
