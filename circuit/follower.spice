* junctions: 0.29 um stripes, drain on the inner stripes
.subckt follower gp gn outp outn rst rstb vbn vbc vdd vss

* followers, lvt in deep n-well, body on source, sized for about 2.5 mS at 160 uA
xfp vdd gp outn outn sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xfn vdd gn outp outp sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

* isolated p-well to deep n-well junction, 16 um square estimate, about 91 fF at tt
* The kit's pw2dn card scales rs down with area to well under an ohm, which ngspice cannot
* resolve and which moved the follower's vgs by 9 mV in transient. This card keeps the kit's
* junction charge, leakage and temperature terms and leaves the series resistance out.
.model pwdnw d level=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-16*sw_pw_dnw_cj/3.824e-4} mjsw=0.23357 php=0.5348
+ tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3 tnom=30
ddwp outn vdd pwdnw area=256 pj=64
ddwn outp vdd pwdnw area=256 pj=64

* cascode sinks, 16 units of the bias mirror, 160 uA
xcp outn vbc sinkp vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=73.72 ps=92.15
xsp sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=73.72 ps=92.15
xcn outp vbc sinkn vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=73.72 ps=92.15
xsn sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=73.72 ps=92.15

* output reset with the gates, twice as wide removed no more of the carry-over
* A reset of the gates alone left the outputs slewing toward the common mode after it opened,
* and the followers' gate-source capacitance then put a cubic of the previous output on the
* floating gates. Shorting the outputs too brings both to rest with the gates.
xrop outp rstb outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xron outp rst outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output capacitors, 300 fF per output with the adder load
xop outp vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xon outn vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
.ends follower
