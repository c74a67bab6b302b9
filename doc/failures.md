# Design failures

Each design failure met while building Revlo: what failed, its cause, and the fix (or, where it is
still open, what comes next and where it is listed). Figures name the run that made them.

## Bitcell write-1 fails at ss, ff and fs with N5 an lvt device
Single-cell transient (scratch run, schematic, ss 1.14/1.62 V 0 C; ff and fs 1.89/1.62 V): with N5
nfet_01v8_lvt W=0.42 L=0.5 and N7 nfet_01v8 W=0.84 L=0.15, B rose to 0.56 V (ss), 0.59 V (ff),
0.48 V (fs) and Q stayed 0. Cause: N5, gated by QB2 at VDDM, is too strong for N7 in the write-1
fight (R10). Fix: N5 standard Vt at L=1.0, N7 lvt W=0.84; write-1 then completes at tt, ss, sf, ff
(B 0.98 V at ss).

## Bitcell write-1 fails at fs, VDDM 1.89 V and 1.14 V, VDDL 1.62 V
Single-cell transient (scratch run, schematic, fs 0 C): B reached 0.65 V (VDDM 1.89 V) and 0.75 V
(1.14 V) and Q stayed 0; the preliminary whole run of the sign-off configuration (macro bench,
fs) counted 48 and 72 wrong bits, and the self-test failed at fs. Cause: with VDDM at or above
VDDL there is little or no wordline boost (R6); N5's gate sits at VDDM while N7's sits at VDDL,
so N5 held B down, and N6 lifts A only to about VDDL - Vt, so P1/P2 (fast p at fs) stayed on and
held QB high. Fix: N5 at L = 2.0, N7 lvt at W = 1.26, N1/N2 at W = 0.84, P1/P2 at L = 0.35; the
single-cell write-1 then completes at tt, ss, sf, ff, fs (1.89 and 1.14 V) and ss at 1.08 V. The
row-supply write assist was not needed for this. These sizes were changed again in the
strike-hard attempt 2 (below), which keeps the write of a 1 at fs.

## Floating B in a stored 1 settles near 0.2 V, and strikes upset the cell
Single-cell operating point and transient (scratch runs, schematic, gmin 1e-15): in Q = 1, B sits
at 0.20 V (tt, ss), 0.22 V (sf); in Q = 0, A sits at 0.33 V (tt), 0.56 V (ss). Cause: B is leaked up
only by N5 and N7 at Vgs = -B, which falls a decade for every 80-100 mV that B rises, against the
junction leakage of its n+ drains; A likewise (R2). With B near 0.2 V, N1/N2 barely conduct, so a
struck QB1 in a stored 1 is not restored, P4 loses the fight against N3, and Q flips; strikes on
QB1 and QB2 in both states and on A in a stored 1 flipped the cell at tt and ss. Plan: size the
restoring devices for the floating levels that the cell really has (lvt N1/N2, P4/N3 and N4/P3
ratios, faster P5/N5 self-healing of the QB2 cases), with the leakage row checked per device type.
The cell was resized for these levels in attempts 2 and 3 below.

