cumbodytrim S-parameters at the trimmed code, every block on its schematic
.include $ROOT/build/spice/cumbodytrim_schematic.spice
.include $ROOT/benches/harness.inc
.include $ROOT/benches/sparam.inc
.end
