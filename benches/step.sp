* RIBFLO answer to a trim step of eight codes
.include spice/ribflo.spice
.include benches/macro.inc
.options reltol=1e-4 rshunt=1e12
.include benches/preset.inc

.control
save v(xdut.clk) v(xdut.vp)
alterparam step_bit3 = 1
alterparam tstep = 52u
reset
tran 1n 92u
wrdata clk.txt v(xdut.clk)
.endc
.end
