* RIBFLO start-up on a 10 us supply ramp with PD low
.include spice/ribflo.spice
.include benches/macro.inc
.options reltol=1e-4 rshunt=1e12

.control
save v(xdut.rst_n) v(ready) v(clk_out) v(vdda)
alterparam supply_start = 0
reset

* The run ends where RST_N crosses half the supply. It is stopped first where the ramp ends, to
* read that supply.
stop when time > 10u
tran 1n 34u
let half = v(vdda)[length(v(vdda)) - 1]/2
set half = $&half
delete all
stop when v(xdut.rst_n) > $half
resume
meas tran rst_rise when v(xdut.rst_n)=$half rise=1
let start_us = (rst_rise - 10u)*1e6
echo "start_us = $&start_us"
meas tran clk_out_before_reset_v max v(clk_out) from=0 to=$&rst_rise
.endc
.end
