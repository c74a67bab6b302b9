v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {revlo_bitcell: 13T dual-driven separated-feedback cell. Q is the stored bit; QB1 and QB2 its inverse,
each driven from A (p-gate) and B (n-gate); A and B are the weak feedback nodes tied to Q by P5/N5 under QB2.
Writes reach A and B only through N6/N7 from the unified WBL; reads are single-ended through N8 onto RBL.

Fight table (which device must beat which):
  write 1 (Q 0->1, WBL high, WWL at VDDL): N7 beats N5 (B rises against Q = 0); N6 lifts A, P1/P2 weaken,
           N1/N2 beat P1/P2 and pull QB1/QB2 down, P3/P4 lift Q. At fs with VDDM 1.89 V and VDDL 1.62 V (no
           boost) N6 lifts A to about 0.9 V only, so P1/P2 stay partly on: N1/N2 at twice their width beat them.
  write 0 (Q 1->0, WBL low): N6 beats P5 (A falls against Q = 1); N7 pulls B down, P1/P2 raise QB, N3/N4 pull Q.
  read 0: N3 + N4 beat N8 (Q rises by 0.24-0.32 V in single-cell runs, tt to sf); N5 slow, so B does not follow.
  read 1: nothing fights; RBL stays at VDDM.
  strike QB1 up, Q = 1: N1 (gate B) restores QB1; P4 holds Q against N3 meanwhile.
  strike QB2 up, Q = 1: N5 opens and ties B to Q, so N2 restores QB2; P3 holds Q against N4.
  strike QB1 down, Q = 0: P1 (gate A) restores QB1; N4 holds Q against P3.
  strike QB2 down, Q = 0: P5 opens and ties A to Q, so P2 restores QB2; N3 holds Q against P4.
  strike A down, Q = 1: P5 restores A from Q; N1/N2 hold QB low against P1/P2 meanwhile.
  strike A up, Q = 0 / B down, either state: P1/P2 or N1/N2 only turn off; QB floats at its level.
Hold levels (single-cell operating point, WBL at VDDM, gmin 1e-15):
  Q = 1: B = 0.22 V (tt), 0.14 (ss), 0.23 (sf), 0.25 (ff), 0.24 (fs 1.89 V); QB = 0.005 (ss), 0.25 (fs)
  Q = 0: A = 0.33 V (tt), 0.56 (ss), 0.15 (sf), 0.12 (ff), 0.94 (fs 1.89 V)
  B in a stored 1 floats low, so N1 restores a struck QB1 only weakly: the strike cases above fail in the
  first cut (see the failures log); A in a stored 0 floats near mid-rail at ss and fs (R2).} -700 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -650 -450 0 0 {name=p_WWL lab=WWL}