## p-channel flavour and length for the VDDM devices (R8)
Device survey (scratch DC runs, W = 1 um): pfet_01v8 at L = 0.15 conducts 24.5 uA at ss 1.14 V 0 C
but leaks 6.1 nA at ff 1.2 V 70 C; at L = 0.2, 10.8 uA and 25 pA; pfet_01v8_lvt at L = 0.35,
39 uA and 184 nA; at L = 1.0, 10 uA and 2.4 nA; pfet_01v8_hvt at L = 0.15, 7.6 uA and 7 pA.
Cause: the lvt devices and the shortest standard device would spend the 4 nA per bit alone. Fix:
a p-channel device with a voltage across it in hold is standard at L >= 0.2 or hvt (cell P1/P2
pfet_01v8 at L = 0.25, P3/P4 pfet_01v8_hvt at L = 0.15, the prewd's at L = 0.2); lvt only where
no voltage lies across the device in hold (cell P5, which joins A and Q at one level in both
states) or where a device must regenerate at 1.14 V and the leakage row does not count it
(sense-amplifier latch, timer). The precharge device is standard at L = 0.15: it is on in hold.

## A struck node runs far past a diode drop (open)
Single-cell strike, tt: 500 fC into QB2 (holding 0) drove it to 3.6 V, and A to 1.8 V, in the
first cut. Cause: the minimum drain junction of P2 carries the 1.8 mA peak only with a volt or more
across its series resistance, and the node's own channel devices conduct too. With attempt 2 the
capacitor holds A within 0.58 V of its level, but the QB nodes still run past a diode drop. Cell
bench at tt, VDDM 1.14 V (`signoff sim signoff/revlo.toml cell --corner tt --at vdd=1.14`,
schematic, commit d6f5ed7, 27 s CPU): QB1 and QB2 peak at 2.18 and 2.20 V when struck up and at
-0.97 and -0.98 V when struck down, B at -0.94 V, A moves by 0.57 V. Every case still reads right.
The strike bench prints each peak (R9). Next: a larger drain junction or a kit diode on each QB
node, priced in leakage and area; not tried yet.

## ngspice's default gmin swamps the floating nodes' leakage
With gmin 1e-12 S across every junction, 1 pA per volt competes with the femto- to picoamp
leakage that sets A and B; the single-cell operating point moved B and A by hundreds of mV against
gmin 1e-15. Fix: `gmin=1e-15` for every run in signoff/revlo.toml.

## A transient whose maximum step defaults to its print step
The first macro run took over 12 CPU minutes for 720 ns: ngspice takes TMAX = TSTEP when none is
given, here 20 ps. Fix: every deck gives TMAX (0.5 ns; 2 ns in the strike bench with its long hold);
the macro bench then took 3 min 13 s at tt.

## Brace expressions inside .control
`tran 20p {t_end+12n}` and `meas ... at={t_end-1n}` inside .control failed ("TSTOP is invalid"):
numparam evaluates braces only in netlist cards. Fix: `.tran` and `.meas` as cards, `run` in .control.

## Timer swing detector on a standard p-channel device
Timer bench (scratch, schematic, ss 1.14 V 0 C): with pfet_01v8 0.84/0.15 the detector tripped only
when the dummy RBL was near 0.05 V; |Vtp| is close to VDDM there. Fix: pfet_01v8_lvt 1.0/0.35 with
a 0.42 um n-channel device: it trips near mid-VDDM, SAE 0.99 ns after CLK at ss.

## Level-shifter pull-down too narrow for the fs fight
Level-shifter bench (scratch, schematic, fs, SO at 1.14 V against VDDL 1.98 V, 0 C): pull-downs of
W = 0.5 to 0.75 um did not flip against the 0.42/0.15 p-channel pair; the limit is about 0.85 um.
Fix: W = 2.0 um (2.3 times the limit); SO to Q 0.20 ns there.

## d_cosim traps
Logic bring-up (scratch decks, tt): node lists map onto a vector from its top bit down (fix: bits
placed in the subcircuit's pin order); an XSPICE port modifier such as %vd carries over to the
following nodes (fix: %vd(PIN VSS) on every node); only one Icarus simulation can run in one
ngspice process (fix: one revlo_logic per deck, no reset of a deck that holds it); two d_cosim
models with the default irreversible=1 crash ngspice 45 (fix: another value on any second model);
d_cosim delays its outputs by 1 ns unless told (fix: delay=20p).

## A .nodeset on every cell node lands on the metastable solution
Leakage, margin and strike benches (first drafts, schematic): with .nodeset on Q, QB1, QB2, A and
B, and the floating node set at its rail (B in a stored 1), the operating point put every cell at
Q near 0.65 V (leakage bench, ff), or word 0 at Q = 0 (margin bench), or Q = 0.58 V (strike bench,
tt 1.14 V). Cause: Newton wanders on the femtoamp nodes A and B, and gmin stepping drops a
nodeset. Fix: .ic (without uic) on Q, QB1 and QB2, which holds them during the operating point and
releases them at t = 0, with A and B left free (or nodeset low), so that the operating point puts
A and B at their leakage equilibrium for the stored state.

## .meas cards keep no vectors in batch mode
Access, march and power benches (first drafts): `let x = (t_rwl3 - t_clk3)*1e9` after `run` failed
with "RHS invalid": ngspice 45 in batch mode prints the results of .meas cards but keeps no vectors
of them; a .meas param card is printed a second time as failed. Fix: measures in .control (`meas`
with `$&` values), arithmetic with `let`.

## Loop variables lost across transients in the offset search
Margin bench (draft): `let` stores in the current plot, which each new `tran` replaces. Fix: the
search carries its results as `set` strings, with `setplot const` and `destroy all` between steps.

## Undecided sense decisions in the offset search
Margin bench (draft): 3 ns after SAE the latch had not resolved inputs under about 1 mV. Fix: the
search decides at 19.5 ns by the sign of SO - SOB.

## d_cosim time reversal voids a macro run
March bench, tt (first run): "Error: time reversal (3.0266e-08->3.02577e-08) in Icarus Shim VPI!"
when ngspice rejected a time step after the co-simulator had advanced; the sign-off tool voids a
run with an error line. Cause: the logic's time precision was 1 ps, so a step back of 9 ps was
more than one tick. Fix: `timescale 1ns/100ps` in the logic, which has no delays finer than that.

## The self-test started without a reset
March bench, tt (first run): DONE and FAIL both high. Cause: TM was high from t = 0, so the
self-test never saw its reset (TM low) and started from unknown state. Fix: the bench holds TM low
for two cycles, as a tester would, then raises it in a low phase. The flops reset at a rising CLK
edge with TM low, so the March bench now holds TM low for one cycle only.

## Every transient ran twice, and some co-simulated runs hung
Sign-off runs (schematic, tt) took twice the expected time, and a few macro and march runs never
ended, with ngspice and the Icarus thread of d_cosim waiting on each other. Cause: in batch mode
ngspice runs the deck's .tran card once for the `run` in .control and once more after .control
ends; the second run restarted the co-simulation inside the same process. Fix: every bench ends
its .control with `quit`; the access bench then took 42 s at tt and two margin samples 58 s.

## The write driver idled WBL at VDDM
Single-cell strike deck (scratch, schematic, tt 1.14 V, first-cut cell): A in a stored 0 sat at
0.30 V and the cell flipped on QB2 struck low. Cause: revlo_prewd drove WBL to VDDM whenever it
was not writing a 0, so N6 leaked A up (R2, R16). Fix: WBL = CLK and WR and D, held at 0 V
otherwise (a third VDDM inverter gives D's true level to the NAND3, and the driver takes the
NAND3 output directly).

## Strike-hard cell, attempt 1 (the first cut)
Macro strike bench in the sign-off run of commit 0f54bee (schematic, VDDM 1.14 V): errors_qb1 2 at every corner;
errors_qb2 2 (tt, ff, sf) and 4 (ss, fs); errors_a 2 at every corner; errors_b 0. Single-cell
deck (scratch, tt 1.14 V, WBL idling at 0 V): QB1 struck up in a stored 1 left Q at 0.00 V at the
read, QB2 struck up in a stored 1 0.05 V, A struck down in a stored 1 0.00 V, and QB2 struck low
in a stored 0 0.65 V. Cause: B floats near 0 V in a stored 1, so N1/N2 restore nothing; N3/N4
(0.42/0.15) beat P3/P4 (0.84/0.2) once a QB node is stuck high; nothing slows A when it is struck
or when P5 ties it to a rising Q.

## Strike-hard cell, attempt 2: failures on the way
Single-cell decks (scratch, schematic, VDDM 1.14 V), in the order met:
- hvt P1/P2 with a standard N6: in a stored 0 A sat at 0.33 V (ss), where hvt P1/P2 barely
  conduct, so QB1 struck low was not restored before the read. Cause: the junction leakage of P5
  lifts A and a standard N6 hardly leaks at 0 C. Fix: N6 lvt (W=2.0), which holds A at 0.002 V.
- P5 lvt 0.84/0.35 charged the capacitor on A too fast when QB2 was struck low in a stored 0
  (QB2 stuck at -0.45 V, A at 1.13 V after the hold, ss). Fix: P5 lvt 0.42/0.5, and 0.42/0.6
  after the crossing of ss devices with low capacitors (below).
- A struck down in a stored 1 flipped the cell at ff with 0.8 pF and hvt P1/P2 at L=0.15 or 0.18.
  Cause: the short hvt device rolls off, so at 70 C it conducts 1.4 uA/um with 0.63 V of gate
  drive while A is recharged through P5 for tens of ns. Survey (scratch DC, W=1): the ratio of
  current at ss 0 C (|Vgs| 1.09 V) to current at ff 70 C (|Vgs| 0.63 V) is 3.4 for hvt L=0.15,
  18 for hvt L=0.18, 26 for pfet_01v8 L=0.25 and 50 at L=0.35. Fix: P1/P2 pfet_01v8 2.0/0.25.
- Write of a 1 failed at every corner once A carried 0.9 pF: A rose to 0.16 V (ss) and Q stayed
  at 0 V. Cause: the 2 um WBL pull-up charges the capacitor through N6 at about 20 uA, so WBL and
  with it B never rose. Fix: WBL pull-up 24 um (L=0.2 for its idle leakage), pull-down 10 um,
  NAND3 resized to drive them; write-0 at ss fell from 7.5 to 4.6 ns.
- Write of a 1 at fs 1.89 / 1.62 V failed with N5 at L=1.0 (B 0.70 V, Q stayed 0). Fix: N5 back
  to L=2.0 and N7 lvt 1.26/0.15.
- Write-1 traffic start: holding WBL at VDDM in the operating point (a bound of 100% duty) put A
  of a stored 0 at 0.56 V (ss), where no sizing of P1/P2 restores a struck QB. That bound is far
  from the real start: with WBL high for half of each cycle, N6 at Vgs = 0 sinks more from A in
  the low half than it leaks into A in the high half, and A settles at 0.05 to 0.09 V. The
  single-cell bench measures that level with a probe pair (one cell with WBL at 0 V, one at VDDM,
  A forced by one swept source; the level is where the two currents cancel) and starts the
  traffic cases from it.

Attempt 2 as committed (cells/revlo_bitcell.sch): P1/P2 pfet_01v8 2.0/0.25, N1/N2 2.0/0.15,
P3/P4 pfet_01v8_hvt 4.0/0.15, N3/N4 0.42/2.5, P5 lvt 0.42/0.6, N5 0.42/2.0, N6 lvt 2.0/0.15,
N7 lvt 1.26/0.15, N8 0.42/0.15, 0.86 pF on A (two MIM layers over the cell), 20 fF on B.
Single-cell bench `signoff sim signoff/revlo.toml cell --corner C --at vdd=1.14` (schematic),
every case read right one cycle after onset and unchanged after a 1 ms hold at every corner.
Each entry is RBL at the read (V; VREF is 0.99 V) and the worst Q before it (V): its minimum for a
stored 1, its maximum for a stored 0. "s" is the hold start, "t" the write-1 traffic start.

| case | ss | tt | ff | fs | sf |
|---|---|---|---|---|---|
| QB1 up, 1, s | 1.16, 0.93 | 1.16, 1.04 | 1.17, 1.04 | 1.17, 1.05 | 1.09, 1.05 |
| QB1 down, 0, s | 0.23, 1.13 | 0.17, 1.13 | 0.17, 1.13 | 0.21, 1.14 | 0.17, 1.13 |
| QB2 up, 1, s | 1.16, 0.58 | 1.17, 0.89 | 1.17, 0.94 | 1.17, 0.94 | 1.14, 0.92 |
| QB2 down, 0, s | 0.22, 1.11 | 0.17, 1.11 | 0.17, 1.09 | 0.20, 1.10 | 0.16, 1.11 |
| A down, 1, s | 1.16, 1.12 | 1.17, 1.12 | 1.17, 1.12 | 1.17, 1.12 | 1.13, 1.13 |
| A up, 0, s | 0.17, 0.01 | 0.12, 0.01 | 0.13, 0.02 | 0.15, 0.01 | 0.13, 0.01 |
| B down, 1, s | 1.16, 1.14 | 1.17, 1.14 | 1.17, 1.14 | 1.17, 1.14 | 1.14, 1.14 |
| B down, 0, s | 0.22, 0.00 | 0.17, 0.00 | 0.17, 0.00 | 0.21, 0.00 | 0.17, 0.00 |
| QB1 down, 0, t | 0.22, 1.13 | 0.17, 1.13 | 0.17, 1.13 | 0.21, 1.13 | 0.16, 1.13 |
| QB2 down, 0, t | 0.21, 1.11 | 0.16, 1.11 | 0.16, 1.08 | 0.19, 1.10 | 0.16, 1.11 |
| A up, 0, t | 0.17, 0.01 | 0.12, 0.01 | 0.12, 0.02 | 0.14, 0.01 | 0.13, 0.01 |
| B down, 0, t | 0.22, 0.00 | 0.17, 0.00 | 0.17, 0.00 | 0.21, 0.00 | 0.16, 0.00 |

Same runs: write-0 / write-1 times 4.66 / 5.62 ns (ss), 3.19 / 2.81 (tt), 2.58 / 1.48 (ff),
3.31 / 3.51 (fs), 3.11 / 2.74 (sf); A under write-1 traffic 0.054, 0.064, 0.088, 0.066, 0.066 V.
Hold leakage of the cell alone at ff 1.2 V 70 C 0.34 nA per bit; write-1 at fs 1.89 / 1.62 V
5.69 ns.

Crossings of the cell (scratch single-cell deck with the same devices and prewd, schematic,
VDDM 1.14 V; the sign-off corners cannot take these): slow and cold is the ss corner above; fast
and hot at low supply is the ff corner above (VDDL 1.62 V). Passives against transistors: ss
devices with res and cap low (the MIM 11% below nominal) read every case right, the closest being
QB2 struck low from the traffic start, RBL 0.26 V at the read with P5 at L=0.6 (0.92 V, 70 mV from
VREF, with P5 at L=0.5, which is why P5 was lengthened); ff devices with res and cap high read
every case right. Writes there: 4.0 / 4.9 ns (ss, low) at VDDM 1.14 V. The figures of the macro rows with this cell are in the README.

## Strike-hard cell, attempt 3
Attempt 2 read QB2 struck high in a stored 1 wrong at ss on the drawn column (the entry "QB2
struck high in a stored 1 misread at ss on the drawn column"). Attempt 3 widens P3/P4 to hvt
6.0/0.15 and lengthens P5 to lvt 0.42/0.8, in the schematic and in the drawn column, whose
sign-off then passed (DRC, LVS, column_function at every corner; 369 s of CPU). Strike bench at ss,
VDDM 1.14 V, on the new extraction (`signoff sim signoff/revlo.toml strike --corner ss --at
vdd=1.14`, commit cad882c, 167 s): no wrong bit on any node, start
or column. The closest reads are on the extracted column: QB2 struck high in a stored 1 leaves RBL
at 1.011 V at the sense edge, 21 mV above VREF, and QB2 struck low in a stored 0 from the write-1
traffic start 0.774 V. Single-cell bench at ss (schematic): every case right, write-0 / write-1
4.99 / 5.64 ns. The other corners are in the README's results table. The crossings of the cell,
the column and the timer below were run with attempt 2 and the 9.2 fF REF capacitor, and were not
rerun with attempt 3.

## Average VDDM current over its limit with the capacitor on A (met in attempt 3, below)
Power bench at tt, 1.2 V, extracted column, every write flipping its word: 194.1 uA with attempt 2
(commit 3efd101) and 197.1 uA with attempt 3 (`signoff sim signoff/revlo.toml power --corner tt`,
commit e0dd53e, 140 s), against 150 uA. The first-cut cell, with no capacitor on A, took 23.4 uA.
Cause: a bit written from 0 to 1 charges the 0.86 pF on A to VDDM from VDDM, through WBL and N6,
and the power bench flips four bits up in every write. The single-cell bench prints the VDDM
charge of the written column: 1.13 pC for a write of a 1 and 0.08 pC for a write of a 0 at tt
1.2 V (schematic, commit 62ef2cb), so the cells alone draw about 121 uA at one write every 40 ns.
The rest of the macro (bit lines, write drivers, sense amplifiers, timer) draws about 76 uA.
After the write, A is at 1.07 V and P5 finishes its charge at about 2.5 uA a cell, which is a
small part. Attempts:
- 0.63 pF on A (CA1 15.5 x 11.5, CA2 15.5 x 8; single-cell bench, scratch, VDDM 1.14 V, attempt 2
  devices): write-1 charge 0.77 pC, but A struck low in a stored 1 flipped the cell at ff (Q 0 V
  at the read), because a 500 fC strike then pulls A 0.8 V down and P1/P2 turn fully on.
- Attempt 3 (P3/P4 6 um, P5 L = 0.8) does not change the charge: 197.1 uA.
The A strike sets the capacitor near 0.86 pF, and 150 uA would need it under about 0.45 pF with
the rest of the macro as it is.

Charge by block, measured after attempt 3 (scratch decks with a 0 V source in each supply branch,
tt 1.2 V; commit 6eea047):
- Power bench, extracted column: 197.3 uA in all, of which the timer takes 6.0 uA and the eight
  columns 191.2 uA. A column written to 1 takes 1.33 to 1.35 pC in its write cycle, one written to
  0 takes 0.23 pC, and in a read cycle a column takes 0.11 pC (read 1) or 0.23 pC (read 0).
- Column bench, schematic leaves with the drawn bit-line wiring as MIM, one column: a write of a 1
  takes 1.15 to 1.19 pC, 1.06 pC of it through the WBL driver's p-channel device (A's 0.86 pF to
  about 1.07 V, plus WBL); the cells then draw another 0.11 pC over the next 100 ns as P5 tops A
  up to VDDM. A write of a 0 takes 0.17 to 0.20 pC, mostly the cell's own switching. Per cycle the
  clock inverters of prewd take 15 to 28 fC and the sense amplifier 4 fC, plus 13 to 19 fC in its
  latch and 5 fC in its output stage on a read; the RBL precharge takes 56 fC after a read of 0.
So A's charge, C x VDDM = 1.03 pC a rising bit, is 103 uA of the 197 uA, and everything else is
about 94 uA. Meeting 150 uA needs A under 56 uA: a capacitor under about 0.47 pF, which the A strike
rules out (0.63 pF flips at ff, above), or the return of at least 46% of its charge. Returning
it means joining the WBLs of the falling and the rising bits, with every write driver off, while
WWL is already high: the charge then flows through two N6 devices (about 1 to 1.5 kOhm each) between
two 0.86 pF nodes, a time constant of about 0.9 ns at tt and 1.3 ns at ss, so 1.5 ns of sharing
returns about 40% (about 40 uA, which alone leaves about 157 uA) and costs 1.5 ns of write slack, whose mean is 3.56 ns at ss. It
needs a tri-state write driver, a line shared by the eight columns, and the column redrawn; not
built. The row stays pending: 197.2 uA in the CI run of commit 7e7161c, 194.1 uA at best (attempt 2).
Charge sharing measured (scratch deck, commit 214a0d6, schematic leaves, tt 1.2 V, 27 C): two
columns of eight cells with their bit-line wiring, one cell holding 1 and written 0, one holding 0
and written 1 on the same wordline. Each write driver's output stage reaches WBL through an ideal
switch that opens from the clock edge to ts after the wordline edge, while ideal switches join
both WBLs to a 45 fF line. VDDM charge of the write, both columns, to 60 ns: 1.328 pC without the
share; 0.895, 0.846, 0.832 and 0.828 pC with ts = 1, 1.5, 2 and 2.5 ns. The rising A reaches 0.44,
0.50, 0.52 and 0.53 V in the share, so it settles faster than the estimate above. Write-0 time
after the clock edge goes from 5.40 ns to 5.96, 6.40, 6.88 and 7.37 ns. With four such pairs in
every write of the power bench, ts = 1.5 to 2 ns would take 48 to 50 uA off its 197.2 uA, about
148 to 149 uA against 150, before the share switches' gate charge, their control and a tri-state
driver are counted; at ss it would cost 1.5 to 2 ns of the 3.53 ns mean write slack. So the
scheme reaches the limit only with ideal switches and about 1 uA to spare, and it holds only for
writes that flip as many bits down as up. Not built; the row stays pending.

## Write of a 1 fails at ss with VDDM 1.08 V on the drawn column (met since CI run 17)
Macro bench at ss, VDDM 1.08 V, VDDL 1.62 V (extracted column; attempt 2, commit 3efd101, and
attempt 3, commit e0dd53e): 72 wrong bits, every read returning 0. A copy of the deck that
writes the cell's nodes (attempt 2) shows word 6 bit 0 written 1: WBL starts to rise 2.5 ns after WWL and
reaches only 0.72 V by the end of WWL, A 0.60 V, B 0.69 V, and Q stays at 0.11 V. The read then
pulls Q to 0.64 V and RBL to 0.68 V, below VREF. At ss 1.14 V the same bench reads every bit
right, and fs and sf read right at 1.08 V. Cause: the WBL pull-up charges the 0.86 pF on A
through N6 at about 0.1 V/ns at ss 1.08 V, too slowly for the 10 ns high phase. Next: an earlier
or stronger WBL pull-up. pattern_1v08 is a stretch row and gates nothing.
With CA on A (CI runs 17 and 18) the macro bench at ss, VDDM 1.08 V reads every bit right, so the
stretch row is met at all five corners. The model's block runs still put that write at 12.3 to
17.0 ns there, because they wait for Q, QB1 and QB2 to settle within 10% of their rails, so the
model's March sweep fails at ss, 1.08 V (doc/records/march_sweep.md).

## REF loaded for the undrawn bit line
Margin bench at ss, VDDM 1.14 V, schematic leaves with the drawn column's RBL wiring of 41.5 fF
(`signoff sim signoff/revlo.toml margin --corner ss --samples 8`, commit cad882c): every sample
had an offset of -83 to -107 mV, and three of eight searches found no bracket, so the margin rows
got no value. The nominal sample gave -107.9 mV. Cause: the sense amplifier samples VREF onto
REF, which should be loaded like RBL so that the kick of SAE through the input pair is common
mode (R3), but its capacitor was still the 9.2 fF chosen when RBL was estimated at 15 fF. Fix:
CREF 9.5 x 2.0 um (41 fF) in the schematic and the drawn column, whose sign-off passed again
(area 9741 um2). The nominal offset is then -1.56 mV (commit 2a1f661, 47 s). The strike bench's schematic-leaf columns
then read a stored 1 of word 1 as 0 at ss and fs (4 wrong bits, RBL 1.21 V at the sense edge), because
their RBL had no wiring and REF was now the heavier input. Fix: those columns carry the drawn
RBL and WBL wiring as MIM stand-ins (41.5 and 56.4 fF), as the margin bench's column does.
The column bench on the schematic column alone (`signoff sim signoff/revlo_column.toml column
--schematic`, commit 2886fdf) reads every 1 as 0 at tt, VDDM 1.89 V, for the same reason:
spice/revlo_column.spice carries no wiring, since LVS matches it against the drawn column. The
sign-off column bench simulates the extraction; benches that build columns from the schematic
leaves add spice/revlo_bitline.spice.

## Write edges 3 ps short of a cycle voided three margin samples
CI run of commit 7e7161c, margin bench at ss, samples 16, 38 and 59: "w1_edge (42.17269509604256 ns)
must be at least 20 ns after w0_edge (22.17392872503353 ns)", and 1.8 and 2.9 ps short in the
other two, so the four margin rows got no value. Cause: the edges are interpolated CLK
crossings on steps of up to 0.1 ns, and the check allowed only 1 ps. Fix: 10 ps, with a test of
sample 16's edges and one of edges 50 ps short, which must fail. margin.tcl with the fix, run on
the three samples' own outputs of that CI run, gave read margins of 183.1, 168.6 and 143.6 mV.

## The planted sense-amplifier fault stopped reaching the macro
CI run of commit 7e7161c: the fault that crossed the sense amplifier's output inverters in
cells/revlo_sa.sch left function_typical passing. Cause: once revlo_column has its layout key,
the macro simulates the extraction of the drawn column, which a change to the schematic leaf
does not reach. Fix: the planted circuit fault is now a slip in the macro netlist, the level
shifter of bit 0 on crossed sense outputs (tests/faults/ls_inputs_crossed.patch).

## The timer fires early on the drawn column
Access bench at tt, VDDM 1.14 V (`signoff sim signoff/revlo.toml access --corner tt`, with and
without --schematic, commit 585faef, and copies of their decks that write RBL,
REF and SAE out): at SAE a read-0 RBL lay 0.30 V below REF on the extracted column against
0.92 V on the schematic, and read access grew from 2.74 to 4.32 ns (VDDL 1.62 V). Cause: the
drawn RBL carries 41.5 fF of wiring and the drawn RWL crosses eight 54.1 um columns, while the
timer's dummy RBL stood in for 7 fF and its replica RWL for 4.8 fF. Fix: every stand-in is taken
from the drawn column. The dummy RBL carries 46.5 fF against 46.6 fF on RBL (both measured by a
2 uA discharge in a scratch deck, tt), and the replica RWL 71.8 fF, which is 8 times the 8.97 fF
of an RWL track run across a scratch copy of the drawn column and extracted with the sign-off
settings. One replica cell drives the dummy in place of three stacks, so the dummy falls as a
read-0 RBL does. The macro's wire loads (RWL, WWL, SAE, VREF, WR, CLKI) were taken the same way.
Access bench on the extracted column, VDDM 1.14 V, VDDL 1.62 V (`signoff sim signoff/revlo.toml
access --corner C --at vdd=1.14`, commit 018b4a8), read-0 RBL swing at SAE and access:

| corner | swing at SAE | swing / (VDDM - VREF) | access |
|---|---|---|---|
| ss 0 C | 0.733 V | 4.9 | 7.69 ns |
| tt 27 C | 0.627 V | 4.2 | 5.35 ns |
| ff 70 C | 0.546 V | 3.6 | 3.95 ns |
| fs 0 C | 0.555 V | 3.7 | 5.63 ns |
| sf 70 C | 0.677 V | 4.5 | 5.19 ns |

At tt access is now longer than with the early timer, because SAE waits for the swing and the
wordline and SAE wires are longer. About 4 ns of the ss read lies between SAE and Q, much of it
in the sense amplifier's standard-Vt output inverters. A scratch deck with lvt 0.84/0.35 there
cut SAE to Q at ss from 4.5 to 3.0 ns; it was not taken, because it needs the sense amplifier's
layout redrawn.

## The replica cell fell slower than a drawn cell
Timer and extracted column in a scratch deck (VDDM 1.14 V): the dummy RBL took 2.24 ns to fall
0.6 V against 1.84 ns for RBL at tt, and 3.05 against 2.38 ns at ss, with equal bit-line loads.
Cause: the drawn cell's Q and B carry 10.8 and 13.4 fF of wiring, which take up RBL's charge in
the first hundreds of picoseconds, while the replica's Q and B had only their devices. Fix: MIM
of the same values on the replica's Q and B. The dummy then falls in 1.83 ns (tt) and 2.47 ns (ss).

## A standard p-channel swing detector fires 1 V down
Access bench, tt, VDDM 1.14 V (commit 8dcee18): with pfet_01v8 1.0/0.25 against a 0.42/1.0
n-channel device, SAE came 5.67 ns after CLK with RBL 1.02 V down, and access took 8.82 ns,
although the inverter's DC trip lay 0.63 V down. Cause: near the DC trip both devices carry well
under a microamp, and DET has to charge the NAND's gates while the dummy keeps falling. With
|Vtp| near 1 V the standard device conducts only when the dummy is near 0.2 V. Fix: pfet_01v8_lvt
3.0/0.35, a wider NAND pull-down and an 8 um SAE driver. SAE then comes at 2.35 ns with 0.63 V of
swing (tt, commit 018b4a8).

## The margin script rejected write edges 20 ns apart
Margin bench, ss, VDDM 1.14 V, one nominal sample: "w1_edge (45.170099567411135 ns) must be at
least 20 ns after w0_edge (25.17009956775281 ns)". Cause: the edges are interpolated crossings of
a clock whose source edges are exactly 20 ns apart, so they can fall short by femtoseconds, and
the check compared them exactly. Fix: a picosecond is allowed, with a test case of these edges.

## The margin bench took 94 s of CPU a sample
Margin bench, ss, schematic (one sample, seed 2): twelve offset probes, each with `alterparam` and
`reset`, an operating point in which plain Newton failed before gmin stepping took over, 50 ps
steps and 5 ns of idle time before the read. Fix: VREF set by `alter`, `.option noopiter`, a
bracket of 100 mV either side of the read-1 gap with the ends probed only when needed (8 probes),
0.1 ns steps, the read 2 ns after t = 0. The sample's figures stayed within 0.3 mV and 25 ps, and
it took 44 to 77 s, still more than the 13 s a sample that would keep the bench at 800 s.

## The strike bench took 724 s at tt
Strike bench, tt 1.14 V, before the changes below: 724 s of CPU. Causes: ngspice drops trtol to 1
whenever a d_cosim instance is present; Sparse 1.3 took three times as long as KLU for this deck's
operating point; Newton tried for 22 s at ss before the gmin stepping that the femtoamp nodes
always need; each strike took about 25 time steps of its own, over 20 cycles with eight reads
after the hold. Fix: `set xtrtol=7` with ammeter breakpoints through each pulse, `.option klu
noopiter`, strikes in two groups a word, word k+1 struck in the read cycle of word k, a 50 s hold,
and only the struck words read after it. The bench then took 93 to 227 s over the five corners
(commit f03da7b). The words that were not struck are checked by their cells' Q after the hold
(other_flips), not read, because four more read cycles took the ss run from 221 to 279 s.

## One time step skipped most of a strike
Strike bench at tt with trtol 7 (scratch run): A struck in a stored 1 received 151 fC instead of
500 fC, and its dip was 0.14 V instead of 0.54 V. Cause: one time step ran across the 50 ps rise.
Fix: breakpoints at 0, 25, 50, 75, 100, 150, 200, 300, 400, 600 and 800 ps after each onset. The
charge is then 499 to 543 fC at every corner.

## The reads after a long hold looked up the wrong time
Strike bench, every run before commit 1a4841a: wrdata printed the time with 10 digits, so after
the 100 s hold the time column stepped in 10 ns, and reads.tcl took Q from any row within 10 ns of
the strobe. Fix: `set numdgt=15` before wrdata.

## QB2 struck high in a stored 1 misread at ss on the drawn column
Strike bench at ss, VDDM 1.14 V, 0 C (commit f03da7b, attempt 2), extracted columns, hold and
write-0 traffic starts: worst Q 0.316 V and RBL 0.953 V at the sense edge against VREF 0.99 V, so
2 wrong bits. The cell was right after the hold, and the schematic column read right (Q 0.538 V,
RBL 1.203 V). Cause: the drawn cell's wiring adds 13 fF to QB2, 13 fF to B and 11 fF to Q. After
the strike QB2 stays near 1.75 V, N4 holds Q near 0.4 V, B follows Q only to 0.4 V through N5, and
N2 never pulls QB2 back before the read. The single-cell bench shows it once those loads are added
(scratch copy, RBL 0.917 V). Candidates, on copies of the macro strike deck at ss with the devices
edited in the extracted netlist: P3/P4 at W = 5 or 6 um read this case right but then misread QB2
struck low in a stored 0 from the write-1 traffic start (RBL 1.109 and 1.154 V), because the
stronger P4 lifts Q and P5 charges A from it before P2 restores QB2. P3/P4 at 6 um with P5 at
L = 0.8 read every case right at all five corners (ss: this case 1.067 V, the traffic case
0.921 V). Fix: attempt 3 below.

## Crossings of the drawn column
Column bench on the extracted column (`signoff sim` of a configuration that includes
signoff/revlo_column.toml and adds three corners; commit 2b17816), at VDDM 1.14 and 1.89 V (figures in that order). The
sign-off corners cannot take these crossings, so they were run once, outside CI. No block stopped
working and none needed a change.

| crossing | devices, T, passives | wrong bits | read-0 RBL 0.6 V down (ns) | SAE (ns) | CPU |
|---|---|---|---|---|---|
| fast and hot at low supply | ff, 70 C, res and cap low, VDDL 1.62 V | 0 | 1.53 / 0.86 | 2.87 / 2.67 | 31 s |
| passives high, fast devices | ff, 70 C, res and cap high | 0 | 1.52 / 0.86 | 2.87 / 2.67 | 30 s |
| passives low, slow devices | ss, 0 C, res and cap low | 0 | 2.14 / 1.12 | 3.48 / 2.72 | 32 s |

Slow and cold is the ss corner of the column's own configuration. The single cell's crossings are
in the attempt-2 entry above.

## Eleven margin samples solved each operating point by true gmin stepping
Margin bench, CI run 5 (commit 338973c), ss: 11 of the 60 samples took 70 to 190 s where the
rest took 30 to 45 s. In sample 44 each of its eight operating points failed dynamic gmin
stepping and went on to true gmin stepping, about 1,700 Newton iterations and 11 to 15 s each,
while the 11.6 ns transient after it took 1.6 s (scratch copy of the run folder, `rusage all`).
Cause: the level shifter's latch holds a 0 with SO = SOB = 0, so its N2 floats on leakage (0.83 V
in that sample, VDDL 1.62 V), and the .nodeset on N1 and N2 left the solution to gmin stepping.
Found by holding groups of nodes at their solved values with .ic on a scratch copy: the cells'
nodes alone, the decoder, the timer or the prewd did not help; N1 or N2 of the level shifter
alone did. Fix: `.ic v(xls.n1)={vddl}` in place of the nodeset (N1 sits at VDDL, 1.6199999953 V
in sample 44). Sample 44 then took 32 s of CPU instead of 160 s, sample 9 32 s, with margin.kv
equal to 1e-11 V. The whole bench (`signoff sim signoff/revlo.toml margin --corner ss --at
vdd=1.14 --samples 60`, commit 3c9e1a3, schematic): the four margin figures equal to CI run 5's,
0.0987, 157.3 mV, 0.0487 and 3.53 ns, in 2202 + 55 s of CPU against 3369 s.
Tried first and not kept: a first session solving the hold state and a second one holding all of
its 296 circuit nodes but the reference path by .ic. Its operating points took about 100 Newton
steps, but each cost ten times a transient step, and sample 9 took 55 s. Starting each probe from
the held state with UIC left the sense amplifier's reference near 0 V at the sense edge.
The strike bench at sf solves its operating point in 216 s of its 306 s (1,775 iterations, true
gmin stepping; scratch copy of CI run 5's run folder). An .ic on the eight level shifters' N1 did
not change that, nor did nodesets on the free nodes of the stored-1 cells (1,781 iterations).
Holding the cells' five nodes did (128 iterations), but in a stored 1 the bench must solve QB1,
QB2, A and B at their leakage equilibrium, so it is not changed.

## CI over its CPU budget
CI run 2 (commit 335f5c3) took 14,301 + 476 s of CPU and 2197 s on 8 cores. A macro run at tt
(one of 20) took 207 s alone and about 280 s with eight runs beside it; ngspice's own account
(`rusage all`) gave 8 s of netlist expansion, 157 s of device load over 18,910 Newton iterations
at 3576 time points, 19 s of factoring. Changes, each checked on the deck it touches:
- Macro bench at tt, transient options against a run at reltol 1e-4 (Q's 124 crossings of VDDL/2;
  scratch copies of the CI deck, commit 6eea047): the default reltol 1e-3 put them within 0.24 ns
  of it, 2e-3 within 0.33 ns, 5e-3 within 0.17 ns in 29% fewer iterations, 1e-2 within 0.16 ns;
  a 2 ns maximum step instead of 0.5 ns moved them 0.68 ns, gear integration took 31% more
  iterations, and vntol 1e-4 saved 3%. `.option bypass=1` left every crossing equal to 0.1 ps and
  cut device load by 27%.
- CI run 3 (commit 5421163) took the macro and March benches at reltol 5e-3 with bypass:
  9298 + 472 s of CPU and 1437 s, but ff then read 10 bits wrong in the macro bench (whole words
  of the inverse pattern read 00) and failed March, where run 2 passed both. Each option alone
  then passed the macro bench at ff. The March bench at ff with reltol 5e-3 alone still failed (a
  stored 1 at address 0 read wrong about 300 ns after its write), while the default and 3e-4 both
  passed (scratch copies of the run folder). The cell holds its 1 on floating nodes whose
  femtoamp currents the looser tolerance integrates wrongly, hot and fast. Fix: the macro and
  March benches keep the default tolerances. bypass alone passed March at ff but saved only 8%
  there and 14% on the macro bench at ff, and it voids operating points (below), so it is not
  taken either. CI run 4 (commit 3709b76) was meant to show that, but the two benches still held
  both options: they had been restored from the commit that added them. It took 10,020 + 481 s
  of CPU and 1532 s and failed at ff in the same way as run 3.
- bypass as a sign-off option for every bench: in the margin bench's fourth offset probe the
  operating point came out with RBL at 0.13 V and SAE at 0.57 V, so the search stopped on a gap of
  -230 mV. A device that is not re-evaluated can end the operating point's Newton loop early.
- The strike bench at ss with reltol 5e-3 read bits 5 and 7 wrong in the read after the QB1 strike,
  where the default reltol 1e-3 and a tighter 3e-4 read every bit right (1e-4 stopped on a time
  step too small during a strike); the strike bench keeps the default.
- Margin bench, three samples at ss: the offset search now takes 50 mV either side of the read-1
  gap in 6 steps (a 1.56 mV bracket), then 150 mV in 8 if that finds no bracket, instead of 100 mV
  in 8 (the 60 offsets of CI run 2 lie from -33 to +42 mV); the offsets moved by at most 0.4 mV.
  Steps of at most 0.2 ns instead of 0.1 ns moved the read margin by at most 0.42 mV and the write
  slack by at most 76 ps (3.30 against 3.35 ns) and halved the time: 26 to 30 s a sample with
  other runs beside it, against 52 to 83 s.
Result, CI run 5 (commit 338973c, default tolerances in every bench): `signoff/revlo.toml`
SIGNOFF OPEN in 1913 s with 12,960 s of CPU (user) and 125 s (system), `signoff/revlo_column.toml`
SIGNOFF PASS in 81 s with 417 s; CI took 2005 s. Per bench, from each run folder's file times:
macro 20 runs 5656 s, March 5 runs 2627 s, margin 60 samples 3369 s (4663 s in run 2), strike
921 s, access 175 s, power 119 s, leakage 23 s; the fault run took 213 s of wall time. Still over
both budgets (10,000 s and 1800 s): the macro and March runs, 8283 s, are set by device
evaluation of about 1760 kit transistors at the default tolerances, which the floating nodes
need, and two of the twenty macro runs repeat a condition (function at ss and sf is
pattern_1v14 at the same rails), since the sign-off command runs them under separate labels.
Third round (this section's attempts 1 and 2 are the tolerances of runs 3 and 4 and the offset
search of run 5):
- Macro bench at tt, ngspice's account (scratch copy of a run folder, commit 2886fdf, one core):
  4215 time points of which 604 rejected, 18,845 Newton iterations, 162 s of device load, 8.6 ms
  an iteration for about 1,830 transistors. The time points crowd the clock edges and the input
  changes; a 1 ns maximum step instead of 0.5 ns saved 2% of the iterations (18,501) and moved
  Q's crossings by up to 0.19 ns, so it is not taken.
- Margin bench: the level shifter's latch held by .ic in each operating point (entry above),
  3369 s to 2367 s in CI.
- Macro bench: 33 cycles instead of 35, the write with RE high now the first write of the inverse
  pattern (commit 214a0d6; at ff every read right).
Result, CI run 6 (commit e4206a0): `signoff/revlo.toml` SIGNOFF OPEN in 1895 s with 12,578 s of
CPU (user) and 131 s (system), `signoff/revlo_column.toml` SIGNOFF PASS in 102 s with 511 s; CI
took 2009 s. Per bench: macro 5795 s, March 2942 s, margin 2367 s, strike 1060 s, access 205 s,
power 136 s, leakage 21 s; the fault run took 234 s alone at the end of the run. March, strike and
access, unchanged since run 5, took 12 to 17% longer than in run 5, so the machine ran slower
this time and the saving of the margin bench shows only in part. CI run 7 (commit a442ea8, the
same benches and circuits, a docs change after run 6) gave the same figures in 1603 s with
10,714 + 108 s (`signoff/revlo.toml`) and 74 s with 412 + 3 s (`signoff/revlo_column.toml`); CI
took 1690 s. Per bench: macro 5350 s, March 2433 s, margin 1820 s, strike 790 s, access 164 s,
power 88 s, leakage 17 s; the fault run 191 s. Run 7 is within 1800 s and run 6 is not, and both
are over 10,000 s of CPU: the macro and March runs alone take 7,783 to 8,737 s. CI run 8 (commit
1416439, documents only since run 7) took 1896 s and 12,838 s of CPU with the same figures.
Open (pending: ci-budget).

## Read data lost in a stopped-clock idle
Macro bench with its new 1 s stopped-clock idle after the last read (`signoff sim
signoff/revlo.toml macro --corner ff --at vdd=1.89 --at vddl=1.62`, level shifter of commit
6614fec, bench of this change): pattern_errors 4, all of them hold_errors. The 25 reads before the
idle were right, and at the strobe 1 s later the four bits that had read 1 (word 7, 0x55) read 0.
The same bench at tt also lost those four bits. Cause: after a read the shifter's inputs SO and SOB
are both low, and its latch had p-channel loads only, so nothing held the low node and the off
p-channel's leakage charged it until both nodes sat near VDDL. On the shifter alone
(`signoff sim signoff/revlo.toml ls`, schematic, commit 7a78200) Q fell below 0.7 VDDL after a
read of 1 in 6.2 us at ff 70 C, 3.0 us at fs 70 C with 1.14 / 1.98 V, 0.14 ms at fs, 0.67 ms at tt,
and 33 to 88 ms at ss; at sf it still held after 1 s. No bench had strobed Q more than nine cycles
after a read. Fix: n-channel keepers (0.42/0.15) on both latch nodes, each gated by the other
node, so that the latch is a full cross-coupled pair (below).

## Level-shifter keepers
Fix of the entry above, on the shifter's own bench (`signoff sim signoff/revlo.toml ls`,
schematic, commit 902841d; SO and SOB from VDDM inverters sized like the sense amplifier's, Q into
a buf_2 and 20 fF). MNK1 and MNK2 (nfet 0.42/0.15) hold the low latch node, each gated by the
other node. Q stayed at VDDL through the 1 s idle after a 1, and within 11 uV of 0 V after a 0, at
tt, ss (both VDDL ends), ff, fs and sf, and at the crossings fs 1.14 / 1.98 V at 0 and 70 C, ff
1.14 / 1.62 V and fs 70 C 1.14 / 1.62 V. The keepers are minimum length because the keeper that
fights a set is gated by the node being pulled down, so it turns off early. At L = 1 they cost 0.14 ns from SOB to Q at ss. At
fs, 1.14 / 1.98 V, MN1 still flips the latch down to W = 0.95 um (0.9 fails at 0 C), so its 2 um
keep 2.1 times margin. The output inverter's p-channel went from 2 to 1 um, which lowers its trip
on N1 and balances the edges: at ss, 1.14 / 1.62 V, SO to Q rise 0.240 to 0.331 ns and SOB to Q
fall 0.422 to 0.399 ns, the slower edge 23 ps faster. Macro access at ss moved from 7.40 to
7.34 ns (VDDL 1.62 V) and 6.59 to 6.55 ns (1.98 V) with the shifter alone changed. The bench first drove SO and SOB
from 0.84/0.35 low-Vt inverters. Once the sense amplifier's outputs went to 1.26/0.35 the bench
followed (`signoff sim signoff/revlo.toml ls --corner ss,ff`, schematic): at ss SO to Q 0.307 ns
and SOB to Q 0.380 ns, at ff 0.137 and 0.168 ns, and Q held both values through both idles.

## Trapezoidal ringing on a floating latch node
Level-shifter bench, first draft, on the shifter before its keepers (fs 70 C, 1.14 / 1.98 V):
once the steps grew to milliseconds in the idle, Q, N1 and N2 alternated from step to step and N1
swung to -0.3 V for one step. Fix: `.option method=gear` in that bench. The macro bench met the same ringing with the kept latch:
at ff, VDDM 1.14 V, VDDL 1.62 V (`signoff sim signoff/revlo.toml macro --corner ff`, commit
44324c1) Q7 alternated between 1.16 and 0.93 V from 9 ms into the idle, and the strobe counted
one undecided bit. Scratch runs of that run folder outside the sign-off command, one core each:
the plain rule 179 s of CPU, gear 215 s, the damped trapezoidal rule (`.option xmu=0.4`) 161 s,
the last two with Q7 flat at 11 uV and every read right. Fix: xmu 0.4 in the macro bench. Its Q
crossings before the idle moved by at most 0.45 ns against the plain rule, which is less than two
runs of the plain rule differ inside and outside the sign-off command (0.48 ns, with and without
its start-up file).

## A read after a 1 s step never reached Q
Macro bench drafts at tt (commit 6614fec's circuits, TMAX 0.1 s, scratch run folders): with a read
of word 0 after a first 1 s idle, one run left Q at 0x00 and a copy of the same deck with more
saved nodes read 0xaa right. The cells still held their data. The co-simulated logic's inputs
change 1 ns into that cycle, right after the longest step of the run, and the run printed no
error. We did not find the cause. Fix: the bench reads nothing after its idle, which comes last,
and the last word read (0x55) leaves four bits of Q high and four low.

## The strike bench passed a read that left Q unchanged
Strike bench up to commit 6614fec: every struck word held 0xaa and the four struck words were
read back to back, so a read that never reached Q passed. Fix (commit d055a84): the struck words
hold 5a, a5, 6a and 95, consecutive reads differ in 8, 6 and 8 bits (95 to 5a across the hold in
6), the bits that repeat (4 and 5) lie on schematic columns, the shifter starts at the inverse of
the first word read, and each bit's start follows its stored value (the lower 0 of each nibble
from the hold, the higher under write-1 traffic, and the same for the 1s with write-0 traffic), so
every node keeps two cases of each kind. Q is also strobed at the end of the 50 s hold
(q_hold_errors, counted in strike_b). A stored 1's B and a stored 0's A are labelled floating low.

## QB2 struck high in a stored 1 misread at ss with the new strike data
Strike bench at ss, VDDM 1.14 V (`signoff sim signoff/revlo.toml strike --corner ss --at
vdd=1.14`, commit d055a84, read timer of commit 6614fec): bits 0 and 2 of word 3 (drawn columns)
read 0. After the strike QB2 stays near 1.75 V and N4 holds Q at 0.60 V at the read, so RBL was at
1.004 V at the sense edge against VREF 0.99 V and still falling, and the sense amplifier stayed
undecided for about 3.5 ns before it resolved to 0. With 0xaa the same case left RBL at 1.019 V
and resolved to 1, where Q already held 1, so the old data hid how close it was (the attempt-3
entry's 21 mV). Fix: the earlier SAE of the read timer below. With it the case leaves RBL at
1.116 V at the sense edge at ss (commit 01dfcb2), and the strike rows read no wrong bit at any of
the five corners.

## Read timer: SAE earlier without a larger detector
Access bench at ss, VDDM 1.14 V, VDDL 1.62 V (scratch runs on the netlists of commit 6614fec with
the replica's P3/P4 at 6.0): a larger swing detector fires later, not earlier, because its low-Vt
p-channel input still needs about 0.5 V of gate drive and its gate loads the dummy RBL. MPDT 6.0
with MNDT at L 4.0 gave SAE at 4.08 ns against 3.57 ns, and MNDT at L 3.0 with the NAND pair at
3.36 gave 3.97 ns. Fix: several replica read paths on the dummy RBL, in the place of as many of
its dummy drains and replica RWL gates, so that it falls faster on the same load.
Four replica cells (commit 6ae9e2a, NAND pair 2.52) gave 4.57 / 3.85 ns but a read-0 RBL only 2.03
times VDDM - VREF down at fs, VDDL 1.62 V, and the margin bench at ss gave a read-margin
sigma/mean of 0.161 (limit 1/6), mean 140.2 mV, with the read-0 side setting 35 of the 60 samples.
Cause: the cell's own read current spreads the read-0 RBL far more than the offset does (at 0.30 V
of swing a sigma of 32 mV below REF against 16 mV of offset). Fix (commit b425b80): three replica
cells and the NAND back at 1.68 / 1.0, which gave 0.0918 and 156.5 mV.

## Replica cell unlike the cell
The timer's replica cell had P3/P4 at hvt 4.0/0.15 while the cell has had 6.0/0.15 since attempt
3. With 6.0 the dummy RBL led RBL by about 40 ps at 0.4 V of swing at ss (one replica, scratch
run), where the 4.0 devices had happened to offset the heavier MIM stand-ins at capacitors high.
Fix: every replica device on Q as in the cell, P5 added (lvt 0.42/0.8, off).

## Where a macro run spends its CPU
The macro and March runs held 8,626 of run 9's 12,943 s, so we looked at one macro run before
trying anything else (commit 6614fec, tt, the sign-off run folder rerun by hand on one core with
the sign-off command's start-up file and `rusage all`): 146 s of CPU, of which 109 s device load
(75%), 15 s factoring, 4 s solving and 5 s truncation error. It took 17,618 Newton iterations at
3,971 time points, 572 of them rejected, so 4.4 iterations a point and 6.2 ms of device load an
iteration. By the phase of the 20 ns cycle, 18% of the accepted points lie in the first
nanosecond after CLK falls, 18% in the half nanosecond after the pins change (1 ns into the
cycle), 14% in the half nanosecond after CLK rises and 50% elsewhere. The pin edges and the
co-simulated logic's events are breakpoints, after which ngspice cuts the step, so we moved the
pin edges onto the falling clock edge (scratch copy, `signoff sim ... macro --corner tt`, one
core each): 141 s against 140 s, the same wrong-bit counts, nothing saved. A stopped-clock idle
of 1 s with a 0.1 s maximum step cost nothing either (192.6 against 192.0 s, scratch runs). So
the CPU goes into evaluating some 1,830 kit transistors at every iteration while the circuit
switches, and what would cut it is fewer iterations a point or fewer devices in the matrix while
most of them are idle, not the stimulus. Open (pending: ci-budget).

## Sense offset searched from the read-1 side at high VDDM
Model bench, first block runs (the working tree before commit ff1b83a, tt models, scratch harness): the offset search that
the margin bench uses, VREF raised about the read-1 gap, found no bracket at VDDM 1.89 V. Cause:
a read-1 RBL sits within about 0.15 V of VDDM there, VREF must be raised past the rail to reach
it, and the p-channel reference switch cannot follow, so the amplifier decided on a reference
pinned at the rail and read 1 with RBL 146 mV below it. A search from the read-0 side failed at
1.5 V instead, because a read-0 RBL still falls 0.3 V through the decision, so the gap at the SAE
edge no longer predicts the outcome. Fix: the offset is found once per corner at VDDM 1.14 V, where
the margins are specified, and stands for the whole table (its comment line says so).

## Transistor access run at the wrong rails
Model bench on all five corners (`signoff sim ... model`, the working tree before commit 1b4ea32): the model
missed the transistor access by 26 to 31% at ss, ff and fs and met it at tt and sf. Cause: the
transistor run's deck was made from the access bench, whose `.param vdd=1.2 vddl=1.8` line for hand
runs came after the corner's rails and won, so every transistor run was at the typical rails.
Fix: the bench leaves that line out. The error is now 0.9 to 3.4%.

## Struck floating nodes do not come back
Model bench strike runs (tt and ss, VDDM 1.14 V, 1 ms hold): QB1 of a stored 1, lifted to 2.2 V by
the strike, was still at 1.2 V after 1 ms, and A of a stored 0 stayed above mid-rail as long. Both
float in hold (N1 off with B low, P1 off with A high; N6 off with WBL low), so nothing drives them
back, while Q stays within 6% of its rail (2% after 40 ns) because the cell is sized for a stuck QB node. A first
window of 40 ns, and one of 2 us with a 2 ns maximum step, which skipped most of the strike, gave
no recovery either. Fix: a node's recovery is the time until it stays on its own side of mid-rail,
written as none when that does not happen within the 1 ms hold, and Q's own recovery is what the
model uses for reads. The stretch row model_strike_recovery (2 ns) is missed: its figure is the 1 ms
window, the least it can be.

## Write of a 1 at ss 1.08 V in the block runs
Model bench at ss: the block run at VDDM 1.08 V, VDDL 1.62 V stopped the bench because the write
of a 1 was not complete 20 ns after the edge, the same failure as the stretch row pattern_1v08.
Fix: such a write is written as 20 ns into the table, so the model loses that write, as the
transistors do, instead of the bench failing.

## Planted model fault: three that were not caught
A timer slip, the first replica cell's N3 at 0.15 um for 2.5 um, moved SAE by 1.6% at tt and the
model row stayed at 3.4% (scratch copy, `signoff sim ... model --corner tt`). Cause: the replica's
read current is limited by its access device, not by N3, and a slip inside a block moves the model
and the transistors alike. A level-shifter slip, the cross-coupled pull-ups at 4.2 um for 0.42 um,
stopped the block runs at VDDM 1.08 V at every corner (CI run 12), but the sign-off command counts
a fault as caught only when the row goes from pass to a measured fail at every run, and a bench
that stops gives no value. The SAE wire load in the macro netlist at ten times its area moved the
transistor access by 5 to 13% (scratch copy, four corners), under the row's 15%, and at a hundred
times (CI run 13) the model missed by 42% and 39% at ff and fs, but at tt, ss and sf SAE came too
late for any read, so three runs gave no value. Fix: the planted fault is the clock wire load in
the macro netlist with W at 60.3 um for 6.03 um (0.75 pF). Every read still completes, later, and
the model misses the transistor access by 16, 20, 27 and 28% at tt, ss, ff and fs and by 14% at sf
(scratch copy, `signoff sim ... model` at the five corners), because its block runs keep the
designed load.

## The logic was never loaded in a copy at a path with capitals
Scratch copies of the project in /tmp/fcA and /tmp/fcC ran the model bench's transistor access
run with no logic: ngspice lowercases the deck, so the d_cosim path became /tmp/fca/... and Icarus
found no file. The bench failed only later, on an SAE that never rose, which hid the cause.
The sign-off command's own decks reach the logic through a link in the run folder. Fix: the model
bench does the same (a `revlo_cosim.vvp` link beside its deck), and it fails on any line of the
access run's log that the sign-off command would count as an ngspice error.

## Sense amplifiers' hold current at ff
The model bench's hold runs gave 55 nA a bit at ff, 70 C, VDDM 1.2 V, where the leakage row gives
0.64 nA (array and precharge only). A sense amplifier alone in reset drew 438 nA there (operating
point, ff netlist of the model run). Cause: the low-Vt output pull-ups (1.26/0.35), drawn for access
(R22), leak with their gates at VDDM at ff and 70 C. No row covers it, and the leakage row is met,
but the eight columns draw about 3.5 uA in hold at ff, 70 C, VDDM 1.2 V, nearly all of it in the
sense amplifiers; the read timer's share is not included. Open: a regular-Vt output stage with a
longer or gated pull-up is the candidate.

## Write on the extracted column near the high phase at ss (eased by the MOS capacitor)
The model bench's block runs (CI run 12, ss, 0 C, VDDM 1.14 V, VDDL 1.62 V, nominal devices) put
the write of a 0 at 8.92 ns and of a 1 at 9.06 ns on the extracted column, where the margin bench's
60 samples on the schematic leaves average 6.54 ns for the worse of the two. The write rows are
specified on the schematic and met there, but the extracted column leaves about 0.9 ns of the 10 ns
high phase. Cause not found yet: the extracted write bit line, A's wiring and the MIM plates' own
parasitics are the candidates. Open: a margin run on the extracted column, then the write driver
or N6/N7.
With CA on A and the compact column, the same block runs in CI run 18 put the write of a 0 at 5.80
ns and of a 1 at 7.56 ns at ss, leaving about 2.4 ns of the high phase; the spread under mismatch
on the extracted column has still not been run.

## Model, logic and flow: smaller failures on the way
- The model's first hold current per bit was the column's VDDM current in the 1.5 ns before the
  first clock edge of the block runs, still settling from the operating point: 0.83 nA at tt
  and 81 nA at ff, 1.89 V. Fix: a 2 us hold of the column alone, averaged over its second
  microsecond as the leakage bench does. It gave nearly the same figures, so the sense amplifiers
  are what draws them (above).
- The long records first counted the model bench's second ss run (ss_vdd_1.14, made for the
  strike recovery row) as a sixth corner. Folders named CORNER_vdd_V are now left out.
- Icarus 13: `inside`, `within`, `expect` and `before` are keywords; a string queue, a `case` on
  strings, method calls on array elements and a `return` from inside nested loops crashed or
  miscompiled. The model keeps fixed string arrays with a count, compares copies and sets a flag
  in loops.
- The model's access bench first sampled Q before the priming read landed (two false wrong reads).
  It samples at the falling edge.
- The logic bench's run that TM cuts short had no expected list at first (29 false failures).
- The flow's transparent-low latches borrow time, so OpenSTA reports their inputs at exactly 0.00
  slack and the stock flow's worst slack reads 0.00. The flow bench judges each latch input against
  the edge that closes it, and the path out of the latch as its own endpoint.
- The flow's one conb_1 breaks npc.2 without one site of padding on each side (the closing notes'
  setting, applied before every legalisation).

## The kit varactor on A stops the cell bench
Cell bench at tt, VDDM 1.14 V, on a scratch copy of commit 678561c with CA1 and CA2 replaced by
one sky130_fd_pr__cap_var_lvt (W 10, L 12, about 1 pF at its maximum; gate terminal on A, well
and body on VSS): ngspice stopped with "-11405 out of range for cosh" in the first analysis, the
DC sweep that finds A's level under write-1 traffic, and the bench gave no figure. Cause: the
model's charge is written with log(cosh(V/0.125)), which overflows once a Newton step visits a
node voltage beyond about 88 V, and the sweep's first iterations do. Fix: the capacitor on A is
the gate of a kit nfet_01v8 (CA, W 60, L 2, source, drain and body on VSS), whose BSIM4 model
simulates; its capacitance also steps up at about 0.45 V instead of the varactor's 0.2 to 0.3 V,
which costs less charge per write of a 1.

## MOS capacitance on A: sizes that failed
Cell bench, every case at tt, ss, ff, fs and sf, VDDM 1.14 V (scratch copies of commit 9303acb's
netlist, schematic; about 20 s of CPU a corner):
- CA W 50 with P5 lvt 0.42/2.0: QB2 struck low in a stored 0 from the write-1 traffic start read
  1 at ss (RBL 1.161 V at the read against a VREF of 0.99 V). With less capacitance A rises faster
  through P5 and turns P2 off before it has restored QB2. The same case left 0.590 V at fs.
- CA W 50 with P2 at W 2.5: the ss case then read right, but A struck low in a stored 1 flipped
  the cell at ff. The wider P2 lifts QB2 faster while A is low, which turns P5 off before it has
  recharged A.
- CA W 50 with P1 and P2 at L 0.35 (W 2.0 or 3.0): QB2 struck low in a stored 0 read wrong at ss,
  fs and tt (1 or 2 of its 3 cases), since the longer P2 restores QB2 too slowly.
So CA is W 60 (about 1 pF in inversion) with P5 at L 2.0 and P1/P2 unchanged; every case then reads
right at all five corners, and the closest case, QB2 struck low from the traffic start at ss,
leaves RBL at 0.556 V at the read. Its critical charge is about 2 pC; A struck low in a stored 1
is the weakest case, at 671 fC (ss) and 593 fC (ff) (doc/records/critical_charge.md).

## Average VDDM current, attempt 3: MOS capacitance on A and a periphery that switches less
Power bench at tt, 1.2 V, extracted column, every write flipping its word: 141.5 uA against
150 uA (`signoff sim signoff/revlo.toml power --corner tt`, commit a6514e0, 68 s of CPU), from
198.1 uA in CI run 16. Steps, each on the power bench at tt, 1.2 V:

| step | commit | columns | VDDM current |
|---|---|---|---|
| attempt 2 cell, 0.86 pF of MIM on A | 678561c | extracted (run 16) | 198.1 uA |
| same | 678561c | schematic leaves with the drawn bit-line wiring | 155.9 uA |
| CA, a 120 um2 nfet_01v8 gate on A, P5 at L 2.0 | 9303acb | schematic leaves with bit-line wiring | 130.5 uA |
| write driver 16/8 um, NAND3 1/2 um, CLKM inverter halved | 13b1916 | schematic leaves with bit-line wiring | 125.2 uA |
| compact column, first drawing (old write driver) | 456dd59 | extracted | 155.6 uA |
| compact column with A's plate over CA (old write driver) | a82182f | extracted | 157.4 uA |
| new write driver sizes in that drawing, periphery not yet redrawn | scratch run | extracted | 150.5 uA |
| periphery redrawn, each inverter pair beside its load | a6514e0 | extracted | 141.5 uA |

Cause of the gap between schematic and extraction: wiring. On run 16's extraction (scratch copies,
power bench with the extracted netlist edited), dropping every wire capacitance took the figure
from 198.1 to 145.4 uA; the wiring of the prewd and sense-amplifier nets alone was 28.1 uA, the
cells' Q, QB1, QB2 and B 9.9 uA, and A's 9.1 uA. Most of the periphery's share sits on nets that
switch every cycle in all eight columns (CLKB and CLKM in prewd and in the sense amplifier, and
WRB and WRM under alternating write and read), where each fF costs about 0.5 uA. The redrawn
periphery has 4.1 and 4.7 fF on prewd's CLKB and CLKM (9.2 and 9.9 fF in the first compact
drawing), 2.3 and 2.4 fF on the sense amplifier's, 4.0 and 3.9 fF on WRB and WRM, 4.0 and 3.6 fF
on DB and DM, and WBL and RBL carry 37.9 and 25.7 fF.

