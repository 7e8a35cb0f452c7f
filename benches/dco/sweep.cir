dco with its loads at every band, fine 0 then fine 127
.include "params.spice"
.options method=trap
.param band=63 switch=0
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* supplies
vdd vdd 0 {vdd}
vdco vdco 0 {vdd}

* codes through kit inverters, each source holding the complement of its bit
vband0 band0_n 0 {vdd*(1-bit(band, 0))}
xband0 0 vdd band0_n band0 INVx1_ASAP7_75t_R
vband1 band1_n 0 {vdd*(1-bit(band, 1))}
xband1 0 vdd band1_n band1 INVx1_ASAP7_75t_R
vband2 band2_n 0 {vdd*(1-bit(band, 2))}
xband2 0 vdd band2_n band2 INVx1_ASAP7_75t_R
vband3 band3_n 0 {vdd*(1-bit(band, 3))}
xband3 0 vdd band3_n band3 INVx1_ASAP7_75t_R
vband4 band4_n 0 {vdd*(1-bit(band, 4))}
xband4 0 vdd band4_n band4 INVx1_ASAP7_75t_R
vband5 band5_n 0 {vdd*(1-bit(band, 5))}
xband5 0 vdd band5_n band5 INVx1_ASAP7_75t_R

* fine code 0 until the switch time, 127 after it
vfine fine_n 0 pulse({vdd} 0 {switch} {edge} {edge} 1 2)
xfine0 0 vdd fine_n fine0 INVx1_ASAP7_75t_R
xfine1 0 vdd fine_n fine1 INVx1_ASAP7_75t_R
xfine2 0 vdd fine_n fine2 INVx1_ASAP7_75t_R
xfine3 0 vdd fine_n fine3 INVx1_ASAP7_75t_R
xfine4 0 vdd fine_n fine4 INVx1_ASAP7_75t_R
xfine5 0 vdd fine_n fine5 INVx1_ASAP7_75t_R
xfine6 0 vdd fine_n fine6 INVx1_ASAP7_75t_R

* oscillator
xdco vdco 0 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out fine_clock dco
Cfine_clock fine_clock 0 {4f*cap_scale}   $ clock pins of the seven fine registers (0.47 fF each at tt) and their wire in txpll
Cw1 out 0 {0.15f*cap_scale}
.ic v(xdco.ring1)=0 v(xdco.ring2)={vdd}

* next stages, divider at 16
xoutbuf vdd 0 out clk_out outbuf
Cserializer clk_out 0 {5f*cap_scale}
xdiv_n vdd 0 out vdd 0 0 fb div_n
xdiv4 vdd 0 out clk4 div4
xdiv6 vdd 0 out clk6 div6
Cw2 clk_out 0 {0.15f*cap_scale}
Cw3 fb 0 {0.15f*cap_scale}
Cw4 clk4 0 {0.15f*cap_scale}
Cw5 clk6 0 {0.15f*cap_scale}

