* Loop preset near lock: VN and VCTRL at their typical locked values, the ring in its power-down state.
* PD is held high until 1 ns, so the bias releases RST_N and the sequencer and output gate start from reset.
* These parameters override those of macro.inc, because ngspice keeps the last definition.
.param pd_before=1 tpd=1n
.ic v(xdut.vn)={vn_preset} v(xdut.vctrl)={vctrl_preset}
.ic v(xdut.xvco.n1)=0 v(xdut.xvco.n2)={vdd} v(xdut.xvco.n3)=0 v(xdut.xvco.n4)={vdd} v(xdut.xvco.n5)=0
