| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| larger deviation of R2a/R1 and R2b/R1 from 11, at 0.25 uA per string | at most 0.5 | 5.8695e-10 | % | ff_hot | 2.1362e-10 | 5.8695e-10 | met |
