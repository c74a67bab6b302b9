Revlo strike bench: 500 fC on QB1, QB2, A and B during hold, in both stored states
* The macro starts at its hold operating point with a checkerboard: Q, QB1, QB2 set by .ic,
* A and B left free so that they sit at their leakage equilibrium; the state reached is printed.
* All words are read; then eight strikes, one per node and stored state, each on its own
* word, that word read one cycle after onset; then the clock stops low for 20 us; then all
* words are read again. 20 us is several leakage time constants of A and B at 70 C (about a
* microsecond) but not at 0 C, where they are milliseconds: the long hold at the cold corners
* is not reached by this bench. Each strike is a
* double-exponential current of 500 fC (50 ps rise, 164 ps fall) collected by the struck
* node's own junction: out of a node holding 1 at its n+ drain, into a node holding 0 at
* its p+ drain (B, with only n+ drains, is struck out of the node in both states). The
* deck prints each case's injected charge (qinj_K), the struck node's peak (vpk_K) and
* its level and Q before onset; benches/reads.tcl counts wrong bits per node: errors_qb1,
* errors_qb2, errors_a, errors_b (the first reads count in all four).
.include build/stim/strike.spice
* the macro with columns 4 to 7 built from the schematic leaves, typed out by benches/strike_netlist.tcl
.include build/stim/revlo_macro_strike.spice
* defaults for a hand run; the corner's .param lines come later and win
.param vdd=1.2 vddl=1.8
vvddm vddm 0 {vdd}
vvddl vddl 0 {vddl}
* VREF: VDDM - 0.15 V through 1 kOhm
vvref vref_s 0 {vdd-0.15}
rvref vref_s vref 1k
* pin drivers: each pin through a kit buffer on VDDL from a source with 100 ps edges
xbclk s_clk 0 0 vddl vddl clk sky130_fd_sc_hd__buf_4
xba2 s_a2 0 0 vddl vddl a2 sky130_fd_sc_hd__buf_2
xba1 s_a1 0 0 vddl vddl a1 sky130_fd_sc_hd__buf_2
xba0 s_a0 0 0 vddl vddl a0 sky130_fd_sc_hd__buf_2
xbd7 s_d7 0 0 vddl vddl d7 sky130_fd_sc_hd__buf_2
xbd6 s_d6 0 0 vddl vddl d6 sky130_fd_sc_hd__buf_2
xbd5 s_d5 0 0 vddl vddl d5 sky130_fd_sc_hd__buf_2
xbd4 s_d4 0 0 vddl vddl d4 sky130_fd_sc_hd__buf_2
xbd3 s_d3 0 0 vddl vddl d3 sky130_fd_sc_hd__buf_2
xbd2 s_d2 0 0 vddl vddl d2 sky130_fd_sc_hd__buf_2
xbd1 s_d1 0 0 vddl vddl d1 sky130_fd_sc_hd__buf_2
xbd0 s_d0 0 0 vddl vddl d0 sky130_fd_sc_hd__buf_2
xbwe s_we 0 0 vddl vddl we sky130_fd_sc_hd__buf_2
xbre s_re 0 0 vddl vddl re sky130_fd_sc_hd__buf_2
xbtm s_tm 0 0 vddl vddl tm sky130_fd_sc_hd__buf_2
* loads: each Q with a kit buffer and 20 fF
xlq0 q0 0 0 vddl vddl ql0 sky130_fd_sc_hd__buf_2
cq0 q0 0 20f
xlq1 q1 0 0 vddl vddl ql1 sky130_fd_sc_hd__buf_2
cq1 q1 0 20f
xlq2 q2 0 0 vddl vddl ql2 sky130_fd_sc_hd__buf_2
cq2 q2 0 20f
xlq3 q3 0 0 vddl vddl ql3 sky130_fd_sc_hd__buf_2
cq3 q3 0 20f
xlq4 q4 0 0 vddl vddl ql4 sky130_fd_sc_hd__buf_2
cq4 q4 0 20f
xlq5 q5 0 0 vddl vddl ql5 sky130_fd_sc_hd__buf_2
cq5 q5 0 20f
xlq6 q6 0 0 vddl vddl ql6 sky130_fd_sc_hd__buf_2
cq6 q6 0 20f
xlq7 q7 0 0 vddl vddl ql7 sky130_fd_sc_hd__buf_2
cq7 q7 0 20f
xdut clk a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 we re tm vref q7 q6 q5 q4 q3 q2 q1 q0
+ done fail fa2 fa1 fa0 vddm vddl 0 revlo_macro_strike
.tran 20p {t_end+12n} 0 20n
.control
set wr_singlescale
set wr_vecnames
run
wrdata reads.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* the state reached at the start: one cell holding 1 (word 0 bit 0) and one holding 0 (word 1 bit 0)
meas tran start1_q find v(xdut.xcol0.xb0.q) at=1n
meas tran start1_a find v(xdut.xcol0.xb0.a) at=1n
meas tran start1_b find v(xdut.xcol0.xb0.b) at=1n
meas tran start1_qb1 find v(xdut.xcol0.xb0.qb1) at=1n
meas tran start0_q find v(xdut.xcol0.xb1.q) at=1n
meas tran start0_a find v(xdut.xcol0.xb1.a) at=1n
meas tran start0_b find v(xdut.xcol0.xb1.b) at=1n
meas tran start0_qb1 find v(xdut.xcol0.xb1.qb1) at=1n
* quit here: in batch mode ngspice would otherwise run the .tran card a second time
quit
.endc
.end
