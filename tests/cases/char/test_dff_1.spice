* test_dff_1 : schematic of flip-flop from two latches, for characteriser tests
.subckt test_dff_1 D DN CK CKN Q QN VDD VSS
XMPM0 MPX D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPM1 MX CK MPX VDD sg13_lv_pmos w=1.12u l=0.13u
XMNM1 MX CKN MNX VSS sg13_lv_nmos w=0.78u l=0.13u
XMNM0 MNX D VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMPM2 MPXN DN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPM3 MXN CK MPXN VDD sg13_lv_pmos w=1.12u l=0.13u
XMNM3 MXN CKN MNXN VSS sg13_lv_nmos w=0.78u l=0.13u
XMNM2 MNXN DN VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMPM4 MKPX MXN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPM5 MX MXN MKPX VDD sg13_lv_pmos w=0.15u l=0.13u
XMNM4 MX MXN MKNX VSS sg13_lv_nmos w=0.15u l=0.13u
XMNM5 MKNX MXN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPM6 MKPXN MX VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPM7 MXN MX MKPXN VDD sg13_lv_pmos w=0.15u l=0.13u
XMNM6 MXN MX MKNXN VSS sg13_lv_nmos w=0.15u l=0.13u
XMNM7 MKNXN MX VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPM8 M MX VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNM8 M MX VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPM9 MN MXN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNM9 MN MXN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPS0 SPX M VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPS1 SX CKN SPX VDD sg13_lv_pmos w=1.12u l=0.13u
XMNS1 SX CK SNX VSS sg13_lv_nmos w=0.78u l=0.13u
XMNS0 SNX M VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMPS2 SPXN MN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPS3 SXN CKN SPXN VDD sg13_lv_pmos w=1.12u l=0.13u
XMNS3 SXN CK SNXN VSS sg13_lv_nmos w=0.78u l=0.13u
XMNS2 SNXN MN VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMPS4 SKPX SXN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPS5 SX SXN SKPX VDD sg13_lv_pmos w=0.15u l=0.13u
XMNS4 SX SXN SKNX VSS sg13_lv_nmos w=0.15u l=0.13u
XMNS5 SKNX SXN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPS6 SKPXN SX VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPS7 SXN SX SKPXN VDD sg13_lv_pmos w=0.15u l=0.13u
XMNS6 SXN SX SKNXN VSS sg13_lv_nmos w=0.15u l=0.13u
XMNS7 SKNXN SX VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPS8 Q SX VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNS8 Q SX VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPS9 QN SXN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNS9 QN SXN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
