OKERA comparator_tb: design bench of comparator and cmpref
* ----------------------------------------------------------------------------
* comparator_tb.sp  comparator decisions, preset, offset and step control
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/comparator.spice
.include ../build/xschem/cmpref.spice

* ---------------------------------------------------------------- supplies
Vdd vdda 0 {vdd}
Vss vss 0 0
* each comparator's supply through its own ammeter
Vmh vdda vdh 0
Vml vdda vdl 0
Vmm vdda vdm 0
* 10 uA into each vb, standing for the bias block's outputs
Vbs vbs 0 {vdd}
Ibh vbs vbh 10u
Ibl vbs vbl 10u
Ibm vbs vbm 10u
* 1 in a mismatch sample: the step-control runs are then left out
Vmc mcflag 0 {MC_MM_SWITCH}

* ---------------------------------------------------------------- reference
* 1.15 V and 0.65 V through the reference budget's 10 Ohm each
Vrp rp 0 1.15
Vrn rn 0 0.65
Rrp rp vrefp 10
Rrn rn vrefn 10
xref vrefp vrefn th_hi th_mid th_lo vss cmpref
* tap routing, about 100 um each (estimate)
Cwh th_hi vss 10f
Cwm th_mid vss 10f
Cwl th_lo vss 10f

* ---------------------------------------------------------------- stimulus
* The sequencer's cmp_clk: 1 MHz, 100 ps edges through 100 Ohm. Strobe k (1..18) is at
* S_k = 0.2 + (k - 1) us; its input is applied 400 ns before (200 ns before at k = 11 and 13,
* just after a full-scale input). Thresholds +-0.125 V differential. Expected held outputs
* (cmp_hi, cmp_lo, and the mid-tap sign comparator):
*
*  k   Y1 (V)               hi lo   Y2 (V)        mid
*  1   thr_hi - 50 mV        0  1   -50 mV          0
*  2   thr_hi + 1 mV         1  1   +1 mV           1
*  3   thr_hi - 1 mV         0  1   -1 mV           0
*  4   thr_hi + 2 mV         1  1   +2 mV           1
*  5   thr_hi - 2 mV         0  1   -2 mV           0
*  6   thr_lo + 2 mV         0  1   +2 mV           1
*  7   thr_lo - 2 mV         0  0   -2 mV           0
*  8   thr_lo + 1 mV         0  1   +1 mV           1
*  9   thr_lo - 1 mV         0  0   -1 mV           0
*  10  +0.5                  1  1   +0.5            1
*  11  thr_hi - 2 mV         0  1   -2 mV           0
*  12  -0.5                  0  0   -0.5            0
*  13  thr_lo + 2 mV         0  1   +2 mV           1
*  14  +0.2, -0.2 at S+0.1   1  1   +0.2, -0.2      1
*  15  +0.2                  1  1   +0.2            1
*  16  thr_hi, hi held       0  1   -0.2            0
*  17  -0.2                  0  0   +0.2            1
*  18  thr_lo, lo held       0  1   -0.2            0
*
* At k = 16 and 18 the input sits at the threshold and the bench holds the latch nodes of
* comparator hi (k = 16) or lo (k = 18) together through the evaluation window, so that the
* evaluation does not resolve; the held output must be the preset state, after a strobe that
* held the other one. Left free, the simulated latch resolves even at its own trip point
* within 0.15 uV (t_meta_ns), which is why an unresolved case needs the fixture.
Vck ck0 0 pulse(0 {vdd} 200n 100p 100p 500n 1u)
Rck ck0 clk 100

