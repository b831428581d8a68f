whole line: ramp, bin-8 sine and full-scale steps through the four cells
.include $ROOT/benches/harness.inc
.include $ROOT/benches/ring.inc

* clock edges at 2.5 + 5k ns, reset released mid-period at 16 ns
vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vrst rst_src 0 pwl(0 0 16n 0 16.05n {vdd})

* differential stimulus: ramp 40 to 120 ns, 25 MHz cosine to 200 ns, then full-scale steps at
* 200, 210, 215, 225, 230 and 235 ns
* the steps are placed so that every cell takes a sample just after one, where the previous
* output has the other sign, and another where its own previous sample has the other sign,
* which separates the carry-over of the previous output from the cell's gain and memory
.param fsine=25meg tedge=100p
bvd vd 0 v = time < 40n ? -0.3 :
+ time < 120n ? -0.3 + 0.6*(time - 40n)/80n :
+ time < 200n ? 0.3*cos(2*pi*fsine*(time - 120n)) :
+ time < 200n + tedge ? 0.3 - 0.6*(time - 200n)/tedge :
+ time < 210n ? -0.3 :
+ time < 210n + tedge ? -0.3 + 0.6*(time - 210n)/tedge :
+ time < 215n ? 0.3 :
+ time < 215n + tedge ? 0.3 - 0.6*(time - 215n)/tedge :
+ time < 225n ? -0.3 :
+ time < 225n + tedge ? -0.3 + 0.6*(time - 225n)/tedge :
+ time < 230n ? 0.3 :
+ time < 230n + tedge ? 0.3 - 0.6*(time - 230n)/tedge :
+ time < 235n ? -0.3 :
+ time < 235n + tedge ? -0.3 + 0.6*(time - 235n)/tedge : 0.3

* hold nodes start leaked apart, as after a long reset
.ic v(xdut.hp1)=0.3 v(xdut.hn1)=1.8 v(xdut.hp2)=1.8 v(xdut.hn2)=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vd) v(clk) v(vdd) v(in_p) v(in_n) v(out_p) v(out_n) i(vsupply)
save v(xdut.smpb) v(xdut.vrd) v(xdut.gp) v(xdut.gn) v(xdut.xhold.sp) v(xdut.xhold.sn)
foreach cell 0 1 2 3
  save v(xdut.trk{$cell}) v(xdut.bpb{$cell}) v(xdut.rd{$cell}) v(xdut.rdb{$cell})
  foreach side p n
    set sw = xdut.xsw{$side}{$cell}
    save v(xdut.x{$side}{$cell}) v(xdut.h{$side}{$cell})
    save v({$sw}.gate) v({$sw}.top) v({$sw}.bot) v({$sw}.pg) v({$sw}.dis) v({$sw}.trkb) v({$sw}.rst)
  end
end
tran 50p 263n

* power over forty counted periods
meas tran supply_current avg i(vsupply) from=62.5n to=262.5n
let power_mw = -supply_current*v(vdd)[0]*1000
echo "power_mw = $&power_mw"

* gate-source and gate-drain of every switch device and every device on x and h, from reset release
let window = time ge 16n
let stress = 0
foreach side p n
  foreach cell 0 1 2 3
    set sw = xdut.xsw{$side}{$cell}
    set input = in_{$side}
    set x = xdut.x{$side}{$cell}
    set h = xdut.h{$side}{$cell}
    set shared = xdut.xhold.s{$side}
    set g = xdut.g{$side}
    let value = vecmax(window*abs(v({$sw}.gate) - v({$input})))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.gate) - v({$x})))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.gate) - v({$sw}.bot)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.rst) - v({$sw}.bot)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.rst)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.gate) - v({$sw}.top)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.gate) - v(vdd)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.pg) - v({$sw}.gate)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.pg) - v({$sw}.top)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.trk{$cell}) - v({$sw}.pg)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.trk{$cell}) - v(vdd)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.trk{$cell}) - v({$sw}.bot)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(vdd) - v({$sw}.dis)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.trkb) - v({$sw}.dis)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.trkb)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.trk{$cell}) - v({$sw}.trkb)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.trk{$cell})))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.dis) - v({$sw}.rst)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.dis) - v(vdd)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v({$sw}.dis)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.rd{$cell}) - v({$x})))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.rd{$cell}) - v(xdut.vrd)))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.bpb{$cell}) - v({$h})))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.bpb{$cell}) - v({$shared})))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.rdb{$cell}) - v({$h})))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.rdb{$cell}) - v({$g})))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.rd{$cell}) - v({$h})))
    let stress = stress + (value - stress)*(value gt stress)
    let value = vecmax(window*abs(v(xdut.rd{$cell}) - v({$g})))
    let stress = stress + (value - stress)*(value gt stress)
  end
end
let value = vecmax(window*abs(v(xdut.smpb) - v(xdut.xhold.sp)))
let stress = stress + (value - stress)*(value gt stress)
let value = vecmax(window*abs(v(xdut.smpb) - v(xdut.xhold.sn)))
let stress = stress + (value - stress)*(value gt stress)
let value = vecmax(window*abs(v(xdut.smpb) - v(vdd)))
let stress = stress + (value - stress)*(value gt stress)
echo "stress_v = $&stress"

wrdata line.txt v(vd) v(clk) v(out_p) v(out_n) v(xdut.smpb) v(xdut.vrd)
.endc
.end
