* charge.test stimulus: six cycles, w 0 aa, r 0, w 1 0f, r 1, w 2 f0, r 1
vs_clk s_clk 0 pwl(0.0000n 0 10.0000n 0 10.1000n {vddl} 20.0000n {vddl} 20.1000n 0 30.0000n 0 30.1000n {vddl} 40.0000n {vddl} 40.1000n 0 50.0000n 0 50.1000n {vddl} 60.0000n {vddl} 60.1000n 0 70.0000n 0 70.1000n {vddl} 80.0000n {vddl} 80.1000n 0 90.0000n 0 90.1000n {vddl} 100.0000n {vddl} 100.1000n 0 110.0000n 0 110.1000n {vddl} 120.0000n {vddl} 120.1000n 0)
vs_a2 s_a2 0 pwl(0.0000n 0)
vs_a1 s_a1 0 pwl(0.0000n 0 81.0000n 0 81.1000n {vddl} 101.0000n {vddl} 101.1000n 0)
vs_a0 s_a0 0 pwl(0.0000n 0 41.0000n 0 41.1000n {vddl} 81.0000n {vddl} 81.1000n 0 101.0000n 0 101.1000n {vddl})
vs_d7 s_d7 0 pwl(0.0000n 0 1.0000n 0 1.1000n {vddl} 41.0000n {vddl} 41.1000n 0 81.0000n 0 81.1000n {vddl})
vs_d6 s_d6 0 pwl(0.0000n 0 81.0000n 0 81.1000n {vddl})
vs_d5 s_d5 0 pwl(0.0000n 0 1.0000n 0 1.1000n {vddl} 41.0000n {vddl} 41.1000n 0 81.0000n 0 81.1000n {vddl})
vs_d4 s_d4 0 pwl(0.0000n 0 81.0000n 0 81.1000n {vddl})
vs_d3 s_d3 0 pwl(0.0000n 0 1.0000n 0 1.1000n {vddl} 81.0000n {vddl} 81.1000n 0)
vs_d2 s_d2 0 pwl(0.0000n 0 41.0000n 0 41.1000n {vddl} 81.0000n {vddl} 81.1000n 0)
vs_d1 s_d1 0 pwl(0.0000n 0 1.0000n 0 1.1000n {vddl} 81.0000n {vddl} 81.1000n 0)
vs_d0 s_d0 0 pwl(0.0000n 0 41.0000n 0 41.1000n {vddl} 81.0000n {vddl} 81.1000n 0)
vs_we s_we 0 pwl(0.0000n 0 1.0000n 0 1.1000n {vddl} 21.0000n {vddl} 21.1000n 0 41.0000n 0 41.1000n {vddl} 61.0000n {vddl} 61.1000n 0 81.0000n 0 81.1000n {vddl} 101.0000n {vddl} 101.1000n 0)
vs_re s_re 0 pwl(0.0000n 0 21.0000n 0 21.1000n {vddl} 41.0000n {vddl} 41.1000n 0 61.0000n 0 61.1000n {vddl} 81.0000n {vddl} 81.1000n 0 101.0000n 0 101.1000n {vddl})
vs_tm s_tm 0 pwl(0.0000n 0)
.param t_end=120.0000n
.ic v(xdut.xcol0.xb1.q)={vdd} v(xdut.xcol0.xb1.qb1)=0 v(xdut.xcol0.xb1.qb2)=0
.ic v(xdut.xcol1.xb1.q)=0 v(xdut.xcol1.xb1.qb1)={vdd} v(xdut.xcol1.xb1.qb2)={vdd}
.ic v(xdut.xcol2.xb1.q)={vdd} v(xdut.xcol3.xb1.q)=0 v(xdut.xcol4.xb1.q)={vdd} v(xdut.xcol5.xb1.q)=0
.ic v(xdut.xcol6.xb1.q)={vdd} v(xdut.xcol7.xb1.q)=0
