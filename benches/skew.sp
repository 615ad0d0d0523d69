OKERA skew: codes with a 1 % capacitor skew against the nominal converter
* ----------------------------------------------------------------------------
* skew.sp  two converters, one with 1 % skews on C1p, C2n, C3p
* ----------------------------------------------------------------------------
* Both sequencers run in one d_cosim instance (okera_cosim2), because Icarus runs one
* instance per simulation. The run stops after ch0 of the third frame.
*   frame   1     2     3
*   ch0    mid   38 %  88 %
*   ch1    12 %  63 %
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
ia_ref vdda a_iref 10u
ib_ref vdda b_iref 10u

vi0p i0p 0 pwl(0 0.900244140625 90.3u 0.900244140625 90.31u 0.84 158.3u 0.84 158.31u 1.09)
vi0n i0n 0 pwl(0 0.899755859375 90.3u 0.899755859375 90.31u 0.96 158.3u 0.96 158.31u 0.71)
vi1p i1p 0 pwl(0 0.71 90.3u 0.71 90.31u 0.965 158.3u 0.965 158.31u 0.900244140625)
vi1n i1n 0 pwl(0 1.09 90.3u 1.09 90.31u 0.835 158.3u 0.835 158.31u 0.899755859375)

vclk clk_s 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 22.2u 0 22.201u {vddd})
rrst rst_s rst_n 100
vstart start_s 0 pulse(0 {vddd} 23.3u 1n 1n 2u 68u 3)
rstart start_s start 100

