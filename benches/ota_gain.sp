* ribflo_ota: open-loop gain at the locked operating point
.include $ROOT/build/xschem/ribflo_bias.spice
.include $ROOT/build/xschem/ribflo_vco.spice
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
vsupply vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 2k
xbias vdda 0 pd iref iota rst_n ribflo_bias
xref_load iref iref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1
.nodeset v(xbias.vgn)=0.2 v(xbias.vgp)={vdd-0.4} v(xbias.d)={vdd}

* INPUTS
* Both inputs see the 300 kOhm of the reference network, INN from VP and INP from VN, at the VP
* that the loop locks at in each corner (whole-loop runs, mid code). The corners differ here in
* supply alone, so it selects them.
.param vp_lock={vdd < 1.15 ? 0.216 : vdd > 1.25 ? 0.369 : 0.280}
vp vp_src 0 {vp_lock}
rvp vp_src inn 300k
vtest vn_src vp_src dc 0 ac 1
rvn vn_src inp 300k

* DUT
xdut vdda 0 pd iota inp inn out ribflo_ota

* VCO INPUT
* The running VCO, as in the model's OTA testbenches, with the macro's VCTRL wire estimate
cw_vctrl out 0 5f
xvco vdda 0 pd out clk ribflo_vco

* DC FEEDBACK
* OUT reaches INN through a level shift and a choke, so OUT sits at the corner's locked VCTRL with
* INN at VP. VCTRL is the typical preset of the locked decks, and at the other corners the VCO
* block bench's control voltage for 4 MHz at the corner's supply, which is the only way the three
* corners differ here. The choke is open far below the output pole (about 16 Hz with C_F), and the
* gain is taken from the differential input that the pins really see.
.param vctrl_lock={vdd < 1.15 ? 0.60 : vdd > 1.25 ? 0.29 : 0.425}
vshift out shifted {vctrl_lock - vp_lock}
lchoke shifted inn 1e15

.control
save v(out) v(inp) v(inn)
op
let out_v = v(out)
let inn_v = v(inn)
echo "out_v = $&out_v"
echo "inn_v = $&inn_v"

ac lin 1 1m 1m
let gain = mag(v(out)/(v(inp) - v(inn)))
let gain_db = 20*log10(gain)
echo "gain_db = $&gain_db"
.endc
.end
