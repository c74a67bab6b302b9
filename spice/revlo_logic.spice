* revlo_logic: control logic on VDDL, the RTL in d_cosim (Icarus Verilog)

.subckt revlo_logic CLK TM A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0 WE RE
+ Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ AI2 AI1 AI0 DI7 DI6 DI5 DI4 DI3 DI2 DI1 DI0 RD WR DONE FAIL FA2 FA1 FA0
+ VDDL VSS

* One Icarus simulation per ngspice process, so one revlo_logic per deck. A second d_cosim
* in the same deck needs irreversible other than 1, or ngspice 45 crashes. The vectors map
* from their top bit down, so din[22] is CLK and dout[17] is AI2.
.model revlo_cosim_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/revlo_cosim.vvp"] delay=20p

* threshold at mid rail; 10 ps bridge delay instead of the 1 ns default
.model revlo_adc adc_bridge in_low={vddl/2} in_high={vddl/2}
+ rise_delay=10p fall_delay=10p

* 0/VDDL levels, 20 ps edges instead of the 1 ns default; an unknown would
* show as VDDL/2 (the RTL gives none once CLK is low and the pins are driven)
.model revlo_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=20p t_fall=20p

* read data: a Q between 0.3 and 0.7 VDDL is unknown, and the self-test's
* case inequality counts an unknown bit as a miscompare
.model revlo_adc_q adc_bridge in_low={0.3*vddl} in_high={0.7*vddl}
+ rise_delay=10p fall_delay=10p

* pins -> digital
aadc [%vd(CLK VSS) %vd(TM VSS) %vd(A2 VSS) %vd(A1 VSS) %vd(A0 VSS)
+ %vd(D7 VSS) %vd(D6 VSS) %vd(D5 VSS) %vd(D4 VSS)
+ %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS)
+ %vd(WE VSS) %vd(RE VSS)]
+ [clk_d tm_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+  we_d re_d] revlo_adc
aadcq [%vd(Q7 VSS) %vd(Q6 VSS) %vd(Q5 VSS) %vd(Q4 VSS)
+ %vd(Q3 VSS) %vd(Q2 VSS) %vd(Q1 VSS) %vd(Q0 VSS)]
+ [q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] revlo_adc_q

* the logic
acore [clk_d tm_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ we_d re_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [ai2_d ai1_d ai0_d di7_d di6_d di5_d di4_d di3_d di2_d di1_d di0_d
+  rd_d wr_d done_d fail_d fa2_d fa1_d fa0_d] revlo_cosim_model

* digital -> analog
adac [ai2_d ai1_d ai0_d di7_d di6_d di5_d di4_d di3_d di2_d di1_d di0_d
+ rd_d wr_d done_d fail_d fa2_d fa1_d fa0_d]
+ [ai2_a ai1_a ai0_a di7_a di6_a di5_a di4_a di3_a di2_a di1_a di0_a
+  rd_a wr_a done_a fail_a fa2_a fa1_a fa0_a] revlo_dac

* output drivers: buf_2 (about 2x a unit hd inverter) per pin, enough for the
* decoder and driver inputs it feeds; pins A VGND VNB VPB VPWR X
xbai2  ai2_a  VSS VSS VDDL VDDL AI2  sky130_fd_sc_hd__buf_2
xbai1  ai1_a  VSS VSS VDDL VDDL AI1  sky130_fd_sc_hd__buf_2
xbai0  ai0_a  VSS VSS VDDL VDDL AI0  sky130_fd_sc_hd__buf_2
xbdi7  di7_a  VSS VSS VDDL VDDL DI7  sky130_fd_sc_hd__buf_2
xbdi6  di6_a  VSS VSS VDDL VDDL DI6  sky130_fd_sc_hd__buf_2
xbdi5  di5_a  VSS VSS VDDL VDDL DI5  sky130_fd_sc_hd__buf_2
xbdi4  di4_a  VSS VSS VDDL VDDL DI4  sky130_fd_sc_hd__buf_2
xbdi3  di3_a  VSS VSS VDDL VDDL DI3  sky130_fd_sc_hd__buf_2
xbdi2  di2_a  VSS VSS VDDL VDDL DI2  sky130_fd_sc_hd__buf_2
xbdi1  di1_a  VSS VSS VDDL VDDL DI1  sky130_fd_sc_hd__buf_2
xbdi0  di0_a  VSS VSS VDDL VDDL DI0  sky130_fd_sc_hd__buf_2
xbrd   rd_a   VSS VSS VDDL VDDL RD   sky130_fd_sc_hd__buf_2
xbwr   wr_a   VSS VSS VDDL VDDL WR   sky130_fd_sc_hd__buf_2
xbdone done_a VSS VSS VDDL VDDL DONE sky130_fd_sc_hd__buf_2
xbfail fail_a VSS VSS VDDL VDDL FAIL sky130_fd_sc_hd__buf_2
xbfa2  fa2_a  VSS VSS VDDL VDDL FA2  sky130_fd_sc_hd__buf_2
xbfa1  fa1_a  VSS VSS VDDL VDDL FA1  sky130_fd_sc_hd__buf_2
xbfa0  fa0_a  VSS VSS VDDL VDDL FA0  sky130_fd_sc_hd__buf_2

.ends revlo_logic
