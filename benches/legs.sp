output legs of every stage-1 cell at its tree load
* ============================================================================
* legs.sp : leg balance bench, tree loads
* ============================================================================
* The clock pair crosses at 2, 4, 6 and 8 ns (rising) and 3, 5, 7 and 9 ns
* (falling), and the select pair of the selector at 2.5, 3.5, 5.5 and 6.5 ns.
* Each event is measured in the window after its input crossing: the 50 % time
* of the positive leg (_p), of the negative leg (_n) and the crossing of the
* pair (_x), each in ps from the input crossing.

.include $ROOT/block/generated/loads.spice

.param vdd   = 1.2
.param tramp = 80p
.param tper  = 2n

* ----------------------------------------------------------------------------
* Supplies, half-supply reference and clock pair
* ----------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vvss vss 0 0
vmid mid 0 {vdd/2}
vck  ck  0 pulse(0 {vdd} {tper - tramp/2} {tramp} {tramp} {tper/2 - tramp} {tper})
vckn ckn 0 pulse({vdd} 0 {tper - tramp/2} {tramp} {tramp} {tper/2 - tramp} {tper})

* ----------------------------------------------------------------------------
* Data: FF A's input moves at 3 and 5 ns and FF B's the other way, the
* latch's at 4.5 and 6.5 ns, each while its cell is closed
* ----------------------------------------------------------------------------
vda  da  0 pwl(0 0 {3n - tramp/2} 0 {3n + tramp/2} {vdd} {5n - tramp/2} {vdd} {5n + tramp/2} 0)
vdan dan 0 pwl(0 {vdd} {3n - tramp/2} {vdd} {3n + tramp/2} 0 {5n - tramp/2} 0 {5n + tramp/2} {vdd})
vdl  dl  0 pwl(0 0 {4.5n - tramp/2} 0 {4.5n + tramp/2} {vdd} {6.5n - tramp/2} {vdd} {6.5n + tramp/2} 0)
vdln dln 0 pwl(0 {vdd} {4.5n - tramp/2} {vdd} {4.5n + tramp/2} 0 {6.5n - tramp/2} 0 {6.5n + tramp/2} {vdd})

* ----------------------------------------------------------------------------
* Selector inputs: A = 1 and B = 0 until 4.25 ns, then A = 0 and B = 1
* ----------------------------------------------------------------------------
vsa  sa  0 pwl(0 {vdd} {4.25n - tramp/2} {vdd} {4.25n + tramp/2} 0)
vsan san 0 pwl(0 0 {4.25n - tramp/2} 0 {4.25n + tramp/2} {vdd})
vsb  sb  0 pwl(0 0 {4.25n - tramp/2} 0 {4.25n + tramp/2} {vdd})
vsbn sbn 0 pwl(0 {vdd} {4.25n - tramp/2} {vdd} {4.25n + tramp/2} 0)
vsel sel 0 pwl(0 0 {2.5n - tramp/2} 0 {2.5n + tramp/2} {vdd} {3.5n - tramp/2} {vdd} {3.5n + tramp/2} 0
+                  {5.5n - tramp/2} 0 {5.5n + tramp/2} {vdd} {6.5n - tramp/2} {vdd} {6.5n + tramp/2} 0)
vseln seln 0 pwl(0 {vdd} {2.5n - tramp/2} {vdd} {2.5n + tramp/2} 0 {3.5n - tramp/2} 0 {3.5n + tramp/2} {vdd}
+                  {5.5n - tramp/2} {vdd} {5.5n + tramp/2} 0 {6.5n - tramp/2} 0 {6.5n + tramp/2} {vdd})

* ----------------------------------------------------------------------------
* Cells of a stage-4 module, each with its tree load
* ----------------------------------------------------------------------------
xffa da  dan ck  ckn qa  qan  vdd vss edtree_dff_1
xffb dan da  ck  ckn qb  qbn  vdd vss edtree_dff_1
xlat dl  dln ckn ck  ql  qln  vdd vss edtree_dlat_1
xtd1 ck  ckn s   sn   vdd vss edtree_td1_1
xsel sa  san sb  sbn sel seln y  yn  vdd vss edtree_sel_1

