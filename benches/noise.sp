noise: .noise of the track and read states, estimate of the sampled output noise
* The phase pins are held at dc levels, because .noise needs a static operating point.
* Floating hold and gate nodes get their dc level through noiseless 1 Tohm resistors.
.include $ROOT/benches/adder_load.inc

vsupply vdd 0 {vdd}
iibias vdd ibias 10u
vin_p src_p 0 dc 0.9 ac 1
vin_n src_n 0 dc 0.9
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* cell 0 tracks in the first run and is read in the second
vtrk trk0 0 {vdd}
vbpb bpb0 0 0
vsmpb smpb 0 0
vrd rd0 0 0
vrdb rdb0 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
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
+ rst rstb vdd 0 read_mux
xfol gp gn out_p out_n rst rstb vbn vbc vdd 0 follower
xbias ibias vbn vbc vrd vhold vlow vdd 0 bias
xload_p out_p 0 adder_load
xload_n out_n 0 adder_load

* noiseless sum of the two held voltages
etrack_p track_side 0 hp0 xp0 1
etrack_n track_diff track_side hn0 xn0 -1

* dc levels of floating nodes
vgate glevel 0 1.4
rgp gp glevel 1e12 noisy=0
rgn gn glevel 1e12 noisy=0
rhp1 hp1 vdd 1e12 noisy=0
rhp2 hp2 vdd 1e12 noisy=0
rhp3 hp3 vdd 1e12 noisy=0
rhn1 hn1 vdd 1e12 noisy=0
rhn2 hn2 vdd 1e12 noisy=0
rhn3 hn3 vdd 1e12 noisy=0

.control
set num_threads=1
op
set supply = $&v(vdd)

* track: noise of the differential charge, (hp0 - xp0) - (hn0 - xn0)
* Both sides clamp to the one vhold rail, whose own noise is common to them and cancels
* here. One side alone is printed as well.
noise v(track_diff) vin_p dec 20 1k 40g
let value = onoise_total*1e6
set track_uv = $&value
noise v(hp0,xp0) vin_p dec 20 1k 40g
let value = onoise_total*1e6
set track_side_uv = $&value

* read: cell 0 on the follower, output noise
alter vtrk dc = 0
alter vbpb dc = $supply
alter vsmpb dc = $supply
alter vrd dc = $supply
alter vrdb dc = 0
noise v(out_p,out_n) vin_p dec 20 1k 40g
let value = onoise_total*1e6
set read_uv = $&value

* reset: gp shorted to gn with no read gate on
alter vrd dc = 0
alter vrdb dc = $supply
alter vrst dc = $supply
alter vrstb dc = 0
noise v(gp,gn) vin_p dec 20 1k 40g
let value = onoise_total*1e6
set reset_uv = $&value

* reset charge shared with the 1 pF cell in read: kT/(Cg/2) = v^2 gives Cg, share = v Cg/2 / 1 pF
* the row is stated at the typical corner, 27 C
let reset_share_uv = 2*1.380649e-23*300.15/($reset_uv*1e-6*1e-12)*1e6
let noise_uv = sqrt($read_uv^2 + $track_uv^2 + reset_share_uv^2)
echo "track_uv = $track_uv"
echo "track_side_uv = $track_side_uv"
echo "read_uv = $read_uv"
echo "reset_uv = $reset_uv"
echo "reset_share_uv = $&reset_share_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
