| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| March at every corner | at most 0 | 1 | bits | ss | 0 | 1 | missed |
| March with mismatch | at most 0 | 0 | bits | ff sample 1 | 0 | 0 | met |
| Clock to data out, slow corner | at most 3.5 | 2.198 | ns | ss temp=0 | 2.072 | 2.198 | met |
| Output hold, slow and fast corners | at least 0.1 | 0.531 | ns | ff temp=0 | 0.531 | 0.906 | met |
| Standby current | at most 1000 | 44.06 | nA | ff | 44.06 | 44.06 | met |
| Bits lost through standby | at most 0 | 0 | bits | ff | 0 | 0 | met |
| Wake, stretch goal | at most 5 | 3.314 | ns | ss | 2.094 | 3.314 | met (stretch) |
| Supply power | at most 2.5 | 1.39 | mW | tt | 1.39 | 1.39 | met |
| Model against transistors | at most 10 | 1.8131 | % | ss | 0.1992 | 1.8131 | met |
