Revlo level shifter bench: set 1, stopped idle, set 0, stopped idle; hold levels and SO to Q delays
.param vdd=1.2 vddl=1.8
.param t_idle=1
vvddm vddm 0 {vdd}
vvddl vddl 0 {vddl}

* SO and SOB from VDDM inverters sized like the sense amplifier's MPO1/MNO1, MPO2/MNO2 (low-Vt
* p-channel 1.26/0.35). Their inputs (X and XB) are high in idle and pulsed low for 5 ns with
* 100 ps edges. Reads: 1 at 2 ns and 0 at 20 ns (the delays), 1 at 40 ns, then the idle, 0, and
* the idle again.
vs_x x 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd})
vs_xb xb 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd}
+ {t_idle+2n} {vdd} {t_idle+2.1n} 0 {t_idle+7n} 0 {t_idle+7.1n} {vdd})
xpo1 so x vddm vddm sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xno1 so x 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo2 sob xb vddm vddm sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xno2 sob xb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xls so sob q vddl 0 revlo_ls

* load: a kit buffer and 20 fF
xlq q 0 0 vddl vddl ql sky130_fd_sc_hd__buf_2
cq q 0 20f

* start from a held 0, released at t = 0
.ic v(xls.n1)={vddl} v(xls.n2)=0

* Nothing switches through the idles, so the step may grow to 10 ms there. Gear, because the
* trapezoidal rule rang on a floating latch node (the shifter before its keepers) at such steps.
.option method=gear
.tran 10p {2*t_idle} 0 10m
.save v(x) v(xb) v(so) v(sob) v(q) v(xls.n1) v(xls.n2)

* SO to Q and SOB to Q, 50% to 50%; and from the driving inverter's input, which also counts
* the shifter's load on SO
.meas tran so_q_rise trig v(so) val={vdd/2} rise=1 targ v(q) val={vddl/2} rise=1
.meas tran sob_q_fall trig v(sob) val={vdd/2} rise=1 targ v(q) val={vddl/2} fall=1
.meas tran x_q_rise trig v(x) val={vdd/2} fall=1 targ v(q) val={vddl/2} rise=1
.meas tran xb_q_fall trig v(xb) val={vdd/2} fall=1 targ v(q) val={vddl/2} fall=1
.meas tran so_q_rise_ns param='so_q_rise*1e9'
.meas tran sob_q_fall_ns param='sob_q_fall*1e9'
.meas tran x_q_rise_ns param='x_q_rise*1e9'
.meas tran xb_q_fall_ns param='xb_q_fall*1e9'

* hold: Q and the latch at the end of each idle, and Q's worst through it
.meas tran q_hold1 find v(q) at={t_idle}
.meas tran n1_hold1 find v(xls.n1) at={t_idle}
.meas tran n2_hold1 find v(xls.n2) at={t_idle}
.meas tran q_min1 min v(q) from=60n to={t_idle}
.meas tran q_hold0 find v(q) at={2*t_idle}
.meas tran n1_hold0 find v(xls.n1) at={2*t_idle}
.meas tran n2_hold0 find v(xls.n2) at={2*t_idle}
.meas tran q_max0 max v(q) from={t_idle+30n} to={2*t_idle}
.end
