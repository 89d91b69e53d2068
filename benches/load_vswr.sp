load_vswr: caystack core in HP at the drive for 14 dBm into 50 ohm, peak device voltages into mismatched loads

.include leaf_cells.spice
.include core_harness.spice
.include ../circuits/pa_bypass.spice
.param hp_mode=1 lp_mode=0 vthn=0.5

* drive and load, set by the control block
.param staircase=1 drive_dbm=-12 load_vswr=1 load_phase=0

* RF source
* The staircase finds the drive for 14 dBm. Each load run then turns the fixed drive on over 2 ns.
.func open_amplitude(dbm) {2*sqrt(0.1*10**(dbm/10))}
brf rf_source 0 v = (staircase*v(envelope) + (1 - staircase)*{open_amplitude(drive_dbm)}*min(time/2n, 1))*sin(6.283185307*900e6*time)
rrf rf_source RFIN 50

* input power steps, 40 ns each from 20 ns
venvelope envelope 0 pwl(
+ 0 0 20n 0 21n {open_amplitude(-18)} 60n {open_amplitude(-18)}
+ 61n {open_amplitude(-15)} 100n {open_amplitude(-15)} 101n {open_amplitude(-13)} 140n {open_amplitude(-13)}
+ 141n {open_amplitude(-12)} 180n {open_amplitude(-12)} 181n {open_amplitude(-11)} 220n {open_amplitude(-11)}
+ 221n {open_amplitude(-10)} 260n {open_amplitude(-10)} 261n {open_amplitude(-9)} 300n {open_amplitude(-9)}
+ 301n {open_amplitude(-8)} 340n {open_amplitude(-8)} 341n {open_amplitude(-7)} 380n {open_amplitude(-7)}
+ 381n {open_amplitude(-6)} 420n {open_amplitude(-6)} )

* load, exact at 900 MHz only: R in parallel with L and C
* The parallel form keeps a DC path at RFOUT, which otherwise sees only capacitors. L and C each
* keep a 10 uS floor that the other cancels, so one netlist serves every load. At the harmonics a
* capacitive load falls toward a short and an inductive one rises toward its R.
.param load_mag = {(load_vswr - 1)/(load_vswr + 1)}
.param load_re = {load_mag*cos(load_phase/57.29577951)} load_im = {load_mag*sin(load_phase/57.29577951)}
.param load_den = {50*((1 + load_re)**2 + load_im**2)}
.param load_g = {(1 - load_mag**2)/load_den} load_b = {-2*load_im/load_den}
rload RFOUT 0 {1/load_g}
lload RFOUT 0 {1/(5.654866776e9*(max(-load_b, 0) + 1e-5))}
cload RFOUT 0 {(max(load_b, 0) + 1e-5)/5.654866776e9}

.control
set num_threads=1
save v(RFOUT) v(VDDL) v(RFIN) v(xcore.drv_out) v(xcore.hp_in) v(xcore.lp_in) v(xcore.main_d) v(xcore.xbyp.byp_d) v(xcore.xbyp.xlp.b1) v(xcore.xbyp.xlp.sa0) v(xcore.xbyp.xlp.sa1) v(xcore.xbyp.xlp.sa2) v(xcore.xbyp.xlp.sa3) v(xcore.xbyp.xlp.sb0) v(xcore.xbyp.xlp.sb1) v(xcore.xbyp.xlp.sb2) v(xcore.xdrv.d1) v(xcore.xmain.d1) v(xcore.xmain.d2)
define larger(a, b) (a + b + abs(a - b))/2

* Vectors made before the first analysis sit in the const plot, so they outlive destroy.
let step = 0
let found = 0
let drive = 0

* staircase into 50 ohm, 900 MHz component over 12 whole cycles of each step
tran 25p 420n 0 25p
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)
echo "# pin_dbm pout_dbm" > load_vswr_drive.txt
foreach pin -18 -15 -13 -12 -11 -10 -9 -8 -7 -6
  let start = 2e-08 + step*4e-08 + 25e-9
  let stop = start + 12/900e6
  meas tran out_i avg carrier_i from=$&start to=$&stop
  meas tran out_q avg carrier_q from=$&start to=$&stop
  let pout_dbm = 10*log10(2*(out_i^2 + out_q^2)/50/1e-3)
  echo "$pin $&pout_dbm" >> load_vswr_drive.txt
  if found = 0 & step > 0 & pout_dbm >= 14
    let drive = last_pin + (14 - last_pout)*($pin - last_pin)/(pout_dbm - last_pout)
    let found = 1
  end
  let last_pin = $pin
  let last_pout = pout_dbm
  let step = step + 1
