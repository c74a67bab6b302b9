Revlo leakage bench: VDDM current of the 64-cell array and its eight revlo_prewd in hold
* defaults for a hand run; the corner's .param lines come later and win
.param vdd=1.2 vddl=1.62
* stored pattern: value of the cells with i+j even (ce) and odd (co); the checkerboard here,
* all 0 and all 1 by alterparam in the control section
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
* data inputs: one kit buffer on VDDL from a source at 0 V drives all eight D pins
vd s_d 0 0
xbd s_d 0 0 vddl vddl d sky130_fd_sc_hd__buf_2

* One column of the array, as revlo_column without its sense amplifier, which is not part of
* the array. pe and po: the value stored in its even and odd words.
* Stored pattern: Q=1 has QB1=QB2=0, A=Q; Q=0 has QB1=QB2=VDDM, B=Q. The floating node
* (B in Q=1, A in Q=0) is set low and the operating point finds its level: B set at VDDM
* in a cell holding 1 throws the operating point onto the metastable point (Q near 0.65 V).
.subckt leak_column WL WBL RBL CLK WR D VDDM VDDP VSS pe=1 po=0
xb0 WL WL WBL RBL VDDM VSS revlo_bitcell
xb1 WL WL WBL RBL VDDM VSS revlo_bitcell
xb2 WL WL WBL RBL VDDM VSS revlo_bitcell
xb3 WL WL WBL RBL VDDM VSS revlo_bitcell
xb4 WL WL WBL RBL VDDM VSS revlo_bitcell
xb5 WL WL WBL RBL VDDM VSS revlo_bitcell
xb6 WL WL WBL RBL VDDM VSS revlo_bitcell
xb7 WL WL WBL RBL VDDM VSS revlo_bitcell
xpw CLK WR D RBL WBL VDDP VSS revlo_prewd
* wire estimates: 70 um each at 0.1 fF/um, 7 fF of kit MIM
xcrbl RBL VSS sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 MF=1
xcwbl WBL VSS sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 MF=1
.nodeset v(xb0.q)={vdd*pe} v(xb0.qb1)={vdd*(1-pe)} v(xb0.qb2)={vdd*(1-pe)} v(xb0.a)={vdd*pe} v(xb0.b)=0
.nodeset v(xb1.q)={vdd*po} v(xb1.qb1)={vdd*(1-po)} v(xb1.qb2)={vdd*(1-po)} v(xb1.a)={vdd*po} v(xb1.b)=0
.nodeset v(xb2.q)={vdd*pe} v(xb2.qb1)={vdd*(1-pe)} v(xb2.qb2)={vdd*(1-pe)} v(xb2.a)={vdd*pe} v(xb2.b)=0
.nodeset v(xb3.q)={vdd*po} v(xb3.qb1)={vdd*(1-po)} v(xb3.qb2)={vdd*(1-po)} v(xb3.a)={vdd*po} v(xb3.b)=0
.nodeset v(xb4.q)={vdd*pe} v(xb4.qb1)={vdd*(1-pe)} v(xb4.qb2)={vdd*(1-pe)} v(xb4.a)={vdd*pe} v(xb4.b)=0
.nodeset v(xb5.q)={vdd*po} v(xb5.qb1)={vdd*(1-po)} v(xb5.qb2)={vdd*(1-po)} v(xb5.a)={vdd*po} v(xb5.b)=0
.nodeset v(xb6.q)={vdd*pe} v(xb6.qb1)={vdd*(1-pe)} v(xb6.qb2)={vdd*(1-pe)} v(xb6.a)={vdd*pe} v(xb6.b)=0
.nodeset v(xb7.q)={vdd*po} v(xb7.qb1)={vdd*(1-po)} v(xb7.qb2)={vdd*(1-po)} v(xb7.a)={vdd*po} v(xb7.b)=0
.ends

* the array: column j holds bit j; in even columns the even words hold ce, in odd columns co
xcol0 wl wbl0 rbl0 clk wr d vddm vddp 0 leak_column pe={ce} po={co}
xcol1 wl wbl1 rbl1 clk wr d vddm vddp 0 leak_column pe={co} po={ce}
xcol2 wl wbl2 rbl2 clk wr d vddm vddp 0 leak_column pe={ce} po={co}
xcol3 wl wbl3 rbl3 clk wr d vddm vddp 0 leak_column pe={co} po={ce}
xcol4 wl wbl4 rbl4 clk wr d vddm vddp 0 leak_column pe={ce} po={co}
xcol5 wl wbl5 rbl5 clk wr d vddm vddp 0 leak_column pe={co} po={ce}
xcol6 wl wbl6 rbl6 clk wr d vddm vddp 0 leak_column pe={ce} po={co}
xcol7 wl wbl7 rbl7 clk wr d vddm vddp 0 leak_column pe={co} po={ce}

* 2 us of hold, steps of at most 20 ns: nothing switches
.tran 10n 2u 0 20n

.control
set wr_singlescale
set wr_vecnames
* pattern: checkerboard (ce=1 co=0, as in the netlist)
run
wrdata checker.txt i(vvddm) i(vvddp)
let ev = 1
let ov = 0
meas tran vm find v(vddm) at=2u > /dev/null
* levels of one cell holding 1 (word 0 bit 0) and one holding 0 (word 0 bit 1)
meas tran a1 find v(xcol0.xb0.a) at=2u > /dev/null
meas tran b1 find v(xcol0.xb0.b) at=2u > /dev/null
meas tran a0 find v(xcol1.xb0.a) at=2u > /dev/null
meas tran b0 find v(xcol1.xb0.b) at=2u > /dev/null
.endc
.include build/stim/leakage_check.spice
.control
let state_errors = nerr
let a_q1_v = a1
let b_q1_v = b1
let a_q0_v = a0
let b_q0_v = b0
print state_errors a_q1_v b_q1_v a_q0_v b_q0_v
* pattern: all 0
alterparam ce=0
alterparam co=0
reset
run
wrdata all0.txt i(vvddm) i(vvddp)
let ev = 0
let ov = 0
meas tran vm find v(vddm) at=2u > /dev/null
.endc
.include build/stim/leakage_check.spice
.control
let state_errors_all0 = nerr
print state_errors_all0
* pattern: all 1
alterparam ce=1
alterparam co=1
reset
run
wrdata all1.txt i(vvddm) i(vvddp)
let ev = 1
let ov = 1
meas tran vm find v(vddm) at=2u > /dev/null
.endc
.include build/stim/leakage_check.spice
.control
let state_errors_all1 = nerr
print state_errors_all1
* quit here: in batch mode ngspice would otherwise run the .tran card a second time
quit
.endc
.end
