# Revlo datasheet

Revlo is a 64-bit static memory, 8 words of 8 bits, on SKY130 for the always-on domain of an
implantable or wearable monitor. Each bit is a 13-transistor dual-driven separated-feedback cell
with a MOS capacitor of about 1 pF on its feedback node A, so that a 500 fC strike on any internal
feedback node leaves the stored bit readable. The array runs from its own rail VDDM (1.14 to 1.89 V); the
decoder, the logic and the outputs run from VDDL (1.62 to 1.98 V). One access is made per clock
cycle, in the high phase. A test mode runs a March C- self-test for a production tester.

## Block diagram

```
 CLK ─[buf_8]─ CLKI ──┬──────────────┬───────────────────┬──────────────────────┐
 A, D, WE, RE, TM     ▼              ▼                   ▼                      ▼
   └─► logic ──AI──► decoder ──RWL[7:0], WWL[7:0]──► 8 columns: 8 cells,    read timer
       (latches,     (VDDL)                            precharge and write    (replica cells,
        RD, WR,                                        driver, sense amp      dummy RBL)
        March C-) ──DI, WR──────────────────────────►  (VDDM)  ◄──SAE──────────┘
                                                          │ SO, SOB
 Q[7:0] ◄── 8 level shifters (VDDM to VDDL, hold Q) ◄─────┘
 DONE, FAIL, FA[2:0] ◄── logic                   VREF ──► sense amplifiers
```

## Pins

| pin | rail | direction | function |
|---|---|---|---|
| CLK | VDDL | in | clock, 50 MHz, 50% duty; stop it low |
| A2..A0 | VDDL | in | word address, latched while CLK is low |
| D7..D0 | VDDL | in | write data, latched while CLK is low |
| WE, RE | VDDL | in | write and read enables, latched while CLK is low; both high is a write |
| TM | VDDL | in | test mode: low holds the self-test in reset, high runs it once |
| VREF | analog | in | sense reference, VDDM - 0.15 V through 1 kOhm |
| Q7..Q0 | VDDL | out | read data, held until the next read |
| DONE, FAIL | VDDL | out | test mode: March C- finished, a miscompare seen |
| FA2..FA0 | VDDL | out | test mode: first failing word |
| VDDM, VDDL, VSS | | supply | array rail, logic rail, ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDM | 1.14 | 1.2 | 1.89 | V |
| VDDL | 1.62 | 1.8 | 1.98 | V |
| VREF | | VDDM - 0.15 | | V |
| temperature | 0 | 27 | 70 | C |
| clock frequency | | 50 | | MHz |
| clock duty | | 50 | | % |

No rail order is designed in, but power-up has not been simulated. Q is unknown until the first
read.

## Cycle

