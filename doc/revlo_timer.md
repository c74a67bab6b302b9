# Read timer

The read timer (`cells/revlo_timer.sch`) raises SAE for the eight sense amplifiers once a read-0
RBL has fallen by 2.4 to 3.3 times the gap between VDDM and VREF, which is 0.36 to 0.49 V with
VREF at VDDM - 0.15 V. It does this by copying the read path rather than by counting delay. A copy
of the decoder's last NAND3 and RWL driver drives a replica RWL that carries the load of a real
RWL. The replica RWL opens the read paths of three replica cells, each a copy of the bitcell
holding a 0, and together they discharge a dummy RBL that carries the load of a drawn RBL. So the
dummy RBL falls three times as fast as a read-0 RBL at every corner, and a swing detector on it
starts SAE.

## Operation

While CLK is low, MPC holds the dummy RBL (DRBL) at VDDM and SAE is low. On a read cycle RD is
high, so the rising CLK edge raises the replica RWL together with the selected RWL. The three
replica cells then pull DRBL down at three times the rate of a read-0 RBL. Once DRBL is 0.5 to
0.6 V down, MPDT pulls DET up, the NAND2 pulls SAEB down and MPSD raises SAE. By then a read-0 RBL
is about 0.2 V down, and it falls a further 0.15 to 0.3 V while the detector, the NAND and the SAE
driver switch. When CLK falls, the NAND's CLKM input resets SAEB at once, so SAE falls before
DRBL has been precharged. On write and idle cycles RD is low, the replica RWL stays low and SAE
stays low.

