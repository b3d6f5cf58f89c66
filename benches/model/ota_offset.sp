* RIBFLO lock model: OTA offset from its DC transfer, loaded by the VCO input
.include circuit.inc
.include condition.inc
.options reltol=1e-4 rshunt=1e12

* SUPPLY AND POWER-DOWN
* Pins are driven through 2 kOhm, as in the macro testbenches.
vdda vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 2k

* BIAS
* IOTA feeds the OTA, and IREF gets a PMOS diode in place of the reference network.
xbias vdda 0 pd iref iota rst_n ribflo_bias
xiref_load iref iref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1
.nodeset v(xbias.vgn)=0.2 v(xbias.vgp)={vdd-0.4} v(xbias.d)={vdd}

* INPUTS
* INN sits at VP and INP is offset from it by vid, each through 10 kOhm.
vcommon common 0 {common}
vid offset common 0
rinn common inn 10k
rinp offset inp 10k

* DUT
xota vdda 0 pd iota inp inn out ribflo_ota

* VCO INPUT AS LOAD
* The VCO runs (PD low), so its input device is biased as at lock.
cw_vctrl out 0 {cw_vctrl}
xvco vdda 0 pd out clk ribflo_vco

.control
save v(out)
dc vid -4m 4m 4u
wrdata ota.txt v(out)
.endc
.end
