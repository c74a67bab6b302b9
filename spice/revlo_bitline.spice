* revlo_bitline: the drawn column's bit-line wiring, for columns built on the schematic leaves
* (the extraction of layout/revlo_column.tcl carries it already). Each value is all the
* capacitance that `signoff extract signoff/revlo_column.toml revlo_column` puts on the net, to
* ground and to every other net, as kit MIM at 2 fF/um2 on (W + 0.15) x (L + 0.15).
.subckt revlo_bitline RBL WBL VSS
* RBL wiring 25.7 fF: REF in the sense amplifier is loaded to match it
xcrbl RBL VSS sky130_fd_pr__cap_mim_m3_1 W=3.43 L=3.43 MF=1
* WBL wiring 37.9 fF
xcwbl WBL VSS sky130_fd_pr__cap_mim_m3_1 W=4.20 L=4.20 MF=1
.ends revlo_bitline
