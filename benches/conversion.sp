vanflash conversion: 64 cycles at 500 MS/s of a seeded random walk over the code centres
.include ../tests/cases/conversion.spice
.include quantizer.spice
.end
