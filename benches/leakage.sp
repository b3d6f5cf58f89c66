* RIBFLO locked at the mid code, with the off-switch currents on VN and VP
.include spice/ribflo.spice
.include benches/macro.inc
.include benches/preset.inc
.options reltol=1e-4 rshunt=1e12

.control
save v(clk_out) v(xdut.clk) v(xdut.ph1) v(xdut.ph2) i(vdda) v(vdda)

* OFF SWITCHES ON VN
save @n.xdut.xrefnet.xmdna.nsg13_lv_nmos[ids]
save @n.xdut.xrefnet.xma1.nsg13_lv_nmos[ids] @n.xdut.xrefnet.xma2.nsg13_lv_nmos[ids]
save @n.xdut.xrefnet.xmb1.nsg13_lv_nmos[ids] @n.xdut.xrefnet.xmb2.nsg13_lv_nmos[ids]
save @n.xdut.xrefnet.xmb0s1ga.nsg13_lv_nmos[ids] @n.xdut.xrefnet.xmb0s2ga.nsg13_lv_nmos[ids]
save @n.xdut.xrefnet.xmb1s1ga.nsg13_lv_nmos[ids] @n.xdut.xrefnet.xmb1s2ga.nsg13_lv_nmos[ids]
save @n.xdut.xrefnet.xmb2s1ga.nsg13_lv_nmos[ids] @n.xdut.xrefnet.xmb2s2ga.nsg13_lv_nmos[ids]
save @n.xdut.xrefnet.xmb3s1ga.nsg13_lv_nmos[ids] @n.xdut.xrefnet.xmb3s2ga.nsg13_lv_nmos[ids]
save @n.xdut.xrefnet.xmb4s1ga.nsg13_lv_nmos[ids] @n.xdut.xrefnet.xmb4s2ga.nsg13_lv_nmos[ids]
save @n.xdut.xrefnet.xmb5s1ga.nsg13_lv_nmos[ids] @n.xdut.xrefnet.xmb5s2ga.nsg13_lv_nmos[ids]
save @n.xdut.xrefnet.xmb6s1fa.nsg13_lv_nmos[ids] @n.xdut.xrefnet.xmb6s2fa.nsg13_lv_nmos[ids]

* OFF SWITCHES ON VP
save @n.xdut.xrefnet.xmdpa.nsg13_lv_nmos[ids]
save @n.xdut.xrefnet.xmlp1.nsg13_lv_nmos[ids] @n.xdut.xrefnet.xmlp2a.nsg13_lv_nmos[ids]

* MIRROR OUTPUTS
save @n.xdut.xrefnet.xmcn.nsg13_lv_pmos[ids] @n.xdut.xrefnet.xmcp.nsg13_lv_pmos[ids]

tran 1n 58u
wrdata clk_out.txt v(clk_out)
wrdata clk.txt v(xdut.clk)
let power = -v(vdda)*i(vdda)
meas tran power_w avg power from=50u to=58u
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"

* PHASE MASKS
* A switch counts as off only while the other phase is fully high, so the packet current of its
* own phase and the edges stay out of the average. The gaps are a few ns in 125 ns and are left out.
let vtop = 0.9*v(vdda)[length(v(vdda)) - 1]
let during_ph1 = v(xdut.ph1) gt vtop
let during_ph2 = v(xdut.ph2) gt vtop

