* RIBFLO lock model: reference network, VP and VN forced in a DC sweep
.include circuit.inc
.include condition.inc
.options reltol=1e-4 rshunt=1e12
.func pin(code, k) {vdd*(floor(code/2^k) - 2*floor(code/2^(k+1)))}

* SUPPLY AND POWER-DOWN
* Pins are driven through 2 kOhm, as in the macro testbenches.
vdda vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 2k

* BIAS
* IREF feeds the reference network, and IOTA gets a PMOS diode in place of the OTA.
xbias vdda 0 pd iref iota rst_n ribflo_bias
xiota_load iota iota vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1
.nodeset v(xbias.vgn)=0.2 v(xbias.vgp)={vdd-0.4} v(xbias.d)={vdd}

* TRIM CODE
vtrim0 trim0_src 0 {pin(code, 0)}
rtrim0 trim0_src trim0 2k
vtrim1 trim1_src 0 {pin(code, 1)}
rtrim1 trim1_src trim1 2k
vtrim2 trim2_src 0 {pin(code, 2)}
rtrim2 trim2_src trim2 2k
vtrim3 trim3_src 0 {pin(code, 3)}
rtrim3 trim3_src trim3 2k
vtrim4 trim4_src 0 {pin(code, 4)}
rtrim4 trim4_src trim4 2k
vtrim5 trim5_src 0 {pin(code, 5)}
rtrim5 trim5_src trim5 2k
vtrim6 trim6_src 0 {pin(code, 6)}
rtrim6 trim6_src trim6 2k

* PHASES HELD, PH1 HIGH
vph1 ph1_src 0 {vdd}
rph1 ph1_src ph1 2k
vph1b ph1b_src 0 0
rph1b ph1b_src ph1b 2k
vph2 ph2_src 0 0
rph2 ph2_src ph2 2k
vph2b ph2b_src 0 {vdd}
rph2b ph2b_src ph2b 2k

* DUT
xref vdda 0 pd iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 ph1 ph1b ph2 ph2b vp vn ribflo_refnet

* VP AND VN FORCED TOGETHER, EACH THROUGH ITS OWN METER
vforce force 0 0.3
vmeter_p force vp 0
vmeter_n force vn 0

.control
save i(vmeter_p) i(vmeter_n) v(xbias.vgn) v(xbias.vgp)
dc vforce 0.15 0.45 2m
wrdata reference.txt i(vmeter_p) i(vmeter_n)
op
let vgn = v(xbias.vgn)
let vgp = v(xbias.vgp)
echo "vgn = $&vgn"
echo "vgp = $&vgp"
.endc
.end
