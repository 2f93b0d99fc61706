Integrator output range at code 255 from +/- pairs of input steps at levels walked out from 0.6 V

vsupply vdd 0 {vdd}
vcm vcm 0 0.6

* 5 uA into IBIAS through a PMOS mirror, because the pin sits a diode drop above VSS
xdiode gate gate vdd vdd sg13_lv_pmos w=2u l=2u
xmirror ibias gate vdd vdd sg13_lv_pmos w=2u l=2u
iref gate 0 5u

xdut vin vcm out clk rst code0 code1 code2 code3 code4 code5 code6 code7 ibias vdd 0 sc_integrator
cload out 0 1p

* code 255
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}
vcode6 code6 0 {vdd}
vcode7 code7 0 {vdd}

* 2 MHz, phase 1 with CLK low and phase 2 with CLK high, 1 ns edges as in the coefficient benches
vclk clk 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)

* the deviation that ends a walk
.param stop_dev = 0.01
.csparam stop_deviation = {stop_dev}

* One reset period. RST falls 20 ns into phase 1, because its edge couples onto OUT
* through the reset switch.
vrst rst 0 pwl(0 {vdd} 520n {vdd} 521n 0)

* VIN - VCM, set by the walk below at every read point
vin vin vcm dc 0

* as the coefficient benches: reltol 1e-4, trtol 10 and a 20 ns maximum step
.option reltol=1e-4 trtol=10

.control
set wr_singlescale
set wr_vecnames

* at most 16 levels a side, which the 26 us transient holds
let last_level = 16
let period_s = 500n
let read_s = 248n
let centre = 0.6
let level_step = 0.025
let first_input = level_step * 256 / 255

let side = 1
foreach waveform range_high.dat range_low.dat
  reset
  alter vin dc = 0

  * Stop at each read point, read OUT there as benches/periods.py does and set VIN for the
  * transfer that follows. VIN moves within 2 ns before CLK rises, while the bottom plates
  * still sit on VCM, and only its value at the end of phase 2 is sampled.
  let period = 1
  let level = 0
  let reference = 0
  let out_middle = 0
  let input_middle = 0
  let read_time = period * period_s + read_s
  delete all
  stop when time > $&read_time
  tran 1n 26u 0 20n
  while level <= last_level
    let after = length(time) - 1
    let before = after - 1
    let share = (read_time - time[before]) / (time[after] - time[before])
    let out_now = v(out)[before] + share * (v(out)[after] - v(out)[before])

    * the pair at 0.6 V, stepping inward and back
    if period = 1
      let input = side * first_input
    end
    if period = 2
      let input = -side * first_input
    end

    * Every third period completes a pair. The walk ends at the first level whose pair
    * is past stop_dev of the pair at 0.6 V.
    if period % 3 = 0
      let coefficient = -((out_middle - out_first) - (out_now - out_middle)) / (input_first - input_middle)
      if level = 0
        let reference = coefficient
        * a reference under 0.01 cannot be judged, so the post script reports no range
        if reference < 0.01
          break
        end
      else
        let deviation = coefficient / reference - 1
        if abs(deviation) > stop_deviation
          break
        end
      end
      let offset_step = (out_middle - out_first) + coefficient * input_first
      let level = level + 1
      if level > last_level
        break
      end
    end

    * Step out to the next level, then a pair 25 mV inward and back to it. Each input is
    * worked out from OUT as read, so the offset step cannot walk the levels off
    * 0.6 V +/- 25 mV n. The latest pair's coefficient and offset step are used rather
    * than the reference pair's, because they also hold the leak at this level and the
    * levels would otherwise fall short where the gain drops.
    if period >= 3
      let target = centre + side * level_step * level
      if period % 3 = 1
        let target = target - side * level_step
      end
      let input = (out_now + offset_step - target) / coefficient
    end
    alter vin dc = $&input

    let out_first = out_middle
    let out_middle = out_now
    let input_first = input_middle
    let input_middle = input
    let period = period + 1

    let read_time = period * period_s + read_s
    delete all
    stop when time > $&read_time
    resume
  end

  wrdata $waveform v(out) v(vin) v(vcm)
  let side = -1
end
.endc

.end
