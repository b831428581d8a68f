* coherent sine at bin fin_bin of 64, reset released at 11 ns, 8 discarded and 64 counted outputs
.param vin_pp=0.4 fin_bin=31
.include $ROOT/benches/harness.inc

vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vrst rst_src 0 pwl(0 0 11n 0 11.05n {vdd})
bvd vd 0 v = 0.5*vin_pp*sin(2*pi*fin_bin/64*200meg*time)

* carries the bin into the waveform file for the post script
vbin bin 0 {fin_bin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb) v(bin)
tran 50p 369n
wrdata sfdr.txt v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb) v(bin)
.endc
