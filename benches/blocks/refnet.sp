* ribflo_refnet at a fixed 4 MHz clock, trim weights and composite resistor

* The mid nodes of the off stacks are nearly floating at -20 C, and a 1 TOhm shunt keeps the ss run from crawling.
.options reltol=1e-5 rshunt=1e12
.param tper=250n tgap=2n thalf={tper/2} tclk=1u

* SUPPLIES
vdda vdda 0 {vdd}
vdda_main vdda_main 0 {vdd}
vdda_pd vdda_pd 0 {vdd}
vforce vforce 0 0.3
vfix vfix 0 0.3

* BIAS SINK
* A resistor-fed diode and one mirror output per instance, as the bias block sinks 0.25 uA.
xrbias vdda nref 0 rhigh w=0.5u l=1300u m=1 b=0
xmnref nref nref 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
xmsmain iin_main nref 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
xmsdc iin_dc nref 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
xmsc iin_c nref 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1

* PHASES
* Each source drives one inverter of kit devices, so the pins see real edges. PH1 is held high until the clock starts at tclk.
vph1 ph1_src 0 pulse(0 {vdd} {tclk+thalf-tgap} 0.5n 0.5n {thalf+tgap-1n} {tper})
vph1b ph1b_src 0 pulse({vdd} 0 {tclk+thalf-tgap} 0.5n 0.5n {thalf+tgap-1n} {tper})
vph2 ph2_src 0 pulse({vdd} 0 {tclk+thalf} 0.5n 0.5n {thalf-tgap} {tper})
vph2b ph2b_src 0 pulse(0 {vdd} {tclk+thalf} 0.5n 0.5n {thalf-tgap} {tper})
xph1p ph1 ph1_src vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xph1n ph1 ph1_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xph1bp ph1b ph1b_src vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xph1bn ph1b ph1b_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xph2p ph2 ph2_src vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xph2n ph2 ph2_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xph2bp ph2b ph2b_src vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xph2bn ph2b ph2b_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* OTA INPUT STAND-INS
* One 400 um2 PMOS gate on each of VN and VP, biased near 0.5 uA as in the OTA pair.
xrtn vdda tailn 0 rhigh w=0.5u l=140u m=1 b=0
xotan 0 vn tailn tailn sg13_lv_pmos w=20u l=20u ng=4 m=1
xrtp vdda tailp 0 rhigh w=0.5u l=140u m=1 b=0
xotap 0 vp tailp tailp sg13_lv_pmos w=20u l=20u ng=4 m=1

* FREE-RUNNING INSTANCE AT CODE 64
vpd_main pd_main 0 0
xmain vdda_main 0 pd_main iin_main 0 0 0 0 0 0 vdda ph1 ph1b ph2 ph2b vp vn ribflo_refnet
.ic v(vn)=0.3 v(vp)=0.3

* STATIC INSTANCE FOR I_N, I_P AND R
* TRIM5..TRIM0 and TRIM6 have their own sources, so the leakage on VN can be compared at codes 0 and 127.
vamn vforce vn_dc 0
vamp vforce vp_dc 0
vtlow tlow 0 0
vthigh thigh 0 {vdd}
xdc vdda 0 0 iin_dc tlow tlow tlow tlow tlow tlow thigh vdda 0 0 vdda vp_dc vn_dc ribflo_refnet

* HELD INSTANCE STEPPED THROUGH THE TRIM CODES
* VN is held at 0.3 V, so a code settles within a cycle. Code k of the list runs from k+1 us to k+2 us.
vamc vfix vn_c 0
vtr0 trim0_src 0 pwl(0 0 2.0u 0 2.002u {vdd} 3.0u {vdd} 3.002u 0 9.0u 0 9.002u {vdd})
rtr0 trim0_src trim0 10k
vtr1 trim1_src 0 pwl(0 0 3.0u 0 3.002u {vdd} 4.0u {vdd} 4.002u 0 9.0u 0 9.002u {vdd})
rtr1 trim1_src trim1 10k
vtr2 trim2_src 0 pwl(0 0 4.0u 0 4.002u {vdd} 5.0u {vdd} 5.002u 0 9.0u 0 9.002u {vdd})
rtr2 trim2_src trim2 10k
vtr3 trim3_src 0 pwl(0 0 5.0u 0 5.002u {vdd} 6.0u {vdd} 6.002u 0 9.0u 0 9.002u {vdd})
rtr3 trim3_src trim3 10k
vtr4 trim4_src 0 pwl(0 0 6.0u 0 6.002u {vdd} 7.0u {vdd} 7.002u 0 9.0u 0 9.002u {vdd})
rtr4 trim4_src trim4 10k
vtr5 trim5_src 0 pwl(0 0 7.0u 0 7.002u {vdd} 8.0u {vdd} 8.002u 0 9.0u 0 9.002u {vdd})
rtr5 trim5_src trim5 10k
vtr6 trim6_src 0 pwl(0 0 8.0u 0 8.002u {vdd})
rtr6 trim6_src trim6 10k
xcode vdda 0 0 iin_c trim0 trim1 trim2 trim3 trim4 trim5 trim6 ph1 ph1b ph2 ph2b vp_c vn_c ribflo_refnet

