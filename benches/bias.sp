bias: vhold level, start-up from a supply ramp, replica loop step and vhold load steps
.option reltol=1e-3 abstol=1e-10 rshunt=1e10 gmin=1e-10

* supply ramps up in 1 us, the operating point takes its dc value
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* bias current from a pmos mirror, so ibias stays below vdd during the ramp; it steps up
* by 1 uA at 4 us to disturb the replica loop
iref pref 0 dc 10u pwl(0 0 1u 10u 4u 10u 4.001u 11u)
xmref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xmout ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1

* vhold load: 200 uA from 6 to 9 us with 1 ns edges, and the array wells and switch
* supplies (estimated)
iload vhold 0 dc 0 ac 1 pwl(0 0 6u 0 6.001u 200u 9u 200u 9.001u 0)
cload vhold 0 10p

xbias ibias vbn vbc vrd vhold vlow vdd 0 bias

.control
set num_threads=1
op
let vhold_v = v(vhold)
let vrep_v = v(xbias.vrep)
echo "vhold_v = $&vhold_v"
echo "vrep_v = $&vrep_v"
set vhold_op = $&vhold_v

* output impedance of vhold
ac dec 40 1k 1g
let zout = mag(v(vhold))
meas ac zout_peak_ohm max zout
echo "zout_peak_ohm = $&zout_peak_ohm"

tran 1n 12u

* start-up, vhold against its operating point
meas tran vstart find v(vhold) at=3.9u
let start_error_mv = 1000*(vstart - $vhold_op)
echo "start_error_mv = $&start_error_mv"

* replica loop after the bias step, overshoot past the settled level
meas tran vrep_before find v(xbias.vrep) at=3.99u
meas tran vrep_after find v(xbias.vrep) at=5.99u
meas tran vrep_peak max v(xbias.vrep) from=4u to=5.99u
let loop_step_mv = 1000*(vrep_after - vrep_before)
let loop_overshoot_mv = 1000*(vrep_peak - vrep_after)
echo "loop_step_mv = $&loop_step_mv"
echo "loop_overshoot_mv = $&loop_overshoot_mv"

* load step, first dip and settled shift
meas tran vbefore find v(vhold) at=5.99u
meas tran vdip min v(vhold) from=6u to=6.5u
meas tran vloaded find v(vhold) at=8.99u
let dip_mv = 1000*(vbefore - vdip)
let load_shift_mv = 1000*(vbefore - vloaded)
echo "dip_mv = $&dip_mv"
echo "load_shift_mv = $&load_shift_mv"

* load release
meas tran vbump max v(vhold) from=9u to=9.5u
meas tran vunloaded find v(vhold) at=11.99u
let bump_mv = 1000*(vbump - vunloaded)
echo "bump_mv = $&bump_mv"
.endc
.end
