v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {revlo_sa: current-controlled latched sense amplifier, one per column, on VDDM. The inputs RBL and REF sit on a
series n-channel pair under the latch, the tail is SAE, the latch nodes X/XB reset high through p-channel devices.
REF samples VREF while CLK is low onto a node loaded like RBL, and is released with the precharge, so the kick of SAE
is common mode. SO/SOB come from X/XB through matched, equally loaded inverters: both low in reset, one high on
resolution. SO high reads a 1 (RBL above REF).} -700 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -650 -500 0 0 {name=p_RBL lab=RBL}
C {devices/iopin.sym} -650 -470 0 0 {name=p_VREF lab=VREF}
C {devices/ipin.sym} -650 -440 0 0 {name=p_SAE lab=SAE}
C {devices/opin.sym} -650 -410 0 0 {name=p_SO lab=SO}
C {devices/opin.sym} -650 -380 0 0 {name=p_SOB lab=SOB}
C {devices/ipin.sym} -650 -350 0 0 {name=p_CLK lab=CLK}
C {devices/iopin.sym} -650 -320 0 0 {name=p_VDDM lab=VDDM}
C {devices/iopin.sym} -650 -290 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPC1 L=0.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l_MPC1_20-30 lab=VDDM}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l_MPC1_-200 lab=CLK}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l_MPC1_2030 lab=CLKB}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l_MPC1_200 lab=VDDM}
T {first VDDM inverter of CLK} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l_MNC1_20-30 lab=CLKB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l_MNC1_-200 lab=CLK}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l_MNC1_2030 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_MNC1_200 lab=VSS}
T {} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MPC2 L=0.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l_MPC2_20-30 lab=VDDM}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l_MPC2_-200 lab=CLKB}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l_MPC2_2030 lab=CLKM}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l_MPC2_200 lab=VDDM}
T {CLKM = CLK on VDDM; gates the VREF sampling switch} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l_MNC2_20-30 lab=CLKM}
C {devices/lab_pin.sym} -20 50 0 0 {name=l_MNC2_-200 lab=CLKB}
C {devices/lab_pin.sym} 20 80 0 1 {name=l_MNC2_2030 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l_MNC2_200 lab=VSS}
T {} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MSW L=0.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l_MSW_20-30 lab=VREF}
C {devices/lab_pin.sym} -20 250 0 0 {name=l_MSW_-200 lab=CLKM}
C {devices/lab_pin.sym} 20 280 0 1 {name=l_MSW_2030 lab=REF}
C {devices/lab_pin.sym} 20 250 0 1 {name=l_MSW_200 lab=VDDM}
T {VREF sampling switch, on while CLK is low; p-channel passes VREF (VDDM - 0.15 V)} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=CREF W=3.43 L=3.43 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l_CREF_t lab=REF}
C {devices/lab_pin.sym} 0 480 0 1 {name=l_CREF_b lab=VSS}
T {REF load: 25.6 fF kit MIM (area counts W + 0.15 by L + 0.15) for the drawn RBL's 25.7 fF of wire, so that REF and RBL carry alike; a REF 32 fF lighter than RBL (9.2 fF against 41.5) left a -90 mV offset at ss} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN3 L=1.0 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_MN3_20-30 lab=S1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l_MN3_-200 lab=RBL}
C {devices/lab_pin.sym} 620 330 0 1 {name=l_MN3_2030 lab=T}
C {devices/lab_pin.sym} 620 300 0 1 {name=l_MN3_200 lab=VSS}
T {input device on RBL, 1 um2 for sigma(Vos) near 10 mV} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN4 L=1.0 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l_MN4_20-30 lab=S2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l_MN4_-200 lab=REF}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l_MN4_2030 lab=T}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l_MN4_200 lab=VSS}
T {input device on REF, matched to MN3} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MN5 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l_MN5_20-30 lab=T}
C {devices/lab_pin.sym} 880 500 0 0 {name=l_MN5_-200 lab=SAE}
C {devices/lab_pin.sym} 920 530 0 1 {name=l_MN5_2030 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l_MN5_200 lab=VSS}
T {tail, on SAE} 960 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN1 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l_MN1_20-30 lab=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MN1_-200 lab=XB}
C {devices/lab_pin.sym} 620 130 0 1 {name=l_MN1_2030 lab=S1}
C {devices/lab_pin.sym} 620 100 0 1 {name=l_MN1_200 lab=VSS}
T {latch n-channel, off minimum for matching} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN2 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l_MN2_20-30 lab=XB}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l_MN2_-200 lab=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l_MN2_2030 lab=S2}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l_MN2_200 lab=VSS}
T {latch n-channel, matched to MN1} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MP1 L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l_MP1_20-30 lab=VDDM}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l_MP1_-200 lab=XB}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l_MP1_2030 lab=X}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l_MP1_200 lab=VDDM}
T {latch p-channel, lvt: must regenerate at 1.14 V ss 0 C; SA leakage is outside the array row} 660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MP2 L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l_MP2_20-30 lab=VDDM}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l_MP2_-200 lab=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l_MP2_2030 lab=XB}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l_MP2_200 lab=VDDM}
T {matched to MP1} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MP3 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l_MP3_20-30 lab=VDDM}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l_MP3_-200 lab=SAE}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l_MP3_2030 lab=X}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l_MP3_200 lab=VDDM}
T {reset of X while SAE is low} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MP4 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l_MP4_20-30 lab=VDDM}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l_MP4_-200 lab=SAE}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l_MP4_2030 lab=XB}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l_MP4_200 lab=VDDM}
T {reset of XB while SAE is low} 1260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=MPO1 L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l_MPO1_20-30 lab=VDDM}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l_MPO1_-200 lab=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l_MPO1_2030 lab=SO}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l_MPO1_200 lab=VDDM}
T {output inverter: SO high once X falls; matched to MPO2 so X and XB see equal load. lvt at its minimum L: a standard device has little drive at 1.14 V ss 0 C. W 1.26 drives the level shifter input; 0.84 was 0.12 ns slower} 1860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l_MNO1_20-30 lab=SO}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l_MNO1_-200 lab=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l_MNO1_2030 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l_MNO1_200 lab=VSS}
T {} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MPO2 L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l_MPO2_20-30 lab=VDDM}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l_MPO2_-200 lab=XB}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l_MPO2_2030 lab=SOB}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l_MPO2_200 lab=VDDM}
T {matched to MPO1} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNO2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l_MNO2_20-30 lab=SOB}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l_MNO2_-200 lab=XB}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l_MNO2_2030 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l_MNO2_200 lab=VSS}
T {} 1860 290 0 0 0.2 0.2 {}
