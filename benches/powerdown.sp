* RIBFLO power-down entered from lock, at a CLK-high and at a CLK-low instant
.include spice/ribflo.spice
.include benches/macro.inc
.options reltol=1e-3
.ic v(xdut.vn)={vn_preset} v(xdut.vctrl)={vctrl_preset}

.control
save v(xdut.clk) v(clk_out) v(ready) v(xdut.vp) i(vdda) v(vdda)
op
let vp_op = v(xdut.vp)
let half = v(vdda)/2
set half = $&half
alterparam vn_preset = $&vp_op
reset

* CLOCK INSTANTS
tran 1n 12u
meas tran clk_rise when v(xdut.clk)=$half rise=30
meas tran clk_fall when v(xdut.clk)=$half fall=1 td=$&clk_rise
let pd_high = clk_rise + 20n
let pd_low = clk_fall + 20n
let high_clear = pd_high + 10n
let high_settle = pd_high + 10u
let high_stop = pd_high + 15u
let low_clear = pd_low + 10n
let low_settle = pd_low + 10u
let low_stop = pd_low + 15u
set pd_high = $&pd_high
set pd_low = $&pd_low
set high_clear = $&high_clear
set high_settle = $&high_settle
set high_stop = $&high_stop
set low_clear = $&low_clear
set low_settle = $&low_settle
set low_stop = $&low_stop

* ENTRY WHILE CLK IS HIGH
alterparam pd_after = 1
alterparam tpd = $pd_high
reset
tran 1n $high_stop
meas tran idd_high avg i(vdda) from=$high_settle to=$high_stop
meas tran clk_high_v max v(xdut.clk) from=$high_clear to=$high_stop
meas tran clk_out_high_v max v(clk_out) from=$high_clear to=$high_stop
let idd_high_na = -idd_high*1e9
echo "idd_high_na = $&idd_high_na"
set idd_high_na = $&idd_high_na

* ENTRY WHILE CLK IS LOW
alterparam tpd = $pd_low
reset
tran 1n $low_stop
meas tran idd_low avg i(vdda) from=$low_settle to=$low_stop
meas tran clk_low_v max v(xdut.clk) from=$low_clear to=$low_stop
meas tran clk_out_low_v max v(clk_out) from=$low_clear to=$low_stop
let idd_low_na = -idd_low*1e9
echo "idd_low_na = $&idd_low_na"

let idd_na = idd_low_na
if $idd_high_na > idd_low_na
  let idd_na = $idd_high_na
end
echo "idd_na = $&idd_na"
.endc
.end
