* RIBFLO loop: OTA open-loop response at the locked VCTRL, loaded by the VCO input
.include circuit.inc
.include condition.inc
.options reltol=1e-4 rshunt=1e12
.csparam ac_points={ac_points}
.csparam ac_start={ac_start}
.csparam ac_stop={ac_stop}

* SUPPLY AND POWER-DOWN
* Pins are driven through 2 kOhm, as in the macro testbenches.
vdda vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 2k

* BIAS
xbias vdda 0 pd iref iota rst_n ribflo_bias
xiref_load iref iref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1
.nodeset v(xbias.vgn)=0.2 v(xbias.vgp)={vdd-0.4} v(xbias.d)={vdd}

* INPUTS
* INP is driven through 10 kOhm, and INN sits at VP behind the reference resistor.
vcommon common 0 {common}
vdrive drive common dc 0 ac 1
rinp drive inp 10k
rinn common inn {resistance}

* DUT
xota vdda 0 pd iota inp inn out ribflo_ota

* VCO INPUT AS LOAD
* The VCO runs (PD low), so its input device is biased as at lock. In power-down the device's
* source and drain sit at VSS, its gate tunnels about 6 pA from OUT at typical, and the gain
* reads 4 dB low.
cw_vctrl out 0 {cw_vctrl}
xvco vdda 0 pd out clk ribflo_vco

* DC FEEDBACK
* OUT reaches INN through a level shift and a choke, so OUT sits at the VCTRL of 4 MHz. At the
* first sweep point the choke's impedance is 2e7 times the resistor's, so the loop it closes
* is far below unity there.
vshift out shifted {vctrl-common}
lchoke shifted inn 1e15

.control
save v(out) v(inp) v(inn)
op
let out_level = v(out)
echo "out_level = $&out_level"
ac dec $&ac_points $&ac_start $&ac_stop
let gain = v(out)/(v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata ota_ac.txt gain_re gain_im
.endc
.end
