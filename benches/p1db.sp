* step_attenuator input 1 dB compression, reference state, 0.5, 1.5 and 2.5 GHz
Xdut rf_in rf_out code_0 code_1 code_2 code_3 code_4 enable vdd 0 step_attenuator

Vsource source 0 dc 0 sin(0 1m 1.5e9)
Rsource source rf_in 50
Rload rf_out 0 50

Vvdd vdd 0 dc {vdd}
Venable enable 0 dc {vdd}
Vcode_0 code_0 0 dc 0
Vcode_1 code_1 0 dc 0
Vcode_2 code_2 0 dc 0
Vcode_3 code_3 0 dc 0
Vcode_4 code_4 0 dc 0

.control
set num_threads=1
option noinit

* Powers are available power from the 50 ohm source, A^2/400 W for an
* open-circuit amplitude A. The first run, at the bottom of the bracket, gives
* the small-signal gain; the second tries the top, and six halvings follow.
* Each tran replaces the plot, so figures are carried as shell variables.
set bottom = -20
set top = 15
set least = 1e9
set bound = 0

foreach tone 0.5e9 1.5e9 2.5e9
  set low = $bottom
  set high = $top
  set low_compression = 0
  set high_compression = 0
  set open = 0
  set run = 0
  while $run lt 8
    if $run = 0
      set power = $low
    else
      if $run = 1
        set power = $high
      else
        let middle = ($low + $high) / 2
        set power = "$&middle"
      end
    end

    * 5 ns start-up, then four whole periods on a grid of 64 points a period
    let amplitude = sqrt(0.4 * 10^($power / 10))
    alter @vsource[sin] = [ 0 $&amplitude $tone ]
    let period = 1 / $tone
    let begin = 5e-9
    let finish = begin + 4 * period
    let grid = period / 64
    let largest = period / 50
    tran $&grid $&finish $&begin $&largest
    linearize v(rf_out)
    let last = length(time) - 2
    let output = v(rf_out)[0,last]
    let instant = time[0,last]
    let inphase = 2 * mean(output * cos(2 * pi * $tone * instant))
    let quadrature = 2 * mean(output * sin(2 * pi * $tone * instant))
    let gain = 10 * log10((inphase^2 + quadrature^2) / 100) - ($power - 30)
    set gain = "$&gain"
    destroy all

    if $run = 0
      set small = $gain
    else
      let compression = $small - $gain
      if $run = 1
        if compression lt 1
          set open = 1
          break
        end
        set high_compression = "$&compression"
      else
        if compression ge 1
          set high = $power
          set high_compression = "$&compression"
        else
          set low = $power
          set low_compression = "$&compression"
        end
      end
    end
    let next = $run + 1
    set run = "$&next"
  end

  * compression grows about as the power in watts, so the last bracket is
  * interpolated on that scale
  if $open = 1
    set tone_p1db = $top
    echo tone $tone Hz: no 1 dB compression at $top dBm, a lower bound only
  else
    let low_mw = 10^($low / 10)
    let high_mw = 10^($high / 10)
    let p1db = 10 * log10(low_mw + (1 - $low_compression) * (high_mw - low_mw) / ($high_compression - $low_compression))
    set tone_p1db = "$&p1db"
    echo tone $tone Hz: input P1dB $tone_p1db dBm, small-signal gain $small dB, bracket $low to $high dBm
  end
  let lower = $tone_p1db lt $least
  if lower
    set least = $tone_p1db
    set bound = $open
  end
end

if $bound = 1
  echo input_p1db_dbm below is a lower bound: the tone that gives it did not compress by 1 dB at $top dBm
end
echo input_p1db_dbm = $least
.endc
.end