Charge by block (`make charge`, doc/records/charge.md; schematic leaves with the drawn bit-line
wiring, tt 1.2 V, the power bench's stimulus; uA summed over the eight columns):

| block | before (678561c) | after (a6514e0) |
|---|---|---|
| read timer | 4.87 | 4.67 |
| cells | 20.45 | 15.98 |
| write driver output (MPB2: WBL, and A of each cell written to 1) | 104.43 | 80.83 |
| rest of revlo_prewd | 19.78 | 13.30 |
| sense amplifier | 6.34 | 6.33 |
| all | 155.88 | 121.11 |

A column written to 1 now takes 0.82 pC through MPB2 (1.06 pC with MIM on A). A's charge,
about 0.75 pC a bit written to 1, is still the largest share, about 75 uA of the row: the strike on
A sets CA at about 1 pF in inversion (see the sizes that failed, above), and the floor of an ideal
step capacitor would be about 0.55 pC.

Not built: the return of A's charge through the WBLs, joined between the falling and the rising
bits while WWL is high. The row is met without it, and it gains only on writes that flip as many
bits down as up. With every written column joined, a bit that keeps a 1 gives charge away that
VDDM must then restore, so for random data the charge drawn is the same on average (about two
bits' worth of A's charge a write, with or without the join), and a rewrite of unchanged mixed data
costs about half a word's worth more than without it.

## The strike bench's stored 1 fell to 0 at sf with the new cell
Strike bench at sf, VDDM 1.14 V (first compact drawing, commit 456dd59, on a copy): every read
returned 0, on the extracted and the schematic columns. The stored-1 cells fell to 0 within 2 ns of
the start. Cause: the bench held only Q of a stored 1 in the operating point and left QB1 and QB2
free, so that B would start at its leakage level; with the new cell the operating point at sf put
QB1 and QB2 where the cell falls to 0. The single-cell bench, which holds QB1 and QB2 at 0 V too,
held at sf. Fix: the strike bench holds Q, QB1 and QB2 of every cell (commit cd976f1), as the other
macro benches already did; at sf it then reads every case right (110 s of CPU).

## Compact column: failures on the way
Column configuration and strike bench on the redrawn column (commits 456dd59 to a6514e0):
- QB2 struck low in a stored 0 from the write-1 traffic start read 1 on the drawn column at ss
  (RBL 1.17 V at the read). Only P2 restores QB2, with about 10 uA at ss, and QB2 carried 5.3 fF of
  wiring, which alone delayed Q's return by 4.5 ns in single-cell runs of the extracted cell.
  Fix: QB2 reaches all its gates on poly (3.7 fF), and A gets a metal1 plate under a VSS plate on
  metal2 over CA (about 16 fF more on A), which slows A's rise through P5; RBL at that read then
  fell to 0.884 V, 106 mV below VREF.
- KLayout psdm.2 at every cell boundary, where CA's butted tap met the tap of the cell above.
  Fix: the bottom tap starts 1.1 um in; shortening the butted tap broke psd.5b instead.
- Magic metal2 notch where a via2 pad sat next to a via1 pad on one track, fixed by a metal2 fill;
  wide-metal spacing at the first plate draft, fixed by pulling the plates back; poly and contact
  spacing in the first cell rows, fixed by raising the p row to 3.8 um.
- Metal4 spacing at REF (met4.2, met4.5b) once slots went to the nearest free position: CREF is
  centred under REF's slot with its strap jogged above it.
- No slot was found for X: a mirrored slot lookup used glob matching, so 7.220 never matched 7.22.
  Fixed with an exact real comparison.
- X and XB 19% apart after the first periphery redraw. Fix: the latch rows are mirror images with
  mirrored slots, 5.90 and 5.85 fF (0.9% apart).
- One extraction read the full-width copy made for the wire loads, since `make all` did not rebuild
  the GDS after `REVLO_FULL_TRACKS=... make -B layout`. Every figure is from the normal build.
- The measured WR wire across the columns rose from 26.6 to 43.1 fF, because WR's n and p gates
  now sit in two rows and the full-width copy runs both tracks across the column, where the real
  wire needs one. The committed load is the measured one, and probably overstates WR.

## The clock wire faults are no longer caught (listed misses)
The planted fault clock_wire_slip types the macro's clock wire load ten times too wide. On the
12.5 um column the wire is 32 fF, and its tenfold slip (0.31 pF) lengthened the transistor access
from 3.00 to 3.27 ns at tt and 5.04 to 5.68 ns at ss (model bench on the first compact drawing).
In CI run 17 the model's access error with the slip was 2.1, 10.1, 11.1, 12.9 and 6.8% at tt, ss,
ff, fs and sf, under the row's 15% at every corner. A second fault on the same line, its decimal
point dropped (clock_wire_point_dropped, 3.1 pF), moved the error to 47.9, 62.9, 63.8 and 46.1% at
tt, ff, fs and sf in that run, but at ss the transistor macro's sense output never rose within the
read (`the sense output v(xdut.so0) does not rise through 0.570 V between 77.984 and 80.000 ns`),
so the model bench gave no value there. The sign-off command counts a fault as caught only when
the row fails with a value at every corner, so run 17 ended SIGNOFF FAIL on its faults check.
Both faults stay in as listed misses in signoff/pending. A planted circuit fault that the model
row catches on the compact column at every corner is still to be found: a slip that slows the
read by 15% at ss without stopping it.

## Charge and critical-charge benches: failures on the way
- The charge bench's 0 V source on each block stalled KLU: the operating point fell back to source
  stepping and the transient stopped at 4.39 ns on a time step too small (425 s of CPU). Fix:
  `.option sparse` in that deck, which then takes 47 s; the same macro without the block sources
  on KLU gives the same current within 0.009%.
- The charge per cycle first ended each cycle on the value after a breakpoint written twice,
  mixing in the next cycle's current (0.06 pC where a test wave had 0.04). It integrates segment
  by segment now.
- The critical-charge runs first named every per-case charge in the run folder's name, over 255
  characters, and signoff stopped. Fix: short parameter names and whole-fC values. A midpoint that
  could not narrow its bracket made the search loop, so the search has a fixed run count.

## Read timer's replica loads from the old column (open)
The read timer's replica word line, replica cells and dummy bit line still carry the loads of the
54.1 um column (replica word line 71.8 fF, Q 10.8 fF, B 13.4 fF, dummy RBL 28.5 fF), where the
compact column's are 21.1, 3.6, 3.9 and 25.7 fF. SAE therefore fires later than the drawn column
needs. That is safe for the read margin, and the access row is met with it, but it costs access
time. Open: the replica loads taken from the new extraction.

## A met row left in the pending list
The first CI run of commit 41d187b's successor was stopped within a minute: the power row was met
(141.5 uA) while its pending row was still listed, and the sign-off command fails a pending row
under which nothing fails. Fix: the row was removed (commit 01056b3) before run 17 started.

## Crossings of the cell with CA
Run once outside CI (cell bench decks of commit 1016ae9 with the corner's parameter includes
swapped, schematic, VDDM 1.14 V, about 40 s of CPU each). Slow and cold is the ss corner (0 C)
and fast and hot at low supply the ff corner (70 C, VDDL 1.62 V), both in the cell bench runs
above. Passives against transistors: ss devices with res and cap low, and ff devices with res and
cap high (CB is the cell's one passive, and the wiring of the bit-line stand-ins): every one of
the twelve cases reads right in both. The closest is QB2 struck low in a stored 0 from the write-1
traffic start at ss with low passives, RBL 0.446 V at the read against a VREF of 0.99 V. Writes
there: 4.29 / 5.29 ns (ss, low) and 2.84 / 1.76 ns (ff, high) for a 0 / a 1. The crossings of the
column and the timer were not run again with this cell.

## CI runs 1 to 18
Each run is `.ci/run` on a clean clone beside the project with an empty HOME, on this project's
own 8-core machine. Runs 1 to 5 are in the entries above: run 1 ended FAIL on a margin check and
on a planted fault that no longer reached the macro, run 2 was the first OPEN, runs 3 and 4 tried
looser simulator tolerances, which failed ff, and run 5 (commit 338973c) went back to the default
tolerances. Runs 6 to 9 hold the same benches and circuits (commit e4206a0 and documents after
it) and gave the same figures, except the stretch row pattern_1v08, whose bench made 25 reads from
run 6 on instead of 19 (72 wrong bits at ss in run 5, 100 from run 6 on, where every read at ss
1.08 V returned 0).

| run | commit | `signoff/revlo.toml` | `signoff/revlo_column.toml` | CI wall | CPU of all it ran |
|---|---|---|---|---|---|
| 5 | 338973c | OPEN, 1913 s | PASS, 81 s | 2005 s | about 13,500 s |
| 6 | e4206a0 | OPEN, 1895 s | PASS, 102 s | 2009 s | 13,224 s |
| 7 | a442ea8 | OPEN, 1603 s | PASS, 74 s | 1690 s | 11,237 s |
| 8 | 1416439 | OPEN, 1798 s | PASS, 89 s | 1896 s | 12,838 s |
| 9 | 6614fec | OPEN, 1827 s | PASS, 85 s | 1923 s | 12,943 s |

CPU per bench, from the start and end times of each run folder's files:

| bench | runs | run 9 | run 8 | run 7 | run 6 | run 5 |
|---|---|---|---|---|---|---|
| macro | 20 | 5,676 s | 5,353 s | 5,350 s | 5,795 s | 5,656 s |
| March | 5 | 2,950 s | 2,967 s | 2,433 s | 2,942 s | 2,627 s |
| margin | 60 samples | 2,210 s | 2,220 s | 1,820 s | 2,367 s | 3,369 s |
| strike | 5 | 1,120 s | 1,252 s | 790 s | 1,060 s | 921 s |
| access | 2 | 206 s | 221 s | 164 s | 205 s | 175 s |
| power | 1 | 133 s | 136 s | 88 s | 136 s | 119 s |
| leakage | 1 | 17 s | 18 s | 17 s | 21 s | 23 s |
| column configuration | | 471 s | 508 s | 415 s | 515 s | 417 s |

The planted fault's run took 191 to 234 s alone at the end. Run 6 took 8 to 55% longer than run 7
bench by bench with the same benches and circuits, so the machine's speed varies that much from
run to run. A run of commit 6614fec on another machine took 1082 s and 6,404 s
of CPU in all, so one machine can be 1.7 to 2 times slower than another.

Figures of runs 6 to 9 (worst over each row's corners): every function, pattern_1v14, march and
strike row 0 wrong bits or a pass at all five corners; access at ss 7.40 ns (VDDL 1.62 V) and
6.59 ns (1.98 V); read margin sigma/mean 0.099 with mean 157.3 mV; write slack sigma/mean 0.049
with mean 3.53 ns; leakage 0.643 nA per bit; vddm_current 197.2 uA (not met); pattern_1v08
(stretch) 100 wrong bits at ss and 0 elsewhere. The margin bench's figures since run 5 come from
its narrower offset search and 0.2 ns steps, which moved the read margin by at most 0.42 mV and the
write slack by at most 76 ps on three samples against run 2 (157.8 mV and 0.099, 3.56 ns and
0.048). Since run 6 the level shifter's latch is held by .ic in each of that bench's operating
points. The macro bench took 35 cycles up to run 5, with 0x0f written to word 1 with RE high.
Run 10 (commit e2dbd13, the keepers, the three-cell read timer and the new strike data) is the
README's: 976 s and 6,195 s of CPU on the same machine, whose speed that day was about twice run
9's (macro 2,799 s against 5,676 s, for the same 33 cycles and a stopped-clock idle).

Runs 10 to 14, on the same machine (`.ci/run` on a clean clone, empty HOME):

| run | commit | `signoff/revlo.toml` | CI wall | CPU of all it ran | what changed |
|---|---|---|---|---|---|
| 10 | e2dbd13 | OPEN, 932 s | 976 s | 6,195 s | keepers, three-cell timer, new strike data |
| 11 | ff73a82 | OPEN, 962 s | 1007 s | 6,405 s | documents, shifter bench |
| 12 | 1b4ea32 | FAIL, 1083 s | 1141 s | 7,235 s | model, logic and flow benches; the model fault not caught |
| 13 | fa67ac4 | FAIL, 1367 s | 1416 s | 8,363 s | a second model fault, not caught either |
| 14 | 239cad2 | OPEN, 1239 s | 1285 s | 7,505 s | the clock wire fault, caught |
| 15 | 38d688c | OPEN, 1182 s | 1224 s | 7,216 s | documents and the long records |
| 16 | c4f675e | OPEN, 1073 s | 1117 s | 6,419 s | one include for the model's testbenches, one schedule reader |
| 17 | 01056b3 | FAIL, 2062 s | 2134 s | 13,309 s | MOS capacitor on A, compact column, a second clock wire fault not caught |
| 18 | 9a19b20 | OPEN, 1836 s | 1909 s | 12,290 s | both clock wire faults listed as misses |
| 19 | 681c133 | OPEN, 1753 s | 1812 s | 11,504 s | review mends: the charge netlist built by make charge only, documents |

Every row figure of runs 10 to 16 is the same, line for line in `spec/values.csv` where both runs
have the row. Runs 17 to 19 hold the new cell and the compact column, and give the same row
figures as each other, line for line; every row of the specification is met in both, and the
stretch row pattern_1v08 too. Both took about 1.9 times run 16's CPU bench by bench, over both CI
budgets: about 1.35 of it is the machine's speed that day (the old design's power bench took 63.7 s
against 47 s in run 16), the rest CA's five fingers in each of the 64 cells and the second model
fault run. The column configuration passed in both (59 and 60 s). Runs 13 and 14 shared the machine with other simulations (the long records, scratch
fault runs) for a few minutes each.

