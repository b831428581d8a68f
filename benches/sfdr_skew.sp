sfdr with the ring outputs skewed by up to 20 ps
.include $ROOT/benches/ring_skew.inc
.include $ROOT/benches/sfdr_body.inc
.end
