* ----------------------------------------------------------------------------
* okera.spice  the converter: sequencer and analog blocks
* ----------------------------------------------------------------------------
* The sequencer runs in Icarus through d_cosim. Its outputs reach the enable lines through
* bridges with 100 ps edges and 500 Ohm, the output stage of the standard cell that drives a line.
.subckt okera in0p in0n in1p in1n vrefp vrefn vcm iref clk rst_n start
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy
+ vdda vddd vss
xseq clk rst_n start cmp_hi cmp_lo
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_xx sw_cmpclk
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy vddd vss okera_seqio
xana in0p in0n in1p in1n vrefp vrefn vcm iref
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_xx sw_cmpclk cmp_hi cmp_lo
+ ap an bp bn cp cn dp dn ep en fp fn vdda vss okera_ana
.ends okera

* ---------------------------------------------------------------- sequencer
* Icarus runs one d_cosim instance per simulation, so a bench with two converters instances
* okera_seqbr twice around its own two-sequencer model.
.subckt okera_seqio clk rst_n start cmp_hi cmp_lo
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_xx sw_cmpclk
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy vddd vss
xbr clk rst_n start cmp_hi cmp_lo
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_xx sw_cmpclk
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy vddd vss
+ d_lo d_hi d_start d_rst_n d_clk
+ d_busy d_cvalid d_cch d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_cmpclk d_xx d_yy d_cm2 d_cm1 d_hithh d_hith0 d_fc d_fx d_ey d_dc d_dy d_cx d_brn d_brc d_brp
+ d_by d_bm1 d_bm0 d_ac d_ax d_xy okera_seqbr
acosim [d_lo d_hi d_start d_rst_n d_clk]
+ [d_busy d_cvalid d_cch d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_cmpclk d_xx d_yy d_cm2 d_cm1 d_hithh d_hith0 d_fc d_fx d_ey d_dc d_dy d_cx d_brn d_brc d_brp
+ d_by d_bm1 d_bm0 d_ac d_ax d_xy] null okera_seq_sim
.model okera_seq_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/okera_cosim.vvp"] delay=10p
.ends okera_seqio

* Inputs are read at vddd/2 with no unknown band: a step that lands inside a clock edge would
* otherwise show the flops an extra edge.
.subckt okera_seqbr clk rst_n start cmp_hi cmp_lo
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_xx sw_cmpclk
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy vddd vss
+ d_lo d_hi d_start d_rst_n d_clk
+ d_busy d_cvalid d_cch d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_cmpclk d_xx d_yy d_cm2 d_cm1 d_hithh d_hith0 d_fc d_fx d_ey d_dc d_dy d_cx d_brn d_brc d_brp
+ d_by d_bm1 d_bm0 d_ac d_ax d_xy
abrin [clk rst_n start cmp_hi cmp_lo] [d_clk d_rst_n d_start d_hi d_lo] seq_in
abrout [d_xy d_ax d_ac d_bm0 d_bm1 d_by d_brp d_brc d_brn d_cx d_dy d_dc d_ey d_fx d_fc d_hith0
+ d_hithh d_cm1 d_cm2 d_yy d_xx d_cmpclk]
+ [q_xy q_ax q_ac q_bm0 q_bm1 q_by q_brp q_brc q_brn q_cx q_dy q_dc q_ey q_fx q_fc q_hith0
+ q_hithh q_cm1 q_cm2 q_yy q_xx q_cmpclk] seq_out
abrcode [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_cch d_cvalid d_busy]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy] seq_out
.model seq_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
rxy     q_xy     sw_xy     500
rax     q_ax     sw_ax     500
rac     q_ac     sw_ac     500
rbm0    q_bm0    sw_bm0    500
rbm1    q_bm1    sw_bm1    500
rby     q_by     sw_by     500
rbrp    q_brp    sw_brp    500
rbrc    q_brc    sw_brc    500
rbrn    q_brn    sw_brn    500
rcx     q_cx     sw_cx     500
rdy     q_dy     sw_dy     500
rdc     q_dc     sw_dc     500
rey     q_ey     sw_ey     500
rfx     q_fx     sw_fx     500
rfc     q_fc     sw_fc     500
rhith0  q_hith0  sw_hith0  500
rhithh  q_hithh  sw_hithh  500
rcm1    q_cm1    sw_cm1    500
rcm2    q_cm2    sw_cm2    500
ryy     q_yy     sw_yy     500
rxx     q_xx     sw_xx     500
rcmpclk q_cmpclk sw_cmpclk 500
.ends okera_seqbr

