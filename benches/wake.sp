* RIBFLO wake-up: PD falls at tpd, and the run goes on for a fixed span after READY rises
.include circuit.inc
.include condition.inc

.control
save v(ready) v(xdut.clk) v(xdut.vn)
stop when v(ready) > $&ready_level
tran $&tstep $&tlimit 0 $&tmax

* READY ROSE, OR THE LIMIT WAS REACHED
let ready_at = time[length(time) - 1]
let last = ready_at + after_ready
delete all
stop when time > $&last
resume
wrdata wake.txt v(ready) v(xdut.clk) v(xdut.vn)
.endc
.end
