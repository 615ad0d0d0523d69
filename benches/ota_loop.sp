OKERA ota_loop: closed-loop phase margins of the OTA and its CMFB
* ----------------------------------------------------------------------------
* ota_loop.sp  loop margins in IDLE, S, P1, P2, P3 and of the CMFB
* ----------------------------------------------------------------------------
* Middlebrook's double injection at each break (X and vcmfb). A voltage injection alone reads
* the margin 4-11 deg high at tt, because the OTA's gate and X's wire are not small beside the
* capacitive network that drives X. The deck holds core's parts (ota, cmfb, caparray) rather
* than core, to reach vcmfb.
.include ../spice/mux2.spice

* ---- bench supplies and references (through the source impedances of the converter benches)
Vdd vdda 0 {vdd}
Vss vss 0 0
vcms vcm_s 0 0.9
rcm vcm_s vcm 20
vrp vrefp_s 0 1.15
rrp vrefp_s vrefp 10
vrn vrefn_s 0 0.65
rrn vrefn_s vrefn 10
* the bench's 10 uA into the real bias cell
Iref vdda iref 10u
* both channels at mid-scale through 1 kOhm
vi0 i0 0 0.9
ri0p i0 in0p 1k
ri0n i0 in0n 1k
vi1 i1 0 0.9
ri1p i1 in1p 1k
ri1n i1 in1n 1k

* ---- switch enables: DC levels (0 or the supply, set in .control) through 500 Ohm, the output
* resistance of the standard cell that drives each line in okera
vsw_xy    s_xy    0 dc 0
vsw_ax    s_ax    0 dc 0
vsw_ac    s_ac    0 dc 0
vsw_bm0   s_bm0   0 dc 0
vsw_bm1   s_bm1   0 dc 0
vsw_by    s_by    0 dc 0
vsw_brp   s_brp   0 dc 0
vsw_brc   s_brc   0 dc 0
vsw_brn   s_brn   0 dc 0
vsw_cx    s_cx    0 dc 0
vsw_dy    s_dy    0 dc 0
vsw_dc    s_dc    0 dc 0
vsw_ey    s_ey    0 dc 0
vsw_fx    s_fx    0 dc 0
vsw_fc    s_fc    0 dc 0
vsw_hith0 s_hith0 0 dc 0
vsw_hithh s_hithh 0 dc 0
vsw_cm1   s_cm1   0 dc 0
vsw_cm2   s_cm2   0 dc 0
vsw_yy    s_yy    0 dc 0
vsw_xx    s_xx    0 dc 0
vsw_cmpclk s_cmpclk 0 dc 0
rsw_xy    s_xy    sw_xy    500
rsw_ax    s_ax    sw_ax    500
rsw_ac    s_ac    sw_ac    500
rsw_bm0   s_bm0   sw_bm0   500
rsw_bm1   s_bm1   sw_bm1   500
rsw_by    s_by    sw_by    500
rsw_brp   s_brp   sw_brp   500
rsw_brc   s_brc   sw_brc   500
rsw_brn   s_brn   sw_brn   500
rsw_cx    s_cx    sw_cx    500
rsw_dy    s_dy    sw_dy    500
rsw_dc    s_dc    sw_dc    500
rsw_ey    s_ey    sw_ey    500
rsw_fx    s_fx    sw_fx    500
rsw_fc    s_fc    sw_fc    500
rsw_hith0 s_hith0 sw_hith0 500
rsw_hithh s_hithh sw_hithh 500
rsw_cm1   s_cm1   sw_cm1   500
rsw_cm2   s_cm2   sw_cm2   500
rsw_yy    s_yy    sw_yy    500
rsw_xx    s_xx    sw_xx    500
rsw_cmpclk s_cmpclk sw_cmpclk 500

