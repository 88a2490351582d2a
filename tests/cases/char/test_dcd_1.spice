* test_dcd_1 : schematic of transparent latch and crossed inverters, for characteriser tests
.subckt test_dcd_1 A AN Y YN VDD VSS
XMPL0 LPX A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPL1 LX VSS LPX VDD sg13_lv_pmos w=1.12u l=0.13u
XMNL1 LX VDD LNX VSS sg13_lv_nmos w=0.78u l=0.13u
XMNL0 LNX A VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMPL2 LPXN AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPL3 LXN VSS LPXN VDD sg13_lv_pmos w=1.12u l=0.13u
XMNL3 LXN VDD LNXN VSS sg13_lv_nmos w=0.78u l=0.13u
XMNL2 LNXN AN VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMPL4 LKPX LXN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPL5 LX LXN LKPX VDD sg13_lv_pmos w=0.15u l=0.13u
XMNL4 LX LXN LKNX VSS sg13_lv_nmos w=0.15u l=0.13u
XMNL5 LKNX LXN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPL6 LKPXN LX VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPL7 LXN LX LKPXN VDD sg13_lv_pmos w=0.15u l=0.13u
XMNL6 LXN LX LKNXN VSS sg13_lv_nmos w=0.15u l=0.13u
XMNL7 LKNXN LX VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPL8 L LX VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNL8 L LX VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPL9 LN LXN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNL9 LN LXN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP10 Y LN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN10 Y LN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP11 YN L VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN11 YN L VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
