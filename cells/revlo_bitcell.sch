v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {revlo_bitcell: 13T dual-driven separated-feedback cell with capacitors on A and B

Fights
  write 1   N7 beats N5 on B; N1/N2 beat P1/P2 (A still low, CA charging); P3/P4 lift Q, then P5 charges A from Q
  write 0   N6 and the WBL driver discharge CA against P5; P1/P2 lift QB1/QB2; N3/N4 pull Q down
  read 0    N3 + N4 sink N8's current; CB keeps B from following the lifted Q
  QB1 up, Q=1     nothing restores QB1 (B floats low): P4 holds Q against N3, QB1 leaks back over ms
  QB2 up, Q=1     P3 holds Q against N4; N5 charges B from Q and N2 restores QB2
  QB1 down, Q=0   P1 restores QB1 before B, slowed by CB, follows Q up through N5
  QB2 down, Q=0   P2 restores QB2 before P5 has charged CA far enough to turn P2 off
  A down, Q=1     CA in inversion limits the dip to about 0.58 V, P1/P2 stay subthreshold, P5 recharges A
  A up, Q=0       CA, depleted below its threshold, lets A rise to 0.8-0.9 V; P1/P2 weaken but QB stays high
  B down          N1/N2 only turn further off

Hold levels at VDDM 1.14 V (V)      ss     tt     ff     fs     sf
  B, stored 1                       0.013  0.006  0.002  0.010  0.003
  A, stored 0                       0.002  0.000  0.000  0.002  0.000
  A, stored 0, write-1 traffic      0.054  0.064  0.088  0.066  0.066} -700 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -650 -450 0 0 {name=p_WWL lab=WWL}
