vanflash noise: input-referred estimate from .noise, with the first-stage gain at take-over, slices 1, 8 and 15
* vdd comes from the corner
.param period=2n

vsupply vdd 0 {vdd}
.include references.spice
* the slice's parts as schematics, since dip and din are held by sources below; in a
* schematic run the slice's own netlist defines them first and these repeat it
.include ../build/netlist/comparator.spice
.include ../build/netlist/trim_array.spice
.include ../build/netlist/sr_latch.spice
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
vnormal normal 0 0
vcode code 0 0

* clocked copies: the slice's three cells with the drawn slice's extracted wiring per net
* lumped to ground (d and db with 15 fF of DAC wiring besides; xp and xn are inside the
* comparator and left out), built here so that a
* test charge can reach dip and din; the charge steps at the start of integration
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50p} {period})
vclockb clockb_source 0 pulse({vdd} 0 1n 50p 50p {period / 2 - 50p} {period})
vtick tick 0 pulse(0 1 1.06n 20p 20p 0.6n {period})
vcharge charge 0 0
btest_p test_p 0 v=v(charge) * v(tick) * {vdd}
btest_n test_n 0 v=-v(charge) * v(tick) * {vdd}
.subckt clocked vinp_source vinn_source tapp tapn clock_source clockb_source test_p test_n code normal vdd
rinp vinp_source vinp 100
rinn vinn_source vinn 100
rclock clock_source clk 100
rclockb clockb_source clkb 100
xwell_vinp vinp 0 cparasitic C=5f
xwell_vinn vinn 0 cparasitic C=5f
xmux vinp vinn tapp tapn normal clk inp inn refp refn vdd 0 trim_mux
xcomparator inp inn refp refn clk clkb dip din outp outn vdd 0 comparator
xtrim dip din code code code code code normal vdd 0 trim_array
xlatch outp outn d db vdd 0 sr_latch
xwire_dip dip 0 cparasitic C=20.3f
xwire_din din 0 cparasitic C=20.4f
xwire_outp outp 0 cparasitic C=15.2f
xwire_outn outn 0 cparasitic C=14.6f
xwire_inp inp 0 cparasitic C=6.9f
xwire_inn inn 0 cparasitic C=7.9f
xwire_refp refp 0 cparasitic C=7.4f
xwire_refn refn 0 cparasitic C=7.8f
xwire_clk clk 0 cparasitic C=9.3f
xwire_clkb clkb 0 cparasitic C=20.0f
xtest_p test_p dip cparasitic C=0.2f
xtest_n test_n din cparasitic C=0.2f
xload_d 0 d 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xload_db 0 db 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xwire_d d 0 cparasitic C=26.9f
xwire_db db 0 cparasitic C=28.7f
.ends clocked
vinp1 inp1 0 0.56
vinn1 inn1 0 0.84
xclocked1 inp1 inn1 t1 t15 clock_source clockb_source test_p test_n code normal vdd clocked
vinp8 inp8 0 0.7
vinn8 inn8 0 0.7
xclocked8 inp8 inn8 t8 t8 clock_source clockb_source test_p test_n code normal vdd clocked
vinp15 inp15 0 0.84
vinn15 inn15 0 0.56
xclocked15 inp15 inn15 t15 t1 clock_source clockb_source test_p test_n code normal vdd clocked

* held copies, each comparator with its inputs through the mux and dip and din held by sources
* whose currents are the first stage's differential output: in integration (clk high), in reset
* (clk low) and with the latch alone working on held dip and din (clk high)
.subckt held vinp_source vinn_source tapp tapn hold_p hold_n clock clockb vdd
rinp vinp_source vinp 100
rinn vinn_source vinn 100
vnormal normal 0 0
xwell_vinp vinp 0 cparasitic C=5f
xwell_vinn vinn 0 cparasitic C=5f
xmux vinp vinn tapp tapn normal clock inp inn refp refn vdd 0 trim_mux
xcomparator inp inn refp refn clock clockb dip din outp outn vdd 0 comparator
vhold_p dip hold_p 0
vhold_n din hold_n 0
hcurrent_p current_p 0 vhold_p 1k
hcurrent_n current_n 0 vhold_n 1k
.ends held
.subckt reset vinp_source vinn_source tapp tapn vdd
rinp vinp_source vinp 100
rinn vinn_source vinn 100
vnormal normal 0 0
vcode code 0 0
xwell_vinp vinp 0 cparasitic C=5f
xwell_vinn vinn 0 cparasitic C=5f
xmux vinp vinn tapp tapn normal 0 inp inn refp refn vdd 0 trim_mux
xcomparator inp inn refp refn 0 vdd dip din outp outn vdd 0 comparator
xtrim dip din code code code code code normal vdd 0 trim_array
xwire_dip dip 0 cparasitic C=20.3f
xwire_din din 0 cparasitic C=20.4f
.ends reset
vhigh high 0 {vdd}
vhold hold 0 0.85
vtake take 0 0.45
vdiff diff 0 dc 0 ac 1
vlatch latch_diff 0 dc 0 ac 1
bhold_p take_p 0 v=v(take) + v(latch_diff) / 2
bhold_n take_n 0 v=v(take) - v(latch_diff) / 2
binp1 held_inp1 0 v=0.56 + v(diff) / 2
binn1 held_inn1 0 v=0.84 - v(diff) / 2
binp8 held_inp8 0 v=0.7 + v(diff) / 2
binn8 held_inn8 0 v=0.7 - v(diff) / 2
binp15 held_inp15 0 v=0.84 + v(diff) / 2
binn15 held_inn15 0 v=0.56 - v(diff) / 2
xheld1 held_inp1 held_inn1 t1 t15 hold hold high 0 vdd held
xheld8 held_inp8 held_inn8 t8 t8 hold hold high 0 vdd held
xheld15 held_inp15 held_inn15 t15 t1 hold hold high 0 vdd held
xreset8 held_inp8 held_inn8 t8 t8 vdd reset
xlatch8 held_inp8 held_inn8 t8 t8 take_p take_n high 0 vdd held

