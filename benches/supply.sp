* RIBFLO frequency change from 1.1 to 1.3 V
.include spice/ribflo.spice
.include benches/macro.inc
.options reltol=1e-3
.param high_side=0
.param vsupply={vdd_min + high_side*(vdd_max - vdd_min)}
.ic v(xdut.vn)={vn_preset} v(xdut.vctrl)={vctrl_preset}

.control
save v(xdut.clk) v(xdut.vp)

* LOW SUPPLY
op
let vp_op = v(xdut.vp)
alterparam vn_preset = $&vp_op
reset
tran 1n 100u
wrdata clk_low.txt v(xdut.clk)

* HIGH SUPPLY
alterparam high_side = 1
reset
op
let vp_op = v(xdut.vp)
alterparam vn_preset = $&vp_op
reset
tran 1n 100u
wrdata clk_high.txt v(xdut.clk)
.endc
.end
