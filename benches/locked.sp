* RIBFLO locked at the mid code
.include spice/ribflo.spice
.include benches/macro.inc
.include benches/preset.inc
.options reltol=1e-4 rshunt=1e12

.control
save v(clk_out) v(xdut.clk) i(vdda) v(vdda)
tran 1n 58u
wrdata clk_out.txt v(clk_out)
wrdata clk.txt v(xdut.clk)
let power = -v(vdda)*i(vdda)
meas tran power_w avg power from=50u to=58u
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"
.endc
.end
