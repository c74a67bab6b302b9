* Revlo model hold runs: one extracted column in hold, simulated by benches/model_run.tcl

vvddmc vddmc 0 {vdd}
vvref vref 0 {vdd-0.15}
vlow low 0 0

* CLK low: RBL precharged, WBL at 0 V; every wordline low, SAE low
xcol low low low low low low low low low low low low low low low low
+ low low low vref low so sob vddmc 0 revlo_column
cso so 0 1f
csob sob 0 1f

* even words hold 1, odd words 0; Q, QB1 and QB2 held through the operating point, A and B
* nodesets low on the floating side
.ic v(xcol.xb0_q)={vdd} v(xcol.xb0_qb1)=0 v(xcol.xb0_qb2)=0
.ic v(xcol.xb1_q)=0 v(xcol.xb1_qb1)={vdd} v(xcol.xb1_qb2)={vdd}
.ic v(xcol.xb2_q)={vdd} v(xcol.xb2_qb1)=0 v(xcol.xb2_qb2)=0
.ic v(xcol.xb3_q)=0 v(xcol.xb3_qb1)={vdd} v(xcol.xb3_qb2)={vdd}
.ic v(xcol.xb4_q)={vdd} v(xcol.xb4_qb1)=0 v(xcol.xb4_qb2)=0
.ic v(xcol.xb5_q)=0 v(xcol.xb5_qb1)={vdd} v(xcol.xb5_qb2)={vdd}
.ic v(xcol.xb6_q)={vdd} v(xcol.xb6_qb1)=0 v(xcol.xb6_qb2)=0
.ic v(xcol.xb7_q)=0 v(xcol.xb7_qb1)={vdd} v(xcol.xb7_qb2)={vdd}
.nodeset v(xcol.xb0_a)={vdd} v(xcol.xb0_b)=0 v(xcol.xb1_a)=0 v(xcol.xb1_b)=0
.nodeset v(xcol.xb2_a)={vdd} v(xcol.xb2_b)=0 v(xcol.xb3_a)=0 v(xcol.xb3_b)=0
.nodeset v(xcol.xb4_a)={vdd} v(xcol.xb4_b)=0 v(xcol.xb5_a)=0 v(xcol.xb5_b)=0
.nodeset v(xcol.xb6_a)={vdd} v(xcol.xb6_b)=0 v(xcol.xb7_a)=0 v(xcol.xb7_b)=0
