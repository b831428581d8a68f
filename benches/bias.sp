bias: replica loop gain, start-up from a supply ramp, bias current step, vhold load steps and a supply sweep
.option reltol=1e-3 abstol=1e-10 rshunt=1e10 gmin=1e-10
.param ramp_us=1

* supply ramps from zero in ramp_us; the ac runs take its dc value
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
vramp ramp 0 {ramp_us}

* bench current through a pmos mirror, so that it comes up with the supply and ibias can
* rise to vdd while the reference branch is off; 1 uA more at 10 us after the ramp
iref pref 0 dc 10u pwl(0 0 {ramp_us*1u} 10u {ramp_us*1u+10u} 10u {ramp_us*1u+10.001u} 11u)
xmref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, so the copy is within 0.3 % of 10 uA
xmout mout pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vibias mout ibias 0

* vhold load: 200 uA from 12 to 15 us after the ramp with 1 ns edges, and the array wells
* and switch supplies (estimated)
iload vhold 0 dc 0 ac 1 pwl(0 0 {ramp_us*1u+12u} 0 {ramp_us*1u+12.001u} 200u
+ {ramp_us*1u+15u} 200u {ramp_us*1u+15.001u} 0)
cload vhold 0 10p

* ac current into the loop's reference node for the loop gain
iloop 0 xbias.vz dc 0 ac 0

xbias ibias vbn vbc vrd vhold vlow vdd 0 bias

.control
set num_threads=1

* operating point at the full supply
* supply_ua holds the 20 uA of the bench's own mirror
op
let ibias_ua = 1e6*i(vibias)
let loop_offset_mv = 1000*(v(xbias.vdiv) - v(xbias.vz))
let vg_headroom_mv = 1000*(v(vdd) - v(xbias.vg))
let supply_ua = -1e6*i(vsupply)
echo "loop_offset_mv = $&loop_offset_mv"
echo "vg_headroom_mv = $&vg_headroom_mv"
echo "supply_ua = $&supply_ua"
let ramp_us_v = v(ramp)
set ramp = "$&ramp_us_v"
set ibias_op = "$&ibias_ua"
set offset_op = "$&loop_offset_mv"

* output impedance of vhold
ac dec 40 1k 1g
let zout = mag(v(vhold))
meas ac zout_peak_ohm max zout

