# Read timer

The read timer (`cells/revlo_timer.sch`) raises SAE for the eight sense amplifiers once a read-0
RBL has fallen by about four times the gap between VDDM and VREF, which is 0.6 V with VREF at
VDDM - 0.15 V. It does this by copying the read path rather than by counting delay. A copy of the
decoder's last NAND3 and RWL driver drives a replica RWL that carries the load of a real RWL. The
replica RWL opens one copy of a bitcell's read path holding a 0, and that cell discharges a dummy
RBL that carries the load of a drawn RBL. So the dummy RBL falls with a read-0 RBL at every
corner, and a swing detector on it starts SAE.

## Operation

While CLK is low, MPC holds the dummy RBL (DRBL) at VDDM and SAE is low. On a read cycle RD is
high, so the rising CLK edge raises the replica RWL together with the selected RWL. The replica
cell then pulls DRBL down at the rate of a read-0 RBL. Once DRBL is about 0.5 V down, MPDT pulls
DET up, the NAND2 pulls SAEB down and MPSD raises SAE. When CLK falls, the NAND's CLKM input
resets SAEB at once, so SAE falls before DRBL has been precharged. On write and idle cycles RD is
low, the replica RWL stays low and SAE stays low.

| pin | direction | rail | function |
|---|---|---|---|
| CLK | input | VDDL | clock (CLKI from the macro's buffer) |
| RD | input | VDDL | read cycle, from the logic, stable before CLK rises |
| SAE | output | VDDM | sense enable of the eight sense amplifiers |
| VDDL, VDDM, VSS | supply | | |

## Replica loads

Each stand-in is taken from the drawn column (`make layout`, extracted as the sign-off does it,
capacitance only) and drawn in the schematic as kit MIM or as copies of the drawn devices.

| net | in the drawn macro | in the timer |
|---|---|---|
| RBL | 41.5 fF of wiring, 8 read-device drains, the sense amplifier's input device, the precharge device: 46.6 fF in all | 28.5 fF MIM, 8 drains, a copy of the input device, MPC and the detector's gates: 46.5 fF |
| RWL | 8 columns of 8.97 fF of metal2, 8 read-device gates | 71.8 fF MIM, 8 gates |
| Q of the read cell | N3, N4, N5, P3, P4 and 10.8 fF of wiring | the same devices and 10.8 fF MIM |
| B of the read cell | CB and 13.4 fF of wiring | CB and 13.4 fF MIM |

The RBL and DRBL totals were measured in a scratch deck that discharges each from VDDM with 2 uA
and times the fall from VDDM - 0.1 V to VDDM - 0.7 V (tt, VDDM 1.14 V). The RWL figure needs a
longer track than the column holds, because the drawn RWL is a 0.33 fF stub at the read device's
gate. We ran word 0's RWL and WWL tracks across the column's full 54.1 um in a copy of the
drawn column, which stays free of DRC errors, and extracted it with the same settings. RWL0
then carries 8.97 fF. With WWL0 left as drawn the same track carries 7.49 fF, so the two
wordlines couple by about 1.5 fF. The macro's own wire loads in `spice/revlo_macro.spice` are
taken the same way.

The MIM stand-ins follow the kit's capacitor corner, while the extracted wiring does not. At ss
(capacitors high) DRBL carries 49.9 fF against 46.8 fF on RBL, so SAE comes a little later. At
ff (capacitors low) it carries 45.8 fF against 46.3 fF.

## Swing detector

MPDT is a low-Vt device. A standard p-channel device (1.0/0.25) only conducted enough to raise
DET when DRBL was 1.0 V down at VDDM 1.14 V, which is most of the rail. MNDT is long (L = 1.0)
so that it holds DET low in the low phase but gives way early, and it weakens further as DRBL
falls. The NAND's n-channel pair is wide so that its trip sits low on the slowly rising DET.

## Figures

Access bench on the extracted column (`signoff sim signoff/revlo.toml access --corner C
--at vdd=1.14`, commit 018b4a8), VDDM 1.14 V, bit 0. The SAE time is from the CLK edge of the
read of a 0. The swing is VDDM less RBL at SAE, and the ratio is the swing over VDDM - VREF. Each
entry gives VDDL 1.62 V and then 1.98 V.

| corner | SAE (ns) | read-0 RBL swing at SAE (V) | ratio | read-1 RBL above VREF at SAE (V) | access (ns) |
|---|---|---|---|---|---|
| ss, 0 C | 3.63 / 2.86 | 0.733 / 0.717 | 4.9 / 4.8 | 0.169 / 0.171 | 7.69 / 6.86 |
| tt, 27 C | 2.35 / 1.86 | 0.627 / 0.611 | 4.2 / 4.1 | 0.171 / 0.173 | 5.35 / 4.82 |
| ff, 70 C | 1.65 / 1.32 | 0.546 / 0.535 | 3.6 / 3.6 | 0.174 / 0.173 | 3.95 / 3.61 |
| fs, 0 C | 2.28 / 1.70 | 0.555 / 0.544 | 3.7 / 3.6 | 0.171 / 0.174 | 5.63 / 5.03 |
| sf, 70 C | 2.44 / 2.02 | 0.677 / 0.668 | 4.5 / 4.5 | 0.172 / 0.164 | 5.19 / 4.72 |

At ss a read spends about 4 ns between SAE and Q. The sense amplifier's standard p-channel output
inverters have little gate drive at VDDM 1.14 V and 0 C. In a scratch deck of the extracted column
with this timer, low-Vt output inverters (0.84/0.35) cut SAE to Q at ss from 4.5 to 3.0 ns.

Crossings that the sign-off corners cannot take, run once outside CI with the same bench at
VDDM 1.14 V (VDDL 1.62 V, then 1.98 V). Fast devices at 70 C with passives low and VDDL 1.62 V are
the ff row above.

| devices, T, passives | SAE (ns) | read-0 RBL swing at SAE (V) | ratio | access (ns) |
|---|---|---|---|---|
| ff, 70 C, res and cap high | 1.89 / 1.50 | 0.578 / 0.561 | 3.9 / 3.8 | 4.14 / 3.74 |
| ss, 0 C, res and cap low | 3.10 / 2.48 | 0.674 / 0.664 | 4.5 / 4.5 | 7.21 / 6.53 |

The macro bench wrote and read the checkerboard and its inverse with no wrong bit at fs and sf,
each at its own rails, at VDDM 1.14 V with both ends of VDDL, and at VDDM 1.08 V.
