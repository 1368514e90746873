* TULSE core in its bench surroundings, inputs driven straight from the bench sources
.include $ROOT/benches/core_common.spice
.include $ROOT/benches/core_drive.spice
