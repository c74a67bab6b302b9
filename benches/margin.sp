* Revlo margin bench circuit, simulated by benches/margin_run.tcl

* stored value of row 0 (word 0 and its load cells), the other words hold the inverse
.param q0=1

* the operating point goes straight to gmin stepping: plain Newton fails here first and only costs time
.option noopiter

vvddm vddm 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref_s 0 {vdd-0.15}
rvref vref_s vref 1k

* pins, from sources with 100 ps edges through kit buffers on VDDL
* cycle 0 reads word 0 (CLK high 2 to 12 ns), cycle 1 writes it to 0 (22 to 32 ns),
* cycle 2 writes it to 1 (42 to 52 ns); inputs change 1 ns after CLK falls
vs_clk s_clk 0 pwl(0 0 2n 0 2.1n {vddl} 12n {vddl} 12.1n 0 22n 0 22.1n {vddl} 32n {vddl}
+ 32.1n 0 42n 0 42.1n {vddl} 52n {vddl} 52.1n 0)
vs_rd s_rd 0 pwl(0 {vddl} 13n {vddl} 13.1n 0)
vs_wr s_wr 0 pwl(0 0 13n 0 13.1n {vddl})
vs_d s_d 0 pwl(0 0 33n 0 33.1n {vddl})
xbclk s_clk 0 0 vddl vddl clk sky130_fd_sc_hd__buf_4
xbrd s_rd 0 0 vddl vddl rd sky130_fd_sc_hd__buf_2
xbwr s_wr 0 0 vddl vddl wr sky130_fd_sc_hd__buf_2
xbd s_d 0 0 vddl vddl d sky130_fd_sc_hd__buf_2

* clock buffer, decoder and timer as in the macro; address 0 throughout
xckb clk 0 0 vddl vddl clki sky130_fd_sc_hd__buf_8
xdec 0 0 0 clki rd wr rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 vddl 0 revlo_decoder
xtim clki rd sae vddl vddm 0 revlo_timer

