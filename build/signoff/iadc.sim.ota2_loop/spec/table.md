| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| second-integrator OTA, differential loop, worst of its phases and of the step-2 hold | at least 60 | 74.344 | deg | tt | 74.344 | 74.344 | met on the schematic |
| second-integrator common-mode loop, worst of its phases and of the step-2 hold | at least 45 | 87.362 | deg | tt | 87.362 | 87.362 | met on the schematic |
