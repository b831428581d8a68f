sfdr: coherent sine through the whole line
.include $ROOT/benches/ring.inc
.include $ROOT/benches/sfdr_body.inc
.end
