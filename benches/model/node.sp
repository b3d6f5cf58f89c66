* RIBFLO lock model: capacitance on VN at 100 kHz, with PH1 high and the OTA on VN and VP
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
xbias vdda 0 pd iref iota rst_n ribflo_bias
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
* With both phases low the plates of C_S float, the operating point fails and ngspice falls
* back on a transient one, which moved the result by 1.5 % between two runs.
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
cw_vn vn 0 {cw_vn}
cw_vp vp 0 {cw_vp}

* THE OTA ON VN AND VP, OUTPUT HELD AT THE LOCKED VCTRL
xota vdda 0 pd iota vn vp vctrl ribflo_ota
vctrl vctrl 0 {vctrl}

* VN HELD AT THE LOCKED LEVEL, WITH THE PROBE
vhold hold 0 dc {hold} ac 1
vmeter_n hold vn 0

.control
save i(vmeter_n)
ac lin 1 100k 100k
let c_node = imag(i(vmeter_n))/(2*pi*100e3)
echo "c_node = $&c_node"
.endc
.end
