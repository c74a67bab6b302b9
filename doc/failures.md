# Design failures

Each design failure met while building Revlo: what failed, its cause, and the fix (or, where it is
still open, the plan and where it is listed). Figures name the run that made them.

## Bitcell write-1 fails at ss, ff and fs with N5 an lvt device
Single-cell transient (scratch run, schematic, ss 1.14/1.62 V 0 C; ff and fs 1.89/1.62 V): with N5
nfet_01v8_lvt W=0.42 L=0.5 and N7 nfet_01v8 W=0.84 L=0.15, B rose to 0.56 V (ss), 0.59 V (ff),
0.48 V (fs) and Q stayed 0. Cause: N5, gated by QB2 at VDDM, is too strong for N7 in the write-1
fight (R10). Fix: N5 standard Vt at L=1.0, N7 lvt W=0.84; write-1 then completes at tt, ss, sf, ff
(B 0.98 V at ss).

## Bitcell write-1 fails at fs, VDDM 1.89 V, VDDL 1.62 V (open)
Same run, fs corner: B reaches 0.65 V and Q stays 0. Cause: with VDDM above VDDL there is no
wordline boost; N6 lifts A only to about VDDL - Vt, so P1/P2 (fast p at fs) stay on and hold QB
high (R6). Plan: the row-supply write assist of the plan (a header per row beside its wordline
driver that weakens the written row's VDDM), or N6/P1/P2 resizing, checked against the strike rows.
Listed in signoff/pending under the function and pattern rows.

## Floating B in a stored 1 settles near 0.2 V, and strikes upset the cell (open)
Single-cell operating point and transient (scratch runs, schematic, gmin 1e-15): in Q = 1, B sits
at 0.20 V (tt, ss), 0.22 V (sf); in Q = 0, A sits at 0.33 V (tt), 0.56 V (ss). Cause: B is leaked up
only by N5 and N7 at Vgs = -B, which falls a decade for every 80-100 mV that B rises, against the
junction leakage of its n+ drains; A likewise (R2). With B near 0.2 V, N1/N2 barely conduct, so a
struck QB1 in a stored 1 is not restored, P4 loses the fight against N3, and Q flips; strikes on
QB1 and QB2 in both states and on A in a stored 1 flipped the cell at tt and ss. Plan: size the
restoring devices for the floating levels that the cell really has (lvt N1/N2, P4/N3 and N4/P3
ratios, faster P5/N5 self-healing of the QB2 cases), with the leakage row checked per device type.
The strike rows stand in signoff/pending with the bench's figures.

## p-channel flavour and length for the VDDM devices (R8)
Device survey (scratch DC runs, W = 1 um): pfet_01v8 at L = 0.15 conducts 24.5 uA at ss 1.14 V 0 C
but leaks 6.1 nA at ff 1.2 V 70 C; at L = 0.2, 10.8 uA and 25 pA; pfet_01v8_lvt at L = 0.35,
39 uA and 184 nA; at L = 1.0, 10 uA and 2.4 nA. Cause: the lvt devices and the shortest standard
device would spend the 4 nA per bit alone. Fix: the cell's and the prewd's p-channel devices are
pfet_01v8 at L = 0.2; lvt only where the leakage row does not count them and a device must
regenerate at 1.14 V (sense-amplifier latch, timer).

## A struck node runs far past a diode drop
Single-cell strike, tt: 500 fC into QB2 (holding 0) drove it to 3.6 V, and A to 1.8 V. Cause:
the minimum drain junction of P2 carries the 1.8 mA peak only with a volt or more across its series
resistance; the node's own channel devices conduct too. The strike bench prints each case's peak
(R9) so that it is seen; the limit of a diode drop is not met in the first cut. Plan: with the cell
resizing above; listed with the strike rows.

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
