Revlo macro bench: checkerboard and inverse, written and read back
.include build/stim/macro.spice
.include spice/revlo_macro.spice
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
+ done fail fa2 fa1 fa0 vddm vddl 0 revlo_macro
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* TMAX 0.1 s, so that the stopped-clock idle takes few steps; the sources' corners and the
* truncation error keep the steps short while anything switches. Plain trapezoidal steps rang
* on one Q (1.16 V and 0.93 V on alternate steps) once they grew to milliseconds at ff with
* VDDM 1.14 V, so the rule is damped (xmu 0.4, where 0.5 is the plain rule).
.option xmu=0.4
.tran 20p {t_end+12n} 0 0.1
.control
* d_cosim drops trtol to 1; the ngspice default of 7 is restored, checked against 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
* 15 digits, so that the time column still resolves the strobes after the idles
set numdgt=15
wrdata reads.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* quit here: in batch mode ngspice would otherwise run the .tran card a second time
quit
.endc
.end
