# Revlo

Revlo is a 64-bit SRAM macro, 8 words by 8 bits, on SKY130, for the always-on domain of an
implantable or wearable monitor. It is built around the 13T dual-driven separated-feedback
bitcell: the stored bit Q is driven by two inverters from two separate inverse nodes QB1 and QB2,
which in turn are driven from two weak feedback nodes A and B, so that a charge strike on any one
internal feedback node is meant to leave Q, which is what is read, in place. Its main figure is
zero read errors after a 500 fC strike on any internal feedback node at 1.14 V. A test mode runs a
March C- self-test for a production tester.

Rails: the array rail VDDM runs from 1.14 to 1.89 V, the logic rail VDDL from 1.62 to 1.98 V.
Temperature 0 to 70 C. Inputs are latched while CLK is low; one access per 50 MHz cycle, the
access in the high phase. Read data Q hold the last read through writes and idle cycles.

## Block diagram

```
            VDDL                                      VDDM
 CLK ──[kit buf_8]── CLKI ─┬──────────────────────┬───────────────────────────────┐
 A2..A0 D7..D0 WE RE TM    │                      │                               │
   │                       ▼                      ▼                               ▼
   └──► revlo_logic ──AI──► revlo_decoder ──RWL[7:0], WWL[7:0]──► 8 x revlo_column ┐
        (d_cosim: latches,   (NAND 3-to-8,                         ( 8 x revlo_bitcell │
         RD = RE & !WE,       CLK and RD/WR in                       revlo_prewd       │
         WR = WE, test mux,   the last NAND)                         revlo_sa )        │
         March C- self-test)                                             ▲   SO/SOB    │
        ──DI──────────────────────────────────────────────────────────────┘    │       │
        ──RD──► revlo_timer ──SAE (replica wordline, replica stack, dummy RBL)─┘       │
   Q7..Q0 ◄── 8 x revlo_ls (VDDM -> VDDL level shifter, holds while SO = SOB = 0) ◄───┘
   DONE FAIL FA2..FA0 ◄── revlo_logic                 VREF (bench, VDDM - 0.15 V) ──► revlo_sa
```

Sources: leaf cells as xschem schematics in `cells/` (netlisted by `make`), with the reason for
each size beside its device; hand-written SPICE above them in `spice/` (`revlo_column.spice`,
`revlo_macro.spice`, `revlo_logic.spice`); the logic in `rtl/` (SystemVerilog, run in ngspice
through d_cosim with Icarus Verilog); benches in `benches/` (plain ngspice decks, Tcl measurement
scripts, and `stim.tcl`, which generates the pin stimulus); tests of the measurement scripts in
`tests/`; the drawn column in `layout/` (a Magic Tcl script, built by `make layout`). Design
notes: `doc/design_review.rst` (the review findings and how each is shown), `doc/failures.md`
(design failures, cause and fix), `doc/revlo_timer.md` (the read timer).

## The bitcell

The cell keeps the 13 transistors of the dual-driven separated-feedback cell and their roles. In
hold one of the feedback nodes floats: B in a stored 1 settles at 2 to 17 mV, and A in a stored 0
at a few millivolts with WBL idling at 0 V, or at 54 to 88 mV under continuous writes of a 1 to
another word. So the cell is sized for N1/N2 off in a stored 1, and a MIM capacitor on A keeps a
500 fC strike from pulling A far enough to turn P1/P2 on. The sizes came from three attempts,
which `doc/failures.md` records case by case.

| device | type | W / L (um) | role |
|---|---|---|---|
| P1, P2 | pfet_01v8 | 2.0 / 0.25 | restore QB1, QB2 from A; weak at ff 70 C when A is struck |
| N1, N2 | nfet_01v8 | 2.0 / 0.15 | pull QB1, QB2 down from B; win the write of a 1 |
| P3, P4 | pfet_01v8_hvt | 6.0 / 0.15 | hold Q high against a QB node left high by a strike |
| N3, N4 | nfet_01v8 | 0.42 / 2.5 | pull Q down; long, so a stuck QB node costs Q little |
| P5 | pfet_01v8_lvt | 0.42 / 0.8 | ties A to Q; slow, so that a QB2 struck low is restored first |
| N5 | nfet_01v8 | 0.42 / 2.0 | ties B to Q |
| N6, N7 | nfet_01v8_lvt | 2.0 / 0.15, 1.26 / 0.15 | write A and B from WBL |
| N8 | nfet_01v8 | 0.42 / 0.15 | read Q onto RBL |
| CA1, CA2 | MIM m3, m4 | 15.5 x 11.5, 15.5 x 15.5 | 0.86 pF on A |
| CB | MIM m3 | 3.0 x 3.0 | 20 fF on B |

