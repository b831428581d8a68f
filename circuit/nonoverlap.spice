* junctions: 0.29 um stripes beyond the gate on each side
.subckt nol_inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nol_inv

* long-channel inverter for the delay line
.subckt nol_slow in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends nol_slow

.subckt nol_nand2 a b out vdd vss wn=0.6 wp=0.84
xa out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nol_nand2

.subckt nol_nor2 a b out vdd vss wn=0.6 wp=2.0
xa out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nol_nor2

.subckt nol_nor4 a b c d out vdd vss wn=0.5 wp=3.0
xa out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xc out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xd out d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc m3 c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpd out d m3 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nol_nor4

.subckt nol_nand3 a b c out vdd vss wn=0.8 wp=0.84
xa out a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nol_nand3

.subckt nol_nand4 a b c d out vdd vss wn=1.0 wp=0.84
xa out a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xc m2 c m3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xd m3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpd out d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nol_nand4

* one cell: clamp and track in its own period, read in the period of the cell below
.subckt nol_cell sel sel_read read_ok smpb_n smpb_low rst_n pump trk bpb rd rdb vhold vlow vdd vss

* clamp in its own period or in reset, only with smpb low and the read gate off
xseln sel sel_n vdd vss nol_inv
xtrack sel_n rst_n track vdd vss nol_nand2

* The select arrives from the ring before smpb rises, so the clamp would open on the ring's
* own edge and carry its skew into the sample through the shared node. track is latched
* while smpb_n is low, so the clamp opens only once smpb_low falls.
xtrackinv track track_n vdd vss nol_inv
xlatchset track smpb_n set_n vdd vss nol_nand2
xlatchreset track_n smpb_n reset_n vdd vss nol_nand2
xlatchq set_n held_n held vdd vss nol_nand2
xlatchqb reset_n held held_n vdd vss nol_nand2
xclamp held smpb_low rdb clamp_n vdd vss nol_nand3
xclampinv clamp_n bpb_n vdd vss nol_inv wn=0.6 wp=1.2
xbpb bpb_n bpb vdd vss nol_inv wn=1.5 wp=3.5

* trk rises four stages after bpb falls and drops with it, and in reset only while pump is high
xdly1 bpb_n d1 vdd vss nol_inv
xdly2 d1 d2 vdd vss nol_inv
xdly3 d2 d3 vdd vss nol_inv
xdly4 d3 d4 vdd vss nol_inv
xtrkgate bpb_n d4 pump trk_n vdd vss nol_nand3 wn=1.5 wp=1.2
* trk swings from vlow to vhold like the bootstrap switch's own logic
xtrkn trk trk_n vlow vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrkp trk trk_n vhold vhold sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtrksense trk trk_low vdd vss nol_inv

* read needs the gap over, reset off, bpb high and trk low
xread sel_read read_ok bpb trk_low rd_n vdd vss nol_nand4 wn=2.0 wp=3.0
xrd rd_n rd vdd vss nol_inv wn=2.5 wp=6.0
* rdb follows the rd node so it never leads it
xrdb rd rdb vdd vss nol_inv wn=1.0 wp=2.5
.ends nol_cell

.subckt nonoverlap clk rst_n sel0 sel1 sel2 sel3 smpb trk0 trk1 trk2 trk3 bpb0 bpb1 bpb2 bpb3
+ rd0 rd1 rd2 rd3 rdb0 rdb1 rdb2 rdb3 rst rstb vhold vlow vdd vss

