* ring models with slower output edges, so sel1..3 cross mid-supply 7, 20 and 13 ps late
.model ring_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model ring_cosim d_cosim simulation="$ROOT/build/ring/ring.so" delay=10p
.model ring_out0 dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.model ring_out1 dac_bridge out_low=0 out_high={vdd} t_rise=54p t_fall=54p
.model ring_out2 dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model ring_out3 dac_bridge out_low=0 out_high={vdd} t_rise=66p t_fall=66p
