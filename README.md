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
hold one of the feedback nodes floats: B in a stored 1 settles at 2 to 13 mV, and A in a stored 0
at a few millivolts with WBL idling at 0 V, or at 54 to 88 mV under continuous writes of a 1 to
another word (cell bench at the five corners, VDDM 1.14 V, schematic, commit 9303acb). So the cell is sized for N1/N2 off in a stored
1, and a capacitor on A keeps a 500 fC strike from pulling A far enough to turn P1/P2 on. That
capacitor, CA, is the gate of a kit n-channel device with its source, drain and body on VSS. Above
its threshold of about 0.45 V it holds about 1 pF, so a 500 fC strike leaves A at about 0.58 V (cell bench, schematic, commit 9303acb);
below it CA holds little, so a write of a 1, which charges A from 0 V, costs about 0.8 pC where
0.86 pF of MIM cost 1.03 pC. The sizes came from three attempts at the strike rows and a fourth at
the VDDM current, which `doc/failures.md` records case by case.

| device | type | W / L (um) | role |
|---|---|---|---|
| P1, P2 | pfet_01v8 | 2.0 / 0.25 | restore QB1, QB2 from A; weak at ff 70 C when A is struck |
| N1, N2 | nfet_01v8 | 2.0 / 0.15 | pull QB1, QB2 down from B; win the write of a 1 |
| P3, P4 | pfet_01v8_hvt | 6.0 / 0.15 | hold Q high against a QB node left high by a strike |
| N3, N4 | nfet_01v8 | 0.42 / 2.5 | pull Q down; long, so a stuck QB node costs Q little |
| P5 | pfet_01v8_lvt | 0.42 / 2.0 | ties A to Q; slow, so that a QB2 struck low is restored first |
| N5 | nfet_01v8 | 0.42 / 2.0 | ties B to Q |
| N6, N7 | nfet_01v8_lvt | 2.0 / 0.15, 1.26 / 0.15 | write A and B from WBL |
| N8 | nfet_01v8 | 0.42 / 0.15 | read Q onto RBL |
| CA | nfet_01v8 gate | 60 / 2.0, five fingers | about 1 pF on A above 0.45 V |
| CB | MIM m3 | 3.0 x 3.0 | 20 fF on B |

Drawn, the cell is 12.5 x 18.8 um, 235 um2 a bit, and cells abut along the column. CA sets that
size: its five fingers of 12 x 2 um take 11.8 x 12 um, with CB in MIM above them, and the other
thirteen transistors lie in an n row and a p row in the remaining 6.55 um.

### Hardness margin

`make critical-charge` bisects, for each of the cell bench's twelve cases, the charge at which the
case first reads wrong (a wrong read one cycle after the strike, or Q changed at the end of a 1 ms
hold), to 25 fC between 0 and 2 pC, at ss and ff with VDDM at 1.14 V (schematic,
`doc/records/critical_charge.md`, commit 53e7b0b, 176 and 386 s of CPU):

| case | ss | ff |
|---|---|---|
| A struck low, stored 1, hold start | 671 fC | 593 fC |
| QB2 struck low, stored 0, write-1 traffic start | 2000 fC (read wrong) | above 2 pC |
| the other ten: QB1 and B in every case, QB2 in a stored 1 and from the hold, A in a stored 0 | above 2 pC | above 2 pC |

So the cell takes 19% more than the specified 500 fC on its weakest node at ff, and the other
nodes take at least four times it. A strike on A in a stored 1 fails late: the read one cycle after
the strike is right, but A stays low long enough for P1/P2 to lift QB1 and QB2 within the hold.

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