cqa  qa  0 {load_s4_m0_a}
cqan qan 0 {load_s4_m0_an}
cqb  qb  0 {load_s4_m0_b}
cqbn qbn 0 {load_s4_m0_bn}
cql  ql  0 {load_s4_m0_l}
cqln qln 0 {load_s4_m0_ln}
cs   s   0 {load_s4_m0_s}
csn  sn  0 {load_s4_m0_sn}
cy   y   0 {load_s4_m0_y}
cyn  yn  0 {load_s4_m0_yn}

* ----------------------------------------------------------------------------
* Distributor: divider and delay cell at each level, and the R/8 and R/16
* dividers, each with its tree load
* ----------------------------------------------------------------------------
xdiva qan_a qa_a ck ckn qa_a qan_a vdd vss edtree_dff_1
xdivb qbn_b qb_b ck ckn qb_b qbn_b vdd vss edtree_dff_1
xdiv8 q8n   q8   ck ckn q8   q8n   vdd vss edtree_dff_1
xdiv16 q16n q16  ck ckn q16  q16n  vdd vss edtree_dff_1
xdlya ck ckn ya yan vdd vss edtree_dcd_1
xdlyb ck ckn yb ybn vdd vss edtree_dcd_1

cqa_a  qa_a  0 {load_dccd_a23}
cqan_a qan_a 0 {load_dccd_a23n}
cqb_b  qb_b  0 {load_dccd_b3}
cqbn_b qbn_b 0 {load_dccd_b3n}
cq8    q8    0 {load_div8_q}
cq8n   q8n   0 {load_div8_qn}
cq16   q16   0 {load_div16_q}
cq16n  q16n  0 {load_div16_qn}
cya    ya    0 {load_dccd_a1}
cyan   yan   0 {load_dccd_a1n}
cyb    yb    0 {load_dccd_b1}
cybn   ybn   0 {load_dccd_b1n}

* A divider with no defined start can rest at Q = QN until an edge upsets it,
* so every divider starts from Q = 0.
.ic v(qa_a)=0 v(qb_b)=0 v(q8)=0 v(q16)=0

.tran 5p 8n

* ----------------------------------------------------------------------------
* Module cells
* ----------------------------------------------------------------------------
.meas tran t_ffa4_p   when v(qa)=v(mid)      rise=1  from=4n   to=5n
.meas tran t_ffa4_n   when v(qan)=v(mid)     fall=1  from=4n   to=5n
.meas tran t_ffa4_x   when v(qa)=v(qan)      rise=1  from=4n   to=5n
.meas tran t_ffa6_p   when v(qa)=v(mid)      fall=1  from=6n   to=7n
.meas tran t_ffa6_n   when v(qan)=v(mid)     rise=1  from=6n   to=7n
.meas tran t_ffa6_x   when v(qa)=v(qan)      fall=1  from=6n   to=7n
.meas tran t_ffb4_p   when v(qb)=v(mid)      fall=1  from=4n   to=5n
.meas tran t_ffb4_n   when v(qbn)=v(mid)     rise=1  from=4n   to=5n
.meas tran t_ffb4_x   when v(qb)=v(qbn)      fall=1  from=4n   to=5n
.meas tran t_ffb6_p   when v(qb)=v(mid)      rise=1  from=6n   to=7n
.meas tran t_ffb6_n   when v(qbn)=v(mid)     fall=1  from=6n   to=7n
.meas tran t_ffb6_x   when v(qb)=v(qbn)      rise=1  from=6n   to=7n
.meas tran t_lat5_p   when v(ql)=v(mid)      rise=1  from=5n   to=6n
.meas tran t_lat5_n   when v(qln)=v(mid)     fall=1  from=5n   to=6n
.meas tran t_lat5_x   when v(ql)=v(qln)      rise=1  from=5n   to=6n
.meas tran t_lat7_p   when v(ql)=v(mid)      fall=1  from=7n   to=8n
.meas tran t_lat7_n   when v(qln)=v(mid)     rise=1  from=7n   to=8n
.meas tran t_lat7_x   when v(ql)=v(qln)      fall=1  from=7n   to=8n
.meas tran t_td14_p   when v(s)=v(mid)       rise=1  from=4n   to=5n
.meas tran t_td14_n   when v(sn)=v(mid)      fall=1  from=4n   to=5n
.meas tran t_td14_x   when v(s)=v(sn)        rise=1  from=4n   to=5n
.meas tran t_td15_p   when v(s)=v(mid)       fall=1  from=5n   to=6n
.meas tran t_td15_n   when v(sn)=v(mid)      rise=1  from=5n   to=6n
.meas tran t_td15_x   when v(s)=v(sn)        fall=1  from=5n   to=6n
.meas tran t_sel25_p  when v(y)=v(mid)       rise=1  from=2.5n to=3.5n
.meas tran t_sel25_n  when v(yn)=v(mid)      fall=1  from=2.5n to=3.5n
.meas tran t_sel25_x  when v(y)=v(yn)        rise=1  from=2.5n to=3.5n
.meas tran t_sel35_p  when v(y)=v(mid)       fall=1  from=3.5n to=4.25n
.meas tran t_sel35_n  when v(yn)=v(mid)      rise=1  from=3.5n to=4.25n
.meas tran t_sel35_x  when v(y)=v(yn)        fall=1  from=3.5n to=4.25n
.meas tran t_sel55_p  when v(y)=v(mid)       fall=1  from=5.5n to=6.5n
.meas tran t_sel55_n  when v(yn)=v(mid)      rise=1  from=5.5n to=6.5n
.meas tran t_sel55_x  when v(y)=v(yn)        fall=1  from=5.5n to=6.5n
.meas tran t_sel65_p  when v(y)=v(mid)       rise=1  from=6.5n to=7.5n
.meas tran t_sel65_n  when v(yn)=v(mid)      fall=1  from=6.5n to=7.5n
.meas tran t_sel65_x  when v(y)=v(yn)        rise=1  from=6.5n to=7.5n

