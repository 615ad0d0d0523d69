OKERA cells_tb: switch resistance, delay cells and reference ladder
* ----------------------------------------------------------------------------
* cells_tb.sp  switch resistance, delay cells, reference ladder
* ----------------------------------------------------------------------------
.include ../spice/okera.spice

* ---------------------------------------------------------------- supplies
vdda vdda 0 {vdd}
vcm vcm 0 0.9
vrp vrefp_s 0 1.15
rrp vrefp_s vrefp 10
vrn vrefn_s 0 0.65
rrn vrefn_s vrefn 10

* ---------------------------------------------------------------- switches, 10 uA through each
.param iron=10u
xs1a a1a b1a vdda vdda 0 tgate n=1
xs1b a1b b1b vdda vdda 0 tgate n=1
xs1c a1c b1c vdda vdda 0 tgate n=1
xs2a a2a b2a vdda vdda 0 tgate n=2
xs2b a2b b2b vdda vdda 0 tgate n=2
xs2c a2c b2c vdda vdda 0 tgate n=2
xs4a a4a b4a vdda vdda 0 tgate n=4
xs4b a4b b4b vdda vdda 0 tgate n=4
xs4c a4c b4c vdda vdda 0 tgate n=4
xs6a a6a b6a vdda vdda 0 tgate n=6
xs6b a6b b6b vdda vdda 0 tgate n=6
xs6c a6c b6c vdda vdda 0 tgate n=6
vb1a b1a 0 0.5
vb1b b1b 0 0.9
vb1c b1c 0 1.3
vb2a b2a 0 0.5
vb2b b2b 0 0.9
vb2c b2c 0 1.3
vb4a b4a 0 0.5
vb4b b4b 0 0.9
vb4c b4c 0 1.3
vb6a b6a 0 0.5
vb6b b6b 0 0.9
vb6c b6c 0 1.3
i1a 0 a1a {iron}
i1b 0 a1b {iron}
i1c 0 a1c {iron}
i2a 0 a2a {iron}
i2b 0 a2b {iron}
i2c 0 a2c {iron}
i4a 0 a4a {iron}
i4b 0 a4b {iron}
i4c 0 a4c {iron}
i6a 0 a6a {iron}
i6b 0 a6b {iron}
i6c 0 a6c {iron}

* ---------------------------------------------------------------- delay cells
vin din_s 0 pulse(0 {vdd} 20n 0.1n 0.1n 100n 200n)
rin din_s din 500
xdly din dbrk vdda 0 dly
xdl3 din dl3 vdda 0 dly l=3
xdl5 din dl5 vdda 0 dly l=5
xdl3l pc pd dl3 vdda 0 tgate n=6
xdl5l pe pf dl5 vdda 0 tgate n=4
cdl3 dl3 0 15f
cdl5 dl5 0 15f
rpc pc 0 1meg
rpd pd 0 1meg
rpe pe 0 1meg
rpf pf 0 1meg
xbrkl pa pb dbrk vdda 0 tgate n=6
cbrk dbrk 0 15f
xmk din dmk vdda 0 mkdly
xmkl qa qb dmk vdda 0 tgate n=2
cmk dmk 0 15f
rpa pa 0 1meg
rpb pb 0 1meg
rqa qa 0 1meg
rqb qb 0 1meg

* ---------------------------------------------------------------- slow switch edges
xslow2 sa2 sb2 din vdda 0 tgate n=6 ld=2
rsa2 sa2 0 1meg
rsb2 sb2 0 1meg

* ---------------------------------------------------------------- reference ladder
xref vrefp vrefn th_hi th_mid th_lo 0 cmpref

.control
set num_threads=1
op
let r1 = vector(3)
let r1[0] = v(a1a) - v(b1a)
let r1[1] = v(a1b) - v(b1b)
let r1[2] = v(a1c) - v(b1c)
let ron_n1_kohm = vecmax(r1) / 10u / 1000
let r2 = vector(3)
let r2[0] = v(a2a) - v(b2a)
let r2[1] = v(a2b) - v(b2b)
let r2[2] = v(a2c) - v(b2c)
let ron_n2_kohm = vecmax(r2) / 10u / 1000
let r4 = vector(3)
let r4[0] = v(a4a) - v(b4a)
let r4[1] = v(a4b) - v(b4b)
let r4[2] = v(a4c) - v(b4c)
let ron_n4_kohm = vecmax(r4) / 10u / 1000
let r6 = vector(3)
let r6[0] = v(a6a) - v(b6a)
let r6[1] = v(a6b) - v(b6b)
let r6[2] = v(a6c) - v(b6c)
let ron_n6_kohm = vecmax(r6) / 10u / 1000
let ron_n1_mid_kohm = (v(a1b)-v(b1b)) / 10u / 1000
let vref = v(vrefp) - v(vrefn)
let tap_hi_mv = (v(th_hi) - v(vrefn) - 0.625*vref)*1000
let tap_mid_mv = (v(th_mid) - v(vrefn) - 0.5*vref)*1000
let tap_lo_mv = (v(th_lo) - v(vrefn) - 0.375*vref)*1000
print ron_n1_kohm ron_n2_kohm ron_n4_kohm ron_n6_kohm ron_n1_mid_kohm tap_hi_mv tap_mid_mv tap_lo_mv

tran 0.01n 200n
let vh = v(vdda)[0]/2
meas tran tin_r when v(din)=$&vh rise=1
meas tran tin_f when v(din)=$&vh fall=1
meas tran tbrk_f when v(dbrk)=$&vh fall=1
meas tran tbrk_r when v(dbrk)=$&vh rise=1
meas tran tmk_r when v(dmk)=$&vh rise=1
let voff = 0.25
let von = v(vdda)[0] - 0.25
meas tran ts2_n when v(xslow2.enbuf)=$&voff fall=1
meas tran ts2_p when v(xslow2.enb)=$&von rise=1
meas tran tm2_n when v(xslow2.enbuf)=$&voff rise=1
let slow2_off_ns = (max(ts2_n, ts2_p) - tin_f)*1e9
let slow2_on_ns = (tm2_n - tin_r)*1e9
print slow2_off_ns slow2_on_ns
meas tran t3f when v(dl3)=$&vh fall=1
meas tran t3r when v(dl3)=$&vh rise=1
meas tran t5f when v(dl5)=$&vh fall=1
meas tran t5r when v(dl5)=$&vh rise=1
let dly3_fall_ns = (t3f - tin_f)*1e9
let dly3_rise_ns = (t3r - tin_r)*1e9
let dly5_fall_ns = (t5f - tin_f)*1e9
let dly5_rise_ns = (t5r - tin_r)*1e9
let dly_fall_ns = (tbrk_f - tin_f)*1e9
let dly_rise_ns = (tbrk_r - tin_r)*1e9
let mkdly_ns = (tmk_r - tin_r)*1e9
print dly_rise_ns dly_fall_ns dly3_rise_ns dly3_fall_ns dly5_rise_ns dly5_fall_ns mkdly_ns
.endc
.end