* clock input and delay line
xck1 clk ck_n vdd vss nol_inv wn=1.0 wp=2.0
xck2 ck_n ck vdd vss nol_inv wn=0.8 wp=1.6
xl1 ck l1 vdd vss nol_slow
xl2 l1 l2 vdd vss nol_slow
xl3 l2 l3 vdd vss nol_slow
xl4 l3 l4 vdd vss nol_slow
xl5 l4 l5 vdd vss nol_slow
xl6 l5 l6 vdd vss nol_slow
xl7 l6 l7 vdd vss nol_slow
xl8 l7 l8 vdd vss nol_slow
xl9 l8 l9 vdd vss nol_slow
xl10 l9 l10 vdd vss nol_slow
xl11 l10 l11 vdd vss nol_slow
xl12 l11 l12 vdd vss nol_slow
xl13 l12 l13 vdd vss nol_slow
xl14 l13 l14 vdd vss nol_slow
xl15 l14 l15 vdd vss nol_slow
xl16 l15 l16 vdd vss nol_slow
xl17 l16 l17 vdd vss nol_slow
xl18 l17 l18 vdd vss nol_slow
xl19 l18 l19 vdd vss nol_slow
xl20 l19 l20 vdd vss nol_slow
xl21 l20 l21 vdd vss nol_slow
xl22 l21 l22 vdd vss nol_slow
xl23 l22 l23 vdd vss nol_slow

* gap: from ck rising until the line turns, holds every read off until the reset ends
xgap ck_n l22 gap vdd vss nol_nor2 wn=1.5 wp=4.5
xsmpbgate ck l19 rst_n smpb_n vdd vss nol_nand3 wn=1.2 wp=1.2
xsmpb1 smpb_n smpb_a vdd vss nol_inv wn=0.8 wp=2.0
xsmpb2 smpb_a smpb_b vdd vss nol_inv wn=2.5 wp=6.0
* smpb low is vlow, so the global switches' own kick on it at turn-on never takes it below vss
xsmpb3n smpb smpb_b vlow vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsmpb3p smpb smpb_b vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* three sensing stages keep bpb behind smpb, by 0.46 ns at ff_hot
xsense1 smpb sense1 vdd vss nol_inv
xsense2 sense1 sense2 vdd vss nol_inv
xsense3 sense2 smpb_low vdd vss nol_inv

* reset pulse from fixed taps, the same for every cell
* all_off only guards against a read gate still on; its rise depends on which input fell
* last, so timing the pulse from it gave each cell its own carry-over of the previous sample
* The pulse runs from l10 to l23 so that the follower outputs settle under it, which a
* shorter one from l12 to l19 left to the floating gates. all_off still moves the start by
* up to 16 ps from cell to cell at ff_hot, which the longer pulse makes harmless.
xalloff rd0 rd1 rd2 rd3 all_off vdd vss nol_nor4 wn=0.5 wp=4.0
xrstgate l10 l23 all_off rst_pulse_n vdd vss nol_nand3
* rst and rstb also drive the follower's output reset
xrst rst_pulse_n rst vdd vss nol_inv wn=2.0 wp=5.0
xrstb rst rstb vdd vss nol_inv wn=1.5 wp=4.0

* reset input, which also holds every read off
xrin1 rst_n rst_in_n vdd vss nol_inv
xrin2 rst_in_n rst_i vdd vss nol_inv
xreadok gap rst_in_n read_ok vdd vss nol_nor2 wn=2.0 wp=7.0

* in reset every cell tracks while clk is low, so the bootstrap capacitors recharge while clk is high
xpump rst_in_n ck pump vdd vss nol_nand2

* cells
xc0 sel0 sel3 read_ok smpb_n smpb_low rst_i pump trk0 bpb0 rd0 rdb0 vhold vlow vdd vss nol_cell
xc1 sel1 sel0 read_ok smpb_n smpb_low rst_i pump trk1 bpb1 rd1 rdb1 vhold vlow vdd vss nol_cell
xc2 sel2 sel1 read_ok smpb_n smpb_low rst_i pump trk2 bpb2 rd2 rdb2 vhold vlow vdd vss nol_cell
xc3 sel3 sel2 read_ok smpb_n smpb_low rst_i pump trk3 bpb3 rd3 rdb3 vhold vlow vdd vss nol_cell
.ends nonoverlap