* ---- okera_ana around the OTA, as in spice/okera.spice ----
* delay cells on the enable lines
xdby   sw_by  e_by   vdda vss dly
xddc   sw_dc  e_dc   vdda vss dly
xdfx   sw_fx  e_fx   vdda vss dly
xdax   sw_ax  e_ax   vdda vss dly l=3
xdbrp  sw_brp e_brp  vdda vss dly l=3
xdbrn  sw_brn e_brn  vdda vss dly l=3
xdbrc  sw_brc e_brc  vdda vss dly l=5
xddy   sw_dy  e_dy   vdda vss dly l=3
xmcx   sw_cx  e_cx   vdda vss mkdly
xmyy   sw_yy  e_yy   vdda vss mkdly
xmxx   sw_xx  e_xx   vdda vss mkdly

* core's parts and routing estimates (build/xschem/core.spice), with vcmfb broken
xota xp xn yp yn vcmfbo vbn vbnc vbp vbpc vdda vss ota
xcmfb yp yn vcm vbn vcmfbc sw_cm1 sw_cm2 vdda vss cmfb
xcap ap an bp bn cp cn dp dn ep en fp fn vss caparray
cwxp xp vss 10f
cwxn xn vss 10f
cwyp yp vss 15f
cwyn yn vss 15f
* the drawn cells carry no wire loads of their own: the bench puts back the estimates for
* their schematics, each MIM's bottom plate to substrate (a, c, f) and the top plates' wires
cbap ap vss 21.2f
cban an vss 21.2f
cbcp cp vss 21.2f
cbcn cn vss 21.2f
cbfp fp vss 21.2f
cbfn fn vss 21.2f
cwbp bp vss 5f
cwbn bn vss 5f
cwdp dp vss 5f
cwdn dn vss 5f
cwep ep vss 5f
cwen en vss 5f

* plate switches, the X-side ones on xsp and xsn; both sides of a pair on one driver
xsxy  xsp yp    xsn yn    sw_xy vdda vss tgpair n=2
xsax  ap xsp    an xsn    e_ax  vdda vss tgpair n=6
xsac  ap vcm    an vcm    sw_ac vdda vss tgpair n=2
xsby  bp yp     bn yn     e_by  vdda vss tgpair n=6
xsbrp bp vrefp  bn vrefn  e_brp vdda vss tgpair n=4
xsbrc bp vcm    bn vcm    e_brc vdda vss tgpair n=4
xsbrn bp vrefn  bn vrefp  e_brn vdda vss tgpair n=4
xscx  cp xsp    cn xsn    e_cx  vdda vss tgpair n=6 ld=2
xsdy  dp yp     dn yn     e_dy  vdda vss tgpair n=6
xsdc  dp vcm    dn vcm    e_dc  vdda vss tgpair n=2
xsey  ep yp     en yn     sw_ey vdda vss tgpair n=6
xsfx  fp xsp    fn xsn    e_fx  vdda vss tgpair n=6
xsfc  fp vcm    fn vcm    sw_fc vdda vss tgpair n=2
* gap short Yp-Yn and X equaliser (open here: they close only in the gaps between phases)
xsyy yp yn e_yy vdda vss tgate n=2
xsxx xsp xsn e_xx vdda vss tgate n=1

* input mux: its outputs are the b plates
xmux in0p in0n in1p in1n sw_bm0 sw_bm1 bp bn vdda vss mux2

* comparators on Y and their references
xref vrefp vrefn th_hi th_mid th_lo vss cmpref
xshh rhp th_hi  rhn th_lo  sw_hithh vdda vss tgpair n=1
xsh0 rhp th_mid rhn th_mid sw_hith0 vdda vss tgpair n=1
xcmphi yp yn rhp rhn sw_cmpclk cmp_hi cmp_hib vbc1 vdda vss comparator
* comparator lo takes its inputs and outputs exchanged, so that its preset state is cmp_lo = 1
xcmplo yn yp th_hi th_lo sw_cmpclk cmp_lob cmp_lo vbc2 vdda vss comparator

