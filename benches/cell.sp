Revlo single-cell bench: the eight strike cases from both starts, write times, hold leakage
.param vdd=1.2 vddl=1.8
.param t_hold=1m aeq=0
vvddm vddm 0 {vdd}
vvddl vddl 0 {vddl}
vz z 0 0

* pin drivers on VDDL, 100 ps edges
vs_clk s_clk 0 pwl(0 0 20n 0 20.1n {vddl} 30n {vddl} 30.1n 0)
vs_rwl s_rwl 0 pwl(0 0 20n 0 20.1n {vddl} 30n {vddl} 30.1n 0)
vs_one s_one 0 {vddl}
xbclk s_clk 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
xbrwl s_rwl 0 0 vddl vddl rwl sky130_fd_sc_hd__buf_4
xbone s_one 0 0 vddl vddl one sky130_fd_sc_hd__buf_2
crwl rwl 0 20f

* Twelve struck cells, each on its own bit lines with its own prewd, RBL and WBL loaded like
* a column (seven more cells and the wire). Names: node, s = hold start, t = write-1 traffic
* start; last digit the stored value.
.subckt strcol RWL CLK D WBLI VDDM VSS
xpw CLK VSS D RBL WBL VDDM VSS revlo_prewd
xc VSS RWL WBL RBL VDDM VSS revlo_bitcell
crbl RBL VSS 15f
cwbl WBL VSS 10f
.ends
xqb1s1 rwl clk one wi1 vddm 0 strcol
xqb1s0 rwl clk one wi2 vddm 0 strcol
xqb2s1 rwl clk one wi3 vddm 0 strcol
xqb2s0 rwl clk one wi4 vddm 0 strcol
xas1 rwl clk one wi5 vddm 0 strcol
xas0 rwl clk one wi6 vddm 0 strcol
xbs1 rwl clk one wi7 vddm 0 strcol
xbs0 rwl clk one wi8 vddm 0 strcol
xqb1t0 rwl clk one wi9 vddm 0 strcol
xqb2t0 rwl clk one wi10 vddm 0 strcol
xat0 rwl clk one wi11 vddm 0 strcol
xbt0 rwl clk one wi12 vddm 0 strcol

* stored state, held through the operating point and released at t = 0; A and B free
.ic v(xqb1s1.xc.q)={vdd} v(xqb1s1.xc.qb1)=0 v(xqb1s1.xc.qb2)=0
.ic v(xqb2s1.xc.q)={vdd} v(xqb2s1.xc.qb1)=0 v(xqb2s1.xc.qb2)=0
.ic v(xas1.xc.q)={vdd} v(xas1.xc.qb1)=0 v(xas1.xc.qb2)=0
.ic v(xbs1.xc.q)={vdd} v(xbs1.xc.qb1)=0 v(xbs1.xc.qb2)=0
.ic v(xqb1s0.xc.q)=0 v(xqb1s0.xc.qb1)={vdd} v(xqb1s0.xc.qb2)={vdd}
.ic v(xqb2s0.xc.q)=0 v(xqb2s0.xc.qb1)={vdd} v(xqb2s0.xc.qb2)={vdd}
.ic v(xas0.xc.q)=0 v(xas0.xc.qb1)={vdd} v(xas0.xc.qb2)={vdd}
.ic v(xbs0.xc.q)=0 v(xbs0.xc.qb1)={vdd} v(xbs0.xc.qb2)={vdd}

* Under continuous write-1 traffic to another word WBL is at VDDM half of the time, and A of a
* stored 0 settles where N6's leakage averaged over the two WBL levels balances the rest. The
* probe pair below measures that level (aeq) by a DC sweep before the transient; the traffic
* cells start from it. B in a stored 0 is tied to Q through N5 and does not move.
.ic v(xqb1t0.xc.q)=0 v(xqb1t0.xc.qb1)={vdd} v(xqb1t0.xc.qb2)={vdd} v(xqb1t0.xc.a)={aeq}
.ic v(xqb2t0.xc.q)=0 v(xqb2t0.xc.qb1)={vdd} v(xqb2t0.xc.qb2)={vdd} v(xqb2t0.xc.a)={aeq}
.ic v(xat0.xc.q)=0 v(xat0.xc.qb1)={vdd} v(xat0.xc.qb2)={vdd} v(xat0.xc.a)={aeq}
.ic v(xbt0.xc.q)=0 v(xbt0.xc.qb1)={vdd} v(xbt0.xc.qb2)={vdd} v(xbt0.xc.a)={aeq}

