OKERA conv: the whole converter on transistors, five frames
* ----------------------------------------------------------------------------
* conv.sp  whole converter, mid-scale and four levels per channel
* ----------------------------------------------------------------------------
* The switched-capacitor CMFB has no DC operating point, so the supplies ramp from 0 with rst_n
* low and the clock running, as on the chip. The first start comes off the clock edges.
*   frame   1     2     3     4     5
*   ch0    mid   38 %  88 %  12 %  63 %
*   ch1    12 %  63 %  mid   38 %  88 %
.include ../spice/mux2.spice
.include ../spice/okera.spice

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

* inputs: in = 0.9 V +- Vin/2; levels change 1 us before each start (90.3, 158.3, 226.3, 294.3 us)
vi0p i0p 0 pwl(0 0.900244140625 90.3u 0.900244140625 90.31u 0.84 158.3u 0.84 158.31u 1.09
+ 226.3u 1.09 226.31u 0.71 294.3u 0.71 294.31u 0.965)
vi0n i0n 0 pwl(0 0.899755859375 90.3u 0.899755859375 90.31u 0.96 158.3u 0.96 158.31u 0.71
+ 226.3u 0.71 226.31u 1.09 294.3u 1.09 294.31u 0.835)
vi1p i1p 0 pwl(0 0.71 90.3u 0.71 90.31u 0.965 158.3u 0.965 158.31u 0.900244140625
+ 226.3u 0.900244140625 226.31u 0.84 294.3u 0.84 294.31u 1.09)
vi1n i1n 0 pwl(0 1.09 90.3u 1.09 90.31u 0.835 158.3u 0.835 158.31u 0.899755859375
+ 226.3u 0.899755859375 226.31u 0.96 294.3u 0.96 294.31u 0.71)
ri0p i0p in0p 1k
ri0n i0n in0n 1k
ri1p i1p in1p 1k
ri1n i1n in1n 1k

* clock 1 MHz, rising edges at 0.5 us + k us; control
vclk clk_s 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 22.2u 0 22.201u {vddd})
rrst rst_s rst_n 100
vstart start_s 0 pulse(0 {vddd} 23.3u 1n 1n 2u 68u 5)
rstart start_s start 100

xdut in0p in0n in1p in1n vrefp vrefn vcm iref clk rst_n start
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cch cvalid busy vdda vddd 0 okera

* KLU: the factor step of these 3100 equations runs about 2.5 times as fast as with the default solver
.options klu
.tran 20n 364u 0 200n

.control
set num_threads=1
* trtol 2 in place of the XSPICE default 1: the same decisions and codes as a gear run with
* reltol 1e-4 and a 5 ns step (make reference), with 30 % fewer time points
set xtrtol=2
save c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cch cvalid busy clk vdda i(vdda)
+ xdut.xana.yp xdut.xana.yn xdut.cmp_hi xdut.cmp_lo xdut.sw_cmpclk xdut.sw_brp xdut.sw_brc xdut.sw_brn
+ xdut.xana.xsfc.enbuf xdut.xana.xsey.enbuf xdut.xana.xsby.enbuf xdut.xana.xsdc.enbuf
+ xdut.xana.xscx.enbuf xdut.xana.xsdy.enbuf xdut.xana.xsax.enbuf xdut.xana.xsac.enbuf
+ xdut.xana.xsfx.enbuf xdut.xana.xmux.x0.enbuf xdut.xana.xsbrc.enbuf vddd
+ xdut.xana.xcmphi.lp xdut.xana.xcmphi.ln xdut.xana.xcmplo.lp xdut.xana.xcmplo.ln
run

* power: mean analog supply current over 32 us (one whole word) inside the second frame
meas tran tb2 when v(busy)=0.9 rise=2
let t1 = tb2 + 2u
let t2 = tb2 + 34u
let p_vdda = -v(vdda)*i(vdda)
meas tran pavg avg p_vdda from=$&t1 to=$&t2
let power_mw = pavg*1000
print power_mw

