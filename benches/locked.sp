* RIBFLO locked at the mid code
.include spice/ribflo.spice
.include benches/macro.inc
.options reltol=1e-3
.ic v(xdut.vn)={vn_preset} v(xdut.vctrl)={vctrl_preset}

.control
save v(clk_out) v(xdut.clk) v(xdut.vp) i(vdda) v(vdda)
op
let vp_op = v(xdut.vp)
alterparam vn_preset = $&vp_op
reset
tran 1n 100u
wrdata clk_out.txt v(clk_out)
wrdata clk.txt v(xdut.clk)
let power = -v(vdda)*i(vdda)
meas tran power_w avg power from=90u to=100u
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"
.endc
.end
