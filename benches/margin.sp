Revlo margin bench: read margin at sense enable, sense amplifier offset, write time
* One bit column built inline from the schematic leaves (eight revlo_bitcell on one
* WBL/RBL, revlo_prewd, revlo_sa, with the wire loads of spice/revlo_column.spice), not
* from revlo_column, so that the margin rows stay on the schematic, as they are specified,
* once the column is drawn and simulated extracted;
* the decoder and timer of the macro, and one revlo_ls on a kit buffer and 20 fF.
* Word i is the cell on RWLi/WWLi. Start: hold, word 0 = 1, words 1..7 = 0.
* Main transient, cycle k starts at 20k ns, inputs change at +1 ns, CLK rises at
* +10 ns and falls at +20 ns:
*   k = 0      read word 0 (1, the others 0): rbl1_ref = V(RBL)-V(REF) at SAE 50%
*   k = 1..7   write 1 to words 1..7
*   k = 8      write 0 to word 0: its CLK 50% edge is w0_edge
*   k = 9      read word 0 (0, the others 1): ref_rbl0 = V(REF)-V(RBL) at SAE 50%
*   k = 10     write 1 to word 0: w1_edge, 40 ns after w0_edge; CLK then stays low
*              and the run ends at 232 ns, past w1_edge + 20 ns
* Offset: cycle 0 again (word 0 holds 1, RBL precharged by prewd and floating near
* VDDM on its real load) with VREF raised by voff; bisection on voff over 0..300 mV,
* i.e. V(RBL)-V(REF) from about +150 mV to -150 mV, 11 short runs in one sample
* (alterparam + reset keep its mismatch). vos is V(RBL)-V(REF) at the SAE edge at
* the flip: the mean of the last step read as 1 and the last read as 0.
* Writes margin.kv (rbl1_ref ref_rbl0 vos in V, w0_edge w1_edge in ns) and write.txt
* (v(q) v(qb1) v(qb2) of word 0) for benches/margin.tcl.
* defaults for a hand run; the corner's .param lines come later and win
.param vdd=1.2 vddl=1.8
* VREF offset of the offset search, 0 in the main run
.param voff=0
vvddm vddm 0 {vdd}
vvddl vddl 0 {vddl}
* VREF: VDDM - 0.15 V (+ voff) through 1 kOhm
vvref vref_s 0 {vdd-0.15+voff}
rvref vref_s vref 1k
* pins from sources with 100 ps edges, each through a kit buffer on VDDL
vs_clk s_clk 0 pwl(0 0 10n 0 10.1n {vddl} 20n {vddl} 20.1n 0 30n 0 30.1n {vddl} 40n {vddl} 40.1n 0
+ 50n 0 50.1n {vddl} 60n {vddl} 60.1n 0 70n 0 70.1n {vddl} 80n {vddl} 80.1n 0 90n 0 90.1n {vddl}
+ 100n {vddl} 100.1n 0 110n 0 110.1n {vddl} 120n {vddl} 120.1n 0 130n 0 130.1n {vddl} 140n {vddl}
+ 140.1n 0 150n 0 150.1n {vddl} 160n {vddl} 160.1n 0 170n 0 170.1n {vddl} 180n {vddl} 180.1n 0
+ 190n 0 190.1n {vddl} 200n {vddl} 200.1n 0 210n 0 210.1n {vddl} 220n {vddl} 220.1n 0)
* address per cycle: 0 1 2 3 4 5 6 7 0 0 0
vs_a2 s_a2 0 pwl(0 0 81n 0 81.1n {vddl} 161n {vddl} 161.1n 0)
vs_a1 s_a1 0 pwl(0 0 41n 0 41.1n {vddl} 81n {vddl} 81.1n 0 121n 0 121.1n {vddl} 161n {vddl} 161.1n 0)
vs_a0 s_a0 0 pwl(0 0 21n 0 21.1n {vddl} 41n {vddl} 41.1n 0 61n 0 61.1n {vddl} 81n {vddl} 81.1n 0
+ 101n 0 101.1n {vddl} 121n {vddl} 121.1n 0 141n 0 141.1n {vddl} 161n {vddl} 161.1n 0)
* RD in cycles 0 and 9, WR in 1..8 and 10, D = 1 in 1..7 and 10
vs_rd s_rd 0 pwl(0 {vddl} 21n {vddl} 21.1n 0 181n 0 181.1n {vddl} 201n {vddl} 201.1n 0)
vs_wr s_wr 0 pwl(0 0 21n 0 21.1n {vddl} 181n {vddl} 181.1n 0 201n 0 201.1n {vddl} 221n {vddl} 221.1n 0)
vs_d s_d 0 pwl(0 0 21n 0 21.1n {vddl} 161n {vddl} 161.1n 0 201n 0 201.1n {vddl})
xbclk s_clk 0 0 vddl vddl clk sky130_fd_sc_hd__buf_4
xba2 s_a2 0 0 vddl vddl a2 sky130_fd_sc_hd__buf_2
xba1 s_a1 0 0 vddl vddl a1 sky130_fd_sc_hd__buf_2
xba0 s_a0 0 0 vddl vddl a0 sky130_fd_sc_hd__buf_2
xbrd s_rd 0 0 vddl vddl rd sky130_fd_sc_hd__buf_2
xbwr s_wr 0 0 vddl vddl wr sky130_fd_sc_hd__buf_2
xbd s_d 0 0 vddl vddl d sky130_fd_sc_hd__buf_2
* decoder and timer, as in the macro
xdec a2 a1 a0 clk rd wr rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 vddl 0 revlo_decoder
xtim clk rd sae vddl vddm 0 revlo_timer
* wordline wires: 48 um across eight 6 um columns at 0.1 fF/um, 4.8 fF of kit MIM each
xcr0 rwl0 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcw0 wwl0 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcr1 rwl1 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcw1 wwl1 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcr2 rwl2 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcw2 wwl2 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcr3 rwl3 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcw3 wwl3 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcr4 rwl4 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcw4 wwl4 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcr5 rwl5 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcw5 wwl5 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcr6 rwl6 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcw6 wwl6 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcr7 rwl7 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
xcw7 wwl7 0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1
* the column, from its leaves
xb0 wwl0 rwl0 wbl rbl vddm 0 revlo_bitcell
xb1 wwl1 rwl1 wbl rbl vddm 0 revlo_bitcell
xb2 wwl2 rwl2 wbl rbl vddm 0 revlo_bitcell
xb3 wwl3 rwl3 wbl rbl vddm 0 revlo_bitcell
xb4 wwl4 rwl4 wbl rbl vddm 0 revlo_bitcell
xb5 wwl5 rwl5 wbl rbl vddm 0 revlo_bitcell
xb6 wwl6 rwl6 wbl rbl vddm 0 revlo_bitcell
xb7 wwl7 rwl7 wbl rbl vddm 0 revlo_bitcell
xpw clk wr d rbl wbl vddm 0 revlo_prewd
xsa rbl vref sae so sob clk vddm 0 revlo_sa
* bitline wires: the column's 70 um at 0.1 fF/um, 7 fF of kit MIM each
xcrbl rbl 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
xcwbl wbl 0 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1
* output: level shifter on a kit buffer and 20 fF
xls so sob dout vddl 0 revlo_ls
xlq dout 0 0 vddl vddl doutb sky130_fd_sc_hd__buf_2
cdout dout 0 20f
* hold state: word 0 = 1 (A = Q through P5, B floats high), words 1..7 = 0
* (B = Q through N5, A floats low). The driven nodes Q, QB1, QB2 are held by .ic
* while the op solves, and released at t = 0: a .nodeset on them alone is lost
* as Newton wanders on the femtoamp nodes A and B, and word 0 lands at Q = 0.
* A and B get nodesets, and the op finds their floating levels.
.ic v(xb0.q)={vdd} v(xb0.qb1)=0 v(xb0.qb2)=0
.ic v(xb1.q)=0 v(xb1.qb1)={vdd} v(xb1.qb2)={vdd}
.ic v(xb2.q)=0 v(xb2.qb1)={vdd} v(xb2.qb2)={vdd}
.ic v(xb3.q)=0 v(xb3.qb1)={vdd} v(xb3.qb2)={vdd}
.ic v(xb4.q)=0 v(xb4.qb1)={vdd} v(xb4.qb2)={vdd}
.ic v(xb5.q)=0 v(xb5.qb1)={vdd} v(xb5.qb2)={vdd}
.ic v(xb6.q)=0 v(xb6.qb1)={vdd} v(xb6.qb2)={vdd}
.ic v(xb7.q)=0 v(xb7.qb1)={vdd} v(xb7.qb2)={vdd}
.nodeset v(xb0.a)={vdd} v(xb0.b)={vdd}
.nodeset v(xb1.a)=0 v(xb1.b)=0 v(xb2.a)=0 v(xb2.b)=0 v(xb3.a)=0 v(xb3.b)=0
.nodeset v(xb4.a)=0 v(xb4.b)=0 v(xb5.a)=0 v(xb5.b)=0 v(xb6.a)=0 v(xb6.b)=0
.nodeset v(xb7.a)=0 v(xb7.b)=0
* the level shifter's latch holds a 0 (SO = SOB = 0 in reset)
.nodeset v(xls.n1)={vddl} v(xls.n2)=0
.control
set wr_singlescale
set wr_vecnames
* ---- main transient
tran 20p 232n
* hold operating point reached (t = 0 of the transient): the read cell, word 1
let hold_q_w0 = v(xb0.q)[0]
let hold_qb1_w0 = v(xb0.qb1)[0]
let hold_qb2_w0 = v(xb0.qb2)[0]
let hold_a_w0 = v(xb0.a)[0]
let hold_b_w0 = v(xb0.b)[0]
let hold_q_w1 = v(xb1.q)[0]
let hold_a_w1 = v(xb1.a)[0]
let hold_b_w1 = v(xb1.b)[0]
print hold_q_w0 hold_qb1_w0 hold_qb2_w0 hold_a_w0 hold_b_w0 hold_q_w1 hold_a_w1 hold_b_w1
let vhm = v(vddm)[0]/2
let vhl = v(vddl)[0]/2
let gap = v(rbl) - v(xsa.ref)
* read-1 (cycle 0) and read-0 (cycle 9), at the SAE 50% rising edge
meas tran t_sae1 when v(sae)=$&vhm rise=1
meas tran rbl1_ref find gap when v(sae)=$&vhm rise=1
meas tran t_sae0 when v(sae)=$&vhm rise=1 td=185n
meas tran gap_rd0 find gap when v(sae)=$&vhm rise=1 td=185n
let ref_rbl0 = -gap_rd0
* the latch's decision, read 0.5 ns before CLK falls (as the macro's Q is used):
* SO high reads 1, SOB high reads 0
meas tran so_rd1 find v(so) at=19.5n
meas tran sob_rd1 find v(sob) at=19.5n
meas tran so_rd0 find v(so) at=199.5n
meas tran sob_rd0 find v(sob) at=199.5n
* write edges: CLK 50% rising, cycles 8 and 10
meas tran t_w0 when v(clk)=$&vhl rise=1 td=165n
meas tran t_w1 when v(clk)=$&vhl rise=1 td=205n
let w0_edge = t_w0*1e9
let w1_edge = t_w1*1e9
let sae_delay_ns = (t_sae1 - 10.05n)*1e9
print rbl1_ref ref_rbl0 w0_edge w1_edge sae_delay_ns so_rd1 sob_rd1 so_rd0 sob_rd0
let q = v(xb0.q)
let qb1 = v(xb0.qb1)
let qb2 = v(xb0.qb2)
wrdata write.txt v(q) v(qb1) v(qb2)
* keep what the search needs as strings, then leave the main run
set s_rbl1 = "$&rbl1_ref"
set s_rbl0 = "$&ref_rbl0"
set s_w0 = "$&w0_edge"
set s_w1 = "$&w1_edge"
set s_vh = "$&vhm"
set s_so = "$&so_rd1"
set s_sob = "$&sob_rd1"
setplot const
destroy all
* ---- offset search; lo reads 1, hi reads 0. Each step is cycle 0 to 0.5 ns before
* CLK falls, at 50 ps steps (vos within 0.05 mV of 20 ps steps; the main run keeps
* 20 ps for the slow tail of the write-1, 0.13 ns off at 50 ps)
let vh = $s_vh
let so_lo = $s_so
let sob_lo = $s_sob
let lo = 0
let g_lo = $s_rbl1
let ok_lo = (so_lo gt vh) and (sob_lo lt vh)
* upper end of the bracket, +300 mV on VREF
alterparam voff = 0.3
reset
tran 50p 19.6n
let gap = v(rbl) - v(xsa.ref)
meas tran g_step find gap when v(sae)=$&vh rise=1
meas tran so_step find v(so) at=19.5n
meas tran sob_step find v(sob) at=19.5n
set s_g = "$&g_step"
set s_so = "$&so_step"
set s_sob = "$&sob_step"
setplot const
destroy all
let hi = 0.3
let g_hi = $s_g
let ok_hi = ($s_sob gt vh) and ($s_so lt vh)
let vos_bracket = ok_lo and ok_hi
let undecided = 0
print vos_bracket
if vos_bracket
  let k = 0
  while k lt 10
    let mid = (lo + hi)/2
    alterparam voff = $&mid
    reset
    tran 50p 19.6n
    let gap = v(rbl) - v(xsa.ref)
    meas tran g_step find gap when v(sae)=$&vh rise=1
    meas tran so_step find v(so) at=19.5n
    meas tran sob_step find v(sob) at=19.5n
    set s_g = "$&g_step"
    set s_so = "$&so_step"
    set s_sob = "$&sob_step"
    setplot const
    destroy all
    * the way the latch went decides; neither output past VDDM/2 is counted
    let read1 = $s_so gt $s_sob
    let settled = ($s_so gt vh) or ($s_sob gt vh)
    if read1
      let lo = mid
      let g_lo = $s_g
    else
      let hi = mid
      let g_hi = $s_g
    end
    if settled eq 0
      let undecided = undecided + 1
    end
    let k = k + 1
  end
  let vos = (g_lo + g_hi)/2
  let vos_step = g_lo - g_hi
  print vos vos_step undecided
  echo "rbl1_ref $s_rbl1" > margin.kv
  echo "ref_rbl0 $s_rbl0" >> margin.kv
  echo "vos $&vos" >> margin.kv
  echo "w0_edge $s_w0" >> margin.kv
  echo "w1_edge $s_w1" >> margin.kv
else
  echo "offset search: VREF +0..300 mV does not bracket the flip, no vos"
end
* quit here: in batch mode ngspice would otherwise run the .tran card a second time
quit
.endc
.end