* ----------------------------------------------------------------------------
* Distributor cells; each divider's direction is read after its edge
* ----------------------------------------------------------------------------
.meas tran t_dlya4_p  when v(ya)=v(mid)      rise=1  from=4n   to=5n
.meas tran t_dlya4_n  when v(yan)=v(mid)     fall=1  from=4n   to=5n
.meas tran t_dlya4_x  when v(ya)=v(yan)      rise=1  from=4n   to=5n
.meas tran t_dlya5_p  when v(ya)=v(mid)      fall=1  from=5n   to=6n
.meas tran t_dlya5_n  when v(yan)=v(mid)     rise=1  from=5n   to=6n
.meas tran t_dlya5_x  when v(ya)=v(yan)      fall=1  from=5n   to=6n
.meas tran t_dlyb4_p  when v(yb)=v(mid)      rise=1  from=4n   to=5n
.meas tran t_dlyb4_n  when v(ybn)=v(mid)     fall=1  from=4n   to=5n
.meas tran t_dlyb4_x  when v(yb)=v(ybn)      rise=1  from=4n   to=5n
.meas tran t_dlyb5_p  when v(yb)=v(mid)      fall=1  from=5n   to=6n
.meas tran t_dlyb5_n  when v(ybn)=v(mid)     rise=1  from=5n   to=6n
.meas tran t_dlyb5_x  when v(yb)=v(ybn)      fall=1  from=5n   to=6n
.meas tran t_diva4_p  when v(qa_a)=v(mid)    cross=1 from=4n   to=5n
.meas tran t_diva4_n  when v(qan_a)=v(mid)   cross=1 from=4n   to=5n
.meas tran t_diva4_x  when v(qa_a)=v(qan_a)  cross=1 from=4n   to=5n
.meas tran t_diva6_p  when v(qa_a)=v(mid)    cross=1 from=6n   to=7n
.meas tran t_diva6_n  when v(qan_a)=v(mid)   cross=1 from=6n   to=7n
.meas tran t_diva6_x  when v(qa_a)=v(qan_a)  cross=1 from=6n   to=7n
.meas tran t_divb4_p  when v(qb_b)=v(mid)    cross=1 from=4n   to=5n
.meas tran t_divb4_n  when v(qbn_b)=v(mid)   cross=1 from=4n   to=5n
.meas tran t_divb4_x  when v(qb_b)=v(qbn_b)  cross=1 from=4n   to=5n
.meas tran t_divb6_p  when v(qb_b)=v(mid)    cross=1 from=6n   to=7n
.meas tran t_divb6_n  when v(qbn_b)=v(mid)   cross=1 from=6n   to=7n
.meas tran t_divb6_x  when v(qb_b)=v(qbn_b)  cross=1 from=6n   to=7n
.meas tran t_div84_p  when v(q8)=v(mid)      cross=1 from=4n   to=5n
.meas tran t_div84_n  when v(q8n)=v(mid)     cross=1 from=4n   to=5n
.meas tran t_div84_x  when v(q8)=v(q8n)      cross=1 from=4n   to=5n
.meas tran t_div86_p  when v(q8)=v(mid)      cross=1 from=6n   to=7n
.meas tran t_div86_n  when v(q8n)=v(mid)     cross=1 from=6n   to=7n
.meas tran t_div86_x  when v(q8)=v(q8n)      cross=1 from=6n   to=7n
.meas tran t_div164_p when v(q16)=v(mid)     cross=1 from=4n   to=5n
.meas tran t_div164_n when v(q16n)=v(mid)    cross=1 from=4n   to=5n
.meas tran t_div164_x when v(q16)=v(q16n)    cross=1 from=4n   to=5n
.meas tran t_div166_p when v(q16)=v(mid)     cross=1 from=6n   to=7n
.meas tran t_div166_n when v(q16n)=v(mid)    cross=1 from=6n   to=7n
.meas tran t_div166_x when v(q16)=v(q16n)    cross=1 from=6n   to=7n
.meas tran after_diva4  find par('v(qa_a) - v(qan_a)')  at=5.9n
.meas tran after_divb4  find par('v(qb_b) - v(qbn_b)')  at=5.9n
.meas tran after_div84  find par('v(q8) - v(q8n)')      at=5.9n
.meas tran after_div164 find par('v(q16) - v(q16n)')    at=5.9n

