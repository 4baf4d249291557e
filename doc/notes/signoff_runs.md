# Sign-off run failures

## 1. Failures met and their fixes

Three sign-off runs of clean clones failed for the project's own reasons. The table below lists each cause with its fix.

| Run of commit | Failure | Cause | Fix |
|---------------|---------|-------|-----|
| 6396639 | divider bench stopped at every corner | its decks use bias_beta and bias_track, which its cell list in the sign-off configuration did not name, so ngspice met an unknown subcircuit | the cell list names both, and `spice.cells` now stops a bench with the names of the blocks missing from its sign-off netlist |
| 8b867c8 | divider bench timed out at fast | its 16-minute limit was three times its time alone (310 s), but the loaded run took 973 s | every bench's `minutes` is three times its time in a loaded sign-off run |
| 43745a6 | isf bench stopped at every corner | the new check took the empty cell list of the isf coil deck for every block | an empty list means no block, and only a missing list means all blocks; `signoff sim ... isf --corner typ` then met both phase-noise rows |
