vanflash noise: input-referred estimate from .noise at the integration-phase operating point, slices 8 and 15
.include ../spice/slice.spice
* vdd comes from the corner
.param overdrive=10m

vsupply vdd 0 {vdd}
.include references.spice
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
vnormal normal 0 0
vcode code 0 0

* clocked copies: the integration time and the mean first-stage output voltage
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vclockb clockb_source 0 pulse({vdd} 0 1n 50p 50p 0.95n 2n)
.subckt clocked vinp_source vinn_source tapp tapn clock_source clockb_source code normal d vdd
rinp vinp_source vinp 100
rinn vinn_source vinn 100
rclock clock_source clk 100
rclockb clockb_source clkb 100
xmux vinp vinn tapp tapn normal inp inn vdd 0 trim_mux
xslice inp inn tapp tapn clk clkb code code code code code normal d db vdd 0 slice
xload_d 0 d 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xload_db 0 db 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xwire_d d 0 cparasitic C=15f
xwire_db db 0 cparasitic C=15f
.ends clocked
vinp8 inp8 0 {0.7 + overdrive / 2}
vinn8 inn8 0 {0.7 - overdrive / 2}
xclocked8 inp8 inn8 t8 t8 clock_source clockb_source code normal d8 vdd clocked
vinp15 inp15 0 {0.84 + overdrive / 2}
vinn15 inn15 0 {0.56 - overdrive / 2}
xclocked15 inp15 inn15 t15 t1 clock_source clockb_source code normal d15 vdd clocked

* held copies: clk high, and dip and din held at the mean integration voltage by sources
* whose currents are the first stage's differential output
.subckt held vinp_source vinn_source tapp tapn hold_p hold_n vdd
rinp vinp_source vinp 100
rinn vinn_source vinn 100
vnormal normal 0 0
xmux vinp vinn tapp tapn normal inp inn vdd 0 trim_mux
vclk clk 0 {vdd}
vclkb clkb 0 0
xcomparator inp inn tapp tapn clk clkb dip din outp outn vdd 0 comparator
vhold_p dip hold_p 0
vhold_n din hold_n 0
hcurrent_p current_p 0 vhold_p 1k
hcurrent_n current_n 0 vhold_n 1k
.ends held
vhold hold 0 0.85
vdiff diff 0 dc 0 ac 1
einp8 held_inp8 0 value={0.7 + v(diff) / 2}
einn8 held_inn8 0 value={0.7 - v(diff) / 2}
xheld8 held_inp8 held_inn8 t8 t8 hold hold vdd held
einp15 held_inp15 0 value={0.84 + v(diff) / 2}
einn15 held_inn15 0 value={0.56 - v(diff) / 2}
xheld15 held_inp15 held_inn15 t15 t1 hold hold vdd held

.control
save v(xclocked8.clk) v(xclocked8.xslice.dip) v(xclocked8.xslice.din)
+ v(xclocked15.clk) v(xclocked15.xslice.dip) v(xclocked15.xslice.din) v(vdd)
tran 5p 20n

* the eighth evaluation: clk at the slice to the first output at half supply
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
meas tran start8 when v(xclocked8.clk)=half rise=8
meas tran stop8 when v(xclocked8.xslice.dip)=half fall=8
meas tran start15 when v(xclocked15.clk)=half rise=8
meas tran stop15 when v(xclocked15.xslice.dip)=half fall=8
let window8 = stop8 - start8
let window15 = stop15 - start15
meas tran mean8 avg v(xclocked8.xslice.dip) from=start8 to=stop8
meas tran mean15 avg v(xclocked15.xslice.dip) from=start15 to=stop15
echo "window8 $&window8 mean8 $&mean8" > windows.txt
echo "window15 $&window15 mean15 $&mean15" >> windows.txt

* one held voltage for both slices, the mean of their two means
let held = (mean8 + mean15) / 2
alter vhold dc = $&held
save all
set wr_singlescale
noise v(xheld8.current_p, xheld8.current_n) vdiff dec 40 1k 1t
setplot noise1
wrdata noise8.txt onoise_spectrum inoise_spectrum
noise v(xheld15.current_p, xheld15.current_n) vdiff dec 40 1k 1t
setplot noise3
wrdata noise15.txt onoise_spectrum inoise_spectrum
.endc
.end