C {devices/ipin.sym} -650 -420 0 0 {name=p_RWL lab=RWL}
C {devices/iopin.sym} -650 -390 0 0 {name=p_WBL lab=WBL}
C {devices/iopin.sym} -650 -360 0 0 {name=p_RBL lab=RBL}
C {devices/iopin.sym} -650 -330 0 0 {name=p_VDDM lab=VDDM}
C {devices/iopin.sym} -650 -300 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=P1 L=0.25 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l_P1_t lab=VDDM}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l_P1_g lab=A}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l_P1_u lab=QB1}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l_P1_b lab=VDDM}
T {P1: restores QB1 from A; std Vt at L=0.25: 5.2 uA/um at ss with A near 0, but only 0.2 uA/um at ff 70C with A struck 0.63 V low, so a struck A does not lift QB (hvt L=0.18 gave 4x less margin)} -240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=N1 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l_N1_t lab=QB1}
C {devices/lab_pin.sym} -320 0 0 0 {name=l_N1_g lab=B}
C {devices/lab_pin.sym} -280 30 0 1 {name=l_N1_u lab=VSS}
C {devices/lab_pin.sym} -280 0 0 1 {name=l_N1_b lab=VSS}
T {N1: pulls QB1 down when B rises in a write-1, against P1 at fs (fast p, no boost)} -240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=P2 L=0.25 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 1 {name=l_P2_t lab=VDDM}
C {devices/lab_pin.sym} -320 200 0 0 {name=l_P2_g lab=A}
C {devices/lab_pin.sym} -280 230 0 1 {name=l_P2_u lab=QB2}
C {devices/lab_pin.sym} -280 200 0 1 {name=l_P2_b lab=VDDM}
T {P2: as P1, for QB2; it alone restores QB2 struck low in a stored 0, racing P5 charging A} -240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=N2 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 1 {name=l_N2_t lab=QB2}
C {devices/lab_pin.sym} -320 400 0 0 {name=l_N2_g lab=B}
C {devices/lab_pin.sym} -280 430 0 1 {name=l_N2_u lab=VSS}
C {devices/lab_pin.sym} -280 400 0 1 {name=l_N2_b lab=VSS}
T {N2: as N1; restores QB2 struck high in a stored 1 once N5 has charged B from Q} -240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -200 0 0 {name=P3 L=0.15 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l_P3_t lab=VDDM}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l_P3_g lab=QB1}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l_P3_u lab=Q}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l_P3_b lab=VDDM}
T {P3: holds Q high against N4 while QB2 is struck high; W=6 keeps Q above 0.4 V at ss with the drawn wiring on QB2, B and Q (W=4 read 0); hvt, 7 pA/um at ff 70C} 360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=N3 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_N3_t lab=Q}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_N3_g lab=QB1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_N3_u lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_N3_b lab=VSS}
T {N3: long, so that a QB1 left high by a strike (nothing restores it while B floats low) costs Q only 40-90 mV; with N4 it sinks the read current} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 200 0 0 {name=P4 L=0.15 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l_P4_t lab=VDDM}
C {devices/lab_pin.sym} 280 200 0 0 {name=l_P4_g lab=QB2}
C {devices/lab_pin.sym} 320 230 0 1 {name=l_P4_u lab=Q}
C {devices/lab_pin.sym} 320 200 0 1 {name=l_P4_b lab=VDDM}
T {P4: as P3, from QB2; holds Q against N3 while QB1 is stuck high} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=N4 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l_N4_t lab=Q}
C {devices/lab_pin.sym} 280 400 0 0 {name=l_N4_g lab=QB2}
C {devices/lab_pin.sym} 320 430 0 1 {name=l_N4_u lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l_N4_b lab=VSS}
T {N4: as N3, from QB2} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=P5 L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l_P5_t lab=Q}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l_P5_g lab=QB2}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l_P5_u lab=A}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l_P5_b lab=VDDM}
T {P5: ties A to Q while QB2 is low; it restores A struck low in a stored 1 but must charge CA slowly when QB2 is struck low in a stored 0 (L=2.0: CA charges from 0 V with little capacitance below its threshold, so A rises faster than with MIM; L=0.8 lost QB2 at fs); lvt leaks nothing here, since A and Q sit at the same level in hold} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=N5 L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_N5_t lab=B}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_N5_g lab=QB2}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_N5_u lab=Q}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_N5_b lab=VSS}
T {N5: ties B to Q while QB2 is high; long, so that N7 wins the write-1 fight at fs and B follows a disturbed Q only slowly} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=N6 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l_N6_t lab=A}
C {devices/lab_pin.sym} 880 200 0 0 {name=l_N6_g lab=WWL}
C {devices/lab_pin.sym} 920 230 0 1 {name=l_N6_u lab=WBL}
C {devices/lab_pin.sym} 920 200 0 1 {name=l_N6_b lab=VSS}
T {N6: writes A and CA; lvt, so that its leakage to WBL (idle at 0 V) holds A near 0 V in a stored 0 against the junction leakage of P5} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=N7 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l_N7_t lab=B}
C {devices/lab_pin.sym} 880 400 0 0 {name=l_N7_g lab=WWL}
C {devices/lab_pin.sym} 920 430 0 1 {name=l_N7_u lab=WBL}
C {devices/lab_pin.sym} 920 400 0 1 {name=l_N7_b lab=VSS}
T {N7: writes B; three times N5's width at 0.075 of its length, to win the write-1 fight and pass B high with no boost at fs} 960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=N8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l_N8_t lab=RBL}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_N8_g lab=RWL}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l_N8_u lab=Q}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l_N8_b lab=VSS}
T {N8: read access onto Q; minimum, so that N3 and N4 hold a stored 0 against the RBL charge} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=CA L=2.0 W=60 nf=5 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l_CA_d lab=VSS}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l_CA_g lab=A}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l_CA_s lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l_CA_b lab=VSS}
T {CA: the capacitor on A, a gate of 120 um2 over VSS, no transistor of the logic. In inversion above about 0.5 V it holds about 1 pF, so a 500 fC strike leaves A at 0.58 V; below its threshold it holds little, so a write of a 1 charges 0.87 pC against 1.10 pC for 0.86 pF of MIM (tt 1.14 V). W 50 lost QB2 struck low at ss. Five fingers of 12 x 2 um, each fed from both sides, keep its channel quick against the strike. The kit varactor stopped the bench on a cosh overflow} 1560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CB W=3.0 L=3.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l_CB_t lab=B}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l_CB_b lab=VSS}
T {CB: 20 fF on B, so that B follows a Q lifted by a QB1 strike or a read-0 slowly, and N1/N2 stay off while P1 restores QB1} 1560 190 0 0 0.2 0.2 {}