.control
let slices = vector(3)
let slices[0] = 1
let slices[1] = 8
let slices[2] = 15
let period = 2n
let offset = 0.75 * period - 25p
let pause_index = 0
let pause = 1.025n + offset
save v(vdd) v(clock_source) v(xclocked1.clk) v(xclocked1.dip) v(xclocked1.din) v(xclocked1.outp) v(xclocked1.outn)
+ v(xclocked8.clk) v(xclocked8.dip) v(xclocked8.din) v(xclocked8.outp) v(xclocked8.outn)
+ v(xclocked15.clk) v(xclocked15.dip) v(xclocked15.din) v(xclocked15.outp) v(xclocked15.outn)
+ v(xclocked1.d) v(xclocked8.d) v(xclocked15.d)
stop when time > $&pause
tran 5p 100n 0 100p
let supply = v(vdd)[length(v(vdd)) - 1]
echo "# kind start_s input_v charge" > probes.txt

* thresholds of the three slices together, 0.25 mV, so that the gain probes straddle them
let low = vector(3)
let high = vector(3)
let low_known = vector(3) * 0
let high_known = vector(3) * 0
let span = vector(3)
let widenings = vector(3) * 0
let index = 0
while index lt 3
  let low[index] = (slices[index] - 8) * 40m - 8m
  let high[index] = (slices[index] - 8) * 40m + 8m
  let span[index] = 16m
  let index = index + 1
end
let probe = vector(3)
let steps = 0
let searching = 1
* the window is halved first, and an end is probed only when the search closes on it;
* a part in a million over the resolution counts as narrow enough, against rounding
while searching gt 0
  let index = 0
  while index lt 3
    let probe[index] = (low[index] + high[index]) / 2
    if high[index] - low[index] le 0.25m * 1.000001
      if low_known[index] eq 0
        let probe[index] = low[index]
      else
        if high_known[index] eq 0
          let probe[index] = high[index]
        end
      end
    end
    let index = index + 1
  end
  let vp = 0.7 + probe[0] / 2
  let vn = 0.7 - probe[0] / 2
  alter vinp1 dc = $&vp
  alter vinn1 dc = $&vn
  let vp = 0.7 + probe[1] / 2
  let vn = 0.7 - probe[1] / 2
  alter vinp8 dc = $&vp
  alter vinn8 dc = $&vn
  let vp = 0.7 + probe[2] / 2
  let vn = 0.7 - probe[2] / 2
  alter vinp15 dc = $&vp
  alter vinn15 dc = $&vn
  let pause_index = pause_index + 1
  let pause = 1.025n + pause_index * period + offset
  delete all
  stop when time > $&pause
  resume
  let decision = vector(3)
  let decision[0] = v(xclocked1.d)[length(v(xclocked1.d)) - 1] gt supply / 2
  let decision[1] = v(xclocked8.d)[length(v(xclocked8.d)) - 1] gt supply / 2
  let decision[2] = v(xclocked15.d)[length(v(xclocked15.d)) - 1] gt supply / 2
  let searching = 0
  let index = 0
  while index lt 3
    if high[index] - low[index] gt 0.25m * 1.000001
      if decision[index] eq 1
        let high[index] = probe[index]
        let high_known[index] = 1
      else
        let low[index] = probe[index]
        let low_known[index] = 1
      end
    else
      if low_known[index] eq 0
        if decision[index] eq 0
          let low_known[index] = 1
        else
          let high[index] = low[index]
          let high_known[index] = 1
          let span[index] = 2 * span[index]
          let low[index] = high[index] - span[index]
          let widenings[index] = widenings[index] + 1
        end
      else
        if high_known[index] eq 0
          if decision[index] eq 1
            let high_known[index] = 1
          else
            let low[index] = high[index]
            let low_known[index] = 1
            let span[index] = 2 * span[index]
            let high[index] = low[index] + span[index]
            let widenings[index] = widenings[index] + 1
          end
        end
      end
    end
    if widenings[index] gt 6
      echo "error: no threshold found for slice index $&index"
      quit 1
    end
    if low_known[index] eq 0 or high_known[index] eq 0 or high[index] - low[index] gt 0.25m * 1.000001
      let searching = 1
    end
    let index = index + 1
  end
  let steps = steps + 1
  if steps gt 40
    echo "error: bisection did not end in 40 cycles"
    quit 1
  end
