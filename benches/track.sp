track: time constant of one cell's tracking after an input step, at three input levels
.option klu reltol=1e-3 abstol=1e-10 rshunt=1e10 gmin=1e-10

vsupply vdd 0 {vdd}
iibias vdd ibias 10u

* 100 ohm differential source at 0.9 V common mode, stepped once in each track window
bsrc_p src_p 0 v = 0.9 + 0.5*v(vd)
bsrc_n src_n 0 v = 0.9 - 0.5*v(vd)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
vvd vd 0 pwl(0 0 7.5n 0 7.55n -0.3 37.5n -0.3 37.55n 0 67.5n 0 67.55n 0.3)

* input bus wiring, as in the core
cin_p in_p 0 40f
cin_n in_n 0 40f

* cell 0: read, clamp, track, step and sample every 30 ns
* x is taken to vrd in the read, so that each window starts where a real track starts, and the
* switch stays off for 16 ns, as in the rotation, so that its bootstrap capacitor recharges as
* much as in the line
vread rd_src 0 pulse(0 {vdd} 0.2n 50p 50p 3.8n 30n 3)
rread rd_src rd0 100
vreadb rdb_src 0 pulse({vdd} 0 0.2n 50p 50p 3.8n 30n 3)
rreadb rdb_src rdb0 100
vclamp bpb_src 0 pulse({vdd} 0 4.3n 50p 50p 13.5n 30n 3)
rclamp bpb_src bpb0 100
vsample smpb_src 0 pulse(0 {vdd} 17.5n 50p 50p 0.4n 30n 3)
rsample smpb_src smpb 100
vtrack trkn_src 0 pulse({vdd} 0 4.5n 50p 50p 13.5n 30n 3)
rtrack trkn_src trk_n 100

* trk driver as in the non-overlap generator, from vlow to vhold
xtrkn trk0 trk_n vlow 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrkp trk0 trk_n vhold vhold sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
ctrk0 trk0 0 15f
cbpb0 bpb0 0 15f
crd0 rd0 0 15f
csmpb smpb 0 20f

* idle cells, their switches off
voff off 0 0
von on 0 {vdd}

xswp0 in_p xp0 trk0 vhold vlow vdd 0 bootstrap_switch
xswn0 in_n xn0 trk0 vhold vlow vdd 0 bootstrap_switch
xswp1 in_p xp1 off vhold vlow vdd 0 bootstrap_switch
xswp2 in_p xp2 off vhold vlow vdd 0 bootstrap_switch
xswp3 in_p xp3 off vhold vlow vdd 0 bootstrap_switch
xswn1 in_n xn1 off vhold vlow vdd 0 bootstrap_switch
xswn2 in_n xn2 off vhold vlow vdd 0 bootstrap_switch
xswn3 in_n xn3 off vhold vlow vdd 0 bootstrap_switch
xhold xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 hp0 hp1 hp2 hp3 hn0 hn1 hn2 hn3
+ bpb0 on on on smpb rd0 off off off vrd vhold 0 hold_array
xmux hp0 hp1 hp2 hp3 hn0 hn1 hn2 hn3 gp gn rd0 off off off rdb0 on on on
+ off on vdd 0 read_mux
cgp gp 0 15f
cgn gn 0 15f
xbias ibias vbn vbc vrd vhold vlow vdd 0 bias

* The time constant is taken from the differential x node, between the instants at which
* its distance from the settled level falls to 20 % and to 2 % of the step, so
* tau = (t2 - t20) / ln 10. The settled level is the mean over the last nanosecond before
* the sampling edge, 9 to 10 ns after the step. Earlier than 20 % the input bus and the
* source still add a faster part.
.control
set num_threads=1
save v(xp0) v(xn0) v(in_p) v(in_n)
tran 10p 78n
let xd = v(xp0) - v(xn0)
let ud = v(in_p) - v(in_n)

* negative level, step at 7.5 ns
meas tran neg_start avg xd from=7.0n to=7.5n
meas tran neg_final avg xd from=16.5n to=17.5n
meas tran neg_input avg ud from=16.5n to=17.5n
let neg_l20 = neg_final + 0.2*(neg_start - neg_final)
let neg_l2 = neg_final + 0.02*(neg_start - neg_final)
meas tran neg_t20 when xd=$&neg_l20 cross=1 from=7.5n to=17.5n
meas tran neg_t2 when xd=$&neg_l2 cross=1 from=7.5n to=17.5n

* middle level, step at 37.5 ns
meas tran mid_start avg xd from=37.0n to=37.5n
meas tran mid_final avg xd from=46.5n to=47.5n
meas tran mid_input avg ud from=46.5n to=47.5n
let mid_l20 = mid_final + 0.2*(mid_start - mid_final)
let mid_l2 = mid_final + 0.02*(mid_start - mid_final)
meas tran mid_t20 when xd=$&mid_l20 cross=1 from=37.5n to=47.5n
meas tran mid_t2 when xd=$&mid_l2 cross=1 from=37.5n to=47.5n

* positive level, step at 67.5 ns
meas tran pos_start avg xd from=67.0n to=67.5n
meas tran pos_final avg xd from=76.5n to=77.5n
meas tran pos_input avg ud from=76.5n to=77.5n
let pos_l20 = pos_final + 0.2*(pos_start - pos_final)
let pos_l2 = pos_final + 0.02*(pos_start - pos_final)
meas tran pos_t20 when xd=$&pos_l20 cross=1 from=67.5n to=77.5n
meas tran pos_t2 when xd=$&pos_l2 cross=1 from=67.5n to=77.5n

* a switch that never turns on leaves x short of the input, and its tiny swing would give a
* tiny time constant, so no figure is printed then
let settle_error = max(max(abs(neg_final - neg_input), abs(mid_final - mid_input)), abs(pos_final - pos_input))
let settle_error_mv = 1000*settle_error
echo "settle_error_mv = $&settle_error_mv"
if settle_error gt 3e-3
  echo "track: x ends $&settle_error_mv mV away from the input, so no time constant is printed"
else
  let tau_neg_ps = 1e12*(neg_t2 - neg_t20)/ln(10)
  let tau_mid_ps = 1e12*(mid_t2 - mid_t20)/ln(10)
  let tau_pos_ps = 1e12*(pos_t2 - pos_t20)/ln(10)
  let track_tau_ps = max(max(tau_neg_ps, tau_mid_ps), tau_pos_ps)
  echo "tau_neg_ps = $&tau_neg_ps"
  echo "tau_mid_ps = $&tau_mid_ps"
  echo "tau_pos_ps = $&tau_pos_ps"
  echo "track_tau_ps = $&track_tau_ps"
end
.endc
.end
