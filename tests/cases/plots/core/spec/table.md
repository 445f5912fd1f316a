| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quadrature of the extracted core | at least -3, at most 3 | -1.76 | deg | tt | -1.76 | 1.73 | met |
| largest distance to a substrate tie | at most 20 | 2.9 | um | tt | 2.9 | 2.9 | met |
