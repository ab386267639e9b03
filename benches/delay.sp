vanflash delay: clock pin to code at 10 mV overdrive beyond each slice's own threshold, slices 1, 8 and 15
.include ../spice/clock_tree.spice
* vdd comes from the corner
.param period=2n code_sign=0 code_mag=0
* the code 0 bisection needs the tighter tolerance (reltol 1e-3 moved thresholds by 0.8 mV);
* the full codes and the 10 mV decisions run at 1e-3, which costs less than half as much
.option reltol=1e-4
vsupply vdd 0 {vdd}
* the run's temperature, for the control loop
btemperature temperature 0 v=temper
.include references.spice
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50p} {period})
rclock clock_source clk 100
xclock clk clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ clkb1 clkb2 clkb3 clkb4 clkb5 clkb6 clkb7 clkb8 clkb9 clkb10 clkb11 clkb12 clkb13 clkb14 clkb15 vdd 0 clock_tree

* the other twelve slices load the tree through their clocked devices alone: switches and
* resets at their integration-phase nodes, the latch tail, the kick dummies behind their
* resistor and the mux's boost inverter. A whole comparator in each cost half of the bench's time.
* Their clk and clkb wiring is the drawn slice's, from its extraction.
.subckt clock_load clk clkb vdd
xswitch_p drain_p clk xnode 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xswitch_n drain_n clk xnode 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xreset_p vdd clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xreset_n vdd clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xtail tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xdummy_drive clkb dummy 0 rppd w=0.5u l=1.7u m=1 b=0
xdummy_p dummy high dummy 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdummy_n dummy low dummy 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdummy_tp dummy high dummy 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdummy_tn dummy low dummy 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xwire_clk clk 0 cparasitic C=9.3f
xwire_clkb clkb 0 cparasitic C=20.0f
xboost_p boost_in clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xboost_n boost_in clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
vdrain_p drain_p 0 0.6
vdrain_n drain_n 0 0.6
vxnode xnode 0 0.3
vtail tail 0 {vdd}
vhigh high 0 0.84
vlow low 0 0.56
.ends clock_load
xrest2 clk2 clkb2 vdd clock_load
xrest3 clk3 clkb3 vdd clock_load
xrest4 clk4 clkb4 vdd clock_load
xrest5 clk5 clkb5 vdd clock_load
xrest6 clk6 clkb6 vdd clock_load
xrest7 clk7 clkb7 vdd clock_load
xrest9 clk9 clkb9 vdd clock_load
xrest10 clk10 clkb10 vdd clock_load
xrest11 clk11 clkb11 vdd clock_load
xrest12 clk12 clkb12 vdd clock_load
xrest13 clk13 clkb13 vdd clock_load
xrest14 clk14 clkb14 vdd clock_load

vtrim_en trim_en 0 0
vsign sign 0 {code_sign * vdd}
vmag mag 0 {code_mag * vdd}

* one measured slice with its own inputs through 100 ohm, its mux and its DAC gate loads
.subckt measured inp_source inn_source tapp tapn clk clkb sign mag trim_en d db vdd
rinp inp_source vinp 100
rinn inn_source vinn 100
xwire_vinp vinp 0 cparasitic C=46f
xwire_vinn vinn 0 cparasitic C=46f
xwell_vinp vinp 0 cparasitic C=5f
xwell_vinn vinn 0 cparasitic C=5f
xwell_tapp tapp 0 cparasitic C=12f
xwell_tapn tapn 0 cparasitic C=12f
xmux vinp vinn tapp tapn trim_en clk inp inn refp refn vdd 0 trim_mux
xslice inp inn refp refn clk clkb sign mag mag mag mag trim_en d db vdd 0 slice
xload_d 0 d 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xload_db 0 db 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xwire_d d 0 cparasitic C=15f
xwire_db db 0 cparasitic C=15f
.ends measured

vinp1 inp1 0 0.56
vinn1 inn1 0 0.84
xs1 inp1 inn1 t1 t15 clk1 clkb1 sign mag trim_en d1 db1 vdd measured
vinp8 inp8 0 0.7
vinn8 inn8 0 0.7
xs8 inp8 inn8 t8 t8 clk8 clkb8 sign mag trim_en d8 db8 vdd measured
vinp15 inp15 0 0.84
vinn15 inn15 0 0.56
xs15 inp15 inn15 t15 t1 clk15 clkb15 sign mag trim_en d15 db15 vdd measured