The capacitor is the price of the hardness. Drawn, the cell with its capacitors is 50.37 x 16.31
um, and its pitch in the column is 54.1 x 18.31 um (991 um2 a bit, of which 427 um2 is MIM
dielectric). It also costs current: every bit written from 0 to 1 charges the 0.86 pF from VDDM,
which keeps the average VDDM current above its limit (below).

## Results

Run 7 is the CI run of commit a442ea8 (`.ci/run` on a clean clone beside the project, empty HOME,
2026-12-24): `signoff run signoff/revlo.toml` ended SIGNOFF OPEN (1603 s on 8 cores, 10,714 s of
CPU user and 108 s system), with the planted fault caught, and `signoff run
signoff/revlo_column.toml` SIGNOFF PASS (74 s, 412 s of CPU); CI took 1690 s in all. Run 6, of
commit e4206a0 with the same benches and circuits, gave the same figures in 2009 s and 13,224 s
of CPU. The macro benches simulate the extracted column (capacitance only) with every other block
from its schematic; the margin and leakage benches use the schematic leaves, with the drawn
bit-line wiring (`spice/revlo_bitline.spice`) on the margin bench's column. Runs 1 to 5 are in the failures
log: run 1 ended FAIL on a margin check and a fault that no longer reached the macro, run 2 was
the first OPEN, runs 3 and 4 tried looser simulator tolerances, which failed ff, and run 5
(commit 338973c) went back to the default tolerances. The state of each row is in
`signoff/pending`.

| row | figure | limit | run 7 (worst over its corners) | where | state |
|---|---|---|---|---|---|
| function_typical | checkerboard and inverse, wrong bits | 0 | 0 | tt 1.2 / 1.8 V, 27 C | met |
| function | same, every corner at its rails | 0 | 0 | tt, ss, ff, fs, sf | met |
| pattern_1v14 | same, VDDM 1.14 V, VDDL 1.62 and 1.98 V | 0 | 0 | all five corners | met |
| march | March C- self-test passes | 1 | 1 | all five corners | met |
| strike_qb1 | 500 fC on QB1: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| strike_qb2 | 500 fC on QB2: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| strike_a | 500 fC on A: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| strike_b | 500 fC on B: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| access | clock edge to valid Q | 8 ns | 7.40 ns (VDDL 1.62 V), 6.59 ns (1.98 V) | ss 1.14 V, 0 C | met |
| read_margin_ratio / _mean | 60 mismatch samples: sigma/mean, mean | 1/6, 0 mV | 0.099, 157.3 mV | ss 1.14 V, 0 C | met |
| write_time_ratio / _mean | write slack to 10 ns: sigma/mean, mean | 1/6, 0 ns | 0.049, 3.53 ns | ss 1.14 V, 0 C | met |
| leakage | array VDDM current in hold, per bit | 4 nA | 0.643 nA | ff 1.2 V, 70 C | met |
| vddm_current | average VDDM current, write and read at 50 MHz | 150 uA | 197.2 uA | tt 1.2 V, 27 C | not met |
| pattern_1v08 (stretch) | checkerboard and inverse at VDDM 1.08 V | 0 | 100 at ss, 0 elsewhere | all five corners | not met |
| model, logic and flow rows | | | not measured | | not built yet |

Each strike figure counts the wrong bits of eight cases (QB1, QB2, A and B, each in both stored
states, from the hold start and from write traffic of the other value to another word), struck
on the extracted columns 0 to 3 and on columns 4 to 7 built from the schematic leaves. Each word
is read one cycle after its strikes and again after a 50 s hold with the clock stopped. The
bench prints for every case the injected charge (499 to 543 fC), the struck node's peak, the
start levels of Q, A and B, RBL at the sense edge and the worst Q before the read.

The margin bench searches each sample's offset 50 mV either side of its read-1 gap in six steps
(150 mV in eight if that finds no bracket), at steps of at most 0.2 ns; on three samples this
moved the read margin by at most 0.42 mV and the write slack by at most 76 ps against run 2's
search and 0.1 ns steps (failures log). Run 2 gave 157.8 mV and 0.099, 3.56 ns and 0.048.
Since run 6 the level shifter's latch is held by .ic in each operating point, which eleven
samples had solved by true gmin stepping; the four margin figures are equal to run 5's.

The macro bench writes the inverse of word 0 with RE high, then strobes Q after that write, an
idle cycle and the seven writes that follow (hold_errors), and reads word 0 back (r5_errors):
25 reads in 33 cycles. Run 5's bench took 35 cycles, with 0x0f written to word 1 with RE high;
its pattern_1v08 figure at ss was 72 wrong bits of 19 reads, where every read of run 7's 25 at ss
1.08 V returns 0.

The planted circuit fault (level shifter of bit 0 on crossed sense-amplifier outputs, in the
macro netlist) is caught: the patched copy's macro bench counts 25 wrong bits in
function_typical at tt, against 0 on the product.

