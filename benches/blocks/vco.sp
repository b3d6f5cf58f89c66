* ribflo_vco block bench
.param vsup={vdd} vctl=0 tpd=100u

* SUPPLIES, VCO ON ITS OWN SOURCE
vdd vdda 0 {vsup}
vload vload 0 {vsup}
vdrv vdrv 0 {vsup}
vss vss 0 0
vmid mid 0 {vsup/2}
vref vref 0 {vdd}

* VCTRL THROUGH A SOURCE RESISTANCE ONTO THE LOOP FILTER CAPACITANCE
* The source falls to 0 with PD, as the OTA holds VCTRL at VSS in power-down.
vct vctsrc 0 pwl(0 {vctl} {tpd} {vctl} {tpd+1n} 0)
rct vctsrc vctrl 100k
cct vctrl 0 10p

* POWER-DOWN THROUGH KIT INVERTERS, HIGH FROM TPD FOR 3 US
vpd pdin 0 pwl(0 0 {tpd} 0 {tpd+1n} {vsup} {tpd+3u} {vsup} {tpd+3u+1n} 0)
xdp1 vdrv vss pdin pdn drive_inv
xdp2 vdrv vss pdn pd drive_inv

xvco vdda vss pd vctrl clk ribflo_vco

* NEXT STAGES AND WIRE ESTIMATE
cwclk clk 0 15f
xphases vload vss pd clk ph1 ph1b ph2 ph2b ribflo_phases
cph1 ph1 0 40f
cph2 ph2 0 40f
cph1b ph1b 0 20f
cph2b ph2b 0 20f
xout vload vss clk vload vload clk_out ribflo_outbuf
cout clk_out 0 50f

.subckt drive_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* A 1 TOhm shunt on every node and tight charge tolerances avoid timestep-too-small stops at vctrl.
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14
.save v(mid) v(clk) v(pd) v(vref) i(vdd)
.control
set fprev = 0
set vprev = 0
set vlock_now = 0.5

* FREQUENCY AGAINST VCTRL AT 1.1 AND 1.3 V
foreach vs 1.1 1.3
  set fprev = 0
  foreach vc 0 0.2 0.4 0.6 0.8 1.0
    alterparam vsup = $vs
    alterparam vctl = $vc
    reset
    tran 1n 6u 1.5u
    meas tran t1 when v(clk)=v(mid) rise=2
    meas tran t2 when v(clk)=v(mid) rise=6
    let f = 4/(t2-t1)/1e6
    echo "sweep vdd $vs vctrl $vc f_mhz $&f"
    if $vc = 0
      set fzero_$vs = "$&f"
    end
    let fp = $fprev
    if f >= 4 and fp < 4
      let vl = $vprev + ($vc - $vprev)*(4 - fp)/(f - fp)
      set vlock_$vs = "$&vl"
      set vlock_now = "$&vl"
    end
    set fprev = "$&f"
    set vprev = $vc
    destroy $curplot
  end

  * K_V/F FROM +-30 MV AROUND THE 4 MHZ POINT, F AT THE TOP OF THE OTA SWING
  let vl = $vlock_now
  let vlo = vl - 0.03
  let vhi = vl + 0.03
  set vpoints = ( "$&vlo" "$&vhi" 0.85 )
  set fpoints = ( )
  foreach vc $vpoints
    alterparam vsup = $vs
    alterparam vctl = $vc
    reset
    tran 1n 5u 1.5u
    meas tran t1 when v(clk)=v(mid) rise=2
    meas tran t2 when v(clk)=v(mid) rise=6
    let f = 4/(t2-t1)/1e6
    set fpoints = ( $fpoints "$&f" )
    destroy $curplot
  end
  let flo = $fpoints[1]
  let fhi = $fpoints[2]
  let kv = 2*(fhi - flo)/(fhi + flo)/0.06
  set kvf_$vs = "$&kv"
  set ftop_$vs = $fpoints[3]
end

