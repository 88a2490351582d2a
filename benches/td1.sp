td1 against the clock-to-Q of the flip-flop and the latch that it covers
* ============================================================================
* td1.sp : td1 ratio bench, stage-4 module loads
* ============================================================================
* The module clock crosses at 2, 4, 6 and 8 ns (rising) and 3, 5, 7 and 9 ns
* (falling). FF A launches a rise at 4 ns and a fall at 6 ns; the latch, clocked
* on the opposite phase, opens at 5 ns and 7 ns. Every delay runs from the
* crossing of the clock pair to the crossing of the output pair.

.include $ROOT/block/generated/loads.spice

.param vdd   = 1.2
.param tramp = 80p
.param tper  = 2n

* ----------------------------------------------------------------------------
* Supplies and module clock
* ----------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vvss vss 0 0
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
* Pair crossings
* ----------------------------------------------------------------------------
.meas tran t_ffa_rise when v(qa)=v(qan) rise=1 from=4n to=5n
.meas tran t_ffa_fall when v(qa)=v(qan) fall=1 from=6n to=7n
.meas tran t_lat_rise when v(ql)=v(qln) rise=1 from=5n to=6n
.meas tran t_lat_fall when v(ql)=v(qln) fall=1 from=7n to=8n
.meas tran t_td1_rise when v(s)=v(sn)   rise=1 from=4n to=5n
.meas tran t_td1_fall when v(s)=v(sn)   fall=1 from=5n to=6n

.meas tran tcq_ffa_rise_ps param='(t_ffa_rise - 4n)*1e12'
.meas tran tcq_ffa_fall_ps param='(t_ffa_fall - 6n)*1e12'
.meas tran tcq_lat_rise_ps param='(t_lat_rise - 5n)*1e12'
.meas tran tcq_lat_fall_ps param='(t_lat_fall - 7n)*1e12'
.meas tran td1_rise_ps     param='(t_td1_rise - 4n)*1e12'
.meas tran td1_fall_ps     param='(t_td1_fall - 5n)*1e12'

.end
