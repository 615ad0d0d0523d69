OKERA settle: residue settling in P1, P2 and P3
* ----------------------------------------------------------------------------
* settle.sp  residue settling of each phase from its largest step
* ----------------------------------------------------------------------------
* The clock is held low for 5 us in three chosen phases, so that the value at the end of each
* stretched window is the phase's final value. P2's largest step is near V = Vref/4 with
* d = +1; ch1 at 0.14 V keeps 15 mV from the threshold.
*   P1  ch0 +0.49 V, cycle 1   window 27.0 - 32.0 us
*   P3  ch0 +0.49 V, cycle 1   window 33.5 - 38.5 us
*   P2  ch1 +0.14 V, cycle 1   window 69.0 - 74.0 us
.include ../spice/mux2.spice
.include ../spice/okera.spice
.option reltol=1e-4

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
vi0p i0p 0 1.145
vi0n i0n 0 0.655
ri0p i0p in0p 1k
ri0n i0n in0n 1k
vi1p i1p 0 0.97
vi1n i1n 0 0.83
ri1p i1p in1p 1k
ri1n i1n in1n 1k

* ---------------------------------------------------------------- clock and control
vclk clk_s 0 pwl(0 0 0.5u 0 0.501u {vddd} 1u {vddd} 1.001u 0 1.5u 0 1.501u {vddd} 2u {vddd}
+ 2.001u 0 2.5u 0 2.501u {vddd} 3u {vddd} 3.001u 0 3.5u 0 3.501u {vddd} 4u {vddd} 4.001u 0
+ 4.5u 0 4.501u {vddd} 5u {vddd} 5.001u 0 5.5u 0 5.501u {vddd} 6u {vddd} 6.001u 0 6.5u 0
+ 6.501u {vddd} 7u {vddd} 7.001u 0 7.5u 0 7.501u {vddd} 8u {vddd} 8.001u 0 8.5u 0 8.501u {vddd}
+ 9u {vddd} 9.001u 0 9.5u 0 9.501u {vddd} 10u {vddd} 10.001u 0 10.5u 0 10.501u {vddd}
+ 11u {vddd} 11.001u 0 11.5u 0 11.501u {vddd} 12u {vddd} 12.001u 0 12.5u 0 12.501u {vddd}
+ 13u {vddd} 13.001u 0 13.5u 0 13.501u {vddd} 14u {vddd} 14.001u 0 14.5u 0 14.501u {vddd}
+ 15u {vddd} 15.001u 0 15.5u 0 15.501u {vddd} 16u {vddd} 16.001u 0 16.5u 0 16.501u {vddd}
+ 17u {vddd} 17.001u 0 17.5u 0 17.501u {vddd} 18u {vddd} 18.001u 0 18.5u 0 18.501u {vddd}
+ 19u {vddd} 19.001u 0 19.5u 0 19.501u {vddd} 20u {vddd} 20.001u 0 20.5u 0 20.501u {vddd}
+ 21u {vddd} 21.001u 0 21.5u 0 21.501u {vddd} 22u {vddd} 22.001u 0 22.5u 0 22.501u {vddd}
+ 23u {vddd} 23.001u 0 23.5u 0 23.501u {vddd} 24u {vddd} 24.001u 0 24.5u 0 24.501u {vddd}
+ 25u {vddd} 25.001u 0 25.5u 0 25.501u {vddd} 26u {vddd} 26.001u 0 26.5u 0 26.501u {vddd}
+ 27u {vddd} 27.001u 0 32u 0 32.001u {vddd} 32.5u {vddd} 32.501u 0 33u 0 33.001u {vddd}
+ 33.5u {vddd} 33.501u 0 38.5u 0 38.501u {vddd} 39u {vddd} 39.001u 0 39.5u 0 39.501u {vddd}
+ 40u {vddd} 40.001u 0 40.5u 0 40.501u {vddd} 41u {vddd} 41.001u 0 41.5u 0 41.501u {vddd}
+ 42u {vddd} 42.001u 0 42.5u 0 42.501u {vddd} 43u {vddd} 43.001u 0 43.5u 0 43.501u {vddd}
+ 44u {vddd} 44.001u 0 44.5u 0 44.501u {vddd} 45u {vddd} 45.001u 0 45.5u 0 45.501u {vddd}
+ 46u {vddd} 46.001u 0 46.5u 0 46.501u {vddd} 47u {vddd} 47.001u 0 47.5u 0 47.501u {vddd}
+ 48u {vddd} 48.001u 0 48.5u 0 48.501u {vddd} 49u {vddd} 49.001u 0 49.5u 0 49.501u {vddd}
+ 50u {vddd} 50.001u 0 50.5u 0 50.501u {vddd} 51u {vddd} 51.001u 0 51.5u 0 51.501u {vddd}
+ 52u {vddd} 52.001u 0 52.5u 0 52.501u {vddd} 53u {vddd} 53.001u 0 53.5u 0 53.501u {vddd}
+ 54u {vddd} 54.001u 0 54.5u 0 54.501u {vddd} 55u {vddd} 55.001u 0 55.5u 0 55.501u {vddd}
+ 56u {vddd} 56.001u 0 56.5u 0 56.501u {vddd} 57u {vddd} 57.001u 0 57.5u 0 57.501u {vddd}
+ 58u {vddd} 58.001u 0 58.5u 0 58.501u {vddd} 59u {vddd} 59.001u 0 59.5u 0 59.501u {vddd}
+ 60u {vddd} 60.001u 0 60.5u 0 60.501u {vddd} 61u {vddd} 61.001u 0 61.5u 0 61.501u {vddd}
+ 62u {vddd} 62.001u 0 62.5u 0 62.501u {vddd} 63u {vddd} 63.001u 0 63.5u 0 63.501u {vddd}
+ 64u {vddd} 64.001u 0 64.5u 0 64.501u {vddd} 65u {vddd} 65.001u 0 65.5u 0 65.501u {vddd}
+ 66u {vddd} 66.001u 0 66.5u 0 66.501u {vddd} 67u {vddd} 67.001u 0 67.5u 0 67.501u {vddd}
+ 68u {vddd} 68.001u 0 68.5u 0 68.501u {vddd} 69u {vddd} 69.001u 0 74u 0)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 20.2u 0 20.201u {vddd})
rrst rst_s rst_n 100
vstart start_s 0 pwl(0 0 21.7u 0 21.701u {vddd} 23.2u {vddd} 23.201u 0)
rstart start_s start 100

xdut in0p in0n in1p in1n vrefp vrefn vcm iref clk rst_n start
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cch cvalid busy vdda vddd 0 okera

.options klu
.tran 1n 74u 0 50n

.control
set num_threads=1
save xdut.xana.yp xdut.xana.yn
run
let yd = v(xdut.xana.yp) - v(xdut.xana.yn)

* step of each phase: the gap state just before its window against its final value
meas tran y0_p1 find yd at=26.99u
meas tran y1_p1 find yd at=31.99u
meas tran y0_p3 find yd at=33.49u
meas tran y1_p3 find yd at=38.49u
meas tran y0_p2 find yd at=68.99u
meas tran y1_p2 find yd at=73.99u
let step_p1_mv = (y1_p1 - y0_p1)*1000
let step_p3_mv = (y1_p3 - y0_p3)*1000
let step_p2_mv = (y1_p2 - y0_p2)*1000
print step_p1_mv step_p3_mv step_p2_mv

linearize xdut.xana.yp xdut.xana.yn
let yd = v(xdut.xana.yp) - v(xdut.xana.yn)
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt yd
.endc
.end