* Wire loads of the macro, plus the wiring that the drawn column's extraction adds there, since
* these columns are schematic: RWL 21.1 fF, WWL 19.6 fF, SAE 50.6 fF, VREF 19.5 fF, WR 62.6 fF,
* CLKI 94.5 fF (the macro's 32.3 fF and eight CLK lanes of 7.8 fF)
xcclk clki 0 sky130_fd_pr__cap_mim_m3_1 W=6.72 L=6.72 MF=1
xcwr wr 0 sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 MF=1
xcsae sae 0 sky130_fd_pr__cap_mim_m3_1 W=4.88 L=4.88 MF=1
xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98 MF=1
xcr0 rwl0 0 sky130_fd_pr__cap_mim_m3_1 W=3.10 L=3.10 MF=1
xcw0 wwl0 0 sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98 MF=1
xcr1 rwl1 0 sky130_fd_pr__cap_mim_m3_1 W=3.10 L=3.10 MF=1
xcw1 wwl1 0 sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98 MF=1
xcr2 rwl2 0 sky130_fd_pr__cap_mim_m3_1 W=3.10 L=3.10 MF=1
xcw2 wwl2 0 sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98 MF=1
xcr3 rwl3 0 sky130_fd_pr__cap_mim_m3_1 W=3.10 L=3.10 MF=1
xcw3 wwl3 0 sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98 MF=1
xcr4 rwl4 0 sky130_fd_pr__cap_mim_m3_1 W=3.10 L=3.10 MF=1
xcw4 wwl4 0 sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98 MF=1
xcr5 rwl5 0 sky130_fd_pr__cap_mim_m3_1 W=3.10 L=3.10 MF=1
xcw5 wwl5 0 sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98 MF=1
xcr6 rwl6 0 sky130_fd_pr__cap_mim_m3_1 W=3.10 L=3.10 MF=1
xcw6 wwl6 0 sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98 MF=1
xcr7 rwl7 0 sky130_fd_pr__cap_mim_m3_1 W=3.10 L=3.10 MF=1
xcw7 wwl7 0 sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98 MF=1

* the measured column, from the schematic leaves so that the margin rows stay on the
* schematic while the macro's column is simulated extracted
xb0 wwl0 rwl0 wbl rbl vddm 0 revlo_bitcell
xb1 wwl1 rwl1 wbl rbl vddm 0 revlo_bitcell
xb2 wwl2 rwl2 wbl rbl vddm 0 revlo_bitcell
xb3 wwl3 rwl3 wbl rbl vddm 0 revlo_bitcell
xb4 wwl4 rwl4 wbl rbl vddm 0 revlo_bitcell
xb5 wwl5 rwl5 wbl rbl vddm 0 revlo_bitcell
xb6 wwl6 rwl6 wbl rbl vddm 0 revlo_bitcell
xb7 wwl7 rwl7 wbl rbl vddm 0 revlo_bitcell
xpw clki wr d rbl wbl vddm 0 revlo_prewd
xsa rbl vref sae so sob clki vddm 0 revlo_sa
* RBL and WBL wiring of the drawn column
.include ../spice/revlo_bitline.spice
xwire rbl wbl 0 revlo_bitline
xls so sob dout vddl 0 revlo_ls
xlq dout 0 0 vddl vddl doutb sky130_fd_sc_hd__buf_2
cdout dout 0 20f

* load column: bits 1 to 7 of row 0 share one bitline pair, so that WWL0 and RWL0 carry
* eight cells and SAE eight sense amplifiers, as in the macro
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

* Hold state. Q, QB1 and QB2 are held by .ic while the operating point is solved and
* released at t = 0. A and B only get nodesets, low on the floating side, so that the
* operating point puts them at their leakage equilibrium. A .nodeset on Q as well is lost
* as Newton wanders on the femtoamp nodes, and word 0 then lands at Q = 0.
.ic v(xb0.q)={q0*vdd} v(xb0.qb1)={(1-q0)*vdd} v(xb0.qb2)={(1-q0)*vdd}
.ic v(xb1.q)={(1-q0)*vdd} v(xb1.qb1)={q0*vdd} v(xb1.qb2)={q0*vdd}
.ic v(xb2.q)={(1-q0)*vdd} v(xb2.qb1)={q0*vdd} v(xb2.qb2)={q0*vdd}
.ic v(xb3.q)={(1-q0)*vdd} v(xb3.qb1)={q0*vdd} v(xb3.qb2)={q0*vdd}
.ic v(xb4.q)={(1-q0)*vdd} v(xb4.qb1)={q0*vdd} v(xb4.qb2)={q0*vdd}
.ic v(xb5.q)={(1-q0)*vdd} v(xb5.qb1)={q0*vdd} v(xb5.qb2)={q0*vdd}
.ic v(xb6.q)={(1-q0)*vdd} v(xb6.qb1)={q0*vdd} v(xb6.qb2)={q0*vdd}
.ic v(xb7.q)={(1-q0)*vdd} v(xb7.qb1)={q0*vdd} v(xb7.qb2)={q0*vdd}
.ic v(xl1.q)={q0*vdd} v(xl1.qb1)={(1-q0)*vdd} v(xl1.qb2)={(1-q0)*vdd}
.ic v(xl2.q)={q0*vdd} v(xl2.qb1)={(1-q0)*vdd} v(xl2.qb2)={(1-q0)*vdd}
.ic v(xl3.q)={q0*vdd} v(xl3.qb1)={(1-q0)*vdd} v(xl3.qb2)={(1-q0)*vdd}
.ic v(xl4.q)={q0*vdd} v(xl4.qb1)={(1-q0)*vdd} v(xl4.qb2)={(1-q0)*vdd}
.ic v(xl5.q)={q0*vdd} v(xl5.qb1)={(1-q0)*vdd} v(xl5.qb2)={(1-q0)*vdd}
.ic v(xl6.q)={q0*vdd} v(xl6.qb1)={(1-q0)*vdd} v(xl6.qb2)={(1-q0)*vdd}
.ic v(xl7.q)={q0*vdd} v(xl7.qb1)={(1-q0)*vdd} v(xl7.qb2)={(1-q0)*vdd}
.nodeset v(xb0.a)={q0*vdd} v(xb0.b)=0
.nodeset v(xb1.a)={(1-q0)*vdd} v(xb1.b)=0 v(xb2.a)={(1-q0)*vdd} v(xb2.b)=0
.nodeset v(xb3.a)={(1-q0)*vdd} v(xb3.b)=0 v(xb4.a)={(1-q0)*vdd} v(xb4.b)=0
.nodeset v(xb5.a)={(1-q0)*vdd} v(xb5.b)=0 v(xb6.a)={(1-q0)*vdd} v(xb6.b)=0
.nodeset v(xb7.a)={(1-q0)*vdd} v(xb7.b)=0
.nodeset v(xl1.a)={q0*vdd} v(xl1.b)=0 v(xl2.a)={q0*vdd} v(xl2.b)=0
.nodeset v(xl3.a)={q0*vdd} v(xl3.b)=0 v(xl4.a)={q0*vdd} v(xl4.b)=0
.nodeset v(xl5.a)={q0*vdd} v(xl5.b)=0 v(xl6.a)={q0*vdd} v(xl6.b)=0
.nodeset v(xl7.a)={q0*vdd} v(xl7.b)=0
* The level shifter's latch holds a 0 (SO = SOB = 0 in reset): N1 at VDDL by .ic, since with
* only a nodeset some samples' operating points went to gmin stepping
.ic v(xls.n1)={vddl}