* bottom-plate order in the first word: partner opening minus constant-potential opening; the
* word is mid-scale, so cycle 1 takes d = 0 and brc breaks at the end of its P2
meas tran tb1 when v(busy)=0.9 rise=1
meas tran t_ac1 when v(xdut.xana.xsac.enbuf)=0.9 fall=1 td=$&tb1
meas tran t_bm1 when v(xdut.xana.xmux.x0.enbuf)=0.9 fall=1 td=$&tb1
meas tran t_fc1 when v(xdut.xana.xsfc.enbuf)=0.9 fall=1 td=$&tb1
meas tran t_ey1 when v(xdut.xana.xsey.enbuf)=0.9 fall=1 td=$&tb1
meas tran t_by1 when v(xdut.xana.xsby.enbuf)=0.9 fall=1 td=$&tb1
meas tran t_dc1 when v(xdut.xana.xsdc.enbuf)=0.9 fall=1 td=$&tb1
meas tran t_cx1 when v(xdut.xana.xscx.enbuf)=0.9 fall=1 td=$&tb1
meas tran t_dy1 when v(xdut.xana.xsdy.enbuf)=0.9 fall=1 td=$&tb1
meas tran t_ax1 when v(xdut.xana.xsax.enbuf)=0.9 fall=1 td=$&tb1
meas tran t_ac2 when v(xdut.xana.xsac.enbuf)=0.9 fall=2 td=$&tb1
meas tran t_fx1 when v(xdut.xana.xsfx.enbuf)=0.9 fall=1 td=$&tb1
meas tran t_brc2 when v(xdut.xana.xsbrc.enbuf)=0.9 fall=2 td=$&tb1
let bp_ac_bm_ns = (t_bm1 - t_ac1)*1e9
let bp_fc_ey_ns = (t_ey1 - t_fc1)*1e9
let bp_fc_by_ns = (t_by1 - t_fc1)*1e9
let bp_fc_dc_ns = (t_dc1 - t_fc1)*1e9
let bp_cx_dy_ns = (t_dy1 - t_cx1)*1e9
let bp_cx_ax_ns = (t_ax1 - t_cx1)*1e9
let bp_ac_fx_ns = (t_fx1 - t_ac2)*1e9
let bp_ax_ref_ns = (t_brc2 - t_ax1)*1e9
print bp_ac_bm_ns bp_fc_ey_ns bp_fc_by_ns bp_fc_dc_ns bp_cx_dy_ns bp_cx_ax_ns bp_ac_fx_ns bp_ax_ref_ns

* one row a strobe for meas/strobe_post.tcl: Y just before the strobe and the peak of each
* StrongARM node in its evaluation window; ten words of ten strobes
let yd = v(xdut.xana.yp) - v(xdut.xana.yn)
let half = v(vdda)[length(v(vdda)) - 1] / 2
let vth = v(vddd)[length(v(vddd)) - 1] / 2
echo "k ts yd half hi_p hi_n lo_p lo_n" > strobes.txt
let k = 1
while k <= 100
  meas tran ts when v(xdut.sw_cmpclk)=$&vth rise=$&k
  let tb = ts - 5n
  let te = ts + 40n
  meas tran yk find yd at=$&tb
  meas tran hp max v(xdut.xana.xcmphi.lp) from=$&ts to=$&te
  meas tran hn max v(xdut.xana.xcmphi.ln) from=$&ts to=$&te
  meas tran lp max v(xdut.xana.xcmplo.lp) from=$&ts to=$&te
  meas tran ln max v(xdut.xana.xcmplo.ln) from=$&ts to=$&te
  echo "$&k $&ts $&yk $&half $&hp $&hn $&lp $&ln" >> strobes.txt
  let k = k + 1
end

* the record for the decision and gap checks, every 20 ns
linearize cvalid cch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 clk busy xdut.xana.yp xdut.xana.yn xdut.cmp_hi xdut.cmp_lo xdut.sw_cmpclk xdut.sw_brp xdut.sw_brc xdut.sw_brn
let yp = v(xdut.xana.yp)
let yn = v(xdut.xana.yn)
let cmp_hi = v(xdut.cmp_hi)
let cmp_lo = v(xdut.cmp_lo)
let strobe = v(xdut.sw_cmpclk)
let brp = v(xdut.sw_brp)
let brc = v(xdut.sw_brc)
let brn = v(xdut.sw_brn)
set wr_singlescale
set wr_vecnames
wrdata conv_wave.txt cvalid cch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 clk busy yp yn cmp_hi cmp_lo strobe brp brc brn
.endc
.end