* ---------------------------------------------------------------- analog blocks
.subckt okera_ana in0p in0n in1p in1n vrefp vrefn vcm iref
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_xx sw_cmpclk cmp_hi cmp_lo
+ ap an bp bn cp cn dp dn ep en fp fn vdda vss

* delay cells on the enable lines: the partners of each constant-potential switch break
* after it (end of P1 fc, then by and dc; end of P2 cx, then ax and ref(d); end of P3 ac,
* then fx). Each dly delays both edges, so the switches that join X at a falling edge also
* make after the X equaliser has opened.
xdby   sw_by  e_by   vdda vss dly
xddc   sw_dc  e_dc   vdda vss dly
xdfx   sw_fx  e_fx   vdda vss dly
xdax   sw_ax  e_ax   vdda vss dly l=3
xdbrp  sw_brp e_brp  vdda vss dly l=3
xdbrn  sw_brn e_brn  vdda vss dly l=3
* brc makes after brp and brn break (dly makes faster than it breaks): a reset closes it while
* they still break
xdbrc  sw_brc e_brc  vdda vss dly l=5
* dy makes with ref(d), so that P2 never runs with C2 in the loop and plate b floating
xddy   sw_dy  e_dy   vdda vss dly l=3
* cx makes 19-26 ns late: xx must be open before any switch joins X at the falling edge
xmcx   sw_cx  e_cx   vdda vss mkdly
* gap short and X equaliser close once the comparators hold and X is joined to no plate
xmyy   sw_yy  e_yy   vdda vss mkdly
xmxx   sw_xx  e_xx   vdda vss mkdly

* core: OTA, CMFB, C1-C3 with every plate a port
xcore xp xn yp yn ap an bp bn cp cn dp dn ep en fp fn sw_cm1 sw_cm2 vbn vbnc vbp vbpc vcm vdda vss
+ core

* ---------------------------------------------------------------- plate switches
* Loop switches (ax cx fx on X, by dy ey on Y) are 6 units, under 2 kOhm at ss_cold, so that
* two in series with 1.25 pF keep their pole above the loop's crossover. cx opens slowly (its
* driver at L = 2 um, a 3-4 ns edge) so that the loop takes up its channel charge whatever the
* residue; with a fast edge, the share left on C2 followed Y and set a 0.2 % gain error.
* References 4 units (C1 settles to a new reference in the window at ss_cold); xy and the
* constant-potential switches 2 units (they carry one plate's charge outside the loop). The two
* sides of each pair share one driver.
*      side p          side n (references crossed)
xsxy  xp yp    xn yn    sw_xy vdda vss tgpair n=2
xsax  ap xp    an xn    e_ax  vdda vss tgpair n=6
xsac  ap vcm   an vcm   sw_ac vdda vss tgpair n=2
xsby  bp yp    bn yn    e_by  vdda vss tgpair n=6
xsbrp bp vrefp bn vrefn e_brp vdda vss tgpair n=4
xsbrc bp vcm   bn vcm   e_brc vdda vss tgpair n=4
xsbrn bp vrefn bn vrefp e_brn vdda vss tgpair n=4
xscx  cp xp    cn xn    e_cx  vdda vss tgpair n=6 ld=2
xsdy  dp yp    dn yn    e_dy  vdda vss tgpair n=6
xsdc  dp vcm   dn vcm   e_dc  vdda vss tgpair n=2
xsey  ep yp    en yn    sw_ey vdda vss tgpair n=6
xsfx  fp xp    fn xn    e_fx  vdda vss tgpair n=6
xsfc  fp vcm   fn vcm   sw_fc vdda vss tgpair n=2

* ---------------------------------------------------------------- gap short and X equaliser
* yy holds Y's difference near zero in every conversion gap, so that the open-loop OTA does
* not run Y to the rails; every plate on Y then has its partner floating. xx clears the
* charge that the opening switches leave on X's own capacitance (about 140 fF a side, the
* input pair), which followed the residue and d; one unit settles it within the gap.
xsyy yp yn e_yy vdda vss tgate n=2
xsxx xp xn e_xx vdda vss tgate n=1

