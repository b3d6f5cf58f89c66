* ribflo_ota: transconductance, gain, offset against supply, swing and power-down
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
vsupply vdda 0 {vdd}
vota_meter vdda vdda_ota 0
vpd pd_src 0 0
rpd pd_src pd 2k
xbias vdda 0 pd iref iota rst_n ribflo_bias
xref_load iref iref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1
.nodeset v(xbias.vgn)=0.2 v(xbias.vgp)={vdd-0.4} v(xbias.d)={vdd}

* INPUTS
* INN sits at VP behind the reference resistor, and INP is offset from it by vid.
vcm cm 0 0.3
vid inp_src cm dc 0 ac 1
rinn cm inn 300k
rinp inp_src inp 10k

* DUT
xdut vdda_ota 0 pd iota inp inn out ribflo_ota

* VCO INPUT AND HOLD
* The VCO input is taken as 1 um2 of NMOS gate. Its tunnelling current at 80 C loads OUT like a resistor
* and costs gain, so the VCO should keep the gate area on VCTRL small.
xvco_gate 0 out 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
cwire out 0 5f
vhold hold 0 0.55
rhold out hold 1e12

.control
save v(out) v(vdda) v(cm) v(inn) i(vota_meter) i(vhold)
op
let vnom_v = v(vdda)
set vnom = "$&vnom_v"
let ibias_ua = @n.xbias.xmnota.nsg13_lv_nmos[ids]*1e6
set ibias_ua = "$&ibias_ua"

* OPEN LOOP AT 1.1 AND 1.3 V, THEN THE CORNER SUPPLY
foreach supply 1.1 1.3 $vnom
  alter vsupply dc = $supply
  dc vid -3m 3m 2u
  meas dc vos when v(out)=0.55
  let vos_mv = vos*1e3
  let dvout = deriv(v(out))
  meas dc gain_mid find dvout at=$&vos
  let gain_db = 20*log10(gain_mid)
  if $supply = 1.1
    set vos_mv_1v1 = "$&vos_mv"
    let vid_lo = vos - 1m
    let vid_hi = vos + 1m
    meas dc swing_lo find v(out) at=$&vid_lo
    meas dc swing_hi find v(out) at=$&vid_hi
    set swing_lo_v = "$&swing_lo"
    set swing_hi_v = "$&swing_hi"
  end
  if $supply = 1.3
    set vos_mv_1v3 = "$&vos_mv"
  end
  set vos_mv = "$&vos_mv"
  set vos = "$&vos"
  set gain_db = "$&gain_db"
end

* INPUT COMMON MODE ENDS
alter vcm dc = 0.2
dc vid -3m 3m 2u
meas dc vos_cm when v(out)=0.55
let vos_cm_mv = vos_cm*1e3
set vos_mv_cm_lo = "$&vos_cm_mv"
alter vcm dc = 0.45
dc vid -3m 3m 2u
meas dc vos_cm when v(out)=0.55
let vos_cm_mv = vos_cm*1e3
set vos_mv_cm_hi = "$&vos_cm_mv"
alter vcm dc = 0.3

* TRANSCONDUCTANCE WITH OUT HELD
alter rhold = 1
dc vid -0.5m 0.5m 10u
let iout = i(vhold)
let gm_curve = deriv(iout)
meas dc gm_mid find gm_curve at=$vos
let gm_us = gm_mid*1e6
let gm_over_cf = gm_mid/10p
set gm_us = "$&gm_us"
set gm_over_cf = "$&gm_over_cf"

* SUPPLY CURRENT AT THE OPERATING POINT
alter vid dc = $vos
op
let idd_ua = i(vota_meter)*1e6
set idd_ua = "$&idd_ua"
let iin_na = (v(cm) - v(inn))/300k*1e9
set iin_na = "$&iin_na"

* PHASE LAG AT THE HIGHEST LOOP CROSSOVER
* 2.3e5 rad/s is where a 55 degree margin runs out against the 3.3e5 rad/s pole.
alter rhold = 1e12
ac lin 3 36.0k 37.2k
let phase_out = 180/pi*cph(v(out))
let phase_lag_deg = -90 - phase_out[1]
set phase_lag_deg = "$&phase_lag_deg"

* POWER-DOWN
alter vpd dc = $vnom
tran 10n 20u
meas tran idd_pd avg i(vota_meter) from=15u to=20u
meas tran out_pd max v(out) from=15u to=20u
let idd_pd_na = idd_pd*1e9

echo "gm_us = $gm_us"
echo "gm_over_cf = $gm_over_cf"
echo "gain_db = $gain_db"
echo "vos_mv = $vos_mv"
echo "vos_mv_1v1 = $vos_mv_1v1"
echo "vos_mv_1v3 = $vos_mv_1v3"
echo "vos_mv_cm_lo = $vos_mv_cm_lo"
echo "vos_mv_cm_hi = $vos_mv_cm_hi"
echo "swing_lo_v = $swing_lo_v"
echo "swing_hi_v = $swing_hi_v"
echo "phase_lag_deg = $phase_lag_deg"
echo "ibias_ua = $ibias_ua"
echo "idd_ua = $idd_ua"
echo "iin_na = $iin_na"
echo "idd_pd_na = $&idd_pd_na"
echo "out_pd_v = $&out_pd"
.endc
.end
