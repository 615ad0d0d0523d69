OKERA model levels: short transistor conversion of the levels
* ----------------------------------------------------------------------------
* levels.sp  transistor codes of the levels for the model
* ----------------------------------------------------------------------------
*   frame   1     2
*   ch0    38 %  88 %
*   ch1    12 %  63 %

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
* in = 0.9 V +- Vin/2; levels change 1 us before the second start (90.3 us)
vi0p i0p 0 pwl(0 0.84 90.3u 0.84 90.31u 1.09)
vi0n i0n 0 pwl(0 0.96 90.3u 0.96 90.31u 0.71)
vi1p i1p 0 pwl(0 0.71 90.3u 0.71 90.31u 0.965)
vi1n i1n 0 pwl(0 1.09 90.3u 1.09 90.31u 0.835)
ri0p i0p in0p 1k
ri0n i0n in0n 1k
ri1p i1p in1p 1k
ri1n i1n in1n 1k

* ---------------------------------------------------------------- clock and control
vclk clk_s 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 22.2u 0 22.201u {vddd})
rrst rst_s rst_n 100
vstart start_s 0 pulse(0 {vddd} 23.3u 1n 1n 2u 68u 2)
rstart start_s start 100

xdut in0p in0n in1p in1n vrefp vrefn vcm iref clk rst_n start
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cch cvalid busy vdda vddd 0 okera

.options klu
.tran 20n 159u 0 200n

.control
set num_threads=1
set xtrtol=2
save c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cch cvalid
run
linearize cvalid cch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
set wr_singlescale
set wr_vecnames
wrdata levels_wave.txt cvalid cch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
.endc
.end