* POWER-DOWN INSTANCE
* PD high with all four phases low, as the phase block leaves them, and no bias sink.
xpd vdda_pd 0 vdda_pd iin_pd 0 0 0 0 0 0 vdda_pd 0 0 0 0 vp_pd vn_pd ribflo_refnet

.control
save v(vn) v(vp) v(ph1) v(ph2) v(vdda_main) i(vdda_main) i(vdda_pd) i(vamc) i(vamn) i(vamp)
tran 1n 12u 0 5n
let tper = 250e-9
let thalf = tper/2
let fclk = 1/tper
let vhalf = v(vdda_main)[0]/2

* Held instance: the static window gives -I_N, each clocked window adds the packets.
meas tran istat avg i(vamc) from=0.5u to=1u
let k = 1
foreach code 0 1 2 4 8 16 32 64 127
  let t3 = k*1u + 0.25u
  let t4 = k*1u + 1u
  meas tran iclk_$code avg i(vamc) from=$&t3 to=$&t4
  let cs_$code = (iclk_$code - istat)/(2*fclk*0.3)
  let k = k + 1
end
foreach code 0 1 2 4 8 16 32 64 127
  let cap = cs_$code
  echo "c_s_$code = $&cap"
end
foreach code 1 2 4 8 16 32 64
  let weight = cs_$code - cs_0
  echo "weight_$code = $&weight"
end
let step0 = (cs_1 - cs_0)/cs_0*100
echo "step_at_code0_pct = $&step0"

* All 128 codes from the bit weights
let weights = vector(7)
let bit = 0
foreach code 1 2 4 8 16 32 64
  let weights[$&bit] = cs_$code - cs_0
  let bit = bit + 1
end
let table = vector(128)
let code = 0
while code < 128
  let rest = code
  let cap = cs_0
  let bit = 6
  while bit >= 0
    let value = 2^bit
    if rest >= value
      let cap = cap + weights[$&bit]
      let rest = rest - value
    end
    let bit = bit - 1
  end
  let table[$&code] = cap
  let code = code + 1
end

* Steps between neighbouring codes
let step_max = 0
let step_min = 1
let code_max = 0
let code = 0
while code < 127
  let step = (table[$&code + 1] - table[$&code])/table[$&code]*100
  if step > step_max
    let step_max = step
    let code_max = code
  end
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end
let sum_error = cs_127 - table[127]
echo "largest_step_pct = $&step_max"
echo "largest_step_code = $&code_max"
echo "smallest_step_pct = $&step_min"
echo "superposition_error_127 = $&sum_error"

* Free-running instance over the last four cycles
let ta = 11u
let tb = 12u
meas tran vn_mean avg v(vn) from=$&ta to=$&tb
meas tran vp_main avg v(vp) from=$&ta to=$&tb
meas tran idd_main avg i(vdda_main) from=$&ta to=$&tb
let tend1 = ta + thalf - 3n
let tend2 = tend1 + thalf
let tend3 = tend1 + 3*tper
meas tran vn_end1 find v(vn) at=$&tend1
meas tran vn_end2 find v(vn) at=$&tend2
meas tran vn_end3 find v(vn) at=$&tend3
let vn_end = (vn_end1 + vn_end2)/2
let drift = (vn_end3 - vn_end1)/(3*tper)
let tr1 = ta + 40n
let tr2 = ta + 110n
meas tran vr1 find v(vn) at=$&tr1
meas tran vr2 find v(vn) at=$&tr2
let slope = (vr2 - vr1)/(tr2 - tr1)
meas tran tgap trig v(ph1) val=$&vhalf fall=40 targ v(ph2) val=$&vhalf rise=40
meas tran ipd avg i(vdda_pd) from=$&ta to=$&tb
let e_meas = 1 - vn_mean/vn_end
let idd = -idd_main
let ipdn = -ipd
echo "vn_mean = $&vn_mean"
echo "vn_end = $&vn_end"
echo "vn_drift_per_s = $&drift"
echo "vp = $&vp_main"
echo "t_gap = $&tgap"
echo "e_meas = $&e_meas"
echo "idd_active = $&idd"
echo "idd_powerdown = $&ipdn"
set keep_cs0 = "$&cs_0"
set keep_cs64 = "$&cs_64"
set keep_cs127 = "$&cs_127"
set keep_slope = "$&slope"
set keep_drift = "$&drift"
set keep_vnend = "$&vn_end"
set keep_vnmean = "$&vn_mean"
set keep_vp = "$&vp_main"
set keep_tgap = "$&tgap"
set keep_emeas = "$&e_meas"

