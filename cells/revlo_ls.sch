v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {revlo_ls: VDDM to VDDL level shifter and hold latch. SO high sets Q=1, SOB high sets Q=0; holds with both low.} -400 -1500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=SOB}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=VDDL}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=VSS}
T {Cross-coupled latch on VDDL, set by SO, reset by SOB} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDL}
T {0.42/0.15: the load MN1 must beat, VDDM 1.14 V on its gate against VDDL 1.98 V (fs)} 130 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VDDL}
T {matched to MP1} 130 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2/0.15: beats MP1 at fs, VDDM 1.14 V against VDDL 1.98 V, 0 and 70 C; flips down to 0.95 with the keepers (0.9 fails at 0 C), so 2.1x margin} 130 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=SOB}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {matched to MN1} 130 460 0 0 0.18 0.18 {}
T {Output: Q = not N1; a dummy inverter on N2 balances the latch} 660 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPO L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l17 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 sig_type=std_logic lab=VDDL}
T {1/0.15: Q rise into a buffer input and 20 fF; 1 rather than 2 lowers the trip on N1, which MP1 raises slowly, and evens the two edges} 830 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l21 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 680 160 0 0 {name=l22 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 190 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 160 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {1/0.15: Q fall into a buffer input and 20 fF} 830 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=MPDM L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 350 0 0 {name=l25 sig_type=std_logic lab=N2D}
C {devices/lab_pin.sym} 680 320 0 0 {name=l26 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 720 290 0 0 {name=l27 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 720 320 0 0 {name=l28 sig_type=std_logic lab=VDDL}
T {dummy, output unused} 830 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MNDM L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 0 {name=l29 sig_type=std_logic lab=N2D}
C {devices/lab_pin.sym} 680 480 0 0 {name=l30 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 720 510 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 480 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {dummy: same load on N2 as on N1} 830 460 0 0 0.18 0.18 {}
T {Keepers: with SO = SOB = 0 after a read, the low node is held by these alone} -40 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 0 {name=l33 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 680 0 0 {name=l34 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 710 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 680 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {0.42/0.15: holds N1 low against MP1's off leakage, which alone raised it in 6 us at ff 70 C. Minimum length because the fight with the set is short (MN2 turns it off first) and a long gate only loads N2. L = 1 moved MN1's fs flip limit from 0.95 to 0.85 but cost 0.14 ns SOB to Q at ss} 130 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l37 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} -20 840 0 0 {name=l38 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 840 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {matched to MNK1} 130 820 0 0 0.18 0.18 {}
