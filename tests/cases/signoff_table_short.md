| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 1.71 | dBm | missed on the schematic |
