OKERA model ota: the OTA's gain at each level of the residue swing
* ----------------------------------------------------------------------------
* ota.sp  OTA gain table for the model
* ----------------------------------------------------------------------------

* supplies and the 0.9 V common-mode reference
Vdd vdda 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.9

* bias: the real bias cell, fed by the bench's 10 uA from its supply into iref
Iref vdda iref 10u
xb iref vbn vbnc vbp vbpc vbc1 vbc2 vdda vss bias
* vbc1, vbc2 feed the comparators' diode-connected NMOS: a kit NMOS diode each
Xdc1 vbc1 vbc1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xdc2 vbc2 vbc2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* the OTA under test
xo xp xn yp yn vcmfb vbn vbnc vbp vbpc vdda vss ota

* load: about the loop's effective load, 1.47 pF of kit MIM per side
XCLp yp vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
XCLn yn vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1

* Bench fixture, used only to measure: the switched-capacitor CMFB has no DC path,
* so a bench amplifier holds the output common mode at vcm through the sinks' gate.
Ecm vcmfb vbn value={50*((v(yp)+v(yn))/2-v(vcm))}

* Bench fixture, used only to measure: DC feedback from each output to its own
* (inverting) input through a huge L, with an offset source that sets the output
* level (xp = yp - vop, xn = yn - von, so yp - yn = vop - von); the AC input comes
* in through huge capacitors. At 1 Hz the L is open and the C a short.
Lfp yp kp 1e12
Vop kp xp dc 0
Lfn yn kn 1e12
Von kn xn dc 0
Cip xp aip 1e3
Cin xn ain 1e3
Vaip aip vcm dc 0 ac 0.5
Vain ain vcm dc 0 ac -0.5
* starting guess for the operating point (tt values)
.nodeset v(yp)=0.9 v(yn)=0.9 v(xp)=0.9 v(xn)=0.9 v(vcmfb)=0.66 v(xo.fp)=1.54 v(xo.fn)=1.54
+ v(xo.tail)=0.33 v(xo.sp)=0.29 v(xo.sn)=0.29 v(xo.dp)=0.95 v(xo.dn)=0.95

.control
set num_threads=1
let lv = vector(5)*0.25-0.5
let nbad = 0
let gmin = 1e9
let k = 0
while k < 5
  let vo = lv[k]
  alter vop dc = vo/2
  alter von dc = -vo/2
  op
  let vod = v(yp)-v(yn)
  let vocm = (v(yp)+v(yn))/2
  * the operating point must sit at the level asked for, at vcm
  if abs(vod-vo) > 2e-3 or abs(vocm-0.9) > 2e-3
    echo "model ota: operating point off at level $&vo V: vod = $&vod, vocm = $&vocm"
    let nbad = nbad + 1
  end
  ac dec 20 0.1 1e9
  * the sweep's 21st point is 1 Hz, far below the first pole (a few kHz): DC gain
  let g = vdb(yn,yp)
  let ph = 180/pi*cph(v(yn)-v(yp))
  let f = real(frequency)
  let g0 = -999
  let p0 = 999
  if length(g) > 20
    if abs(f[20]-1) < 1e-6
      let g0 = g[20]
      let p0 = ph[20]
    end
  end
  if g0 < -900
    echo "model ota: gain not found at 1 Hz at level $&vo V"
    let nbad = nbad + 1
  end
  * xp must be the inverting input of yp: yn - yp in phase with xp - xn at 1 Hz
  if abs(p0) > 10
    echo "model ota: phase at 1 Hz is $&p0 deg at level $&vo V, not an inverting gain"
    let nbad = nbad + 1
  end
  echo "level $&k gain $&g0 dB"
  if g0 < gmin
    let gmin = g0
  end
  destroy all
  let k = k + 1
end
if nbad = 0
  echo "gain_db = $&gmin"
else
  echo "model ota: $&nbad check(s) failed, no figure printed"
end
.endc
.end
