* RIBFLO wake-up from power-down at the mid code
.include spice/ribflo.spice
.include benches/macro.inc
.options reltol=1e-3

.control
save v(ready) v(xdut.clk) v(xdut.vn)
alterparam pd_before = 1
alterparam tpd = 2u
reset
tran 1n 150u
wrdata wake.txt v(ready) v(xdut.clk) v(xdut.vn)
.endc
.end