* VN SIDE
* With S1 on VN in PH1, the off MB1 and the off unit of each trim bit draw from VN, and the off MA2
* draws from VN into S2, which MB2 holds at VSS. PH2 mirrors this. Code 64 leaves the G stacks of
* bits 0 to 5 and the F stack of bit 6 off.
let s1_trim = @n.xdut.xrefnet.xmb0s1ga.nsg13_lv_nmos[ids] + @n.xdut.xrefnet.xmb1s1ga.nsg13_lv_nmos[ids]
let s1_trim = s1_trim + @n.xdut.xrefnet.xmb2s1ga.nsg13_lv_nmos[ids] + @n.xdut.xrefnet.xmb3s1ga.nsg13_lv_nmos[ids]
let s1_trim = s1_trim + @n.xdut.xrefnet.xmb4s1ga.nsg13_lv_nmos[ids] + @n.xdut.xrefnet.xmb5s1ga.nsg13_lv_nmos[ids]
let s1_trim = s1_trim + @n.xdut.xrefnet.xmb6s1fa.nsg13_lv_nmos[ids]
let s2_trim = @n.xdut.xrefnet.xmb0s2ga.nsg13_lv_nmos[ids] + @n.xdut.xrefnet.xmb1s2ga.nsg13_lv_nmos[ids]
let s2_trim = s2_trim + @n.xdut.xrefnet.xmb2s2ga.nsg13_lv_nmos[ids] + @n.xdut.xrefnet.xmb3s2ga.nsg13_lv_nmos[ids]
let s2_trim = s2_trim + @n.xdut.xrefnet.xmb4s2ga.nsg13_lv_nmos[ids] + @n.xdut.xrefnet.xmb5s2ga.nsg13_lv_nmos[ids]
let s2_trim = s2_trim + @n.xdut.xrefnet.xmb6s2fa.nsg13_lv_nmos[ids]
let vn_trim = s1_trim*during_ph1 + s2_trim*during_ph2
let vn_switch = (@n.xdut.xrefnet.xma2.nsg13_lv_nmos[ids] + @n.xdut.xrefnet.xmb1.nsg13_lv_nmos[ids])*during_ph1
let vn_switch = vn_switch + (@n.xdut.xrefnet.xma1.nsg13_lv_nmos[ids] + @n.xdut.xrefnet.xmb2.nsg13_lv_nmos[ids])*during_ph2
meas tran vn_pd avg @n.xdut.xrefnet.xmdna.nsg13_lv_nmos[ids] from=50u to=58u
meas tran vn_sw avg vn_switch from=50u to=58u
meas tran vn_tr avg vn_trim from=50u to=58u

* VP SIDE
meas tran vp_pd avg @n.xdut.xrefnet.xmdpa.nsg13_lv_nmos[ids] from=50u to=58u
let vp_dummy = @n.xdut.xrefnet.xmlp1.nsg13_lv_nmos[ids] + @n.xdut.xrefnet.xmlp2a.nsg13_lv_nmos[ids]
meas tran vp_dm avg vp_dummy from=50u to=58u

* MIRROR OUTPUTS
meas tran mirror_n avg @n.xdut.xrefnet.xmcn.nsg13_lv_pmos[ids] from=50u to=58u
meas tran mirror_p avg @n.xdut.xrefnet.xmcp.nsg13_lv_pmos[ids] from=50u to=58u

* SHARE OF FREQUENCY
* Off current on VN takes charge from the packets and off current on VP from the resistor,
* so the frequency moves by their difference over the 1 uA branch, low when VN leaks more.
let i_vn_off = vn_pd + vn_sw + vn_tr
let i_vp_off = vp_pd + vp_dm
let i_vn_pd_na = vn_pd*1e9
let i_vn_switch_na = vn_sw*1e9
let i_vn_trim_na = vn_tr*1e9
let i_vn_off_na = i_vn_off*1e9
let i_vp_pd_na = vp_pd*1e9
let i_vp_dummy_na = vp_dm*1e9
let i_vp_off_na = i_vp_off*1e9
let leak_net_na = (i_vn_off - i_vp_off)*1e9
let leak_share_pct = -(i_vn_off - i_vp_off)/1u*100
let leak_share_branch_pct = -(i_vn_off - i_vp_off)/abs(mirror_n)*100
let i_n_ua = abs(mirror_n)*1e6
let i_p_ua = abs(mirror_p)*1e6
let mirror_difference_na = (abs(mirror_n) - abs(mirror_p))*1e9
echo "i_vn_pd_na = $&i_vn_pd_na"
echo "i_vn_switch_na = $&i_vn_switch_na"
echo "i_vn_trim_na = $&i_vn_trim_na"
echo "i_vn_off_na = $&i_vn_off_na"
echo "i_vp_pd_na = $&i_vp_pd_na"
echo "i_vp_dummy_na = $&i_vp_dummy_na"
echo "i_vp_off_na = $&i_vp_off_na"
echo "leak_net_na = $&leak_net_na"
echo "leak_share_pct = $&leak_share_pct"
echo "leak_share_branch_pct = $&leak_share_branch_pct"
echo "i_n_ua = $&i_n_ua"
echo "i_p_ua = $&i_p_ua"
echo "mirror_difference_na = $&mirror_difference_na"
.endc
.end
