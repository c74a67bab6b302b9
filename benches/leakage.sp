Revlo leakage bench: VDDM current of the 64-cell array and its eight revlo_prewd in hold
* Eight columns of eight revlo_bitcell (word i, bit j: xbI_J on wblJ/rblJ), each column
* with its revlo_prewd and the column's wire loads (kit MIM, 7 fF on RBL and on WBL, as in
* spice/revlo_column.spice). Hold: every WWL and RWL at 0 V (the decoder holds them low),
* CLK low (RBL precharged, WBL at VDDM), WR low, D low from kit buffers on VDDL. RBL and
* WBL are fed only through revlo_prewd. The run starts at the hold operating point of a
* stored pattern set by .nodeset on every cell's Q, QB1, QB2, A, B: cell (i,j) holds ce
* when i+j is even and co when odd, so ce=1 co=0 is the checkerboard (0x55 in even words,
* 0xAA in odd); all 0 and all 1 follow by alterparam and reset. From that point a 2 us
* transient; the VDDM current (the two VDDM sources, VDDL excluded) is averaged over its
* second half and divided by 64. state_errors counts the cells whose Q at the end is not
* the stored value, against VDDM/2. The measures are taken in .control: in batch mode
* ngspice prints the results of .meas cards but keeps no vectors of them.
* defaults for a hand run; the corner's .param lines come later and win
.param vdd=1.2 vddl=1.62
* stored pattern: value of the cells with i+j even (ce) and odd (co)
.param ce=1 co=0
* VDDM: the cells on vvddm, the eight revlo_prewd on vvddp; both count
vvddm vddm 0 {vdd}
vvddp vddp 0 {vdd}
vvddl vddl 0 {vddl}
* wordlines held low by the decoder in hold
vwl wl 0 0
* prewd controls in hold: CLK low (precharge on), WR low
vclk clk 0 0
vwr wr 0 0
* data inputs: kit buffers on VDDL from sources at 0 V
vd0 s_d0 0 0
xbd0 s_d0 0 0 vddl vddl d0 sky130_fd_sc_hd__buf_2
vd1 s_d1 0 0
xbd1 s_d1 0 0 vddl vddl d1 sky130_fd_sc_hd__buf_2
vd2 s_d2 0 0
xbd2 s_d2 0 0 vddl vddl d2 sky130_fd_sc_hd__buf_2
vd3 s_d3 0 0
xbd3 s_d3 0 0 vddl vddl d3 sky130_fd_sc_hd__buf_2
vd4 s_d4 0 0
xbd4 s_d4 0 0 vddl vddl d4 sky130_fd_sc_hd__buf_2
vd5 s_d5 0 0
xbd5 s_d5 0 0 vddl vddl d5 sky130_fd_sc_hd__buf_2
vd6 s_d6 0 0
xbd6 s_d6 0 0 vddl vddl d6 sky130_fd_sc_hd__buf_2
vd7 s_d7 0 0
xbd7 s_d7 0 0 vddl vddl d7 sky130_fd_sc_hd__buf_2
* the array: word i, bit j on column j
* column 0
xb0_0 wl wl wbl0 rbl0 vddm 0 revlo_bitcell
xb1_0 wl wl wbl0 rbl0 vddm 0 revlo_bitcell
xb2_0 wl wl wbl0 rbl0 vddm 0 revlo_bitcell
xb3_0 wl wl wbl0 rbl0 vddm 0 revlo_bitcell
xb4_0 wl wl wbl0 rbl0 vddm 0 revlo_bitcell
xb5_0 wl wl wbl0 rbl0 vddm 0 revlo_bitcell
xb6_0 wl wl wbl0 rbl0 vddm 0 revlo_bitcell
xb7_0 wl wl wbl0 rbl0 vddm 0 revlo_bitcell
xpw0 clk wr d0 rbl0 wbl0 vddp 0 revlo_prewd
* wire estimates: 70 um each at 0.1 fF/um, about 2 fF/um2 MIM
xcrbl0 rbl0 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
xcwbl0 wbl0 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
* column 1
xb0_1 wl wl wbl1 rbl1 vddm 0 revlo_bitcell
xb1_1 wl wl wbl1 rbl1 vddm 0 revlo_bitcell
xb2_1 wl wl wbl1 rbl1 vddm 0 revlo_bitcell
xb3_1 wl wl wbl1 rbl1 vddm 0 revlo_bitcell
xb4_1 wl wl wbl1 rbl1 vddm 0 revlo_bitcell
xb5_1 wl wl wbl1 rbl1 vddm 0 revlo_bitcell
xb6_1 wl wl wbl1 rbl1 vddm 0 revlo_bitcell
xb7_1 wl wl wbl1 rbl1 vddm 0 revlo_bitcell
xpw1 clk wr d1 rbl1 wbl1 vddp 0 revlo_prewd
* wire estimates: 70 um each at 0.1 fF/um, about 2 fF/um2 MIM
xcrbl1 rbl1 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
xcwbl1 wbl1 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
* column 2
xb0_2 wl wl wbl2 rbl2 vddm 0 revlo_bitcell
xb1_2 wl wl wbl2 rbl2 vddm 0 revlo_bitcell
xb2_2 wl wl wbl2 rbl2 vddm 0 revlo_bitcell
xb3_2 wl wl wbl2 rbl2 vddm 0 revlo_bitcell
xb4_2 wl wl wbl2 rbl2 vddm 0 revlo_bitcell
xb5_2 wl wl wbl2 rbl2 vddm 0 revlo_bitcell
xb6_2 wl wl wbl2 rbl2 vddm 0 revlo_bitcell
xb7_2 wl wl wbl2 rbl2 vddm 0 revlo_bitcell
xpw2 clk wr d2 rbl2 wbl2 vddp 0 revlo_prewd
* wire estimates: 70 um each at 0.1 fF/um, about 2 fF/um2 MIM
xcrbl2 rbl2 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
xcwbl2 wbl2 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
* column 3
xb0_3 wl wl wbl3 rbl3 vddm 0 revlo_bitcell
xb1_3 wl wl wbl3 rbl3 vddm 0 revlo_bitcell
xb2_3 wl wl wbl3 rbl3 vddm 0 revlo_bitcell
xb3_3 wl wl wbl3 rbl3 vddm 0 revlo_bitcell
xb4_3 wl wl wbl3 rbl3 vddm 0 revlo_bitcell
xb5_3 wl wl wbl3 rbl3 vddm 0 revlo_bitcell
xb6_3 wl wl wbl3 rbl3 vddm 0 revlo_bitcell
xb7_3 wl wl wbl3 rbl3 vddm 0 revlo_bitcell
xpw3 clk wr d3 rbl3 wbl3 vddp 0 revlo_prewd
* wire estimates: 70 um each at 0.1 fF/um, about 2 fF/um2 MIM
xcrbl3 rbl3 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
xcwbl3 wbl3 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
* column 4
xb0_4 wl wl wbl4 rbl4 vddm 0 revlo_bitcell
xb1_4 wl wl wbl4 rbl4 vddm 0 revlo_bitcell
xb2_4 wl wl wbl4 rbl4 vddm 0 revlo_bitcell
xb3_4 wl wl wbl4 rbl4 vddm 0 revlo_bitcell
xb4_4 wl wl wbl4 rbl4 vddm 0 revlo_bitcell
xb5_4 wl wl wbl4 rbl4 vddm 0 revlo_bitcell
xb6_4 wl wl wbl4 rbl4 vddm 0 revlo_bitcell
xb7_4 wl wl wbl4 rbl4 vddm 0 revlo_bitcell
xpw4 clk wr d4 rbl4 wbl4 vddp 0 revlo_prewd
* wire estimates: 70 um each at 0.1 fF/um, about 2 fF/um2 MIM
xcrbl4 rbl4 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
xcwbl4 wbl4 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
* column 5
xb0_5 wl wl wbl5 rbl5 vddm 0 revlo_bitcell
xb1_5 wl wl wbl5 rbl5 vddm 0 revlo_bitcell
xb2_5 wl wl wbl5 rbl5 vddm 0 revlo_bitcell
xb3_5 wl wl wbl5 rbl5 vddm 0 revlo_bitcell
xb4_5 wl wl wbl5 rbl5 vddm 0 revlo_bitcell
xb5_5 wl wl wbl5 rbl5 vddm 0 revlo_bitcell
xb6_5 wl wl wbl5 rbl5 vddm 0 revlo_bitcell
xb7_5 wl wl wbl5 rbl5 vddm 0 revlo_bitcell
xpw5 clk wr d5 rbl5 wbl5 vddp 0 revlo_prewd
* wire estimates: 70 um each at 0.1 fF/um, about 2 fF/um2 MIM
xcrbl5 rbl5 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
xcwbl5 wbl5 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
* column 6
xb0_6 wl wl wbl6 rbl6 vddm 0 revlo_bitcell
xb1_6 wl wl wbl6 rbl6 vddm 0 revlo_bitcell
xb2_6 wl wl wbl6 rbl6 vddm 0 revlo_bitcell
xb3_6 wl wl wbl6 rbl6 vddm 0 revlo_bitcell
xb4_6 wl wl wbl6 rbl6 vddm 0 revlo_bitcell
xb5_6 wl wl wbl6 rbl6 vddm 0 revlo_bitcell
xb6_6 wl wl wbl6 rbl6 vddm 0 revlo_bitcell
xb7_6 wl wl wbl6 rbl6 vddm 0 revlo_bitcell
xpw6 clk wr d6 rbl6 wbl6 vddp 0 revlo_prewd
* wire estimates: 70 um each at 0.1 fF/um, about 2 fF/um2 MIM
xcrbl6 rbl6 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
xcwbl6 wbl6 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
* column 7
xb0_7 wl wl wbl7 rbl7 vddm 0 revlo_bitcell
xb1_7 wl wl wbl7 rbl7 vddm 0 revlo_bitcell
xb2_7 wl wl wbl7 rbl7 vddm 0 revlo_bitcell
xb3_7 wl wl wbl7 rbl7 vddm 0 revlo_bitcell
xb4_7 wl wl wbl7 rbl7 vddm 0 revlo_bitcell
xb5_7 wl wl wbl7 rbl7 vddm 0 revlo_bitcell
xb6_7 wl wl wbl7 rbl7 vddm 0 revlo_bitcell
xb7_7 wl wl wbl7 rbl7 vddm 0 revlo_bitcell
xpw7 clk wr d7 rbl7 wbl7 vddp 0 revlo_prewd
* wire estimates: 70 um each at 0.1 fF/um, about 2 fF/um2 MIM
xcrbl7 rbl7 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
xcwbl7 wbl7 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
* stored pattern: Q=1 has QB1=QB2=0, A=Q; Q=0 has QB1=QB2=VDDM, B=Q. The floating node
* (B in Q=1, A in Q=0) is set low and the operating point finds its level: B set at VDDM
* in a cell holding 1 throws the operating point onto the metastable point (Q near 0.65 V)
.nodeset v(xb0_0.q)={vdd*ce} v(xb0_0.qb1)={vdd*(1-ce)} v(xb0_0.qb2)={vdd*(1-ce)} v(xb0_0.a)={vdd*ce} v(xb0_0.b)=0
.nodeset v(xb0_1.q)={vdd*co} v(xb0_1.qb1)={vdd*(1-co)} v(xb0_1.qb2)={vdd*(1-co)} v(xb0_1.a)={vdd*co} v(xb0_1.b)=0
.nodeset v(xb0_2.q)={vdd*ce} v(xb0_2.qb1)={vdd*(1-ce)} v(xb0_2.qb2)={vdd*(1-ce)} v(xb0_2.a)={vdd*ce} v(xb0_2.b)=0
.nodeset v(xb0_3.q)={vdd*co} v(xb0_3.qb1)={vdd*(1-co)} v(xb0_3.qb2)={vdd*(1-co)} v(xb0_3.a)={vdd*co} v(xb0_3.b)=0
.nodeset v(xb0_4.q)={vdd*ce} v(xb0_4.qb1)={vdd*(1-ce)} v(xb0_4.qb2)={vdd*(1-ce)} v(xb0_4.a)={vdd*ce} v(xb0_4.b)=0
.nodeset v(xb0_5.q)={vdd*co} v(xb0_5.qb1)={vdd*(1-co)} v(xb0_5.qb2)={vdd*(1-co)} v(xb0_5.a)={vdd*co} v(xb0_5.b)=0
.nodeset v(xb0_6.q)={vdd*ce} v(xb0_6.qb1)={vdd*(1-ce)} v(xb0_6.qb2)={vdd*(1-ce)} v(xb0_6.a)={vdd*ce} v(xb0_6.b)=0
.nodeset v(xb0_7.q)={vdd*co} v(xb0_7.qb1)={vdd*(1-co)} v(xb0_7.qb2)={vdd*(1-co)} v(xb0_7.a)={vdd*co} v(xb0_7.b)=0
.nodeset v(xb1_0.q)={vdd*co} v(xb1_0.qb1)={vdd*(1-co)} v(xb1_0.qb2)={vdd*(1-co)} v(xb1_0.a)={vdd*co} v(xb1_0.b)=0
.nodeset v(xb1_1.q)={vdd*ce} v(xb1_1.qb1)={vdd*(1-ce)} v(xb1_1.qb2)={vdd*(1-ce)} v(xb1_1.a)={vdd*ce} v(xb1_1.b)=0
.nodeset v(xb1_2.q)={vdd*co} v(xb1_2.qb1)={vdd*(1-co)} v(xb1_2.qb2)={vdd*(1-co)} v(xb1_2.a)={vdd*co} v(xb1_2.b)=0
.nodeset v(xb1_3.q)={vdd*ce} v(xb1_3.qb1)={vdd*(1-ce)} v(xb1_3.qb2)={vdd*(1-ce)} v(xb1_3.a)={vdd*ce} v(xb1_3.b)=0
.nodeset v(xb1_4.q)={vdd*co} v(xb1_4.qb1)={vdd*(1-co)} v(xb1_4.qb2)={vdd*(1-co)} v(xb1_4.a)={vdd*co} v(xb1_4.b)=0
.nodeset v(xb1_5.q)={vdd*ce} v(xb1_5.qb1)={vdd*(1-ce)} v(xb1_5.qb2)={vdd*(1-ce)} v(xb1_5.a)={vdd*ce} v(xb1_5.b)=0
.nodeset v(xb1_6.q)={vdd*co} v(xb1_6.qb1)={vdd*(1-co)} v(xb1_6.qb2)={vdd*(1-co)} v(xb1_6.a)={vdd*co} v(xb1_6.b)=0
.nodeset v(xb1_7.q)={vdd*ce} v(xb1_7.qb1)={vdd*(1-ce)} v(xb1_7.qb2)={vdd*(1-ce)} v(xb1_7.a)={vdd*ce} v(xb1_7.b)=0
.nodeset v(xb2_0.q)={vdd*ce} v(xb2_0.qb1)={vdd*(1-ce)} v(xb2_0.qb2)={vdd*(1-ce)} v(xb2_0.a)={vdd*ce} v(xb2_0.b)=0
.nodeset v(xb2_1.q)={vdd*co} v(xb2_1.qb1)={vdd*(1-co)} v(xb2_1.qb2)={vdd*(1-co)} v(xb2_1.a)={vdd*co} v(xb2_1.b)=0
.nodeset v(xb2_2.q)={vdd*ce} v(xb2_2.qb1)={vdd*(1-ce)} v(xb2_2.qb2)={vdd*(1-ce)} v(xb2_2.a)={vdd*ce} v(xb2_2.b)=0
.nodeset v(xb2_3.q)={vdd*co} v(xb2_3.qb1)={vdd*(1-co)} v(xb2_3.qb2)={vdd*(1-co)} v(xb2_3.a)={vdd*co} v(xb2_3.b)=0
.nodeset v(xb2_4.q)={vdd*ce} v(xb2_4.qb1)={vdd*(1-ce)} v(xb2_4.qb2)={vdd*(1-ce)} v(xb2_4.a)={vdd*ce} v(xb2_4.b)=0
.nodeset v(xb2_5.q)={vdd*co} v(xb2_5.qb1)={vdd*(1-co)} v(xb2_5.qb2)={vdd*(1-co)} v(xb2_5.a)={vdd*co} v(xb2_5.b)=0
.nodeset v(xb2_6.q)={vdd*ce} v(xb2_6.qb1)={vdd*(1-ce)} v(xb2_6.qb2)={vdd*(1-ce)} v(xb2_6.a)={vdd*ce} v(xb2_6.b)=0
.nodeset v(xb2_7.q)={vdd*co} v(xb2_7.qb1)={vdd*(1-co)} v(xb2_7.qb2)={vdd*(1-co)} v(xb2_7.a)={vdd*co} v(xb2_7.b)=0
.nodeset v(xb3_0.q)={vdd*co} v(xb3_0.qb1)={vdd*(1-co)} v(xb3_0.qb2)={vdd*(1-co)} v(xb3_0.a)={vdd*co} v(xb3_0.b)=0
.nodeset v(xb3_1.q)={vdd*ce} v(xb3_1.qb1)={vdd*(1-ce)} v(xb3_1.qb2)={vdd*(1-ce)} v(xb3_1.a)={vdd*ce} v(xb3_1.b)=0
.nodeset v(xb3_2.q)={vdd*co} v(xb3_2.qb1)={vdd*(1-co)} v(xb3_2.qb2)={vdd*(1-co)} v(xb3_2.a)={vdd*co} v(xb3_2.b)=0
.nodeset v(xb3_3.q)={vdd*ce} v(xb3_3.qb1)={vdd*(1-ce)} v(xb3_3.qb2)={vdd*(1-ce)} v(xb3_3.a)={vdd*ce} v(xb3_3.b)=0
.nodeset v(xb3_4.q)={vdd*co} v(xb3_4.qb1)={vdd*(1-co)} v(xb3_4.qb2)={vdd*(1-co)} v(xb3_4.a)={vdd*co} v(xb3_4.b)=0
.nodeset v(xb3_5.q)={vdd*ce} v(xb3_5.qb1)={vdd*(1-ce)} v(xb3_5.qb2)={vdd*(1-ce)} v(xb3_5.a)={vdd*ce} v(xb3_5.b)=0
.nodeset v(xb3_6.q)={vdd*co} v(xb3_6.qb1)={vdd*(1-co)} v(xb3_6.qb2)={vdd*(1-co)} v(xb3_6.a)={vdd*co} v(xb3_6.b)=0
.nodeset v(xb3_7.q)={vdd*ce} v(xb3_7.qb1)={vdd*(1-ce)} v(xb3_7.qb2)={vdd*(1-ce)} v(xb3_7.a)={vdd*ce} v(xb3_7.b)=0
.nodeset v(xb4_0.q)={vdd*ce} v(xb4_0.qb1)={vdd*(1-ce)} v(xb4_0.qb2)={vdd*(1-ce)} v(xb4_0.a)={vdd*ce} v(xb4_0.b)=0
.nodeset v(xb4_1.q)={vdd*co} v(xb4_1.qb1)={vdd*(1-co)} v(xb4_1.qb2)={vdd*(1-co)} v(xb4_1.a)={vdd*co} v(xb4_1.b)=0
.nodeset v(xb4_2.q)={vdd*ce} v(xb4_2.qb1)={vdd*(1-ce)} v(xb4_2.qb2)={vdd*(1-ce)} v(xb4_2.a)={vdd*ce} v(xb4_2.b)=0
.nodeset v(xb4_3.q)={vdd*co} v(xb4_3.qb1)={vdd*(1-co)} v(xb4_3.qb2)={vdd*(1-co)} v(xb4_3.a)={vdd*co} v(xb4_3.b)=0
.nodeset v(xb4_4.q)={vdd*ce} v(xb4_4.qb1)={vdd*(1-ce)} v(xb4_4.qb2)={vdd*(1-ce)} v(xb4_4.a)={vdd*ce} v(xb4_4.b)=0
.nodeset v(xb4_5.q)={vdd*co} v(xb4_5.qb1)={vdd*(1-co)} v(xb4_5.qb2)={vdd*(1-co)} v(xb4_5.a)={vdd*co} v(xb4_5.b)=0
.nodeset v(xb4_6.q)={vdd*ce} v(xb4_6.qb1)={vdd*(1-ce)} v(xb4_6.qb2)={vdd*(1-ce)} v(xb4_6.a)={vdd*ce} v(xb4_6.b)=0
.nodeset v(xb4_7.q)={vdd*co} v(xb4_7.qb1)={vdd*(1-co)} v(xb4_7.qb2)={vdd*(1-co)} v(xb4_7.a)={vdd*co} v(xb4_7.b)=0
.nodeset v(xb5_0.q)={vdd*co} v(xb5_0.qb1)={vdd*(1-co)} v(xb5_0.qb2)={vdd*(1-co)} v(xb5_0.a)={vdd*co} v(xb5_0.b)=0
.nodeset v(xb5_1.q)={vdd*ce} v(xb5_1.qb1)={vdd*(1-ce)} v(xb5_1.qb2)={vdd*(1-ce)} v(xb5_1.a)={vdd*ce} v(xb5_1.b)=0
.nodeset v(xb5_2.q)={vdd*co} v(xb5_2.qb1)={vdd*(1-co)} v(xb5_2.qb2)={vdd*(1-co)} v(xb5_2.a)={vdd*co} v(xb5_2.b)=0
.nodeset v(xb5_3.q)={vdd*ce} v(xb5_3.qb1)={vdd*(1-ce)} v(xb5_3.qb2)={vdd*(1-ce)} v(xb5_3.a)={vdd*ce} v(xb5_3.b)=0
.nodeset v(xb5_4.q)={vdd*co} v(xb5_4.qb1)={vdd*(1-co)} v(xb5_4.qb2)={vdd*(1-co)} v(xb5_4.a)={vdd*co} v(xb5_4.b)=0
.nodeset v(xb5_5.q)={vdd*ce} v(xb5_5.qb1)={vdd*(1-ce)} v(xb5_5.qb2)={vdd*(1-ce)} v(xb5_5.a)={vdd*ce} v(xb5_5.b)=0
.nodeset v(xb5_6.q)={vdd*co} v(xb5_6.qb1)={vdd*(1-co)} v(xb5_6.qb2)={vdd*(1-co)} v(xb5_6.a)={vdd*co} v(xb5_6.b)=0
.nodeset v(xb5_7.q)={vdd*ce} v(xb5_7.qb1)={vdd*(1-ce)} v(xb5_7.qb2)={vdd*(1-ce)} v(xb5_7.a)={vdd*ce} v(xb5_7.b)=0
.nodeset v(xb6_0.q)={vdd*ce} v(xb6_0.qb1)={vdd*(1-ce)} v(xb6_0.qb2)={vdd*(1-ce)} v(xb6_0.a)={vdd*ce} v(xb6_0.b)=0
.nodeset v(xb6_1.q)={vdd*co} v(xb6_1.qb1)={vdd*(1-co)} v(xb6_1.qb2)={vdd*(1-co)} v(xb6_1.a)={vdd*co} v(xb6_1.b)=0
.nodeset v(xb6_2.q)={vdd*ce} v(xb6_2.qb1)={vdd*(1-ce)} v(xb6_2.qb2)={vdd*(1-ce)} v(xb6_2.a)={vdd*ce} v(xb6_2.b)=0
.nodeset v(xb6_3.q)={vdd*co} v(xb6_3.qb1)={vdd*(1-co)} v(xb6_3.qb2)={vdd*(1-co)} v(xb6_3.a)={vdd*co} v(xb6_3.b)=0
.nodeset v(xb6_4.q)={vdd*ce} v(xb6_4.qb1)={vdd*(1-ce)} v(xb6_4.qb2)={vdd*(1-ce)} v(xb6_4.a)={vdd*ce} v(xb6_4.b)=0
.nodeset v(xb6_5.q)={vdd*co} v(xb6_5.qb1)={vdd*(1-co)} v(xb6_5.qb2)={vdd*(1-co)} v(xb6_5.a)={vdd*co} v(xb6_5.b)=0
.nodeset v(xb6_6.q)={vdd*ce} v(xb6_6.qb1)={vdd*(1-ce)} v(xb6_6.qb2)={vdd*(1-ce)} v(xb6_6.a)={vdd*ce} v(xb6_6.b)=0
.nodeset v(xb6_7.q)={vdd*co} v(xb6_7.qb1)={vdd*(1-co)} v(xb6_7.qb2)={vdd*(1-co)} v(xb6_7.a)={vdd*co} v(xb6_7.b)=0
.nodeset v(xb7_0.q)={vdd*co} v(xb7_0.qb1)={vdd*(1-co)} v(xb7_0.qb2)={vdd*(1-co)} v(xb7_0.a)={vdd*co} v(xb7_0.b)=0
.nodeset v(xb7_1.q)={vdd*ce} v(xb7_1.qb1)={vdd*(1-ce)} v(xb7_1.qb2)={vdd*(1-ce)} v(xb7_1.a)={vdd*ce} v(xb7_1.b)=0
.nodeset v(xb7_2.q)={vdd*co} v(xb7_2.qb1)={vdd*(1-co)} v(xb7_2.qb2)={vdd*(1-co)} v(xb7_2.a)={vdd*co} v(xb7_2.b)=0
.nodeset v(xb7_3.q)={vdd*ce} v(xb7_3.qb1)={vdd*(1-ce)} v(xb7_3.qb2)={vdd*(1-ce)} v(xb7_3.a)={vdd*ce} v(xb7_3.b)=0
.nodeset v(xb7_4.q)={vdd*co} v(xb7_4.qb1)={vdd*(1-co)} v(xb7_4.qb2)={vdd*(1-co)} v(xb7_4.a)={vdd*co} v(xb7_4.b)=0
.nodeset v(xb7_5.q)={vdd*ce} v(xb7_5.qb1)={vdd*(1-ce)} v(xb7_5.qb2)={vdd*(1-ce)} v(xb7_5.a)={vdd*ce} v(xb7_5.b)=0
.nodeset v(xb7_6.q)={vdd*co} v(xb7_6.qb1)={vdd*(1-co)} v(xb7_6.qb2)={vdd*(1-co)} v(xb7_6.a)={vdd*co} v(xb7_6.b)=0
.nodeset v(xb7_7.q)={vdd*ce} v(xb7_7.qb1)={vdd*(1-ce)} v(xb7_7.qb2)={vdd*(1-ce)} v(xb7_7.a)={vdd*ce} v(xb7_7.b)=0
* 2 us of hold, steps of at most 20 ns: nothing switches
.tran 10n 2u 0 20n
.control
* pattern: checkerboard (ce=1 co=0, as in the netlist)
run
let ev = 1
let ov = 0
* VDDM current over the second half, its two quarters (settling), the levels at the end
meas tran icell avg i(vvddm) from=1u to=2u > /dev/null
meas tran ipwd avg i(vvddp) from=1u to=2u > /dev/null
meas tran ia avg i(vvddm) from=1u to=1.5u > /dev/null
meas tran ib avg i(vvddm) from=1.5u to=2u > /dev/null
meas tran vm find v(vddm) at=2u > /dev/null
* levels of one cell holding 1 (word 0 bit 0) and one holding 0 (word 0 bit 1)
meas tran a1 find v(xb0_0.a) at=2u > /dev/null
meas tran b1 find v(xb0_0.b) at=2u > /dev/null
meas tran a0 find v(xb0_1.a) at=2u > /dev/null
meas tran b0 find v(xb0_1.b) at=2u > /dev/null
* Q of every cell at the end, against VDDM/2
let nerr = 0
meas tran q0_0 find v(xb0_0.q) at=2u > /dev/null
let nerr = nerr + abs((q0_0 gt vm/2) - ev)
meas tran q0_1 find v(xb0_1.q) at=2u > /dev/null
let nerr = nerr + abs((q0_1 gt vm/2) - ov)
meas tran q0_2 find v(xb0_2.q) at=2u > /dev/null
let nerr = nerr + abs((q0_2 gt vm/2) - ev)
meas tran q0_3 find v(xb0_3.q) at=2u > /dev/null
let nerr = nerr + abs((q0_3 gt vm/2) - ov)
meas tran q0_4 find v(xb0_4.q) at=2u > /dev/null
let nerr = nerr + abs((q0_4 gt vm/2) - ev)
meas tran q0_5 find v(xb0_5.q) at=2u > /dev/null
let nerr = nerr + abs((q0_5 gt vm/2) - ov)
meas tran q0_6 find v(xb0_6.q) at=2u > /dev/null
let nerr = nerr + abs((q0_6 gt vm/2) - ev)
meas tran q0_7 find v(xb0_7.q) at=2u > /dev/null
let nerr = nerr + abs((q0_7 gt vm/2) - ov)
meas tran q1_0 find v(xb1_0.q) at=2u > /dev/null
let nerr = nerr + abs((q1_0 gt vm/2) - ov)
meas tran q1_1 find v(xb1_1.q) at=2u > /dev/null
let nerr = nerr + abs((q1_1 gt vm/2) - ev)
meas tran q1_2 find v(xb1_2.q) at=2u > /dev/null
let nerr = nerr + abs((q1_2 gt vm/2) - ov)
meas tran q1_3 find v(xb1_3.q) at=2u > /dev/null
let nerr = nerr + abs((q1_3 gt vm/2) - ev)
meas tran q1_4 find v(xb1_4.q) at=2u > /dev/null
let nerr = nerr + abs((q1_4 gt vm/2) - ov)
meas tran q1_5 find v(xb1_5.q) at=2u > /dev/null
let nerr = nerr + abs((q1_5 gt vm/2) - ev)
meas tran q1_6 find v(xb1_6.q) at=2u > /dev/null
let nerr = nerr + abs((q1_6 gt vm/2) - ov)
meas tran q1_7 find v(xb1_7.q) at=2u > /dev/null
let nerr = nerr + abs((q1_7 gt vm/2) - ev)
meas tran q2_0 find v(xb2_0.q) at=2u > /dev/null
let nerr = nerr + abs((q2_0 gt vm/2) - ev)
meas tran q2_1 find v(xb2_1.q) at=2u > /dev/null
let nerr = nerr + abs((q2_1 gt vm/2) - ov)
meas tran q2_2 find v(xb2_2.q) at=2u > /dev/null
let nerr = nerr + abs((q2_2 gt vm/2) - ev)
meas tran q2_3 find v(xb2_3.q) at=2u > /dev/null
let nerr = nerr + abs((q2_3 gt vm/2) - ov)
meas tran q2_4 find v(xb2_4.q) at=2u > /dev/null
let nerr = nerr + abs((q2_4 gt vm/2) - ev)
meas tran q2_5 find v(xb2_5.q) at=2u > /dev/null
let nerr = nerr + abs((q2_5 gt vm/2) - ov)
meas tran q2_6 find v(xb2_6.q) at=2u > /dev/null
let nerr = nerr + abs((q2_6 gt vm/2) - ev)
meas tran q2_7 find v(xb2_7.q) at=2u > /dev/null
let nerr = nerr + abs((q2_7 gt vm/2) - ov)
meas tran q3_0 find v(xb3_0.q) at=2u > /dev/null
let nerr = nerr + abs((q3_0 gt vm/2) - ov)
meas tran q3_1 find v(xb3_1.q) at=2u > /dev/null
let nerr = nerr + abs((q3_1 gt vm/2) - ev)
meas tran q3_2 find v(xb3_2.q) at=2u > /dev/null
let nerr = nerr + abs((q3_2 gt vm/2) - ov)
meas tran q3_3 find v(xb3_3.q) at=2u > /dev/null
let nerr = nerr + abs((q3_3 gt vm/2) - ev)
meas tran q3_4 find v(xb3_4.q) at=2u > /dev/null
let nerr = nerr + abs((q3_4 gt vm/2) - ov)
meas tran q3_5 find v(xb3_5.q) at=2u > /dev/null
let nerr = nerr + abs((q3_5 gt vm/2) - ev)
meas tran q3_6 find v(xb3_6.q) at=2u > /dev/null
let nerr = nerr + abs((q3_6 gt vm/2) - ov)
meas tran q3_7 find v(xb3_7.q) at=2u > /dev/null
let nerr = nerr + abs((q3_7 gt vm/2) - ev)
meas tran q4_0 find v(xb4_0.q) at=2u > /dev/null
let nerr = nerr + abs((q4_0 gt vm/2) - ev)
meas tran q4_1 find v(xb4_1.q) at=2u > /dev/null
let nerr = nerr + abs((q4_1 gt vm/2) - ov)
meas tran q4_2 find v(xb4_2.q) at=2u > /dev/null
let nerr = nerr + abs((q4_2 gt vm/2) - ev)
meas tran q4_3 find v(xb4_3.q) at=2u > /dev/null
let nerr = nerr + abs((q4_3 gt vm/2) - ov)
meas tran q4_4 find v(xb4_4.q) at=2u > /dev/null
let nerr = nerr + abs((q4_4 gt vm/2) - ev)
meas tran q4_5 find v(xb4_5.q) at=2u > /dev/null
let nerr = nerr + abs((q4_5 gt vm/2) - ov)
meas tran q4_6 find v(xb4_6.q) at=2u > /dev/null
let nerr = nerr + abs((q4_6 gt vm/2) - ev)
meas tran q4_7 find v(xb4_7.q) at=2u > /dev/null
let nerr = nerr + abs((q4_7 gt vm/2) - ov)
meas tran q5_0 find v(xb5_0.q) at=2u > /dev/null
let nerr = nerr + abs((q5_0 gt vm/2) - ov)
meas tran q5_1 find v(xb5_1.q) at=2u > /dev/null
let nerr = nerr + abs((q5_1 gt vm/2) - ev)
meas tran q5_2 find v(xb5_2.q) at=2u > /dev/null
let nerr = nerr + abs((q5_2 gt vm/2) - ov)
meas tran q5_3 find v(xb5_3.q) at=2u > /dev/null
let nerr = nerr + abs((q5_3 gt vm/2) - ev)
meas tran q5_4 find v(xb5_4.q) at=2u > /dev/null
let nerr = nerr + abs((q5_4 gt vm/2) - ov)
meas tran q5_5 find v(xb5_5.q) at=2u > /dev/null
let nerr = nerr + abs((q5_5 gt vm/2) - ev)
meas tran q5_6 find v(xb5_6.q) at=2u > /dev/null
let nerr = nerr + abs((q5_6 gt vm/2) - ov)
meas tran q5_7 find v(xb5_7.q) at=2u > /dev/null
let nerr = nerr + abs((q5_7 gt vm/2) - ev)
meas tran q6_0 find v(xb6_0.q) at=2u > /dev/null
let nerr = nerr + abs((q6_0 gt vm/2) - ev)
meas tran q6_1 find v(xb6_1.q) at=2u > /dev/null
let nerr = nerr + abs((q6_1 gt vm/2) - ov)
meas tran q6_2 find v(xb6_2.q) at=2u > /dev/null
let nerr = nerr + abs((q6_2 gt vm/2) - ev)
meas tran q6_3 find v(xb6_3.q) at=2u > /dev/null
let nerr = nerr + abs((q6_3 gt vm/2) - ov)
meas tran q6_4 find v(xb6_4.q) at=2u > /dev/null
let nerr = nerr + abs((q6_4 gt vm/2) - ev)
meas tran q6_5 find v(xb6_5.q) at=2u > /dev/null
let nerr = nerr + abs((q6_5 gt vm/2) - ov)
meas tran q6_6 find v(xb6_6.q) at=2u > /dev/null
let nerr = nerr + abs((q6_6 gt vm/2) - ev)
meas tran q6_7 find v(xb6_7.q) at=2u > /dev/null
let nerr = nerr + abs((q6_7 gt vm/2) - ov)
meas tran q7_0 find v(xb7_0.q) at=2u > /dev/null
let nerr = nerr + abs((q7_0 gt vm/2) - ov)
meas tran q7_1 find v(xb7_1.q) at=2u > /dev/null
let nerr = nerr + abs((q7_1 gt vm/2) - ev)
meas tran q7_2 find v(xb7_2.q) at=2u > /dev/null
let nerr = nerr + abs((q7_2 gt vm/2) - ov)
meas tran q7_3 find v(xb7_3.q) at=2u > /dev/null
let nerr = nerr + abs((q7_3 gt vm/2) - ev)
meas tran q7_4 find v(xb7_4.q) at=2u > /dev/null
let nerr = nerr + abs((q7_4 gt vm/2) - ov)
meas tran q7_5 find v(xb7_5.q) at=2u > /dev/null
let nerr = nerr + abs((q7_5 gt vm/2) - ev)
meas tran q7_6 find v(xb7_6.q) at=2u > /dev/null
let nerr = nerr + abs((q7_6 gt vm/2) - ov)
meas tran q7_7 find v(xb7_7.q) at=2u > /dev/null
let nerr = nerr + abs((q7_7 gt vm/2) - ev)
let array_na_per_bit = -(icell + ipwd)*1e9/64
let cell_na_per_bit = -icell*1e9/64
let prewd_na = -ipwd*1e9
let settle_pct = 100*(ib - ia)/ia
let state_errors = nerr
let a_q1_v = a1
let b_q1_v = b1
let a_q0_v = a0
let b_q0_v = b0
print array_na_per_bit cell_na_per_bit prewd_na settle_pct state_errors
print a_q1_v b_q1_v a_q0_v b_q0_v
* pattern: all 0
alterparam ce=0
alterparam co=0
reset
run
let ev = 0
let ov = 0
* VDDM current over the second half, its two quarters (settling), the levels at the end
meas tran icell avg i(vvddm) from=1u to=2u > /dev/null
meas tran ipwd avg i(vvddp) from=1u to=2u > /dev/null
meas tran ia avg i(vvddm) from=1u to=1.5u > /dev/null
meas tran ib avg i(vvddm) from=1.5u to=2u > /dev/null
meas tran vm find v(vddm) at=2u > /dev/null
* levels of one cell holding 1 (word 0 bit 0) and one holding 0 (word 0 bit 1)
meas tran a1 find v(xb0_0.a) at=2u > /dev/null
meas tran b1 find v(xb0_0.b) at=2u > /dev/null
meas tran a0 find v(xb0_1.a) at=2u > /dev/null
meas tran b0 find v(xb0_1.b) at=2u > /dev/null
* Q of every cell at the end, against VDDM/2
let nerr = 0
meas tran q0_0 find v(xb0_0.q) at=2u > /dev/null
let nerr = nerr + abs((q0_0 gt vm/2) - ev)
meas tran q0_1 find v(xb0_1.q) at=2u > /dev/null
let nerr = nerr + abs((q0_1 gt vm/2) - ov)
meas tran q0_2 find v(xb0_2.q) at=2u > /dev/null
let nerr = nerr + abs((q0_2 gt vm/2) - ev)
meas tran q0_3 find v(xb0_3.q) at=2u > /dev/null
let nerr = nerr + abs((q0_3 gt vm/2) - ov)
meas tran q0_4 find v(xb0_4.q) at=2u > /dev/null
let nerr = nerr + abs((q0_4 gt vm/2) - ev)
meas tran q0_5 find v(xb0_5.q) at=2u > /dev/null
let nerr = nerr + abs((q0_5 gt vm/2) - ov)
meas tran q0_6 find v(xb0_6.q) at=2u > /dev/null
let nerr = nerr + abs((q0_6 gt vm/2) - ev)
meas tran q0_7 find v(xb0_7.q) at=2u > /dev/null
let nerr = nerr + abs((q0_7 gt vm/2) - ov)
meas tran q1_0 find v(xb1_0.q) at=2u > /dev/null
let nerr = nerr + abs((q1_0 gt vm/2) - ov)
meas tran q1_1 find v(xb1_1.q) at=2u > /dev/null
let nerr = nerr + abs((q1_1 gt vm/2) - ev)
meas tran q1_2 find v(xb1_2.q) at=2u > /dev/null
let nerr = nerr + abs((q1_2 gt vm/2) - ov)
meas tran q1_3 find v(xb1_3.q) at=2u > /dev/null
let nerr = nerr + abs((q1_3 gt vm/2) - ev)
meas tran q1_4 find v(xb1_4.q) at=2u > /dev/null
let nerr = nerr + abs((q1_4 gt vm/2) - ov)
meas tran q1_5 find v(xb1_5.q) at=2u > /dev/null
let nerr = nerr + abs((q1_5 gt vm/2) - ev)
meas tran q1_6 find v(xb1_6.q) at=2u > /dev/null
let nerr = nerr + abs((q1_6 gt vm/2) - ov)
meas tran q1_7 find v(xb1_7.q) at=2u > /dev/null
let nerr = nerr + abs((q1_7 gt vm/2) - ev)
meas tran q2_0 find v(xb2_0.q) at=2u > /dev/null
let nerr = nerr + abs((q2_0 gt vm/2) - ev)
meas tran q2_1 find v(xb2_1.q) at=2u > /dev/null
let nerr = nerr + abs((q2_1 gt vm/2) - ov)
meas tran q2_2 find v(xb2_2.q) at=2u > /dev/null
let nerr = nerr + abs((q2_2 gt vm/2) - ev)
meas tran q2_3 find v(xb2_3.q) at=2u > /dev/null
let nerr = nerr + abs((q2_3 gt vm/2) - ov)
meas tran q2_4 find v(xb2_4.q) at=2u > /dev/null
let nerr = nerr + abs((q2_4 gt vm/2) - ev)
meas tran q2_5 find v(xb2_5.q) at=2u > /dev/null
let nerr = nerr + abs((q2_5 gt vm/2) - ov)
meas tran q2_6 find v(xb2_6.q) at=2u > /dev/null
let nerr = nerr + abs((q2_6 gt vm/2) - ev)
meas tran q2_7 find v(xb2_7.q) at=2u > /dev/null
let nerr = nerr + abs((q2_7 gt vm/2) - ov)
meas tran q3_0 find v(xb3_0.q) at=2u > /dev/null
let nerr = nerr + abs((q3_0 gt vm/2) - ov)
meas tran q3_1 find v(xb3_1.q) at=2u > /dev/null
let nerr = nerr + abs((q3_1 gt vm/2) - ev)
meas tran q3_2 find v(xb3_2.q) at=2u > /dev/null
let nerr = nerr + abs((q3_2 gt vm/2) - ov)
meas tran q3_3 find v(xb3_3.q) at=2u > /dev/null
let nerr = nerr + abs((q3_3 gt vm/2) - ev)
meas tran q3_4 find v(xb3_4.q) at=2u > /dev/null
let nerr = nerr + abs((q3_4 gt vm/2) - ov)
meas tran q3_5 find v(xb3_5.q) at=2u > /dev/null
let nerr = nerr + abs((q3_5 gt vm/2) - ev)
meas tran q3_6 find v(xb3_6.q) at=2u > /dev/null
let nerr = nerr + abs((q3_6 gt vm/2) - ov)
meas tran q3_7 find v(xb3_7.q) at=2u > /dev/null
let nerr = nerr + abs((q3_7 gt vm/2) - ev)
meas tran q4_0 find v(xb4_0.q) at=2u > /dev/null
let nerr = nerr + abs((q4_0 gt vm/2) - ev)
meas tran q4_1 find v(xb4_1.q) at=2u > /dev/null
let nerr = nerr + abs((q4_1 gt vm/2) - ov)
meas tran q4_2 find v(xb4_2.q) at=2u > /dev/null
let nerr = nerr + abs((q4_2 gt vm/2) - ev)
meas tran q4_3 find v(xb4_3.q) at=2u > /dev/null
let nerr = nerr + abs((q4_3 gt vm/2) - ov)
meas tran q4_4 find v(xb4_4.q) at=2u > /dev/null
let nerr = nerr + abs((q4_4 gt vm/2) - ev)
meas tran q4_5 find v(xb4_5.q) at=2u > /dev/null
let nerr = nerr + abs((q4_5 gt vm/2) - ov)
meas tran q4_6 find v(xb4_6.q) at=2u > /dev/null
let nerr = nerr + abs((q4_6 gt vm/2) - ev)
meas tran q4_7 find v(xb4_7.q) at=2u > /dev/null
let nerr = nerr + abs((q4_7 gt vm/2) - ov)
meas tran q5_0 find v(xb5_0.q) at=2u > /dev/null
let nerr = nerr + abs((q5_0 gt vm/2) - ov)
meas tran q5_1 find v(xb5_1.q) at=2u > /dev/null
let nerr = nerr + abs((q5_1 gt vm/2) - ev)
meas tran q5_2 find v(xb5_2.q) at=2u > /dev/null
let nerr = nerr + abs((q5_2 gt vm/2) - ov)
meas tran q5_3 find v(xb5_3.q) at=2u > /dev/null
let nerr = nerr + abs((q5_3 gt vm/2) - ev)
meas tran q5_4 find v(xb5_4.q) at=2u > /dev/null
let nerr = nerr + abs((q5_4 gt vm/2) - ov)
meas tran q5_5 find v(xb5_5.q) at=2u > /dev/null
let nerr = nerr + abs((q5_5 gt vm/2) - ev)
meas tran q5_6 find v(xb5_6.q) at=2u > /dev/null
let nerr = nerr + abs((q5_6 gt vm/2) - ov)
meas tran q5_7 find v(xb5_7.q) at=2u > /dev/null
let nerr = nerr + abs((q5_7 gt vm/2) - ev)
meas tran q6_0 find v(xb6_0.q) at=2u > /dev/null
let nerr = nerr + abs((q6_0 gt vm/2) - ev)
meas tran q6_1 find v(xb6_1.q) at=2u > /dev/null
let nerr = nerr + abs((q6_1 gt vm/2) - ov)
meas tran q6_2 find v(xb6_2.q) at=2u > /dev/null
let nerr = nerr + abs((q6_2 gt vm/2) - ev)
meas tran q6_3 find v(xb6_3.q) at=2u > /dev/null
let nerr = nerr + abs((q6_3 gt vm/2) - ov)
meas tran q6_4 find v(xb6_4.q) at=2u > /dev/null
let nerr = nerr + abs((q6_4 gt vm/2) - ev)
meas tran q6_5 find v(xb6_5.q) at=2u > /dev/null
let nerr = nerr + abs((q6_5 gt vm/2) - ov)
meas tran q6_6 find v(xb6_6.q) at=2u > /dev/null
let nerr = nerr + abs((q6_6 gt vm/2) - ev)
meas tran q6_7 find v(xb6_7.q) at=2u > /dev/null
let nerr = nerr + abs((q6_7 gt vm/2) - ov)
meas tran q7_0 find v(xb7_0.q) at=2u > /dev/null
let nerr = nerr + abs((q7_0 gt vm/2) - ov)
meas tran q7_1 find v(xb7_1.q) at=2u > /dev/null
let nerr = nerr + abs((q7_1 gt vm/2) - ev)
meas tran q7_2 find v(xb7_2.q) at=2u > /dev/null
let nerr = nerr + abs((q7_2 gt vm/2) - ov)
meas tran q7_3 find v(xb7_3.q) at=2u > /dev/null
let nerr = nerr + abs((q7_3 gt vm/2) - ev)
meas tran q7_4 find v(xb7_4.q) at=2u > /dev/null
let nerr = nerr + abs((q7_4 gt vm/2) - ov)
meas tran q7_5 find v(xb7_5.q) at=2u > /dev/null
let nerr = nerr + abs((q7_5 gt vm/2) - ev)
meas tran q7_6 find v(xb7_6.q) at=2u > /dev/null
let nerr = nerr + abs((q7_6 gt vm/2) - ov)
meas tran q7_7 find v(xb7_7.q) at=2u > /dev/null
let nerr = nerr + abs((q7_7 gt vm/2) - ev)
let i_all0_na_per_bit = -(icell + ipwd)*1e9/64
let state_errors_all0 = nerr
print i_all0_na_per_bit state_errors_all0
* pattern: all 1
alterparam ce=1
alterparam co=1
reset
run
let ev = 1
let ov = 1
* VDDM current over the second half, its two quarters (settling), the levels at the end
meas tran icell avg i(vvddm) from=1u to=2u > /dev/null
meas tran ipwd avg i(vvddp) from=1u to=2u > /dev/null
meas tran ia avg i(vvddm) from=1u to=1.5u > /dev/null
meas tran ib avg i(vvddm) from=1.5u to=2u > /dev/null
meas tran vm find v(vddm) at=2u > /dev/null
* levels of one cell holding 1 (word 0 bit 0) and one holding 0 (word 0 bit 1)
meas tran a1 find v(xb0_0.a) at=2u > /dev/null
meas tran b1 find v(xb0_0.b) at=2u > /dev/null
meas tran a0 find v(xb0_1.a) at=2u > /dev/null
meas tran b0 find v(xb0_1.b) at=2u > /dev/null
* Q of every cell at the end, against VDDM/2
let nerr = 0
meas tran q0_0 find v(xb0_0.q) at=2u > /dev/null
let nerr = nerr + abs((q0_0 gt vm/2) - ev)
meas tran q0_1 find v(xb0_1.q) at=2u > /dev/null
let nerr = nerr + abs((q0_1 gt vm/2) - ov)
meas tran q0_2 find v(xb0_2.q) at=2u > /dev/null
let nerr = nerr + abs((q0_2 gt vm/2) - ev)
meas tran q0_3 find v(xb0_3.q) at=2u > /dev/null
let nerr = nerr + abs((q0_3 gt vm/2) - ov)
meas tran q0_4 find v(xb0_4.q) at=2u > /dev/null
let nerr = nerr + abs((q0_4 gt vm/2) - ev)
meas tran q0_5 find v(xb0_5.q) at=2u > /dev/null
let nerr = nerr + abs((q0_5 gt vm/2) - ov)
meas tran q0_6 find v(xb0_6.q) at=2u > /dev/null
let nerr = nerr + abs((q0_6 gt vm/2) - ev)
meas tran q0_7 find v(xb0_7.q) at=2u > /dev/null
let nerr = nerr + abs((q0_7 gt vm/2) - ov)
meas tran q1_0 find v(xb1_0.q) at=2u > /dev/null
let nerr = nerr + abs((q1_0 gt vm/2) - ov)
meas tran q1_1 find v(xb1_1.q) at=2u > /dev/null
let nerr = nerr + abs((q1_1 gt vm/2) - ev)
meas tran q1_2 find v(xb1_2.q) at=2u > /dev/null
let nerr = nerr + abs((q1_2 gt vm/2) - ov)
meas tran q1_3 find v(xb1_3.q) at=2u > /dev/null
let nerr = nerr + abs((q1_3 gt vm/2) - ev)
meas tran q1_4 find v(xb1_4.q) at=2u > /dev/null
let nerr = nerr + abs((q1_4 gt vm/2) - ov)
meas tran q1_5 find v(xb1_5.q) at=2u > /dev/null
let nerr = nerr + abs((q1_5 gt vm/2) - ev)
meas tran q1_6 find v(xb1_6.q) at=2u > /dev/null
let nerr = nerr + abs((q1_6 gt vm/2) - ov)
meas tran q1_7 find v(xb1_7.q) at=2u > /dev/null
let nerr = nerr + abs((q1_7 gt vm/2) - ev)
meas tran q2_0 find v(xb2_0.q) at=2u > /dev/null
let nerr = nerr + abs((q2_0 gt vm/2) - ev)
meas tran q2_1 find v(xb2_1.q) at=2u > /dev/null
let nerr = nerr + abs((q2_1 gt vm/2) - ov)
meas tran q2_2 find v(xb2_2.q) at=2u > /dev/null
let nerr = nerr + abs((q2_2 gt vm/2) - ev)
meas tran q2_3 find v(xb2_3.q) at=2u > /dev/null
let nerr = nerr + abs((q2_3 gt vm/2) - ov)
meas tran q2_4 find v(xb2_4.q) at=2u > /dev/null
let nerr = nerr + abs((q2_4 gt vm/2) - ev)
meas tran q2_5 find v(xb2_5.q) at=2u > /dev/null
let nerr = nerr + abs((q2_5 gt vm/2) - ov)
meas tran q2_6 find v(xb2_6.q) at=2u > /dev/null
let nerr = nerr + abs((q2_6 gt vm/2) - ev)
meas tran q2_7 find v(xb2_7.q) at=2u > /dev/null
let nerr = nerr + abs((q2_7 gt vm/2) - ov)
meas tran q3_0 find v(xb3_0.q) at=2u > /dev/null
let nerr = nerr + abs((q3_0 gt vm/2) - ov)
meas tran q3_1 find v(xb3_1.q) at=2u > /dev/null
let nerr = nerr + abs((q3_1 gt vm/2) - ev)
meas tran q3_2 find v(xb3_2.q) at=2u > /dev/null
let nerr = nerr + abs((q3_2 gt vm/2) - ov)
meas tran q3_3 find v(xb3_3.q) at=2u > /dev/null
let nerr = nerr + abs((q3_3 gt vm/2) - ev)
meas tran q3_4 find v(xb3_4.q) at=2u > /dev/null
let nerr = nerr + abs((q3_4 gt vm/2) - ov)
meas tran q3_5 find v(xb3_5.q) at=2u > /dev/null
let nerr = nerr + abs((q3_5 gt vm/2) - ev)
meas tran q3_6 find v(xb3_6.q) at=2u > /dev/null
let nerr = nerr + abs((q3_6 gt vm/2) - ov)
meas tran q3_7 find v(xb3_7.q) at=2u > /dev/null
let nerr = nerr + abs((q3_7 gt vm/2) - ev)
meas tran q4_0 find v(xb4_0.q) at=2u > /dev/null
let nerr = nerr + abs((q4_0 gt vm/2) - ev)
meas tran q4_1 find v(xb4_1.q) at=2u > /dev/null
let nerr = nerr + abs((q4_1 gt vm/2) - ov)
meas tran q4_2 find v(xb4_2.q) at=2u > /dev/null
let nerr = nerr + abs((q4_2 gt vm/2) - ev)
meas tran q4_3 find v(xb4_3.q) at=2u > /dev/null
let nerr = nerr + abs((q4_3 gt vm/2) - ov)
meas tran q4_4 find v(xb4_4.q) at=2u > /dev/null
let nerr = nerr + abs((q4_4 gt vm/2) - ev)
meas tran q4_5 find v(xb4_5.q) at=2u > /dev/null
let nerr = nerr + abs((q4_5 gt vm/2) - ov)
meas tran q4_6 find v(xb4_6.q) at=2u > /dev/null
let nerr = nerr + abs((q4_6 gt vm/2) - ev)
meas tran q4_7 find v(xb4_7.q) at=2u > /dev/null
let nerr = nerr + abs((q4_7 gt vm/2) - ov)
meas tran q5_0 find v(xb5_0.q) at=2u > /dev/null
let nerr = nerr + abs((q5_0 gt vm/2) - ov)
meas tran q5_1 find v(xb5_1.q) at=2u > /dev/null
let nerr = nerr + abs((q5_1 gt vm/2) - ev)
meas tran q5_2 find v(xb5_2.q) at=2u > /dev/null
let nerr = nerr + abs((q5_2 gt vm/2) - ov)
meas tran q5_3 find v(xb5_3.q) at=2u > /dev/null
let nerr = nerr + abs((q5_3 gt vm/2) - ev)
meas tran q5_4 find v(xb5_4.q) at=2u > /dev/null
let nerr = nerr + abs((q5_4 gt vm/2) - ov)
meas tran q5_5 find v(xb5_5.q) at=2u > /dev/null
let nerr = nerr + abs((q5_5 gt vm/2) - ev)
meas tran q5_6 find v(xb5_6.q) at=2u > /dev/null
let nerr = nerr + abs((q5_6 gt vm/2) - ov)
meas tran q5_7 find v(xb5_7.q) at=2u > /dev/null
let nerr = nerr + abs((q5_7 gt vm/2) - ev)
meas tran q6_0 find v(xb6_0.q) at=2u > /dev/null
let nerr = nerr + abs((q6_0 gt vm/2) - ev)
meas tran q6_1 find v(xb6_1.q) at=2u > /dev/null
let nerr = nerr + abs((q6_1 gt vm/2) - ov)
meas tran q6_2 find v(xb6_2.q) at=2u > /dev/null
let nerr = nerr + abs((q6_2 gt vm/2) - ev)
meas tran q6_3 find v(xb6_3.q) at=2u > /dev/null
let nerr = nerr + abs((q6_3 gt vm/2) - ov)
meas tran q6_4 find v(xb6_4.q) at=2u > /dev/null
let nerr = nerr + abs((q6_4 gt vm/2) - ev)
meas tran q6_5 find v(xb6_5.q) at=2u > /dev/null
let nerr = nerr + abs((q6_5 gt vm/2) - ov)
meas tran q6_6 find v(xb6_6.q) at=2u > /dev/null
let nerr = nerr + abs((q6_6 gt vm/2) - ev)
meas tran q6_7 find v(xb6_7.q) at=2u > /dev/null
let nerr = nerr + abs((q6_7 gt vm/2) - ov)
meas tran q7_0 find v(xb7_0.q) at=2u > /dev/null
let nerr = nerr + abs((q7_0 gt vm/2) - ov)
meas tran q7_1 find v(xb7_1.q) at=2u > /dev/null
let nerr = nerr + abs((q7_1 gt vm/2) - ev)
meas tran q7_2 find v(xb7_2.q) at=2u > /dev/null
let nerr = nerr + abs((q7_2 gt vm/2) - ov)
meas tran q7_3 find v(xb7_3.q) at=2u > /dev/null
let nerr = nerr + abs((q7_3 gt vm/2) - ev)
meas tran q7_4 find v(xb7_4.q) at=2u > /dev/null
let nerr = nerr + abs((q7_4 gt vm/2) - ov)
meas tran q7_5 find v(xb7_5.q) at=2u > /dev/null
let nerr = nerr + abs((q7_5 gt vm/2) - ev)
meas tran q7_6 find v(xb7_6.q) at=2u > /dev/null
let nerr = nerr + abs((q7_6 gt vm/2) - ov)
meas tran q7_7 find v(xb7_7.q) at=2u > /dev/null
let nerr = nerr + abs((q7_7 gt vm/2) - ev)
let i_all1_na_per_bit = -(icell + ipwd)*1e9/64
let state_errors_all1 = nerr
print i_all1_na_per_bit state_errors_all1
* quit here: in batch mode ngspice would otherwise run the .tran card a second time
quit
.endc
.end
