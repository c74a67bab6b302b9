Revlo charge bench: VDDM charge by block, at the power bench's stimulus, loads and window
* the power stimulus, its hold state on the schematic cells
.include build/stim/charge.spice
* the macro with a 0 V source on each VDDM block, columns on the schematic leaves
.include build/stim/revlo_macro_charge.spice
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
+ done fail fa2 fa1 fa0 vddm vddl 0 revlo_macro_charge
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save i(vvddm) i(v.xdut.vtimer)
+ i(v.xdut.vcells_0) i(v.xdut.vmpb2_0) i(v.xdut.vprewd_0) i(v.xdut.vsa_0)
+ i(v.xdut.vcells_1) i(v.xdut.vmpb2_1) i(v.xdut.vprewd_1) i(v.xdut.vsa_1)
+ i(v.xdut.vcells_2) i(v.xdut.vmpb2_2) i(v.xdut.vprewd_2) i(v.xdut.vsa_2)
+ i(v.xdut.vcells_3) i(v.xdut.vmpb2_3) i(v.xdut.vprewd_3) i(v.xdut.vsa_3)
+ i(v.xdut.vcells_4) i(v.xdut.vmpb2_4) i(v.xdut.vprewd_4) i(v.xdut.vsa_4)
+ i(v.xdut.vcells_5) i(v.xdut.vmpb2_5) i(v.xdut.vprewd_5) i(v.xdut.vsa_5)
+ i(v.xdut.vcells_6) i(v.xdut.vmpb2_6) i(v.xdut.vprewd_6) i(v.xdut.vsa_6)
+ i(v.xdut.vcells_7) i(v.xdut.vmpb2_7) i(v.xdut.vprewd_7) i(v.xdut.vsa_7)
* Sparse 1.3 in place of KLU. With the 0 V sources between VDDM and the blocks, KLU's operating
* point fell back to source stepping and the transient stalled at 4.4 ns (timestep too small)
* after 350 s of CPU; Sparse 1.3 ran the first 30 ns in 21 s.
.option sparse
.tran 20p {t_end} 0 0.5n
.control
* d_cosim drops trtol to 1; the ngspice default of 7 is restored, checked against 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata reads.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
wrdata icharge.txt i(vvddm) i(v.xdut.vtimer) i(v.xdut.vcells_0) i(v.xdut.vmpb2_0) i(v.xdut.vprewd_0) i(v.xdut.vsa_0) i(v.xdut.vcells_1) i(v.xdut.vmpb2_1) i(v.xdut.vprewd_1) i(v.xdut.vsa_1) i(v.xdut.vcells_2) i(v.xdut.vmpb2_2) i(v.xdut.vprewd_2) i(v.xdut.vsa_2) i(v.xdut.vcells_3) i(v.xdut.vmpb2_3) i(v.xdut.vprewd_3) i(v.xdut.vsa_3) i(v.xdut.vcells_4) i(v.xdut.vmpb2_4) i(v.xdut.vprewd_4) i(v.xdut.vsa_4) i(v.xdut.vcells_5) i(v.xdut.vmpb2_5) i(v.xdut.vprewd_5) i(v.xdut.vsa_5) i(v.xdut.vcells_6) i(v.xdut.vmpb2_6) i(v.xdut.vprewd_6) i(v.xdut.vsa_6) i(v.xdut.vcells_7) i(v.xdut.vmpb2_7) i(v.xdut.vprewd_7) i(v.xdut.vsa_7)
* quit here: in batch mode ngspice would otherwise run the .tran card a second time
quit
.endc
.end
