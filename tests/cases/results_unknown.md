| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Widest output | at most 1.89 | 1.8037 | V | ff_hot | 1.801 | 1.8037 | met on the schematic |
