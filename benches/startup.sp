OKERA startup: output common mode after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  output common mode after a supply ramp
* ----------------------------------------------------------------------------
.include ../spice/mux2.spice
.include ../spice/okera.spice

* ---------------------------------------------------------------- supplies and references
vdda vdda_s 0 pwl(0 0 10u {vdd})
rdda vdda_s vdda 1
vddd vddd_s 0 pwl(0 0 10u {vddd})
rddd vddd_s vddd 1
vcms vcm_s 0 0.9
rcm  vcm_s vcm 20
vrp  vrefp_s 0 1.15
rrp  vrefp_s vrefp 10
vrn  vrefn_s 0 0.65
rrn  vrefn_s vrefn 10
iref vdda iref 10u

* ---------------------------------------------------------------- inputs at mid-scale
vi0p in0p_s 0 0.9
vi0n in0n_s 0 0.9
ri0p in0p_s in0p 1k
ri0n in0n_s in0n 1k
ri1p in0p_s in1p 1k
ri1n in0n_s in1n 1k

* ---------------------------------------------------------------- clock, reset held
vclk   clk_s 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclk   clk_s clk 100
rrst   rst_n 0 100
rstart start 0 100

xdut in0p in0n in1p in1n vrefp vrefn vcm iref clk rst_n start
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cch cvalid busy vdda vddd 0 okera

.tran 50n 70u 0 200n

.control
set num_threads=1
set xtrtol=2
save xdut.xana.yp xdut.xana.yn xdut.xana.xcore.vcmfb xdut.xana.vbn
run
linearize xdut.xana.yp xdut.xana.yn xdut.xana.xcore.vcmfb xdut.xana.vbn
let ycm_err = (v(xdut.xana.yp) + v(xdut.xana.yn))/2 - 0.9
let dvg = v(xdut.xana.xcore.vcmfb) - v(xdut.xana.vbn)

* static figures over 54-70 us, four whole CMFB periods
meas tran ycm_mean avg ycm_err from=54u to=70u
meas tran dvg_mean avg dvg from=54u to=70u
let cm_static_mv = 1e3*ycm_mean
let vcmfb_vbn_mv = 1e3*dvg_mean
echo "cm_static_mv = $&cm_static_mv"
echo "vcmfb_vbn_mv = $&vcmfb_vbn_mv"

set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt ycm_err
.endc
.end
