| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest output | at most 1.89 | 1.8037 | V | ff_hot | 1.801 | met |
