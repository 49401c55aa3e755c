frameflash ramp in eighth-LSB steps at 1 GS/s

.param rate=1e9
.include benches/ramp_staircase.spice
.end