* Loop gain without opening the loop. The ac current into vz reaches the loop only through
* the amplifier's reference input, so H = vdiv/vz = T/(1+T) and T = H/(1-H).
* Where the supply leaves the replica no room the amplifier rails, vg sits at vdd and the
* loop gain stays under one, so no phase margin is printed then. A phase margin needs the
* loop in regulation (vdiv within 5 mV of vz), a loop gain above one at 1 Hz and the full
* bench current in the operating point.
alter @iload[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1 10g
let h = v(xbias.vdiv)/v(xbias.vz)
let loop = h/(1 - h)
let loop_mag = mag(loop)
let loop_phase = 180*cph(loop)/pi
let loop_gain_db = db(loop_mag[0])
echo "loop_gain_db = $&loop_gain_db"
if abs($offset_op) lt 5 and loop_mag[0] gt 1 and abs($ibias_op - 10) lt 0.5
  meas ac unity_hz when loop_mag=1 fall=1
  meas ac unity_phase find loop_phase at=unity_hz
  let unity_mhz = unity_hz/1e6
  let phase_margin_deg = 180 + unity_phase
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "bias: the replica loop does not regulate at this supply (vdiv $offset_op mV from vz), so it has no phase margin"
end

* ramp, settling, bias step at 10 us and load step from 12 to 15 us after the ramp
let t_ramp = $ramp*1e-6
let t_end = t_ramp + 18e-6
set t_end = "$&t_end"
save v(vdd) v(vbn) v(vbc) v(vrd) v(vhold) v(vlow) v(xbias.vrep) i(vibias)
tran 10n $t_end

* Final values are the means over the tenth microsecond after the ramp, so the transient
* itself decides them and never an operating point that could be the dead state.
let t_ramp = $ramp*1e-6
let t9 = t_ramp + 9e-6
let t10 = t_ramp + 10e-6
meas tran ibias_final avg i(vibias) from=$&t9 to=$&t10
meas tran vbn_final avg v(vbn) from=$&t9 to=$&t10
meas tran vbc_final avg v(vbc) from=$&t9 to=$&t10
meas tran vrd_final avg v(vrd) from=$&t9 to=$&t10
meas tran vhold_final avg v(vhold) from=$&t9 to=$&t10
meas tran vlow_final avg v(vlow) from=$&t9 to=$&t10
meas tran vrep_final avg v(xbias.vrep) from=$&t9 to=$&t10
let vhold_v = vhold_final
let vrep_v = vrep_final
echo "vhold_v = $&vhold_v"
echo "vrep_v = $&vrep_v"

* The ibias pin feeds only the reference branch and gates, so its current is the branch's.
* A branch more than 5 % short of the 10 uA bench current is a dead start, and no start-up
* time is printed then.
let ibias_final_ua = 1e6*ibias_final
echo "ibias_final_ua = $&ibias_final_ua"
let outside = (abs(v(vbn) - vbn_final) gt 0.01*abs(vbn_final))
let outside = outside + (abs(v(vbc) - vbc_final) gt 0.01*abs(vbc_final))
let outside = outside + (abs(v(vrd) - vrd_final) gt 0.01*abs(vrd_final))
let outside = outside + (abs(v(vhold) - vhold_final) gt 0.01*abs(vhold_final))
let outside = outside + (abs(v(vlow) - vlow_final) gt 0.01*abs(vlow_final))
let before_step = time le t10
let last_outside = vecmax(time*(outside gt 0)*before_step)
let startup_us = 1e6*(last_outside - t_ramp)
if startup_us lt 0
  let startup_us = 0
end
if abs(ibias_final_ua - 10) gt 0.5
  echo "bias: the reference branch carries $&ibias_final_ua uA against 10 uA from the bench, so no start-up time is printed"
else
  echo "startup_us = $&startup_us"
end

* replica loop after the bias step, overshoot past the settled level
let t_a = t_ramp + 9.99e-6
let t_b = t_ramp + 11.99e-6
meas tran vrep_before find v(xbias.vrep) at=$&t_a
meas tran vrep_after find v(xbias.vrep) at=$&t_b
meas tran vrep_peak max v(xbias.vrep) from=$&t10 to=$&t_b
let loop_step_mv = 1000*(vrep_after - vrep_before)
let loop_overshoot_mv = 1000*(vrep_peak - vrep_after)
echo "loop_step_mv = $&loop_step_mv"
echo "loop_overshoot_mv = $&loop_overshoot_mv"

* load step, first dip and settled shift
let t_c = t_ramp + 12e-6
let t_d = t_ramp + 12.5e-6
let t_e = t_ramp + 14.99e-6
meas tran vbefore find v(vhold) at=$&t_b
meas tran vdip min v(vhold) from=$&t_c to=$&t_d
meas tran vloaded find v(vhold) at=$&t_e
let dip_mv = 1000*(vbefore - vdip)
let load_shift_mv = 1000*(vbefore - vloaded)
echo "dip_mv = $&dip_mv"
echo "load_shift_mv = $&load_shift_mv"

* load release
let t_f = t_ramp + 15e-6
let t_g = t_ramp + 15.5e-6
let t_h = t_ramp + 17.99e-6
meas tran vbump max v(vhold) from=$&t_f to=$&t_g
meas tran vunloaded find v(vhold) at=$&t_h
let bump_mv = 1000*(vbump - vunloaded)
echo "bump_mv = $&bump_mv"

* vhold over the supply range
* The sweep sets the supply source itself, so neither vdd nor ramp_us moves it. Where the
* replica loop cannot regulate, vhold follows vdd, so the peak can lie between the corners'
* supplies. A reference branch short of the bench current anywhere in the sweep prints no peak.
dc vsupply 1.62 1.98 5m
let vhold_peak_v = vecmax(v(vhold))
let at_peak = v(vhold) ge vhold_peak_v
let vhold_peak_vdd_v = vecmax(v(vdd)*at_peak)
let sweep_ibias_ua = 1e6*vecmin(i(vibias))
echo "sweep_ibias_ua = $&sweep_ibias_ua"
if abs(sweep_ibias_ua - 10) gt 0.5
  echo "bias: the reference branch carries $&sweep_ibias_ua uA in the supply sweep, so no vhold peak is printed"
else
  echo "vhold_peak_v = $&vhold_peak_v"
  echo "vhold_peak_vdd_v = $&vhold_peak_vdd_v"
end
.endc
.end
