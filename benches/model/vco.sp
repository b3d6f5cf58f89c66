* RIBFLO lock model: VCO frequency at three VCTRL levels
.include circuit.inc
.include condition.inc
.options reltol=1e-4 rshunt=1e12
.csparam tstop={3*dwell}

* SUPPLY AND CONTROL PINS
* Pins are driven through 2 kOhm, as in the macro testbenches.
vdda vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 2k
vready ready_src 0 0
rready ready_src ready 2k
vrst rst_src 0 {vdd}
rrst rst_src rst_n 2k

* VCTRL STEPS
* Each level is held for one dwell, and the steps take 1 ns.
vctrl_src ctrl_src 0 pwl(0 {vctrl1} {dwell} {vctrl1} {dwell+1n} {vctrl2}
+ {2*dwell} {vctrl2} {2*dwell+1n} {vctrl3} {3*dwell} {vctrl3})
rctrl ctrl_src vctrl 10k
cw_vctrl vctrl 0 {cw_vctrl}

* DUT WITH ITS PHASE AND OUTPUT LOADS
xvco vdda 0 pd vctrl clk ribflo_vco
cw_clk clk 0 {cw_clk}
xphases vdda 0 pd clk ph1 ph1b ph2 ph2b ribflo_phases
xoutbuf vdda 0 clk ready rst_n clk_out ribflo_outbuf
.ic v(xvco.n1)=0 v(xvco.n2)={vdd} v(xvco.n3)=0 v(xvco.n4)={vdd} v(xvco.n5)=0

.control
save v(clk)
tran 0.5n $&tstop
wrdata clk.txt v(clk)
.endc
.end
