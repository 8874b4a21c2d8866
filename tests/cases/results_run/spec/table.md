| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Channel loss | at least 15 | 15.15 | dB | tt | 15.15 | 15.15 | met on the schematic |
| PRBS7 bit errors, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bits compared | at least 254 | 296 | bits | ss | 296 | 304 | met on the schematic |
| Eye height, slow | at least 60 | 236.36 | mVppd | ss | 236.36 | 236.36 | met on the schematic |
| Eye width, slow | at least 0.4 | 0.848 | UI | ss | 0.848 | 0.848 | met on the schematic |
| Eye height | at least 60 | 236.36 | mVppd | ss | 236.36 | 274.73 | met on the schematic (stretch) |
| Eye width | at least 0.4 | 0.848 | UI | ss | 0.848 | 0.92 | met on the schematic (stretch) |
| Latency, slow | at most 24 | 14.301 | UI | ss | 14.301 | 14.301 | met on the schematic |
| Energy | at most 1 | 0.19803 | pJ/bit | tt | 0.19803 | 0.19803 | met on the schematic |
| Model against lane | at most 20 | 8.0461 | % | ff | 1.4959 | 8.0461 | met on the schematic |
| Peaking, slow | at least 12 | 17.861 | dB | ss | 17.861 | 17.861 | met on the schematic |
| Slicer offset | at most 10 | 5.2934 | mV | ff | 3.7673 | 5.2934 | met on the schematic |
| Front-end offset | at most 10 | 7.0049 | mV | ff | 3.4766 | 7.0049 | met on the schematic |
| PI step, slow | at most 3 | 2.4536 | ps | ss | 2.4536 | 2.4536 | met on the schematic |
| PI INL, slow | at most 6 | 1.5372 | ps | ss | 1.5372 | 1.5372 | met on the schematic |
| Model eye, slow | at least 60 | 240.02 | mV | ss | 240.02 | 240.02 | met on the schematic |
| Margin | at least 0.25 | 0.39 | UI | ff | 0.39 | 0.44 | met on the schematic (stretch) |
| Margin with noise | at least 0.25 | 0.161 | UI | ff | 0.161 | 0.348 | missed on the schematic (stretch) |
| CDR lock | at most 4 | 2.5 | us | ff | 1.25 | 2.5 | met on the schematic (stretch) |
