Revlo column bench: a 0 and a 1 written into each of the eight cells and read back, on the column alone
.include build/column/revlo_ls.spice
.param vdd=1.2 vddl=1.8
.param t0=20n period=20n half=10n

vvddm vddm 0 {vdd}
vvddl vddl 0 {vddl}

* VREF through 1 kOhm
vvref vref_s 0 {vdd-0.15}
rvref vref_s vref 1k

* clock, write enable and data on VDDL kit buffers
* cycles 0-7 write word c with c mod 2, 8-15 read, 16-23 write the inverse, 24-31 read
vs_clk s_clk 0 pulse(0 {vddl} {t0+half} 100p 100p {half-0.1n} {period})
vs_wr s_wr 0 pulse(0 {vddl} {t0+1n} 100p 100p {8*period-0.1n} {16*period})
vs_d s_d 0 pwl(0 0 41n 0 41.1n {vddl} 61n {vddl} 61.1n 0 81n 0 81.1n {vddl} 101n {vddl}
+ 101.1n 0 121n 0 121.1n {vddl} 141n {vddl} 141.1n 0 161n 0 161.1n {vddl} 181n {vddl} 181.1n 0
+ 341n 0 341.1n {vddl} 361n {vddl} 361.1n 0 381n 0 381.1n {vddl} 401n {vddl} 401.1n 0 421n 0
+ 421.1n {vddl} 441n {vddl} 441.1n 0 461n 0 461.1n {vddl} 481n {vddl} 481.1n 0)
xbclk s_clk 0 0 vddl vddl clk sky130_fd_sc_hd__buf_4
xbwr s_wr 0 0 vddl vddl wr sky130_fd_sc_hd__buf_2
xbd s_d 0 0 vddl vddl d sky130_fd_sc_hd__buf_2

