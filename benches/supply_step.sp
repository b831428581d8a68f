supply_step: vhold overshoot when the supply steps from 1.8 V to vdd in rise_ns
.option reltol=1e-3 abstol=1e-10 rshunt=1e10 gmin=1e-10
.param rise_ns=100 vstart=1.8

* run at vdd = 1.98 V, so the corner gives only process and temperature
vsupply vdd 0 pwl(0 {vstart} 2u {vstart} {2u+rise_ns*1n} {vdd})
vrise rise 0 {rise_ns}
vswing swing 0 {vdd - vstart}

* bench current through a pmos mirror, as in the bias testbench
iref pref 0 10u
xmref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, so the copy is within 0.3 % of 10 uA
xmout mout pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vibias mout ibias 0

* no load on vhold but the array wells and switch supplies (estimated), because a load
* would pull vhold under vdd while the amplifier is railed and hide the overshoot
cload vhold 0 10p

xbias ibias vbn vbc vrd vhold vlow vdd 0 bias

.control
set num_threads=1
op
let rise_v = v(rise)
let swing_v = v(swing)
let t_end = 2e-6 + rise_v*1e-9 + 10e-6
let t_step = rise_v*1e-11 + 1e-10
set t_end = "$&t_end"
set t_step = "$&t_step"
set rise = "$&rise_v"
set swing = "$&swing_v"
save v(vhold) v(vdd) v(xbias.vg) i(vibias)
tran $t_step $t_end

* overshoot past the level that vhold settles at, the mean over the last microsecond
let t_a = $t_end - 1e-6
meas tran ibias_start avg i(vibias) from=1e-6 to=2e-6
meas tran vhold_start avg v(vhold) from=1e-6 to=2e-6
meas tran vhold_settled avg v(vhold) from=$&t_a to=$t_end
meas tran vhold_peak max v(vhold) from=2e-6 to=$t_end
let slew_v_per_us = 1e3*$swing/$rise
let overshoot_mv = 1000*(vhold_peak - vhold_settled)
echo "slew_v_per_us = $&slew_v_per_us"
if abs(1e6*ibias_start - 10) gt 0.5
  echo "supply_step: the bias block is not running at 1.8 V, so no overshoot is printed"
else
  echo "overshoot_mv = $&overshoot_mv"
end
.endc
.end
