| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency reached (schematic) | at least 4.75 | 4.9 | GHz | ss | 4.9 | 5.5 | met on the schematic |
| reference spur (schematic) | at most -32 | -30 | dBc | ss | -50 | -30 | missed on the schematic |
| reference spur (schematic) | at most -35 | -30 | dBc | ss | -50 | -30 | missed on the schematic (stretch) |
| power at 4.75 GHz (model) | at most 16 | 2.5 | mW | tt | 2.5 | 2.5 | met on the schematic |
| runs that fail to start (schematic) | at most 0 | 1 |  | ss | 0 | 1 | missed on the schematic |
