* junctions: 0.29 um stripes, drain on the inner stripes
* unit nmos w=4 l=1 carries 10 uA with 0.2 V overdrive
.subckt bias ibias vbn vbc vrd vhold vlow vdd vss

* reference, wide-swing cascode diode
xmcr ibias vbc nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref nref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy to the pmos diode
xmcp pb vbc ncp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnp ncp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbn replica, same wide-swing stack as the reference
xmpn vbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcv vbn vbc nrep vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrep nrep vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate, quarter-size diode gives vt plus two overdrives
xmpc vbc pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* The cascode gate and the mirrors hold each other off at power-up. This device lifts vbc while
* ibias sits near vdd and is held off by vbc once the reference conducts. It is 4 um long
* because a 1 um device made dynamic gmin stepping fail at ss, 1.98 V and -40 C.
xmst vdd ibias vbc vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vrd diode, 20 uA feed plus the read charge of every cell
xmpr vrd pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xmdr vrd vrd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* vrd decoupling, pmos in inversion at vrd
xmcd vdd vrd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* bias wire decoupling, nmos gate capacitors
xmcn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcc vss vbc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold-node and switch logic rail
* vhold is clamped to 1.9 times vz, about 1.70 V for the ff process, 1.73 V for tt and
* 1.80 V for ss at a 1.98 V supply, and follows vdd below that. The smpb edge kicks the hold
* nodes about 0.15 V above it, which must stay within the 1.98 V stress limit at every
* temperature. vz is an nmos diode at 20 uA/um, near its zero-temperature-coefficient
* current, so it moves by less than 20 mV from -40 to 85 C.
xmpz vz pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmz vz vz vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcz vss vz vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clamp replica, a twentieth of the vhold feed into 15 um of clamp
* The loop sets vg on the replica and never sees vhold, so it is not slewed by the hold
* nodes' load steps or by the reset state, and the clamp acts at once as a follower.
xmpq vrep pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 15 um, a shade denser than the main clamp at 1.98 V, so vhold sits at most 4 mV above vrep
xmsr vss vg vrep vrep sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* replica divider, nine units over ten
* The loop regulates only once the replica feed carries the divider current. The 40 um units
* draw about 2.4 uA, an eighth of the feed, so the loop takes over with some 10 mV across
* the feed, and vhold never rises past its level at 1.98 V.
xrd1 vrep dv1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd2 dv1 dv2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd3 dv2 dv3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd4 dv3 dv4 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd5 dv4 dv5 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd6 dv5 dv6 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd7 dv6 dv7 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd8 dv7 dv8 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd9 dv8 vdiv vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd10 vdiv dv9 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd11 dv9 dv10 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd12 dv10 dv11 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd13 dv11 dv12 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd14 dv12 dv13 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd15 dv13 dv14 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd16 dv14 dv15 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd17 dv15 dv16 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd18 dv16 dv17 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd19 dv17 vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* replica loop amplifier
* The 5 uA tail and the 1.8 pF on vg make vg the dominant pole by far, so the loop settles
* without overshoot.
xmt ntail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma na vz ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb vg vdiv ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmla na na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlb vg na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vhold feed and clamp, 20 and 21 times the replica
xmph vhold pb vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xmsh vss vg vhold vhold sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22

* vhold decoupling, nmos in inversion, 9.4 pF
xmch vss vhold vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16

* switch logic ground, about 20 mV at rest from the 100 uA feed, more while smpb, trk and the switch gates discharge
xmpl vlow pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xrlow vlow vss sky130_fd_pr__res_generic_po w=4 l=16

* vlow decoupling to vdd, pmos in inversion, about 18 pF
xmcl vdd vlow vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=20 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
.ends bias
