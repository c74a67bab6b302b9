# VDDM charge by block

Written by `make charge` (benches/charge_record.tcl) from the charge bench's run; not edited by hand.

| | |
|---|---|
| command | `signoff sim signoff/revlo.toml charge --corner tt --out build/charge/sim` |
| date | 2026-12-25 11:03 UTC |
| run at | commit 41d187b |
| CPU time | 55 s (user and system, the whole command) |
| netlist | columns on the schematic leaves with the drawn bit-line wiring (spice/revlo_bitline.spice); timer, decoder, logic and level shifters as in the power bench |
| reads | 4 reads checked, 0 wrong |

The bench runs the power bench's stimulus, loads and window (20 to 180 ns at tt, 1.2 V, 27 C: four writes at 50 MHz, each flipping every bit of its word to aa, and four reads) on a copy of the macro in which each VDDM block takes VDDM through its own 0 V source. The power row itself runs on the extracted column.

| Block | Average (uA) | Write 1 (pC) | Write 0 (pC) | Read 1 (pC) | Read 0 (pC) |
|---|---|---|---|---|---|
| Read timer | 4.67 | 0.0826 | 0.0826 | 0.1041 | 0.1041 |
| Cells (8 a column) | 15.98 | 0.0696 | 0.0461 | 0.0441 | -0.0001 |
| Write driver output (MPB2) | 80.83 | 0.8157 | 0.0000 | -0.0074 | 0.0000 |
| Rest of revlo_prewd | 13.30 | 0.0177 | 0.0491 | 0.0522 | 0.0139 |
| Sense amplifier | 6.33 | 0.0205 | 0.0156 | 0.0134 | 0.0139 |
| All blocks | 121.11 | | | | |

A column block's charge is per column and cycle, the mean over the columns and cycles of that kind. The timer's is per cycle and does not depend on the data. Averages are summed over the eight columns. Per cycle the macro draws 4.220 pC in a write and 0.624 pC in a read. The blocks sum to 121.11 uA and the bench's own VDDM source gives 121.11 uA (0.0000% apart; the post script fails above 0.1%).

A cycle runs from one falling clock edge to the next, as in the stimulus, so the restore after an operation lands in the cycle that follows it. In the power pattern every column reads the value it was just written, so a read 1 cycle carries the write driver's WBN restore after writing a 1, and a write 0 cycle carries the RBL precharge after reading a 0.

## By column (uA)

| Column | Cells | MPB2 | Rest of revlo_prewd | Sense amplifier |
|---|---|---|---|---|
| 0 | 1.15 | 0.00 | 1.58 | 0.74 |
| 1 | 2.84 | 20.21 | 1.75 | 0.85 |
| 2 | 1.15 | 0.00 | 1.58 | 0.74 |
| 3 | 2.84 | 20.21 | 1.75 | 0.85 |
| 4 | 1.15 | 0.00 | 1.58 | 0.74 |
| 5 | 2.84 | 20.21 | 1.75 | 0.85 |
| 6 | 1.15 | 0.00 | 1.58 | 0.74 |
| 7 | 2.84 | 20.21 | 1.75 | 0.85 |

## Power row at this commit

141.52 uA from the power bench on the extracted column (`signoff sim signoff/revlo.toml power --corner tt`, 68 s of CPU).

