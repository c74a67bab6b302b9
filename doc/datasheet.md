# Revlo datasheet

Revlo is a 64-bit static memory, 8 words of 8 bits, on SKY130 for the always-on domain of an
implantable or wearable monitor. Each bit is a 13-transistor dual-driven separated-feedback cell
with 0.86 pF of MIM on its feedback node A, so that a 500 fC strike on any internal feedback node
leaves the stored bit readable. The array runs from its own rail VDDM (1.14 to 1.89 V); the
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

A, D, WE, RE and TM pass the input latches while CLK is low and are held from the rising edge. They
must be settled by 3 ns after CLK falls (the logic's flow times them so), which leaves the decoder
the rest of the low phase. On the rising edge of a read the selected read wordline rises, the read
timer fires SAE, the sense amplifiers latch and the level shifters set Q. On the rising edge of a
write the selected write wordline rises and the write drivers drive D onto the write bit lines;
every write writes the whole word. WE and RE both high is a write, and Q keeps the last read.
The falling edge ends the access and precharges the read bit lines.

| parameter | value | condition |
|---|---|---|
| read access, CLK rise to Q | 4.73 ns | ss, 0 C, VDDM 1.14 V, VDDL 1.62 V (limit 8 ns) |
| write completion, CLK rise | 6.54 ns mean | ss, 0 C, VDDM 1.14 V, 60 samples (limit 10 ns) |
| input settle | 3 ns after CLK falls | the logic's timing constraints |

In test mode the self-test presents one operation a cycle through the same latches and compares Q
one cycle after each read. FAIL is sticky and FA holds the first failing word. DONE rises when the
last element ends. Taking TM low resets the self-test and clears DONE, FAIL and FA.

## Results

RESULTS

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

MODELTABLE

## Area

Only the bit column is drawn (`layout/revlo_column.tcl`, DRC and LVS clean in the column's own
sign-off configuration). The macro places it eight times side by side. The decoder, the read
timer and the level shifters are not drawn yet, and the logic has been placed and routed alone
by the stock flow.

| item | size | source |
|---|---|---|
| bitcell with its three MIM plates | 50.37 x 16.31 um | drawn |
| bit pitch in the column | 54.1 x 18.31 um, 991 um2 | drawn |
| MIM dielectric per bit | 427 um2 | drawn |
| column (8 bits, precharge and write driver, sense amplifier) | 54.95 x 178.51 um, 9,809 um2 | drawn |
| eight columns side by side | 439.6 x 178.5 um, 78,472 um2 | drawn column, placed |
| logic (latches, decode, March C-) | 2,016 um2 at 46% utilisation | flow, sky130hd |

So the macro is at least 80,500 um2 before the decoder, the timer, the shifters and the wiring
between them, about 1,260 um2 a bit. The capacitors set the cell's size: they lie side by side
over the devices rather than stacked.

## Not met

NOTMET

## Curves

CURVES
