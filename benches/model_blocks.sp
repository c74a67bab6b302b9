* Revlo model block runs: decoder, timer, one extracted column and a level shifter, simulated by benches/model_run.tcl

* stored value of word 0; the other words hold the inverse
.param q0=1

.option noopiter

vvddm vddm 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref_s 0 {vdd-0.15}
rvref vref_s vref 1k
* the measured column on a supply of its own, for the hold current
vvddmc vddmc 0 {vdd}

* pins, from sources with 100 ps edges through kit buffers on VDDL
* cycle 0 reads word 0 (CLK high 2 to 12 ns), cycle 1 writes it to 0, cycle 2 reads it,
* cycle 3 writes it to 1; inputs change 1 ns after CLK falls
vs_clk s_clk 0 pwl(0 0 2n 0 2.1n {vddl} 12n {vddl} 12.1n 0 22n 0 22.1n {vddl} 32n {vddl}
+ 32.1n 0 42n 0 42.1n {vddl} 52n {vddl} 52.1n 0 62n 0 62.1n {vddl} 72n {vddl} 72.1n 0)
vs_rd s_rd 0 pwl(0 {vddl} 13n {vddl} 13.1n 0 33n 0 33.1n {vddl} 53n {vddl} 53.1n 0)
vs_wr s_wr 0 pwl(0 0 13n 0 13.1n {vddl} 33n {vddl} 33.1n 0 53n 0 53.1n {vddl})
vs_d s_d 0 pwl(0 0 53n 0 53.1n {vddl})
xbclk s_clk 0 0 vddl vddl clk sky130_fd_sc_hd__buf_4
xbrd s_rd 0 0 vddl vddl rd sky130_fd_sc_hd__buf_2
xbwr s_wr 0 0 vddl vddl wr sky130_fd_sc_hd__buf_2
xbd s_d 0 0 vddl vddl d sky130_fd_sc_hd__buf_2

* clock buffer, decoder and timer as in the macro; address 0 throughout
xckb clk 0 0 vddl vddl clki sky130_fd_sc_hd__buf_8
xdec 0 0 0 clki rd wr rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 vddl 0 revlo_decoder
xtim clki rd sae vddl vddm 0 revlo_timer

* the macro's own wire loads, as in revlo_macro
xcclk clki 0 sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1
xcwr wr 0 sky130_fd_pr__cap_mim_m3_1 W=4.49 L=4.49 MF=1
xcsae sae 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 W=2.50 L=2.50 MF=1
xcr0 rwl0 0 sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85 MF=1
xcw0 wwl0 0 sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1

* the measured column, extracted
xcol wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ clki wr d vref sae so sob vddmc 0 revlo_column
xls so sob dout vddl 0 revlo_ls
xlq dout 0 0 vddl vddl doutb sky130_fd_sc_hd__buf_2
cdout dout 0 20f

* The other seven columns: their row-0 cells, precharge and write drivers and sense amplifiers
* on one shared bit line pair, so that WWL0, RWL0, CLKI, WR, VREF and SAE see their devices.
* Their wiring, as the extraction gives it on each port, is in model_loads.spice.
xl1 wwl0 rwl0 wblx rblx vddm 0 revlo_bitcell
xl2 wwl0 rwl0 wblx rblx vddm 0 revlo_bitcell
xl3 wwl0 rwl0 wblx rblx vddm 0 revlo_bitcell
xl4 wwl0 rwl0 wblx rblx vddm 0 revlo_bitcell
xl5 wwl0 rwl0 wblx rblx vddm 0 revlo_bitcell
xl6 wwl0 rwl0 wblx rblx vddm 0 revlo_bitcell
xl7 wwl0 rwl0 wblx rblx vddm 0 revlo_bitcell
xpl1 clki wr d rblx wblx vddm 0 revlo_prewd
xpl2 clki wr d rblx wblx vddm 0 revlo_prewd
xpl3 clki wr d rblx wblx vddm 0 revlo_prewd
xpl4 clki wr d rblx wblx vddm 0 revlo_prewd
xpl5 clki wr d rblx wblx vddm 0 revlo_prewd
xpl6 clki wr d rblx wblx vddm 0 revlo_prewd
xpl7 clki wr d rblx wblx vddm 0 revlo_prewd
xsl1 rblx vref sae sol1 sobl1 clki vddm 0 revlo_sa
xsl2 rblx vref sae sol2 sobl2 clki vddm 0 revlo_sa
xsl3 rblx vref sae sol3 sobl3 clki vddm 0 revlo_sa
xsl4 rblx vref sae sol4 sobl4 clki vddm 0 revlo_sa
xsl5 rblx vref sae sol5 sobl5 clki vddm 0 revlo_sa
xsl6 rblx vref sae sol6 sobl6 clki vddm 0 revlo_sa
xsl7 rblx vref sae sol7 sobl7 clki vddm 0 revlo_sa
.include model_loads.spice