Run 18 is the CI run of commit 9a19b20 (`.ci/run` on a clean clone beside the project, empty
HOME, 2026-12-25, this project's 8-core machine). `signoff run signoff/revlo.toml` ended SIGNOFF
OPEN in 1836 s with 11,827 + 183 s of CPU: every row of the specification is met, and
its one open check is the planted faults, of which the two on the clock wire are listed misses
(below). `signoff run signoff/revlo_column.toml` ended SIGNOFF PASS in 59 s with
261 + 4 s of CPU. CI took 1909 s and 12,290 s of CPU in all, over both budgets on this
machine today (below). Run 19, of commit 681c133 (the charge bench's netlist built by `make
charge` alone, and documents), gave the same figures line for line in 1812 s with 11,504 s of CPU.
Run 17, of commit 01056b3, gave the same row figures and ended SIGNOFF FAIL
on the faults check, before the second clock wire fault was listed. The macro benches simulate
the drawn column extracted (capacitance only) with every other block from its schematic, the
margin and leakage benches use the schematic leaves, the model row compares the model with the
extracted macro, and the logic and flow rows judge the RTL and the routed logic. Figures are the
worst over each row's corners. The datasheet (`doc/datasheet.md`) gives the same table with its
sources, the model's terms at each corner and the curves. The history of the CI runs is in
`doc/failures.md` ("CI runs 1 to 18").

| row | figure | limit | run 18 | where | state |
|---|---|---|---|---|---|
| function_typical | checkerboard and inverse, wrong bits | 0 | 0 | tt 1.2 / 1.8 V, 27 C | met |
| function | same, every corner at its rails | 0 | 0 | tt, ss, ff, fs, sf | met |
| pattern_1v14 | same, VDDM 1.14 V, VDDL 1.62 and 1.98 V | 0 | 0 | all five corners | met |
| march | March C- self-test passes | 1 | 1 | all five corners | met |
| strike_qb1 | 500 fC on QB1: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| strike_qb2 | 500 fC on QB2: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| strike_a | 500 fC on A: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| strike_b | 500 fC on B: wrong bits | 0 | 0 | all five corners, VDDM 1.14 V | met |
| access | clock edge to valid Q | 8 ns | 4.36 ns (VDDL 1.62 V), 3.67 ns (1.98 V) | ss 1.14 V, 0 C | met |
| read_margin_ratio / _mean | 60 mismatch samples: sigma/mean, mean | 1/6, 0 mV | 0.097, 163.0 mV | ss 1.14 V, 0 C | met |
| write_time_ratio / _mean | write slack to 10 ns: sigma/mean, mean | 1/6, 0 ns | 0.055, 3.80 ns | ss 1.14 V, 0 C | met |
| leakage | bitcell array leakage in hold, per bit (cells and precharge) | 4 nA | 0.639 nA | ff 1.2 V, 70 C | met |
| vddm_current | average VDDM current, write and read at 50 MHz | 150 uA | 141.5 uA | tt 1.2 V, 27 C | met |
| model_access | model access against the extracted macro's | 15% | 7.4% | tt; 1.5 to 7.4% at the five corners | met |
| logic_bench | failed checks of the logic's testbench | 0 | 0 | Icarus | met |
| logic_reset | unknown outputs after reset | 0 | 0 | Icarus | met |
| flow_setup | worst setup slack, slow and fast, 5% derate | 0 ns | 1.46 ns | slow Liberty | met |
| flow_hold | worst hold slack, slow and fast, 5% derate | 0 ns | 0.27 ns | fast Liberty | met |
| flow_violations | routing and antenna violations | 0 | 0 | routed logic | met |
| pattern_1v08 (stretch) | checkerboard and inverse at VDDM 1.08 V | 0 | 0 | all five corners | met |
| model_strike_recovery (stretch) | struck node back on its side | 2 ns | not within 1 ms | ss 1.14 V | not met |

The function and pattern rows count 26 reads each: the checkerboard and its inverse, Q strobed
through a write with RE high, an idle cycle and seven writes, and Q strobed again at the end of a
1 s stopped-clock idle (hold_errors). Each strike figure counts the wrong bits of eight cases
(QB1, QB2, A and B in both stored states, from the hold start and under write traffic of the other
value to another word), struck on the extracted columns 0 to 3 and on columns 4 to 7 built from
the schematic leaves. The struck words hold 5a, a5, 6a and 95, so that a read that leaves Q as it
was fails. Each is read one cycle after its strikes and again after a 50 s hold with the clock
stopped, and Q is strobed at the end of that hold.

The average VDDM current is 141.5 uA against 150 uA. Its largest share is still A's charge: each
bit written from 0 to 1 charges CA through the write driver, about 0.8 pC and 80 uA of the figure
in the power bench, whose writes flip every bit (charge bench, schematic leaves, commit 41d187b). The rest is cut from 94 uA to about 60 uA by a
smaller write driver and a periphery redrawn so that the nets that switch every cycle carry 2 to 5
fF. `make charge` gives the charge by block (`doc/records/charge.md`, schematic leaves with the
drawn bit-line wiring), and the failures log has the steps from 198.1 uA. With the faster write
of CA, the stretch row at VDDM 1.08 V is now met at ss as well. A struck QB1 of a stored 1 or A of
a stored 0 still floats on the wrong side of mid-rail for over 1 ms while Q holds, so the model's
strike recovery row is missed by far.

Planted faults: ls_inputs_crossed (bit 0's shifter inputs crossed) is caught by function_typical,
and bist_fa_not_first (FA loaded on every miscompare) by logic_bench. The two faults on the macro's
clock wire load, which the model row is meant to catch, are listed misses in `signoff/pending`. On
the 12.5 um column the wire is 32 fF: typed ten times too wide (clock_wire_slip) it moves the
model's access error to 2.1 to 12.9%, under the row's 15%, and with its decimal point dropped
(clock_wire_point_dropped, 3.1 pF) to 46 to 64% at four corners, but at ss the macro's sense output
then never rises within the read, so that corner gives no figure and the fault does not count as
caught. The column's layout fault is caught by LVS in `signoff/revlo_column.toml`.

CPU time per bench in run 18, from the start and end of each run folder's files:

| bench | runs | CPU (s) |
|---|---|---|
| macro | 20 | 4,700 |
| March | 5 | 2,411 |
| margin | 60 samples | 1,219 |
| model | 6 (five corners, and ss again for the strike recovery row) | 990 |
| strike | 5 | 577 |
| access | 2 | 178 |
| flow | 1 | 84 (wall time, up to two cores) |
| power | 1 | 69 |
| leakage | 1 | 11 |
| logic | 1 | under 1 |
| column configuration | DRC, LVS, column bench | 265 |

The fault runs took 472 s at the end, side by side: ls_inputs_crossed 205 s, clock_wire_slip
470 s and clock_wire_point_dropped 462 s (the model bench at five corners each), and
bist_fa_not_first 1 s.

The budgets of 1800 s on 8 cores and 10,000 s of CPU are in `signoff/pending`: runs 17 and 18 are
over both on this machine today. Every bench took about 1.9 times its CPU of run 16; about 1.35 of
that is the machine's speed on the day (the old design's power bench took 63.7 s today against
47 s in run 16), and the rest the five fingers of CA in each of the 64 cells and the second model
fault run. A macro run spends most of its CPU evaluating the kit transistors at every Newton iteration
(failures log, "Where a macro run spends its CPU").

## Layout

One bit column is drawn (`layout/revlo_column.tcl`) and the macro places it eight times side by
side, at a 12.5 um pitch. From the bottom it holds the sense amplifier, the precharge and write
driver, and words 0 to 7. The bitcell is drawn by hand in the script: an n row and a p row of its
thirteen transistors, then CA's five fingers with CB stacked above them in MIM, and A carries a
metal1 plate under a VSS plate over CA. RBL, WBL, CLK, VDDM and VSS run straight up the column on
metal3 lanes, and the word lines cross it on metal2. The sense amplifier and the precharge and
write driver are built from the kit's device generators in rows at the column's width: each
inverter pair that takes a VDDL input sits beside the gate it drives, because CLKB and CLKM switch
every cycle in every column and each fF on them costs about 0.5 uA of the VDDM current. The sense
amplifier's input pair is split in halves, placed A B B A between two dummies tied to VSS, and its
latch rows are mirror images so that X and XB carry the same wiring (5.90 and 5.85 fF, extracted,
commit fddd700).

| item | size |
|---|---|
| bitcell, cells abutting | 12.5 x 18.8 um (235 um2 a bit) |
| CA, gate on A | five fingers of 12 x 2 um, 11.8 x 12 um drawn |
| MIM dielectric per bit (CB) | 9 um2 |
| sense amplifier, precharge and write driver | 12.5 um wide, rows at the column's pitch |
| column | 12.5 x 200.68 um (2,509 um2) |

The column's own configuration, `signoff/revlo_column.toml`, checks DRC, LVS and the column bench
on the extraction (capacitance only). The column bench writes and reads a 0 and a 1 in each of the
eight cells through the write driver and the sense amplifier, with the wordlines driven from
VDDL through kit buffers. The planted layout fault (one gate of the input pair on RBL instead of
REF) is caught by LVS. The macro benches simulate the extracted column. The drawn RBL carries
25.7 fF of wiring and WBL 37.9 fF (extracted, commit fddd700), and REF in the sense amplifier is
loaded to match RBL. spice/revlo_column.spice is the LVS netlist and carries no wiring, so a
simulation on the schematic leaves must add spice/revlo_bitline.spice on RBL and WBL; without it
a read of a 1 fails (failures log). The read timer's dummy bit line and replica wordline still
copy the loads of the earlier 54.1 um column (`doc/revlo_timer.md`), so SAE fires later than the
drawn column needs (failures log).

![Drawn column](doc/revlo_column.png)

The picture is made by `make layout-png` (`layout/revlo_column_png.py`, KLayout) from the GDS that
`make layout` writes (`make layout-png` was run on commit fddd700). It shows wells, diffusion,
poly, local interconnect, the metals and the MIM layers, with the sense amplifier at the bottom.

## Commands

From a fresh clone, on a machine with the tools below:

    make sim-macro     # builds, then runs the main bench (macro) at the typical corner
    make test          # the measurement scripts' tcltest tests: last line 'N passed, N failed'
    make flow          # the logic through the stock OpenROAD flow, and its slack and violations
    make charge        # VDDM charge by block at the power row's conditions (doc/records/charge.md)
    make critical-charge   # the cell's critical charge per strike case at ss and ff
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
- gnuplot (Debian's `gnuplot-nox`) for `make plots` alone, and GNU time (`/usr/bin/time`) for
  `make charge` alone; CI runs neither.
