distributor delay cell against the divider clock-to-Q, distributor loads
* ============================================================================
* dcd.sp : distributor delay cell tracking bench
* ============================================================================
* One divider and one delay cell per distributor level, each driving the load
* of its tree net. The full-rate clock crosses at 2, 4, 6 and 8 ns (rising)
* and 3, 5, 7 and 9 ns (falling); each divider toggles on the rising edges at
* 4 and 6 ns, once up and once down. Every delay runs from the crossing of
* the clock pair to the 50 % time of the positive output leg (_p), of the
* negative leg (_n) and to the crossing of the output pair (_x).

.include $ROOT/block/generated/loads.spice

.param vdd   = 1.2
.param tramp = 80p
.param tper  = 2n

* ----------------------------------------------------------------------------
* Supplies, half-supply reference and full-rate clock
* ----------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vvss vss 0 0
vmid mid 0 {vdd/2}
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
* Leg and pair times; each divider toggles on both measured edges
* ----------------------------------------------------------------------------
.meas tran t_diva4_p when v(qa)=v(mid)    cross=1 from=4n to=5n
.meas tran t_diva4_n when v(qan)=v(mid)   cross=1 from=4n to=5n
.meas tran t_diva4_x when v(qa)=v(qan)    cross=1 from=4n to=5n
.meas tran t_diva6_p when v(qa)=v(mid)    cross=1 from=6n to=7n
.meas tran t_diva6_n when v(qan)=v(mid)   cross=1 from=6n to=7n
.meas tran t_diva6_x when v(qa)=v(qan)    cross=1 from=6n to=7n
.meas tran t_dlya4_p when v(ya)=v(mid)    rise=1  from=4n to=5n
.meas tran t_dlya4_n when v(yan)=v(mid)   fall=1  from=4n to=5n
.meas tran t_dlya4_x when v(ya)=v(yan)    rise=1  from=4n to=5n
.meas tran t_dlya5_p when v(ya)=v(mid)    fall=1  from=5n to=6n
.meas tran t_dlya5_n when v(yan)=v(mid)   rise=1  from=5n to=6n
.meas tran t_dlya5_x when v(ya)=v(yan)    fall=1  from=5n to=6n
.meas tran t_divb4_p when v(qb)=v(mid)    cross=1 from=4n to=5n
.meas tran t_divb4_n when v(qbn)=v(mid)   cross=1 from=4n to=5n
.meas tran t_divb4_x when v(qb)=v(qbn)    cross=1 from=4n to=5n
.meas tran t_divb6_p when v(qb)=v(mid)    cross=1 from=6n to=7n
.meas tran t_divb6_n when v(qbn)=v(mid)   cross=1 from=6n to=7n
.meas tran t_divb6_x when v(qb)=v(qbn)    cross=1 from=6n to=7n
.meas tran t_dlyb4_p when v(yb)=v(mid)    rise=1  from=4n to=5n
.meas tran t_dlyb4_n when v(ybn)=v(mid)   fall=1  from=4n to=5n
.meas tran t_dlyb4_x when v(yb)=v(ybn)    rise=1  from=4n to=5n
.meas tran t_dlyb5_p when v(yb)=v(mid)    fall=1  from=5n to=6n
.meas tran t_dlyb5_n when v(ybn)=v(mid)   rise=1  from=5n to=6n
.meas tran t_dlyb5_x when v(yb)=v(ybn)    fall=1  from=5n to=6n

* ----------------------------------------------------------------------------
* Delays in ps from the clock crossing
* ----------------------------------------------------------------------------
.meas tran diva4_p_ps param='(t_diva4_p - 4n)*1e12'
.meas tran diva4_n_ps param='(t_diva4_n - 4n)*1e12'
.meas tran diva4_x_ps param='(t_diva4_x - 4n)*1e12'
.meas tran diva6_p_ps param='(t_diva6_p - 6n)*1e12'
.meas tran diva6_n_ps param='(t_diva6_n - 6n)*1e12'
.meas tran diva6_x_ps param='(t_diva6_x - 6n)*1e12'
.meas tran dlya4_p_ps param='(t_dlya4_p - 4n)*1e12'
.meas tran dlya4_n_ps param='(t_dlya4_n - 4n)*1e12'
.meas tran dlya4_x_ps param='(t_dlya4_x - 4n)*1e12'
.meas tran dlya5_p_ps param='(t_dlya5_p - 5n)*1e12'
.meas tran dlya5_n_ps param='(t_dlya5_n - 5n)*1e12'
.meas tran dlya5_x_ps param='(t_dlya5_x - 5n)*1e12'
.meas tran divb4_p_ps param='(t_divb4_p - 4n)*1e12'
.meas tran divb4_n_ps param='(t_divb4_n - 4n)*1e12'
.meas tran divb4_x_ps param='(t_divb4_x - 4n)*1e12'
.meas tran divb6_p_ps param='(t_divb6_p - 6n)*1e12'
.meas tran divb6_n_ps param='(t_divb6_n - 6n)*1e12'
.meas tran divb6_x_ps param='(t_divb6_x - 6n)*1e12'
.meas tran dlyb4_p_ps param='(t_dlyb4_p - 4n)*1e12'
.meas tran dlyb4_n_ps param='(t_dlyb4_n - 4n)*1e12'
.meas tran dlyb4_x_ps param='(t_dlyb4_x - 4n)*1e12'
.meas tran dlyb5_p_ps param='(t_dlyb5_p - 5n)*1e12'
.meas tran dlyb5_n_ps param='(t_dlyb5_n - 5n)*1e12'
.meas tran dlyb5_x_ps param='(t_dlyb5_x - 5n)*1e12'

.end
