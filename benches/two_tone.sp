two_tone: caystack core, two tones at 898 and 902 MHz, levels stepped onto each mode's per-tone output for IMD3

.include leaf_cells.spice
.include core_harness.spice
.include ../circuits/pa_bypass.spice
.param hp_mode=1 lp_mode=0 vthn=0.5 tone_dbm=-30

* RF ports
* Each tone has tone_dbm of available power. vgain carries only the small-signal drive of the AC
* run that sets each mode's first level.
.func open_amplitude(dbm) {2*sqrt(0.1*10**(dbm/10))}
brf rf_source 0 v = open_amplitude(tone_dbm)*(sin(6.283185307*898e6*time) + sin(6.283185307*902e6*time))
vgain rf_source rf_drive dc 0 ac 1
rrf rf_drive RFIN 50
rload RFOUT 0 50

* solver
* Device bypass, as in hp_sweep, moved HP IMD3 by 0.14 dB (two_tone, tt), so this deck runs
* without it.
.option klu

.control
set num_threads=1
save v(RFOUT)
set wr_singlescale
set wr_vecnames

* steering state
* Vectors of the const plot outlive each run's plot.
setplot const
let tone_target = 0
let settle = 0
let finish = 0
let tone_level = 0
let tone_runs = 0
let last_level = 0
let last_out = 0
let slope = 1
let below_found = 0
let below_level = 0
let below_out = 0
let above_found = 0
let above_level = 0
let above_out = 0

echo "# mode pin_dbm from_s to_s waveform" > two_tone.txt
foreach mode hp lp
  strcmp is_hp $mode hp
  if $is_hp = 0
    alterparam hp_mode=1
    alterparam lp_mode=0
    let tone_target = 5
    let settle = 150e-9
  else
    alterparam hp_mode=0
    alterparam lp_mode=1
    let tone_target = -5
    let settle = 100e-9
  end
  let finish = settle + 250e-9

  * first level from the small-signal gain
  reset
  ac lin 1 900e6 900e6
  let tone_level = tone_target - db(2*v(RFOUT))

  * up to three levels, each settled for 150 ns (HP) or 100 ns (LP) and measured over 250 ns
  * 250 ns holds whole cycles of every difference of 894, 898, 902 and 906 MHz. Until two levels
  * bracket the target, each next level moves by the last slope and 0.3 dB beyond it. A bracket
  * wider than 1 dB gets a level between its ends aimed at the target. two_tone.py judges the result.
  * The HP stack's bias moves IMD3 by 0.2 dB between 60 and 150 ns after the tones start, and by
  * 0.04 dB after that (tt, ss_cold). LP IMD3 moves by less than 0.001 dB after 100 ns (tt, ss_hot).
  * Steps of 40 ps read IMD3 0.06 dB and the output 0.03 dB away from 25 ps steps at half the CPU
  * time (tt, HP at 5 dBm per tone).
  let tone_runs = 0
  let slope = 1
  let below_found = 0
  let above_found = 0
  while tone_runs < 3
    alterparam tone_dbm = $&tone_level
    reset
    tran 40p $&finish 0 40p
    let tone_runs = tone_runs + 1
    wrdata two_tone_{$mode}_{$&tone_runs}.dat v(RFOUT)
    echo "$mode $&tone_level $&settle $&finish two_tone_{$mode}_{$&tone_runs}.dat" >> two_tone.txt

    let low_i = v(RFOUT)*cos(6.283185307*898e6*time)
    let low_q = v(RFOUT)*sin(6.283185307*898e6*time)
    let high_i = v(RFOUT)*cos(6.283185307*902e6*time)
    let high_q = v(RFOUT)*sin(6.283185307*902e6*time)
    meas tran tone_low_i avg low_i from=$&settle to=$&finish
    meas tran tone_low_q avg low_q from=$&settle to=$&finish
    meas tran tone_high_i avg high_i from=$&settle to=$&finish
    meas tran tone_high_q avg high_q from=$&settle to=$&finish
    let tone_out = 10*log10((tone_low_i^2 + tone_low_q^2 + tone_high_i^2 + tone_high_q^2)/50/1e-3)
    echo "two_tone: $mode level $&tone_runs, $&tone_level dBm in, $&tone_out dBm out per tone"

    * nearest levels on each side
    if tone_out < tone_target
      if (below_found eq 0) | (tone_out gt below_out)
        let below_found = 1
        let below_level = tone_level
        let below_out = tone_out
      end
    else
      if (above_found eq 0) | (tone_out lt above_out)
        let above_found = 1
        let above_level = tone_level
        let above_out = tone_out
      end
    end

    * next level
    if below_found + above_found > 1
      if above_out - below_out <= 1
        break
      end
      let tone_level = below_level + (tone_target - below_out)*(above_level - below_level)/(above_out - below_out)
    else
      if tone_runs > 1
        let slope = (tone_out - last_out)/(tone_level - last_level)
        if slope < 0.3
          let slope = 0.3
        end
        if slope > 2
          let slope = 2
        end
      end
      let last_out = tone_out
      let last_level = tone_level
      let direction = 2*(tone_out lt tone_target) - 1
      let tone_level = tone_level + (tone_target - tone_out)/slope + 0.3*direction
    end
  end
end
.endc

.end
