* RIBFLO under test: 50 fF on CLK_OUT, VDDD on VDDA, every pin through 2 kOhm and 5 fF
.param vsupply={vdd} supply_start={vsupply} ramp=10u
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1 step_bit3=0 tstep=1
.param pd_before=0 pd_after=0 tpd=1
.param vn_preset=0.3 vctrl_preset=0.5

xdut vdda vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk_out ready ribflo
cload clk_out 0 50f
vdda vdda 0 pwl(0 {supply_start} {ramp} {vsupply})

.subckt pin_driver out level
rdrive level out 2k
cpin out 0 5f
.ends pin_driver

* POWER-DOWN
vpd level_pd 0 pwl(0 {pd_before*vsupply} {tpd} {pd_before*vsupply} {tpd+2n} {pd_after*vsupply})
xpd pd level_pd pin_driver

* TRIM CODE
vb0 level0 0 {b0*vsupply}
vb1 level1 0 {b1*vsupply}
vb2 level2 0 {b2*vsupply}
vb3 level3 0 pwl(0 {b3*vsupply} {tstep} {b3*vsupply} {tstep+2n} {abs(b3-step_bit3)*vsupply})
vb4 level4 0 {b4*vsupply}
vb5 level5 0 {b5*vsupply}
vb6 level6 0 {b6*vsupply}
xt0 trim0 level0 pin_driver
xt1 trim1 level1 pin_driver
xt2 trim2 level2 pin_driver
xt3 trim3 level3 pin_driver
xt4 trim4 level4 pin_driver
xt5 trim5 level5 pin_driver
xt6 trim6 level6 pin_driver