* OTA outputs: v(yNd) + v(yNo) differential around 0.9 V, each side through 2 kOhm with
* 1 pF to vss. yNo is 0 in the transients; the offset search steps it.
Vy1 y1d 0 pwl(0u 0.075 0.8u 0.075 0.805u 0.126 1.8u 0.126 1.805u 0.124 2.8u 0.124 2.805u 0.127
+ 3.8u 0.127 3.805u 0.123 4.8u 0.123 4.805u -0.123 5.8u -0.123 5.805u -0.127 6.8u -0.127 6.805u -0.124
+ 7.8u -0.124 7.805u -0.126 8.8u -0.126 8.805u 0.5 10.0u 0.5 10.005u 0.123 10.8u 0.123 10.805u -0.5
+ 12.0u -0.5 12.005u -0.123 12.8u -0.123 12.805u 0.2 13.3u 0.2 13.305u -0.2
+ 13.8u -0.2 13.805u 0.2 14.8u 0.2 14.805u 0.125 15.8u 0.125 15.805u -0.2
+ 16.8u -0.2 16.805u -0.125 18.2u -0.125)
Vo1 y1o y1d 0
Ey1p y1pp 0 vol='0.9+v(y1o)/2'
Ey1n y1nn 0 vol='0.9-v(y1o)/2'
Ry1p y1pp y1p 2k
Ry1n y1nn y1n 2k
Cy1p y1p vss 1p
Cy1n y1n vss 1p
Vy2 y2d 0 pwl(0u -0.05 0.8u -0.05 0.805u 0.001 1.8u 0.001 1.805u -0.001 2.8u -0.001 2.805u 0.002
+ 3.8u 0.002 3.805u -0.002 4.8u -0.002 4.805u 0.002 5.8u 0.002 5.805u -0.002 6.8u -0.002 6.805u 0.001
+ 7.8u 0.001 7.805u -0.001 8.8u -0.001 8.805u 0.5 10.0u 0.5 10.005u -0.002 10.8u -0.002 10.805u -0.5
+ 12.0u -0.5 12.005u 0.002 12.8u 0.002 12.805u 0.2 13.3u 0.2 13.305u -0.2
+ 13.8u -0.2 13.805u 0.2 14.8u 0.2 14.805u -0.2 15.8u -0.2 15.805u 0.2
+ 16.8u 0.2 16.805u -0.2 18.2u -0.2)
Vo2 y2o y2d 0
Ey2p y2pp 0 vol='0.9+v(y2o)/2'
Ey2n y2nn 0 vol='0.9-v(y2o)/2'
Ry2p y2pp y2p 2k
Ry2n y2nn y2n 2k
Cy2p y2p vss 1p
Cy2n y2n vss 1p

* ---------------------------------------------------------------- devices under test
* Comparator lo takes its inputs and outputs swapped, so that its preset state is cmp_lo = 1.
xhi  y1p y1n th_hi  th_lo  clk outph outnh vbh vdh vss comparator
xlo  y1n y1p th_hi  th_lo  clk outnl outpl vbl vdl vss comparator
xmid y2p y2n th_mid th_mid clk outpm outnm vbm vdm vss comparator
* the sequencer's inputs and their wires (estimate)
Cph outph vss 5f
Cnh outnh vss 5f
Cpl outpl vss 5f
Cnl outnl vss 5f
Cpm outpm vss 5f
Cnm outnm vss 5f

* ---------------------------------------------------------------- unresolved-evaluation fixture
* A kit NMOS across lp and ln of hi and of lo, on from 100 ns before strobe 16 (hi) or
* 18 (lo) until 100 ns after it, and off (gate at vss) the rest of the time.
xfh xhi.lp fh xhi.ln vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfl xlo.lp fl xlo.ln vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vfh fh 0 pwl(0 0 15.1u 0 15.101u {vdd} 15.3u {vdd} 15.301u 0)
Vfl fl 0 pwl(0 0 17.1u 0 17.101u {vdd} 17.3u {vdd} 17.301u 0)

.control
set num_threads=1
save v(vdda) v(clk) v(mcflag) v(outph) v(outnh) v(outpl) v(outnl) v(outpm) v(outnm)
+ v(xhi.lp) v(xhi.ln) v(xlo.lp) v(xlo.ln) v(xmid.lp) v(xmid.ln)
+ v(xhi.clkdb) v(xlo.clkdb) v(xmid.clkdb) v(xhi.preb)
+ v(xhi.rpb) v(xlo.rpb) v(xmid.rpb)
+ v(y1p) v(y1n) v(th_hi) v(th_mid) v(th_lo) v(vrefp) v(vrefn)
+ i(Vmh) i(Vml) i(Vmm) i(Vrp)

