* Loop preset near lock: VN and VCTRL at their typical locked values, the ring in its power-down state.
* PD is held high until 1 ns, so the bias releases RST_N and the sequencer and output gate start from reset.
* These parameters override those of macro.inc, because ngspice keeps the last definition.
.param pd_before=1 tpd=1n
.ic v(xdut.vn)={vn_preset} v(xdut.vctrl)={vctrl_preset}
.ic v(xdut.xvco.n1)=0 v(xdut.xvco.n2)={vdd} v(xdut.xvco.n3)=0 v(xdut.xvco.n4)={vdd} v(xdut.xvco.n5)=0

* The output gate's virtual rail floats behind its header in power-down, and at slow_cold the
* operating point does not converge with it free. A failed operating point drops every .ic
* above without a message, so the rail is held at VSS until t = 0 as well.
.ic v(xdut.xoutbuf.vddl)=0
