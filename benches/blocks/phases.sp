* ribflo_phases block bench

* SUPPLIES
vdd vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}

* CLOCK AND POWER-DOWN, EACH THROUGH A KIT INVERTER
vclk clkin 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
xdc1 vdrv vss clkin clkn drive_inv
xdc2 vdrv vss clkn clk drive_inv
vpd pdin 0 pwl(0 {vdd} 20n {vdd} 21n 0 3.02u 0 3.021u {vdd})
xdp1 vdrv vss pdin pdn drive_inv
xdp2 vdrv vss pdn pd drive_inv
cwclk clk 0 15f

xphases vdda vss pd clk ph1 ph1b ph2 ph2b ribflo_phases

* SWITCH GATES AND WIRE ESTIMATES
cph1 ph1 0 30f
cph2 ph2 0 30f
cph1b ph1b 0 15f
cph2b ph2b 0 15f
cwph1 ph1 0 10f
cwph2 ph2 0 10f
cwph1b ph1b 0 5f
cwph2b ph2b 0 5f

.subckt drive_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.options method=gear reltol=1e-4
.save v(mid) v(vdda) v(clk) v(ph1) v(ph2) v(ph1b) v(ph2b) i(vdd)
.control
tran 0.05n 6u

* GAPS, CLK RISING AND FALLING
meas tran t_ph2_fall when v(ph2)=v(mid) fall=1 td=1.45u
meas tran t_ph1_rise when v(ph1)=v(mid) rise=1 td=1.45u
meas tran t_ph1_fall when v(ph1)=v(mid) fall=1 td=1.58u
meas tran t_ph2_rise when v(ph2)=v(mid) rise=1 td=1.58u
let gap_rise_ns = (t_ph1_rise - t_ph2_fall)*1e9
let gap_fall_ns = (t_ph2_rise - t_ph1_fall)*1e9
print gap_rise_ns gap_fall_ns

* OVERLAP CHECK
let both = v(ph1)*v(ph2)/(v(vdda)*v(vdda))
meas tran overlap_max max both from=0.5u to=3u
print overlap_max

* ACTIVE CURRENT OVER FOUR WHOLE CYCLES
meas tran t_a when v(clk)=v(mid) rise=4
meas tran t_b when v(clk)=v(mid) rise=8
meas tran iavg avg i(vdd) from=t_a to=t_b
let idd_ua = -iavg*1e6
print idd_ua

* POWER-DOWN FROM 3.5 US
meas tran ipd avg i(vdd) from=4u to=6u
meas tran ph_pd_max max v(ph1) from=3.5u to=6u
meas tran ph2_pd_max max v(ph2) from=3.5u to=6u
meas tran phb_pd_max max v(ph1b) from=3.5u to=6u
meas tran ph2b_pd_max max v(ph2b) from=3.5u to=6u
let idd_pd_na = -ipd*1e9
print idd_pd_na
print ph_pd_max ph2_pd_max phb_pd_max ph2b_pd_max
.endc
.end
