* RIBFLO lock model: charge sharing on VN, with VN free to dip and held only in the mean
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

* CLOCK THROUGH TWO KIT INVERTERS
.subckt drive_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends drive_inv
vclk clk_src 0 pulse(0 {vdd} {slot} 0.5n 0.5n {0.5/clock-0.5n} {1/clock})
vdrive drive 0 {vdd}
xinv1 drive 0 clk_src clk_n drive_inv
xinv2 drive 0 clk_n clk drive_inv
cw_clk clk 0 {cw_clk}
xphases vdda 0 pd clk ph1 ph1b ph2 ph2b ribflo_phases

* DUT
xref vdda 0 pd iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 ph1 ph1b ph2 ph2b vp vn ribflo_refnet
cw_vn vn 0 {cw_vn}
cw_vp vp 0 {cw_vp}

* THE OTA ON VN AND VP, OUTPUT HELD AT THE LOCKED VCTRL
xota vdda 0 pd iota vn vp vctrl ribflo_ota
vctrl vctrl 0 {vctrl}

* SERVO ON VN
* VN starts at the locked level, and the servo keeps its mean there within a few mV.
vhold hold 0 {hold}
rservo hold vn {servo}
.ic v(vn)={hold}

.control
save v(vn) v(vp)
tran 0.5n 12u 0 1n
meas tran vn_mean avg v(vn) from=10u to=12u
meas tran vp_mean avg v(vp) from=10u to=12u
echo "vn_mean = $&vn_mean"
echo "vp_mean = $&vp_mean"
.endc
.end
