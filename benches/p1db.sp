Rubiqa input 1 dB compression at 60 GHz, 0 degree state
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/codes_dc.spice

vsupply vcc 0 dc {vdd}
iref_bench vcc iref dc 100u
.param amplitude = 10m
vsource source 0 dc 0 sin(0 {amplitude} 60G 0)
rsource source rf_in 50
rload out_p out_n 100

.control
set wr_singlescale
set wr_vecnames
let code_i = 7
let code_q = 0
.include $ROOT/build/benches/seed_corner.ctl

* The first level, -30 dBm, is the small-signal reference. Rise to -10 dBm and
* then in 5 dB steps, never above -5 dBm, because an input transistor driven
* into cut-off stalls the self-heating model. Past 1 dB compression, halve the
* bracket until it is at most 0.5 dB wide.
let level = -30
let run = 0
let first_gain = 0
let below = -30
let above = 0
let searching = 1
while searching
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^(level / 10))
  alterparam amplitude = $&amplitude
  reset
  .include $ROOT/benches/code.ctl
  * Hold the step fixed: Gear's damping at 60 GHz follows the step, and a free
  * step runs longer at the small reference level, which under-reads compression.
  tran 0.25p 0.5n 0 0.25p
  set index = "$&run"
  wrdata p1db_{$index}.txt v(out_p) v(out_n)

  * gain from the last 18 periods, only to steer the sweep
  linearize v(out_p) v(out_n)
  let output = v(out_p) - v(out_n)
  let last = length(time) - 1
  let first = last - 1200
  let window = output[first, last - 1]
  let clock = time[first, last - 1]
  let in_phase = mean(window * cos(2 * pi * 60e9 * clock))
  let quadrature = mean(window * sin(2 * pi * 60e9 * clock))
  let gain = 20 * log10(2 * sqrt(in_phase^2 + quadrature^2) / amplitude)
  if run eq 0
    let first_gain = gain
  end
  let compression = first_gain - gain
  echo "level $&level dBm, gain $&gain dB, compression $&compression dB"
  echo "$&level" >> p1db_levels.txt

  * next level
  if compression ge 1
    let above = level
  else
    let below = level
  end
  if above lt 0
    if above - below le 0.5
      let searching = 0
    else
      let level = (above + below) / 2
    end
  else
    if level ge -5
      let searching = 0
    else
      if level lt -10
        let level = -10
      else
        let level = level + 5
      end
    end
  end
  let run = run + 1
end
.endc
.end
