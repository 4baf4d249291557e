| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vtune_lo threshold about 0.8 V | at least 0.7, at most 0.9 | 0.729 | V | slow | 0.729 | 0.823 | met on the schematic |
| gain through zero against +-500 ps | at most 5 | 36.2 | % | slow | 20.9 | 36.2 | unmet on the schematic |
| reference spur at the output | at most -45 | -81.3 | dBc | typ sample 2 | -92.1 | -81.3 | met on the schematic |
