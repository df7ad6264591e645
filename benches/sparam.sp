cumbodytrim S-parameters at the trimmed code
.include $ROOT/spice/cumbodytrim.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/sparam.inc
.end