* ---------------------------------------------------------------- input mux, C1's b plates
xmux in0p in0n in1p in1n sw_bm0 sw_bm1 bp bn vdda vss mux2

* ---------------------------------------------------------------- comparators
xref vrefp vrefn th_hi th_mid th_lo vss cmpref
* comparator hi: +Vref/4 in cycles 1-9, the mid tap on both inputs for cycle 10's sign
xshh rhp th_hi  rhn th_lo  sw_hithh vdda vss tgpair n=1
xsh0 rhp th_mid rhn th_mid sw_hith0 vdda vss tgpair n=1
xcmphi yp yn rhp rhn sw_cmpclk cmp_hi cmp_hib vbc1 vdda vss comparator
* comparator lo takes its inputs and outputs exchanged, so that its preset state is cmp_lo = 1
xcmplo yn yp th_hi th_lo sw_cmpclk cmp_lob cmp_lo vbc2 vdda vss comparator

* ---------------------------------------------------------------- bias, from 10 uA
xbias iref vbn vbnc vbp vbpc vbc1 vbc2 vdda vss bias

* ---------------------------------------------------------------- wire-load estimates
* enable lines: about 150 um of met1/met2 each at 0.1 fF/um; between delay cells 30 um
cwxy  sw_xy    vss 15f
cwax  e_ax     vss 15f
cwac  sw_ac    vss 15f
cwby  e_by     vss 15f
cwbrp e_brp    vss 15f
cwbrc e_brc    vss 15f
cwbrn e_brn    vss 15f
cwcx  e_cx     vss 15f
cwdy  e_dy     vss 15f
cwdc  e_dc     vss 15f
cwey  sw_ey    vss 15f
cwfx  e_fx     vss 15f
cwfc  sw_fc    vss 15f
cwbm0 sw_bm0   vss 15f
cwbm1 sw_bm1   vss 15f
cwcc  sw_cmpclk vss 20f
cwyy  e_yy     vss 15f
cwxx  e_xx     vss 15f
* comparator reference nets and outputs: about 100 um each
cwrhp rhp      vss 10f
cwrhn rhn      vss 10f
cwthh th_hi    vss 10f
cwthl th_lo    vss 10f
cwthm th_mid   vss 10f
cwchi cmp_hi   vss 5f
cwclo cmp_lo   vss 5f
* X and Y outside the drawn core to their switches: about 100 um of met2 each; each plate
* from its port to its switches about 50 um
cwxp  xp       vss 10f
cwxn  xn       vss 10f
cwyp  yp       vss 10f
cwyn  yn       vss 10f
cwap  ap       vss 5f
cwan  an       vss 5f
cwbp  bp       vss 5f
cwbn  bn       vss 5f
cwcp  cp       vss 5f
cwcn  cn       vss 5f
cwdp  dp       vss 5f
cwdn  dn       vss 5f
cwep  ep       vss 5f
cwen  en       vss 5f
cwfp  fp       vss 5f
cwfn  fn       vss 5f
.ends okera_ana
