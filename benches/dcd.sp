distributor delay cell against the divider clock-to-Q, distributor loads
* ============================================================================
* dcd.sp : distributor delay cell tracking bench
* ============================================================================
* One divider and one delay cell per distributor level, each driving the load
* of its tree net. The full-rate clock crosses at 2, 4, 6 and 8 ns (rising)
* and 3, 5, 7 and 9 ns (falling); each divider toggles on the rising edges at
* 4 and 6 ns, once up and once down. Every delay runs from the crossing of
* the clock pair to the crossing of the output pair.

.include $ROOT/block/generated/loads.spice

.param vdd   = 1.2
.param tramp = 80p
.param tper  = 2n

* ----------------------------------------------------------------------------
* Supplies and full-rate clock
* ----------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vvss vss 0 0
vck  ck  0 pulse(0 {vdd} {tper - tramp/2} {tramp} {tramp} {tper/2 - tramp} {tper})
vckn ckn 0 pulse({vdd} 0 {tper - tramp/2} {tramp} {tramp} {tper/2 - tramp} {tper})

* ----------------------------------------------------------------------------
* Level a: the shared divider and the CK1 delay cell
* ----------------------------------------------------------------------------
xdiva qan qa ck ckn qa qan vdd vss edtree_dff_1
xdlya ck  ckn ya yan       vdd vss edtree_dcd_1

cqa  qa  0 {load_dccd_a23}
cqan qan 0 {load_dccd_a23n}
cya  ya  0 {load_dccd_a1}
cyan yan 0 {load_dccd_a1n}

* ----------------------------------------------------------------------------
* Level b: the CK3 divider and a delay cell, each before a buffer
* ----------------------------------------------------------------------------
xdivb qbn qb ck ckn qb qbn vdd vss edtree_dff_1
xdlyb ck  ckn yb ybn       vdd vss edtree_dcd_1

cqb  qb  0 {load_dccd_b3}
cqbn qbn 0 {load_dccd_b3n}
cyb  yb  0 {load_dccd_b1}
cybn ybn 0 {load_dccd_b1n}

* A divider with no defined start can rest at Q = QN until an edge upsets it,
* so both start from Q = 0.
.ic v(qa)=0 v(qb)=0

.tran 5p 8n

* ----------------------------------------------------------------------------
* Pair crossings; the divider's direction is read after each edge
* ----------------------------------------------------------------------------
.meas tran t_diva_4  when v(qa)=v(qan) cross=1 from=4n to=5n
.meas tran t_diva_6  when v(qa)=v(qan) cross=1 from=6n to=7n
.meas tran t_divb_4  when v(qb)=v(qbn) cross=1 from=4n to=5n
.meas tran t_divb_6  when v(qb)=v(qbn) cross=1 from=6n to=7n
.meas tran t_dlya_rise when v(ya)=v(yan) rise=1 from=4n to=5n
.meas tran t_dlya_fall when v(ya)=v(yan) fall=1 from=5n to=6n
.meas tran t_dlyb_rise when v(yb)=v(ybn) rise=1 from=4n to=5n
.meas tran t_dlyb_fall when v(yb)=v(ybn) fall=1 from=5n to=6n
.meas tran after_4_a find par('v(qa) - v(qan)') at=5.9n
.meas tran after_4_b find par('v(qb) - v(qbn)') at=5.9n

.meas tran tcq_4_ps_a   param='(t_diva_4 - 4n)*1e12'
.meas tran tcq_6_ps_a   param='(t_diva_6 - 6n)*1e12'
.meas tran tcq_4_ps_b   param='(t_divb_4 - 4n)*1e12'
.meas tran tcq_6_ps_b   param='(t_divb_6 - 6n)*1e12'
.meas tran dcd_rise_ps_a param='(t_dlya_rise - 4n)*1e12'
.meas tran dcd_fall_ps_a param='(t_dlya_fall - 5n)*1e12'
.meas tran dcd_rise_ps_b param='(t_dlyb_rise - 4n)*1e12'
.meas tran dcd_fall_ps_b param='(t_dlyb_fall - 5n)*1e12'

.end