A, D, WE and RE pass the input latches while CLK is low and are held from the rising edge; TM
selects the self-test's operations in front of the latches and resets the self-test while low.
The pins must be settled by 3 ns after CLK falls (the logic's flow times them so), which leaves
the decoder the rest of the low phase. On the rising edge of a read the selected read wordline rises, the read
timer fires SAE, the sense amplifiers latch and the level shifters set Q. On the rising edge of a
write the selected write wordline rises and the write drivers drive D onto the write bit lines;
every write writes the whole word. WE and RE both high is a write, and Q keeps the last read.
The falling edge ends the access and precharges the read bit lines.

| parameter | value | condition |
|---|---|---|
| read access, CLK rise to Q | 4.36 ns | ss, 0 C, VDDM 1.14 V, VDDL 1.62 V (limit 8 ns); CI run 18, extracted |
| write completion, CLK rise | 6.20 ns mean | ss, 0 C, VDDM 1.14 V, 60 samples (limit 10 ns); CI run 18, schematic |
| input settle | 3 ns after CLK falls | the logic's timing constraints (`flow/revlo_ctrl.sdc`) |

In test mode the self-test presents one operation a cycle through the same latches and compares Q
one cycle after each read. FAIL is sticky and FA holds the first failing word. DONE rises when the
last element ends. Taking TM low resets the self-test and clears DONE, FAIL and FA.

## Results

Every figure below is from CI run 18 (`.ci/run` on a clean clone of commit 9a19b20, this
project's 8-core machine, 2026-12-25), the worst over the row's corners unless a corner is named.
"Extracted" means the drawn column extracted (capacitance only) with every other block from its
schematic; "schematic" means the schematic leaves with estimated wire loads; "model" means the
real-number model on its table from that run's block runs; "logic" and "flow" mean the RTL in
Icarus and the routed logic.

| row | figure | limit | value | where | from |
|---|---|---|---|---|---|
| function_typical | wrong bits, checkerboard and inverse | 0 | 0 | tt 1.2 / 1.8 V, 27 C | extracted |
| function | same, each corner at its rails | 0 | 0 | tt, ss, ff, fs, sf | extracted |
| pattern_1v14 | same, VDDM 1.14 V, VDDL 1.62 and 1.98 V | 0 | 0 | all five corners | extracted |
| march | March C- self-test passes | 1 | 1 | all five corners | extracted, logic in d_cosim |
| strike_qb1, _qb2, _a, _b | wrong bits after 500 fC on the node | 0 | 0 each | all five corners, VDDM 1.14 V | extracted and schematic columns |
| access | CLK rise to Q | 8 ns | 4.36 ns (VDDL 1.62 V), 3.67 ns (1.98 V) | ss 1.14 V, 0 C | extracted |
| read_margin_ratio, _mean | sigma/mean, mean over 60 samples | 1/6, 0 mV | 0.097, 163.0 mV | ss 1.14 V, 0 C | schematic |
| write_time_ratio, _mean | write slack to 10 ns: sigma/mean, mean | 1/6, 0 ns | 0.055, 3.80 ns | ss 1.14 V, 0 C | schematic |
| leakage | bitcell array leakage in hold, per bit (cells and precharge) | 4 nA | 0.639 nA | ff 1.2 V, 70 C | schematic |
| vddm_current | average VDDM current, write and read at 50 MHz | 150 uA | 141.5 uA | tt 1.2 V, 27 C | extracted |
| model_access | model access against the transistors' | 15% | 7.4% | tt (1.5 to 7.4% over the five) | model against extracted |
| logic_bench | failed checks of the logic's testbench | 0 | 0 | | logic |
| logic_reset | outputs unknown after reset | 0 | 0 | | logic |
| flow_setup | worst setup slack, slow and fast, 5% derate | 0 ns | +1.46 ns | slow Liberty | flow |
| flow_hold | worst hold slack, slow and fast, 5% derate | 0 ns | +0.27 ns | fast Liberty | flow |
| flow_violations | routing and antenna violations | 0 | 0 | | flow |
| pattern_1v08 (stretch) | wrong bits with VDDM at 1.08 V | 0 | 0 | all five corners | extracted |
| model_strike_recovery (stretch) | struck node back on its side | 2 ns | not within 1 ms | ss 1.14 V | model |

Q holds its last read through writes, idle cycles and a 1 s stopped clock (0 wrong bits in all 20
runs of the function and pattern rows). The strike rows count eight cases a node
(both stored values, from the hold state and under write traffic to another word), read one cycle
after the strike and again after a 50 s hold.

## Model

`model/revlo_model.sv` is a real-number SystemVerilog model of the macro at its pins, with VDDM,
VDDL and VREF as real inputs and the product's own logic (`rtl/revlo_ctrl.sv` with
`rtl/revlo_bist.sv`) inside. Its read access is

    t_access = t_sae + t_sense + t_shift

where t_sae is CLK to SAE through the read timer (the decoder runs in parallel, and its wordline
time t_rwl must come before SAE), t_sense is SAE to the sense amplifier's output and t_shift is
the level shifter with its load to Q. A read returns X when the read margin (RBL distance from
VREF at SAE less the sense amplifier's offset, the worse of read-0 and read-1) is not above zero,
when t_rwl is not before t_sae, or when SAE would come after CLK falls. A write completes when
the slower of write-0 and write-1 fits in the high phase, else the word becomes X. Outside the
characterised rectangle, or with VREF more than 10 mV from VDDM - 0.15 V, the model says so and
drives Q to X rather than extrapolate. A struck bit reads X until its Q is back within 10% of its
rail, as the transistor strike runs found.

Each corner's parameters come from the model bench's block runs at that corner
(`benches/model_run.tcl`): the decoder, the read timer, one extracted column and a level shifter
with the other seven columns' devices and extracted wiring as load, over VDDM 1.08, 1.14, 1.2,
1.5 and 1.89 V and VDDL 1.62 and 1.98 V. The table (`params.txt` in each run folder) is read with
`+revlo_params=FILE`, and values between points are interpolated bilinearly.

The model bench's figures at each corner's own rails (CI run 18; transistor figures from the
whole macro on the extracted column, the worst of 24 reads):

| corner | VDDM / VDDL (V) | model access (ns) | transistor (ns) | error | t_sae model / tr. | t_sense model / tr. | t_shift model / tr. |
|---|---|---|---|---|---|---|---|
| tt | 1.2 / 1.8 | 2.883 | 2.684 | 7.4% | 1.355 / 1.238 | 1.116 / 1.073 | 0.412 / 0.374 |
| ss | 1.14 / 1.62 | 4.448 | 4.357 | 2.1% | 2.195 / 2.165 | 1.733 / 1.610 | 0.520 / 0.582 |
| ff | 1.89 / 1.62 | 1.641 | 1.563 | 5.0% | 1.039 / 1.011 | 0.412 / 0.372 | 0.189 / 0.180 |
| fs | 1.89 / 1.62 | 1.945 | 1.884 | 3.2% | 1.334 / 1.303 | 0.392 / 0.360 | 0.218 / 0.220 |
| sf | 1.14 / 1.98 | 2.803 | 2.761 | 1.5% | 1.224 / 1.176 | 1.241 / 1.213 | 0.338 / 0.372 |

At the same points the model gives a read margin of 142 to 164 mV (nominal devices, no mismatch)
and a write completion of 2.8 to 7.6 ns, the slowest at ss. Its hold current per bit counts the
cells, the precharge and write driver and the sense amplifier of a column, so it is larger than
the leakage row's array figure: 0.83 nA at tt, 1.2 V and 81 nA at ff, 1.89 V, 70 C, where nearly
all of it is the sense amplifiers' low-Vt output stage (failures log).

Long records in the model, outside CI, on run 18's tables: `make march-sweep` runs the self-test
at 980 points over VDDM 1.08 to 1.89 V and VDDL 1.62 to 1.98 V at each corner
(`doc/records/march_sweep.md`), and `make strike-campaign` runs 10,000 LFSR-driven strikes a
corner at VDDM 1.14 V (`doc/records/strike_campaign.md`). The sweep passes at 967 points and
fails at 13 points of ss, VDDM 1.08 V at every VDDL and 1.11 V above VDDL 1.62 V. There the
block runs on the extracted column put the write of a 1 at 12.3 to 17.0 ns (VDDM 1.08 V), past
the high phase, because they wait for Q, QB1 and QB2 to settle within 10% of their rails; the
transistor macro at ss and 1.08 V reads every bit right (pattern_1v08), so the model is
pessimistic there. The campaign found no error in its 50,000 strikes. It reads each struck word
once its Q is back, so it checks the model's bookkeeping of strikes against the transistor strike
results, not the cell again.

## Area

Only the bit column is drawn (`layout/revlo_column.tcl`, DRC and LVS clean in the column's own
sign-off configuration). The macro places it eight times side by side. The decoder, the read
timer and the level shifters are not drawn yet, and the logic has been placed and routed alone
by the stock flow.

| item | size | source |
|---|---|---|
| bit pitch in the column (cells abut) | 12.5 x 18.8 um, 235 um2 | drawn |
| CA, MOS gate on A | five fingers of 12 x 2 um, 120 um2 of gate | drawn |
| MIM dielectric per bit (CB) | 9 um2 | drawn |
| column (8 bits, precharge and write driver, sense amplifier) | 12.5 x 200.68 um, 2,509 um2 | drawn |
| eight columns side by side | 100.0 x 200.68 um, 20,068 um2 | drawn column, placed |
| logic (latches, decode, March C-) | 2,016 um2 of cells in a 4,384 um2 core (46%), die 4,862 um2 | flow, sky130hd, CI run 16 |

So the macro is at least 24,930 um2 before the decoder, the timer, the shifters and the wiring
between them, about 390 um2 a bit. CA sets the cell's size: its fingers take 11.8 x 12 um of the
cell, with CB stacked above them in MIM, and the other thirteen transistors lie in an n row and a
p row below. The sense amplifier and the precharge and write driver are drawn in rows at the
column's width, with each inverter pair that takes a VDDL input beside the gate it drives.

## Not met

- A struck floating node does not return to its side of mid-rail for over 1 ms in some cases (QB1
  of a stored 1, A of a stored 0), while Q stays within 6% of its rail and reads right. The stretch
  row's 2 ns is missed, and a second strike on the same cell inside that time is not covered.
- The eight columns draw about 3.5 uA in hold at ff, 70 C, VDDM 1.2 V (55.1 nA a bit, the model
  bench's hold run of the extracted column, CI run 20 of commit 0f49b68), nearly all in the sense
  amplifiers' low-Vt output stages. The read timer's share is not included. No row covers it.
- The read timer's replica loads are still those of the earlier 54.1 um column, so SAE fires later
  than the drawn column needs; the access row is met with it.
- The VDDM current row is met for the power bench's writes, which raise four bits of each word.
  A write that raises all eight bits (0x00 to 0xff) charges twice as many capacitors on A, about
  6.5 pC, so the same traffic with such writes would draw about 80 uA more (estimated from the
  charge bench's 0.82 pC a column written to 1, schematic leaves, commit 41d187b; not simulated).
- Power-up and multi-bit strikes have not been simulated.

## Hardness

The critical charge of each strike case (`make critical-charge`, the cell bench at VDDM 1.14 V,
schematic, commit 53e7b0b; `doc/records/critical_charge.md`) is the least charge, to 25 fC, at
which the case reads wrong one cycle after the strike or has lost its state after a 1 ms hold:

| node struck | stored | start | ss, 0 C | ff, 70 C |
|---|---|---|---|---|
| A, pulled low | 1 | hold | 671 fC | 593 fC |
| QB2, pulled low | 0 | write-1 traffic | 2000 fC (read) | above 2 pC |
| every other case (ten: QB1 and B in every case, QB2 from the hold, A in a stored 0) | | | above 2 pC | above 2 pC |

## Curves

Made by `make plots SPEC=../ci-clone/build/signoff/revlo/spec` (`benches/plots.tcl`, gnuplot)
from CI run 18's spec folder (commit 9a19b20).

![Read access against VDDM](access_vddm.png)

Read access of the model (block runs on the extracted column) against VDDM at each corner, VDDL
1.62 V solid and 1.98 V dashed; triangles are the whole-macro transistor runs at each corner's
rails.

![Read margin and write slack](margin_spread.png)

Read margin and write slack over the margin bench's 60 mismatch samples (schematic, ss, 1.14 V,
0 C), with the mean and the mean less six sigma.

![Strike on QB1](strike_qb1.png) ![Strike on QB2](strike_qb2.png)
![Strike on A](strike_a.png) ![Strike on B](strike_b.png)

A 500 fC strike at 2 ns on each node in both stored states (the model bench's strike runs, single
cells from the schematic, ss, 1.14 V, 0 C): the struck node and Q.

![Drawn column](revlo_column.png)

The drawn column, sense amplifier at the bottom.
