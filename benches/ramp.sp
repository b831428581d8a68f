slow ramp: full-scale differential ramp over 52 periods through the four cells
.include $ROOT/benches/harness.inc
.include $ROOT/benches/ring.inc

* clock edges at 2.5 + 5k ns, reset released mid-period at 11 ns
vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vrst rst_src 0 pwl(0 0 11n 0 11.05n {vdd})

* -0.3 V until 110 ns, then up to +0.3 V at 370 ns
* samples are counted from one rotation into the ramp, 119 ns after reset release, because vrd
* settles for about 100 ns and a drift during a ramp reads as a bend of the transfer curve
* 52 periods leave every cell 12 counted samples spread over the range
vvd vd 0 pwl(0 -0.3 110n -0.3 370n 0.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb) v(xdut.vrd)
tran 50p 386n
wrdata ramp.txt v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb) v(xdut.vrd)
.endc
.end
