* RIBFLO power-down entered from lock, at a CLK-high and at a CLK-low instant
.include spice/ribflo.spice
.include benches/macro.inc
.include benches/preset.inc
.options reltol=1e-4 rshunt=1e12

* The d_cosim sequencer runs once per ngspice process, so both entries are made in one
* transient: it stops at the chosen CLK instants and raises PD through vpd_hold.
.control
save v(xdut.clk) v(clk_out) v(ready) i(vdda) v(vdda)
* Most of the run is spent in power-down, where a 5 ns step limit reads the same current as 1 ns
* (7.15832 against 7.15839 nA at typical) in less than half the CPU time.
stop when time > 3u
tran 1n 38u 0 5n

* ENTRY WHILE CLK IS HIGH
let vhigh = v(vdda)[length(v(vdda)) - 1]
let clk_high = 0.8*vhigh
let clk_low = 0.2*vhigh
set vhigh = $&vhigh
set clk_high = $&clk_high
set clk_low = $&clk_low
delete all
stop when v(xdut.clk) > $clk_high
resume
let pd_high = time[length(time) - 1]
set pd_high = $&pd_high
alter vpd_hold dc = $vhigh
let release = pd_high + 15u
delete all
stop when time > $&release
resume
alter vpd_hold dc = 0

* ENTRY WHILE CLK IS LOW
let restart = time[length(time) - 1] + 3u
delete all
stop when time > $&restart
resume
delete all
stop when v(xdut.clk) > $clk_high
resume
delete all
stop when v(xdut.clk) < $clk_low
resume
let pd_low = time[length(time) - 1]
set pd_low = $&pd_low
alter vpd_hold dc = $vhigh
delete all
resume

* FIGURES
let from_high = $pd_high + 10u
let to_high = $pd_high + 15u
let clear_high = $pd_high + 10n
let from_low = $pd_low + 10u
let to_low = $pd_low + 15u
let clear_low = $pd_low + 10n
meas tran idd_high avg i(vdda) from=$&from_high to=$&to_high
meas tran idd_low avg i(vdda) from=$&from_low to=$&to_low
meas tran clk_high_v max v(xdut.clk) from=$&clear_high to=$&to_high
meas tran clk_low_v max v(xdut.clk) from=$&clear_low to=$&to_low
meas tran clk_out_high_v max v(clk_out) from=$&clear_high to=$&to_high
meas tran clk_out_low_v max v(clk_out) from=$&clear_low to=$&to_low
let idd_high_na = -idd_high*1e9
let idd_low_na = -idd_low*1e9
let idd_na = idd_high_na
if idd_low_na > idd_high_na
  let idd_na = idd_low_na
end
let pd_high_us = $pd_high*1e6
let pd_low_us = $pd_low*1e6
echo "pd_high_us = $&pd_high_us"
echo "pd_low_us = $&pd_low_us"
echo "idd_high_na = $&idd_high_na"
echo "idd_low_na = $&idd_low_na"
echo "idd_na = $&idd_na"
.endc
.end
