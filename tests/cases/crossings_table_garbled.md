| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vmid against vvar | at least -20, at most 20 | 0.47 | mV | ss_cold
