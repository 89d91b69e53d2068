lpcore_gain: bypass branch between 50 ohm ports, small-signal LP gain at 900 MHz on the drawn core

.include ../circuits/pa_bias.spice
.include ../circuits/pa_bypass.spice

* supplies
vvddm VDDM 0 {vddl}
vvddl VDDL 0 {vddl}
vlevel on_level 0 {vddl}

* LP bias leg of the bias block, with its enables held by kit buffers as pa_chip drives them
xbias EN_REF EN_HP EN_LP DET_EN ib_drv ib_main bias_out ib_det VDDL 0 pa_bias
vibias bias_out IBIAS 0
xbuf_ref on_level 0 0 VDDL VDDL EN_REF sky130_fd_sc_hd__buf_2
xbuf_lp on_level 0 0 VDDL VDDL EN_LP sky130_fd_sc_hd__buf_2
xbuf_hp 0 0 0 VDDL VDDL EN_HP sky130_fd_sc_hd__buf_2
xbuf_det 0 0 0 VDDL VDDL DET_EN sky130_fd_sc_hd__buf_2

* stack gate divider from VDDM, as in the core
xrv1 VDDM VSTACK 0 sky130_fd_pr__res_high_po w=1 l=20.5
xrv2 VSTACK 0 0 sky130_fd_pr__res_high_po w=1 l=117
xcv VSTACK 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* arms held by kit buffers: S1 on, S2 off
xbuf_s1 on_level 0 0 VDDL VDDL S1_ON sky130_fd_sc_hd__buf_2
xbuf_s2 0 0 0 VDDL VDDL S2_ON sky130_fd_sc_hd__buf_2

* -30 dBm available from 50 ohm, 50 ohm load
vrf rf_source 0 dc 0 sin(0 {2*sqrt(0.1*10**(-30/10))} 900meg)
rrf rf_source LP_IN 50
rload RFOUT 0 50

xbyp LP_IN RFOUT S1_ON S2_ON IBIAS VSTACK VDDM VDDL 0 pa_bypass

* The run starts from the operating point, so only the RF path has to settle: 25 ns, then
* 18 whole cycles (20 ns) are measured.
.control
set num_threads=1
save v(RFOUT) i(vibias)
tran 25p 45n

let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)
let out_i = 0
let out_q = 0
let bias_a = -1
meas tran out_i avg carrier_i from=25n to=45n
meas tran out_q avg carrier_q from=25n to=45n
meas tran bias_a avg i(vibias) from=25n to=45n

let out_w = 2*(out_i^2 + out_q^2)/50
if out_w > 0 and bias_a > 0
  let gain_db = 10*log10(out_w/1m) + 30
  let ibias_ua = bias_a/1u
  echo "gain_db = $&gain_db"
  echo "ibias_ua = $&ibias_ua"
end
.endc

.end
