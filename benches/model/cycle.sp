OKERA model cycle: one word's residue transfer and one phase's settling
* ----------------------------------------------------------------------------
* cycle.sp  residue transfer and settling for the model
* ----------------------------------------------------------------------------
* The clock is held low from F_29 for 5 us, so that cycle 10's P1 shows the settling error of a
* 0.44 V step from the gap state.
*   ch0 +0.0917 V   d = +1 -1  0 -1  0 -1 +1  0 +1, then the sign

.include ../../spice/mux2.spice
.include ../../spice/okera.spice

* ---------------------------------------------------------------- supplies and references
vdda vdda_s 0 pwl(0 0 10u {vdd})
rdda vdda_s vdda 1
vddd vddd_s 0 pwl(0 0 10u {vddd})
rddd vddd_s vddd 1
vcms vcm_s 0 0.9
rcm vcm_s vcm 20
vrp vrefp_s 0 1.15
rrp vrefp_s vrefp 10
vrn vrefn_s 0 0.65
rrn vrefn_s vrefn 10
iref vdda iref 10u

* ---------------------------------------------------------------- inputs
vi0p i0p 0 0.94583984375
vi0n i0n 0 0.85416015625
vi1p i1p 0 0.9
vi1n i1n 0 0.9
ri0p i0p in0p 1k
ri0n i0n in0n 1k
ri1p i1p in1p 1k
ri1n i1n in1n 1k

* ---------------------------------------------------------------- clock, control, decisions
* 56 clocks from 0.5 us, then the clock again from 61.0 us
vclk1 clk_s clk_m pulse(0 {vddd} 0.5u 1n 1n 499n 1u 56)
vclk2 clk_m 0 pulse(0 {vddd} 61u 1n 1n 499n 1u)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 22.2u 0 22.201u {vddd})
rrst rst_s rst_n 100
vstart start_s 0 pwl(0 0 23.3u 0 23.301u {vddd} 25.3u {vddd} 25.301u 0)
rstart start_s start 100
vhi hi_s 0 pwl(0 0 27.5u 0 27.501u {vddd} 30.5u {vddd} 30.501u 0 45.5u 0 45.501u {vddd}
+ 48.5u {vddd} 48.501u 0 51.5u 0 51.501u {vddd})
rhi hi_s set_hi 100
vlo lo_s 0 pwl(0 0 27.5u 0 27.501u {vddd} 30.5u {vddd} 30.501u 0 33.5u 0 33.501u {vddd}
+ 36.5u {vddd} 36.501u 0 39.5u 0 39.501u {vddd} 42.5u {vddd} 42.501u 0 45.5u 0 45.501u {vddd})
rlo lo_s set_lo 100

* ---------------------------------------------------------------- converter, decisions from the bench
xseq clk rst_n start set_hi set_lo
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_xx sw_cmpclk
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cch cvalid busy vddd 0 okera_seqio
xana in0p in0n in1p in1n vrefp vrefn vcm iref
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_xx sw_cmpclk cmp_hi cmp_lo
+ ap an bp bn cp cn dp dn ep en fp fn vdda 0 okera_ana

.options klu
.tran 20n 62u 0 200n

.control
set num_threads=1
set xtrtol=2
save cvalid sw_cmpclk sw_brp sw_brc sw_brn set_hi vdda vddd xana.yp xana.yn
+ xana.xcmphi.lp xana.xcmphi.ln xana.xcmplo.lp xana.xcmplo.ln
run

* ---------------------------------------------------------------- settling of cycle 10's P1
let yd = v(xana.yp) - v(xana.yn)
meas tran y_gap find yd at=55.99u
meas tran y_win find yd at=56.495u
meas tran y_end find yd at=60.99u
let settle_frac = (y_win - y_end)/(y_gap - y_end)
let settle_err_mv = (y_win - y_end)*1000
let step_mv = (y_end - y_gap)*1000
print settle_frac settle_err_mv step_mv

* ---------------------------------------------------------------- strobes
let half = v(vdda)[length(v(vdda)) - 1] / 2
let vth = v(vddd)[length(v(vddd)) - 1] / 2
echo "k ts yd half hi_p hi_n lo_p lo_n" > strobes.txt
let k = 1
while k <= 10
  meas tran ts when v(sw_cmpclk)=$&vth rise=$&k
  let tb = ts - 5n
  let te = ts + 40n
  meas tran yk find yd at=$&tb
  meas tran hp max v(xana.xcmphi.lp) from=$&ts to=$&te
  meas tran hn max v(xana.xcmphi.ln) from=$&ts to=$&te
  meas tran lp max v(xana.xcmplo.lp) from=$&ts to=$&te
  meas tran ln max v(xana.xcmplo.ln) from=$&ts to=$&te
  echo "$&k $&ts $&yk $&half $&hp $&hn $&lp $&ln" >> strobes.txt
  let k = k + 1
end

* ---------------------------------------------------------------- record
linearize cvalid sw_brp sw_brc sw_brn set_hi
let brp = v(sw_brp)
let brc = v(sw_brc)
let brn = v(sw_brn)
let cmp_hi = v(set_hi)
set wr_singlescale
set wr_vecnames
wrdata cycle_wave.txt cvalid brp brc brn cmp_hi
.endc
.end