end
destroy all

if found = 0
  echo "Error: the staircase into 50 ohm does not cross 14 dBm between its steps"
else
  echo "drive_dbm = $&drive"
  alterparam staircase = 0
  alterparam drive_dbm = $&drive

  * loads at the fixed drive, 50 ohm first
  * Each run settles for 40 cycles (44 ns) from the bias point and is measured over the next 12.
  * Measured at 160 cycles instead, ff_cold peaks moved by 10 mV at most and the power rose by
  * under 0.1 dB, at VSWR 1.5 and 2.
  echo "# vswr phase_deg load_re_ohm load_im_ohm pout_dbm vds_peak_v rf_vds_peak_v hp_vds_peak_v" > load_vswr.txt
  let start = 40/900e6
  let stop = 52/900e6
  let hp_worst = 0
  foreach vswr 1 1.5 2 2.5 3 4 5 6
    * 5 and 6 only while the HP devices pass
    if $vswr > 4 & hp_worst > 2.2
      break
    end
    let hp_worst = 0
    foreach phase 0 45 90 135 180 225 270 315
      alterparam load_vswr = $vswr
      alterparam load_phase = $phase
      reset
      tran 25p 58n 0 25p

      * load as built, series form
      let load_yre = 1/@rload[resistance]
      let load_yim = 5.654866776e9*@cload[capacitance] - 1/(5.654866776e9*@lload[inductance])
      let load_zre = load_yre/(load_yre^2 + load_yim^2)
      let load_zim = -load_yim/(load_yre^2 + load_yim^2)

      * 900 MHz power into the load's R
      let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
      let carrier_q = v(RFOUT)*sin(5.654866776e9*time)
      meas tran out_i avg carrier_i from=$&start to=$&stop
      meas tran out_q avg carrier_q from=$&start to=$&stop
      let pout_dbm = 10*log10(2*(out_i^2 + out_q^2)*load_yre/1e-3)

      * largest |Vds| of the HP path: driver, main stage, SPDT HP throw
      let hp_vds_all = abs(v(xcore.xmain.d1))
      let hp_vds_all = larger(hp_vds_all, abs(v(xcore.xmain.d2)-v(xcore.xmain.d1)))
      let hp_vds_all = larger(hp_vds_all, abs(v(xcore.main_d)-v(xcore.xmain.d2)))
      let hp_vds_all = larger(hp_vds_all, abs(v(xcore.xdrv.d1)))
      let hp_vds_all = larger(hp_vds_all, abs(v(xcore.drv_out)-v(xcore.xdrv.d1)))
      let hp_vds_all = larger(hp_vds_all, abs(v(RFIN)-v(xcore.hp_in)))
      let hp_vds_all = larger(hp_vds_all, abs(v(xcore.hp_in)))

      * largest |Vds| of the RF transistors, as hp_stress takes it
      let rf_vds_all = larger(hp_vds_all, abs(v(RFIN)-v(xcore.lp_in)))
      let rf_vds_all = larger(rf_vds_all, abs(v(xcore.lp_in)))
      let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.b1)))
      let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.byp_d)-v(xcore.xbyp.xlp.b1)))
      let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.sa0)-v(xcore.xbyp.xlp.sa1)))
      let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.sa1)-v(xcore.xbyp.xlp.sa2)))
      let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.sa2)-v(xcore.xbyp.xlp.sa3)))
      let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.sb0)-v(xcore.xbyp.xlp.sb1)))
      let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.sb1)-v(xcore.xbyp.xlp.sb2)))

      * largest |Vds| of every transistor
      * Every other transistor sits between VDDL and VSS, so VDDL bounds its Vds.
      let vds_all = larger(rf_vds_all, v(VDDL))

      meas tran vds_peak max vds_all from=$&start to=$&stop
      meas tran rf_vds_peak max rf_vds_all from=$&start to=$&stop
      meas tran hp_vds_peak max hp_vds_all from=$&start to=$&stop
      echo "$vswr $phase $&load_zre $&load_zim $&pout_dbm $&vds_peak $&rf_vds_peak $&hp_vds_peak" >> load_vswr.txt
      let hp_worst = larger(hp_worst, hp_vds_peak)
      destroy all

      * the matched load has no phase
      if $vswr = 1
        break
      end
    end
  end
end
.endc

.end