.control
* thresholds are bisected at each code first, one decision a cycle, so the overdrive is
* 10 mV from the slice's own threshold and not from the ideal one
let slices = vector(3)
let slices[0] = 1
let slices[1] = 8
let slices[2] = 15
let overdrive = 10m
echo "# event slice code time_s threshold_v period_s" > schedule.txt
echo "# period_s code threshold_1_v threshold_8_v threshold_15_v" > thresholds.txt

foreach clock_period 2n 1.4286n
  destroy all
  alterparam period = $clock_period
  alterparam code_sign = 0
  alterparam code_mag = 0
  reset
  save v(vdd) v(temperature) v(clk) v(d1) v(db1) v(d8) v(db8) v(d15) v(db15)
  let period = $clock_period
  * inputs change and decisions are read three quarters into a cycle, in the middle of the
  * reset half, so that each input has most of a cycle to settle before its own edge
  let offset = 0.75 * period - 25p
  let pause = 1.025n + offset
  let pause_index = 0
  stop when time > $&pause
  tran 5p 400n 0 200p
  let supply = v(vdd)[length(v(vdd)) - 1]
  let temperature = v(temperature)[length(v(temperature)) - 1]

  * two cycles for the muxes' gate boost to come up
  let pause_index = pause_index + 2
  let pause = 1.025n + pause_index * period + offset
  delete all
  stop when time > $&pause
  resume

  * all three codes at 500 MHz at both temperature ends, and code zero alone at 700 MHz at
  * 27 C and 1.2 V, where the stretch row is judged and no 500 MHz row is
  let codes = vector(3)
  let codes[0] = 0
  let codes[1] = 15
  let codes[2] = -15
  let typical = abs(supply - 1.2) lt 1m and abs(temperature - 27) lt 0.5
  let code_count = 3
  if period gt 1.9n
    if typical
      let code_count = 0
    end
  else
    let code_count = 1
    if typical eq 0
      let code_count = 0
    end
  end
  let code_index = 0
  while code_index lt code_count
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

    * bisection of the three slices together, to 0.25 mV at code zero for its threshold
    * error; the full codes start from a wider window since their step is known only roughly,
    * and 2 mV there moves the 10 mV overdrive by 1 mV at most
    let half_window = 8m
    let resolution = 0.25m
    option reltol=1e-4
    if code ne 0
      let half_window = 12m
      let resolution = 2m
      option reltol=1e-3
    end
    let expected = (slices - 8) * 40m + code * 2m
    * the negative full code starts from the positive one's shift mirrored, in a narrow window
    if code lt 0
      let expected = 2 * zero_threshold - positive_threshold
      let half_window = 4m
    end
    let low = expected - half_window
    let high = expected + half_window
    let span = vector(3) * 0 + 2 * half_window
    let low_known = vector(3) * 0
    let high_known = vector(3) * 0
    let widenings = vector(3) * 0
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

      * one cycle to settle the input, and its decision is read in the next reset half cycle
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
    if code eq 0
      let zero_threshold = threshold
    end
    if code gt 0
      let positive_threshold = threshold
    end
    let threshold_1 = threshold[0]
    let threshold_8 = threshold[1]
    let threshold_15 = threshold[2]
    echo "$&period $&code $&threshold_1 $&threshold_8 $&threshold_15" >> thresholds.txt

    * a rise and a fall after the opposite decision, each followed by a repeated decision at
    * code 0; the full codes check the rise and the fall alone
    option reltol=1e-3
    let pattern = vector(5)
    let pattern[0] = -1
    let pattern[1] = 1
    let pattern[2] = 1
    let pattern[3] = -1
    let pattern[4] = -1
    let steps_in_pattern = 5
    if code ne 0
      let pattern[2] = -1
      let steps_in_pattern = 3
    end
    let step = 0
    while step lt steps_in_pattern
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
        let kind = pattern[step] * (1 + (pattern[step] eq pattern[step - 1]))
        let index = 0
        while index lt 3
          let slice = slices[index]
          let level = threshold[index]
          echo "$&kind $&slice $&code $&edge $&level $&period" >> schedule.txt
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

  if code_count gt 0
    * one more cycle, so the last repeated decision is seen through to the next edge
    let pause_index = pause_index + 1
    let pause = 1.025n + pause_index * period + offset
    delete all
    stop when time > $&pause
    resume

    * the waveforms up to the last pause, at the simulator's own time points
    set wr_singlescale
    if period gt 1.9n
      wrdata waves_500.txt v(clk) v(d1) v(db1) v(d8) v(db8) v(d15) v(db15)
    else
      wrdata waves_700.txt v(clk) v(d1) v(db1) v(d8) v(db8) v(d15) v(db15)
    end
  end
end
.endc
.end
