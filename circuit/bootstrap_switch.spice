* junction areas use 0.29 um stripes, with the drain on the inner stripes of multi-finger devices
.subckt bootstrap_switch in out trk vhold vlow vdd vss

* input switch and bootstrap capacitor
Xsw out gate in vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9  $ 100 ohm at ss_cold
Xin bot gate in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ lifts bot to in
Xcb top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ boost under 1.6 V at ff_hot
* met3 bottom plate to substrate, plus wiring
Cbot bot vss 8f
* gate wiring to the switch and its drivers
Cgate gate vss 5f

* recharge while off
Xc top gate vdd top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ refills top in 15.8 ns
Xb bot rst vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ holds bot while gate rises

* gate drive
Xp gate pg top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ slow rise, low bot dip
Xpu pg trk vhold vhold sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, small trk load
Xpk pg trk bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ starts the turn-on
Xpb pg gate bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ keeps pg at bot

* gate discharge
Xdp gate vdd dis vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ limits gate-drain stress
Xd dis trkb vlow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pulls gate to vlow while off

* control
* The logic swings from vss to vhold and the gate is discharged to vlow, so that no node kicked by
* an edge passes vdd or vss at ff_hot. Only the recharge of top and the limiter use vdd itself.
Xip trkb trk vhold vhold sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small trk load
Xiin trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bot is released only once the gate is up, because a floating bot would be pulled below vss by the charge sharing
* dis only reaches vdd less a threshold behind Xdp, 0.8 V at ss_cold, so the nmos is wide and
* the pmos minimum to pull rst low within 0.3 ns there
Xrp rst dis vhold vhold sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrn rst dis vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bootstrap_switch
