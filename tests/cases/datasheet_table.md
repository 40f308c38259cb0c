| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tuned edge | at least 4.8, at most 5.2 | 5.073 | MHz | slow_hot | 5.003 | 5.073 | met on the schematic |
| Tuned edge under mismatch | at least 4.8, at most 5.2 | 5.083 | MHz | slow_hot sample 1 | 4.991 | 5.083 | met on the schematic |
| Input noise | at most 50 |  | nV/rtHz |  |  |  | not measured |
