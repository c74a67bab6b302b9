Revlo strike bench
.include build/stim/strike.spice
* columns 4 to 7 on the schematic leaves, typed out by benches/strike_netlist.tcl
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

* Write-1 traffic probe. Under continuous writes of a 1 to another word, WBL sits at VDDM for
* the high half of every cycle and at 0 V for the rest, and the unselected WWL stays low. A of a
* stored 0 then settles where N6's leakage, averaged over the two WBL levels, balances the rest
* of its leakage. The two cells below hold a 0 with WBL at 0 V and at VDDM and share their A, so
* the operating point puts xprobe0.a exactly there; the write1 cells of the stimulus take their
* A from it at time 0 and are free afterwards.
xprobe0 0 0 0 vddm vddm 0 revlo_bitcell
xprobe1 0 0 vddm vddm vddm 0 revlo_bitcell
vprobe xprobe0.a xprobe1.a 0
.ic v(xprobe0.q)=0 v(xprobe0.qb1)={vdd} v(xprobe0.qb2)={vdd}
.ic v(xprobe1.q)=0 v(xprobe1.qb1)={vdd} v(xprobe1.qb2)={vdd}
.save v(xprobe0.a)

* Gear, because the trapezoidal rule rings on the femtoamp nodes A and B over the hold's long
* steps. TMAX 0.2 s: ngspice's least step is 1e-11 of TMAX, and 2 ps still resolves the
* strike's 50 ps rise. KLU, because with Sparse 1.3 the operating point of this deck took three
* times as long. noopiter, because Newton from the .ic start did not converge on the free
* femtoamp nodes at tt or ss, and spent 22 s at ss before ngspice fell back to gmin stepping.
.option method=gear klu noopiter
.tran 20p {t_end+12n} 0 0.2

.control
set wr_singlescale
set wr_vecnames
* ngspice drops trtol to 1 when a d_cosim instance is present, and the run then takes 1.7 times
* as long. Put it back to the default of 7 that the single-cell bench runs at; the ammeters'
* breakpoints keep the steps short through each strike.
set xtrtol=7
run
* 15 digits, so that the time column still resolves 0.1 ps after the 50 s hold (10 digits
* print 10 ns steps there)
set numdgt=15
wrdata reads.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let a_traffic = v(xprobe0.a)[0]
print a_traffic
.endc

* per case: the read's RBL, and Q, A and B after the hold
.include build/stim/strike_cases.spice

.control
* quit here: in batch mode ngspice would otherwise run the .tran card a second time
quit
.endc
.end