| pin | direction | rail | function |
|---|---|---|---|
| CLK | input | VDDL | clock (CLKI from the macro's buffer) |
| RD | input | VDDL | read cycle, from the logic, stable before CLK rises |
| SAE | output | VDDM | sense enable of the eight sense amplifiers |
| VDDL, VDDM, VSS | supply | | |

## Replica cells

Each replica cell has every device of the bitcell on Q, with the bitcell's flavour and size: N8
(nfet_01v8 0.42/0.15), N3 and N4 (nfet_01v8 0.42/2.5, gates at VDDM as QB1 and QB2 are high), N5
(nfet_01v8 0.42/2.0) into B with CB, P3 and P4 (pfet_01v8_hvt 6.0/0.15, off) and P5
(pfet_01v8_lvt 0.42/0.8, off, with A at VSS as in a stored 0). Q and B carry the drawn cell's
wiring as MIM. The read current of a stored 0 flows through N8 into Q, which N3 and N4 hold down
only weakly, so the capacitance on Q sets how fast the RBL falls. The gates of N1 and N2 and the
drain of N7 on B are not copied. B is charged from Q only through the long N5, and what their
load would change in DRBL's fall has not been measured.

Three cells rather than one let the detector fire at a small RBL swing. The detector's p-channel
input needs about 0.5 V of gate drive at VDDM 1.14 V, so on a dummy RBL that falls with the RBL it
fired at 0.55 to 0.75 V of RBL swing. Three read paths on the same load put that trip at about a
third of the RBL swing, and they average the mismatch of three replica N8 devices.

## Replica loads

Each stand-in is taken from the drawn column (`make layout`, extracted as the sign-off does it,
capacitance only) and drawn in the schematic as kit MIM or as copies of the drawn devices. The
three replica N8 take the place of three of the eight RWL gates and of three of the eight RBL
drains, so the totals are those of one column.

| net | in the drawn macro | in the timer |
|---|---|---|
| RBL | 41.5 fF of wiring, 8 read-device drains, the sense amplifier's input device, the precharge device: 46.6 fF in all | 28.5 fF MIM, 3 replica N8 and 5 dummy drains, a copy of the input device, MPC and the detector's gates: 46.5 fF |
| RWL | 8 columns of 8.97 fF of metal2, 8 read-device gates | 71.8 fF MIM, 3 replica N8 and 5 dummy gates |
| Q of the read cell | N3, N4, N5, N8, P3, P4, P5 and 10.8 fF of wiring | the same devices and 10.8 fF MIM, in each replica cell |
| B of the read cell | CB, 13.4 fF of wiring, the gates of N1 and N2 and the drain of N7 | CB and 13.4 fF MIM, in each replica cell |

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

A larger detector does not move the trip up the rail. With a single replica cell, a 6.0 um MPDT
with MNDT at L = 4.0, and separately MNDT at L = 3.0 with a 3.36 um NAND pair, each fired later in
scratch runs of the access bench (SAE at 4.08 and 3.97 ns against 3.57 ns at ss, VDDL 1.62 V),
because MPDT still needs its 0.5 V of gate drive and the larger gates load DRBL.

## Swing at SAE

We chose the swing from the spread of the margin bench. A sample's margin is the smaller of the
read-1 RBL's height above REF less the amplifier's offset and the read-0 RBL's depth below REF
plus the offset. The read-1 RBL sits 0.16 to 0.17 V above VREF at every corner and hardly moves
from sample to sample, and the offset has a sigma of 16 mV at ss. The read-0 RBL spreads far more,
because the read current of the cell's own N8, N3 and N4 sets it. At ss its depth below REF has a
sigma of about 30 mV, about 8% of the swing.

A read-0 RBL as far below VREF as a read-1 RBL is above it is not enough with that spread. With
four replica cells and a faster NAND (commit 6ae9e2a, same margin bench), the read-0 RBL was only
0.30 V down at SAE, 0.15 V below REF on average. The read-0 side then set the margin in 35 of
60 samples, and sigma/mean came to 0.161 against the limit of 1/6.
With three cells the read-0 RBL is 0.36 V down on the margin bench, 0.21 V below REF, so the
read-0 side sets the margin in 7 samples, none of them below 152 mV, while the smallest margin
(128.5 mV) is on the read-1 side. Firing later would gain little, since the read-1 side would then
set every sample.

The detector fires at the lowest ratio at fs with VDDL 1.62 V (p-channel fast, n-channel slow),
where the read-0 RBL is 0.207 V below VREF and the read-1 RBL 0.167 V above it. A higher VDDL fires
at a higher ratio. The wordlines rise to VDDL, so every read path is faster, while the detector,
the NAND and the SAE driver take the same time on VDDM.

## Figures

Access bench on the extracted column, VDDM 1.14 V, bit 0, commit b425b80. The SAE time is from
the CLK edge of the read of a 0. The swing is VDDM less RBL at SAE, and the ratio is the swing
over VDDM - VREF. Each entry gives VDDL 1.62 V and then 1.98 V. The access is the worst of the
eight bits and both edges, and every Q crossed in every read.

    taskset -c 2-4 signoff sim signoff/revlo.toml access --corner ss --at vdd=1.14 --at vddl=1.62,1.98
    taskset -c 2-4 signoff sim signoff/revlo.toml access --corner tt,ff,fs,sf --at vdd=1.14 --at vddl=1.62,1.98

| corner | SAE (ns) | read-0 RBL swing at SAE (V) | ratio | read-1 RBL above VREF at SAE (V) | access (ns) |
|---|---|---|---|---|---|
| ss, 0 C | 2.28 / 1.60 | 0.430 / 0.483 | 2.9 / 3.3 | 0.164 / 0.166 | 4.75 / 4.00 |
| tt, 27 C | 1.60 / 1.19 | 0.407 / 0.457 | 2.8 / 3.1 | 0.166 / 0.168 | 3.48 / 3.04 |
| ff, 70 C | 1.22 / 0.96 | 0.391 / 0.438 | 2.7 / 3.0 | 0.169 / 0.169 | 2.74 / 2.45 |
| fs, 0 C | 1.59 / 1.16 | 0.355 / 0.427 | 2.4 / 2.9 | 0.167 / 0.168 | 3.64 / 3.21 |
| sf, 70 C | 1.61 / 1.23 | 0.460 / 0.487 | 3.1 / 3.3 | 0.167 / 0.168 | 3.42 / 2.98 |

At ss with VDDL 1.62 V a read spends 2.5 ns between SAE and Q. The sense amplifier's output
inverters are low-Vt (1.26/0.35), because a standard p-channel device has little gate drive at
VDDM 1.14 V and 0 C. In scratch runs of the access bench there, they cut the time from XB falling
to SOB rising from 1.6 to 0.4 ns (0.55 ns at 0.84 um).

Crossings that the sign-off corners cannot take, run once outside CI with the same bench and deck
at VDDM 1.14 V (VDDL 1.62 V, then 1.98 V), commit b425b80, from a scratch configuration that
holds these two corners. Fast devices at 70 C with passives low are the ff row above.

| devices, T, passives | SAE (ns) | read-0 RBL swing at SAE (V) | ratio | read-1 RBL above VREF at SAE (V) | access (ns) |
|---|---|---|---|---|---|
| ff, 70 C, res and cap high | 1.40 / 1.09 | 0.401 / 0.450 | 2.7 / 3.1 | 0.170 / 0.171 | 2.91 / 2.57 |
| ss, 0 C, res and cap low | 1.95 / 1.39 | 0.404 / 0.462 | 2.7 / 3.1 | 0.164 / 0.165 | 4.39 / 3.84 |

Margin bench, 60 mismatch samples at ss, VDDM 1.14 V, VDDL 1.62 V, schematic leaves, commit
b425b80 (`taskset -c 2-4 signoff sim signoff/revlo.toml margin --corner ss --at vdd=1.14
--samples 60`):

| figure | value | limit |
|---|---|---|
| read margin, mean | 156.5 mV | at least 0 |
| read margin, sigma/mean | 0.092 | at most 1/6 |
| write slack, mean | 3.46 ns | at least 0 |
| write slack, sigma/mean | 0.055 | at most 1/6 |
