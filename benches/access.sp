Revlo access bench: read 0 after 1 and 1 after 0 on every bit; CLK 50% to each Q bit 50%
* benches/access.tcl takes the worst over the eight bits and both edges (t_access_ns);
* the deck prints the selected read wordline and SAE times from the clock edge (R4), and bit 0's
* RBL at SAE in a read 0 and a read 1, against VDDM and VREF.
.include build/stim/access.spice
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
.tran 10p {t_end+12n} 0 0.5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata access.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* the read of word 1 in cycle 3: its clock edge, its read wordline and SAE (R4)
meas tran vl find v(vddl) at=1n
meas tran vm find v(vddm) at=1n
let lhalf = vl/2
let mhalf = vm/2
meas tran t_clk3 when v(clk)=$&lhalf rise=4
meas tran t_rwl3 when v(xdut.rwl1)=$&lhalf rise=1
meas tran t_sae3 when v(xdut.sae)=$&mhalf rise=2
let t_rwl_ns = (t_rwl3 - t_clk3)*1e9
let t_sae_ns = (t_sae3 - t_clk3)*1e9
print t_rwl_ns t_sae_ns

* bit 0's RBL at SAE: read 0 of word 0 in cycle 4, read 1 of word 1 in cycle 5
meas tran t_clk4 when v(clk)=$&lhalf rise=5
meas tran t_sae4 when v(xdut.sae)=$&mhalf rise=3
meas tran t_sae5 when v(xdut.sae)=$&mhalf rise=4
meas tran v_rbl4 find v(xdut.xcol0.rbl) at=$&t_sae4
meas tran v_ref4 find v(vref) at=$&t_sae4
meas tran v_rbl5 find v(xdut.xcol0.rbl) at=$&t_sae5
meas tran v_ref5 find v(vref) at=$&t_sae5
let t_sae_read0_ns = (t_sae4 - t_clk4)*1e9
let rbl_swing_read0_v = vm - v_rbl4
let rbl_below_ref_read0_v = v_ref4 - v_rbl4
let rbl_above_ref_read1_v = v_rbl5 - v_ref5
let swing_per_ref_gap = rbl_swing_read0_v/(vm - v_ref4)
print t_sae_read0_ns rbl_swing_read0_v rbl_below_ref_read0_v rbl_above_ref_read1_v swing_per_ref_gap
* quit here: in batch mode ngspice would otherwise run the .tran card a second time
quit
.endc
.end
