| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Preamplifier gain from the core's inputs to the latch, after auto-zero | at least 40 | 44.235 | V/V | fast_hot | 44.235 | 91.094 | met |
