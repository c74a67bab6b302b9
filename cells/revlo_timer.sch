v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {revlo_timer: replica read path. CLK -> NAND3 copy -> replica RWL -> three replica read stacks -> dummy RBL -> SAE driver. SAE fires when a read-0 RBL has swung about 0.6 V (four times VDDM - VREF), is low on non-read cycles, and falls as the dummy RBL precharges after CLK falls.} -400 -1500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=RD}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=SAE}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=VDDL}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=VDDM}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
T {VDDL: copy of the decoder last NAND3 and RWL driver} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR0 L=0.15 W=0.55 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=RRWLB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDL}
T {0.55: as decoder last NAND3} 130 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPR1 L=0.15 W=0.55 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=RRWLB}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPR2 L=0.15 W=0.55 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 sig_type=std_logic lab=RRWLB}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNR0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=RRWLB}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 sig_type=std_logic lab=R_x1}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {0.84: as decoder last NAND3; CLK top, RD middle, address term tied to VDDL} 130 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNR1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=R_x1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 sig_type=std_logic lab=R_x2}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNR2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 sig_type=std_logic lab=R_x2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPRD L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l25 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=RRWLB}
C {devices/lab_pin.sym} 20 930 0 0 {name=l27 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 960 0 0 {name=l28 sig_type=std_logic lab=VDDL}
T {1.26: as decoder RWL driver} 130 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNRD L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l29 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=RRWLB}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {0.64: as decoder RWL driver} 130 1100 0 0 0.18 0.18 {}
T {Replica RWL load: 5 more read-access gates and the wire, 8 gates with the three stacks} 660 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MRG0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 720 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {read-access gate load, as a cell} 830 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MRG1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 160 0 0 {name=l38 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 720 190 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 160 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MRG2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 320 0 0 {name=l42 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 720 350 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 320 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MRG3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 480 0 0 {name=l46 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 720 510 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 480 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MRG4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 640 0 0 {name=l50 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 720 670 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 640 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1120 0 0 {name=CRW model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1090 0 0 {name=l61 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 700 1150 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {mim 1.4x1.4 = 4.8 fF (area counts W + 0.15 by L + 0.15): RWL wire} 830 1100 0 0 0.18 0.18 {}
T {VDDM: CLK level entry and precharge} 1360 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPK1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l63 sig_type=std_logic lab=CLKBM}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l64 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l65 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l66 sig_type=std_logic lab=VDDM}
T {std pfet 1.0: input swings only to VDDL, which may be 0.27 V below VDDM; lvt would leak there} 1530 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l67 sig_type=std_logic lab=CLKBM}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l68 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {0.42: fall on CLK rise, ample drive} 1530 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 320 0 0 {name=MPK2 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l71 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l72 sig_type=std_logic lab=CLKBM}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l73 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l74 sig_type=std_logic lab=VDDM}
T {lvt 1.0/0.35: full-swing VDDM input; turns precharge off fast at 1.14 V} 1530 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l75 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l76 sig_type=std_logic lab=CLKBM}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {0.42: turns precharge on at CLK fall} 1530 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 640 0 0 {name=MPC L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l79 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l80 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l81 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l82 sig_type=std_logic lab=VDDM}
T {lvt 1.0/0.35: restores ~20 fF to VDDM in the low phase at 1.14 V ss; std has 0.1-0.2 V overdrive there} 1530 620 0 0 0.18 0.18 {}
T {Replica read stack and dummy RBL load} 2060 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MRA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l83 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l84 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l85 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {replica read-access nfet, as the cell} 2230 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MRQ0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l87 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l88 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {cell Q=0 pull-down, gate held at VDDM} 2230 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MRQ1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l91 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l92 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {second Q=0 pull-down, separate instance} 2230 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MRD0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l95 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 510 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {off read-access drains: with the three stacks, 8 on the dummy RBL as on RBL} 2230 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MRD1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 610 0 0 {name=l99 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 640 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MRD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l103 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MRD3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l107 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 990 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 960 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1120 0 0 {name=MRD4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1090 0 0 {name=l111 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2080 1120 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1150 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1120 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MSG L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l124 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {1x1: sense amplifier input gate stand-in} 2230 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1760 0 0 {name=CRB model=cap_mim_m3_1 W=1.73 L=1.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1730 0 0 {name=l127 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2100 1790 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {mim 1.73x1.73 = 7.07 fF: RBL wire} 2230 1740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MRA1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l201 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l202 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l203 sig_type=std_logic lab=RX1}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 160 0 0 {name=MRQ2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l205 sig_type=std_logic lab=RX1}
C {devices/lab_pin.sym} 2480 160 0 0 {name=l206 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2520 190 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=MRQ3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 290 0 0 {name=l209 sig_type=std_logic lab=RX1}
C {devices/lab_pin.sym} 2480 320 0 0 {name=l210 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 480 0 0 {name=MRA2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 450 0 0 {name=l213 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2480 480 0 0 {name=l214 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 2520 510 0 0 {name=l215 sig_type=std_logic lab=RX2}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 640 0 0 {name=MRQ4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 610 0 0 {name=l217 sig_type=std_logic lab=RX2}
C {devices/lab_pin.sym} 2480 640 0 0 {name=l218 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2520 670 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 640 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MRQ5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l221 sig_type=std_logic lab=RX2}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l222 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {two more stacks as MRA, MRQ0, MRQ1: the dummy RBL falls three times faster than RBL} 2630 -20 0 0 0.18 0.18 {}
T {VDDM: SAE driver on the dummy RBL} 2760 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 960 0 0 {name=MPSD L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 990 0 0 {name=l153 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 2780 960 0 0 {name=l154 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l155 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2820 960 0 0 {name=l156 sig_type=std_logic lab=VDDM}
T {lvt 4.0/0.35: SAE rises once the dummy RBL has fallen about |Vtp| below VDDM, so the trip follows VDDM; it drives 8 sense amplifiers and 4.8 fF} 2930 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1120 0 0 {name=MNSD L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1090 0 0 {name=l157 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 2780 1120 0 0 {name=l158 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2820 1150 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 1120 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {0.42: weak, so that the trip sits high; pulls SAE low as the dummy RBL precharges} 2930 1100 0 0 0.18 0.18 {}
