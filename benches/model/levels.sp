OKERA model levels: short transistor conversion of the levels
* ----------------------------------------------------------------------------
* levels.sp  transistor codes of the levels for the model
* ----------------------------------------------------------------------------
* One frame: ch0 converts lev0 and ch1 lev1 (fractions of full scale). The model bench runs it
* twice side by side, with lev0, lev1 = 0.38, 0.12 and 0.88, 0.63.
.param lev0=0.38 lev1=0.12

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
* in = 0.9 V +- Vin/2, Vin = (lev - 0.5) x 1 V full scale
vi0p i0p 0 {0.9 + (lev0 - 0.5) / 2}
vi0n i0n 0 {0.9 - (lev0 - 0.5) / 2}
vi1p i1p 0 {0.9 + (lev1 - 0.5) / 2}
vi1n i1n 0 {0.9 - (lev1 - 0.5) / 2}
ri0p i0p in0p 1k
ri0n i0n in0n 1k
ri1p i1p in1p 1k
ri1n i1n in1n 1k

* ---------------------------------------------------------------- clock and control
vclk clk_s 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 22.2u 0 22.201u {vddd})
rrst rst_s rst_n 100
vstart start_s 0 pulse(0 {vddd} 23.3u 1n 1n 2u 68u 1)
rstart start_s start 100

xdut in0p in0n in1p in1n vrefp vrefn vcm iref clk rst_n start
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cch cvalid busy vdda vddd 0 okera

.options klu
* the frame's last word ends 67.7 us after its start
.tran 20n 91u 0 200n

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
