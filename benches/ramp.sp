frameflash ramp in eighth-LSB steps at 500 MS/s

.param rate=500e6
.include benches/ramp_staircase.spice
.end
