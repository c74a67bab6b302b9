# Review of the plan: findings and how each is shown

The plan of Revlo was reviewed once, by reading (R1 to R15 below, in the words of this project).
Each finding has the bench or test that shows its fix, the figure that run gave, and its state.
Figures are from the schematic, simulated by the sign-off command's benches (`signoff sim
signoff/revlo.toml BENCH`) at the corner named; "run 1" is the whole sign-off run `signoff run
signoff/revlo.toml` of 2026-12-23 on the circuits of commit 0f54bee, at every corner (its figures in
build/signoff/revlo/spec/values.csv of that run; the README's table gives them row by row).

| | finding | shown by | figure | state |
|---|---|---|---|---|
| R1 | Sense-amplifier latch nodes reset high would force Q at every low phase | macro bench: a read, a write with RE high and an idle cycle, Q strobed after each (hold_errors); SO/SOB come from matched VDDM inverters in revlo_sa | hold_errors = 0 at tt (1.2 V / 1.8 V); function rows 0 wrong bits at all five corners (run 1) | fixed |
| R2 | Floating A in a stored 0 settles near mid-rail; benches that read right after a write never see it | strike and leakage benches start at the hold operating point and print A and B; P5 lvt, N6 long | A = 0.33 V (tt), 0.12 V (ff) in a stored 0 (leakage bench); single-cell ss 0.56 V, fs 0.94 V | shown; A still near mid-rail at ss and fs: open (failures log) |
| R3 | Kickback moves RBL but not VREF | revlo_sa samples VREF onto REF, loaded like RBL, released with the precharge; margin bench measures the signed offset with RBL precharged and released on its real load | read margin over 60 samples at ss 1.14 V 0 C: mean 182.5 mV, sigma/mean 0.082 (limit 1/6), signed offsets of -15 to -42 mV (run 1) | fixed |
| R4 | Timer and decoder run in parallel; a replica must carry the decoder's last stage | revlo_timer holds a copy of the last NAND and driver into a loaded replica wordline; access bench prints RWL and SAE times from the clock edge | t_rwl_ns = 0.20, t_sae_ns = 0.77 at tt; 0.32 and 1.25 at ss 1.14 / 1.62 V, access 3.58 ns (run 1) | fixed in the circuit; the model's terms come with the model (not built yet) |
| R5 | WE and RE both high fired SAE | revlo_ctrl forms RD = RE and not WE, WR = WE; macro bench writes 0x0f with RE high and checks Q held (hold_errors) and the row written (r5_errors) | hold_errors = 0, r5_errors = 0 at tt; function rows met at all corners (run 1) | fixed |
| R6 | No wordline boost with VDDM at or above VDDL: a 1 may not be written at fs | function and march rows at fs (1.89 V / 1.62 V, 0 C); write time printed by the margin bench at ss | first cut: 48 wrong bits at fs (preliminary sign-off run); after resizing N5, N7, N1/N2, P1/P2: 0 wrong bits at fs 1.89 / 1.62 V (`signoff sim signoff/revlo.toml macro --corner fs --at vdd=1.89 --at vddl=1.62`) | 0 wrong bits and the self-test passing at all five corners (run 1) | fixed by sizing, no write assist |
| R7 | Strike on QB with weak p-channel devices at ss cold | strike bench at every corner, each case's Q before onset and the struck node's peak printed | run 1, VDDM 1.14 V: errors_qb1 2, errors_qb2 2 to 4 (4 at ss and fs), errors_a 2, errors_b 0 at every corner | open: strike_qb1, strike_qb2, strike_a in pending (failures log) |
| R8 | p-channel overdrive at 1.14 V: each VDDM p-channel chosen between standard and lvt against leakage | device survey in the failures log (on-current at ss 1.14 V 0 C and leakage at ff 1.2 V 70 C per um, both flavours and lengths); the choice is written beside each device in the schematics | pfet_01v8 L=0.2: 10.8 uA, 25 pA; lvt L=0.35: 39 uA, 184 nA | recorded |
| R9 | Strike direction on B | benches/stim.tcl: charge out of a node holding 1 at its n+ drain, into a node holding 0 at its p+ drain, B out in both states; the strike bench prints qinj_K (charge) and vpk_K (peak) per case | run 1 at tt: qinj -505 fC (into a node at 0 V, peak 2.22 V) and +505 fC (out of a node at VDDM, peak -1.00 V); a diode drop is passed in both | direction fixed; the peak limit open (failures log) |
| R10 | A write that never completes must count as 20 ns | benches/margin.tcl and its tcltest case with a write that never completes (slack -10 ns); N7 lvt at twice N5's width and 0.15 of its length | tests/margin.test; write slack over 60 samples at ss: mean 3.60 ns, sigma/mean 0.150 (run 1) | fixed |
| R11 | Offset folded with abs inflates the ratio | benches/margin.tcl takes the signed offset per read direction; tcltest cases with offsets of both signs | tests/margin.test | fixed in the script |
| R12 | Corner names of the kit (sf and fs) | the locked corners: fs cold at 1.89 / 1.62 V, sf hot at 1.14 / 1.98 V | the lock | fixed in the lock |
| R13 | Leakage measured in part | leakage bench: the 64 cells with their eight prewd, WBL and RBL fed through prewd, from the hold operating point, current averaged over the second microsecond; prints the state reached and all-0 / all-1 figures | 0.163 nA/bit at ff 1.2 V 70 C, state_errors 0 (run 1) | fixed |
| R14 | Model access circular or short | the model bench (not built yet) | none | not built yet (pending: model) |
| R15 | CI time | `.ci/run` prints each configuration's time and the total, and the sign-off command each check's time; benches trimmed: macro 35 cycles, access 6, power 20, strike 32 with a clock-stopped hold | run 1 on 8 cores: 2187 s in all (spec 1972 s, planted fault 215 s); per bench, summed over its runs: macro 20 runs 5821 s, march 5 runs 2980 s (longest 702 s), margin 60 runs 4284 s, strike 5 runs 1576 s, power 152 s, access 108 s, leakage 11 s | measured |
