| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settled output frequency error | <= 100 | 2.49 | ppm |