* ----------------------------------------------------------------------------
* Leg and pair delays in ps from each input crossing
* ----------------------------------------------------------------------------
.meas tran ffa4_p_ps   param='(t_ffa4_p - 4n)*1e12'
.meas tran ffa4_n_ps   param='(t_ffa4_n - 4n)*1e12'
.meas tran ffa4_x_ps   param='(t_ffa4_x - 4n)*1e12'
.meas tran ffa6_p_ps   param='(t_ffa6_p - 6n)*1e12'
.meas tran ffa6_n_ps   param='(t_ffa6_n - 6n)*1e12'
.meas tran ffa6_x_ps   param='(t_ffa6_x - 6n)*1e12'
.meas tran ffb4_p_ps   param='(t_ffb4_p - 4n)*1e12'
.meas tran ffb4_n_ps   param='(t_ffb4_n - 4n)*1e12'
.meas tran ffb4_x_ps   param='(t_ffb4_x - 4n)*1e12'
.meas tran ffb6_p_ps   param='(t_ffb6_p - 6n)*1e12'
.meas tran ffb6_n_ps   param='(t_ffb6_n - 6n)*1e12'
.meas tran ffb6_x_ps   param='(t_ffb6_x - 6n)*1e12'
.meas tran lat5_p_ps   param='(t_lat5_p - 5n)*1e12'
.meas tran lat5_n_ps   param='(t_lat5_n - 5n)*1e12'
.meas tran lat5_x_ps   param='(t_lat5_x - 5n)*1e12'
.meas tran lat7_p_ps   param='(t_lat7_p - 7n)*1e12'
.meas tran lat7_n_ps   param='(t_lat7_n - 7n)*1e12'
.meas tran lat7_x_ps   param='(t_lat7_x - 7n)*1e12'
.meas tran td14_p_ps   param='(t_td14_p - 4n)*1e12'
.meas tran td14_n_ps   param='(t_td14_n - 4n)*1e12'
.meas tran td14_x_ps   param='(t_td14_x - 4n)*1e12'
.meas tran td15_p_ps   param='(t_td15_p - 5n)*1e12'
.meas tran td15_n_ps   param='(t_td15_n - 5n)*1e12'
.meas tran td15_x_ps   param='(t_td15_x - 5n)*1e12'
.meas tran sel25_p_ps  param='(t_sel25_p - 2.5n)*1e12'
.meas tran sel25_n_ps  param='(t_sel25_n - 2.5n)*1e12'
.meas tran sel25_x_ps  param='(t_sel25_x - 2.5n)*1e12'
.meas tran sel35_p_ps  param='(t_sel35_p - 3.5n)*1e12'
.meas tran sel35_n_ps  param='(t_sel35_n - 3.5n)*1e12'
.meas tran sel35_x_ps  param='(t_sel35_x - 3.5n)*1e12'
.meas tran sel55_p_ps  param='(t_sel55_p - 5.5n)*1e12'
.meas tran sel55_n_ps  param='(t_sel55_n - 5.5n)*1e12'
.meas tran sel55_x_ps  param='(t_sel55_x - 5.5n)*1e12'
.meas tran sel65_p_ps  param='(t_sel65_p - 6.5n)*1e12'
.meas tran sel65_n_ps  param='(t_sel65_n - 6.5n)*1e12'
.meas tran sel65_x_ps  param='(t_sel65_x - 6.5n)*1e12'
.meas tran dlya4_p_ps  param='(t_dlya4_p - 4n)*1e12'
.meas tran dlya4_n_ps  param='(t_dlya4_n - 4n)*1e12'
.meas tran dlya4_x_ps  param='(t_dlya4_x - 4n)*1e12'
.meas tran dlya5_p_ps  param='(t_dlya5_p - 5n)*1e12'
.meas tran dlya5_n_ps  param='(t_dlya5_n - 5n)*1e12'
.meas tran dlya5_x_ps  param='(t_dlya5_x - 5n)*1e12'
.meas tran dlyb4_p_ps  param='(t_dlyb4_p - 4n)*1e12'
.meas tran dlyb4_n_ps  param='(t_dlyb4_n - 4n)*1e12'
.meas tran dlyb4_x_ps  param='(t_dlyb4_x - 4n)*1e12'
.meas tran dlyb5_p_ps  param='(t_dlyb5_p - 5n)*1e12'
.meas tran dlyb5_n_ps  param='(t_dlyb5_n - 5n)*1e12'
.meas tran dlyb5_x_ps  param='(t_dlyb5_x - 5n)*1e12'
.meas tran diva4_p_ps  param='(t_diva4_p - 4n)*1e12'
.meas tran diva4_n_ps  param='(t_diva4_n - 4n)*1e12'
.meas tran diva4_x_ps  param='(t_diva4_x - 4n)*1e12'
.meas tran diva6_p_ps  param='(t_diva6_p - 6n)*1e12'
.meas tran diva6_n_ps  param='(t_diva6_n - 6n)*1e12'
.meas tran diva6_x_ps  param='(t_diva6_x - 6n)*1e12'
.meas tran divb4_p_ps  param='(t_divb4_p - 4n)*1e12'
.meas tran divb4_n_ps  param='(t_divb4_n - 4n)*1e12'
.meas tran divb4_x_ps  param='(t_divb4_x - 4n)*1e12'
.meas tran divb6_p_ps  param='(t_divb6_p - 6n)*1e12'
.meas tran divb6_n_ps  param='(t_divb6_n - 6n)*1e12'
.meas tran divb6_x_ps  param='(t_divb6_x - 6n)*1e12'
.meas tran div84_p_ps  param='(t_div84_p - 4n)*1e12'
.meas tran div84_n_ps  param='(t_div84_n - 4n)*1e12'
.meas tran div84_x_ps  param='(t_div84_x - 4n)*1e12'
.meas tran div86_p_ps  param='(t_div86_p - 6n)*1e12'
.meas tran div86_n_ps  param='(t_div86_n - 6n)*1e12'
.meas tran div86_x_ps  param='(t_div86_x - 6n)*1e12'
.meas tran div164_p_ps param='(t_div164_p - 4n)*1e12'
.meas tran div164_n_ps param='(t_div164_n - 4n)*1e12'
.meas tran div164_x_ps param='(t_div164_x - 4n)*1e12'
.meas tran div166_p_ps param='(t_div166_p - 6n)*1e12'
.meas tran div166_n_ps param='(t_div166_n - 6n)*1e12'
.meas tran div166_x_ps param='(t_div166_x - 6n)*1e12'

.end
