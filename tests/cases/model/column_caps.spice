* test netlist: a column subcircuit with extracted capacitors, written for tests/model.test
.subckt other WWL0 SAE
Cw0 WWL0 VSS 1e-12
.ends
.subckt revlo_column WWL0 RWL0 CLK WR D VREF SAE SO SOB VDDM VSS
M1 SO SAE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
Cw0 WWL0 VSS 2.5e-15
Cw1 WWL0 xb0_q 0.5f
Cw2 RWL0 VSS 1.25e-15
Cw3 CLK VSS 4e-15
Cw4 CLK WR 1e-15
Cw5 WR VSS 3e-15
Cw6 D VSS 2e-15
Cw7 VREF VSS 1.5e-15
Cw8 SAE VSS 0.004p
Cw9 VSS VDDM 9e-15
.ends revlo_column
