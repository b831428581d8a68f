carry: the previous output's share in the next sample, from levels each followed by two zero inputs
.include $ROOT/benches/harness.inc
.include $ROOT/benches/ring.inc

* clock edges at 2.5 + 5k ns, reset released mid-period at 16 ns
vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vrst rst_src 0 pwl(0 0 16n 0 16.05n {vdd})

* levels from -0.3 to +0.3 V in 50 mV steps, in the order 5k mod 13, from the edge at 42.5 ns,
* each followed by two zero inputs so that every cell reads zeros after a level
* Each input changes 3 ns before the edge that samples it, before the track starts at ss_cold.
vvd vd 0 pwl(0 0
+ 39.5n 0 39.6n -0.3
+ 44.5n -0.3 44.6n 0
+ 54.5n 0 54.6n -0.05
+ 59.5n -0.05 59.6n 0
+ 69.5n 0 69.6n 0.2
+ 74.5n 0.2 74.6n 0
+ 84.5n 0 84.6n -0.2
+ 89.5n -0.2 89.6n 0
+ 99.5n 0 99.6n 0.05
+ 104.5n 0.05 104.6n 0
+ 114.5n 0 114.6n 0.3
+ 119.5n 0.3 119.6n 0
+ 129.5n 0 129.6n -0.1
+ 134.5n -0.1 134.6n 0
+ 144.5n 0 144.6n 0.15
+ 149.5n 0.15 149.6n 0
+ 159.5n 0 159.6n -0.25
+ 164.5n -0.25 164.6n 0
+ 189.5n 0 189.6n 0.25
+ 194.5n 0.25 194.6n 0
+ 204.5n 0 204.6n -0.15
+ 209.5n -0.15 209.6n 0
+ 219.5n 0 219.6n 0.1
+ 224.5n 0.1 224.6n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb)
tran 50p 257.5n
wrdata carry.txt v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb)
.endc
.end
