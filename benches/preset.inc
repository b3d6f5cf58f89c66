* Loop preset near the typical lock, with PD low from the start
* The bias core is guided to its own operating point, and the reset-delay node starts below the
* inverter threshold, so RST_N resets the sequencer at t = 0 and rises within a few microseconds.
.nodeset v(xdut.xbias.vgn)=0.18 v(xdut.xbias.vgp)=0.78
.ic v(xdut.vn)={vn_preset} v(xdut.vctrl)={vctrl_preset}
.ic v(xdut.xbias.d)={0.4*vdd}
.ic v(xdut.xvco.n1)=0 v(xdut.xvco.n2)={vdd} v(xdut.xvco.n3)=0 v(xdut.xvco.n4)={vdd} v(xdut.xvco.n5)=0
