// Test copy of 6_final.v from the flow run of d5c5f2c in the main checkout (tap step then uncommitted), 2026-12-21 03:25 UTC
module edtree_ser16 (CK,
    CK16,
    CK16N,
    CKN,
    Q,
    QN,
    D,
    DN);
 input CK;
 output CK16;
 output CK16N;
 input CKN;
 output Q;
 output QN;
 input [15:0] D;
 input [15:0] DN;

 wire _0_;
 wire _1_;
 wire ck1;
 wire ck1_td2an;
 wire ck2;
 wire ck2_td2n;
 wire ck3;
 wire ck3n;
 wire ck8;
 wire ck8n;
 wire dccd_a1;
 wire dccd_a1n;
 wire dccd_a23;
 wire dccd_a23n;
 wire dccd_b1;
 wire dccd_b1n;
 wire dccd_b2;
 wire dccd_b2n;
 wire dccd_b3;
 wire dccd_b3n;
 wire dccd_dummy_a1_q;
 wire dccd_dummy_a1_qn;
 wire dccd_dummy_b1_q;
 wire dccd_dummy_b1_qn;
 wire dccd_dummy_b2_q;
 wire dccd_dummy_b2_qn;
 wire dccd_dummy_b3_q;
 wire dccd_dummy_b3_qn;
 wire dccd_load1_0_q;
 wire dccd_load1_0_qn;
 wire dccd_load1_1_q;
 wire dccd_load1_1_qn;
 wire dccd_load1_2_q;
 wire dccd_load1_2_qn;
 wire dccd_load1_3_q;
 wire dccd_load1_3_qn;
 wire dccd_load1_4_q;
 wire dccd_load1_4_qn;
 wire dccd_load1_5_q;
 wire dccd_load1_5_qn;
 wire dccd_load1_6_q;
 wire dccd_load1_6_qn;
 wire dccd_load1_7_y;
 wire dccd_load1_7_yn;
 wire dccd_load2_0_q;
 wire dccd_load2_0_qn;
 wire dccd_load2_1_q;
 wire dccd_load2_1_qn;
 wire dccd_load2_2_q;
 wire dccd_load2_2_qn;
 wire dccd_load2_3_q;
 wire dccd_load2_3_qn;
 wire dccd_load2_4_q;
 wire dccd_load2_4_qn;
 wire dccd_load2_5_q;
 wire dccd_load2_5_qn;
 wire dccd_load2_6_q;
 wire dccd_load2_6_qn;
 wire dccd_load2_7_y;
 wire dccd_load2_7_yn;
 wire div16_q;
 wire div16_qn;
 wire div8_q;
 wire div8_qn;
 wire s1_m0_a;
 wire s1_m0_an;
 wire s1_m0_b;
 wire s1_m0_bn;
 wire s1_m0_l;
 wire s1_m0_ln;
 wire s1_m0_s;
 wire s1_m0_sn;
 wire s1_m0_y;
 wire s1_m0_yn;
 wire s1_m1_a;
 wire s1_m1_an;
 wire s1_m1_b;
 wire s1_m1_bn;
 wire s1_m1_l;
 wire s1_m1_ln;
 wire s1_m1_s;
 wire s1_m1_sn;
 wire s1_m1_y;
 wire s1_m1_yn;
 wire s1_m2_a;
 wire s1_m2_an;
 wire s1_m2_b;
 wire s1_m2_bn;
 wire s1_m2_l;
 wire s1_m2_ln;
 wire s1_m2_s;
 wire s1_m2_sn;
 wire s1_m2_y;
 wire s1_m2_yn;
 wire s1_m3_a;
 wire s1_m3_an;
 wire s1_m3_b;
 wire s1_m3_bn;
 wire s1_m3_l;
 wire s1_m3_ln;
 wire s1_m3_s;
 wire s1_m3_sn;
 wire s1_m3_y;
 wire s1_m3_yn;
 wire s1_m4_a;
 wire s1_m4_an;
 wire s1_m4_b;
 wire s1_m4_bn;
 wire s1_m4_l;
 wire s1_m4_ln;
 wire s1_m4_s;
 wire s1_m4_sn;
 wire s1_m4_y;
 wire s1_m4_yn;
 wire s1_m5_a;
 wire s1_m5_an;
 wire s1_m5_b;
 wire s1_m5_bn;
 wire s1_m5_l;
 wire s1_m5_ln;
 wire s1_m5_s;
 wire s1_m5_sn;
 wire s1_m5_y;
 wire s1_m5_yn;
 wire s1_m6_a;
 wire s1_m6_an;
 wire s1_m6_b;
 wire s1_m6_bn;
 wire s1_m6_l;
 wire s1_m6_ln;
 wire s1_m6_s;
 wire s1_m6_sn;
 wire s1_m6_y;
 wire s1_m6_yn;
 wire s1_m7_a;
 wire s1_m7_an;
 wire s1_m7_b;
 wire s1_m7_bn;
 wire s1_m7_l;
 wire s1_m7_ln;
 wire s1_m7_s;
 wire s1_m7_sn;
 wire s1_m7_y;
 wire s1_m7_yn;
 wire s2_m0_a;
 wire s2_m0_an;
 wire s2_m0_b;
 wire s2_m0_bn;
 wire s2_m0_l;
 wire s2_m0_ln;
 wire s2_m0_s;
 wire s2_m0_sn;
 wire s2_m0_y;
 wire s2_m0_yn;
 wire s2_m1_a;
 wire s2_m1_an;
 wire s2_m1_b;
 wire s2_m1_bn;
 wire s2_m1_l;
 wire s2_m1_ln;
 wire s2_m1_s;
 wire s2_m1_sn;
 wire s2_m1_y;
 wire s2_m1_yn;
 wire s2_m2_a;
 wire s2_m2_an;
 wire s2_m2_b;
 wire s2_m2_bn;
 wire s2_m2_l;
 wire s2_m2_ln;
 wire s2_m2_s;
 wire s2_m2_sn;
 wire s2_m2_y;
 wire s2_m2_yn;
 wire s2_m3_a;
 wire s2_m3_an;
 wire s2_m3_b;
 wire s2_m3_bn;
 wire s2_m3_l;
 wire s2_m3_ln;
 wire s2_m3_s;
 wire s2_m3_sn;
 wire s2_m3_y;
 wire s2_m3_yn;
 wire s3_m0_a;
 wire s3_m0_an;
 wire s3_m0_b;
 wire s3_m0_bn;
 wire s3_m0_l;
 wire s3_m0_ln;
 wire s3_m0_s;
 wire s3_m0_sn;
 wire s3_m0_y;
 wire s3_m0_yn;
 wire s3_m1_a;
 wire s3_m1_an;
 wire s3_m1_b;
 wire s3_m1_bn;
 wire s3_m1_l;
 wire s3_m1_ln;
 wire s3_m1_s;
 wire s3_m1_sn;
 wire s3_m1_y;
 wire s3_m1_yn;
 wire s4_m0_a;
 wire s4_m0_an;
 wire s4_m0_b;
 wire s4_m0_bn;
 wire s4_m0_l;
 wire s4_m0_ln;
 wire s4_m0_s;
 wire s4_m0_sn;
 wire s4_m0_y;
 wire s4_m0_yn;
 wire s5_load_0_q;
 wire s5_load_0_qn;
 wire s5_load_1_q;
 wire s5_load_1_qn;
 wire s5_load_2_q;
 wire s5_load_2_qn;

 sg13g2_tiehi _2_ (.L_HI(_0_));
 sg13g2_tielo _3_ (.L_LO(_1_));
 edtree_dcd_1 dccd_a1_dly (.A(CK),
    .AN(CKN),
    .Y(dccd_a1),
    .YN(dccd_a1n));
 edtree_dff_1 dccd_a23_div (.D(dccd_a23n),
    .DN(dccd_a23),
    .CK(CK),
    .CKN(CKN),
    .Q(dccd_a23),
    .QN(dccd_a23n));
 edtree_dcd_1 dccd_b1_dly (.A(dccd_a1),
    .AN(dccd_a1n),
    .Y(dccd_b1),
    .YN(dccd_b1n));
 edtree_dcd_1 dccd_b2_dly (.A(dccd_a23),
    .AN(dccd_a23n),
    .Y(dccd_b2),
    .YN(dccd_b2n));
 edtree_dff_1 dccd_b3_div (.D(dccd_b3n),
    .DN(dccd_b3),
    .CK(dccd_a23),
    .CKN(dccd_a23n),
    .Q(dccd_b3),
    .QN(dccd_b3n));
 sg13g2_buf_8 dccd_buf1 (.A(dccd_b1),
    .X(ck1));
 sg13g2_buf_8 dccd_buf1n (.A(dccd_b1n),
    .X(ck1_td2an));
 sg13g2_buf_8 dccd_buf2 (.A(dccd_b2),
    .X(ck2));
 sg13g2_buf_8 dccd_buf2n (.A(dccd_b2n),
    .X(ck2_td2n));
 sg13g2_buf_8 dccd_buf3 (.A(dccd_b3),
    .X(ck3));
 sg13g2_buf_8 dccd_buf3n (.A(dccd_b3n),
    .X(ck3n));
 edtree_dff_1 dccd_dummy_a1 (.D(dccd_dummy_a1_qn),
    .DN(dccd_dummy_a1_q),
    .CK(dccd_a1),
    .CKN(dccd_a1n),
    .Q(dccd_dummy_a1_q),
    .QN(dccd_dummy_a1_qn));
 edtree_dff_1 dccd_dummy_b1 (.D(dccd_dummy_b1_qn),
    .DN(dccd_dummy_b1_q),
    .CK(dccd_b1),
    .CKN(dccd_b1n),
    .Q(dccd_dummy_b1_q),
    .QN(dccd_dummy_b1_qn));
 edtree_dff_1 dccd_dummy_b2 (.D(dccd_dummy_b2_qn),
    .DN(dccd_dummy_b2_q),
    .CK(dccd_b2),
    .CKN(dccd_b2n),
    .Q(dccd_dummy_b2_q),
    .QN(dccd_dummy_b2_qn));
 edtree_dff_1 dccd_dummy_b3 (.D(dccd_dummy_b3_qn),
    .DN(dccd_dummy_b3_q),
    .CK(dccd_b3),
    .CKN(dccd_b3n),
    .Q(dccd_dummy_b3_q),
    .QN(dccd_dummy_b3_qn));
 edtree_dff_1 dccd_load1_0 (.D(_1_),
    .DN(_0_),
    .CK(ck1),
    .CKN(ck1_td2an),
    .Q(dccd_load1_0_q),
    .QN(dccd_load1_0_qn));
 edtree_dff_1 dccd_load1_1 (.D(_1_),
    .DN(_0_),
    .CK(ck1),
    .CKN(ck1_td2an),
    .Q(dccd_load1_1_q),
    .QN(dccd_load1_1_qn));
 edtree_dff_1 dccd_load1_2 (.D(_1_),
    .DN(_0_),
    .CK(ck1),
    .CKN(ck1_td2an),
    .Q(dccd_load1_2_q),
    .QN(dccd_load1_2_qn));
 edtree_dff_1 dccd_load1_3 (.D(_1_),
    .DN(_0_),
    .CK(ck1),
    .CKN(ck1_td2an),
    .Q(dccd_load1_3_q),
    .QN(dccd_load1_3_qn));
 edtree_dff_1 dccd_load1_4 (.D(_1_),
    .DN(_0_),
    .CK(ck1),
    .CKN(ck1_td2an),
    .Q(dccd_load1_4_q),
    .QN(dccd_load1_4_qn));
 edtree_dlat_1 dccd_load1_5 (.D(_1_),
    .DN(_0_),
    .CK(ck1_td2an),
    .CKN(ck1),
    .Q(dccd_load1_5_q),
    .QN(dccd_load1_5_qn));
 edtree_dlat_1 dccd_load1_6 (.D(_1_),
    .DN(_0_),
    .CK(ck1_td2an),
    .CKN(ck1),
    .Q(dccd_load1_6_q),
    .QN(dccd_load1_6_qn));
 edtree_td1_1 dccd_load1_7 (.A(ck1),
    .AN(ck1_td2an),
    .Y(dccd_load1_7_y),
    .YN(dccd_load1_7_yn));
 edtree_dff_1 dccd_load2_0 (.D(_1_),
    .DN(_0_),
    .CK(ck2),
    .CKN(ck2_td2n),
    .Q(dccd_load2_0_q),
    .QN(dccd_load2_0_qn));
 edtree_dff_1 dccd_load2_1 (.D(_1_),
    .DN(_0_),
    .CK(ck2),
    .CKN(ck2_td2n),
    .Q(dccd_load2_1_q),
    .QN(dccd_load2_1_qn));
 edtree_dff_1 dccd_load2_2 (.D(_1_),
    .DN(_0_),
    .CK(ck2),
    .CKN(ck2_td2n),
    .Q(dccd_load2_2_q),
    .QN(dccd_load2_2_qn));
 edtree_dff_1 dccd_load2_3 (.D(_1_),
    .DN(_0_),
    .CK(ck2),
    .CKN(ck2_td2n),
    .Q(dccd_load2_3_q),
    .QN(dccd_load2_3_qn));
 edtree_dff_1 dccd_load2_4 (.D(_1_),
    .DN(_0_),
    .CK(ck2),
    .CKN(ck2_td2n),
    .Q(dccd_load2_4_q),
    .QN(dccd_load2_4_qn));
 edtree_dlat_1 dccd_load2_5 (.D(_1_),
    .DN(_0_),
    .CK(ck2_td2n),
    .CKN(ck2),
    .Q(dccd_load2_5_q),
    .QN(dccd_load2_5_qn));
 edtree_dlat_1 dccd_load2_6 (.D(_1_),
    .DN(_0_),
    .CK(ck2_td2n),
    .CKN(ck2),
    .Q(dccd_load2_6_q),
    .QN(dccd_load2_6_qn));
 edtree_td1_1 dccd_load2_7 (.A(ck2),
    .AN(ck2_td2n),
    .Y(dccd_load2_7_y),
    .YN(dccd_load2_7_yn));
 edtree_dff_1 div16 (.D(div16_qn),
    .DN(div16_q),
    .CK(ck8),
    .CKN(ck8n),
    .Q(div16_q),
    .QN(div16_qn));
 sg13g2_buf_16 div16_buf (.X(CK16),
    .A(div16_q));
 sg13g2_buf_16 div16_bufn (.X(CK16N),
    .A(div16_qn));
 edtree_dff_1 div8 (.D(div8_qn),
    .DN(div8_q),
    .CK(ck3),
    .CKN(ck3n),
    .Q(div8_q),
    .QN(div8_qn));
 sg13g2_buf_8 div8_buf (.A(div8_q),
    .X(ck8));
 sg13g2_buf_8 div8_bufn (.A(div8_qn),
    .X(ck8n));
 edtree_dff_1 s1_m0_ffa (.D(D[0]),
    .DN(DN[0]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m0_a),
    .QN(s1_m0_an));
 edtree_dff_1 s1_m0_ffb (.D(D[8]),
    .DN(DN[8]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m0_b),
    .QN(s1_m0_bn));
 edtree_dlat_1 s1_m0_lat (.D(s1_m0_b),
    .DN(s1_m0_bn),
    .CK(CK16N),
    .CKN(CK16),
    .Q(s1_m0_l),
    .QN(s1_m0_ln));
 edtree_sel_1 s1_m0_sel (.A(s1_m0_a),
    .AN(s1_m0_an),
    .B(s1_m0_l),
    .BN(s1_m0_ln),
    .S(s1_m0_s),
    .SN(s1_m0_sn),
    .Y(s1_m0_y),
    .YN(s1_m0_yn));
 edtree_td1_1 s1_m0_td1 (.A(CK16),
    .AN(CK16N),
    .Y(s1_m0_s),
    .YN(s1_m0_sn));
 edtree_dff_1 s1_m1_ffa (.D(D[4]),
    .DN(DN[4]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m1_a),
    .QN(s1_m1_an));
 edtree_dff_1 s1_m1_ffb (.D(D[12]),
    .DN(DN[12]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m1_b),
    .QN(s1_m1_bn));
 edtree_dlat_1 s1_m1_lat (.D(s1_m1_b),
    .DN(s1_m1_bn),
    .CK(CK16N),
    .CKN(CK16),
    .Q(s1_m1_l),
    .QN(s1_m1_ln));
 edtree_sel_1 s1_m1_sel (.A(s1_m1_a),
    .AN(s1_m1_an),
    .B(s1_m1_l),
    .BN(s1_m1_ln),
    .S(s1_m1_s),
    .SN(s1_m1_sn),
    .Y(s1_m1_y),
    .YN(s1_m1_yn));
 edtree_td1_1 s1_m1_td1 (.A(CK16),
    .AN(CK16N),
    .Y(s1_m1_s),
    .YN(s1_m1_sn));
 edtree_dff_1 s1_m2_ffa (.D(D[2]),
    .DN(DN[2]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m2_a),
    .QN(s1_m2_an));
 edtree_dff_1 s1_m2_ffb (.D(D[10]),
    .DN(DN[10]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m2_b),
    .QN(s1_m2_bn));
 edtree_dlat_1 s1_m2_lat (.D(s1_m2_b),
    .DN(s1_m2_bn),
    .CK(CK16N),
    .CKN(CK16),
    .Q(s1_m2_l),
    .QN(s1_m2_ln));
 edtree_sel_1 s1_m2_sel (.A(s1_m2_a),
    .AN(s1_m2_an),
    .B(s1_m2_l),
    .BN(s1_m2_ln),
    .S(s1_m2_s),
    .SN(s1_m2_sn),
    .Y(s1_m2_y),
    .YN(s1_m2_yn));
 edtree_td1_1 s1_m2_td1 (.A(CK16),
    .AN(CK16N),
    .Y(s1_m2_s),
    .YN(s1_m2_sn));
 edtree_dff_1 s1_m3_ffa (.D(D[6]),
    .DN(DN[6]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m3_a),
    .QN(s1_m3_an));
 edtree_dff_1 s1_m3_ffb (.D(D[14]),
    .DN(DN[14]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m3_b),
    .QN(s1_m3_bn));
 edtree_dlat_1 s1_m3_lat (.D(s1_m3_b),
    .DN(s1_m3_bn),
    .CK(CK16N),
    .CKN(CK16),
    .Q(s1_m3_l),
    .QN(s1_m3_ln));
 edtree_sel_1 s1_m3_sel (.A(s1_m3_a),
    .AN(s1_m3_an),
    .B(s1_m3_l),
    .BN(s1_m3_ln),
    .S(s1_m3_s),
    .SN(s1_m3_sn),
    .Y(s1_m3_y),
    .YN(s1_m3_yn));
 edtree_td1_1 s1_m3_td1 (.A(CK16),
    .AN(CK16N),
    .Y(s1_m3_s),
    .YN(s1_m3_sn));
 edtree_dff_1 s1_m4_ffa (.D(D[1]),
    .DN(DN[1]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m4_a),
    .QN(s1_m4_an));
 edtree_dff_1 s1_m4_ffb (.D(D[9]),
    .DN(DN[9]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m4_b),
    .QN(s1_m4_bn));
 edtree_dlat_1 s1_m4_lat (.D(s1_m4_b),
    .DN(s1_m4_bn),
    .CK(CK16N),
    .CKN(CK16),
    .Q(s1_m4_l),
    .QN(s1_m4_ln));
 edtree_sel_1 s1_m4_sel (.A(s1_m4_a),
    .AN(s1_m4_an),
    .B(s1_m4_l),
    .BN(s1_m4_ln),
    .S(s1_m4_s),
    .SN(s1_m4_sn),
    .Y(s1_m4_y),
    .YN(s1_m4_yn));
 edtree_td1_1 s1_m4_td1 (.A(CK16),
    .AN(CK16N),
    .Y(s1_m4_s),
    .YN(s1_m4_sn));
 edtree_dff_1 s1_m5_ffa (.D(D[5]),
    .DN(DN[5]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m5_a),
    .QN(s1_m5_an));
 edtree_dff_1 s1_m5_ffb (.D(D[13]),
    .DN(DN[13]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m5_b),
    .QN(s1_m5_bn));
 edtree_dlat_1 s1_m5_lat (.D(s1_m5_b),
    .DN(s1_m5_bn),
    .CK(CK16N),
    .CKN(CK16),
    .Q(s1_m5_l),
    .QN(s1_m5_ln));
 edtree_sel_1 s1_m5_sel (.A(s1_m5_a),
    .AN(s1_m5_an),
    .B(s1_m5_l),
    .BN(s1_m5_ln),
    .S(s1_m5_s),
    .SN(s1_m5_sn),
    .Y(s1_m5_y),
    .YN(s1_m5_yn));
 edtree_td1_1 s1_m5_td1 (.A(CK16),
    .AN(CK16N),
    .Y(s1_m5_s),
    .YN(s1_m5_sn));
 edtree_dff_1 s1_m6_ffa (.D(D[3]),
    .DN(DN[3]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m6_a),
    .QN(s1_m6_an));
 edtree_dff_1 s1_m6_ffb (.D(D[11]),
    .DN(DN[11]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m6_b),
    .QN(s1_m6_bn));
 edtree_dlat_1 s1_m6_lat (.D(s1_m6_b),
    .DN(s1_m6_bn),
    .CK(CK16N),
    .CKN(CK16),
    .Q(s1_m6_l),
    .QN(s1_m6_ln));
 edtree_sel_1 s1_m6_sel (.A(s1_m6_a),
    .AN(s1_m6_an),
    .B(s1_m6_l),
    .BN(s1_m6_ln),
    .S(s1_m6_s),
    .SN(s1_m6_sn),
    .Y(s1_m6_y),
    .YN(s1_m6_yn));
 edtree_td1_1 s1_m6_td1 (.A(CK16),
    .AN(CK16N),
    .Y(s1_m6_s),
    .YN(s1_m6_sn));
 edtree_dff_1 s1_m7_ffa (.D(D[7]),
    .DN(DN[7]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m7_a),
    .QN(s1_m7_an));
 edtree_dff_1 s1_m7_ffb (.D(D[15]),
    .DN(DN[15]),
    .CK(CK16),
    .CKN(CK16N),
    .Q(s1_m7_b),
    .QN(s1_m7_bn));
 edtree_dlat_1 s1_m7_lat (.D(s1_m7_b),
    .DN(s1_m7_bn),
    .CK(CK16N),
    .CKN(CK16),
    .Q(s1_m7_l),
    .QN(s1_m7_ln));
 edtree_sel_1 s1_m7_sel (.A(s1_m7_a),
    .AN(s1_m7_an),
    .B(s1_m7_l),
    .BN(s1_m7_ln),
    .S(s1_m7_s),
    .SN(s1_m7_sn),
    .Y(s1_m7_y),
    .YN(s1_m7_yn));
 edtree_td1_1 s1_m7_td1 (.A(CK16),
    .AN(CK16N),
    .Y(s1_m7_s),
    .YN(s1_m7_sn));
 edtree_dff_1 s2_m0_ffa (.D(s1_m0_y),
    .DN(s1_m0_yn),
    .CK(ck8),
    .CKN(ck8n),
    .Q(s2_m0_a),
    .QN(s2_m0_an));
 edtree_dff_1 s2_m0_ffb (.D(s1_m1_y),
    .DN(s1_m1_yn),
    .CK(ck8),
    .CKN(ck8n),
    .Q(s2_m0_b),
    .QN(s2_m0_bn));
 edtree_dlat_1 s2_m0_lat (.D(s2_m0_b),
    .DN(s2_m0_bn),
    .CK(ck8n),
    .CKN(ck8),
    .Q(s2_m0_l),
    .QN(s2_m0_ln));
 edtree_sel_1 s2_m0_sel (.A(s2_m0_a),
    .AN(s2_m0_an),
    .B(s2_m0_l),
    .BN(s2_m0_ln),
    .S(s2_m0_s),
    .SN(s2_m0_sn),
    .Y(s2_m0_y),
    .YN(s2_m0_yn));
 edtree_td1_1 s2_m0_td1 (.A(ck8),
    .AN(ck8n),
    .Y(s2_m0_s),
    .YN(s2_m0_sn));
 edtree_dff_1 s2_m1_ffa (.D(s1_m2_y),
    .DN(s1_m2_yn),
    .CK(ck8),
    .CKN(ck8n),
    .Q(s2_m1_a),
    .QN(s2_m1_an));
 edtree_dff_1 s2_m1_ffb (.D(s1_m3_y),
    .DN(s1_m3_yn),
    .CK(ck8),
    .CKN(ck8n),
    .Q(s2_m1_b),
    .QN(s2_m1_bn));
 edtree_dlat_1 s2_m1_lat (.D(s2_m1_b),
    .DN(s2_m1_bn),
    .CK(ck8n),
    .CKN(ck8),
    .Q(s2_m1_l),
    .QN(s2_m1_ln));
 edtree_sel_1 s2_m1_sel (.A(s2_m1_a),
    .AN(s2_m1_an),
    .B(s2_m1_l),
    .BN(s2_m1_ln),
    .S(s2_m1_s),
    .SN(s2_m1_sn),
    .Y(s2_m1_y),
    .YN(s2_m1_yn));
 edtree_td1_1 s2_m1_td1 (.A(ck8),
    .AN(ck8n),
    .Y(s2_m1_s),
    .YN(s2_m1_sn));
 edtree_dff_1 s2_m2_ffa (.D(s1_m4_y),
    .DN(s1_m4_yn),
    .CK(ck8),
    .CKN(ck8n),
    .Q(s2_m2_a),
    .QN(s2_m2_an));
 edtree_dff_1 s2_m2_ffb (.D(s1_m5_y),
    .DN(s1_m5_yn),
    .CK(ck8),
    .CKN(ck8n),
    .Q(s2_m2_b),
    .QN(s2_m2_bn));
 edtree_dlat_1 s2_m2_lat (.D(s2_m2_b),
    .DN(s2_m2_bn),
    .CK(ck8n),
    .CKN(ck8),
    .Q(s2_m2_l),
    .QN(s2_m2_ln));
 edtree_sel_1 s2_m2_sel (.A(s2_m2_a),
    .AN(s2_m2_an),
    .B(s2_m2_l),
    .BN(s2_m2_ln),
    .S(s2_m2_s),
    .SN(s2_m2_sn),
    .Y(s2_m2_y),
    .YN(s2_m2_yn));
 edtree_td1_1 s2_m2_td1 (.A(ck8),
    .AN(ck8n),
    .Y(s2_m2_s),
    .YN(s2_m2_sn));
 edtree_dff_1 s2_m3_ffa (.D(s1_m6_y),
    .DN(s1_m6_yn),
    .CK(ck8),
    .CKN(ck8n),
    .Q(s2_m3_a),
    .QN(s2_m3_an));
 edtree_dff_1 s2_m3_ffb (.D(s1_m7_y),
    .DN(s1_m7_yn),
    .CK(ck8),
    .CKN(ck8n),
    .Q(s2_m3_b),
    .QN(s2_m3_bn));
 edtree_dlat_1 s2_m3_lat (.D(s2_m3_b),
    .DN(s2_m3_bn),
    .CK(ck8n),
    .CKN(ck8),
    .Q(s2_m3_l),
    .QN(s2_m3_ln));
 edtree_sel_1 s2_m3_sel (.A(s2_m3_a),
    .AN(s2_m3_an),
    .B(s2_m3_l),
    .BN(s2_m3_ln),
    .S(s2_m3_s),
    .SN(s2_m3_sn),
    .Y(s2_m3_y),
    .YN(s2_m3_yn));
 edtree_td1_1 s2_m3_td1 (.A(ck8),
    .AN(ck8n),
    .Y(s2_m3_s),
    .YN(s2_m3_sn));
 edtree_dff_1 s3_m0_ffa (.D(s2_m0_y),
    .DN(s2_m0_yn),
    .CK(ck3),
    .CKN(ck3n),
    .Q(s3_m0_a),
    .QN(s3_m0_an));
 edtree_dff_1 s3_m0_ffb (.D(s2_m1_y),
    .DN(s2_m1_yn),
    .CK(ck3),
    .CKN(ck3n),
    .Q(s3_m0_b),
    .QN(s3_m0_bn));
 edtree_dlat_1 s3_m0_lat (.D(s3_m0_b),
    .DN(s3_m0_bn),
    .CK(ck3n),
    .CKN(ck3),
    .Q(s3_m0_l),
    .QN(s3_m0_ln));
 edtree_sel_1 s3_m0_sel (.A(s3_m0_a),
    .AN(s3_m0_an),
    .B(s3_m0_l),
    .BN(s3_m0_ln),
    .S(s3_m0_s),
    .SN(s3_m0_sn),
    .Y(s3_m0_y),
    .YN(s3_m0_yn));
 edtree_td1_1 s3_m0_td1 (.A(ck3),
    .AN(ck3n),
    .Y(s3_m0_s),
    .YN(s3_m0_sn));
 edtree_dff_1 s3_m1_ffa (.D(s2_m2_y),
    .DN(s2_m2_yn),
    .CK(ck3),
    .CKN(ck3n),
    .Q(s3_m1_a),
    .QN(s3_m1_an));
 edtree_dff_1 s3_m1_ffb (.D(s2_m3_y),
    .DN(s2_m3_yn),
    .CK(ck3),
    .CKN(ck3n),
    .Q(s3_m1_b),
    .QN(s3_m1_bn));
 edtree_dlat_1 s3_m1_lat (.D(s3_m1_b),
    .DN(s3_m1_bn),
    .CK(ck3n),
    .CKN(ck3),
    .Q(s3_m1_l),
    .QN(s3_m1_ln));
 edtree_sel_1 s3_m1_sel (.A(s3_m1_a),
    .AN(s3_m1_an),
    .B(s3_m1_l),
    .BN(s3_m1_ln),
    .S(s3_m1_s),
    .SN(s3_m1_sn),
    .Y(s3_m1_y),
    .YN(s3_m1_yn));
 edtree_td1_1 s3_m1_td1 (.A(ck3),
    .AN(ck3n),
    .Y(s3_m1_s),
    .YN(s3_m1_sn));
 edtree_dff_1 s4_m0_ffa (.D(s3_m0_y),
    .DN(s3_m0_yn),
    .CK(ck2_td2n),
    .CKN(ck2),
    .Q(s4_m0_a),
    .QN(s4_m0_an));
 edtree_dff_1 s4_m0_ffb (.D(s3_m1_y),
    .DN(s3_m1_yn),
    .CK(ck2_td2n),
    .CKN(ck2),
    .Q(s4_m0_b),
    .QN(s4_m0_bn));
 edtree_dlat_1 s4_m0_lat (.D(s4_m0_b),
    .DN(s4_m0_bn),
    .CK(ck2),
    .CKN(ck2_td2n),
    .Q(s4_m0_l),
    .QN(s4_m0_ln));
 edtree_sel_1 s4_m0_sel (.A(s4_m0_a),
    .AN(s4_m0_an),
    .B(s4_m0_l),
    .BN(s4_m0_ln),
    .S(s4_m0_s),
    .SN(s4_m0_sn),
    .Y(s4_m0_y),
    .YN(s4_m0_yn));
 edtree_td1_1 s4_m0_td1 (.A(ck2_td2n),
    .AN(ck2),
    .Y(s4_m0_s),
    .YN(s4_m0_sn));
 edtree_dff_1 s5_load_0 (.D(_1_),
    .DN(_0_),
    .CK(ck1_td2an),
    .CKN(ck1),
    .Q(s5_load_0_q),
    .QN(s5_load_0_qn));
 edtree_dff_1 s5_load_1 (.D(_1_),
    .DN(_0_),
    .CK(ck1_td2an),
    .CKN(ck1),
    .Q(s5_load_1_q),
    .QN(s5_load_1_qn));
 edtree_dlat_1 s5_load_2 (.D(_1_),
    .DN(_0_),
    .CK(ck1),
    .CKN(ck1_td2an),
    .Q(s5_load_2_q),
    .QN(s5_load_2_qn));
 edtree_dff_1 s5_ret (.D(s4_m0_y),
    .DN(s4_m0_yn),
    .CK(ck1_td2an),
    .CKN(ck1),
    .Q(Q),
    .QN(QN));
endmodule
