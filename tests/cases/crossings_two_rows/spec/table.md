| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Second row | at least 8 | 7 |  | ss_cold temp=85.0 vdd=1.32 vddd=1.32 | 7 | 7 | missed |
| First row | at least 8 | 8 |  | ss_cold temp=85.0 | 8 | 8 | met |
