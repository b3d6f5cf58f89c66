* RIBFLO lock model: switched capacitance at up to eight trim codes, and the phase gap
.include circuit.inc
.include condition.inc
.options reltol=1e-4 rshunt=1e12
.func pin(code, k) {vdd*(floor(code/2^k) - 2*floor(code/2^(k+1)))}
.csparam slot={slot}
.csparam slots={slots}
.csparam tstop={(slots+1)*slot}

* SUPPLY AND POWER-DOWN
* Pins are driven through 2 kOhm, as in the macro testbenches.
vdda vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 2k

* BIAS
xbias vdda 0 pd iref iota rst_n ribflo_bias
xiota_load iota iota vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1
.nodeset v(xbias.vgn)=0.2 v(xbias.vgp)={vdd-0.4} v(xbias.d)={vdd}

* TRIM PINS
* The first slot has code 0 and no clock. Slot k holds code k from k*slot on, and only the
* slots that the run uses are simulated.
vtrim0 trim0_src 0 pwl(0 0 {slot} 0 {slot+2n} {pin(code1, 0)} {2*slot} {pin(code1, 0)}
+ {2*slot+2n} {pin(code2, 0)} {3*slot} {pin(code2, 0)} {3*slot+2n} {pin(code3, 0)} {4*slot} {pin(code3, 0)}
+ {4*slot+2n} {pin(code4, 0)} {5*slot} {pin(code4, 0)} {5*slot+2n} {pin(code5, 0)} {6*slot} {pin(code5, 0)}
+ {6*slot+2n} {pin(code6, 0)} {7*slot} {pin(code6, 0)} {7*slot+2n} {pin(code7, 0)} {8*slot} {pin(code7, 0)}
+ {8*slot+2n} {pin(code8, 0)})
rtrim0 trim0_src trim0 2k
vtrim1 trim1_src 0 pwl(0 0 {slot} 0 {slot+2n} {pin(code1, 1)} {2*slot} {pin(code1, 1)}
+ {2*slot+2n} {pin(code2, 1)} {3*slot} {pin(code2, 1)} {3*slot+2n} {pin(code3, 1)} {4*slot} {pin(code3, 1)}
+ {4*slot+2n} {pin(code4, 1)} {5*slot} {pin(code4, 1)} {5*slot+2n} {pin(code5, 1)} {6*slot} {pin(code5, 1)}
+ {6*slot+2n} {pin(code6, 1)} {7*slot} {pin(code6, 1)} {7*slot+2n} {pin(code7, 1)} {8*slot} {pin(code7, 1)}
+ {8*slot+2n} {pin(code8, 1)})
rtrim1 trim1_src trim1 2k
vtrim2 trim2_src 0 pwl(0 0 {slot} 0 {slot+2n} {pin(code1, 2)} {2*slot} {pin(code1, 2)}
+ {2*slot+2n} {pin(code2, 2)} {3*slot} {pin(code2, 2)} {3*slot+2n} {pin(code3, 2)} {4*slot} {pin(code3, 2)}
+ {4*slot+2n} {pin(code4, 2)} {5*slot} {pin(code4, 2)} {5*slot+2n} {pin(code5, 2)} {6*slot} {pin(code5, 2)}
+ {6*slot+2n} {pin(code6, 2)} {7*slot} {pin(code6, 2)} {7*slot+2n} {pin(code7, 2)} {8*slot} {pin(code7, 2)}
+ {8*slot+2n} {pin(code8, 2)})
rtrim2 trim2_src trim2 2k
vtrim3 trim3_src 0 pwl(0 0 {slot} 0 {slot+2n} {pin(code1, 3)} {2*slot} {pin(code1, 3)}
+ {2*slot+2n} {pin(code2, 3)} {3*slot} {pin(code2, 3)} {3*slot+2n} {pin(code3, 3)} {4*slot} {pin(code3, 3)}
+ {4*slot+2n} {pin(code4, 3)} {5*slot} {pin(code4, 3)} {5*slot+2n} {pin(code5, 3)} {6*slot} {pin(code5, 3)}
+ {6*slot+2n} {pin(code6, 3)} {7*slot} {pin(code6, 3)} {7*slot+2n} {pin(code7, 3)} {8*slot} {pin(code7, 3)}
+ {8*slot+2n} {pin(code8, 3)})
rtrim3 trim3_src trim3 2k
vtrim4 trim4_src 0 pwl(0 0 {slot} 0 {slot+2n} {pin(code1, 4)} {2*slot} {pin(code1, 4)}
+ {2*slot+2n} {pin(code2, 4)} {3*slot} {pin(code2, 4)} {3*slot+2n} {pin(code3, 4)} {4*slot} {pin(code3, 4)}
+ {4*slot+2n} {pin(code4, 4)} {5*slot} {pin(code4, 4)} {5*slot+2n} {pin(code5, 4)} {6*slot} {pin(code5, 4)}
+ {6*slot+2n} {pin(code6, 4)} {7*slot} {pin(code6, 4)} {7*slot+2n} {pin(code7, 4)} {8*slot} {pin(code7, 4)}
+ {8*slot+2n} {pin(code8, 4)})
rtrim4 trim4_src trim4 2k
vtrim5 trim5_src 0 pwl(0 0 {slot} 0 {slot+2n} {pin(code1, 5)} {2*slot} {pin(code1, 5)}
+ {2*slot+2n} {pin(code2, 5)} {3*slot} {pin(code2, 5)} {3*slot+2n} {pin(code3, 5)} {4*slot} {pin(code3, 5)}
+ {4*slot+2n} {pin(code4, 5)} {5*slot} {pin(code4, 5)} {5*slot+2n} {pin(code5, 5)} {6*slot} {pin(code5, 5)}
+ {6*slot+2n} {pin(code6, 5)} {7*slot} {pin(code6, 5)} {7*slot+2n} {pin(code7, 5)} {8*slot} {pin(code7, 5)}
+ {8*slot+2n} {pin(code8, 5)})
rtrim5 trim5_src trim5 2k
vtrim6 trim6_src 0 pwl(0 0 {slot} 0 {slot+2n} {pin(code1, 6)} {2*slot} {pin(code1, 6)}
+ {2*slot+2n} {pin(code2, 6)} {3*slot} {pin(code2, 6)} {3*slot+2n} {pin(code3, 6)} {4*slot} {pin(code3, 6)}
+ {4*slot+2n} {pin(code4, 6)} {5*slot} {pin(code4, 6)} {5*slot+2n} {pin(code5, 6)} {6*slot} {pin(code5, 6)}
+ {6*slot+2n} {pin(code6, 6)} {7*slot} {pin(code6, 6)} {7*slot+2n} {pin(code7, 6)} {8*slot} {pin(code7, 6)}
+ {8*slot+2n} {pin(code8, 6)})
rtrim6 trim6_src trim6 2k

* CLOCK THROUGH TWO KIT INVERTERS, FROM THE FIRST SLOT ON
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

* VN AND VP HELD AT THE LOCKED LEVEL, EACH THROUGH A METER
vhold hold 0 {hold}
vmeter_n hold vn 0
vmeter_p hold vp 0

.control
save i(vmeter_n) i(vmeter_p) v(ph1) v(ph2)
tran 0.5n $&tstop 0 1n

* The mirror settles for microseconds after the clock starts, and VP carries the same
* disturbance, so the current into VN is taken against the current into VP.
let differential = i(vmeter_n) - i(vmeter_p)
let t_from = 0.5*slot
let t_to = slot
meas tran i_static avg differential from=$&t_from to=$&t_to
echo "i_static = $&i_static"
let k = 0
repeat $&slots
  let t_from = (k + 1.5)*slot
  let t_to = (k + 2)*slot
  unlet packet
  meas tran packet avg differential from=$&t_from to=$&t_to
  echo "packet_$&k = $&packet"
  let k = k + 1
end
wrdata phases.txt v(ph1) v(ph2)
.endc
.end
