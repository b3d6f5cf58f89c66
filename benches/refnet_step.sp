* ribflo_refnet switched capacitance at every trim code

* VN is held at 0.3 V and the phases run at 4 MHz. The trim pins count through the 128 codes, one
* code every 0.5 us, and the mean current into VN over the last full clock period of each code, less
* the static current, gives C_S = I / (2 f V) for each of the two capacitors.
.param tper=250n tgap=2n tedge=0.5n tcode=0.5u tstart=6u rpin=10k rphase=1k vhold=0.3

* SUPPLY AND BIAS SINK
vdda vdda 0 {vdd}
xrbias vdda nref 0 rhigh w=0.5u l=1300u m=1 b=0
xmnref nref nref 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
xmsink iin nref 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1

* PHASES, NON-OVERLAPPING, FROM TSTART
vph1 ph1_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tgap-tedge} {tper})
rph1 ph1_src ph1 {rphase}
vph1b ph1b_src 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tper/2-tgap-tedge} {tper})
rph1b ph1b_src ph1b {rphase}
vph2 ph2_src 0 pulse(0 {vdd} {tstart+tper/2} {tedge} {tedge} {tper/2-tgap-tedge} {tper})
rph2 ph2_src ph2 {rphase}
vph2b ph2b_src 0 pulse({vdd} 0 {tstart+tper/2} {tedge} {tedge} {tper/2-tgap-tedge} {tper})
rph2b ph2b_src ph2b {rphase}

* TRIM PINS AS A BINARY COUNTER, CODE K FROM TSTART + K TCODE
vtr0 tr0_src 0 pulse(0 {vdd} {tstart+1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
rtr0 tr0_src trim0 {rpin}
vtr1 tr1_src 0 pulse(0 {vdd} {tstart+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
rtr1 tr1_src trim1 {rpin}
vtr2 tr2_src 0 pulse(0 {vdd} {tstart+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
rtr2 tr2_src trim2 {rpin}
vtr3 tr3_src 0 pulse(0 {vdd} {tstart+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
rtr3 tr3_src trim3 {rpin}
vtr4 tr4_src 0 pulse(0 {vdd} {tstart+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
rtr4 tr4_src trim4 {rpin}
vtr5 tr5_src 0 pulse(0 {vdd} {tstart+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
rtr5 tr5_src trim5 {rpin}
vtr6 tr6_src 0 pulse(0 {vdd} {tstart+64*tcode} {tedge} {tedge} {64*tcode-tedge} {128*tcode})
rtr6 tr6_src trim6 {rpin}
vpd pd_src 0 0
rpd pd_src pd {rpin}

* VN HELD, VP LEFT ON ITS RESISTOR
vvn vn_src 0 {vhold}
rvn vn_src vn 100

xdut vdda 0 pd iin trim0 trim1 trim2 trim3 trim4 trim5 trim6 ph1 ph1b ph2 ph2b vp vn ribflo_refnet

.control
set noaskquit
save i(vvn)
tran 0.5n 70.1u 0 5n
meas tran static avg i(vvn) from=5u to=6u
set values = ( )
set failures = 0
let code = 0
while code < 128
  let t_from = 6u + code * 0.5u + 0.25u
  let t_to = t_from + 0.25u
  set cap = none
  meas tran packet avg i(vvn) from=$&t_from to=$&t_to
  let farad = (static - packet) / (2 * 4e6 * 0.3)
  set cap = "$&farad"
  strcmp missing "$cap" none
  if $missing eq 0
    set failures = "failed"
  else
    let cs_ff = farad * 1e15
    echo "cs_fF_code_$&code = $&cs_ff"
    set values = ( $values $&cs_ff )
  end
  unlet packet
  let code = code + 1
end

* STEP BETWEEN NEIGHBOURING CODES
* A code that was not measured, or that is not positive, leaves step_max_pct unprinted.
let count = 0
let previous = 0
let step_max = 0
let positive = 1
foreach value $values
  let now = $value
  if now <= 0
    let positive = 0
  end
  if count > 0
    if positive eq 1
      let step = abs(now - previous) / previous * 100
      if step > step_max
        let step_max = step
      end
    end
  end
  let previous = now
  let count = count + 1
end
strcmp failed "$failures" "0"
if $failed eq 0
  if count eq 128
    if positive eq 1
      echo "step_max_pct = $&step_max"
    end
  end
end
.endc
.end
