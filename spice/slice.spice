* comparator slice: comparator, trim array and SR latch, the cell that is drawn
.subckt slice inp inn refp refn clk clkb sign mag0 mag1 mag2 mag3 trim_en d db vdd vss
xcomparator inp inn refp refn clk clkb dip din outp outn vdd vss comparator
xtrim dip din sign mag0 mag1 mag2 mag3 trim_en vdd vss trim_array
xlatch outp outn d db vdd vss sr_latch

* estimated wiring until the slice is drawn, 0.1 fF/um
xwire_dip dip vss cparasitic C=1.0f
xwire_din din vss cparasitic C=1.0f
xwire_outp outp vss cparasitic C=0.8f
xwire_outn outn vss cparasitic C=0.8f
.ends slice
