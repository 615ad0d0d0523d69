OKERA model noise: noise frozen by each sampling, from .noise
* ----------------------------------------------------------------------------
* noise.sp  sampled noise of each phase for the model
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the noise across the capacitor that a switch leaves
* holding its charge, integrated from 100 Hz to 10 GHz, is an estimate of what the sampling freezes.
* Bench fixtures, used only to measure: the CMFB amplifier of ota_ac, a huge L from every plate
* and X to vcm that sets the floating islands' operating point, and noiseless probes.

* ---------------------------------------------------------------- supplies and bias
Vdd vdda 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.9
Iref vdda iref 10u
xb iref vbn vbnc vbp vbpc vbc1 vbc2 vdda vss bias
Xdc1 vbc1 vbc1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xdc2 vbc2 vbc2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- OTA, capacitors, input
xo xp xn yp yn vcmfb vbn vbnc vbp vbpc vdda vss ota
Ecm vcmfb vbn value={50*((v(yp)+v(yn))/2-v(vcm))}
xc ap an bp bn cp cn dp dn ep en fp fn vss caparray
* the input at vcm through the bench's 1 kOhm
ri0p vcm in0p 1k
ri0n vcm in0n 1k

* ---------------------------------------------------------------- switches, as in okera
vexy  exy  0 0
veax  eax  0 0
veac  eac  0 0
vebm  ebm  0 0
veby  eby  0 0
vebrc ebrc 0 0
vecx  ecx  0 0
vedy  edy  0 0
vedc  edc  0 0
veey  eey  0 0
vefx  efx  0 0
vefc  efc  0 0
xsxy  xp yp    xn yn    exy  vdda vss tgpair n=2
xsax  ap xp    an xn    eax  vdda vss tgpair n=6
xsac  ap vcm   an vcm   eac  vdda vss tgpair n=2
xsbm  in0p bp  in0n bn  ebm  vdda vss tgpair n=2
xsby  bp yp    bn yn    eby  vdda vss tgpair n=6
xsbrc bp vcm   bn vcm   ebrc vdda vss tgpair n=4
xscx  cp xp    cn xn    ecx  vdda vss tgpair n=6 ld=2
xsdy  dp yp    dn yn    edy  vdda vss tgpair n=6
xsdc  dp vcm   dn vcm   edc  vdda vss tgpair n=2
xsey  ep yp    en yn    eey  vdda vss tgpair n=6
xsfx  fp xp    fn xn    efx  vdda vss tgpair n=6
xsfc  fp vcm   fn vcm   efc  vdda vss tgpair n=2

* ---------------------------------------------------------------- wire loads, as in okera
cwxp xp vss 10f
cwxn xn vss 10f
cwyp yp vss 10f
cwyn yn vss 10f
cwap ap vss 5f
cwan an vss 5f
cwbp bp vss 5f
cwbn bn vss 5f
cwcp cp vss 5f
cwcn cn vss 5f
cwdp dp vss 5f
cwdn dn vss 5f
cwep ep vss 5f
cwen en vss 5f
cwfp fp vss 5f
cwfn fn vss 5f

* ---------------------------------------------------------------- fixtures
Lxp xp vcm 1e12
Lxn xn vcm 1e12
Lap ap vcm 1e12
Lan an vcm 1e12
Lbp bp vcm 1e12
Lbn bn vcm 1e12
Lcp cp vcm 1e12
Lcn cn vcm 1e12
Ldp dp vcm 1e12
Ldn dn vcm 1e12
Lep ep vcm 1e12
Len en vcm 1e12
Lfp fp vcm 1e12
Lfn fn vcm 1e12
Ec1 sc1 0 vol='(v(bp)-v(ap))-(v(bn)-v(an))'
Ec2 sc2 0 vol='(v(dp)-v(cp))-(v(dn)-v(cn))'
Ec3 sc3 0 vol='(v(ep)-v(fp))-(v(en)-v(fn))'
Ex  sx  0 vol='v(xp)-v(xn)'
* the input that .noise asks for, joined to nothing
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
.nodeset v(yp)=0.9 v(yn)=0.9 v(xp)=0.9 v(xn)=0.9 v(vcmfb)=0.66 v(xo.fp)=1.54 v(xo.fn)=1.54
+ v(xo.tail)=0.33 v(xo.sp)=0.29 v(xo.sn)=0.29 v(xo.dp)=0.95 v(xo.dn)=0.95

.control
set num_threads=1
let nbad = 0
let on = 1.8
op
let on = v(vdda)
destroy all
* configuration, probe and name of each run
let k = 0
while k < 5
  foreach s vexy veax veac vebm veby vebrc vecx vedy vedc veey vefx vefc
    alter $s dc = 0
  end
  if k = 0 or k = 1
    foreach s vexy veac vebm vecx vedc veey vefc
      alter $s dc = $&on
    end
  end
  if k = 2
    foreach s veax veby vecx vedc veey vefc
      alter $s dc = $&on
    end
  end
  if k = 3
    foreach s veax vebrc vecx vedy
      alter $s dc = $&on
    end
  end
  if k = 4
    foreach s veac veby veey vefx
      alter $s dc = $&on
    end
  end
  op
  let yod = v(yp) - v(yn)
  let yoc = (v(yp) + v(yn))/2
  if abs(yod) > 5e-3 or abs(yoc - 0.9) > 5e-3
    echo "model noise: operating point off in run $&k: Y = $&yod V, CM $&yoc V"
    let nbad = nbad + 1
  end
  destroy all
  if k = 0
    noise v(sc1) Vnin dec 10 100 10e9
  end
  if k = 1
    noise v(sx) Vnin dec 10 100 10e9
  end
  if k = 2
    noise v(sc3) Vnin dec 10 100 10e9
  end
  if k = 3
    noise v(sc2) Vnin dec 10 100 10e9
  end
  if k = 4
    noise v(sc1) Vnin dec 10 100 10e9
  end
  setplot noise2
  let n_uv = onoise_total*1e6
  echo "run $&k noise $&n_uv uV"
  destroy all
  let k = k + 1
end
if nbad > 0
  echo "model noise: $&nbad operating point(s) off, no figure printed"
end
.endc
.end
