| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pole frequency at the nominal tuning current | at least 17, at most 23 | 18 | MHz | slow_cold | 18 | 22 | met on the schematic |
