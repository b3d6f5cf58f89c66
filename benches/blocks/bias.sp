* ribflo_bias: reference currents, start-up on a supply ramp and power-down
.options method=gear reltol=1e-4

* SUPPLY AND POWER-DOWN
* VDDA ramps from 0 in 10 us with PD low. PD is high from 50 to 80 us.
vsupply vdda 0 pwl(0 0 10u {vdd})
vbias_meter vdda vdda_bias 0
vpd pd_src 0 pwl(0 0 50u 0 50.002u {vdd} 80u {vdd} 80.002u 0)
rpd pd_src pd 2k

* DUT
xdut vdda_bias 0 pd iref_pin iota_pin rst_n ribflo_bias

* LOADS
vref_meter iref_load iref_pin 0
xref_load iref_load iref_load vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1
vota_meter iota_load iota_pin 0
xota vdda 0 pd iota_load inp inn vctrl ribflo_ota
vinp inp 0 0.3
vinn inn 0 0.3
xgate_p rst_out rst_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xgate_n rst_out rst_n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
cbridge rst_n 0 4f

* REFERENCE RESISTOR
* Same composite as the reference network (rppd and rhigh about 13.5 to 1), so VP follows the corner.
iref_test 0 rtest 1u
xrtest_ppd rtest rmid 0 rppd w=1u l=1079u m=1 b=0
xrtest_high rmid 0 0 rhigh w=1u l=14.7u m=1 b=0


.control
save v(rst_n) v(vdda) v(rtest) i(vbias_meter) i(vref_meter) i(vota_meter)
tran 10n 110u

* START-UP
let half = v(vdda)[length(v(vdda)) - 1]/2
meas tran rst_rise when v(rst_n)=$&half rise=1
meas tran rst_ramp_max max v(rst_n) from=0 to=10u
let start_us = (rst_rise - 10u)*1e6
let rst_ramp_max_v = rst_ramp_max

* LOCKED CURRENTS
meas tran ibias_avg avg i(vbias_meter) from=44u to=49u
meas tran iref_avg avg i(vref_meter) from=44u to=49u
meas tran iota_avg avg i(vota_meter) from=44u to=49u
let iref_ua = iref_avg*1e6
let iota_ua = iota_avg*1e6
let idd_ua = (ibias_avg + iref_avg + iota_avg)*1e6
let vp_estimate_v = 4*iref_avg*300e3
meas tran rtest_avg avg v(rtest) from=44u to=49u
let r_ref_kohm = rtest_avg/1u/1e3
let vp_v = 4*iref_avg*rtest_avg/1u

* POWER-DOWN
meas tran ibias_pd avg i(vbias_meter) from=70u to=80u
meas tran iref_pd avg i(vref_meter) from=70u to=80u
meas tran iota_pd avg i(vota_meter) from=70u to=80u
meas tran rst_pd max v(rst_n) from=70u to=80u
let idd_pd_na = (ibias_pd + iref_pd + iota_pd)*1e9
let rst_pd_v = rst_pd

* WAKE FROM POWER-DOWN
meas tran rst_wake when v(rst_n)=$&half rise=1 from=80u
let wake_us = (rst_wake - 80u)*1e6

echo "iref_ua = $&iref_ua"
echo "iota_ua = $&iota_ua"
echo "idd_ua = $&idd_ua"
echo "vp_estimate_v = $&vp_estimate_v"
echo "r_ref_kohm = $&r_ref_kohm"
echo "vp_v = $&vp_v"
echo "start_us = $&start_us"
echo "wake_us = $&wake_us"
echo "rst_ramp_max_v = $&rst_ramp_max_v"
echo "idd_pd_na = $&idd_pd_na"
echo "rst_pd_v = $&rst_pd_v"

* TEMPERATURE ENDS
* The reference must keep VP inside the OTA's input range at both ends of the range.
foreach temp_c -20 80
  option temp=$temp_c
  tran 10n 40u
  meas tran iref_end avg i(vref_meter) from=35u to=40u
  meas tran rtest_end avg v(rtest) from=35u to=40u
  let vp_end = 4*iref_end*rtest_end/1u
  if $temp_c < 0
    echo "vp_cold_v = $&vp_end"
  else
    echo "vp_hot_v = $&vp_end"
  end
end
.endc
.end
