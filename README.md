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
access in the high phase. Read data Q hold the last read through writes, idle cycles and a
stopped clock.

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
through d_cosim with Icarus Verilog); the real-number model in `model/`; the logic's OpenROAD
flow in `flow/`; benches in `benches/` (plain ngspice decks, Tcl measurement scripts, the model's
and the logic's SystemVerilog testbenches, and `stim.tcl`, which generates the pin stimulus); tests
of the measurement scripts in `tests/`; the drawn column in `layout/` (a Magic Tcl script, built by
`make layout`). The datasheet is `doc/datasheet.md`. Design notes: `doc/design_review.rst` (the
review findings and how each is shown), `doc/failures.md` (design failures, cause and fix),
`doc/revlo_timer.md` (the read timer), and the long records of the model in `doc/records/`.

## The bitcell

The cell keeps the 13 transistors of the dual-driven separated-feedback cell and their roles. In
hold one of the feedback nodes floats: B in a stored 1 settles at 2 to 17 mV, and A in a stored 0
at a few millivolts with WBL idling at 0 V, or at 54 to 88 mV under continuous writes of a 1 to
another word (start state of the strike bench in run 10, VDDM 1.14 V, extracted and
schematic columns). So the cell is sized for N1/N2 off in a stored 1, and a MIM capacitor on A keeps a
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

## Pins

| pin | rail | function |
|---|---|---|
| CLK | VDDL | clock, 50 MHz, 50% duty; stop it low |
| A2..A0, D7..D0, WE, RE, TM | VDDL | latched while CLK is low; WE and RE both high is a write |
| VREF | analog | sense reference, VDDM - 0.15 V through 1 kOhm |
| Q7..Q0 | VDDL | read data, held until the next read |
| DONE, FAIL, FA2..FA0 | VDDL | test mode: March C- done, a miscompare seen, first failing address |
| VDDM, VDDL, VSS | | array rail 1.14 to 1.89 V, logic rail 1.62 to 1.98 V, ground |

## The read path

A read cycle raises the selected RWL and, through the same last NAND and driver, the read
timer's replica RWL. Three replica cells, each with the cell's own devices on Q, discharge a dummy
RBL loaded like a drawn RBL, so it falls three times as fast as a read-0 RBL. A low-Vt swing
detector on it fires SAE once a read-0 RBL is 2.4 to 3.3 times VDDM - VREF down, depending on the
corner (access bench on the extracted column, VDDM 1.14 V, commit b425b80). The swing was chosen from the margin bench's spread: with four replica cells the read-0
spread ate into the margin (`doc/revlo_timer.md`). The sense amplifier latches RBL against REF,
which sampled VREF in the low phase onto a load like the drawn RBL, and its low-Vt output
inverters (1.26/0.35) raise SO or SOB. The level shifter is a cross-coupled latch on VDDL set by
SO and reset by SOB, with weak n-channel keepers on both nodes, so Q holds the last read through
writes, idle cycles and a stopped clock for as long as VDDL is up.

## The model

`model/revlo_model.sv` is a real-number SystemVerilog model of the macro at its pins, with VDDM,
VDDL and VREF as real inputs and the macro's own logic inside. Its read access is t_sae + t_sense +
t_shift, and reads, writes and struck bits go unknown where the transistors would fail (the
datasheet gives its equations). The `model` bench (`benches/model_run.tcl`) builds its table at
each corner from block runs of the decoder, the read timer, one extracted column and a level
shifter, loaded with the other seven columns, over VDDM 1.08 to 1.89 V and VDDL 1.62 to 1.98 V. It
then runs the model in Icarus at the corner's rails, and an independent whole-macro transistor
access run on the extracted column, and prints each term beside the transistor figure.
`make march-sweep` and `make strike-campaign` run the long records on a sign-off run's tables
(`doc/records/`).

## Logic and flow

`rtl/revlo_ctrl.sv` holds the transparent-low input latches, the test mux and the access decode
(RD = RE and not WE, WR = WE), and `rtl/revlo_bist.sv` the March C- self-test. The `logic` bench
runs a self-checking testbench around the model in Icarus (normal mode, the self-test, a stuck
cell that March C- must find with its address) and a reset test that counts unknown outputs.
`flow/run.sh` takes the two modules through the stock OpenROAD flow on sky130hd, timed at slow and
fast Liberty corners with a 5% derate at 50 MHz, and the `flow` bench reads the routed design's
setup and hold slack, each corner in its own timing session, and its routing and antenna
violations. Parasitics are the flow's one nominal extraction at both corners.

## Results

Run 14 is the CI run of commit 239cad2 (`.ci/run` on a clean clone beside the project, empty
HOME, 2026-12-25, this project's 8-core machine). `signoff run signoff/revlo.toml` ended SIGNOFF OPEN in 1239 s with
7,209 + 117 s of CPU, vddm_current its one failed row and all three planted faults caught, and
`signoff run signoff/revlo_column.toml` ended SIGNOFF PASS in 36 s with 168 s of CPU. CI took
1285 s and 7,505 s of CPU in all. Run 15, of commit 38d688c (documents and the long records
since), gave the same figures line for line in 1224 s and 7,216 s of CPU, and so did run 16, of commit
c4f675e (the model's testbenches sharing one include, the model bench reading the access schedule
with the access bench's reader), in 1117 s and 6,419 s of CPU. The macro benches simulate the drawn
column extracted (capacitance only) with every other block from its schematic, the margin and
leakage benches use the schematic leaves, the model row compares the model with the extracted
macro, and the logic and flow rows judge the RTL and the routed logic. Figures are the worst over
each row's corners. The datasheet (`doc/datasheet.md`) gives the same table with its sources, the
model's terms at each corner and the curves. The history of runs 1 to 16 is in `doc/failures.md`
("CI runs 1 to 16"); runs 10 to 13 gave the same row figures.

| row | figure | limit | run 14 | where | state |
|---|---|---|---|---|---|
| function_typical | checkerboard and inverse, wrong bits | 0 | 0 | tt 1.2 / 1.8 V, 27 C | met |
| function | same, every corner at its rails | 0 | 0 | tt, ss, ff, fs, sf | met |
| pattern_1v14 | same, VDDM 1.14 V, VDDL 1.62 and 1.98 V | 0 | 0 | all five corners | met |
| march | March C- self-test passes | 1 | 1 | all five corners | met |
| strike_qb1 | 500 fC on QB1: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| strike_qb2 | 500 fC on QB2: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| strike_a | 500 fC on A: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| strike_b | 500 fC on B: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| access | clock edge to valid Q | 8 ns | 4.73 ns (VDDL 1.62 V), 3.98 ns (1.98 V) | ss 1.14 V, 0 C | met |
| read_margin_ratio / _mean | 60 mismatch samples: sigma/mean, mean | 1/6, 0 mV | 0.092, 156.5 mV | ss 1.14 V, 0 C | met |
| write_time_ratio / _mean | write slack to 10 ns: sigma/mean, mean | 1/6, 0 ns | 0.055, 3.46 ns | ss 1.14 V, 0 C | met |
| leakage | array VDDM current in hold, per bit | 4 nA | 0.643 nA | ff 1.2 V, 70 C | met |
| vddm_current | average VDDM current, write and read at 50 MHz | 150 uA | 198.1 uA | tt 1.2 V, 27 C | not met |
| model_access | model access against the extracted macro's | 15% | 3.4% | tt; 0.9 to 3.4% at the five corners | met |
| logic_bench | failed checks of the logic's testbench | 0 | 0 | Icarus | met |
| logic_reset | unknown outputs after reset | 0 | 0 | Icarus | met |
| flow_setup | worst setup slack, slow and fast, 5% derate | 0 ns | 1.46 ns | slow Liberty | met |
| flow_hold | worst hold slack, slow and fast, 5% derate | 0 ns | 0.27 ns | fast Liberty | met |
| flow_violations | routing and antenna violations | 0 | 0 | routed logic | met |
| pattern_1v08 (stretch) | checkerboard and inverse at VDDM 1.08 V | 0 | 104 at ss, 0 elsewhere | all five corners | not met |
| model_strike_recovery (stretch) | struck node back on its side | 2 ns | not within 1 ms | ss 1.14 V | not met |

The function and pattern rows count 26 reads each: the checkerboard and its inverse, Q strobed
through a write with RE high, an idle cycle and seven writes, and Q strobed again at the end of a
1 s stopped-clock idle (hold_errors). Each strike figure counts the wrong bits of eight cases
(QB1, QB2, A and B in both stored states, from the hold start and under write traffic of the other
value to another word), struck on the extracted columns 0 to 3 and on columns 4 to 7 built from
the schematic leaves. The struck words hold 5a, a5, 6a and 95, so that a read that leaves Q as it
was fails. Each is read one cycle after its strikes and again after a 50 s hold with the clock
stopped, and Q is strobed at the end of that hold.

The average VDDM current misses because every bit written from 0 to 1 charges the 0.86 pF on A
from VDDM, about 103 uA of the figure (charge by block on scratch decks of the extracted column,
tt 1.2 V, commit 6eea047, in the failures log). A cell with MOS capacitance on A and a smaller
share for the rest of the macro are the next change to the cell, and the failures log has the
analysis. At 1.08 V and ss a write of a 1 does not complete in the high phase (stretch row). A
struck QB1 of a stored 1 or A of a stored 0 floats on the wrong side of mid-rail for over 1 ms
while Q holds, so the model's strike recovery row is missed by far.

The planted faults are each caught: ls_inputs_crossed (bit 0's shifter inputs crossed) by
function_typical, bist_fa_not_first (FA loaded on every miscompare) by logic_bench, and
clock_wire_slip (the clock wire load at ten times its width in the macro netlist) by model_access.
The column's layout fault is caught by LVS in `signoff/revlo_column.toml`.

CPU time per bench in run 14, from the start and end of each run folder's files:

| bench | runs | CPU (s) |
|---|---|---|
| macro | 20 | 2,745 |
| March | 5 | 1,474 |
| margin | 60 samples | 951 |
| model | 6 (five corners, and ss again for the strike recovery row) | 757 |
| strike | 5 | 485 |
| access | 2 | 105 |
| flow | 1 | 77 (wall time, up to two cores) |
| power | 1 | 53 |
| leakage | 1 | 10 |
| logic | 1 | under 1 |
| column configuration | DRC, LVS, column bench | 168 |

The fault runs took 127 s (ls_inputs_crossed), 330 s (clock_wire_slip, the model bench at five
corners) and 1 s (bist_fa_not_first) at the end.

The budgets of 1800 s on 8 cores and 10,000 s of CPU are in `signoff/pending`: run 14 is within
both on this machine, whose speed varies up to twofold from day to day, so a slow day or another
machine can miss them. The macro and March runs hold most of the CPU; a macro run spends three
quarters of it evaluating some 1,830 kit transistors at every Newton iteration (failures log,
"Where a macro run spends its CPU").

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
| column | 54.95 x 178.51 um (9809 um2) |

The column's own configuration, `signoff/revlo_column.toml`, checks DRC, LVS and the column bench
on the extraction (capacitance only). The column bench writes and reads a 0 and a 1 in each of the
eight cells through the write driver and the sense amplifier, with the wordlines driven from
VDDL through kit buffers. The planted layout fault (one gate of the input pair on RBL instead of
REF) is caught by LVS. The macro benches simulate the extracted column. The drawn RBL carries
41.5 fF of wiring, and the read timer's dummy bit line and replica wordline copy the drawn loads
(`doc/revlo_timer.md`).

![Drawn column](doc/revlo_column.png)

The picture is made by `make layout-png` (`layout/revlo_column_png.py`, KLayout) from the GDS that
`make layout` writes (`make layout-png` was run on commit e2dbd13). It shows wells, diffusion, poly, local interconnect, the metals and the MIM
layers, with the sense amplifier at the bottom.

## Commands

From a fresh clone, on a machine with the tools below:

    make sim-macro     # builds, then runs the main bench (macro) at the typical corner
    make test          # the measurement scripts' tcltest tests: last line 'N passed, N failed'
    make flow          # the logic through the stock OpenROAD flow, and its slack and violations
    make march-sweep PARAMS_DIR=build/signoff/revlo/spec/model       # long record, in the model
    make strike-campaign PARAMS_DIR=build/signoff/revlo/spec/model   # long record, in the model
    make plots SPEC=build/signoff/revlo/spec                          # the datasheet's curves

`.ci/run` builds everything from source, runs `make test`, then `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`.

## Tools the project needs

- `signoff`, the machine's sign-off command (`signoff help`). It is the project's sign-off: its last
  line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
  that failed is on the pending list `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and the Icarus Verilog bridge (ivlng), Icarus Verilog 13, xschem,
  Tcl 8.6 with tcllib (tcltest), GNU make, Magic (the layout), Netgen (its LVS, through
  `signoff`) and KLayout (its picture, and the flow's GDS); the SKY130 kit (sky130A) under
  `$PDK_ROOT`.
- OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with its OpenROAD and Yosys
  (read_slang built in), for the `flow` bench.
- gnuplot (Debian's `gnuplot-nox`) for `make plots` alone; CI does not draw the plots.
