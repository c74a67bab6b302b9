* revlo_column: one bit column, eight cells, precharge and write driver, sense amplifier

.subckt revlo_column WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ CLK WR D VREF SAE SO SOB VDDM VSS
xb0 WWL0 RWL0 WBL RBL VDDM VSS revlo_bitcell
xb1 WWL1 RWL1 WBL RBL VDDM VSS revlo_bitcell
xb2 WWL2 RWL2 WBL RBL VDDM VSS revlo_bitcell
xb3 WWL3 RWL3 WBL RBL VDDM VSS revlo_bitcell
xb4 WWL4 RWL4 WBL RBL VDDM VSS revlo_bitcell
xb5 WWL5 RWL5 WBL RBL VDDM VSS revlo_bitcell
xb6 WWL6 RWL6 WBL RBL VDDM VSS revlo_bitcell
xb7 WWL7 RWL7 WBL RBL VDDM VSS revlo_bitcell
xpw CLK WR D RBL WBL VDDM VSS revlo_prewd
xsa RBL VREF SAE SO SOB CLK VDDM VSS revlo_sa
.ends revlo_column