* A-level probe: two cells in a stored 0, WBL at 0 V and at VDDM, A forced by one swept source
xp0 z z wl0 rbp vddm 0 revlo_bitcell
xp1 z z wl1 rbp vddm 0 revlo_bitcell
vwl0 wl0 0 0
vwl1 wl1 0 {vdd}
vrbp rbp 0 {vdd}
vap ap 0 0
vam0 ap xp0.a 0
vam1 ap xp1.a 0

* strikes: 50 ps rise, 164 ps fall, at 2 ns, so the peak is the charge over 114 ps; out of a
* node at its n+ drain where it holds 1 (and B always), into it at its p+ drain where it holds 0.
* Each case has its own charge (500 fC unless set) for the critical-charge search.
.param q_qb1s1=500f q_qb1s0=500f q_qb2s1=500f q_qb2s0=500f
.param q_as1=500f q_as0=500f q_bs1=500f q_bs0=500f
.param q_qb1t0=500f q_qb2t0=500f q_at0=500f q_bt0=500f
iqb1s1 n1 xqb1s1.xc.qb1 EXP(0 {q_qb1s1/114p} 2n 50p 2n 164p)
iqb1s0 xqb1s0.xc.qb1 n2 EXP(0 {q_qb1s0/114p} 2n 50p 2n 164p)
iqb2s1 n3 xqb2s1.xc.qb2 EXP(0 {q_qb2s1/114p} 2n 50p 2n 164p)
iqb2s0 xqb2s0.xc.qb2 n4 EXP(0 {q_qb2s0/114p} 2n 50p 2n 164p)
ias1 xas1.xc.a n5 EXP(0 {q_as1/114p} 2n 50p 2n 164p)
ias0 n6 xas0.xc.a EXP(0 {q_as0/114p} 2n 50p 2n 164p)
ibs1 xbs1.xc.b n7 EXP(0 {q_bs1/114p} 2n 50p 2n 164p)
ibs0 xbs0.xc.b n8 EXP(0 {q_bs0/114p} 2n 50p 2n 164p)
iqb1t0 xqb1t0.xc.qb1 n9 EXP(0 {q_qb1t0/114p} 2n 50p 2n 164p)
iqb2t0 xqb2t0.xc.qb2 n10 EXP(0 {q_qb2t0/114p} 2n 50p 2n 164p)
iat0 n11 xat0.xc.a EXP(0 {q_at0/114p} 2n 50p 2n 164p)
ibt0 xbt0.xc.b n12 EXP(0 {q_bt0/114p} 2n 50p 2n 164p)
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 0
vn5 n5 0 0
vn6 n6 0 0
vn7 n7 0 0
vn8 n8 0 0
vn9 n9 0 0
vn10 n10 0 0
vn11 n11 0 0
vn12 n12 0 0

* Write cell from a stored 1: write 0 in the cycle at 10 ns, 1 at 30 ns, 0 at 50 ns
vs_wclk s_wclk 0 pwl(0 0 10n 0 10.1n {vddl} 20n {vddl} 20.1n 0 30n 0 30.1n {vddl} 40n {vddl} 40.1n 0
+ 50n 0 50.1n {vddl} 60n {vddl} 60.1n 0)
vs_wd s_wd 0 pwl(0 0 21n 0 21.1n {vddl} 41n {vddl} 41.1n 0)
xbwclk s_wclk 0 0 vddl vddl wclk sky130_fd_sc_hd__buf_2
xbwwl s_wclk 0 0 vddl vddl wwl sky130_fd_sc_hd__buf_4
xbwd s_wd 0 0 vddl vddl wd sky130_fd_sc_hd__buf_2
cwwl wwl 0 20f
xwpw wclk one wd wrbl wwbl vwm 0 revlo_prewd
xw wwl z wwbl wrbl vwm 0 revlo_bitcell
vwm vwm 0 {vdd}
cwrbl wrbl 0 15f
cwwbl wwbl 0 10f
.ic v(xw.q)={vdd} v(xw.qb1)=0 v(xw.qb2)=0

