* RIBFLO locked at one temperature, supply and trim code, from a stored lock state or the short preset
.include circuit.inc
.include condition.inc

.control
save v(xdut.clk) v(clk_out) v(ready) v(xdut.vn) v(xdut.vp) v(xdut.vctrl) i(vdda) v(vdda)

* While lock states are stored, every node is kept over the last microseconds
if keep_state > 0
  save all
  set filetype=binary
end
tran $&tstep $&tstop $&tkeep $&tmax

wrdata clk.txt v(xdut.clk)
wrdata clk_out.txt v(clk_out)
wrdata loop.txt v(xdut.vn) v(xdut.vp) v(xdut.vctrl)

* POWER OVER THE LAST WINDOW
let power = -v(vdda)*i(vdda)
meas tran power_w avg power from=$&window_start to=$&tstop
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"

if keep_state > 0
  write end.raw
end
.endc
.end
