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

Sources: leaf cells as xschem schematics in `cells/` (netlisted by `make`); hand-written SPICE above
them in `spice/` (`revlo_column.spice`, `revlo_macro.spice`, `revlo_logic.spice`); the logic in
`rtl/` (SystemVerilog, run in ngspice through d_cosim with Icarus Verilog); benches in `benches/`
(plain ngspice decks, Tcl measurement scripts, and `stim.tcl`, which generates the pin stimulus);
tests of the measurement scripts in `tests/`; the drawn column in `layout/` (a Magic Tcl script,
built by `make layout`). Design notes: `doc/design_review.rst` (the review findings and how each
is shown), `doc/failures.md` (design failures, cause and fix).

## Results

Every figure in this table is from the schematic, before the column was drawn: run 1 is the whole sign-off
run `signoff run signoff/revlo.toml` of 2026-12-23 on the circuits of commit 0f54bee (its figures
in build/signoff/revlo/spec/values.csv; SIGNOFF OPEN, 2187 s on 8 cores); run 2 is
`signoff sim signoff/revlo.toml access --corner tt` on the same circuits. Rails are VDDM / VDDL.
The state of each row is in `signoff/pending`.

| row | figure | limit | value (worst over its corners) | where | run | netlist | state |
|---|---|---|---|---|---|---|---|
| function_typical | checkerboard and inverse, wrong bits | 0 | 0 | tt 1.2 / 1.8 V, 27 C | run 1 | schematic | met |
| function | same, every corner at its rails | 0 | 0 | tt, ss, ff, fs, sf | run 1 | schematic | met |
| pattern_1v14 | same, VDDM 1.14 V, VDDL 1.62 and 1.98 V | 0 | 0 | all five corners | run 1 | schematic | met |
| march | March C- self-test passes (DONE high, FAIL low) | 1 | 1 | all five corners | run 1 | schematic | met |
| strike_qb1 | 500 fC on QB1, both states: wrong bits | 0 | 2 (2 at every corner) | VDDM 1.14 V | run 1 | schematic | not met |
| strike_qb2 | 500 fC on QB2, both states: wrong bits | 0 | 4 (tt 2, ss 4, ff 2, fs 4, sf 2) | VDDM 1.14 V | run 1 | schematic | not met |
| strike_a | 500 fC on A, both states: wrong bits | 0 | 2 (2 at every corner) | VDDM 1.14 V | run 1 | schematic | not met |
| strike_b | 500 fC on B, both states: wrong bits | 0 | 0 | VDDM 1.14 V | run 1 | schematic | met |
| access | clock edge to valid Q | 8 ns | 3.58 ns (VDDL 1.62 V), 3.34 ns (1.98 V) | ss 1.14 V, 0 C | run 1 | schematic | met |
| access at tt (not a row) | clock edge to valid Q | | 2.23 ns | tt 1.2 / 1.8 V | run 2 | schematic | printed |
| read_margin_ratio / _mean | read margin, 60 mismatch samples: sigma/mean, mean | 1/6, 0 mV | 0.082, 182.5 mV | ss 1.14 V, 0 C | run 1 | schematic | met |
| write_time_ratio / _mean | write slack to 10 ns, 60 samples: sigma/mean, mean | 1/6, 0 ns | 0.150, 3.60 ns | ss 1.14 V, 0 C | run 1 | schematic | met |
| leakage | array VDDM current in hold, per bit | 4 nA | 0.163 nA | ff 1.2 V, 70 C | run 1 | schematic | met |
| vddm_current | average VDDM current, write and read at 50 MHz | 150 uA | 23.4 uA | tt 1.2 V, 27 C | run 1 | schematic | met |
| pattern_1v08 (stretch) | checkerboard and inverse at VDDM 1.08 V | 0 | 0 | all five corners | run 1 | schematic | met |
| model, logic and flow rows | | | not measured | | | | not built yet |

The strike bench prints, for each of its eight cases (QB1, QB2, A and B, each in both stored
states), the injected charge (about 505 fC), the struck node's peak (about 2.2 V for charge into a
node at 0 V, about -1.0 V for charge out of a node at VDDM in run 1 at tt) and the stored state it
started from. The planted fault (sense-amplifier outputs crossed) is caught by function_typical.

## Layout

One bit column is drawn (`layout/revlo_column.tcl`) and the macro places it eight times side by
side. From the bottom it holds the sense amplifier, the precharge and write driver, and words 0 to
7. Each block is one row of the kit's device generators, with its nets on horizontal metal2
tracks, and RBL, WBL, CLK, VDDM and VSS run up the left edge on metal1. The sense amplifier's input
pair is split in halves, placed A B B A between two dummies tied to VSS. In each bitcell the three
MIM capacitors lie side by side over the devices (CA2 and CA1 on A, CB on B). They cannot be
stacked, because the kit allows no capm2 contact over a capm contact, so the capacitors set the
cell's size.

| item | size |
|---|---|
| bitcell with its capacitors | 50.37 x 16.31 um |
| bit pitch in the column | 54.1 x 18.31 um (991 um2) |
| MIM dielectric per bit | 427 um2 |
| column | 54.1 x 178.3 um (9646 um2) |

Run 3 is `signoff run signoff/revlo_column.toml` on commit c130670 (extracted, capacitance only):
SIGNOFF PASS, with no DRC violation, an LVS match of 168 devices and 25 ports, 966 fF of wiring,
and no wrong bit in the column bench at any corner at VDDM 1.14 and 1.89 V. The planted layout
fault (one gate of the input pair on RBL instead of REF) is caught by LVS. The column bench
strobes SAE 2.5 ns after CLK and prints how long a read-0 RBL takes to fall 0.6 V. At VDDM 1.14 V
that is 2.11 ns at ss against SAE at 3.48 ns, and 2.02 ns against 3.19 ns at fs, the smallest gap.

The drawn RBL carries 41.5 fF of wiring. The timer's dummy RBL stands in for 7 fF, so in the macro
SAE now comes before the RBL has fallen far. At SAE a read-0 RBL lies 0.30 V below REF on the
extraction against 0.92 V on the schematic (tt, VDDM 1.14 V, bit 1, from copies of the decks of
runs 4 and 5 that write RBL, REF and SAE out). Read access at tt grows with it:

| netlist | VDDL 1.62 V | VDDL 1.98 V | CPU time, both runs | run |
|---|---|---|---|---|
| schematic | 2.74 ns | 2.58 ns | 90 s | run 5, `signoff sim signoff/revlo.toml access --corner tt --schematic` |
| column extracted | 4.32 ns | 4.09 ns | 151 s | run 4, `signoff sim signoff/revlo.toml access --corner tt` |

Both runs are at VDDM 1.14 V, 27 C, on commit 585faef. The extracted column adds 506 capacitors
to each of the eight columns, and the access bench then takes 1.7 times the CPU time.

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
  Tcl 8.6 with tcllib (tcltest), GNU make, Magic (the layout) and KLayout (its picture); the
  SKY130 kit (sky130A) under `$PDK_ROOT`.