* Static instance at the run temperature
* The free-running instance is put in power-down first, because with no loop its VN has no DC solution.
let vdd_value = v(vdda_main)[0]
set keep_vdd = "$&vdd_value"
alter vpd_main dc = $&vdd_value
dc vforce 0.29 0.31 0.01
let i_n = -i(vamn)[1]
let g_out = (i(vamn)[2] - i(vamn)[0])/0.02
let g_p = (i(vamp)[2] - i(vamp)[0])/0.02
let r_run = 1/(g_p - g_out)
let i_p = 0.3/r_run - i(vamp)[1]
let ratio = i_n/i_p
echo "i_n = $&i_n"
echo "i_p = $&i_p"
echo "ratio_in_ip = $&ratio"
echo "r_run = $&r_run"

* LOCK EQUATION
let cs0 = $keep_cs0
let cs64 = $keep_cs64
let cs127 = $keep_cs127
let ctot = i_n/$keep_slope
let cs_main = (i_n - ctot*$keep_drift)*125e-9/$keep_vnend
let cvn = ctot - cs64
let e_formula = cs64*(1 - $keep_tgap/125e-9)^2/(2*(cvn + cs64))
let f_no_e = ratio/(2*cs64*r_run)
let f_e = f_no_e*(1 - e_formula)
let f_e_meas = f_no_e*(1 - $keep_emeas)
let f_fixed = 4e6*$keep_vnmean/$keep_vp*i_n/(i_n - ctot*$keep_drift)
let f_code0 = f_e*cs64/cs0
let f_code127 = f_e*cs64/cs127
echo "c_total_vn = $&ctot"
echo "c_vn = $&cvn"
echo "c_s_main = $&cs_main"
echo "e_formula = $&e_formula"
echo "f_lock_no_e = $&f_no_e"
echo "f_lock_e = $&f_e"
echo "f_lock_e_meas = $&f_e_meas"
echo "f_fixed_clock_estimate = $&f_fixed"
echo "f_lock_code0 = $&f_code0"
echo "f_lock_code127 = $&f_code127"

* Code for 4 MHz and the step there
let wanted = cs64*f_e/4e6
let best = 0
let code = 0
while code < 128
  if abs(tran1.table[$&code] - wanted) < abs(tran1.table[$&best] - wanted)
    let best = code
  end
  let code = code + 1
end
if best < 127
  let step_best = (tran1.table[$&best + 1] - tran1.table[$&best])/tran1.table[$&best]*100
else
  let step_best = (tran1.table[127] - tran1.table[126])/tran1.table[126]*100
end
echo "code_for_4mhz = $&best"
echo "step_at_code_for_4mhz_pct = $&step_best"

* Leakage on VN at codes 0 and 127
* VP carries no trim, so the change of I_N alone shows what the code adds to the leakage on VN.
alter vthigh dc = 0
dc vforce 0.29 0.31 0.01
let i_n0 = -i(vamn)[1]
set keep_in0 = "$&i_n0"
alter vtlow dc = $keep_vdd
alter vthigh dc = $keep_vdd
dc vforce 0.29 0.31 0.01
let i_n127 = -i(vamn)[1]
let i_n0 = $keep_in0
let leak_shift = i_n127 - i_n0
let leak_shift_ppm = leak_shift/i_n0*1e6
echo "i_n_shift_0_to_127 = $&leak_shift"
echo "i_n_shift_0_to_127_ppm = $&leak_shift_ppm"
alter vtlow dc = 0
alter vthigh dc = $keep_vdd

* Composite resistor across temperature
option temp=-20
dc vforce 0.29 0.31 0.01
let g_out = (i(vamn)[2] - i(vamn)[0])/0.02
let g_p = (i(vamp)[2] - i(vamp)[0])/0.02
let r_t = 1/(g_p - g_out)
set keep_r0 = "$&r_t"
option temp=27
dc vforce 0.29 0.31 0.01
let g_out = (i(vamn)[2] - i(vamn)[0])/0.02
let g_p = (i(vamp)[2] - i(vamp)[0])/0.02
let r_t = 1/(g_p - g_out)
set keep_r1 = "$&r_t"
option temp=80
dc vforce 0.29 0.31 0.01
let g_out = (i(vamn)[2] - i(vamn)[0])/0.02
let g_p = (i(vamp)[2] - i(vamp)[0])/0.02
let r_t = 1/(g_p - g_out)
set keep_r2 = "$&r_t"
let r_m20 = $keep_r0
let r_27 = $keep_r1
let r_80 = $keep_r2
let tc_r = (r_80 - r_m20)/(100*r_27)*1e6
let curv_r = ((r_80 + r_m20)/2 - r_27)/r_27*1e6
echo "r_m20 = $&r_m20"
echo "r_27 = $&r_27"
echo "r_80 = $&r_80"
echo "tc_r_ppm = $&tc_r"
echo "curvature_r_ppm = $&curv_r"
.endc
.end
