* RIBFLO lock model: OTA input noise, loaded by the VCO input
.include circuit.inc
.include condition.inc
.options reltol=1e-4 rshunt=1e12

* SUPPLY AND POWER-DOWN
* Pins are driven through 2 kOhm, as in the macro testbenches.
vdda vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 2k

* BIAS
xbias vdda 0 pd iref iota rst_n ribflo_bias
xiref_load iref iref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1
.nodeset v(xbias.vgn)=0.2 v(xbias.vgp)={vdd-0.4} v(xbias.d)={vdd}

* INPUTS AT THE OFFSET
* The source resistors make no noise, because the noise of the reference network is taken by
* its own testbench.
vcommon common 0 {common}
vid offset common dc {offset} ac 1
rinn common inn 10k noisy=0
rinp offset inp 10k noisy=0

* DUT
xota vdda 0 pd iota inp inn out ribflo_ota

* VCO INPUT AS LOAD
* The VCO runs (PD low), so its input device is biased as at lock.
cw_vctrl out 0 {cw_vctrl}
xvco vdda 0 pd out clk ribflo_vco

* OUTPUT HOLD
* An open OTA at its offset has no operating point that converges. 1 GOhm to the locked VCTRL
* sets one, and its own noise, referred to the input, is about 2 nV/sqrt(Hz).
vhold hold 0 {vctrl}
rhold out hold 1e9

.control
noise v(out) vid dec 20 1 1meg
setplot noise1
wrdata ota_noise.txt inoise_spectrum
.endc
.end
