* okera: the whole OKERA converter, hand-written SPICE above the leaf cells.
*
* Analog: core (OTA + SC CMFB + C1..C3 per side), the plate switches (tgate), the input mux
* (mux2, whose switches are C1's b-plate sampling switches bm0/bm1), the two comparators with
* the reference ladder cmpref, and the bias block. Logic: the sequencer okera_seq, simulated in
* Icarus through ngspice's d_cosim; its outputs reach the analog cells through dac bridges with
* 100 ps edges and 500 Ohm, standing for the standard-cell output stage that drives each enable
* line, and its inputs are read through adc bridges at vddd/2.
*
* Subcircuits: okera, the converter with the ports of the plan, made of okera_seqio (the
* sequencer in d_cosim between its bridges, okera_seqbr) and okera_ana (every analog block; its
* ports are the enable lines, the decisions and, for benches that reach a capacitor, the twelve
* plates).
*
* Gap short (yy, behind a make delay mkdly): shorts Yp to Yn in each open-loop gap, once the
* comparators have decided, so that the OTA does not run Y to the rails while X floats.
*
* Break delays (brkdly): a switch that must open after the capacitor's constant-potential switch,
* where both open at the same rising clock edge, gets its opening delayed in transistors:
*   end of P1: fc fixes C3; by and dc open late.     end of P2: cx fixes C2; ax, brp/brc/brn late.
*   end of P3: ac fixes C1; fx opens late.
* (ey and dy, the partners that open half a clock later, are ordered by the sequencer.)
*
* Switch sizes, in tgate units (low-Vt NMOS 1/0.15 um with PMOS 2/0.35 um; 2.6 kOhm at 0.9 V
* at tt, 11 kOhm at ss_cold, where mid-supply is hardest to pass):
*   in the loop (ax cx fx at X, by dy ey at Y): m=6, so that a switch is under 2 kOhm at
*     ss_cold; two of them in series with 1.25 pF make a pole near 30 MHz there, above the
*     loop's crossover, and near 90 MHz at tt.
*   xy (IDLE and S only): m=2.   references (brp brc brn): m=4, 2.75 kOhm at ss_cold, so C1
*     settles to a new reference within 30 tau of the 500 ns window.
*   at vcm (ac dc fc): m=2; they carry only the charge of one plate outside the loop.
*   comparator-reference selectors: m=1; they carry only kickback.
.subckt okera in0p in0n in1p in1n vrefp vrefn vcm iref clk rst_n start
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy
+ vdda vddd vss
xseq clk rst_n start cmp_hi cmp_lo
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_cmpclk
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy vddd vss okera_seqio
xana in0p in0n in1p in1n vrefp vrefn vcm iref
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_cmpclk cmp_hi cmp_lo
+ ap an bp bn cp cn dp dn ep en fp fn vdda vss okera_ana
.ends okera

* ---- the sequencer: okera_seq in d_cosim between its bridges ----
* d_cosim joins a vector to its node list most significant bit first, so both lists run from
* the top bit down: din = {cmp_lo, cmp_hi, start, rst_n, clk}; dout = {busy, code_valid,
* code_ch, code[9:0], cmp_clk, sw[19:0]}. (Icarus runs one d_cosim instance per simulation.)
.subckt okera_seqio clk rst_n start cmp_hi cmp_lo
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_cmpclk
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy vddd vss
xbr clk rst_n start cmp_hi cmp_lo
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_cmpclk
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy vddd vss
+ d_lo d_hi d_start d_rst_n d_clk
+ d_busy d_cvalid d_cch d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_cmpclk d_yy d_cm2 d_cm1 d_hithh d_hith0 d_fc d_fx d_ey d_dc d_dy d_cx d_brn d_brc d_brp d_by d_bm1 d_bm0 d_ac d_ax d_xy okera_seqbr
acosim [d_lo d_hi d_start d_rst_n d_clk]
+ [d_busy d_cvalid d_cch d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_cmpclk d_yy d_cm2 d_cm1 d_hithh d_hith0 d_fc d_fx d_ey d_dc d_dy d_cx d_brn d_brc d_brp d_by d_bm1 d_bm0 d_ac d_ax d_xy] null okera_seq_sim
.model okera_seq_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/okera_cosim.vvp"] delay=10p
.ends okera_seqio

* ---- the sequencer's bridges: its inputs read at vddd/2 (no unknown band), its outputs driven
* with 100 ps edges through the output resistance of the standard cell on each enable line ----
.subckt okera_seqbr clk rst_n start cmp_hi cmp_lo
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_cmpclk
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy vddd vss
+ d_lo d_hi d_start d_rst_n d_clk
+ d_busy d_cvalid d_cch d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_cmpclk d_yy d_cm2 d_cm1 d_hithh d_hith0 d_fc d_fx d_ey d_dc d_dy d_cx d_brn d_brc d_brp d_by d_bm1 d_bm0 d_ac d_ax d_xy
abrin [clk rst_n start cmp_hi cmp_lo] [d_clk d_rst_n d_start d_hi d_lo] seq_in
abrout [d_xy d_ax d_ac d_bm0 d_bm1 d_by d_brp d_brc d_brn d_cx d_dy d_dc d_ey d_fx d_fc d_hith0 d_hithh d_cm1 d_cm2 d_yy d_cmpclk]
+ [q_xy q_ax q_ac q_bm0 q_bm1 q_by q_brp q_brc q_brn q_cx q_dy q_dc q_ey q_fx q_fc q_hith0 q_hithh q_cm1 q_cm2 q_yy q_cmpclk] seq_out
abrcode [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_cch d_cvalid d_busy]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_ch code_valid busy] seq_out
.model seq_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
rxy q_xy sw_xy 500
rax q_ax sw_ax 500
rac q_ac sw_ac 500
rbm0 q_bm0 sw_bm0 500
rbm1 q_bm1 sw_bm1 500
rby q_by sw_by 500
rbrp q_brp sw_brp 500
rbrc q_brc sw_brc 500
rbrn q_brn sw_brn 500
rcx q_cx sw_cx 500
rdy q_dy sw_dy 500
rdc q_dc sw_dc 500
rey q_ey sw_ey 500
rfx q_fx sw_fx 500
rfc q_fc sw_fc 500
rhith0 q_hith0 sw_hith0 500
rhithh q_hithh sw_hithh 500
rcm1 q_cm1 sw_cm1 500
rcm2 q_cm2 sw_cm2 500
ryy q_yy sw_yy 500
rcmpclk q_cmpclk sw_cmpclk 500
.ends okera_seqbr

