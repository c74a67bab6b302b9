Design review
=============

Revlo's blocks, rails, cycle, benches and budgets were reviewed against the Revlo specification
before the first cut was built (R1 to R15), again once the first-cut cell existed (R16 to R20,
worked on single-cell decks), a second reading of the blocks and benches gave two more cases
(C1, C2), and a third reading of the macro as built gave R21 to R25. Each row gives the failing
case, its severity, the fix, and the bench, test or row that shows it. Run 18 is the whole CI
run named in the README. Figures are in the README's results table and in
the failures log; ``signoff/pending`` lists what is still open.

Severity: *high* breaks a binding row, *medium* hides a failure from a row, *low* costs margin or
CPU time.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 30 22

   * - 
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - Sense-amplifier latch nodes reset high; fed to the level shifter they force Q at every low
       phase, so Q does not hold and March C- fails.
     - high
     - SO and SOB come from matched VDDM inverters, both low in reset.
     - macro bench: a read, then a write with RE high, an idle cycle and seven writes, Q
       strobed after each (hold_errors); function rows
   * - R2
     - A in a stored 0 floats near mid-rail with WBL idling high, so P1/P2 barely hold QB.
     - high
     - WBL idles at 0 V; N6 lvt holds A at 0.002 V against P5's junction leakage; benches start
       from the hold operating point.
     - strike bench prints A and B at its start; single-cell bench (cell) per corner
   * - R3
     - Kickback moves RBL but not VREF; an offset measured with RBL held by a source misses it.
     - high
     - The amplifier samples VREF onto REF, loaded like the drawn RBL (41 fF); the offset is
       searched with RBL precharged and released on its real load.
     - margin bench, signed offset per sample; read_margin rows
   * - R4
     - Timer and decoder run in parallel but a replica without the last decoder stage fires SAE
       before the real RWL at ss.
     - high
     - The timer copies the last NAND and driver into a loaded replica wordline and read stack.
     - access bench prints RWL and SAE times; access row
   * - R5
     - WE and RE both high fired SAE and set Q to 0xFF.
     - high
     - RD = RE and not WE, WR = WE, formed in the logic.
     - macro bench case WE = RE = 1 (hold_errors, r5_errors)
   * - R6
     - No wordline boost at VDDM 1.89 V, VDDL 1.62 V: a 1 may not be written at fs.
     - high
     - fs runs cold at 1.89 / 1.62 V; the cell is sized for it (N7 lvt 1.26/0.15 against N5
       0.42/2.0, N1/N2 against P1/P2), no write assist.
     - function and march rows at fs; cell bench at fs, VDDM 1.89 V
   * - R7
     - A strike drives QB2 past VDDM and N4 pulls Q down against a weak P3 at ss cold.
     - high
     - P3/P4 hvt 4.0/0.15 over N3/N4 0.42/2.5; fight table in the cell schematic.
     - strike rows at every corner; cell bench prints Q's extremes per case
   * - R8
     - Standard p-channel devices have 0.1 to 0.2 V of overdrive at VDDM 1.14 V, ss, 0 C.
     - medium
     - Each VDDM p-channel device chosen from a survey of on-current at ss and leakage or
       subthreshold current at ff 70 C, recorded in the failures log.
     - failures log (device surveys); leakage and strike rows on the same sizes
   * - R9
     - Current injected into B holding 0 has no collector and drives B towards breakdown.
     - high
     - Each strike is collected by the node's own junction; the bench prints the charge and the
       struck node's peak. The QB nodes still run about 1 V past a rail (2.43 V and -1.06 V at ss),
       which is open in the failures log.
     - strike bench qinj and vpk per case (run 10)
   * - R10
     - A write that never completes, if dropped, leaves mean/sigma passing.
     - medium
     - A write not complete by 20 ns counts as 20 ns.
     - tests/margin.test (never-completing write); write_time rows
   * - R11
     - Subtracting abs(Vos) folds the offset and inflates the ratio.
     - medium
     - Signed offset per read direction.
     - tcltest cases with offsets of both signs; read_margin rows
   * - R12
     - The corner names had the kit's sf and fs files swapped, aiming the write and level-shifter
       sizing at the easy corner.
     - medium
     - Corners relabelled in the lock: fs cold at 1.89 / 1.62 V, sf hot at 1.14 / 1.98 V.
     - the lock
   * - R13
     - Leakage measured with ideal bit-line sources and right after a write misses N7, N8 and the
       settling of A and B.
     - medium
     - The 64-cell array with its eight prewd, from the hold operating point, averaged once
       settled.
     - leakage bench (state_errors, per-state current); leakage row
   * - R14
     - Model access taken from unloaded block runs, or fitted to the comparison run, is short or
       circular.
     - medium
     - Block runs of the decoder, the read timer, one extracted column and a level shifter, with
       the other seven columns' devices and their extracted port wiring as load and kit buffers
       driving the pins, over the supply rectangle at each corner; the model sums their terms;
       an independent whole-macro transistor access run on the extracted column compares.
     - model bench: model_access row at every corner, each term printed beside the transistor
       figure; planted fault clock_wire_slip
   * - R15
     - About 40 whole-macro transients would not fit CI's time.
     - low
     - Benches trimmed to their least cycles, trtol restored to 7 under d_cosim, KLU; the offset
       search narrowed with a wider fallback and the margin bench at 0.2 ns steps; the level
       shifter's latch held by .ic in the margin bench's operating points; CPU time measured per
       bench. Looser Newton tolerances and bypass were tried and failed the macro and March
       benches at ff, so the default tolerances stay. The model bench runs its block runs in one
       ngspice session a corner and fails its planted fault's runs within the run it measures.
       Run 16 fitted both budgets on this machine; runs 17 and 18, with the compact column and a
       second model fault, are over both on a slow day (pending: ci-budget).
     - CI log totals and per-bench CPU times (runs 16 to 19)
   * - R16
     - After a long hold B in a stored 1 sits at 0.14 V (ss 0 C) to 0.23 V (ff 70 C), so N1/N2
       restore nothing, and A in a stored 0 at 0.56 V with WBL idling at VDDM; at ss the first cut
       flipped on QB1 and QB2 struck up in a stored 1, QB2 struck down and A struck down.
     - high
     - WBL idles at 0 V; P3/P4 (hvt 6.0/0.15) much stronger than N3/N4 (0.42/2.5); P5 lvt
       0.42/2.0; CA (about 1 pF above 0.45 V) on A and 20 fF on B.
     - strike rows at every corner, both starts, drawn and schematic columns (run 18); cell bench
       at each corner
   * - R17
     - At fs, 1.89 / 1.62 V, N6 lifts A only to about 0.75 V, so P1/P2 beat N1/N2 and a 1 is not
       written in strike-hard sizings.
     - high
     - N1/N2 2.0/0.15 against P1/P2 2.0/0.25 with A still low; N5 0.42/2.0; a 16 um WBL pull-up,
       since A must be charged through N6.
     - function and march rows at fs (run 18); cell bench at fs, VDDM 1.89 V (write1_ns)
   * - R18
     - Wide standard P3/P4 leak 15.9 nA per bit at ff 1.2 V 70 C; hvt P1 to P4 lose QB1 struck in
       a stored 0 at ff.
     - high
     - hvt only for P3/P4 (7 pA/um); P1/P2 pfet_01v8 at L=0.25; lvt only for P5, which has no
       voltage across it in hold, and for N6/N7.
     - leakage row and strike rows on the same sizes (run 10)
   * - R19
     - 2 pF through an lvt 0.84/0.15 N6 took 9.4 ns to write a 0 at ss.
     - high
     - CA through N6 lvt 2.0/0.15 and an 8 um WBL pull-down (4.4 ns at ss on the cell bench).
     - write_time rows over 60 samples (run 18)
   * - R20
     - Every bit written from 0 to 1 charges the capacitor on A from VDDM, about 120 uA per pF of
       MIM in the power row.
     - high
     - CA, a MOS gate on A whose capacitance sits above its threshold, costs 0.82 pC a column
       written to 1 where 0.86 pF of MIM cost 1.06 pC; the rest of the macro's charge is cut (R24).
     - vddm_current row (run 18); ``make charge`` (charge by block); cell bench prints the charge
       of each write
   * - C1
     - Write traffic to another word moves A and B; a strike bench that starts only from the hold
       never sees it.
     - high
     - Write-0 traffic leaves WBL at 0 V, the hold start; under write-1 traffic A settles at
       0.05 to 0.09 V, and the affected cases are also struck from that start.
     - strike bench, second start (run 10); cell bench traffic cases
   * - C2
     - Once the column is drawn, no row runs the strike on the schematic.
     - medium
     - The strike bench keeps a column built from the schematic leaves beside the extracted one
       and adds its errors to the same four figures.
     - strike rows, columns 4 to 7 of the strike bench (run 10)
   * - R21
     - After a read SO and SOB are both low, and the level shifter's latch held its low node by
       nothing: Q fell below 0.7 VDDL after a read of 1 in 5.8 us at ff 70 C, 0.68 ms at tt and
       70 ms at ss (shifter alone, buf_2 and 20 fF on Q). No bench strobed Q more than nine
       cycles after a read.
     - high
     - n-channel keepers (0.42/0.15) on both latch nodes, each gated by the other node; the
       output inverter's p-channel 1 um, so the slower edge got 23 ps faster at ss.
     - macro bench: a 1 s stopped-clock idle after the last read, Q strobed at its end
       (hold_errors, in the function and pattern rows at every corner); strike bench: Q strobed
       at the end of its 50 s hold (q_hold_errors, in strike_b); shifter bench (ls) at every
       corner and crossing
   * - R22
     - Access 7.40 ns at ss 1.14 V, VDDL 1.62 V, extracted, against 8 ns: SAE fired at 3.6 to 4.9
       times VDDM - VREF of read-0 swing, the sense amplifier's standard p-channel output
       inverters took about 4 ns from SAE to Q at ss, and the timer's replica cell had P3/P4 at
       4.0/0.15 where the cell has 6.0/0.15.
     - medium
     - Three replica cells equal to the bitcell (P3/P4 hvt 6.0/0.15, P5 added) discharge the
       dummy RBL, so SAE fires at 2.4 to 3.3 times VDDM - VREF of read-0 swing, chosen so that the
       read-0 spread stays clear of the read-1 margin; low-Vt output inverters (1.26/0.35) in the
       sense amplifier, drawn; the level shifter's slower edge 23 ps faster.
     - access row at ss, both VDDL ends; read_margin and write_time rows; access bench at every
       corner and crossing (read timer document)
   * - R23
     - Every struck word held 0xaa and the struck words were read back to back, so a read that
       left Q as it was still passed the strike rows.
     - medium
     - The struck words hold 5a, a5, 6a and 95 (words 1, 3, 5, 7), read in that order: consecutive
       reads differ in 8, 6 and 8 bits, the two bits that repeat lie on schematic columns, and
       each bit's start (hold, or write traffic of the other value) follows its stored value, so
       every node keeps its eight cases. Q is set to the inverse of the first word at the start.
       B in a stored 1 is labelled floating low.
     - strike rows at every corner; tests/strike.test (case table, unbalanced and garbled words)
   * - R24
     - A strike on A in a stored 1 must not move A more than about |Vtp| of P1/P2, so A holds
       about 500 fC between VDDM and 0.45 to 0.55 V: the linear 0.86 pF costs 1.03 pC per bit
       written to 1, and the rest of the macro draws about 94 uA at the power row.
     - high
     - CA, an nfet_01v8 gate of 60 / 2.0 um on A (five fingers, source, drain and body on VSS),
       with P5 at L 2.0; the kit varactor stopped the cell bench on a cosh overflow, and W 50 lost
       QB2 struck low at ss. The write driver (16 / 8 um), its NAND3 and CLKM inverter were cut,
       and the periphery redrawn so that the nets switching every cycle carry 2 to 5 fF. Charge by
       block, schematic leaves: 155.9 uA before, 121.1 uA after; on the extraction 198.1 uA
       before, 141.5 uA after (runs 17 and 18). The return of A's charge through the WBLs was not
       built: it gains nothing on random data (failures log).
     - vddm_current row (run 18); ``make charge``; cell bench at every corner; strike rows at every
       corner; ``make critical-charge`` (as1 671 fC at ss, 593 fC at ff)
   * - R25
     - 991 um2 a bit: the cell's devices are drawn in one row and its three MIM plates lie side by
       side.
     - low
     - The cell is redrawn with its transistors in an n row and a p row and CA's five fingers
       under CB: 12.5 x 18.8 um, 235 um2 a bit; the sense amplifier and write driver are drawn in
       rows at the same 12.5 um pitch.
     - column configuration: DRC, LVS and column_function on the extraction (run 18); README
       layout table
