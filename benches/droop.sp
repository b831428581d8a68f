droop: clock held for three periods while cells hold a full-scale dc input
.include $ROOT/benches/harness.inc
.include $ROOT/benches/ring.inc

* clock stops after the edges at 52.5 and 137.5 ns, for three periods each
vclk1 clk_src clk_2 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n 11)
vclk2 clk_2 clk_3 pulse(0 {vdd} 72.5n 50p 50p 2.45n 5n 14)
vclk3 clk_3 0 pulse(0 {vdd} 157.5n 50p 50p 2.45n 5n 8)
vrst rst_src 0 pwl(0 0 11n 0 11.05n {vdd})

* positive full scale, then negative from 80 ns, a whole rotation before the reference
* read-outs of the second stall, so they carry no memory of the step
vvd vd 0 pwl(0 0.3 80n 0.3 80.1n -0.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb)
tran 50p 194n
wrdata droop.txt v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb)
.endc
.end
