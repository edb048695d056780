| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|VGS\| of any device | at most 5.5 | 6.4356 | V | ff_hot | 5.5005 | 6.4356 | missed |
| Highest output | at most 1.89 | 1.8037 | V | ff_hot | 1.801 | 1.8037 | met |
