| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| March at every corner | at most 0 | 2 | bits | ss | 0 | 2 | FAIL |
| Clock to data out, slow corner | at most 3.5 | 3.0746 | ns | ss temp=70 | 2.1602 | 3.0746 | met on the schematic |
| Dynamic-node margin, every sample | at least 300 | 740.71 | mV | ff sample 2 | 740.71 | 801.5 | met on the schematic |
| Write margin, mean | at least 150 | 513.36 | mV | ss, mean of 50 samples | 513.36 | 513.36 | met on the schematic |
| Write margin, sigma | at most 367.5 | 35.83 | mV | ss, sigma of 50 samples | 35.83 | 35.83 | met on the schematic |
| Wake, stretch goal | at most 5 | 3.0187 | ns | ss | 1.3824 | 3.0187 | met on the schematic (stretch) |
| Model against transistors | at most 10 |  | % |  |  |  | not measured |
| Self-checking bench | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
