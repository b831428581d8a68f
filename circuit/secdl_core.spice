* estimated wire loads, outside the hold array only
.subckt secdl_core in_p in_n out_p out_n clk rst_n ibias vdd vss

* ring, one input and one output vector across the bridge
aring_in [rst_n clk] [ring_rst ring_clk] ring_in
aring [ring_rst ring_clk] [ring3 ring2 ring1 ring0] ring_cosim
aring_out0 [ring0] [ringa0] ring_out0
aring_out1 [ring1] [ringa1] ring_out1
aring_out2 [ring2] [ringa2] ring_out2
aring_out3 [ring3] [ringa3] ring_out3
xsel0 ringa0 vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
xsel1 ringa1 vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
xsel2 ringa2 vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_2
xsel3 ringa3 vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_2

* phases
xnol clk rst_n sel0 sel1 sel2 sel3 smpb trk0 trk1 trk2 trk3 bpb0 bpb1 bpb2 bpb3
+ rd0 rd1 rd2 rd3 rdb0 rdb1 rdb2 rdb3 rst rstb vhold vlow vdd vss nonoverlap

* input switches, logic on vhold and vlow like their trk drivers
xswp0 in_p xp0 trk0 vhold vlow vdd vss bootstrap_switch
xswp1 in_p xp1 trk1 vhold vlow vdd vss bootstrap_switch
xswp2 in_p xp2 trk2 vhold vlow vdd vss bootstrap_switch
xswp3 in_p xp3 trk3 vhold vlow vdd vss bootstrap_switch
xswn0 in_n xn0 trk0 vhold vlow vdd vss bootstrap_switch
xswn1 in_n xn1 trk1 vhold vlow vdd vss bootstrap_switch
xswn2 in_n xn2 trk2 vhold vlow vdd vss bootstrap_switch
xswn3 in_n xn3 trk3 vhold vlow vdd vss bootstrap_switch

* cells and read path, the array's wells and clamp sources on vhold
xhold xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 hp0 hp1 hp2 hp3 hn0 hn1 hn2 hn3
+ bpb0 bpb1 bpb2 bpb3 smpb rd0 rd1 rd2 rd3 vrd vhold vss hold_array
xmux hp0 hp1 hp2 hp3 hn0 hn1 hn2 hn3 gp gn rd0 rd1 rd2 rd3 rdb0 rdb1 rdb2 rdb3
+ rst rstb vdd vss read_mux
xfol gp gn out_p out_n rst rstb vbn vbc vdd vss follower
xbias ibias vbn vbc vrd vhold vlow vdd vss bias

* input bus to eight switches
cin_p in_p vss 40f
cin_n in_n vss 40f

* follower gates and outputs
cgp gp vss 15f
cgn gn vss 15f
coutp out_p vss 10f
coutn out_n vss 10f

* phase lines from the generator to the array and the read mux
ctrk0 trk0 vss 15f
ctrk1 trk1 vss 15f
ctrk2 trk2 vss 15f
ctrk3 trk3 vss 15f
cbpb0 bpb0 vss 15f
cbpb1 bpb1 vss 15f
cbpb2 bpb2 vss 15f
cbpb3 bpb3 vss 15f
crd0 rd0 vss 15f
crd1 rd1 vss 15f
crd2 rd2 vss 15f
crd3 rd3 vss 15f
crdb0 rdb0 vss 10f
crdb1 rdb1 vss 10f
crdb2 rdb2 vss 10f
crdb3 rdb3 vss 10f
crst rst vss 15f
crstb rstb vss 15f
csmpb smpb vss 20f
cvrd vrd vss 20f
cvhold vhold vss 20f
cvlow vlow vss 20f
.ends secdl_core