C {devices/ipin.sym} -650 -420 0 0 {name=p_RWL lab=RWL}
C {devices/iopin.sym} -650 -390 0 0 {name=p_WBL lab=WBL}
C {devices/iopin.sym} -650 -360 0 0 {name=p_RBL lab=RBL}
C {devices/iopin.sym} -650 -330 0 0 {name=p_VDDM lab=VDDM}
C {devices/iopin.sym} -650 -300 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=P1 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l_P1_20-30 lab=VDDM}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l_P1_-200 lab=A}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l_P1_2030 lab=QB1}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l_P1_200 lab=VDDM}
T {P1: pulls QB1 up when A falls (write 0) and restores QB1 after a strike pulls it low; L=0.35 so that N1 wins the write-1 fight at fs, where A rises only to about VDDL - Vt (L=0.2 held QB high there)} -240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=N1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l_N1_20-30 lab=QB1}
C {devices/lab_pin.sym} -320 0 0 0 {name=l_N1_-200 lab=B}
C {devices/lab_pin.sym} -280 30 0 1 {name=l_N1_2030 lab=VSS}
C {devices/lab_pin.sym} -280 0 0 1 {name=l_N1_200 lab=VSS}
T {N1: pulls QB1 down when B rises (write 1), against P1 at fs; restores QB1 after an upward strike while B is high} -240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=P2 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 1 {name=l_P2_20-30 lab=VDDM}
C {devices/lab_pin.sym} -320 200 0 0 {name=l_P2_-200 lab=A}
C {devices/lab_pin.sym} -280 230 0 1 {name=l_P2_2030 lab=QB2}
C {devices/lab_pin.sym} -280 200 0 1 {name=l_P2_200 lab=VDDM}
T {P2: as P1, for QB2} -240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=N2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 1 {name=l_N2_20-30 lab=QB2}
C {devices/lab_pin.sym} -320 400 0 0 {name=l_N2_-200 lab=B}
C {devices/lab_pin.sym} -280 430 0 1 {name=l_N2_2030 lab=VSS}
C {devices/lab_pin.sym} -280 400 0 1 {name=l_N2_200 lab=VSS}
T {N2: as N1, for QB2} -240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=P3 L=0.2 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l_P3_20-30 lab=VDDM}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l_P3_-200 lab=QB1}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l_P3_2030 lab=Q}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l_P3_200 lab=VDDM}
T {P3: holds Q high from QB1; 2x N3 width so that a struck QB2 (N4 on) leaves Q near the rail} 360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=N3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_N3_20-30 lab=Q}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_N3_-200 lab=QB1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_N3_2030 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_N3_200 lab=VSS}
T {N3: holds Q low from QB1; with N4 it sinks the read current of N8} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=P4 L=0.2 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l_P4_20-30 lab=VDDM}
C {devices/lab_pin.sym} 280 200 0 0 {name=l_P4_-200 lab=QB2}
C {devices/lab_pin.sym} 320 230 0 1 {name=l_P4_2030 lab=Q}
C {devices/lab_pin.sym} 320 200 0 1 {name=l_P4_200 lab=VDDM}
T {P4: as P3, from QB2; holds Q against N3 when QB1 is struck high} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=N4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l_N4_20-30 lab=Q}
C {devices/lab_pin.sym} 280 400 0 0 {name=l_N4_-200 lab=QB2}
C {devices/lab_pin.sym} 320 430 0 1 {name=l_N4_2030 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l_N4_200 lab=VSS}
T {N4: as N3, from QB2} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=P5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l_P5_20-30 lab=Q}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l_P5_-200 lab=QB2}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l_P5_2030 lab=A}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l_P5_200 lab=VDDM}
T {P5: ties A to Q while QB2 is low; lvt so it out-leaks N6 and holds A low in a stored 0; long so A does not follow a disturbed Q} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=N5 L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_N5_20-30 lab=B}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_N5_-200 lab=QB2}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_N5_2030 lab=Q}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_N5_200 lab=VSS}
T {N5: ties B to Q while QB2 is high; standard Vt, long and narrow so N7 wins the write-1 fight (at fs its gate sits at VDDM 1.89 V while N7's is at VDDL 1.62 V; L=1 held B at 0.65 V) and B does not follow a disturbed Q} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=N6 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l_N6_20-30 lab=A}
C {devices/lab_pin.sym} 880 200 0 0 {name=l_N6_-200 lab=WWL}
C {devices/lab_pin.sym} 920 230 0 1 {name=l_N6_2030 lab=WBL}
C {devices/lab_pin.sym} 920 200 0 1 {name=l_N6_200 lab=VSS}
T {N6: writes A from WBL; long so its leak from an idling-high WBL loses to P5 (R2)} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=N7 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l_N7_20-30 lab=B}
C {devices/lab_pin.sym} 880 400 0 0 {name=l_N7_-200 lab=WWL}
C {devices/lab_pin.sym} 920 430 0 1 {name=l_N7_2030 lab=WBL}
C {devices/lab_pin.sym} 920 400 0 1 {name=l_N7_200 lab=VSS}
T {N7: writes B from WBL; lvt, three times N5 width at 0.075 of its length, to win the write-1 fight against N5 and pass B high with no boost at fs} 960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=N8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l_N8_20-30 lab=RBL}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_N8_-200 lab=RWL}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l_N8_2030 lab=Q}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l_N8_200 lab=VSS}
T {N8: read access, RBL onto Q; minimum so that N3 and N4 hold a stored 0 against the RBL charge} 1560 -10 0 0 0.2 0.2 {}
