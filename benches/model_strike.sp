* Revlo model strike runs: the eight strike cases on single cells, simulated by benches/model_run.tcl

vvddm vddm 0 {vdd}
vvddl vddl 0 {vddl}

* CLK low through the hold: RBL precharged, WBL at 0 V
vs_clk s_clk 0 0
vs_one s_one 0 {vddl}
xbclk s_clk 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
xbone s_one 0 0 vddl vddl one sky130_fd_sc_hd__buf_2

* each struck cell on its own bit lines with its own prewd, loaded like a column
.subckt strcol CLK D VDDM VSS
xpw CLK VSS D RBL WBL VDDM VSS revlo_prewd
xc VSS VSS WBL RBL VDDM VSS revlo_bitcell
crbl RBL VSS 15f
cwbl WBL VSS 10f
.ends
xqb1s1 clk one vddm 0 strcol
xqb1s0 clk one vddm 0 strcol
xqb2s1 clk one vddm 0 strcol
xqb2s0 clk one vddm 0 strcol
xas1 clk one vddm 0 strcol
xas0 clk one vddm 0 strcol
xbs1 clk one vddm 0 strcol
xbs0 clk one vddm 0 strcol

* stored state, held through the operating point and released at t = 0; A and B free
.ic v(xqb1s1.xc.q)={vdd} v(xqb1s1.xc.qb1)=0 v(xqb1s1.xc.qb2)=0
.ic v(xqb2s1.xc.q)={vdd} v(xqb2s1.xc.qb1)=0 v(xqb2s1.xc.qb2)=0
.ic v(xas1.xc.q)={vdd} v(xas1.xc.qb1)=0 v(xas1.xc.qb2)=0
.ic v(xbs1.xc.q)={vdd} v(xbs1.xc.qb1)=0 v(xbs1.xc.qb2)=0
.ic v(xqb1s0.xc.q)=0 v(xqb1s0.xc.qb1)={vdd} v(xqb1s0.xc.qb2)={vdd}
.ic v(xqb2s0.xc.q)=0 v(xqb2s0.xc.qb1)={vdd} v(xqb2s0.xc.qb2)={vdd}
.ic v(xas0.xc.q)=0 v(xas0.xc.qb1)={vdd} v(xas0.xc.qb2)={vdd}
.ic v(xbs0.xc.q)=0 v(xbs0.xc.qb1)={vdd} v(xbs0.xc.qb2)={vdd}

* 500 fC, 50 ps rise, 164 ps fall, at 2 ns: out of a node at its n+ drain where it holds 1
* (and B always), into it at its p+ drain where it holds 0
.param i0s={500f/114p}
iqb1s1 n1 xqb1s1.xc.qb1 EXP(0 {i0s} 2n 50p 2n 164p)
iqb1s0 xqb1s0.xc.qb1 n2 EXP(0 {i0s} 2n 50p 2n 164p)
iqb2s1 n3 xqb2s1.xc.qb2 EXP(0 {i0s} 2n 50p 2n 164p)
iqb2s0 xqb2s0.xc.qb2 n4 EXP(0 {i0s} 2n 50p 2n 164p)
ias1 xas1.xc.a n5 EXP(0 {i0s} 2n 50p 2n 164p)
ias0 n6 xas0.xc.a EXP(0 {i0s} 2n 50p 2n 164p)
ibs1 xbs1.xc.b n7 EXP(0 {i0s} 2n 50p 2n 164p)
ibs0 xbs0.xc.b n8 EXP(0 {i0s} 2n 50p 2n 164p)
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 0
vn5 n5 0 0
vn6 n6 0 0
vn7 n7 0 0
vn8 n8 0 0

* Breakpoints every 50 ps through the strike and growing to 1 ns by 40 ns keep the step short
* while the cells switch; afterwards the step grows towards TMAX through the hold.
vbrk brk 0 pwl(0 0 1.9n 1 1.95n 0 2n 1 2.05n 0 2.1n 1 2.15n 0 2.2n 1 2.25n 0 2.3n 1 2.35n 0 
+ 2.4n 1 2.45n 0 2.5n 1 2.55n 0 2.6n 1 2.65n 0 2.7n 1 2.75n 0 2.8n 1 2.85n 0 2.9n 1 2.95n 0 
+ 3n 1 3.25n 0 3.5n 1 3.75n 0 4n 1 4.25n 0 4.5n 1 4.75n 0 5n 1 5.25n 0 5.5n 1 5.75n 0 6n 1 
+ 6.25n 0 6.5n 1 6.75n 0 7n 1 7.25n 0 7.5n 1 7.75n 0 8n 1 8.25n 0 8.5n 1 8.75n 0 9n 1 9.25n 0 
+ 9.5n 1 9.75n 0 10n 1 11n 0 12n 1 13n 0 14n 1 15n 0 16n 1 17n 0 18n 1 19n 0 20n 1 21n 0 22n 1 
+ 23n 0 24n 1 25n 0 26n 1 27n 0 28n 1 29n 0 30n 1 31n 0 32n 1 33n 0 34n 1 35n 0 36n 1 37n 0 
+ 38n 1 39n 0 40n 1)
rbrk brk 0 1meg