* bias
xbias iref vbn vbnc vbp vbpc vbc1 vbc2 vdda vss bias

* top-level routing estimates of okera_ana (plain C, labelled as estimates)
cwxy sw_xy vss 15f
cwax e_ax vss 15f
cwac sw_ac vss 15f
cwby e_by vss 15f
cwbrp e_brp vss 15f
cwbrc e_brc vss 15f
cwbrn e_brn vss 15f
cwcx e_cx vss 15f
cwdy e_dy vss 15f
cwdc e_dc vss 15f
cwey sw_ey vss 15f
cwfx e_fx vss 15f
cwfc sw_fc vss 15f
cwbm0 sw_bm0 vss 15f
cwbm1 sw_bm1 vss 15f
cwcc sw_cmpclk vss 20f
cwrhp rhp vss 10f
cwrhn rhn vss 10f
cwthh th_hi vss 10f
cwthl th_lo vss 10f
cwthm th_mid vss 10f
cwchi cmp_hi vss 5f
cwclo cmp_lo vss 5f
cwyy e_yy vss 15f
cwxx e_xx vss 15f

* ---- injection at the breaks (bench, to measure): Vi in series, forward (+) side on the
* amplifier's input; Ii into the return side. Both are 0 at DC.
vinjp xp xsp dc 0 ac 0
vinjn xn xsn dc 0 ac 0
iinjp 0 xsp dc 0 ac 0
iinjn 0 xsn dc 0 ac 0
vinjc vcmfbo vcmfbc dc 0 ac 0
iinjc 0 vcmfbc dc 0 ac 0

