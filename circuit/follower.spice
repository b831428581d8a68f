* junctions: 0.29 um stripes, drain on the inner stripes
.subckt follower gp gn outp outn vbn vbc vdd vss

* followers, lvt in deep n-well, body on source, sized for about 2.5 mS at 160 uA
xfp vdd gp outn outn sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xfn vdd gn outp outp sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

* isolated p-well to deep n-well junction, 16 um square estimate
xdwp outn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=256 perim=64
xdwn outp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=256 perim=64

* cascode sinks, 16 units of the bias mirror, 160 uA
xcp outn vbc sinkp vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=73.72 ps=92.15
xsp sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=73.72 ps=92.15
xcn outp vbc sinkn vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=73.72 ps=92.15
xsn sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=73.72 ps=92.15

* output capacitors, 300 fF per output with the adder load
xop outp vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xon outn vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
.ends follower
