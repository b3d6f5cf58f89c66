* RIBFLO under test: 50 fF on CLK_OUT, VDDD on VDDA, every pin through 2 kOhm and 5 fF
.param supply_sweep=0 tchange=1 ramp=10u
.param vstart={supply_sweep ? vdd_min : vdd} vfinal={supply_sweep ? vdd_max : vdd} supply_start={vstart}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1 step_bit3=0 tstep=1
.param pd_before=0 pd_after=0 tpd=1
.param vn_preset=0.281 vctrl_preset=0.425

xdut vdda vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk_out ready ribflo
cload clk_out 0 50f

* SUPPLY
vdda vdda 0 pwl(0 {supply_start} {ramp} {vstart} {tchange} {vstart} {tchange + 5u} {vfinal})

.subckt pin_driver out level
rdrive level out 2k
cpin out 0 5f
.ends pin_driver

* POWER-DOWN
vpd level_pd pd_hold pwl(0 {pd_before*vdd} {tpd} {pd_before*vdd} {tpd + 2n} {pd_after*vdd})
vpd_hold pd_hold 0 dc 0
xpd pd level_pd pin_driver

* TRIM CODE
* Static pins follow VDDA, as from tie cells, so that a supply step keeps them at the rail.
* TRIM3 alone can step, at constant supply.
bb0 level0 0 v={b0}*v(vdda)
bb1 level1 0 v={b1}*v(vdda)
bb2 level2 0 v={b2}*v(vdda)
vb3 level3 0 pwl(0 {b3*vdd} {tstep} {b3*vdd} {tstep + 2n} {abs(b3 - step_bit3)*vdd})
bb4 level4 0 v={b4}*v(vdda)
bb5 level5 0 v={b5}*v(vdda)
bb6 level6 0 v={b6}*v(vdda)
xt0 trim0 level0 pin_driver
xt1 trim1 level1 pin_driver
xt2 trim2 level2 pin_driver
xt3 trim3 level3 pin_driver
xt4 trim4 level4 pin_driver
xt5 trim5 level5 pin_driver
xt6 trim6 level6 pin_driver
