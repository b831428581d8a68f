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

* vrd diode, 20 uA feed plus the read charge of every cell
xmpr vrd pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xmdr vrd vrd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* vrd decoupling, pmos in inversion at vrd
xmcd vdd vrd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* bias wire decoupling, nmos gate capacitors
xmcn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcc vss vbc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold-node and switch logic rail, within 15 mV of vdd at tt and ss_cold and about 1.80 V at ff_hot
* The diode stack takes the 400 uA feed only where the thresholds are low, so vhold stays near vdd at
* tt and ss_cold and sits below vdd at ff_hot, where a hold node kicked above the rail would overstress
* the cell switch and the read gate. The stack devices sit in their own wells.
xmph vhold pb vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xmh1 vhold hs hs vhold sky130_fd_pr__pfet_01v8 w=768 l=0.5 nf=32 ad=111.36 as=118.32 pd=777.28 ps=825.86
xmh2 hs vss vss hs sky130_fd_pr__pfet_01v8 w=768 l=0.5 nf=32 ad=111.36 as=118.32 pd=777.28 ps=825.86

* vhold decoupling, nmos in inversion, 9.4 pF
xmch vss vhold vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16

* switch logic ground, about 20 mV at rest from the 100 uA feed, more while smpb, trk and the switch gates discharge
xmpl vlow pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xrlow vlow vss sky130_fd_pr__res_generic_po w=4 l=16

* vlow decoupling to vdd, pmos in inversion, about 18 pF
xmcl vdd vlow vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=20 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
.ends bias