* wordlines: 0.3 ns after CLK rises, 0.2 ns after it falls, as the decoder gives them
vs_wwl0 s_wwl0 0 pulse(0 {vddl} {t0+0*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_wwl1 s_wwl1 0 pulse(0 {vddl} {t0+1*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_wwl2 s_wwl2 0 pulse(0 {vddl} {t0+2*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_wwl3 s_wwl3 0 pulse(0 {vddl} {t0+3*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_wwl4 s_wwl4 0 pulse(0 {vddl} {t0+4*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_wwl5 s_wwl5 0 pulse(0 {vddl} {t0+5*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_wwl6 s_wwl6 0 pulse(0 {vddl} {t0+6*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_wwl7 s_wwl7 0 pulse(0 {vddl} {t0+7*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_rwl0 s_rwl0 0 pulse(0 {vddl} {t0+8*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_rwl1 s_rwl1 0 pulse(0 {vddl} {t0+9*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_rwl2 s_rwl2 0 pulse(0 {vddl} {t0+10*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_rwl3 s_rwl3 0 pulse(0 {vddl} {t0+11*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_rwl4 s_rwl4 0 pulse(0 {vddl} {t0+12*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_rwl5 s_rwl5 0 pulse(0 {vddl} {t0+13*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_rwl6 s_rwl6 0 pulse(0 {vddl} {t0+14*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
vs_rwl7 s_rwl7 0 pulse(0 {vddl} {t0+15*period+half+0.3n} 100p 100p {half-0.2n} {16*period})
xbwwl0 s_wwl0 0 0 vddl vddl wwl0 sky130_fd_sc_hd__buf_2
xbwwl1 s_wwl1 0 0 vddl vddl wwl1 sky130_fd_sc_hd__buf_2
xbwwl2 s_wwl2 0 0 vddl vddl wwl2 sky130_fd_sc_hd__buf_2
xbwwl3 s_wwl3 0 0 vddl vddl wwl3 sky130_fd_sc_hd__buf_2
xbwwl4 s_wwl4 0 0 vddl vddl wwl4 sky130_fd_sc_hd__buf_2
xbwwl5 s_wwl5 0 0 vddl vddl wwl5 sky130_fd_sc_hd__buf_2
xbwwl6 s_wwl6 0 0 vddl vddl wwl6 sky130_fd_sc_hd__buf_2
xbwwl7 s_wwl7 0 0 vddl vddl wwl7 sky130_fd_sc_hd__buf_2
xbrwl0 s_rwl0 0 0 vddl vddl rwl0 sky130_fd_sc_hd__buf_2
xbrwl1 s_rwl1 0 0 vddl vddl rwl1 sky130_fd_sc_hd__buf_2
xbrwl2 s_rwl2 0 0 vddl vddl rwl2 sky130_fd_sc_hd__buf_2
xbrwl3 s_rwl3 0 0 vddl vddl rwl3 sky130_fd_sc_hd__buf_2
xbrwl4 s_rwl4 0 0 vddl vddl rwl4 sky130_fd_sc_hd__buf_2
xbrwl5 s_rwl5 0 0 vddl vddl rwl5 sky130_fd_sc_hd__buf_2
xbrwl6 s_rwl6 0 0 vddl vddl rwl6 sky130_fd_sc_hd__buf_2
xbrwl7 s_rwl7 0 0 vddl vddl rwl7 sky130_fd_sc_hd__buf_2

* SAE on VDDM, as the timer drives it: a kit AND of a tick in every cycle and the read phases.
* The tick is fixed at 2.5 ns after CLK; the timer aims at a read-0 RBL 0.6 V down, so the
* bench prints that fall time beside SAE's.
vs_tick s_tick 0 pulse(0 {vdd} {t0+half+2.5n} 100p 100p {half-2.6n} {period})
vs_rd s_rd 0 pulse(0 {vdd} {t0+8*period+1n} 100p 100p {8*period-0.1n} {16*period})
xsae s_tick s_rd 0 0 vddm vddm sae sky130_fd_sc_hd__and2_2

xcol wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ clk wr d vref sae so sob vddm 0 revlo_column

* next stage: level shifter on a kit buffer and 20 fF
xls so sob q vddl 0 revlo_ls
xlq q 0 0 vddl vddl qb sky130_fd_sc_hd__buf_2
cq q 0 20f

* start: each cell holds the inverse of its first write
.ic v(xcol.xb0.q)={vdd} v(xcol.xb0.qb1)=0 v(xcol.xb0.qb2)=0
.ic v(xcol.xb1.q)=0 v(xcol.xb1.qb1)={vdd} v(xcol.xb1.qb2)={vdd}
.ic v(xcol.xb2.q)={vdd} v(xcol.xb2.qb1)=0 v(xcol.xb2.qb2)=0
.ic v(xcol.xb3.q)=0 v(xcol.xb3.qb1)={vdd} v(xcol.xb3.qb2)={vdd}
.ic v(xcol.xb4.q)={vdd} v(xcol.xb4.qb1)=0 v(xcol.xb4.qb2)=0
.ic v(xcol.xb5.q)=0 v(xcol.xb5.qb1)={vdd} v(xcol.xb5.qb2)={vdd}
.ic v(xcol.xb6.q)={vdd} v(xcol.xb6.qb1)=0 v(xcol.xb6.qb2)=0
.ic v(xcol.xb7.q)=0 v(xcol.xb7.qb1)={vdd} v(xcol.xb7.qb2)={vdd}
.nodeset v(xls.n1)={vddl} v(xls.n2)=0

.tran 20p 680n 0 0.2n

.control
save v(vddm) v(so) v(sob) v(sae) v(clk) v(xcol.rbl) v(xcol.xsa.ref) v(xcol.wbl) v(q)
run

* reads: word w of phase p at cycle 8 + w + 16p, strobed 0.5 ns before CLK falls
let vhalf = v(vddm)[0] / 2
let pattern_errors = 0
let rbl_level = v(vddm)[0] - 0.6
let sae_ns = 0
let rbl_fall_ns = 0
let k = 0
while k < 16
  let phase = floor(k / 8)
  let word = k - 8 * phase
  let expect = abs(phase - (word - 2 * floor(word / 2)))
  let t_strobe = 20n + (8 + word + 16 * phase) * 20n + 19.5n
  meas tran so_k find v(so) at=$&t_strobe
  meas tran sob_k find v(sob) at=$&t_strobe
  let one = (so_k gt vhalf) * (sob_k lt vhalf)
  let zero = (sob_k gt vhalf) * (so_k lt vhalf)
  let right = expect * one + (1 - expect) * zero
  let pattern_errors = pattern_errors + 1 - right

  * SAE and, on a read 0, the RBL fall
  let t_clk = 20n + (8 + word + 16 * phase) * 20n + 10n
  let t_end = t_clk + 9.5n
  meas tran sae_k when v(sae)=$&vhalf rise=1 from=$&t_clk to=$&t_end
  let delay = (sae_k - t_clk) * 1e9
  if delay gt sae_ns
    let sae_ns = delay
  end
  if expect eq 0
    meas tran rbl_k when v(xcol.rbl)=$&rbl_level fall=1 from=$&t_clk to=$&t_end
    let delay = (rbl_k - t_clk) * 1e9
    if delay gt rbl_fall_ns
      let rbl_fall_ns = delay
    end
  end
  echo "read word $&word expect $&expect so $&so_k sob $&sob_k"
  let k = k + 1
end
print pattern_errors rbl_fall_ns sae_ns
quit
.endc
.end
