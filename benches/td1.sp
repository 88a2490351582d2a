td1 against the clock-to-Q of the flip-flop and the latch that it covers
* ============================================================================
* td1.sp : td1 ratio bench, stage-4 module loads
* ============================================================================
* The module clock crosses at 2, 4, 6 and 8 ns (rising) and 3, 5, 7 and 9 ns
* (falling). FF A launches a rise at 4 ns and a fall at 6 ns; the latch, clocked
* on the opposite phase, opens at 5 ns and 7 ns. Every delay runs from the
* crossing of the clock pair to the 50 % time of the positive output leg (_p),
* of the negative leg (_n) and to the crossing of the output pair (_x).

.include $ROOT/block/generated/loads.spice

.param vdd   = 1.2
.param tramp = 80p
.param tper  = 2n

* ----------------------------------------------------------------------------
* Supplies, half-supply reference and module clock
* ----------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vvss vss 0 0
vmid mid 0 {vdd/2}
vck  ck  0 pulse(0 {vdd} {tper - tramp/2} {tramp} {tramp} {tper/2 - tramp} {tper})
vckn ckn 0 pulse({vdd} 0 {tper - tramp/2} {tramp} {tramp} {tper/2 - tramp} {tper})

* ----------------------------------------------------------------------------
* Data: FF A's input moves at 3 and 5 ns, the latch's at 4.5 and 6.5 ns,
* each while its cell is closed
* ----------------------------------------------------------------------------
vda  da  0 pwl(0 0 {3n - tramp/2} 0 {3n + tramp/2} {vdd} {5n - tramp/2} {vdd} {5n + tramp/2} 0)
vdan dan 0 pwl(0 {vdd} {3n - tramp/2} {vdd} {3n + tramp/2} 0 {5n - tramp/2} 0 {5n + tramp/2} {vdd})
vdl  dl  0 pwl(0 0 {4.5n - tramp/2} 0 {4.5n + tramp/2} {vdd} {6.5n - tramp/2} {vdd} {6.5n + tramp/2} 0)
vdln dln 0 pwl(0 {vdd} {4.5n - tramp/2} {vdd} {4.5n + tramp/2} 0 {6.5n - tramp/2} 0 {6.5n + tramp/2} {vdd})

* ----------------------------------------------------------------------------
* Cells of one module, each with its selector input as load
* ----------------------------------------------------------------------------
xffa da  dan ck  ckn qa  qan  vdd vss edtree_dff_1
xlat dl  dln ckn ck  ql  qln  vdd vss edtree_dlat_1
xtd1 ck  ckn s   sn   vdd vss edtree_td1_1

cqa  qa  0 {load_s4_m0_a}
cqan qan 0 {load_s4_m0_an}
cql  ql  0 {load_s4_m0_l}
cqln qln 0 {load_s4_m0_ln}
cs   s   0 {load_s4_m0_s}
csn  sn  0 {load_s4_m0_sn}

.tran 5p 8n

* ----------------------------------------------------------------------------
* Leg and pair times
* ----------------------------------------------------------------------------
.meas tran t_ffa4_p  when v(qa)=v(mid)    rise=1  from=4n to=5n
.meas tran t_ffa4_n  when v(qan)=v(mid)   fall=1  from=4n to=5n
.meas tran t_ffa4_x  when v(qa)=v(qan)    rise=1  from=4n to=5n
.meas tran t_ffa6_p  when v(qa)=v(mid)    fall=1  from=6n to=7n
.meas tran t_ffa6_n  when v(qan)=v(mid)   rise=1  from=6n to=7n
.meas tran t_ffa6_x  when v(qa)=v(qan)    fall=1  from=6n to=7n
.meas tran t_lat5_p  when v(ql)=v(mid)    rise=1  from=5n to=6n
.meas tran t_lat5_n  when v(qln)=v(mid)   fall=1  from=5n to=6n
.meas tran t_lat5_x  when v(ql)=v(qln)    rise=1  from=5n to=6n
.meas tran t_lat7_p  when v(ql)=v(mid)    fall=1  from=7n to=8n
.meas tran t_lat7_n  when v(qln)=v(mid)   rise=1  from=7n to=8n
.meas tran t_lat7_x  when v(ql)=v(qln)    fall=1  from=7n to=8n
.meas tran t_td14_p  when v(s)=v(mid)     rise=1  from=4n to=5n
.meas tran t_td14_n  when v(sn)=v(mid)    fall=1  from=4n to=5n
.meas tran t_td14_x  when v(s)=v(sn)      rise=1  from=4n to=5n
.meas tran t_td15_p  when v(s)=v(mid)     fall=1  from=5n to=6n
.meas tran t_td15_n  when v(sn)=v(mid)    rise=1  from=5n to=6n
.meas tran t_td15_x  when v(s)=v(sn)      fall=1  from=5n to=6n

* ----------------------------------------------------------------------------
* Delays in ps from the clock crossing
* ----------------------------------------------------------------------------
.meas tran ffa4_p_ps  param='(t_ffa4_p - 4n)*1e12'
.meas tran ffa4_n_ps  param='(t_ffa4_n - 4n)*1e12'
.meas tran ffa4_x_ps  param='(t_ffa4_x - 4n)*1e12'
.meas tran ffa6_p_ps  param='(t_ffa6_p - 6n)*1e12'
.meas tran ffa6_n_ps  param='(t_ffa6_n - 6n)*1e12'
.meas tran ffa6_x_ps  param='(t_ffa6_x - 6n)*1e12'
.meas tran lat5_p_ps  param='(t_lat5_p - 5n)*1e12'
.meas tran lat5_n_ps  param='(t_lat5_n - 5n)*1e12'
.meas tran lat5_x_ps  param='(t_lat5_x - 5n)*1e12'
.meas tran lat7_p_ps  param='(t_lat7_p - 7n)*1e12'
.meas tran lat7_n_ps  param='(t_lat7_n - 7n)*1e12'
.meas tran lat7_x_ps  param='(t_lat7_x - 7n)*1e12'
.meas tran td14_p_ps  param='(t_td14_p - 4n)*1e12'
.meas tran td14_n_ps  param='(t_td14_n - 4n)*1e12'
.meas tran td14_x_ps  param='(t_td14_x - 4n)*1e12'
.meas tran td15_p_ps  param='(t_td15_p - 5n)*1e12'
.meas tran td15_n_ps  param='(t_td15_n - 5n)*1e12'
.meas tran td15_x_ps  param='(t_td15_x - 5n)*1e12'

.end