* ---- every analog block ----
.subckt okera_ana in0p in0n in1p in1n vrefp vrefn vcm iref
+ sw_xy sw_ax sw_ac sw_bm0 sw_bm1 sw_by sw_brp sw_brc sw_brn sw_cx sw_dy sw_dc sw_ey sw_fx sw_fc
+ sw_hith0 sw_hithh sw_cm1 sw_cm2 sw_yy sw_cmpclk cmp_hi cmp_lo
+ ap an bp bn cp cn dp dn ep en fp fn vdda vss
* ---- break delays on the switches that open after a constant-potential partner ----
xdby  sw_by  e_by  vdda vss brkdly
xddc  sw_dc  e_dc  vdda vss brkdly
xdax  sw_ax  e_ax  vdda vss brkdly
xdfx  sw_fx  e_fx  vdda vss brkdly
* ref(d) breaks two delays after cx, one after ax: opening together with ax, its channel
* charge reached X through C1 and added about -d*3.7 mV to the next residue
xdbrp1 sw_brp  e1_brp vdda vss brkdly
xdbrp2 e1_brp  e_brp  vdda vss brkdly
xdbrn1 sw_brn  e1_brn vdda vss brkdly
xdbrn2 e1_brn  e_brn  vdda vss brkdly
* brc also makes late (19-26 ns), so that a reset, which closes it at once, never joins vcm to
* a reference through a brp or brn still breaking
xmbrc  sw_brc  m_brc  vdda vss mkdly
xdbrc1 m_brc   e1_brc vdda vss brkdly
xdbrc2 e1_brc  e_brc  vdda vss brkdly
* ---- make delay on the gap short: it closes 19-26 ns after R, once the comparators hold ----
xdyy  sw_yy  e_yy  vdda vss mkdly

* ---- core: OTA, CMFB and capacitors (every plate a port) ----
xcore xp xn yp yn ap an bp bn cp cn dp dn ep en fp fn sw_cm1 sw_cm2 vbn vbnc vbp vbpc vcm vdda vss core

