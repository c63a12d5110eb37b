| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 1.71 | dBm | ss_cold_top | 1.71 | 1.71 | missed on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 3.5636 |  | ss_cold_top | 3.5636 | 3.5636 | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7136 | V | ss_cold_top | 1.7136 | 1.7136 | missed on the schematic |
| drain_efficiency_stretch | at least 30 | 29.902 | % | ss_cold_top | 29.902 | 29.902 | missed on the schematic (stretch) |
