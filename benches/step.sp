* RIBFLO answer to a trim step: TRIM3 rises at tstep, eight codes above the starting code
.include circuit.inc
.include condition.inc

.control
save v(xdut.clk) v(xdut.vn) v(xdut.vp) v(xdut.vctrl)
tran $&tstep $&tstop 0 $&tmax
wrdata clk.txt v(xdut.clk)
wrdata loop.txt v(xdut.vn) v(xdut.vp) v(xdut.vctrl)
.endc
.end
