v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {revlo_timer: read timer} -400 -1500 0 0 0.3 0.3 {}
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
T {lvt 1.0/0.35: restores the dummy RBL's 47 fF in the low phase at 1.14 V ss; std has 0.1-0.2 V overdrive there} 1530 620 0 0 0.18 0.18 {}
T {Replica RWL load} 660 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MRG0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l501 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l502 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 720 30 0 0 {name=l503 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l504 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MRG1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l505 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 160 0 0 {name=l506 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 720 190 0 0 {name=l507 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 160 0 0 {name=l508 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MRG2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l509 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 320 0 0 {name=l510 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 720 350 0 0 {name=l511 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 320 0 0 {name=l512 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MRG3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 0 {name=l513 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 480 0 0 {name=l514 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 720 510 0 0 {name=l515 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 480 0 0 {name=l516 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MRG4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 0 {name=l517 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 640 0 0 {name=l518 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 720 670 0 0 {name=l519 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 640 0 0 {name=l520 sig_type=std_logic lab=VSS}
T {N8 gates of five more columns: with the three replica N8, the eight of an RWL} 830 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1280 0 0 {name=CRW model=cap_mim_m3_1 W=5.84 L=5.84 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1250 0 0 {name=l521 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 700 1310 0 0 {name=l522 sig_type=std_logic lab=VSS}
T {71.8 fF: RWL across 8 columns, 8.97 fF each} 830 1260 0 0 0.18 0.18 {}
T {Three replica cells holding 0 on the dummy RBL: DRBL falls three times as fast as a read-0 RBL} 2060 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MRA_1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l523 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l524 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l525 sig_type=std_logic lab=RQ1}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l526 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MRN3_1 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l527 sig_type=std_logic lab=RQ1}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l528 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l529 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l530 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MRN4_1 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l531 sig_type=std_logic lab=RQ1}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l532 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l533 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l534 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MRN5_1 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l535 sig_type=std_logic lab=RQ1}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l536 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2120 510 0 0 {name=l537 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l538 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 640 0 0 {name=CRBB_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 610 0 0 {name=l539 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 2100 670 0 0 {name=l540 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 800 0 0 {name=MRP3_1 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l541 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l542 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l543 sig_type=std_logic lab=RQ1}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l544 sig_type=std_logic lab=VDDM}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 960 0 0 {name=MRP4_1 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l545 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l546 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2120 990 0 0 {name=l547 sig_type=std_logic lab=RQ1}
C {devices/lab_pin.sym} 2120 960 0 0 {name=l548 sig_type=std_logic lab=VDDM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1440 0 0 {name=MRP5_1 L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1410 0 0 {name=l549 sig_type=std_logic lab=RQ1}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l550 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l551 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1440 0 0 {name=l552 sig_type=std_logic lab=VDDM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1120 0 0 {name=CRQW_1 model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1090 0 0 {name=l553 sig_type=std_logic lab=RQ1}
C {devices/lab_pin.sym} 2100 1150 0 0 {name=l554 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1280 0 0 {name=CRBW_1 model=cap_mim_m3_1 W=2.44 L=2.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1250 0 0 {name=l555 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 2100 1310 0 0 {name=l556 sig_type=std_logic lab=VSS}
T {N8} 2230 -20 0 0 0.18 0.18 {}
T {N3, QB1 high} 2230 140 0 0 0.18 0.18 {}
T {N4, QB2 high} 2230 300 0 0 0.18 0.18 {}
T {N5 into B} 2230 460 0 0 0.18 0.18 {}
T {CB} 2230 620 0 0 0.18 0.18 {}
T {P3, P4 off: their drains on Q} 2230 780 0 0 0.18 0.18 {}
T {10.8 fF: wiring of Q in the drawn cell} 2230 1100 0 0 0.18 0.18 {}
T {13.4 fF: wiring of B in the drawn cell} 2230 1260 0 0 0.18 0.18 {}
T {P5 off, A low as in a stored 0} 2230 1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MRA_2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l557 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l558 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l559 sig_type=std_logic lab=RQ2}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l560 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 160 0 0 {name=MRN3_2 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 130 0 0 {name=l561 sig_type=std_logic lab=RQ2}
C {devices/lab_pin.sym} 3980 160 0 0 {name=l562 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4020 190 0 0 {name=l563 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 160 0 0 {name=l564 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 320 0 0 {name=MRN4_2 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 290 0 0 {name=l565 sig_type=std_logic lab=RQ2}
C {devices/lab_pin.sym} 3980 320 0 0 {name=l566 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4020 350 0 0 {name=l567 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 320 0 0 {name=l568 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 480 0 0 {name=MRN5_2 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 450 0 0 {name=l569 sig_type=std_logic lab=RQ2}
C {devices/lab_pin.sym} 3980 480 0 0 {name=l570 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4020 510 0 0 {name=l571 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 4020 480 0 0 {name=l572 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 640 0 0 {name=CRBB_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 610 0 0 {name=l573 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 4000 670 0 0 {name=l574 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 800 0 0 {name=MRP3_2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 770 0 0 {name=l575 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l576 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4020 830 0 0 {name=l577 sig_type=std_logic lab=RQ2}
C {devices/lab_pin.sym} 4020 800 0 0 {name=l578 sig_type=std_logic lab=VDDM}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 960 0 0 {name=MRP4_2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 930 0 0 {name=l579 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 3980 960 0 0 {name=l580 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4020 990 0 0 {name=l581 sig_type=std_logic lab=RQ2}
C {devices/lab_pin.sym} 4020 960 0 0 {name=l582 sig_type=std_logic lab=VDDM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1440 0 0 {name=MRP5_2 L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 1410 0 0 {name=l583 sig_type=std_logic lab=RQ2}
C {devices/lab_pin.sym} 3980 1440 0 0 {name=l584 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4020 1470 0 0 {name=l585 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 1440 0 0 {name=l586 sig_type=std_logic lab=VDDM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1120 0 0 {name=CRQW_2 model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 1090 0 0 {name=l587 sig_type=std_logic lab=RQ2}
C {devices/lab_pin.sym} 4000 1150 0 0 {name=l588 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1280 0 0 {name=CRBW_2 model=cap_mim_m3_1 W=2.44 L=2.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 1250 0 0 {name=l589 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 4000 1310 0 0 {name=l590 sig_type=std_logic lab=VSS}
T {copy 2} 4060 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=MRA_3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l591 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l592 sig_type=std_logic lab=RRWL}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l593 sig_type=std_logic lab=RQ3}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l594 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 160 0 0 {name=MRN3_3 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 130 0 0 {name=l595 sig_type=std_logic lab=RQ3}
C {devices/lab_pin.sym} 4380 160 0 0 {name=l596 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4420 190 0 0 {name=l597 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 160 0 0 {name=l598 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 320 0 0 {name=MRN4_3 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 290 0 0 {name=l599 sig_type=std_logic lab=RQ3}
C {devices/lab_pin.sym} 4380 320 0 0 {name=l600 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4420 350 0 0 {name=l601 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 320 0 0 {name=l602 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 480 0 0 {name=MRN5_3 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 450 0 0 {name=l603 sig_type=std_logic lab=RQ3}
C {devices/lab_pin.sym} 4380 480 0 0 {name=l604 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4420 510 0 0 {name=l605 sig_type=std_logic lab=RB3}
C {devices/lab_pin.sym} 4420 480 0 0 {name=l606 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 640 0 0 {name=CRBB_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 610 0 0 {name=l607 sig_type=std_logic lab=RB3}
C {devices/lab_pin.sym} 4400 670 0 0 {name=l608 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4400 800 0 0 {name=MRP3_3 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4420 770 0 0 {name=l609 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l610 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4420 830 0 0 {name=l611 sig_type=std_logic lab=RQ3}
C {devices/lab_pin.sym} 4420 800 0 0 {name=l612 sig_type=std_logic lab=VDDM}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4400 960 0 0 {name=MRP4_3 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4420 930 0 0 {name=l613 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4380 960 0 0 {name=l614 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4420 990 0 0 {name=l615 sig_type=std_logic lab=RQ3}
C {devices/lab_pin.sym} 4420 960 0 0 {name=l616 sig_type=std_logic lab=VDDM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 1440 0 0 {name=MRP5_3 L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4420 1410 0 0 {name=l617 sig_type=std_logic lab=RQ3}
C {devices/lab_pin.sym} 4380 1440 0 0 {name=l618 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 4420 1470 0 0 {name=l619 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 1440 0 0 {name=l620 sig_type=std_logic lab=VDDM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 1120 0 0 {name=CRQW_3 model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 1090 0 0 {name=l621 sig_type=std_logic lab=RQ3}
C {devices/lab_pin.sym} 4400 1150 0 0 {name=l622 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 1280 0 0 {name=CRBW_3 model=cap_mim_m3_1 W=2.44 L=2.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 1250 0 0 {name=l623 sig_type=std_logic lab=RB3}
C {devices/lab_pin.sym} 4400 1310 0 0 {name=l624 sig_type=std_logic lab=VSS}
T {copy 3} 4460 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MRD0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l625 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l626 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l627 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l628 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 160 0 0 {name=MRD1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l629 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2480 160 0 0 {name=l630 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 190 0 0 {name=l631 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l632 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=MRD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 290 0 0 {name=l633 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2480 320 0 0 {name=l634 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l635 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l636 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 480 0 0 {name=MRD3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 450 0 0 {name=l637 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2480 480 0 0 {name=l638 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 510 0 0 {name=l639 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l640 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 640 0 0 {name=MRD4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 610 0 0 {name=l641 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2480 640 0 0 {name=l642 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 670 0 0 {name=l643 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 640 0 0 {name=l644 sig_type=std_logic lab=VSS}
T {N8 drains of five more words: with the three replica N8, the eight of an RBL} 2630 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1120 0 0 {name=MSG L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1090 0 0 {name=l645 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 1120 0 0 {name=l646 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2520 1150 0 0 {name=l647 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 1120 0 0 {name=l648 sig_type=std_logic lab=VSS}
T {sense amplifier input device} 2630 1100 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1280 0 0 {name=CRB model=cap_mim_m3_1 W=3.62 L=3.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1250 0 0 {name=l649 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 2500 1310 0 0 {name=l650 sig_type=std_logic lab=VSS}
T {28.5 fF: RBL wiring 41.5 fF less the detector gates, so DRBL carries the 46.6 fF of RBL at tt} 2630 1260 0 0 0.18 0.18 {}
T {VDDM: swing detector and SAE} 2960 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MPDT L=0.35 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l395 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l396 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l397 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l398 sig_type=std_logic lab=VDDM}
T {lvt 3.0/0.35: trips once DRBL is 0.5 to 0.6 V down; a wider or longer pair loads DRBL and fires later} 3130 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MNDT L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l399 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l400 sig_type=std_logic lab=DRBL}
C {devices/lab_pin.sym} 3020 190 0 0 {name=l401 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 160 0 0 {name=l402 sig_type=std_logic lab=VSS}
T {L=1: weak, and weaker as DRBL falls} 3130 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 320 0 0 {name=MPSG0 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 0 0 {name=l403 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l404 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 3020 350 0 0 {name=l405 sig_type=std_logic lab=SAEB}
C {devices/lab_pin.sym} 3020 320 0 0 {name=l406 sig_type=std_logic lab=VDDM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 480 0 0 {name=MPSG1 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 450 0 0 {name=l407 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2980 480 0 0 {name=l408 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 3020 510 0 0 {name=l409 sig_type=std_logic lab=SAEB}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l410 sig_type=std_logic lab=VDDM}
T {lvt 1.0: resets SAEB and its 25 fF at CLK fall} 3130 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 640 0 0 {name=MNSG0 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 610 0 0 {name=l411 sig_type=std_logic lab=SAEB}
C {devices/lab_pin.sym} 2980 640 0 0 {name=l412 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 3020 670 0 0 {name=l413 sig_type=std_logic lab=SG_x1}
C {devices/lab_pin.sym} 3020 640 0 0 {name=l414 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MNSG1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 0 {name=l415 sig_type=std_logic lab=SG_x1}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l416 sig_type=std_logic lab=CLKM}
C {devices/lab_pin.sym} 3020 830 0 0 {name=l417 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 800 0 0 {name=l418 sig_type=std_logic lab=VSS}
T {1.68: low trip for the slow DET; DET on top, it arrives last} 3130 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 960 0 0 {name=MPSD L=0.35 W=8.0 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l419 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 2980 960 0 0 {name=l420 sig_type=std_logic lab=SAEB}
C {devices/lab_pin.sym} 3020 990 0 0 {name=l421 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 3020 960 0 0 {name=l422 sig_type=std_logic lab=VDDM}
T {lvt 8.0: about 90 fF of SAE across 8 columns} 3130 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1120 0 0 {name=MNSD L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1090 0 0 {name=l423 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 2980 1120 0 0 {name=l424 sig_type=std_logic lab=SAEB}
C {devices/lab_pin.sym} 3020 1150 0 0 {name=l425 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 1120 0 0 {name=l426 sig_type=std_logic lab=VSS}
T {pulls SAE low at CLK fall} 3130 1100 0 0 0.18 0.18 {}
