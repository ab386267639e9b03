vanflash staircase: sixteen code centres from -300 to +300 mV, four cycles each at 500 MS/s
.include ../tests/cases/staircase.spice
.include quantizer.spice
.end
