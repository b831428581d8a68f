mismatch: every cell sampled at two dc levels
.include $ROOT/benches/harness.inc
.include $ROOT/benches/ring.inc

* reset released at 11 ns; the input steps after the sampling edge at 52.5 ns, so each
* cell's first sample of the upper level is left out and its second one counted
vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vrst rst_src 0 pwl(0 0 11n 0 11.05n {vdd})
vvd vd 0 pwl(0 -0.25 54n -0.25 54.1n 0.25)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb)
tran 50p 109n
wrdata mismatch.txt v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb)
.endc
.end
