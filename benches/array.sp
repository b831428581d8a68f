array: charge transfer of each cell of the hold array alone
.option reltol=1e-4 abstol=1e-12 rshunt=1e10 gmin=1e-12
.param period=5n

vsupply vdd 0 {vdd}

* vrd from a low-impedance bench source
vvrd vrd_src 0 0.6
rvrd vrd_src vrd 20

* 100 ohm differential source at 0.9 V common mode
* every counted sample has three like samples on each side, so cross-talk between cells is the
* same in every cell and drops out of the gain
bsrc_p src_p 0 v = 0.9 + 0.5*v(vd)
bsrc_n src_n 0 v = 0.9 - 0.5*v(vd)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
vvd vd 0 pwl(0 -0.25 81.50n -0.25 81.60n 0.25)

* bench stand-in for each input switch: 100 ohm while trk is high, with 100 ps edges
vtrk0 trk0 0 pulse(0 1 0.85n 100p 100p 4.8n 20n)
vtrk1 trk1 0 pulse(0 1 5.85n 100p 100p 4.8n 20n)
vtrk2 trk2 0 pulse(0 1 10.85n 100p 100p 4.8n 20n)
vtrk3 trk3 0 pulse(0 1 15.85n 100p 100p 4.8n 20n)
bswp0 in_p xp0 i = v(trk0)*(v(in_p)-v(xp0))/100
bswn0 in_n xn0 i = v(trk0)*(v(in_n)-v(xn0))/100
bswp1 in_p xp1 i = v(trk1)*(v(in_p)-v(xp1))/100
bswn1 in_n xn1 i = v(trk1)*(v(in_n)-v(xn1))/100
bswp2 in_p xp2 i = v(trk2)*(v(in_p)-v(xp2))/100
bswn2 in_n xn2 i = v(trk2)*(v(in_n)-v(xn2))/100
bswp3 in_p xp3 i = v(trk3)*(v(in_p)-v(xp3))/100
bswn3 in_n xn3 i = v(trk3)*(v(in_n)-v(xn3))/100

* phases as the non-overlap generator gives them, through 100 ohm drivers
vsmpb smpb_src 0 pulse(0 {vdd} 0.05n 100p 100p 0.3n {period})
rsmpb smpb_src smpb 100
vbpb0 bpb0_src 0 pulse({vdd} 0 0.35n 100p 100p 4.8n 20n)
rbpb0 bpb0_src bpb0 100
vbpb1 bpb1_src 0 pulse({vdd} 0 5.35n 100p 100p 4.8n 20n)
rbpb1 bpb1_src bpb1 100
vbpb2 bpb2_src 0 pulse({vdd} 0 10.35n 100p 100p 4.8n 20n)
rbpb2 bpb2_src bpb2 100
vbpb3 bpb3_src 0 pulse({vdd} 0 15.35n 100p 100p 4.8n 20n)
rbpb3 bpb3_src bpb3 100
vread0 rd0_src 0 pulse(0 {vdd} 15.55n 100p 100p 4.5n 20n)
rread0 rd0_src rd0 100
vread1 rd1_src 0 pulse(0 {vdd} 20.55n 100p 100p 4.5n 20n)
rread1 rd1_src rd1 100
vread2 rd2_src 0 pulse(0 {vdd} 25.55n 100p 100p 4.5n 20n)
rread2 rd2_src rd2 100
vread3 rd3_src 0 pulse(0 {vdd} 30.55n 100p 100p 4.5n 20n)
rread3 rd3_src rd3 100

* follower gate seen by each hold node in the line
cgp0 hp0 0 70f
cgp1 hp1 0 70f
cgp2 hp2 0 70f
cgp3 hp3 0 70f
cgn0 hn0 0 70f
cgn1 hn1 0 70f
cgn2 hn2 0 70f
cgn3 hn3 0 70f

xdut xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 hp0 hp1 hp2 hp3 hn0 hn1 hn2 hn3
+ bpb0 bpb1 bpb2 bpb3 smpb rd0 rd1 rd2 rd3 vrd vdd 0 hold_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vd) v(hp0) v(hp1) v(hp2) v(hp3) v(hn0) v(hn1) v(hn2) v(hn3)
tran 20p 155n
let hd0 = v(hp0) - v(hn0)
let hd1 = v(hp1) - v(hn1)
let hd2 = v(hp2) - v(hn2)
let hd3 = v(hp3) - v(hn3)
wrdata array.txt v(vd) hd0 hd1 hd2 hd3
.endc
.end
