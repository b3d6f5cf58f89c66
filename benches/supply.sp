* RIBFLO frequency change from 1.1 to 1.3 V
.include spice/ribflo.spice
.include benches/macro.inc
.options reltol=1e-4 rshunt=1e12
.include benches/preset.inc

.control
save v(xdut.clk) v(xdut.vp)
alterparam supply_sweep = 1
alterparam tchange = 52u
reset
tran 1n 92u
wrdata clk.txt v(xdut.clk)
.endc
.end
