OKERA core_gain: open-loop DC gain of the OTA inside core
* ----------------------------------------------------------------------------
* core_gain.sp  OTA gain inside the drawn core, CMFB clocked
* ----------------------------------------------------------------------------
* The switched-capacitor CMFB has no DC operating point, so the gain is read from a slow ramp
* of X in a transient. The two X values at each Y level, up and down, are averaged to cancel
* the OTA's lag behind the ramp.
.include ../build/xschem/bias.spice

* ---------------------------------------------------------------- supplies and bias
vdd vdda 0 {vdd}
vss vss 0 0
vcms vcm_s 0 0.9
rcm vcm_s vcm 20
iref vdda iref 10u
xb iref vbn vbnc vbp vbpc vbc1 vbc2 vdda vss bias
* comparator bias outputs: the comparators' NMOS diodes
xdc1 vbc1 vbc1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xdc2 vbc2 vbc2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- stimulus
* CMFB phases: one clock each in four, a clock apart, at falling edges of a 1 MHz clock
vcm1 cm1_s 0 pulse(0 {vddd} 0.5u 1n 1n 999n 4u)
rcm1 cm1_s cm1 100
vcm2 cm2_s 0 pulse(0 {vddd} 2.5u 1n 1n 999n 4u)
rcm2 cm2_s cm2 100
* X: held at -0.6 mV for 100 us while the CMFB starts, up to +0.6 mV at 1.1 ms, down at 2.1 ms
vxp xp_s vcm pwl(0 -0.3m 100u -0.3m 1.1m 0.3m 2.1m -0.3m)
vxn xn_s vcm pwl(0 0.3m 100u 0.3m 1.1m -0.3m 2.1m 0.3m)
rxp xp_s xp 1k
rxn xn_s xn 1k

* ---------------------------------------------------------------- core
* C1 and C3 load Y through their b and e plates; C2 is idle
xdut xp xn yp yn ap an yp yn cp cn dp dn yp yn fp fn cm1 cm2 vbn vbnc vbp vbpc vcm vdda vss core
rap ap vcm 1k
ran an vcm 1k
rcp cp vcm 1k
rcn cn vcm 1k
rdp dp vcm 1k
rdn dn vcm 1k
rfp fp vcm 1k
rfn fn vcm 1k

.tran 0.1u 2.1m 0 0.5u

.control
set num_threads=1
save xp xn yp yn
run
* xp is the inverting input of yp: Y is taken as yn - yp
let yd = v(yn) - v(yp)
let xd = v(xp) - v(xn)
let lv = vector(5)*0.25 - 0.5
let xm = vector(5)
let nbad = 0
let k = 0
while k < 5
  let lvk = lv[k]
  let tu = -1
  let td = -1
  meas tran tu when yd=lvk rise=1 from=100u to=1.1m
  meas tran td when yd=lvk fall=1 from=1.1m to=2.1m
  if tu < 0 or td < 0
    echo "core_gain: Y does not cross $&lvk V on both ramps"
    let nbad = nbad + 1
  else
    let xu = -1
    let xw = -1
    meas tran xu find xd at=tu
    meas tran xw find xd at=td
    let xm[k] = (xu + xw)/2
    echo "level $&lvk V: X up $&xu V, down $&xw V"
  end
  let k = k + 1
end
if nbad = 0
  let gmin = 1e9
  let k = 0
  while k < 4
    let dx = xm[k+1] - xm[k]
    if dx <= 0
      echo "core_gain: X does not rise with Y above level $&k"
      let nbad = nbad + 1
    else
      let g = 0.25/dx
      if g < gmin
        let gmin = g
      end
    end
    let k = k + 1
  end
end
if nbad = 0
  let gdb = 20*log10(gmin)
  let xoff = xm[2]
  echo "input offset at Y = 0: $&xoff V"
  echo "gain_db = $&gdb"
else
  echo "core_gain: $&nbad check(s) failed, no figure printed"
end
.endc
.end