The average VDDM current misses because every bit written from 0 to 1 charges the 0.86 pF on A
from VDDM: that charge is 103 uA of the 197.2 uA. The figure was 23.4 uA on the first-cut cell,
which had no capacitor. The failures log gives the charge by block, why a smaller capacitor does
not reach 150 uA, and a measurement of sharing A's charge between falling and rising bits
through the WBLs (scratch deck of two columns from the schematic leaves with ideal switches, tt
1.2 V, commit 214a0d6): 1.5 to 2 ns of sharing would leave the power bench at about 148 to
149 uA, before the switches' own charge. It is not built. At 1.08 V and ss a write of a 1 does not complete in the high
phase (stretch row). Both are open.

CPU time per bench, from the start and end of each run's files:

| bench | runs | run 7 CPU (s) | run 6 | run 5 |
|---|---|---|---|---|
| macro | 20 | 5,350 | 5,795 | 5,656 |
| March | 5 | 2,433 | 2,942 | 2,627 |
| margin | 60 samples | 1,820 | 2,367 | 3,369 |
| strike | 5 | 790 | 1,060 | 921 |
| access | 2 | 164 | 205 | 175 |
| power | 1 | 88 | 136 | 119 |
| leakage | 1 | 17 | 21 | 23 |
| column configuration | DRC, LVS, column bench | 415 | 515 | 417 |

The fault run took 191 s alone at the end (234 s in run 6). Runs 6 and 7 hold the same benches
and circuits, yet run 6 took 8 to 55% longer bench by bench: the machine's speed varies that much
from run to run. Run 7 is within the 30 minutes on 8 cores; run 6 and run 8 (commit 1416439,
documents only since run 7: 1896 s, 12,838 s of CPU) are not. All three are over the 10,000 s of
CPU. Both budgets are listed in `signoff/pending`. The macro and March runs hold most
of the CPU. A looser Newton tolerance with device bypass brought the total to 9,890 and 10,620 s
(runs 3 and 4) but failed both benches at ff, and the tolerance alone still failed March there,
so every bench keeps the default tolerances.

## Layout

One bit column is drawn (`layout/revlo_column.tcl`) and the macro places it eight times side by
side. From the bottom it holds the sense amplifier, the precharge and write driver, and words 0 to
7. Each block is one row of the kit's device generators, with its nets on horizontal metal2
tracks, and RBL, WBL, CLK, VDDM and VSS run up the left edge on metal1. The sense amplifier's input
pair is split in halves, placed A B B A between two dummies tied to VSS. In each bitcell the three
MIM capacitors lie side by side over the devices (CA2 and CA1 on A, CB on B). They are not
stacked, because the kit keeps a capm2 contact off a capm contact (cap2m.8), and a stacked pair
with its contacts moved aside has not been drawn, so the capacitors set the cell's size.

| item | size |
|---|---|
| bitcell with its capacitors | 50.37 x 16.31 um |
| bit pitch in the column | 54.1 x 18.31 um (991 um2) |
| MIM dielectric per bit | 427 um2 |
| column | 9741 um2 |

The column's own configuration, `signoff/revlo_column.toml`, checks DRC, LVS and the column bench
on the extraction (capacitance only). The column bench writes and reads a 0 and a 1 in each of the
eight cells through the write driver and the sense amplifier, with the wordlines driven from
VDDL through kit buffers. The planted layout fault (one gate of the input pair on RBL instead of
REF) is caught by LVS. The macro benches simulate the extracted column. The drawn RBL carries
41.5 fF of wiring, and the read timer's dummy bit line and replica wordline copy the drawn loads
(`doc/revlo_timer.md`).

![Drawn column](doc/revlo_column.png)

The picture is made by `make layout-png` (`layout/revlo_column_png.py`, KLayout) from the GDS that
`make layout` writes. It shows wells, diffusion, poly, local interconnect, the metals and the MIM
layers, with the sense amplifier at the bottom.

## Commands

From a fresh clone, on a machine with the tools below:

    make sim-macro     # builds, then runs the main bench (macro) at the typical corner
    make test          # the measurement scripts' tcltest tests: last line 'N passed, N failed'

`.ci/run` builds everything from source, runs `make test`, then `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`.

## Tools the project needs

- `signoff`, the machine's sign-off command (`signoff help`). It is the project's sign-off: its last
  line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
  that failed is on the pending list `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and the Icarus Verilog bridge (ivlng), Icarus Verilog 13, xschem,
  Tcl 8.6 with tcllib (tcltest), GNU make, Magic (the layout), Netgen (its LVS, through
  `signoff`) and KLayout (its picture); the SKY130 kit (sky130A) under `$PDK_ROOT`.
