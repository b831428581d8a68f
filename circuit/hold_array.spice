* junctions: 0.29 um stripes, drain on the inner stripes
.subckt hold_array xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 hp0 hp1 hp2 hp3 hn0 hn1 hn2 hn3
+ bpb0 bpb1 bpb2 bpb3 smpb rd0 rd1 rd2 rd3 vrd vdd vss

* hold capacitors, four 11 um units per side and cell, 1.001 pF with the perimeter term
xcp0a hp0 xp0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp0b hp0 xp0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp0c hp0 xp0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp0d hp0 xp0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp1a hp1 xp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp1b hp1 xp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp1c hp1 xp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp1d hp1 xp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp2a hp2 xp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp2b hp2 xp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp2c hp2 xp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp2d hp2 xp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp3a hp3 xp3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp3b hp3 xp3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp3c hp3 xp3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp3d hp3 xp3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn0a hn0 xn0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn0b hn0 xn0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn0c hn0 xn0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn0d hn0 xn0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn1a hn1 xn1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn1b hn1 xn1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn1c hn1 xn1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn1d hn1 xn1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn2a hn2 xn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn2b hn2 xn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn2c hn2 xn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn2d hn2 xn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn3a hn3 xn3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn3b hn3 xn3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn3c hn3 xn3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn3d hn3 xn3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cell bottom-plate switches, 80 ohm at tt, 105 at ss_cold
* h must settle to the clamp rail within the late track start at ss_cold, or the previous sample stays
xbp0 hp0 bpb0 sp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xbp1 hp1 bpb1 sp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xbp2 hp2 bpb2 sp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xbp3 hp3 bpb3 sp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xbn0 hn0 bpb0 sn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xbn1 hn1 bpb1 sn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xbn2 hn2 bpb2 sn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xbn3 hn3 bpb3 sn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* global sampling switches, one per side, 27 ohm at tt, 35 at ss_cold
xgp sp smpb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xgn sn smpb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* read switches to vrd, low threshold because vrd is 0.74 V at ss_cold, where a standard nfet
* leaves x unsettled at the end of read with the drawn array's x and h loads
xrp0 xp0 rd0 vrd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp1 xp1 rd1 vrd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp2 xp2 rd2 vrd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp3 xp3 rd3 vrd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrn0 xn0 rd0 vrd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrn1 xn1 rd1 vrd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrn2 xn2 rd2 vrd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrn3 xn3 rd3 vrd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends hold_array