* estimated wires, as in txpll
Cwire_dco_out out 0 {5.5f*cap_scale}   $ dco to the three dividers and outbuf
Cwire_fb fb 0 {1.2f*cap_scale*wire_scale}   $ div_n up to the fast chain
Cwire_clk_cnt clk4 0 {2.7f*cap_scale*wire_scale}   $ div4 up to the dll1 buffer and the counter
Cwire_clk6 clk6 0 {1.5f*cap_scale*wire_scale}   $ div6 up to the dll2 buffer
Cwire_band0 band0 0 {4.3f*cap_scale}   $ txpll_ctrl down to the dco
Cwire_band1 band1 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_band2 band2 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_band3 band3 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_band4 band4 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_band5 band5 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine0 fine0 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine1 fine1 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine2 fine2 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine3 fine3 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine4 fine4 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine5 fine5 0 {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine6 fine6 0 {4.3f*cap_scale}   $ as Cwire_band0

.control
set num_threads=1
save v(out) v(clk_out) vdco#branch

* probe at band 63 and fine 127
tran $&probe_step $&probe_stop 0 $&probe_step uic
let probe_first = 0
let probe_last = 0
meas tran probe_first when v(out)=$&half rise=$&probe_start
meas tran probe_last when v(out)=$&half rise=$&probe_end
let probe_period = (probe_last - probe_first) / (probe_end - probe_start)
if probe_first <= 0 or probe_last <= probe_first or probe_step > probe_period / 50
  echo failed probe
  quit 1
end
let guess = probe_period * (1 + probe_margin)
let step_max = probe_period * step_share
set fast_text = "$&probe_period"
set zero_text = "$&guess"
set full_text = "$&guess"
set step_max_text = "$&step_max"
destroy all

* Each band restarts from the ring's initial condition (uic, because the dividers have no
* operating point that converges) at fine 0, and the fine code goes to 127 at the switch time.
* Fine 0 is measured after at least 1.2 ns, because the band lines take about 1 ns to recover
* from the start through their inverters. The band above sets the run lengths and a step of 50 a
* cycle. Steps near 4% of the fastest period can end a run on a failed Newton iteration in the
* kit cells, so the step is capped there, and a run that stops short lowers the cap.
let band = last_band
while band >= first_band
  alterparam band = $&band
  let step = $fast_text / 50
  if step > $step_max_text
    let step = $step_max_text
  end
  set step_text = "$&step"
  let settle = settle_cycles * $zero_text
  if settle < settle_time
    let settle = settle_time
  end
  set settle_text = "$&settle"
  set try_text = "1"
  let found = 0
  while found = 0
    let step = $step_text
    let slow_zero = $zero_text
    let slow_full = $full_text
    let settle = $settle_text
    let try = $try_text
    let switch = settle + (cycles + 1) * slow_zero
    let stop = switch + edge_delay + (switch_rise + cycles) * slow_full
    alterparam switch = $&switch
    reset
    tran $&step $&stop 0 $&step uic

    * rises at fine 0 after the settling and at fine 127 after the switch
    let found = 0
    let reached = time[length(time) - 1]
    let first_zero = 0
    let second_zero = 0
    let last_zero = 0
    let first_full = 0
    let second_full = 0
    let last_full = 0
    meas tran first_zero when v(out)=$&half rise=1 td=$&settle
    meas tran second_zero when v(out)=$&half rise=2 td=$&settle
    let rise = 1 + cycles
    meas tran last_zero when v(out)=$&half rise=$&rise td=$&settle
    let rise = switch_rise
    meas tran first_full when v(out)=$&half rise=$&rise td=$&switch
    let rise = switch_rise + 1
    meas tran second_full when v(out)=$&half rise=$&rise td=$&switch
    let rise = switch_rise + cycles
    meas tran last_full when v(out)=$&half rise=$&rise td=$&switch
    let period_zero = (last_zero - first_zero) / cycles
    let period_full = (last_full - first_full) / cycles
    let edges = 0
    if first_zero > 0 and second_zero > first_zero and last_zero > second_zero and last_zero < switch
      if first_full > switch + edge_delay and second_full > first_full and last_full > second_full and last_full < stop
        let edges = 1
      end
    end
    let settled = 0
    if edges = 1
      if abs(second_zero - first_zero - period_zero) < settle_share * period_zero
        if abs(second_full - first_full - period_full) < settle_share * period_full
          let settled = 1
        end
      end
    end

    if reached >= stop * 0.99999 and settled = 1 and step <= period_full / 50 * 1.00001
      let current_zero = 0
      let current_full = 0
      let high_zero = 0
      let low_zero = 0
      let high_full = 0
      let low_full = 0
      meas tran current_zero avg vdco#branch from=$&first_zero to=$&last_zero
      meas tran current_full avg vdco#branch from=$&first_full to=$&last_full
      meas tran high_zero when v(clk_out)=$&half rise=1 td=$&first_zero
      meas tran low_zero when v(clk_out)=$&half fall=1 td=$&high_zero
      meas tran high_full when v(clk_out)=$&half rise=1 td=$&first_full
      meas tran low_full when v(clk_out)=$&half fall=1 td=$&high_full
      if high_zero > first_zero and low_zero > high_zero and high_full > first_full and low_full > high_full
        let found = 1
      end
    end

    if found = 0
      if try >= 4
        echo failed $&band
        quit 1
      end
      if reached < stop * 0.99999
        let cap = step * 0.8
        if cap < $step_max_text
          set step_max_text = "$&cap"
        end
        let step = step / 2
      else
        if edges = 0
          let slow_zero = slow_zero * 1.5
          let slow_full = slow_full * 1.5
        else
          if settled = 0
            let settle = settle + 2 * slow_zero
          else
            let step = period_full / 50
          end
        end
      end
      let try = try + 1
      set step_text = "$&step"
      set zero_text = "$&slow_zero"
      set full_text = "$&slow_full"
      set settle_text = "$&settle"
      set try_text = "$&try"
      echo retry $&band $&try $&reached $&stop $&edges $&settled
      destroy all
    end
  end

  let freq_zero = 1 / period_zero
  let freq_full = 1 / period_full
  let power_zero = -current_zero * supply
  let power_full = -current_full * supply
  let duty_zero = (low_zero - high_zero) / period_zero
  let duty_full = (low_full - high_full) / period_full
  echo row $&band 0 $&freq_zero $&power_zero $&duty_zero
  echo row $&band 127 $&freq_full $&power_full $&duty_full
  echo run $&band $&try $&step $&reached

  * the band below is slower, and its fine 127 end lies below this band's fine 0 end
  let guess = period_zero * (1 + band_margin)
  set zero_text = "$&guess"
  let guess = period_zero * (1 + overlap_margin)
  set full_text = "$&guess"
  set fast_text = "$&period_full"
  set band_text = "$&band"
  destroy all
  let band = $band_text - 1
end
.endc
.end