let f_vctrl0_mhz_1v1 = $fzero_1.1
let f_vctrl0_mhz_1v3 = $fzero_1.3
let f_vctrl0_mhz = min(f_vctrl0_mhz_1v1, f_vctrl0_mhz_1v3)
let f_max_mhz_1v1 = $ftop_1.1
let f_max_mhz_1v3 = $ftop_1.3
let f_max_mhz = min(f_max_mhz_1v1, f_max_mhz_1v3)
let vctrl_4mhz_1v1 = $vlock_1.1
let vctrl_4mhz_1v3 = $vlock_1.3
let kvf_per_v_1v1 = $kvf_1.1
let kvf_per_v_1v3 = $kvf_1.3
print f_vctrl0_mhz f_vctrl0_mhz_1v1 f_vctrl0_mhz_1v3
print f_max_mhz f_max_mhz_1v1 f_max_mhz_1v3
print vctrl_4mhz_1v1 vctrl_4mhz_1v3
print kvf_per_v_1v1 kvf_per_v_1v3

* CURRENT AT 4 MHZ AT THE CORNER SUPPLY, VCTRL INTERPOLATED BETWEEN THE SUPPLIES
tran 1n 10n
let vcorner = v(vref)[0]
let vc = vctrl_4mhz_1v1 + (vcorner - 1.1)*(vctrl_4mhz_1v3 - vctrl_4mhz_1v1)/0.2
set vcorner = "$&vcorner"
set vcrun = "$&vc"
alterparam vsup = $vcorner
alterparam vctl = $vcrun
reset
tran 1n 4u 1.5u
meas tran t1 when v(clk)=v(mid) rise=2
meas tran t2 when v(clk)=v(mid) rise=6
meas tran iavg avg i(vdd) from=t1 to=t2
let f_idd_mhz = 4/(t2-t1)/1e6
let idd_ua = -iavg*1e6
print f_idd_mhz idd_ua
meas tran tr8 when v(clk)=v(mid) rise=8
meas tran tf8 when v(clk)=v(mid) fall=8
let tpd_high = tr8 + 40n
let tpd_low = tf8 + 40n
set tpd_high = "$&tpd_high"
set tpd_low = "$&tpd_low"

* POWER-DOWN RAISED WHILE CLK IS HIGH, THEN RELEASED
alterparam vsup = $vcorner
alterparam vctl = $vcrun
alterparam tpd = $tpd_high
reset
tran 1n 10u
meas tran t_pd when v(pd)=v(mid) rise=1
meas tran t_clk_low when v(clk)=v(mid) fall=1 td=t_pd
let pd_at_clk_high_ns = (t_clk_low - t_pd)*1e9
meas tran ipd avg i(vdd) from=1u+t_pd to=2.9u+t_pd
let idd_pd_na = -ipd*1e9
meas tran clk_pd_max max v(clk) from=10n+t_pd to=2.9u+t_pd
meas tran t_rel when v(pd)=v(mid) fall=1
meas tran t_c1 when v(clk)=v(mid) rise=1 td=t_rel
meas tran t_c2 when v(clk)=v(mid) rise=2 td=t_rel
meas tran t_c6 when v(clk)=v(mid) rise=6 td=t_rel
let restart_first_rise_ns = (t_c1 - t_rel)*1e9
let f_restart_first_mhz = 1/(t_c2 - t_c1)/1e6
let f_restart_mhz = 4/(t_c6 - t_c2)/1e6
print pd_at_clk_high_ns idd_pd_na clk_pd_max
print restart_first_rise_ns f_restart_first_mhz f_restart_mhz

* POWER-DOWN RAISED WHILE CLK IS LOW
alterparam vsup = $vcorner
alterparam vctl = $vcrun
alterparam tpd = $tpd_low
reset
tran 1n 4u
meas tran t_pd when v(pd)=v(mid) rise=1
meas tran clk_pd_low_max max v(clk) from=t_pd to=2.9u+t_pd
let clk_at_pd_low_max_mv = clk_pd_low_max*1e3
print clk_at_pd_low_max_mv
.endc
.end