* Hold leakage: one cell in each state on its own VDDM, bit lines at their idle levels
vl1 vl1 0 {vdd}
vl0 vl0 0 {vdd}
vlrbl lrbl 0 {vdd}
vlwbl lwbl 0 0
xl1 z z lwbl lrbl vl1 0 revlo_bitcell
xl0 z z lwbl lrbl vl0 0 revlo_bitcell
.ic v(xl1.q)={vdd} v(xl1.qb1)=0 v(xl1.qb2)=0 v(xl0.q)=0 v(xl0.qb1)={vdd} v(xl0.qb2)={vdd}

* A breakpoint every 0.1 ns for the first 70 ns keeps the step short while things switch;
* afterwards the step grows towards TMAX through the hold.
vbrk brk 0 pwl(0 0 0.1n 1 0.2n 0 0.3n 1 0.4n 0 0.5n 1 0.6n 0 0.7n 1 0.8n 0 0.9n 1 1n 0
+ 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1 1.8n 0 1.9n 1 2n 0 2.1n 1 2.2n 0 2.3n 1 2.4n 0
+ 2.5n 1 2.6n 0 2.7n 1 2.8n 0 2.9n 1 3n 0 3.2n 1 3.4n 0 3.6n 1 3.8n 0 4n 1 4.5n 0 5n 1 6n 0 7n 1
+ 8n 0 9n 1 10n 0 10.2n 1 10.4n 0 10.6n 1 10.8n 0 11n 1 11.5n 0 12n 1 13n 0 14n 1 15n 0 16n 1 17n 0
+ 18n 1 19n 0 20n 1 20.2n 0 20.4n 1 20.6n 0 20.8n 1 21n 0 21.2n 1 21.4n 0 21.6n 1 22n 0 23n 1 24n 0
+ 26n 1 28n 0 30n 1 30.2n 0 30.4n 1 30.6n 0 30.8n 1 31n 0 31.5n 1 32n 0 33n 1 34n 0 35n 1 36n 0
+ 37n 1 38n 0 40n 1 42n 0 44n 1 46n 0 48n 1 50n 0 50.2n 1 50.4n 0 50.6n 1 50.8n 0 51n 1 51.5n 0 52n 1
+ 53n 0 54n 1 55n 0 56n 1 57n 0 58n 1 60n 0 62n 1 65n 0 70n 1)
rbrk brk 0 1meg

.tran 10p {t_hold} 0 {t_hold/100}
.control
set num_threads=1

* A level under write-1 traffic, then the transient from the starts
dc vap 0 0.4 0.002
let itot = i(vam0) + i(vam1)
meas dc a_traffic_v when itot=0
alterparam aeq = $&a_traffic_v
reset
run
let e = length(time) - 1
let vd = v(vddm)[0]
let vl = v(vddl)[0]
let vref = vd - 0.15
let vh = vd/2
print vref vh

* per case: A and B at the start, Q's extremes, the struck node's peak, the read (RBL against
* VREF 1.3 ns after the read wordline) and Q at the end of the hold
foreach c qb1s1 qb1s0 qb2s1 qb2s0 as1 as0 bs1 bs0 qb1t0 qb2t0 at0 bt0
  meas tran a0_{$c} find v(x{$c}.xc.a) at=1.9n
  meas tran b0_{$c} find v(x{$c}.xc.b) at=1.9n
  meas tran qmin_{$c} min v(x{$c}.xc.q) from=2n to=19n
  meas tran qmax_{$c} max v(x{$c}.xc.q) from=2n to=19n
  meas tran rbl_{$c} find v(x{$c}.rbl) at=21.5n
  let qend_{$c} = v(x{$c}.xc.q)[e]
  print qend_{$c}
