| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias starts on a 10 us supply ramp | at least 1 | 1 | flag | ss_cold | 1 | 1 | met on the schematic (stretch) |
| vmid against vvar | at least -20, at most 20 | 0.47 | mV | ss_cold | 0.47 | 0.47 | met on the schematic (stretch) |
| bias block power | at most 0.8 | 0.5424 | mW | ss_cold | 0.5424 | 0.5424 | met on the schematic (stretch) |
| forced Vtune settled to 5 mV | at most 1 | 0.747 | us | ss_cold | 0.747 | 0.747 | met on the schematic (stretch) |
