vanflash slice delay: clock pin to code of the drawn slice at 10 mV beyond its own threshold, centre and +-280 mV tap pairs
* vdd comes from the corner
.param period=2n
* a 1 mV bisection needs the tighter tolerance
.option reltol=1e-4
vsupply vdd 0 {vdd}

* clk and clkb from buffers of the clock tree's last stage, each fed with 50 ps edges through 100 ohm
.subckt clock_buffer in out vdd
xp out in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
xn out in 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
xstub out 0 cparasitic C=1f
.ends clock_buffer
vclock_low clock_low 0 pulse({vdd} 0 1n 50p 50p {period / 2 - 50p} {period})
vclock_high clock_high 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50p} {period})
rclock_low clock_low clock_in 100
rclock_high clock_high clockb_in 100

vtrim_en trim_en 0 0
vsign sign 0 0
vmag mag 0 0

* one slice with its own clock buffers, its signal and tap inputs through 100 ohm, and a
* DAC switch gate and 15 fF of wire on each output
.subckt measured inp_source inn_source tapp_source tapn_source clock_in clockb_in sign mag trim_en d db vdd
xbuffer clock_in clk vdd clock_buffer
xbufferb clockb_in clkb vdd clock_buffer
rinp inp_source inp 100
rinn inn_source inn 100
rtapp tapp_source tapp 100
rtapn tapn_source tapn 100
xslice inp inn tapp tapn clk clkb sign mag mag mag mag trim_en d db vdd 0 slice
xload_d 0 d 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xload_db 0 db 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xwire_d d 0 cparasitic C=15f
xwire_db db 0 cparasitic C=15f
.ends measured

vtapp1 tapp1 0 0.56
vtapn1 tapn1 0 0.84
vinp1 inp1 0 0.56
vinn1 inn1 0 0.84
xs1 inp1 inn1 tapp1 tapn1 clock_in clockb_in sign mag trim_en d1 db1 vdd measured
vtapp8 tapp8 0 0.7
vtapn8 tapn8 0 0.7
vinp8 inp8 0 0.7
vinn8 inn8 0 0.7
xs8 inp8 inn8 tapp8 tapn8 clock_in clockb_in sign mag trim_en d8 db8 vdd measured
vtapp15 tapp15 0 0.84
vtapn15 tapn15 0 0.56
vinp15 inp15 0 0.84
vinn15 inn15 0 0.56
xs15 inp15 inn15 tapp15 tapn15 clock_in clockb_in sign mag trim_en d15 db15 vdd measured

.control
* each slice's threshold is bisected first, one decision a cycle, so that the overdrive
* is 10 mV from the slice's own threshold
let slices = vector(3)
let slices[0] = 1
let slices[1] = 8
let slices[2] = 15
let overdrive = 10m
let half_window = 8m
let resolution = 1m
let period = 2n
echo "# event slice code time_s threshold_v" > schedule.txt

* inputs change and decisions are read three quarters into a cycle, in the reset half
let offset = 0.75 * period - 25p
let pause = 1.025n + offset
let pause_index = 0
save v(vdd) v(xs1.clk) v(d1) v(db1) v(xs8.clk) v(d8) v(db8) v(xs15.clk) v(d15) v(db15)
stop when time > $&pause
tran 5p 200n 0 200p
let supply = v(vdd)[length(v(vdd)) - 1]

* code zero, then the full code, whose capacitance slows the first stage
let codes = vector(2)
let codes[0] = 0
let codes[1] = 15
let code_index = 0
while code_index lt 2
  let code = codes[code_index]
  let vsign = (code gt 0) * supply
  let vmag = (code ne 0) * supply
  alter vsign dc = $&vsign
  alter vmag dc = $&vmag

  * the first decision after the trim capacitors switch is not yet the new code's, so one
  * cycle passes before the first probe
  let pause_index = pause_index + 1
  let pause = 1.025n + pause_index * period + offset
  delete all
  stop when time > $&pause
  resume

  let low = vector(3)
  let high = vector(3)
  let low_known = vector(3) * 0
  let high_known = vector(3) * 0
  let span = vector(3)
  let widenings = vector(3) * 0
  let index = 0
  while index lt 3
    let expected = (slices[index] - 8) * 40m + code * 2m
    let low[index] = expected - half_window
    let high[index] = expected + half_window
    let span[index] = 2 * half_window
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
      if high[index] - low[index] le resolution * 1.000001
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

    * one cycle to settle the input, and its decision is read in the next reset half
    let pause_index = pause_index + 1
    let pause = 1.025n + pause_index * period + offset
    delete all
    stop when time > $&pause
    resume
    let decision = vector(3)
    let decision[0] = v(d1)[length(v(d1)) - 1] gt supply / 2
    let decision[1] = v(d8)[length(v(d8)) - 1] gt supply / 2
    let decision[2] = v(d15)[length(v(d15)) - 1] gt supply / 2

    let searching = 0
    let index = 0
    while index lt 3
      if high[index] - low[index] gt resolution * 1.000001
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
        echo "error: no threshold found for slice index $&index at code $&code"
        quit 1
      end
      if low_known[index] eq 0 or high_known[index] eq 0 or high[index] - low[index] gt resolution * 1.000001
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

  * opposite previous decisions, falling then rising, twice
  let pattern = vector(5)
  let pattern[0] = -1
  let pattern[1] = 1
  let pattern[2] = -1
  let pattern[3] = 1
  let pattern[4] = -1
  let step = 0
  while step lt 5
    let vp = 0.7 + (threshold[0] + pattern[step] * overdrive) / 2
    let vn = 0.7 - (threshold[0] + pattern[step] * overdrive) / 2
    alter vinp1 dc = $&vp
    alter vinn1 dc = $&vn
    let vp = 0.7 + (threshold[1] + pattern[step] * overdrive) / 2
    let vn = 0.7 - (threshold[1] + pattern[step] * overdrive) / 2
    alter vinp8 dc = $&vp
    alter vinn8 dc = $&vn
    let vp = 0.7 + (threshold[2] + pattern[step] * overdrive) / 2
    let vn = 0.7 - (threshold[2] + pattern[step] * overdrive) / 2
    alter vinp15 dc = $&vp
    alter vinn15 dc = $&vn
    let pause_index = pause_index + 1
    let edge = 1.025n + pause_index * period
    let pause = edge + offset
    if step gt 0
      let kind = pattern[step]
      let index = 0
      while index lt 3
        let slice = slices[index]
        let level = threshold[index]
        echo "$&kind $&slice $&code $&edge $&level" >> schedule.txt
        let index = index + 1
      end
    end
    delete all
    stop when time > $&pause
    resume
    let step = step + 1
  end
  let code_index = code_index + 1
end

* one more cycle, so that the last decision has a next clock edge to be held against
let pause_index = pause_index + 1
let pause = 1.025n + pause_index * period + offset
delete all
stop when time > $&pause
resume

set wr_singlescale
wrdata waves.txt v(xs1.clk) v(d1) v(db1) v(xs8.clk) v(d8) v(db8) v(xs15.clk) v(d15) v(db15)
.endc
.end
