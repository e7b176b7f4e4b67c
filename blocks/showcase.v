// SKAFA showcase

module showcase (
    input  [3:0] A,
    input  [3:0] B,
    input        CIN,
    output [3:0] S,
    output       COUT,
    output [3:0] S_RIPPLE,
    output       COUT_RIPPLE,
    output [3:0] S_GDI,
    output       COUT_GDI,
    output [3:0] S_GDIFULL,
    output       COUT_GDIFULL,
    output [3:0] S_TG,
    output       COUT_TG,
    output [3:0] S_MIRROR2,
    output       COUT_MIRROR2
);
    // Lookahead in the style of the 74283 from aoi21_1 and oai21_1. Each carry is one
    // inverting gate, so even bits take true g, p, c and give c inverted, and odd bits
    // take them inverted and give c true, since !c_{i+1} = !g_i & (!p_i | !c_i).
    wire g0, p0, g1_n, p1_n, g2, p2, g3_n, p3_n;  // generate / propagate
    wire c1_n, c2, c3_n;                          // carries, alternating polarity
    wire h0, h1, h2, h3;                          // half sums a_i ^ b_i

    // bit 0: true g, p into aoi21 -> c1 inverted
    sky130_fd_sc_hd__and2_1  g0_and   (.A(A[0]), .B(B[0]), .X(g0));
    sky130_fd_sc_hd__or2_1   p0_or    (.A(A[0]), .B(B[0]), .X(p0));
    aoi21_1                  c1_aoi   (.A1(p0), .A2(CIN), .B1(g0), .Y(c1_n));

    // bit 1: inverted g, p into oai21 -> c2 true
    sky130_fd_sc_hd__nand2_1 g1_nand  (.A(A[1]), .B(B[1]), .Y(g1_n));
    sky130_fd_sc_hd__nor2_1  p1_nor   (.A(A[1]), .B(B[1]), .Y(p1_n));
    oai21_1                  c2_oai   (.A1(p1_n), .A2(c1_n), .B1(g1_n), .Y(c2));

    // bit 2: true g, p into aoi21 -> c3 inverted
    sky130_fd_sc_hd__and2_1  g2_and   (.A(A[2]), .B(B[2]), .X(g2));
    sky130_fd_sc_hd__or2_1   p2_or    (.A(A[2]), .B(B[2]), .X(p2));
    aoi21_1                  c3_aoi   (.A1(p2), .A2(c2), .B1(g2), .Y(c3_n));

    // bit 3: inverted g, p into oai21 -> carry out true
    sky130_fd_sc_hd__nand2_1 g3_nand  (.A(A[3]), .B(B[3]), .Y(g3_n));
    sky130_fd_sc_hd__nor2_1  p3_nor   (.A(A[3]), .B(B[3]), .Y(p3_n));
    oai21_1                  c4_oai   (.A1(p3_n), .A2(c3_n), .B1(g3_n), .Y(COUT));

    // sums: xnor where the incoming carry is inverted
    sky130_fd_sc_hd__xor2_1  h0_xor   (.A(A[0]), .B(B[0]), .X(h0));
    sky130_fd_sc_hd__xor2_1  h1_xor   (.A(A[1]), .B(B[1]), .X(h1));
    sky130_fd_sc_hd__xor2_1  h2_xor   (.A(A[2]), .B(B[2]), .X(h2));
    sky130_fd_sc_hd__xor2_1  h3_xor   (.A(A[3]), .B(B[3]), .X(h3));
    sky130_fd_sc_hd__xor2_1  s0_xor   (.A(h0), .B(CIN),  .X(S[0]));
    sky130_fd_sc_hd__xnor2_1 s1_xnor  (.A(h1), .B(c1_n), .Y(S[1]));
    sky130_fd_sc_hd__xor2_1  s2_xor   (.A(h2), .B(c2),   .X(S[2]));
    sky130_fd_sc_hd__xnor2_1 s3_xnor  (.A(h3), .B(c3_n), .Y(S[3]));

    // Ripple: two fa_ccmos_1, then two fa_mirror_1, which invert both outputs. Bit 3
    // takes inverted A and B, so it turns bit 2's inverted carry back into a true carry
    // and sum with no inverter in the carry path; only bit 2's sum needs one.
    wire r1, r2, r3_n, s2_n, a3_n, b3_n;
    fa_ccmos_1               r0_fa    (.A(A[0]), .B(B[0]), .CIN(CIN), .COUT(r1), .SUM(S_RIPPLE[0]));
    fa_ccmos_1               r1_fa    (.A(A[1]), .B(B[1]), .CIN(r1), .COUT(r2), .SUM(S_RIPPLE[1]));
    fa_mirror_1              r2_fa    (.A(A[2]), .B(B[2]), .CIN(r2), .COUT_N(r3_n), .SUM_N(s2_n));
    sky130_fd_sc_hd__inv_1   s2_inv   (.A(s2_n), .Y(S_RIPPLE[2]));
    sky130_fd_sc_hd__inv_1   a3_inv   (.A(A[3]), .Y(a3_n));
    sky130_fd_sc_hd__inv_1   b3_inv   (.A(B[3]), .Y(b3_n));
    fa_mirror_1              r3_fa    (.A(a3_n), .B(b3_n), .CIN(r3_n), .COUT_N(COUT_RIPPLE), .SUM_N(S_RIPPLE[3]));

    // GDI ripple: four fa_gdi_1 in a plain chain. The cell is dont_use for synthesis and
    // placed here by hand, so that every row cell is routed.
    wire [3:1] g;
    fa_gdi_1                 g0_fa    (.A(A[0]), .B(B[0]), .CIN(CIN),  .COUT(g[1]),     .SUM(S_GDI[0]));
    fa_gdi_1                 g1_fa    (.A(A[1]), .B(B[1]), .CIN(g[1]), .COUT(g[2]),     .SUM(S_GDI[1]));
    fa_gdi_1                 g2_fa    (.A(A[2]), .B(B[2]), .CIN(g[2]), .COUT(g[3]),     .SUM(S_GDI[2]));
    fa_gdi_1                 g3_fa    (.A(A[3]), .B(B[3]), .CIN(g[3]), .COUT(COUT_GDI), .SUM(S_GDI[3]));

    // Full-swing GDI ripple: four fa_gdifull_1 in a plain chain
    wire [3:1] full;
    fa_gdifull_1             full0_fa (.A(A[0]), .B(B[0]), .CIN(CIN),     .COUT(full[1]),      .SUM(S_GDIFULL[0]));
    fa_gdifull_1             full1_fa (.A(A[1]), .B(B[1]), .CIN(full[1]), .COUT(full[2]),      .SUM(S_GDIFULL[1]));
    fa_gdifull_1             full2_fa (.A(A[2]), .B(B[2]), .CIN(full[2]), .COUT(full[3]),      .SUM(S_GDIFULL[2]));
    fa_gdifull_1             full3_fa (.A(A[3]), .B(B[3]), .CIN(full[3]), .COUT(COUT_GDIFULL), .SUM(S_GDIFULL[3]));

    // Transmission-gate ripple: four fa_tg_1 in a plain chain. The cell is dont_use, so it
    // is placed here by hand, and its carry passes through four gates unbuffered.
    wire [3:1] tg;
    fa_tg_1                  tg0_fa   (.A(A[0]), .B(B[0]), .CIN(CIN),   .COUT(tg[1]),   .SUM(S_TG[0]));
    fa_tg_1                  tg1_fa   (.A(A[1]), .B(B[1]), .CIN(tg[1]), .COUT(tg[2]),   .SUM(S_TG[1]));
    fa_tg_1                  tg2_fa   (.A(A[2]), .B(B[2]), .CIN(tg[2]), .COUT(tg[3]),   .SUM(S_TG[2]));
    fa_tg_1                  tg3_fa   (.A(A[3]), .B(B[3]), .CIN(tg[3]), .COUT(COUT_TG), .SUM(S_TG[3]));

    // Drive-2 mirror ripple: four fa_mirror_2 with no inverter in the carry path. Odd bits
    // take A and B inverted and turn the inverted carry back into a true one; the even
    // bits' sums are inverted.
    wire m1_n, m2, m3_n, ms0_n, ms2_n, ma1_n, mb1_n, ma3_n, mb3_n;
    sky130_fd_sc_hd__inv_1   ma1_inv  (.A(A[1]), .Y(ma1_n));
    sky130_fd_sc_hd__inv_1   mb1_inv  (.A(B[1]), .Y(mb1_n));
    sky130_fd_sc_hd__inv_1   ma3_inv  (.A(A[3]), .Y(ma3_n));
    sky130_fd_sc_hd__inv_1   mb3_inv  (.A(B[3]), .Y(mb3_n));
    fa_mirror_2              m0_fa    (.A(A[0]), .B(B[0]), .CIN(CIN),  .COUT_N(m1_n),         .SUM_N(ms0_n));
    fa_mirror_2              m1_fa    (.A(ma1_n), .B(mb1_n), .CIN(m1_n), .COUT_N(m2),         .SUM_N(S_MIRROR2[1]));
    fa_mirror_2              m2_fa    (.A(A[2]), .B(B[2]), .CIN(m2),   .COUT_N(m3_n),         .SUM_N(ms2_n));
    fa_mirror_2              m3_fa    (.A(ma3_n), .B(mb3_n), .CIN(m3_n), .COUT_N(COUT_MIRROR2), .SUM_N(S_MIRROR2[3]));
    sky130_fd_sc_hd__inv_1   ms0_inv  (.A(ms0_n), .Y(S_MIRROR2[0]));
    sky130_fd_sc_hd__inv_1   ms2_inv  (.A(ms2_n), .Y(S_MIRROR2[2]));
endmodule
