| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settled output frequency error, transistor loop, typical corner | <= 100 | 2.49 | ppm | tt | 2.49 | 2.49 | pass |
| reference spur at 1200 MHz in the closed-loop transistor run | <= -32 | -30.7 | dBc | tt | -31.5 | -30.7 | pending |
