v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {revlo_prewd: one per column, on VDDM. RBL precharges while CLK is low; WBL is driven to D while CLK is high
and WR is high, else held at 0 V, so that A idles near 0 V in a stored 0. Each VDDL input (CLK, WR, D) drives one VDDM inverter first.
VDDM p-channel devices are pfet_01v8 at L=0.2: at ff/70C L=0.15 leaks 6 nA/um, L=0.2 25 pA/um, and these
devices count in the array leakage row.} -700 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -650 -500 0 0 {name=p_CLK lab=CLK}
C {devices/ipin.sym} -650 -470 0 0 {name=p_WR lab=WR}
C {devices/ipin.sym} -650 -440 0 0 {name=p_D lab=D}
C {devices/iopin.sym} -650 -410 0 0 {name=p_RBL lab=RBL}
C {devices/iopin.sym} -650 -380 0 0 {name=p_WBL lab=WBL}
C {devices/iopin.sym} -650 -350 0 0 {name=p_VDDM lab=VDDM}
C {devices/iopin.sym} -650 -320 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPC1 L=0.2 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l_MPC1_20-30 lab=VDDM}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l_MPC1_-200 lab=CLK}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l_MPC1_2030 lab=CLKB}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l_MPC1_200 lab=VDDM}
T {first VDDM inverter of CLK; VDDL-high input leaves it off} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l_MNC1_20-30 lab=CLKB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l_MNC1_-200 lab=CLK}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l_MNC1_2030 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_MNC1_200 lab=VSS}
T {} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MPC2 L=0.2 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l_MPC2_20-30 lab=VDDM}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l_MPC2_-200 lab=CLKB}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l_MPC2_2030 lab=CLKM}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l_MPC2_200 lab=VDDM}
T {CLKM = CLK on VDDM; drives the precharge gate and one NAND input. CLKB and CLKM switch every cycle in all eight columns, so each fF here is 0.5 uA of the power row} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l_MNC2_20-30 lab=CLKM}
C {devices/lab_pin.sym} -20 50 0 0 {name=l_MNC2_-200 lab=CLKB}
C {devices/lab_pin.sym} 20 80 0 1 {name=l_MNC2_2030 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l_MNC2_200 lab=VSS}
T {} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPW1 L=0.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_MPW1_20-30 lab=VDDM}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_MPW1_-200 lab=WR}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MPW1_2030 lab=WRB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MPW1_200 lab=VDDM}
T {first VDDM inverter of WR} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNW1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_MNW1_20-30 lab=WRB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_MNW1_-200 lab=WR}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_MNW1_2030 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_MNW1_200 lab=VSS}
T {} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPW2 L=0.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l_MPW2_20-30 lab=VDDM}
C {devices/lab_pin.sym} -20 450 0 0 {name=l_MPW2_-200 lab=WRB}
C {devices/lab_pin.sym} 20 480 0 1 {name=l_MPW2_2030 lab=WRM}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_MPW2_200 lab=VDDM}
T {WRM = WR on VDDM} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNW2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l_MNW2_20-30 lab=WRM}
C {devices/lab_pin.sym} -20 550 0 0 {name=l_MNW2_-200 lab=WRB}
C {devices/lab_pin.sym} 20 580 0 1 {name=l_MNW2_2030 lab=VSS}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_MNW2_200 lab=VSS}
T {} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPD1 L=0.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l_MPD1_20-30 lab=VDDM}
C {devices/lab_pin.sym} -20 700 0 0 {name=l_MPD1_-200 lab=D}
C {devices/lab_pin.sym} 20 730 0 1 {name=l_MPD1_2030 lab=DB}
C {devices/lab_pin.sym} 20 700 0 1 {name=l_MPD1_200 lab=VDDM}
T {first VDDM inverter of D} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_MND1_20-30 lab=DB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_MND1_-200 lab=D}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_MND1_2030 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_MND1_200 lab=VSS}
T {} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPRE L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l_MPRE_20-30 lab=VDDM}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l_MPRE_-200 lab=CLKM}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l_MPRE_2030 lab=RBL}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l_MPRE_200 lab=VDDM}
T {precharge: restores a 20 fF RBL from 0 within the low phase at ss; on in hold, so its L=0.15 leakage never flows} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPN1 L=0.2 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_MPN1_20-30 lab=VDDM}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MPN1_-200 lab=CLKM}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MPN1_2030 lab=WBN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MPN1_200 lab=VDDM}
T {NAND3 pull-ups: W=1; they only end a write-1 when CLK falls, and every input's gate charge counts each cycle} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPN2 L=0.2 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l_MPN2_20-30 lab=VDDM}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MPN2_-200 lab=WRM}
C {devices/lab_pin.sym} 620 130 0 1 {name=l_MPN2_2030 lab=WBN}
C {devices/lab_pin.sym} 620 100 0 1 {name=l_MPN2_200 lab=VDDM}
T {} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPN3 L=0.2 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_MPN3_20-30 lab=VDDM}
C {devices/lab_pin.sym} 580 200 0 0 {name=l_MPN3_-200 lab=DM}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_MPN3_2030 lab=WBN}
C {devices/lab_pin.sym} 620 200 0 1 {name=l_MPN3_200 lab=VDDM}
T {} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MNN1 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 1 {name=l_MNN1_20-30 lab=WBN}
C {devices/lab_pin.sym} 580 350 0 0 {name=l_MNN1_-200 lab=CLKM}
C {devices/lab_pin.sym} 620 380 0 1 {name=l_MNN1_2030 lab=N1}
C {devices/lab_pin.sym} 620 350 0 1 {name=l_MNN1_200 lab=VSS}
T {NAND3 stack, W=2 for three in series into the 40 fF of the WBL driver gates} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MNN2 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l_MNN2_20-30 lab=N1}
C {devices/lab_pin.sym} 580 450 0 0 {name=l_MNN2_-200 lab=WRM}
C {devices/lab_pin.sym} 620 480 0 1 {name=l_MNN2_2030 lab=N2}
C {devices/lab_pin.sym} 620 450 0 1 {name=l_MNN2_200 lab=VSS}
T {} 660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MNN3 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 1 {name=l_MNN3_20-30 lab=N2}
C {devices/lab_pin.sym} 580 550 0 0 {name=l_MNN3_-200 lab=DM}
C {devices/lab_pin.sym} 620 580 0 1 {name=l_MNN3_2030 lab=VSS}
C {devices/lab_pin.sym} 620 550 0 1 {name=l_MNN3_200 lab=VSS}
T {} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPB1 L=0.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_MPB1_20-30 lab=VDDM}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MPB1_-200 lab=DB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_MPB1_2030 lab=DM}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_MPB1_200 lab=VDDM}
T {DM = D on VDDM, third NAND input} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l_MNB1_20-30 lab=DM}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l_MNB1_-200 lab=DB}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l_MNB1_2030 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l_MNB1_200 lab=VSS}
T {} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPB2 L=0.2 W=16.0 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l_MPB2_20-30 lab=VDDM}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l_MPB2_-200 lab=WBN}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l_MPB2_2030 lab=WBL}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l_MPB2_200 lab=VDDM}
T {WBL driver up: 16 um charges the written cell's CA through N6 in 5.2 ns at ss 1.14 V (24 um: 4.1 ns, 0.03 pC more a write-1 at tt); L=0.2 keeps its idle leakage under 0.5 nA at ff 70C} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNB2 L=0.15 W=8.0 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l_MNB2_20-30 lab=WBL}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_MNB2_-200 lab=WBN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_MNB2_2030 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l_MNB2_200 lab=VSS}
T {WBL driver down: holds WBL at 0 V in idle; 8 um sinks the written cell's CA through N6 against P5 in 4.4 ns at ss (4 um took 7.5 ns with MIM on A)} 1260 390 0 0 0.2 0.2 {}