end
meas tran pk_qb1s1 max v(xqb1s1.xc.qb1) from=2n to=5n
meas tran pk_qb1s0 min v(xqb1s0.xc.qb1) from=2n to=5n
meas tran pk_qb2s1 max v(xqb2s1.xc.qb2) from=2n to=5n
meas tran pk_qb2s0 min v(xqb2s0.xc.qb2) from=2n to=5n
meas tran pk_as1 min v(xas1.xc.a) from=2n to=5n
meas tran pk_as0 max v(xas0.xc.a) from=2n to=5n
meas tran pk_bs1 min v(xbs1.xc.b) from=2n to=5n
meas tran pk_bs0 min v(xbs0.xc.b) from=2n to=5n
meas tran qinj_fc integ i(vn1) from=1.5n to=6n
let qinj_fc = qinj_fc*1e15
print qinj_fc

* a case errs when the read one cycle after onset is wrong or the state has changed
let err_qb1 = 3 - ((rbl_qb1s1 gt vref) and (qend_qb1s1 gt vh)) - ((rbl_qb1s0 lt vref) and (qend_qb1s0 lt vh)) - ((rbl_qb1t0 lt vref) and (qend_qb1t0 lt vh))
let err_qb2 = 3 - ((rbl_qb2s1 gt vref) and (qend_qb2s1 gt vh)) - ((rbl_qb2s0 lt vref) and (qend_qb2s0 lt vh)) - ((rbl_qb2t0 lt vref) and (qend_qb2t0 lt vh))
let err_a = 3 - ((rbl_as1 gt vref) and (qend_as1 gt vh)) - ((rbl_as0 lt vref) and (qend_as0 lt vh)) - ((rbl_at0 lt vref) and (qend_at0 lt vh))
let err_b = 3 - ((rbl_bs1 gt vref) and (qend_bs1 gt vh)) - ((rbl_bs0 lt vref) and (qend_bs0 lt vh)) - ((rbl_bt0 lt vref) and (qend_bt0 lt vh))
print err_qb1 err_qb2 err_a err_b

* write times: wordline 50% to the last of Q, QB1, QB2 within 10% of its rail
let lo = 0.1*vd
let hi = 0.9*vd
let wh = vl/2
meas tran tw0 when v(wwl)=$&wh rise=1 from=9n
meas tran tw0q when v(xw.q)=$&lo fall=1 from=10n
meas tran tw0a when v(xw.qb1)=$&hi rise=1 from=10n
meas tran tw0b when v(xw.qb2)=$&hi rise=1 from=10n
meas tran tw1 when v(wwl)=$&wh rise=2 from=9n
meas tran tw1q when v(xw.q)=$&hi rise=1 from=30n
meas tran tw1a when v(xw.qb1)=$&lo fall=1 from=30n
meas tran tw1b when v(xw.qb2)=$&lo fall=1 from=30n
let m0 = tw0q
let m0 = (tw0a gt m0)*tw0a + (tw0a le m0)*m0
let m0 = (tw0b gt m0)*tw0b + (tw0b le m0)*m0
let m1 = tw1q
let m1 = (tw1a gt m1)*tw1a + (tw1a le m1)*m1
let m1 = (tw1b gt m1)*tw1b + (tw1b le m1)*m1
let write0_ns = (m0 - tw0)*1e9
let write1_ns = (m1 - tw1)*1e9
print write0_ns write1_ns

* VDDM charge of the written column (cell and prewd) over each write cycle
meas tran qw0 integ i(vwm) from=10n to=30n
meas tran qw1 integ i(vwm) from=30n to=50n
let q_write0_pc = -qw0*1e12
let q_write1_pc = -qw1*1e12
print q_write0_pc q_write1_pc

* leakage per bit: the mean of the two states, from VDDM and from RBL
let tend = time[e]
meas tran il1 avg i(vl1) from=60n to=$&tend
meas tran il0 avg i(vl0) from=60n to=$&tend
meas tran ilr avg i(vlrbl) from=60n to=$&tend
let cell_leak_na = -(il1 + il0 + ilr)/2*1e9
print cell_leak_na
quit
.endc
.end
