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
tests of the measurement scripts in `tests/`. Design notes: `doc/review.md` (the plan's review
findings and how each is shown), `doc/failures.md` (design failures, cause and fix),
`doc/design_review.rst` (cases from the second review of the plan).

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated by the command named
beside it on this project's first-cut circuits. The specification's rows and the state of each are
in `signoff/revlo.limits.toml` and `signoff/pending`.

| figure | limit | value | run | netlist |
|---|---|---|---|---|
| checkerboard and inverse, wrong bits (tt, 1.2 V / 1.8 V, 27 C) | 0 | 0 | `signoff sim signoff/revlo.toml macro --corner tt --at vdd=1.2 --at vddl=1.8` | schematic |
| Q held through a write with RE high and an idle cycle, wrong bits | 0 | 0 | same run (hold_errors, r5_errors) | schematic |

The figures of the other rows at tt, and every row at its corners, are printed by the sign-off
run in CI and listed, where unmet, in `signoff/pending` with their reasons.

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
  Tcl 8.6 with tcllib (tcltest), GNU make; the SKY130 kit (sky130A) under `$PDK_ROOT`.
