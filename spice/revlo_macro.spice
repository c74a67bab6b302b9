* revlo_macro: the 64-bit SRAM macro, 8 words x 8 bits
.include revlo_column.spice
.include revlo_logic.spice

.subckt revlo_macro CLK A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0 WE RE TM VREF
+ Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 DONE FAIL FA2 FA1 FA0 VDDM VDDL VSS
* clock buffer on VDDL: drives the decoder's 16 last NANDs, the timer, 8 prewd,
* 8 sense amplifiers and the logic
xckb CLK VSS VSS VDDL VDDL CLKI sky130_fd_sc_hd__buf_8
xlogic CLKI TM A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0 WE RE Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ AI2 AI1 AI0 DI7 DI6 DI5 DI4 DI3 DI2 DI1 DI0 RD WR DONE FAIL FA2 FA1 FA0 VDDL VSS revlo_logic
xdec AI2 AI1 AI0 CLKI RD WR RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 VDDL VSS revlo_decoder
xtim CLKI RD SAE VDDL VDDM VSS revlo_timer

* Wire loads across the eight 12.5 um columns, as kit MIM: 2 fF/um2 on (W + 0.15) x (L + 0.15).
* Each is a track of the column's own metal2 run the full width in a copy of the drawn column
* (REVLO_FULL_TRACKS="RWL WWL SAE VREF WR" make layout) and extracted, less the stub that the
* column's extraction already holds, times eight. The word lines are those of word 3, which has
* cells on both sides.
*   RWL     8 x (2.641 - 0.392) fF    18.0 fF
*   WWL     8 x (2.447 - 0.564) fF    15.1 fF
*   SAE     8 x (6.321 - 3.587) fF    21.9 fF
*   VREF    8 x (2.442 - 0.691) fF    14.0 fF
*   WR      8 x (5.405 - 2.439) fF, and 150 um up the decoder's last NANDs at 0.129 fF/um   43.1 fF
*   CLKI    100 um along the columns and 150 um up the decoder at 0.129 fF/um          32.3 fF
* The 0.129 fF/um is what the WR track gains per um across the column.
xcclk CLKI VSS sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1
xcwr WR VSS sky130_fd_pr__cap_mim_m3_1 W=4.49 L=4.49 MF=1
xcsae SAE VSS sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
xcvref VREF VSS sky130_fd_pr__cap_mim_m3_1 W=2.50 L=2.50 MF=1
xcr0 RWL0 VSS sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85 MF=1
xcw0 WWL0 VSS sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1
xcr1 RWL1 VSS sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85 MF=1
xcw1 WWL1 VSS sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1
xcr2 RWL2 VSS sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85 MF=1
xcw2 WWL2 VSS sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1
xcr3 RWL3 VSS sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85 MF=1
xcw3 WWL3 VSS sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1
xcr4 RWL4 VSS sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85 MF=1
xcw4 WWL4 VSS sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1
xcr5 RWL5 VSS sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85 MF=1
xcw5 WWL5 VSS sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1
xcr6 RWL6 VSS sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85 MF=1
xcw6 WWL6 VSS sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1
xcr7 RWL7 VSS sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85 MF=1
xcw7 WWL7 VSS sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1
xcol0 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 CLKI WR DI0 VREF SAE SO0 SOB0 VDDM VSS revlo_column
xcol1 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 CLKI WR DI1 VREF SAE SO1 SOB1 VDDM VSS revlo_column
xcol2 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 CLKI WR DI2 VREF SAE SO2 SOB2 VDDM VSS revlo_column
xcol3 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 CLKI WR DI3 VREF SAE SO3 SOB3 VDDM VSS revlo_column
xcol4 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 CLKI WR DI4 VREF SAE SO4 SOB4 VDDM VSS revlo_column
xcol5 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 CLKI WR DI5 VREF SAE SO5 SOB5 VDDM VSS revlo_column
xcol6 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 CLKI WR DI6 VREF SAE SO6 SOB6 VDDM VSS revlo_column
xcol7 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 CLKI WR DI7 VREF SAE SO7 SOB7 VDDM VSS revlo_column
xls0 SO0 SOB0 Q0 VDDL VSS revlo_ls
xls1 SO1 SOB1 Q1 VDDL VSS revlo_ls
xls2 SO2 SOB2 Q2 VDDL VSS revlo_ls
xls3 SO3 SOB3 Q3 VDDL VSS revlo_ls
xls4 SO4 SOB4 Q4 VDDL VSS revlo_ls
xls5 SO5 SOB5 Q5 VDDL VSS revlo_ls
xls6 SO6 SOB6 Q6 VDDL VSS revlo_ls
xls7 SO7 SOB7 Q7 VDDL VSS revlo_ls
.ends revlo_macro
