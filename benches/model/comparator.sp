OKERA model comparator: offsets by threshold search
* ----------------------------------------------------------------------------
* comparator.sp  comparator offsets for the model
* ----------------------------------------------------------------------------
* 16 binary-search steps over +-300 mV about +-Vref/4, so that an offset past the redundancy's
* reach is still measured.

* ---------------------------------------------------------------- supplies
Vdd vdda 0 {vdd}
Vss vss 0 0
Vmh vdda vdh 0
Vml vdda vdl 0
Vmm vdda vdm 0
Vbs vbs 0 {vdd}
Ibh vbs vbh 10u
Ibl vbs vbl 10u
Ibm vbs vbm 10u

* ---------------------------------------------------------------- reference
Vrp rp 0 1.15
Vrn rn 0 0.65
Rrp rp vrefp 10
Rrn rn vrefn 10
xref vrefp vrefn th_hi th_mid th_lo vss cmpref
Cwh th_hi vss 10f
Cwm th_mid vss 10f
Cwl th_lo vss 10f

* ---------------------------------------------------------------- stimulus
Vck ck0 0 pulse(0 {vdd} 200n 100p 100p 500n 1u)
Rck ck0 clk 100
* OTA outputs: v(yNd) differential around 0.9 V, each side through 2 kOhm with 1 pF to vss
Vy1 y1d 0 0.125
Ey1p y1pp 0 vol='0.9+v(y1d)/2'
Ey1n y1nn 0 vol='0.9-v(y1d)/2'
Ry1p y1pp y1p 2k
Ry1n y1nn y1n 2k
Cy1p y1p vss 1p
Cy1n y1n vss 1p
Vy2 y2d 0 0
Ey2p y2pp 0 vol='0.9+v(y2d)/2'
Ey2n y2nn 0 vol='0.9-v(y2d)/2'
Ry2p y2pp y2p 2k
Ry2n y2nn y2n 2k
Cy2p y2p vss 1p
Cy2n y2n vss 1p

* ---------------------------------------------------------------- devices under test
* Comparator lo takes its inputs and outputs swapped, so that its preset state is cmp_lo = 1.
xhi  y1p y1n th_hi  th_lo  clk outph outnh vbh vdh vss comparator
xlo  y1n y1p th_hi  th_lo  clk outnl outpl vbl vdl vss comparator
xmid y2p y2n th_mid th_mid clk outpm outnm vbm vdm vss comparator
Cph outph vss 5f
Cnh outnh vss 5f
Cpl outpl vss 5f
Cnl outnl vss 5f
Cpm outpm vss 5f
Cnm outnm vss 5f

.control
set num_threads=1
option method=gear trtol=1 reltol=1e-4

* ---------------------------------------------------------------- hi
let lo1 = 0.125 - 0.3
let hi1 = 0.125 + 0.3
let n = 0
while n lt 16
  let x1 = (lo1 + hi1)/2
  alter Vy1 dc = x1
  tran 1n 0.3u
  meas tran vh find v(vdda) at=0.29u
  meas tran qh find v(outph) at=0.29u
  if qh gt vh/2
    let hi1 = x1
  else
    let lo1 = x1
  end
  destroy $curplot
  setplot const
  let n = n + 1
end
let offset_hi_mv = 1e3*((lo1 + hi1)/2 - 0.125)

* ---------------------------------------------------------------- lo
let lo1 = -0.125 - 0.3
let hi1 = -0.125 + 0.3
let n = 0
while n lt 16
  let x1 = (lo1 + hi1)/2
  alter Vy1 dc = x1
  tran 1n 0.3u
  meas tran vh find v(vdda) at=0.29u
  meas tran ql find v(outpl) at=0.29u
  if ql gt vh/2
    let hi1 = x1
  else
    let lo1 = x1
  end
  destroy $curplot
  setplot const
  let n = n + 1
end
let offset_lo_mv = 1e3*((lo1 + hi1)/2 + 0.125)

* ---------------------------------------------------------------- sign
let lo2 = -0.08
let hi2 = 0.08
let n = 0
while n lt 16
  let x2 = (lo2 + hi2)/2
  alter Vy2 dc = x2
  tran 1n 0.3u
  meas tran vh find v(vdda) at=0.29u
  meas tran qm find v(outpm) at=0.29u
  if qm gt vh/2
    let hi2 = x2
  else
    let lo2 = x2
  end
  destroy $curplot
  setplot const
  let n = n + 1
end
let offset_mid_mv = 1e3*(lo2 + hi2)/2
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_mid_mv = $&offset_mid_mv"
.endc
.end
