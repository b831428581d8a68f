* ring models: clock threshold at mid-supply, fixed bridge delays
.model ring_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model ring_cosim d_cosim simulation="$ROOT/build/ring/ring.so" delay=10p
.model ring_out0 dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.model ring_out1 dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.model ring_out2 dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.model ring_out3 dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
