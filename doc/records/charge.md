# VDDM charge by block

Written by `make charge` (benches/charge_record.tcl) from the charge bench's run; not edited by hand.

| | |
|---|---|
| command | `signoff sim signoff/revlo.toml charge --corner tt --out build/charge/sim` |
| date | 2026-12-25 09:31 UTC |
| run at | commit ffea7e2 |
| CPU time | 79 s (user and system, the whole command) |
| netlist | columns on the schematic leaves with the drawn bit-line wiring (spice/revlo_bitline.spice); timer, decoder, logic and level shifters as in the power bench |
| reads | 4 reads checked, 0 wrong |

The bench runs the power bench's stimulus, loads and window (20 to 180 ns at tt, 1.2 V, 27 C: four writes at 50 MHz, each flipping every bit of its word to aa, and four reads) on a copy of the macro in which each VDDM block takes VDDM through its own 0 V source. The power row itself runs on the extracted column.

| Block | Average (uA) | Write 1 (pC) | Write 0 (pC) | Read 1 (pC) | Read 0 (pC) |
|---|---|---|---|---|---|
| Read timer | 4.87 | 0.0829 | 0.0829 | 0.1119 | 0.1119 |
| Cells (8 a column) | 15.92 | 0.0702 | 0.0464 | 0.0430 | -0.0005 |
| Write driver output (MPB2) | 83.58 | 0.8492 | 0.0000 | -0.0134 | 0.0000 |
| Rest of revlo_prewd | 19.78 | 0.0280 | 0.0739 | 0.0753 | 0.0206 |
| Sense amplifier | 6.34 | 0.0207 | 0.0155 | 0.0135 | 0.0136 |
| All blocks | 130.48 | | | | |

A column block's charge is per column and cycle, the mean over the columns and cycles of that kind. The timer's is per cycle and does not depend on the data. Averages are summed over the eight columns. Per cycle the macro draws 4.498 pC in a write and 0.721 pC in a read. The blocks sum to 130.48 uA and the bench's own VDDM source gives 130.48 uA (0.0000% apart; the post script fails above 0.1%).

A cycle runs from one falling clock edge to the next, as in the stimulus, so the restore after an operation lands in the cycle that follows it. In the power pattern every column reads the value it was just written, so a read 1 cycle carries the write driver's WBN restore after writing a 1, and a write 0 cycle carries the RBL precharge after reading a 0.

## By column (uA)

| Column | Cells | MPB2 | Rest of revlo_prewd | Sense amplifier |
|---|---|---|---|---|
| 0 | 1.15 | 0.00 | 2.36 | 0.73 |
| 1 | 2.83 | 20.90 | 2.58 | 0.86 |
| 2 | 1.15 | 0.00 | 2.36 | 0.73 |
| 3 | 2.83 | 20.90 | 2.58 | 0.85 |
| 4 | 1.15 | 0.00 | 2.36 | 0.73 |
| 5 | 2.83 | 20.90 | 2.58 | 0.86 |
| 6 | 1.15 | 0.00 | 2.36 | 0.73 |
| 7 | 2.83 | 20.90 | 2.58 | 0.86 |

## Power row at this commit

Not run: the drawn column does not match its schematic at this commit, so its extraction is not current (`signoff extract signoff/revlo_column.toml revlo_column`: FAIL  revlo_column: the layout does not match the schematic: cap_mim_m3_1: 17 in the layout, 9 in the schematic (parallel ones as one) and more).