* hold state, as in the margin bench: Q, QB1 and QB2 held through the operating point,
* A and B nodesets low on the floating side
.ic v(xcol.xb0_q)={q0*vdd} v(xcol.xb0_qb1)={(1-q0)*vdd} v(xcol.xb0_qb2)={(1-q0)*vdd}
.ic v(xcol.xb1_q)={(1-q0)*vdd} v(xcol.xb1_qb1)={q0*vdd} v(xcol.xb1_qb2)={q0*vdd}
.ic v(xcol.xb2_q)={(1-q0)*vdd} v(xcol.xb2_qb1)={q0*vdd} v(xcol.xb2_qb2)={q0*vdd}
.ic v(xcol.xb3_q)={(1-q0)*vdd} v(xcol.xb3_qb1)={q0*vdd} v(xcol.xb3_qb2)={q0*vdd}
.ic v(xcol.xb4_q)={(1-q0)*vdd} v(xcol.xb4_qb1)={q0*vdd} v(xcol.xb4_qb2)={q0*vdd}
.ic v(xcol.xb5_q)={(1-q0)*vdd} v(xcol.xb5_qb1)={q0*vdd} v(xcol.xb5_qb2)={q0*vdd}
.ic v(xcol.xb6_q)={(1-q0)*vdd} v(xcol.xb6_qb1)={q0*vdd} v(xcol.xb6_qb2)={q0*vdd}
.ic v(xcol.xb7_q)={(1-q0)*vdd} v(xcol.xb7_qb1)={q0*vdd} v(xcol.xb7_qb2)={q0*vdd}
.ic v(xl1.q)={q0*vdd} v(xl1.qb1)={(1-q0)*vdd} v(xl1.qb2)={(1-q0)*vdd}
.ic v(xl2.q)={q0*vdd} v(xl2.qb1)={(1-q0)*vdd} v(xl2.qb2)={(1-q0)*vdd}
.ic v(xl3.q)={q0*vdd} v(xl3.qb1)={(1-q0)*vdd} v(xl3.qb2)={(1-q0)*vdd}
.ic v(xl4.q)={q0*vdd} v(xl4.qb1)={(1-q0)*vdd} v(xl4.qb2)={(1-q0)*vdd}
.ic v(xl5.q)={q0*vdd} v(xl5.qb1)={(1-q0)*vdd} v(xl5.qb2)={(1-q0)*vdd}
.ic v(xl6.q)={q0*vdd} v(xl6.qb1)={(1-q0)*vdd} v(xl6.qb2)={(1-q0)*vdd}
.ic v(xl7.q)={q0*vdd} v(xl7.qb1)={(1-q0)*vdd} v(xl7.qb2)={(1-q0)*vdd}
.nodeset v(xcol.xb0_a)={q0*vdd} v(xcol.xb0_b)=0
.nodeset v(xcol.xb1_a)={(1-q0)*vdd} v(xcol.xb1_b)=0 v(xcol.xb2_a)={(1-q0)*vdd} v(xcol.xb2_b)=0
.nodeset v(xcol.xb3_a)={(1-q0)*vdd} v(xcol.xb3_b)=0 v(xcol.xb4_a)={(1-q0)*vdd} v(xcol.xb4_b)=0
.nodeset v(xcol.xb5_a)={(1-q0)*vdd} v(xcol.xb5_b)=0 v(xcol.xb6_a)={(1-q0)*vdd} v(xcol.xb6_b)=0
.nodeset v(xcol.xb7_a)={(1-q0)*vdd} v(xcol.xb7_b)=0
.nodeset v(xl1.a)={q0*vdd} v(xl1.b)=0 v(xl2.a)={q0*vdd} v(xl2.b)=0
.nodeset v(xl3.a)={q0*vdd} v(xl3.b)=0 v(xl4.a)={q0*vdd} v(xl4.b)=0
.nodeset v(xl5.a)={q0*vdd} v(xl5.b)=0 v(xl6.a)={q0*vdd} v(xl6.b)=0
.nodeset v(xl7.a)={q0*vdd} v(xl7.b)=0
* the shifter's latch holds the inverse of word 0, so that the first read moves Q
.ic v(xls.n1)={q0*vddl}
