| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest output | at most 1.89 | 1.8037 | V | ff_hot | 1.801 | 1.8037 | met on the schematic |
| Lowest output | at least 1.71 | 1.6996 | V | ss_hot | 1.6996 | 1.7997 | missed on the schematic |
