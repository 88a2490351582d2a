* test_td1_1 : schematic of two transparent latches, for characteriser tests
.subckt test_td1_1 A AN Y YN VDD VSS
XMPF0 FPX A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPF1 FX VSS FPX VDD sg13_lv_pmos w=1.12u l=0.13u
XMNF1 FX VDD FNX VSS sg13_lv_nmos w=0.78u l=0.13u
XMNF0 FNX A VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMPF2 FPXN AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPF3 FXN VSS FPXN VDD sg13_lv_pmos w=1.12u l=0.13u
XMNF3 FXN VDD FNXN VSS sg13_lv_nmos w=0.78u l=0.13u
XMNF2 FNXN AN VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMPF4 FKPX FXN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPF5 FX FXN FKPX VDD sg13_lv_pmos w=0.15u l=0.13u
XMNF4 FX FXN FKNX VSS sg13_lv_nmos w=0.15u l=0.13u
XMNF5 FKNX FXN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPF6 FKPXN FX VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPF7 FXN FX FKPXN VDD sg13_lv_pmos w=0.15u l=0.13u
XMNF6 FXN FX FKNXN VSS sg13_lv_nmos w=0.15u l=0.13u
XMNF7 FKNXN FX VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPF8 M FX VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNF8 M FX VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPF9 MN FXN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNF9 MN FXN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPL0 LPX M VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPL1 LX VSS LPX VDD sg13_lv_pmos w=1.12u l=0.13u
XMNL1 LX VDD LNX VSS sg13_lv_nmos w=0.78u l=0.13u
XMNL0 LNX M VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMPL2 LPXN MN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPL3 LXN VSS LPXN VDD sg13_lv_pmos w=1.12u l=0.13u
XMNL3 LXN VDD LNXN VSS sg13_lv_nmos w=0.78u l=0.13u
XMNL2 LNXN MN VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMPL4 LKPX LXN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPL5 LX LXN LKPX VDD sg13_lv_pmos w=0.15u l=0.13u
XMNL4 LX LXN LKNX VSS sg13_lv_nmos w=0.15u l=0.13u
XMNL5 LKNX LXN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPL6 LKPXN LX VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPL7 LXN LX LKPXN VDD sg13_lv_pmos w=0.15u l=0.13u
XMNL6 LXN LX LKNXN VSS sg13_lv_nmos w=0.15u l=0.13u
XMNL7 LKNXN LX VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPL8 Y LX VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNL8 Y LX VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPL9 YN LXN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNL9 YN LXN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