* ---------------------------------------------------------------- step controls
* Run 0 is the bench's own: gear with trtol 1 and reltol 1e-4 follows the latch's
* regeneration (tens of ps), where the default error control let the integrator hold the
* latch at balance. Run 1 is the reference, 10 ps steps at most. Runs 2 and 3 are the
* converter decks' step controls, trapezoidal with a 200 ns maximum step at trtol 1 (ngspice's
* own for decks with XSPICE devices) and at trtol 2 (the converter decks' choice). Each run's held outputs (at S_k + 0.45, 0.55 and
* 0.95 us) and the resolution of each evaluation (lp or ln above vdd/2 within 40 ns of the
* strobe) are kept for the comparison with the reference. The reference takes about 25 of
* the bench's 30 minutes at a corner; a mismatch sample runs run 0 alone.
setplot const
let ns = 18
let nd = 3*3*ns
let dec_run = vector(4*nd)
let res_run = vector(4*3*ns)
let dec_run = 0*dec_run - 1
let res_run = 0*res_run - 1
compose exh values 0 1 0 1 0 0 0 0 0 1 0 0 0 1 1 0 0 0
compose exl values 1 1 1 1 1 1 0 1 0 1 1 0 1 1 1 1 0 1
compose exm values 0 1 0 1 0 1 0 1 0 1 0 0 1 1 1 0 1 0
let steps_run = vector(4)
let tdec_run = vector(2)
let tdeck_run = vector(2)
let n_wrong_run = vector(4)
let n_unres_run = vector(4)
let mcf = 0
let h = 0.9
let hi_lvl = 1.6
let lo_lvl = 0.2

let run = 0
while run lt 4
  if run eq 0
    option method=gear trtol=1 reltol=1e-4
    tran 1n 18.2u
  end
  if run eq 1
    option method=trap trtol=1 reltol=1e-4
    tran 10p 18.2u 0 10p
  end
  if run eq 2
    option method=trap trtol=1 reltol=1e-3
    tran 20n 18.2u 0 200n
  end
  if run eq 3
    option method=trap trtol=2 reltol=1e-3
    tran 20n 18.2u 0 200n
  end
  set runplot = $curplot
  let steps_run[run] = length(time)
  meas tran vddv find v(vdda) at=0.1u
  meas tran mcv find v(mcflag) at=0.1u
  let mcf = mcv
  let h = vddv/2
  let hi_lvl = 0.9*vddv
  let lo_lvl = 0.1*vddv

* held outputs: 1, 0, or 0.5 where outp/outn are not complementary full levels
  let nw = 0
  let k = 1
  while k le ns
    let sk = 0.2e-6 + (k-1)*1e-6
    let j = 0
    foreach dt 0.45e-6 0.55e-6 0.95e-6
      let tc = sk + $dt
      meas tran aph find v(outph) at=$&tc
      meas tran anh find v(outnh) at=$&tc
      meas tran apl find v(outpl) at=$&tc
      meas tran anl find v(outnl) at=$&tc
      meas tran apm find v(outpm) at=$&tc
      meas tran anm find v(outnm) at=$&tc
      let qh = 0.5 + 0.5*((aph gt hi_lvl) and (anh lt lo_lvl)) - 0.5*((aph lt lo_lvl) and (anh gt hi_lvl))
      let ql = 0.5 + 0.5*((apl gt hi_lvl) and (anl lt lo_lvl)) - 0.5*((apl lt lo_lvl) and (anl gt hi_lvl))
      let qm = 0.5 + 0.5*((apm gt hi_lvl) and (anm lt lo_lvl)) - 0.5*((apm lt lo_lvl) and (anm gt hi_lvl))
      let base = run*nd + 9*(k-1) + 3*j
      let dec_run[base] = qh
      let dec_run[base+1] = ql
      let dec_run[base+2] = qm
      let nw = nw + (qh ne exh[k-1]) + (ql ne exl[k-1]) + (qm ne exm[k-1])
      let j = j + 1
    end
    let t0 = sk
    let t1 = sk + 40e-9
    meas tran lph max v(xhi.lp) from=$&t0 to=$&t1
    meas tran lnh max v(xhi.ln) from=$&t0 to=$&t1
    meas tran lpl max v(xlo.lp) from=$&t0 to=$&t1
    meas tran lnl max v(xlo.ln) from=$&t0 to=$&t1
    meas tran lpm max v(xmid.lp) from=$&t0 to=$&t1
    meas tran lnm max v(xmid.ln) from=$&t0 to=$&t1
    let base = run*3*ns + 3*(k-1)
    let res_run[base] = (lph gt h) or (lnh gt h)
    let res_run[base+1] = (lpl gt h) or (lnl gt h)
    let res_run[base+2] = (lpm gt h) or (lnm gt h)
    let k = k + 1
  end
  let n_wrong_run[run] = nw
* unresolved evaluations of a free latch (the held strobes hi 16 and lo 18 are left out)
  let base = run*3*ns
  let nu = 0
  let k = 1
  while k le ns
    let nu = nu + (res_run[base + 3*(k-1)] eq 0)*(k ne 16) + (res_run[base + 3*(k-1) + 1] eq 0)*(k ne 18) + (res_run[base + 3*(k-1) + 2] eq 0)
    let k = k + 1
  end
  let n_unres_run[run] = nu

  if run eq 0
* ---------------------------------------------------------------- run 0: figures
    meas tran th_hi_v find v(th_hi) at=0.19u
    meas tran th_mid_v find v(th_mid) at=0.19u
    meas tran th_lo_v find v(th_lo) at=0.19u
    meas tran irp find i(Vrp) at=0.19u
    let vpn_t = v(vrefp) - v(vrefn)
    meas tran vpn find vpn_t at=0.19u
    let i_ladder_ua = -irp*1e6
    let dref_uv = (0.5 - vpn)*1e6

* strobe delay, window and preset; a failed measure keeps its sentinel, which fails any limit
    let t_strobe = 1e-6
    let t_window = 1e-6
    let t_preset = 1e-6
    let t_prebr = 1e-6
    let t_clkdb = 1e-6
    meas tran t_strobe trig v(clk) val=$&h rise=2 targ v(xhi.clkdb) val=$&h fall=2
    meas tran t_window trig v(xhi.clkdb) val=$&h fall=2 targ v(xhi.clkdb) val=$&h rise=2
    meas tran t_preset trig v(clk) val=$&h rise=3 targ v(outph) val=$&h fall=1 td=2.19u
    meas tran t_prebr trig v(clk) val=$&h rise=3 targ v(xhi.preb) val=$&h rise=3
    meas tran t_clkdb trig v(clk) val=$&h rise=3 targ v(xhi.clkdb) val=$&h fall=3
    let t_strobe_ns = t_strobe*1e9
    let t_window_ns = t_window*1e9
    let t_preset_ns = t_preset*1e9
    let preset_margin_ns = (t_clkdb - t_prebr)*1e9


* ---------------------------------------------------------------- run 0: kickback
    let yd = v(y1p) - v(y1n)
    let yc = (v(y1p) + v(y1n))/2
    let kick_uv = 0
    let kick_cm_uv = 0
    let ref_kick_uv = 0
    let ref_left_uv = 0
    let k = 2
    while k le 9
      let sk = 0.2e-6 + (k-1)*1e-6
      let t0 = sk - 1e-9
      let t1 = sk + 100e-9
      meas tran b0 find yd at=$&t0
      meas tran bmx max yd from=$&sk to=$&t1
      meas tran bmn min yd from=$&sk to=$&t1
      let a = 1e6*((bmx - b0 gt b0 - bmn)*(bmx - b0) + (bmx - b0 le b0 - bmn)*(b0 - bmn))
      let kick_uv = (a gt kick_uv)*a + (a le kick_uv)*kick_uv
      meas tran c0 find yc at=$&t0
      meas tran cmx max yc from=$&sk to=$&t1
      meas tran cmn min yc from=$&sk to=$&t1
      let a = 1e6*((cmx - c0 gt c0 - cmn)*(cmx - c0) + (cmx - c0 le c0 - cmn)*(c0 - cmn))
      let kick_cm_uv = (a gt kick_cm_uv)*a + (a le kick_cm_uv)*kick_cm_uv
      meas tran r0 find v(th_hi) at=$&t0
      meas tran rmx max v(th_hi) from=$&sk to=$&t1
      meas tran rmn min v(th_hi) from=$&sk to=$&t1
      meas tran r1 find v(th_hi) at=$&t1
      let a = 1e6*((rmx - r0 gt r0 - rmn)*(rmx - r0) + (rmx - r0 le r0 - rmn)*(r0 - rmn))
      let ref_kick_uv = (a gt ref_kick_uv)*a + (a le ref_kick_uv)*ref_kick_uv
      let a = 1e6*abs(r1 - r0)
      let ref_left_uv = (a gt ref_left_uv)*a + (a le ref_left_uv)*ref_left_uv
      let k = k + 1
    end

* ---------------------------------------------------------------- run 0: supply current
    meas tran ih avg i(Vmh) from=1.2u to=9.2u
    meas tran il avg i(Vml) from=1.2u to=9.2u
    let i_vdda_ua = ih*1e6
    let i_vdda_lo_ua = il*1e6

* ---------------------------------------------------------------- run 0: held evaluations
* Strobe 16 (hi) and 18 (lo): the latch nodes' largest split and level in the window
    let hd = abs(v(xhi.lp) - v(xhi.ln))
    let ld = abs(v(xlo.lp) - v(xlo.ln))
    meas tran hsplit max hd from=15.2u to=15.24u
    meas tran lsplit max ld from=17.2u to=17.24u
    meas tran hlevel max v(xhi.lp) from=15.2u to=15.24u
    meas tran llevel max v(xlo.lp) from=17.2u to=17.24u
    let held_split_mv = 1e3*((hsplit gt lsplit)*hsplit + (hsplit le lsplit)*lsplit)
    let held_level_v = (hlevel gt llevel)*hlevel + (hlevel le llevel)*llevel

    echo "t_strobe_ns = $&t_strobe_ns"
    echo "t_window_ns = $&t_window_ns"
    echo "t_preset_ns = $&t_preset_ns"
    echo "preset_margin_ns = $&preset_margin_ns"
    echo "kick_uv = $&kick_uv"
    echo "kick_cm_uv = $&kick_cm_uv"
    echo "ref_kick_uv = $&ref_kick_uv"
    echo "ref_left_uv = $&ref_left_uv"
    echo "i_vdda_ua = $&i_vdda_ua"
    echo "i_vdda_lo_ua = $&i_vdda_lo_ua"
    echo "th_hi_v = $&th_hi_v"
    echo "th_mid_v = $&th_mid_v"
    echo "th_lo_v = $&th_lo_v"
    echo "i_ladder_ua = $&i_ladder_ua"
    echo "dref_uv = $&dref_uv"
    echo "held_split_mv = $&held_split_mv"
    echo "held_level_v = $&held_level_v"
  end

  if run lt 2
* ---------------------------------------------------------------- runs 0, 1: decision time
* At 1 mV, from the strobe (clkdb falling) until the hold latch has the decision. A decision
* equal to the preset state moves no output, so it is taken at the latch input rpb; the other
* one at the output that rises. t_dec_clk adds the strobe delay (clk rising at the pin).
    let dd = vector(8)
    let dd = 0*dd + 1e-6
    let dk = vector(8)
    let dk = 0*dk + 1e-6
    let x = 1e-6
    meas tran x trig v(xhi.clkdb) val=$&h fall=1 td=1.19u targ v(outph) val=$&h rise=1 td=1.19u
    let dd[0] = x
    let x = 1e-6
    meas tran x trig v(xhi.clkdb) val=$&h fall=1 td=2.19u targ v(xhi.rpb) val=$&h fall=1 td=2.19u
    let dd[1] = x
    let x = 1e-6
    meas tran x trig v(xlo.clkdb) val=$&h fall=1 td=7.19u targ v(xlo.rpb) val=$&h fall=1 td=7.19u
    let dd[2] = x
    let x = 1e-6
    meas tran x trig v(xlo.clkdb) val=$&h fall=1 td=8.19u targ v(outnl) val=$&h rise=1 td=8.19u
    let dd[3] = x
    let x = 1e-6
    meas tran x trig v(xmid.clkdb) val=$&h fall=1 td=1.19u targ v(outpm) val=$&h rise=1 td=1.19u
    let dd[4] = x
    let x = 1e-6
    meas tran x trig v(xmid.clkdb) val=$&h fall=1 td=2.19u targ v(xmid.rpb) val=$&h fall=1 td=2.19u
    let dd[5] = x
    let x = 1e-6
    meas tran x trig v(xmid.clkdb) val=$&h fall=1 td=7.19u targ v(outpm) val=$&h rise=1 td=7.19u
    let dd[6] = x
    let x = 1e-6
    meas tran x trig v(xmid.clkdb) val=$&h fall=1 td=8.19u targ v(xmid.rpb) val=$&h fall=1 td=8.19u
    let dd[7] = x
    let x = 1e-6
    meas tran x trig v(clk) val=$&h rise=1 td=1.19u targ v(outph) val=$&h rise=1 td=1.19u
    let dk[0] = x
    let x = 1e-6
    meas tran x trig v(clk) val=$&h rise=1 td=2.19u targ v(xhi.rpb) val=$&h fall=1 td=2.19u
    let dk[1] = x
    let x = 1e-6
    meas tran x trig v(clk) val=$&h rise=1 td=7.19u targ v(xlo.rpb) val=$&h fall=1 td=7.19u
    let dk[2] = x
    let x = 1e-6
    meas tran x trig v(clk) val=$&h rise=1 td=8.19u targ v(outnl) val=$&h rise=1 td=8.19u
    let dk[3] = x
    let x = 1e-6
    meas tran x trig v(clk) val=$&h rise=1 td=1.19u targ v(outpm) val=$&h rise=1 td=1.19u
    let dk[4] = x
    let x = 1e-6
    meas tran x trig v(clk) val=$&h rise=1 td=2.19u targ v(xmid.rpb) val=$&h fall=1 td=2.19u
    let dk[5] = x
    let x = 1e-6
    meas tran x trig v(clk) val=$&h rise=1 td=7.19u targ v(outpm) val=$&h rise=1 td=7.19u
    let dk[6] = x
    let x = 1e-6
    meas tran x trig v(clk) val=$&h rise=1 td=8.19u targ v(xmid.rpb) val=$&h fall=1 td=8.19u
    let dk[7] = x
    let tdec_run[run] = vecmax(dd)*1e9
    let tdeck_run[run] = vecmax(dk)*1e9
  end

  destroy $runplot
  if mcf gt 0.5
    let run = 4
  else
    let run = run + 1
  end
end

* ---------------------------------------------------------------- step-control comparison
* Against the reference (run 1): held outputs that differ, and evaluations that did not
* resolve where the reference's did.
setplot const
let n_wrong = n_wrong_run[0]
let n_unresolved = n_unres_run[0]
let t_dec_ns = tdec_run[0]
let t_dec_clk_ns = tdeck_run[0]
* the held strobes, hi 16 and lo 18 at each of the three check times
let n_inner_bad = 0
let j = 0
while j lt 3
  let n_inner_bad = n_inner_bad + (dec_run[9*15 + 3*j] ne 0) + (dec_run[9*17 + 3*j + 1] ne 1)
  let j = j + 1
end
let n_inner_bad = n_inner_bad + (res_run[3*15] ne 0) + (res_run[3*17 + 1] ne 0)
echo "n_wrong = $&n_wrong"
echo "n_unresolved = $&n_unresolved"
echo "n_inner_bad = $&n_inner_bad"
echo "t_dec_ns = $&t_dec_ns"
echo "t_dec_clk_ns = $&t_dec_clk_ns"
let steps_main = steps_run[0]
echo "steps_main = $&steps_main"
if mcf lt 0.5
  let r = 1
  while r lt 4
    let nd_r = 0
    let nu_r = 0
    let i = 0
    while i lt nd
      let nd_r = nd_r + (dec_run[r*nd + i] ne dec_run[nd + i])
      let i = i + 1
    end
    let i = 0
    while i lt 3*ns
      let nu_r = nu_r + (res_run[r*3*ns + i] eq 0)*(res_run[3*ns + i] eq 1)
      let i = i + 1
    end
    if r eq 1
      let nd_main = 0
      let i = 0
      while i lt nd
        let nd_main = nd_main + (dec_run[i] ne dec_run[nd + i])
        let i = i + 1
      end
      let t_dec_ref_ns = tdec_run[1]
      let n_wrong_ref = n_wrong_run[1]
      echo "n_wrong_ref = $&n_wrong_ref"
      let n_unresolved_ref = n_unres_run[1]
      echo "n_unresolved_ref = $&n_unresolved_ref"
      echo "n_diff_main = $&nd_main"
      echo "t_dec_ref_ns = $&t_dec_ref_ns"
      let steps_ref = steps_run[1]
      echo "steps_ref = $&steps_ref"
    end
    if r eq 2
      let n_wrong_conv_trtol1 = n_wrong_run[2]
      echo "n_wrong_conv_trtol1 = $&n_wrong_conv_trtol1"
      echo "n_diff_conv_trtol1 = $&nd_r"
      echo "n_unres_conv_trtol1 = $&nu_r"
      let steps_conv_trtol1 = steps_run[2]
      echo "steps_conv_trtol1 = $&steps_conv_trtol1"
    end
    if r eq 3
      let n_wrong_conv_trtol2 = n_wrong_run[3]
      echo "n_wrong_conv_trtol2 = $&n_wrong_conv_trtol2"
      echo "n_diff_conv_trtol2 = $&nd_r"
      echo "n_unres_conv_trtol2 = $&nu_r"
      let steps_conv_trtol2 = steps_run[3]
      echo "steps_conv_trtol2 = $&steps_conv_trtol2"
    end
    let r = r + 1
  end
end

* ---------------------------------------------------------------- offset search
* Binary search of the input at the first strobe (S_1 = 0.2 us), each step a 0.3 us transient
* read 90 ns after the strobe, with run 0's step control. Until 0.8 us Y1 = 0.075 + v(Vo1)
* and Y2 = -0.05 + v(Vo2). hi and lo: 14 steps from +-80 mV (10 uV); mid: 20 steps (0.15 uV),
* ending on its trip point for the late-decision run below. Comparator lo's cell output is
* outnl, so its decision is outpl low.
option method=gear trtol=1 reltol=1e-4
let hs = h
let his = hi_lvl
let los = lo_lvl
let lo1 = 0.125 - 0.08
let hi1 = 0.125 + 0.08
let n = 0
while n lt 14
  let x1 = (lo1 + hi1)/2
  let a1 = x1 - 0.075
  alter Vo1 dc = a1
  tran 1n 0.3u
  meas tran qh find v(outph) at=0.29u
  if qh gt hs
    let hi1 = x1
  else
    let lo1 = x1
  end
  destroy $curplot
  setplot const
  let n = n + 1
end
let offset_hi_mv = 1e3*((lo1 + hi1)/2 - 0.125)
let lo1 = -0.125 - 0.08
let hi1 = -0.125 + 0.08
let n = 0
while n lt 14
  let x1 = (lo1 + hi1)/2
  let a1 = x1 - 0.075
  alter Vo1 dc = a1
  tran 1n 0.3u
  meas tran ql find v(outpl) at=0.29u
  if ql gt hs
    let hi1 = x1
  else
    let lo1 = x1
  end
  destroy $curplot
  setplot const
  let n = n + 1
end
let offset_lo_mv = 1e3*((lo1 + hi1)/2 + 0.125)
alter Vo1 dc = 0
let lo2 = -0.08
let hi2 = 0.08
let n = 0
while n lt 20
  let x2 = (lo2 + hi2)/2
  let a2 = x2 + 0.05
  alter Vo2 dc = a2
  tran 1n 0.3u
  meas tran qm find v(outpm) at=0.29u
  if qm gt hs
    let hi2 = x2
  else
    let lo2 = x2
  end
  destroy $curplot
  setplot const
  let n = n + 1
end
let offset_mid_mv = 1e3*(lo2 + hi2)/2

* ---------------------------------------------------------------- late decision
* mid comparator at its own trip point (within 0.15 uV): strobe to |lp - ln| > vdd/2, and
* outp/outn valid 500 ns after the strobe, when the sequencer reads them
let x2 = (lo2 + hi2)/2
let a2 = x2 + 0.05
alter Vo2 dc = a2
tran 1n 0.75u
let dlm = abs(v(xmid.lp) - v(xmid.ln))
let m1 = 1e-6
meas tran m1 trig v(xmid.clkdb) val=$&hs fall=1 targ dlm val=$&hs rise=1
meas tran bpm find v(outpm) at=0.7u
meas tran bnm find v(outnm) at=0.7u
let t_meta_ns = 1e9*m1
let n_meta_bad = 0
if ((bpm lt his) or (bnm gt los)) and ((bpm gt los) or (bnm lt his))
  let n_meta_bad = 1
end
echo "t_meta_ns = $&t_meta_ns"
echo "n_meta_bad = $&n_meta_bad"
setplot const
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_lo_mv = $&offset_lo_mv"
.endc
.end
