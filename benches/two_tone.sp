two_tone: caystack core, two tones at 898 and 902 MHz, levels stepped onto each mode's per-tone output for IMD3

.include leaf_cells.spice
.include core_harness.spice
.include ../circuits/pa_bypass.spice
.param hp_mode=1 lp_mode=0 vthn=0.5

* RF ports
* vtone sets the open-circuit amplitude of each tone, and the control block alters it between the
* levels of one transient. Its 1 ns RC turns each change into a smooth ramp. vgain carries only the
* small-signal drive of the AC run that sets each mode's first level.
vtone tone_set 0 dc 0
rtone tone_set tone_amplitude 1k
ctone tone_amplitude 0 1p
brf rf_source 0 v = v(tone_amplitude)*(sin(6.283185307*898e6*time) + sin(6.283185307*902e6*time))
vgain rf_source rf_drive dc 0 ac 1
rrf rf_drive RFIN 50
rload RFOUT 0 50

* solver
* Device bypass moved the IMD3 of one HP level by 0.14 dB in one run and by 0.01 dB in another
* (two_tone, tt), so this deck runs without it.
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
let later_settle = 0
let finish = 0
let window_from = 0
let window_to = 0
let tone_amplitude = 0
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
    let settle = 120e-9
    let later_settle = 20e-9
  else
    alterparam hp_mode=0
    alterparam lp_mode=1
    let tone_target = -5
    let settle = 60e-9
    let later_settle = 10e-9
  end
  * The transient is long enough for three levels. With two, the next reset drops it where it paused.
  let finish = settle + 3*250e-9 + 2*later_settle + 1e-9

  * first level from the small-signal gain
  reset
  ac lin 1 900e6 900e6
  let tone_level = tone_target - db(2*v(RFOUT))

  * up to three levels in one transient, each measured over 250 ns
  * 250 ns holds whole cycles of every difference of 894, 898, 902 and 906 MHz. Until two levels
  * bracket the target, each next level moves by the last slope and 0.3 dB beyond it. A bracket
  * wider than 1 dB gets a level between its ends aimed at the target. two_tone.py judges the result.
  * The transient pauses at the end of each window, and the next level starts there from the bias
  * that the last one left. The first level settles from the idle state for 120 ns (HP) or 60 ns
  * (LP), and a later level for 20 ns (HP) or 10 ns (LP). IMD3 read within 0.016 dB of 150 and
  * 100 ns of settling, and a later level within 0.04 dB of a window 250 ns on (tt, ss_hot). The
  * HP IMD3 still falls by 0.06 to 0.09 dB per 100 ns after 150 ns (tt, ss_hot).
  * Steps of 40 ps read HP IMD3 0.19 dB and the output 0.03 dB above steps of 25 ps (tt, first HP
  * level). Steps of 50 ps moved HP IMD3 by a further 0.08 dB at tt and by 0.5 dB at ff_cold, where
  * it lies near a null.
  let tone_runs = 0
  let slope = 1
  let below_found = 0
  let above_found = 0
  let window_from = settle
  while tone_runs < 3
    let window_to = window_from + 250e-9
    let tone_amplitude = 2*sqrt(0.1*10^(tone_level/10))
    alter vtone dc = $&tone_amplitude

    * A stop that was met holds for every later point, and delete all drops the save list with it.
    delete all
    save v(RFOUT)
    stop when time > $&window_to
    if tone_runs = 0
      tran 40p $&finish 0 40p
    else
      resume
    end

    let tone_runs = tone_runs + 1
    wrdata two_tone_{$mode}_{$&tone_runs}.dat v(RFOUT)
    echo "$mode $&tone_level $&window_from $&window_to two_tone_{$mode}_{$&tone_runs}.dat" >> two_tone.txt

    let low_i = v(RFOUT)*cos(6.283185307*898e6*time)
    let low_q = v(RFOUT)*sin(6.283185307*898e6*time)
    let high_i = v(RFOUT)*cos(6.283185307*902e6*time)
    let high_q = v(RFOUT)*sin(6.283185307*902e6*time)
    meas tran tone_low_i avg low_i from=$&window_from to=$&window_to
    meas tran tone_low_q avg low_q from=$&window_from to=$&window_to
    meas tran tone_high_i avg high_i from=$&window_from to=$&window_to
    meas tran tone_high_q avg high_q from=$&window_from to=$&window_to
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
    let window_from = window_to + later_settle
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
