* revlo_bitline: the drawn column's bit-line wiring, for columns built on the schematic leaves
* (the extraction of layout/revlo_column.tcl carries it already)
.subckt revlo_bitline RBL WBL VSS
* RBL wiring 41.5 fF: REF in the sense amplifier is loaded to match it
xcrbl RBL VSS sky130_fd_pr__cap_mim_m3_1 W=4.41 L=4.41 MF=1
* WBL wiring 56.4 fF
xcwbl WBL VSS sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16 MF=1
.ends revlo_bitline
