* ribflo_outbuf block bench

* SUPPLIES
vdd vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}

* CLOCK THROUGH KIT INVERTERS, STOPPED LOW FROM 9 US AS IN POWER-DOWN
vclk clkin 0 pulse(0 {vdd} 0 1n 1n 124n 250n 36)
xdc1 vdrv vss clkin clkn drive_inv
xdc2 vdrv vss clkn clk drive_inv
cwclk clk 0 15f

* READY RISES AT A NEW CLOCK PHASE IN EACH 1.5 US SEGMENT
* phases 60n (CLK high), 180n (low), 248.5n (rising edge), 124n (falling edge), 250.5n (just after rise)
vready readysrc 0 pwl(0 0
+ 0.310u 0 0.311u {vdd} 1.450u {vdd} 1.451u 0
+ 1.930u 0 1.931u {vdd} 2.950u {vdd} 2.951u 0
+ 3.4985u 0 3.4995u {vdd} 4.450u {vdd} 4.451u 0
+ 4.874u 0 4.875u {vdd} 5.950u {vdd} 5.951u 0
+ 6.5005u 0 6.5015u {vdd} 9.5u {vdd} 9.501u 0)
rready readysrc ready 1k

* RST_N LOW WHILE CLK IS LOW AT EACH SEGMENT END, THEN ONCE IN A HIGH PULSE AT 7.81 US
vrst rstin 0 pwl(0 0 0.1u 0 0.101u {vdd}
+ 1.450u {vdd} 1.451u 0 1.490u 0 1.491u {vdd}
+ 2.950u {vdd} 2.951u 0 2.990u 0 2.991u {vdd}
+ 4.450u {vdd} 4.451u 0 4.490u 0 4.491u {vdd}
+ 5.950u {vdd} 5.951u 0 5.990u 0 5.991u {vdd}
+ 7.810u {vdd} 7.811u 0)
xdr1 vdrv vss rstin rstn1 drive_inv
xdr2 vdrv vss rstn1 rst_n drive_inv
cwrst rst_n 0 10f

xout vdda vss clk ready rst_n clk_out ribflo_outbuf
cload clk_out 0 50f

.subckt drive_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.options method=gear reltol=1e-4
.save v(mid) v(clk) v(ready) v(rst_n) v(clk_out) i(vdd)
.control
tran 0.05n 11u

* WIDTH OF EVERY CLK_OUT PULSE BEFORE THE LAST CLEAR
let wmin = 1
let wmax = 0
let npulse = 0
let k = 1
while k < 30
  meas tran tr when v(clk_out)=v(mid) rise=$&k
  meas tran tf when v(clk_out)=v(mid) fall=$&k
  if tf < 7.8u
    let w = tf - tr
    if w < wmin
      let wmin = w
    end
    if w > wmax
      let wmax = w
    end
    let npulse = npulse + 1
  end
  let k = k + 1
end
meas tran clk_hi_a when v(clk)=v(mid) rise=20
meas tran clk_hi_b when v(clk)=v(mid) fall=20
let clk_high_ns = (clk_hi_b - clk_hi_a)*1e9
let pulse_min_ns = wmin*1e9
let pulse_max_ns = wmax*1e9
print npulse clk_high_ns pulse_min_ns pulse_max_ns

* FIRST PULSE IN EACH SEGMENT, AS DELAY FROM THE CLK RISE BEFORE IT
meas tran first1 when v(clk_out)=v(mid) rise=1 td=0.3u
meas tran first2 when v(clk_out)=v(mid) rise=1 td=1.92u
meas tran first3 when v(clk_out)=v(mid) rise=1 td=3.49u
meas tran first4 when v(clk_out)=v(mid) rise=1 td=4.86u
meas tran first5 when v(clk_out)=v(mid) rise=1 td=6.49u
print first1 first2 first3 first4 first5

* CLEAR DELAY FROM RST_N FALLING IN A HIGH PULSE
meas tran t_rst when v(rst_n)=v(mid) fall=1 td=7.8u
meas tran t_clr when v(clk_out)=v(mid) fall=1 td=7.8u
let clear_ns = (t_clr - t_rst)*1e9
print clear_ns

* ACTIVE CURRENT OVER FOUR WHOLE CYCLES WITH CLK_OUT RUNNING
meas tran iavg avg i(vdd) from=6.75u to=7.75u
let idd_ua = -iavg*1e6
print idd_ua

* RESET CURRENT WITH CLK STOPPED
meas tran ipd avg i(vdd) from=9.5u to=11u
meas tran out_pd_max max v(clk_out) from=8u to=11u
let idd_pd_na = -ipd*1e9
print idd_pd_na out_pd_max
.endc
.end