end
let threshold = (low + high) / 2

* gain probes 1 mV either side of each threshold, then a test charge of either sign on dip
* and din with the inputs at the threshold. Each probe follows a preset 20 mV below, since
* after a decision of its own sign the comparator's memory would count in the gain.
let inputs = vector(8) * 0
let inputs[0] = -20m
let inputs[1] = 1m
let inputs[2] = -20m
let inputs[3] = -1m
let inputs[4] = -20m
let inputs[6] = -20m
let charges = vector(8) * 0
let charges[5] = 0.25
let charges[7] = -0.25
let step = 0
while step lt 8
  let vp = 0.7 + (threshold[0] + inputs[step]) / 2
  let vn = 0.7 - (threshold[0] + inputs[step]) / 2
  alter vinp1 dc = $&vp
  alter vinn1 dc = $&vn
  let vp = 0.7 + (threshold[1] + inputs[step]) / 2
  let vn = 0.7 - (threshold[1] + inputs[step]) / 2
  alter vinp8 dc = $&vp
  alter vinn8 dc = $&vn
  let vp = 0.7 + (threshold[2] + inputs[step]) / 2
  let vn = 0.7 - (threshold[2] + inputs[step]) / 2
  alter vinp15 dc = $&vp
  alter vinn15 dc = $&vn
  let charge = charges[step]
  alter vcharge dc = $&charge
  let pause_index = pause_index + 1
  let start = 1.025n + pause_index * period
  let pause = start + offset
  let input = inputs[step]
  if step lt 4
    echo "gain $&start $&input 0" >> probes.txt
  else
    echo "charge $&start 0 $&charge" >> probes.txt
  end
  delete all
  stop when time > $&pause
  resume
  let step = step + 1
end
alter vcharge dc = 0
set wr_singlescale
wrdata waves.txt v(clock_source) v(xclocked1.clk) v(xclocked1.dip) v(xclocked1.din) v(xclocked1.outp) v(xclocked1.outn)
+ v(xclocked8.clk) v(xclocked8.dip) v(xclocked8.din) v(xclocked8.outp) v(xclocked8.outn)
+ v(xclocked15.clk) v(xclocked15.dip) v(xclocked15.din) v(xclocked15.outp) v(xclocked15.outn)

* the held levels, from slice 8's last gain probe: the mean of dip and din from clk at half
* supply to take-over, when the first of outp and outn reaches a quarter of the supply
let half = supply / 2
let quarter = supply / 4
let from = 1.025n + (pause_index - 4) * period - 0.3n
meas tran start8 when v(xclocked8.clk)=$&half rise=1 td=$&from
meas tran take_p8 when v(xclocked8.outp)=$&quarter rise=1 td=$&from
meas tran take_n8 when v(xclocked8.outn)=$&quarter rise=1 td=$&from
let take8 = take_p8
if take_n8 lt take_p8
  let take8 = take_n8
end
meas tran mean_p8 avg v(xclocked8.dip) from=$&start8 to=$&take8
meas tran mean_n8 avg v(xclocked8.din) from=$&start8 to=$&take8
meas tran level_p8 find v(xclocked8.dip) at=$&take8
meas tran level_n8 find v(xclocked8.din) at=$&take8
let held = (mean_p8 + mean_n8) / 2
let taken = (level_p8 + level_n8) / 2
echo "held $&held take $&taken" > levels.txt
alter vhold dc = $&held
alter vtake dc = $&taken
delete all
save all

* first stage in integration, as currents into the held dip and din
noise v(xheld1.current_p, xheld1.current_n) vdiff dec 40 1k 1t
setplot noise1
wrdata noise1.txt onoise_spectrum inoise_spectrum
noise v(xheld8.current_p, xheld8.current_n) vdiff dec 40 1k 1t
setplot noise3
wrdata noise8.txt onoise_spectrum inoise_spectrum
noise v(xheld15.current_p, xheld15.current_n) vdiff dec 40 1k 1t
setplot noise5
wrdata noise15.txt onoise_spectrum inoise_spectrum
* dip - din in reset, whose whole noise is what the reset devices leave when they open
noise v(xreset8.dip, xreset8.din) vdiff dec 40 1k 1t
setplot noise7
wrdata reset.txt onoise_spectrum inoise_spectrum
* the latch alone, referred to dip - din at its take-over level
noise v(xlatch8.outp, xlatch8.outn) vlatch dec 40 1k 1t
setplot noise9
wrdata latch.txt onoise_spectrum inoise_spectrum
.endc
.end
