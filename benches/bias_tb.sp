OKERA bias_tb: bias cell outputs and margins
* ----------------------------------------------------------------------------
* bias_tb.sp  bias cell outputs, copies and saturation margins
* ----------------------------------------------------------------------------
* Loads as in the converter: each comparator bias into its 8/2 um diode, the OTA with its
* inputs at vcm and its outputs held at vcm.

* ---------------------------------------------------------------- supplies
* the bias cell on its own supply so that its current can be read
vsb  vdda_b 0 {vdd}
vso  vdda   0 {vdd}
iref vdda iref 10u
vcm  vcm 0 0.9

* ---------------------------------------------------------------- bias cell and its loads
xbias iref vbn vbnc vbp vbpc vbc1 vbc2 vdda_b 0 bias
vmc1 vbc1 dc1 0
vmc2 vbc2 dc2 0
xmd1 dc1 dc1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 dc2 dc2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- OTA at its common-mode point
* vcmfb follows vbn with an offset dv from a bench source, so that a sweep of dv finds the
* gate voltage at which the sinks take exactly what the sources and the pair leave
xota vcm vcm yp yn vcmfb vbn vbnc vbp vbpc vdda 0 ota
vyp  yp 0 0.9
vyn  yn 0 0.9
efb  vcmfb dvn vbn 0 1
vdv  dvn 0 0

* ---------------------------------------------------------------- supply ramp, second copy
* a second bias cell whose supply ramps from 0 in 10 us, to show that it starts alone
vsr  vdda_r 0 pwl(0 0 10u {vdd})
irr  vdda_r iref_r 10u
xbr  iref_r vbn_r vbnc_r vbp_r vbpc_r vbc1_r vbc2_r vdda_r 0 bias
xmr1 vbc1_r vbc1_r 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr2 vbc2_r vbc2_r 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op

* ---- voltages and currents
let vbn_v  = v(vbn)
let vbnc_v = v(vbnc)
let vbp_v  = v(vbp)
let vbpc_v = v(vbpc)
let ia_ua   = 1e6*@m.xbias.xmna.msky130_fd_pr__nfet_01v8[id]
let ib_ua   = 1e6*@m.xbias.xmnb.msky130_fd_pr__nfet_01v8[id]
let ibc1_ua = 1e6*i(vmc1)
let ibc2_ua = 1e6*i(vmc2)
let copy_a_pct = 100*(ia_ua/10 - 1)
let src_ua  = 1e6*abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8[id])
let tail_ua = 1e6*@m.xota.xm0.msky130_fd_pr__nfet_01v8[id]
let sink_ua = 1e6*@m.xota.xm9.msky130_fd_pr__nfet_01v8[id]
let i_bias_ua = -1e6*i(vsb)
let power_bias_uw = i_bias_ua*v(vdda_b)
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "ibc1_ua = $&ibc1_ua"
echo "ibc2_ua = $&ibc2_ua"
echo "copy_a_pct = $&copy_a_pct"
echo "src_ua = $&src_ua"
echo "tail_ua = $&tail_ua"
echo "sink_ua = $&sink_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "power_bias_uw = $&power_bias_uw"

* ---- saturation margins, Vds - Vdsat
let margin_min_mv = 1e6
foreach d mnr mnrc mna mnac mnb
  unlet mg
  let mg = 1e3*(abs(@m.xbias.x{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.x{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "margin_{$d}_mv = $&mg"
  if mg < margin_min_mv
    let margin_min_mv = mg
  end
end
foreach d mpr mprc mpb mpo1 mpoc1 mpo2 mpoc2
  unlet mg
  let mg = 1e3*(abs(@m.xbias.x{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.x{$d}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_{$d}_mv = $&mg"
  if mg < margin_min_mv
    let margin_min_mv = mg
  end
end
echo "margin_min_mv = $&margin_min_mv"
set vbnop = "$&vbn_v"

* ---- vcmfb that balances the OTA's outputs
dc vdv -40m 40m 0.25m
let iout = i(vyp) + i(vyn)
meas dc dvz when iout=0
let vcmfb_need_mv = 1e3*dvz
echo "vcmfb_need_mv = $&vcmfb_need_mv"

* ---- start from a supply ramp
tran 50n 30u
meas tran vbn_end find v(vbn_r) at=30u
let vbn_ramp_err_mv = 1e3*(vbn_end - $vbnop)
echo "vbn_ramp_err_mv = $&vbn_ramp_err_mv"
.endc
.end