* ---- bench fixtures for the operating point only (never part of the circuit) ----
* Each is a 1e12 H inductor: a short at DC, 6e14 Ohm at the sweep's 100 Hz start, where the
* nodes it holds see 1-3e9 Ohm of their 0.5-1 pF. (A resistor would have to beat the
* simulator's gmin, 1e12 Ohm on every junction of the switches, and still be open there.)
* X floats in P1..P3 (only capacitors and the OTA's gate on it): each output, less half the
* differential level asked for, holds X where the closed loop keeps it (yp - yn = level, X's
* common mode at Y's). In IDLE and S the xy switch does the same.
vlevp yp kyp dc 0
lfxp kyp xsp 1e12
vlevn yn kyn dc 0
lfxn kyn xsn 1e12
* vcmfb has no DC path: it is held at the switched-capacitor CMFB's steady state, where CS,
* charged to vbn - vcm in cm1, moves no charge in cm2: vcmfb = vbn + (yp + yn)/2 - vcm. The
* difference is passed through 50 mV * tanh(x / 50 mV): x itself at the solution (|x| < 1 mV,
* error below 1 uV), but bounded while the solver searches, so that its first steps, with Y
* far from vcm, cannot turn the sinks off and leave the whole OTA on a dead operating point.
bfcm kcm 0 v = v(vbn) + 0.05*tanh((0.5*(v(yp) + v(yn)) - v(vcm))/0.05)
lfcm kcm vcmfbc 1e12
* C2 floats in P3 and C3 in P2, holding their charge: their plates are held at vcm, their
* mid-scale value, in those configurations (series 1 Ohm), and not at all otherwise (1e18 Ohm)
rfcp cp kfcp 1e18
lfcp kfcp vcm 1e12
rfcn cn kfcn 1e18
lfcn kfcn vcm 1e12
rfdp dp kfdp 1e18
lfdp kfdp vcm 1e12
rfdn dn kfdn 1e18
lfdn kfdn vcm 1e12
rfep ep kfep 1e18
lfep kfep vcm 1e12
rfen en kfen 1e18
lfen kfen vcm 1e12
rffp fp kffp 1e18
lffp kffp vcm 1e12
rffn fn kffn 1e18
lffn kffn vcm 1e12

* starting guess for the operating point: X and Y at vcm, the OTA's folding nodes from the
* supply (they sit 0.22-0.29 V and 0.80-0.87 V below it over the corners); guesses for the
* bias cell's nodes, 0.1-0.2 V apart between corners, made the solver's first try fail more
.nodeset v(yp)=0.9 v(yn)=0.9 v(xp)=0.9 v(xn)=0.9 v(xsp)=0.9 v(xsn)=0.9
+ v(xota.fp)={vdd-0.25} v(xota.fn)={vdd-0.25} v(xota.dp)={vdd-0.85} v(xota.dn)={vdd-0.85}
+ v(xota.tail)=0.3 v(xota.sp)=0.3 v(xota.sn)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save yp yn xp xn xsp xsn vcmfbo vcmfbc vbn vcm vdda ap an bp bn cp cn dp dn ep en fp fn
+ vinjp#branch vinjn#branch vinjc#branch
op
let vhiv = v(vdda)
set vhi = "$&vhiv"
destroy all
set allsw = ( xy ax ac bm0 bm1 by brp brc brn cx dy dc ey fx fc hith0 hithh cm1 cm2 yy cmpclk )
set plates = ( cp cn dp dn ep en fp fn )
set nbad = 0
foreach cfg idle s p1 p2 p3
  * the phase table (one side) and what floats
  set sws = ( xy ac brc cx dc ey fc )
  set flt = ( none )
  set levs = ( 0 )
  strcmp q $cfg s
  if $q = 0
    set sws = ( xy ac bm0 cx dc ey fc )
  end
  strcmp q $cfg p1
  if $q = 0
    set sws = ( ax by cx dc ey fc )
    set levs = ( -0.5 0 0.5 )
  end
  strcmp q $cfg p2
  if $q = 0
    set sws = ( ax brc cx dy )
    set flt = ( ep en fp fn )
    set levs = ( -0.5 0 0.5 )
  end
  strcmp q $cfg p3
  if $q = 0
    set sws = ( ac by ey fx )
    set flt = ( cp cn dp dn )
    set levs = ( -0.5 0 0.5 )
  end
  foreach cm cm1 cm2
    foreach lev $levs
      foreach s $allsw
        alter vsw_$s dc = 0
      end
      foreach s $sws
        alter vsw_$s dc = $vhi
      end
      alter vsw_hithh dc = $vhi
      alter vsw_$cm dc = $vhi
      foreach p $plates
        alter rf$p = 1e18
      end
      foreach p $flt
        strcmp q $p none
        if $q ne 0
          alter rf$p = 1
        end
      end
      let hl = 0.5*$lev
      alter vlevp dc = $&hl
      let hl = -0.5*$lev
      alter vlevn dc = $&hl
      set tag = {$cfg}_{$cm}_$lev
      * ---- the operating point, checked. A false one (Y off its level or vcm, or the bias
      * cell on its second, dead solution with vbn below ground, which the solver's gmin
      * stepping can reach) is tried again with a larger gmin; the AC runs keep the gmin of
      * the operating point that passed.
      set opok = 0
      foreach g 1e-12 1e-10
        if $opok = 0
          option gmin=$g
          op
          let yd = v(yp) - v(yn)
          let ycm = 0.5*(v(yp) + v(yn))
          let xcm = 0.5*(v(xp) + v(xn))
          let dvf = v(vcmfbo) - v(vbn)
          let vb = v(vbn)
          echo "op $tag (gmin $g): yd = $&yd ycm = $&ycm xcm = $&xcm vcmfb-vbn = $&dvf vbn = $&vb"
          let bad = 0
          if abs(yd - $lev) > 5e-3
            let bad = 1
          end
          if abs(ycm - v(vcm)) > 20e-3 or abs(xcm - v(vcm)) > 20e-3 or v(vbn) < 0.3
            let bad = 1
          end
          if bad = 0
            set opok = 1
          end
          destroy all
        end
      end
      if $opok = 0
        echo "ota_loop: operating point of $tag is off"
        let nbad = $nbad + 1
        set nbad = "$&nbad"
      end
      if $opok = 1
        * ---- dm, Vi run
        alter @vinjp[acmag] = 0.5
        alter @vinjn[acmag] = 0.5
        alter @vinjn[acphase] = 180
        ac dec 20 100 3e9
        set pv = $curplot
        let dm_vf = v(xp) - v(xn)
        let dm_vr = v(xsp) - v(xsn)
        alter @vinjp[acmag] = 0
        alter @vinjn[acmag] = 0
        alter @vinjn[acphase] = 0
        * ---- dm, Ii run
        alter @iinjp[acmag] = 0.5
        alter @iinjn[acmag] = 0.5
        alter @iinjn[acphase] = 180
        ac dec 20 100 3e9
        set pi = $curplot
        let dm_if = -(i(vinjp) - i(vinjn))
        let dm_ir = 1 + (i(vinjp) - i(vinjn))
        alter @iinjp[acmag] = 0
        alter @iinjn[acmag] = 0
        alter @iinjn[acphase] = 0
        * ---- cx, Vi run
        alter @vinjp[acmag] = 0.5
        alter @vinjn[acmag] = 0.5
        ac dec 20 100 3e9
        set pcv = $curplot
        let cx_vf = 0.5*(v(xp) + v(xn))
        let cx_vr = 0.5*(v(xsp) + v(xsn))
        alter @vinjp[acmag] = 0
        alter @vinjn[acmag] = 0
        * ---- cx, Ii run
        alter @iinjp[acmag] = 0.5
        alter @iinjn[acmag] = 0.5
        ac dec 20 100 3e9
        set pci = $curplot
        let cx_if = -(i(vinjp) + i(vinjn))
        let cx_ir = 1 + (i(vinjp) + i(vinjn))
        alter @iinjp[acmag] = 0
        alter @iinjn[acmag] = 0
        * ---- cmfb, Vi run
        alter @vinjc[acmag] = 1
        ac dec 20 100 3e9
        set pfv = $curplot
        let cf_vf = v(vcmfbo)
        let cf_vr = v(vcmfbc)
        alter @vinjc[acmag] = 0
        * ---- cmfb, Ii run (the last plot: it collects the record)
        alter @iinjc[acmag] = 1
        ac dec 20 100 3e9
        let cf_if = -i(vinjc)
        let cf_ir = 1 + i(vinjc)
        alter @iinjc[acmag] = 0
        let dm_vf = {$pv}.dm_vf
        let dm_vr = {$pv}.dm_vr
        let dm_if = {$pi}.dm_if
        let dm_ir = {$pi}.dm_ir
        let cx_vf = {$pcv}.cx_vf
        let cx_vr = {$pcv}.cx_vr
        let cx_if = {$pci}.cx_if
        let cx_ir = {$pci}.cx_ir
        let cf_vf = {$pfv}.cf_vf
        let cf_vr = {$pfv}.cf_vr
        foreach l dm cx cf
          foreach q vf vr if ir
            let {$l}_{$q}_re = real({$l}_$q)
            let {$l}_{$q}_im = imag({$l}_$q)
          end
        end
        wrdata loop_{$tag}.txt dm_vf_re dm_vf_im dm_vr_re dm_vr_im dm_if_re dm_if_im dm_ir_re dm_ir_im
+ cx_vf_re cx_vf_im cx_vr_re cx_vr_im cx_if_re cx_if_im cx_ir_re cx_ir_im
+ cf_vf_re cf_vf_im cf_vr_re cf_vr_im cf_if_re cf_if_im cf_ir_re cf_ir_im
        destroy all
      end
      option gmin=1e-12
    end
  end
end
echo "ota_loop: $nbad operating point(s) off"
.endc
.end
