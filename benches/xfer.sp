OKERA xfer: one frame's residue transfer with decisions set by the bench
* ----------------------------------------------------------------------------
* xfer.sp  residue transfer Y(k+1) against 2 Y(k) - d(k) Vref
* ----------------------------------------------------------------------------
* The decisions come from the bench instead of the comparators, so that V and d are chosen
* apart, d = +1 at V = 0.12 V for example. Each is set 2 us before its strobe.
*   ch0 at +0.37 V   d = +1 +1  0  0  0 -1 +1  0 -1, then the sign
*   ch1 at -0.21 V   d =  0 -1 -1  0 -1 -1  0 +1 -1, then the sign
.include ../spice/mux2.spice
.include ../spice/okera.spice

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
vi0p i0p 0 1.085
vi0n i0n 0 0.715
vi1p i1p 0 0.795
vi1n i1n 0 1.005
ri0p i0p in0p 1k
ri0n i0n in0n 1k
ri1p i1p in1p 1k
ri1n i1n in1n 1k

* ---------------------------------------------------------------- clock, control, decisions
vclk clk_s 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 22.2u 0 22.201u {vddd})
rrst rst_s rst_n 100
vstart start_s 0 pwl(0 0 23.3u 0 23.301u {vddd} 25.3u {vddd} 25.301u 0)
rstart start_s start 100
vhi hi_s 0 pwl(0 0 27.5u 0 27.501u {vddd} 33.5u {vddd} 33.501u 0 45.5u 0 45.501u {vddd}
+ 48.5u {vddd} 48.501u 0 54.5u 0 54.501u {vddd} 59.5u {vddd} 59.501u 0 80.5u 0
+ 80.501u {vddd} 83.5u {vddd} 83.501u 0)
rhi hi_s set_hi 100
vlo lo_s 0 pwl(0 0 27.5u 0 27.501u {vddd} 42.5u {vddd} 42.501u 0 45.5u 0 45.501u {vddd}
+ 51.5u {vddd} 51.501u 0 54.5u 0 54.501u {vddd} 62.5u {vddd} 62.501u 0 68.5u 0
+ 68.501u {vddd} 71.5u {vddd} 71.501u 0 77.5u 0 77.501u {vddd} 83.5u {vddd} 83.501u 0
+ 86.5u 0 86.501u {vddd})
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
.tran 20n 91u 0 200n

.control
set num_threads=1
set xtrtol=2
save cvalid sw_cmpclk sw_brp sw_brc sw_brn set_hi vdda vddd xana.yp xana.yn
+ xana.xcmphi.lp xana.xcmphi.ln xana.xcmplo.lp xana.xcmplo.ln
run

* ---------------------------------------------------------------- strobes
let yd = v(xana.yp) - v(xana.yn)
let half = v(vdda)[length(v(vdda)) - 1] / 2
let vth = v(vddd)[length(v(vddd)) - 1] / 2
echo "k ts yd half hi_p hi_n lo_p lo_n y_p2 y_p3" > strobes.txt
let k = 1
while k <= 20
  meas tran ts when v(sw_cmpclk)=$&vth rise=$&k
  let tb = ts - 5n
  let te = ts + 40n
  meas tran yk find yd at=$&tb
  let t2 = ts + 995n
  let t3 = ts + 1995n
  meas tran y2k find yd at=$&t2
  meas tran y3k find yd at=$&t3
  meas tran hp max v(xana.xcmphi.lp) from=$&ts to=$&te
  meas tran hn max v(xana.xcmphi.ln) from=$&ts to=$&te
  meas tran lp max v(xana.xcmplo.lp) from=$&ts to=$&te
  meas tran ln max v(xana.xcmplo.ln) from=$&ts to=$&te
  echo "$&k $&ts $&yk $&half $&hp $&hn $&lp $&ln $&y2k $&y3k" >> strobes.txt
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
wrdata xfer_wave.txt cvalid brp brc brn cmp_hi
.endc
.end