* converter A
xa_br clk rst_n start a_cmp_hi a_cmp_lo
+ a_sw_xy a_sw_ax a_sw_ac a_sw_bm0 a_sw_bm1 a_sw_by a_sw_brp a_sw_brc a_sw_brn a_sw_cx a_sw_dy a_sw_dc a_sw_ey a_sw_fx a_sw_fc a_sw_hith0 a_sw_hithh a_sw_cm1 a_sw_cm2 a_sw_yy a_sw_xx a_sw_cmpclk
+ a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_c6 a_c7 a_c8 a_c9 a_cch a_cvalid a_busy vddd 0
+ a_d_lo a_d_hi a_d_start a_d_rst_n a_d_clk
+ a_d_busy a_d_cvalid a_d_cch a_d_c9 a_d_c8 a_d_c7 a_d_c6 a_d_c5 a_d_c4 a_d_c3 a_d_c2 a_d_c1 a_d_c0 a_d_cmpclk a_d_xx a_d_yy a_d_cm2 a_d_cm1 a_d_hithh a_d_hith0 a_d_fc a_d_fx a_d_ey a_d_dc a_d_dy a_d_cx a_d_brn a_d_brc a_d_brp a_d_by a_d_bm1 a_d_bm0 a_d_ac a_d_ax a_d_xy okera_seqbr
xa_ana a_in0p a_in0n a_in1p a_in1n vrefp vrefn vcm a_iref
+ a_sw_xy a_sw_ax a_sw_ac a_sw_bm0 a_sw_bm1 a_sw_by a_sw_brp a_sw_brc a_sw_brn a_sw_cx a_sw_dy a_sw_dc a_sw_ey a_sw_fx a_sw_fc a_sw_hith0 a_sw_hithh a_sw_cm1 a_sw_cm2 a_sw_yy a_sw_xx a_sw_cmpclk a_cmp_hi a_cmp_lo
+ a_ap a_an a_bp a_bn a_cp a_cn a_dp a_dn a_ep a_en a_fp a_fn vdda 0 okera_ana
ra_i0p i0p a_in0p 1k
ra_i0n i0n a_in0n 1k
ra_i1p i1p a_in1p 1k
ra_i1n i1n a_in1n 1k
* converter B
xb_br clk rst_n start b_cmp_hi b_cmp_lo
+ b_sw_xy b_sw_ax b_sw_ac b_sw_bm0 b_sw_bm1 b_sw_by b_sw_brp b_sw_brc b_sw_brn b_sw_cx b_sw_dy b_sw_dc b_sw_ey b_sw_fx b_sw_fc b_sw_hith0 b_sw_hithh b_sw_cm1 b_sw_cm2 b_sw_yy b_sw_xx b_sw_cmpclk
+ b_c0 b_c1 b_c2 b_c3 b_c4 b_c5 b_c6 b_c7 b_c8 b_c9 b_cch b_cvalid b_busy vddd 0
+ b_d_lo b_d_hi b_d_start b_d_rst_n b_d_clk
+ b_d_busy b_d_cvalid b_d_cch b_d_c9 b_d_c8 b_d_c7 b_d_c6 b_d_c5 b_d_c4 b_d_c3 b_d_c2 b_d_c1 b_d_c0 b_d_cmpclk b_d_xx b_d_yy b_d_cm2 b_d_cm1 b_d_hithh b_d_hith0 b_d_fc b_d_fx b_d_ey b_d_dc b_d_dy b_d_cx b_d_brn b_d_brc b_d_brp b_d_by b_d_bm1 b_d_bm0 b_d_ac b_d_ax b_d_xy okera_seqbr
xb_ana b_in0p b_in0n b_in1p b_in1n vrefp vrefn vcm b_iref
+ b_sw_xy b_sw_ax b_sw_ac b_sw_bm0 b_sw_bm1 b_sw_by b_sw_brp b_sw_brc b_sw_brn b_sw_cx b_sw_dy b_sw_dc b_sw_ey b_sw_fx b_sw_fc b_sw_hith0 b_sw_hithh b_sw_cm1 b_sw_cm2 b_sw_yy b_sw_xx b_sw_cmpclk b_cmp_hi b_cmp_lo
+ b_ap b_an b_bp b_bn b_cp b_cn b_dp b_dn b_ep b_en b_fp b_fn vdda 0 okera_ana
rb_i0p i0p b_in0p 1k
rb_i0n i0n b_in0n 1k
rb_i1p i1p b_in1p 1k
rb_i1n i1n b_in1n 1k
* the two sequencers: din from bit 9 (b's cmp_lo) down; then a's 34 outputs, then b's
acosim [b_d_lo b_d_hi b_d_start b_d_rst_n b_d_clk a_d_lo a_d_hi a_d_start a_d_rst_n a_d_clk]
+ [a_d_busy a_d_cvalid a_d_cch a_d_c9 a_d_c8 a_d_c7 a_d_c6 a_d_c5 a_d_c4 a_d_c3 a_d_c2 a_d_c1 a_d_c0 a_d_cmpclk a_d_xx a_d_yy a_d_cm2 a_d_cm1 a_d_hithh a_d_hith0 a_d_fc a_d_fx a_d_ey a_d_dc a_d_dy a_d_cx a_d_brn a_d_brc a_d_brp a_d_by a_d_bm1 a_d_bm0 a_d_ac a_d_ax a_d_xy
+ b_d_busy b_d_cvalid b_d_cch b_d_c9 b_d_c8 b_d_c7 b_d_c6 b_d_c5 b_d_c4 b_d_c3 b_d_c2 b_d_c1 b_d_c0 b_d_cmpclk b_d_xx b_d_yy b_d_cm2 b_d_cm1 b_d_hithh b_d_hith0 b_d_fc b_d_fx b_d_ey b_d_dc b_d_dy b_d_cx b_d_brn b_d_brc b_d_brp b_d_by b_d_bm1 b_d_bm0 b_d_ac b_d_ax b_d_xy] null okera_seq2
.model okera_seq2 d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/okera_cosim2.vvp"] delay=10p

* the skew: kit MIMs of 2.45 x 2.45 um (about 1 % of a 1.22 pF capacitor of four 12.35 um units)
xsk1 b_bp b_ap sky130_fd_pr__cap_mim_m3_1 W=2.45 L=2.45 MF=1
xsk2 b_dn b_cn sky130_fd_pr__cap_mim_m3_1 W=2.45 L=2.45 MF=1
xsk3 b_ep b_fp sky130_fd_pr__cap_mim_m3_1 W=2.45 L=2.45 MF=1

.options klu
.tran 20n 193u 0 200n

.control
set num_threads=1
set xtrtol=2
save a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_c6 a_c7 a_c8 a_c9 a_cch a_cvalid
+ b_c0 b_c1 b_c2 b_c3 b_c4 b_c5 b_c6 b_c7 b_c8 b_c9 b_cch b_cvalid
+ a_sw_cmpclk a_sw_brp a_sw_brc a_sw_brn a_cmp_hi b_sw_cmpclk b_sw_brp b_sw_brc b_sw_brn b_cmp_hi
+ xa_ana.yp xa_ana.yn xb_ana.yp xb_ana.yn vdda vddd
+ xa_ana.xcmphi.lp xa_ana.xcmphi.ln xa_ana.xcmplo.lp xa_ana.xcmplo.ln
+ xb_ana.xcmphi.lp xb_ana.xcmphi.ln xb_ana.xcmplo.lp xb_ana.xcmplo.ln
run

* ---------------------------------------------------------------- strobes, five words each
let half = v(vdda)[length(v(vdda)) - 1] / 2
let vth = v(vddd)[length(v(vddd)) - 1] / 2
let yd_a = v(xa_ana.yp) - v(xa_ana.yn)
let yd_b = v(xb_ana.yp) - v(xb_ana.yn)
echo "k ts yd half hi_p hi_n lo_p lo_n" > strobes_a.txt
echo "k ts yd half hi_p hi_n lo_p lo_n" > strobes_b.txt
let k = 1
while k <= 50
  meas tran ts when v(a_sw_cmpclk)=$&vth rise=$&k
  let tb = ts - 5n
  let te = ts + 40n
  meas tran yk find yd_a at=$&tb
  meas tran hp max v(xa_ana.xcmphi.lp) from=$&ts to=$&te
  meas tran hn max v(xa_ana.xcmphi.ln) from=$&ts to=$&te
  meas tran lp max v(xa_ana.xcmplo.lp) from=$&ts to=$&te
  meas tran ln max v(xa_ana.xcmplo.ln) from=$&ts to=$&te
  echo "$&k $&ts $&yk $&half $&hp $&hn $&lp $&ln" >> strobes_a.txt
  meas tran ts when v(b_sw_cmpclk)=$&vth rise=$&k
  let tb = ts - 5n
  let te = ts + 40n
  meas tran yk find yd_b at=$&tb
  meas tran hp max v(xb_ana.xcmphi.lp) from=$&ts to=$&te
  meas tran hn max v(xb_ana.xcmphi.ln) from=$&ts to=$&te
  meas tran lp max v(xb_ana.xcmplo.lp) from=$&ts to=$&te
  meas tran ln max v(xb_ana.xcmplo.ln) from=$&ts to=$&te
  echo "$&k $&ts $&yk $&half $&hp $&hn $&lp $&ln" >> strobes_b.txt
  let k = k + 1
end

* ---------------------------------------------------------------- record, every 20 ns
linearize a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_c6 a_c7 a_c8 a_c9 a_cch a_cvalid
+ b_c0 b_c1 b_c2 b_c3 b_c4 b_c5 b_c6 b_c7 b_c8 b_c9 b_cch b_cvalid
+ a_sw_brp a_sw_brc a_sw_brn a_cmp_hi b_sw_brp b_sw_brc b_sw_brn b_cmp_hi
let a_brp = v(a_sw_brp)
let a_brc = v(a_sw_brc)
let a_brn = v(a_sw_brn)
let b_brp = v(b_sw_brp)
let b_brc = v(b_sw_brc)
let b_brn = v(b_sw_brn)
set wr_singlescale
set wr_vecnames
wrdata skew_wave.txt a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_c6 a_c7 a_c8 a_c9 a_cch a_cvalid
+ b_c0 b_c1 b_c2 b_c3 b_c4 b_c5 b_c6 b_c7 b_c8 b_c9 b_cch b_cvalid
+ a_brp a_brc a_brn a_cmp_hi b_brp b_brc b_brn b_cmp_hi
.endc
.end