* ---- plate switches, p side (n side mirrors it with the references crossed) ----
xsxyp xp yp sw_xy vdda vss tgate n=2
xsaxp ap xp e_ax vdda vss tgate n=6
xsacp ap vcm sw_ac vdda vss tgate n=2
xsbyp bp yp e_by vdda vss tgate n=6
xsbrpp bp vrefp e_brp vdda vss tgate n=4
xsbrcp bp vcm e_brc vdda vss tgate n=4
xsbrnp bp vrefn e_brn vdda vss tgate n=4
xscxp cp xp sw_cx vdda vss tgate n=6
xsdyp dp yp sw_dy vdda vss tgate n=6
xsdcp dp vcm e_dc vdda vss tgate n=2
xseyp ep yp sw_ey vdda vss tgate n=6
xsfxp fp xp e_fx vdda vss tgate n=6
xsfcp fp vcm sw_fc vdda vss tgate n=2
* n side
xsxyn xn yn sw_xy vdda vss tgate n=2
xsaxn an xn e_ax vdda vss tgate n=6
xsacn an vcm sw_ac vdda vss tgate n=2
xsbyn bn yn e_by vdda vss tgate n=6
xsbrpn bn vrefn e_brp vdda vss tgate n=4
xsbrcn bn vcm e_brc vdda vss tgate n=4
xsbrnn bn vrefp e_brn vdda vss tgate n=4
xscxn cn xn sw_cx vdda vss tgate n=6
xsdyn dn yn sw_dy vdda vss tgate n=6
xsdcn dn vcm e_dc vdda vss tgate n=2
xseyn en yn sw_ey vdda vss tgate n=6
xsfxn fn xn e_fx vdda vss tgate n=6
xsfcn fn vcm sw_fc vdda vss tgate n=2

* ---- gap short: Yp to Yn in the open-loop gap of every conversion clock (from R + 20 ns
* to F); every plate on Y then has its partner floating, so no stored charge moves. m=2:
* a few kOhm against the OTA's MOhm output holds Y's difference near zero. ----
xsyy yp yn e_yy vdda vss tgate n=2

* ---- input mux: its outputs are the b plates ----
xmux in0p in0n in1p in1n sw_bm0 sw_bm1 bp bn vdda vss mux2

* ---- comparators and their references ----
xref vrefp vrefn th_hi th_mid th_lo vss cmpref
* comparator hi: +Vref/4 in cycles 1-9, the mid tap on both inputs for cycle 10's sign
xshhp rhp th_hi  sw_hithh vdda vss tgate n=1
xshhn rhn th_lo  sw_hithh vdda vss tgate n=1
xsh0p rhp th_mid sw_hith0 vdda vss tgate n=1
xsh0n rhn th_mid sw_hith0 vdda vss tgate n=1
xcmphi yp yn rhp rhn sw_cmpclk cmp_hi cmp_hib vbc1 vdda vss comparator
xcmplo yp yn th_lo th_hi sw_cmpclk cmp_lo cmp_lob vbc2 vdda vss comparator

* ---- bias from the 10 uA bench current ----
xbias iref vbn vbnc vbp vbpc vbc1 vbc2 vdda vss bias

* ---- wire-load estimates of the top-level routing (plain C, labelled as estimates) ----
* enable lines: about 150 um of met1/met2 each, 0.1 fF/um
cwxy sw_xy vss 15f
cwax e_ax vss 15f
cwac sw_ac vss 15f
cwby e_by vss 15f
cwbrp e_brp vss 15f
cwbrc e_brc vss 15f
cwbrn e_brn vss 15f
cwb1p e1_brp vss 3f
cwb1c e1_brc vss 3f
cwb1n e1_brn vss 3f
cwmbc m_brc vss 3f
cwcx sw_cx vss 15f
cwdy sw_dy vss 15f
cwdc e_dc vss 15f
cwey sw_ey vss 15f
cwfx e_fx vss 15f
cwfc sw_fc vss 15f
cwbm0 sw_bm0 vss 15f
cwbm1 sw_bm1 vss 15f
cwcc sw_cmpclk vss 20f
cwyy e_yy vss 15f
* comparator reference nets and outputs: about 100 um each
cwrhp rhp vss 10f
cwrhn rhn vss 10f
cwthh th_hi vss 10f
cwthl th_lo vss 10f
cwthm th_mid vss 10f
cwchi cmp_hi vss 5f
cwclo cmp_lo vss 5f
.ends okera_ana
