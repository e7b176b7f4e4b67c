module adder2 (CIN,
    COUT,
    A,
    B,
    S,
    VPWR,
    VGND);
 input CIN;
 output COUT;
 input [1:0] A;
 input [1:0] B;
 output [1:0] S;
 inout VPWR;
 inout VGND;

 wire c1;
 wire c2_n;

 sky130_fd_sc_hd__fill_2 FILLER_0_0 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_2 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 fa_gdifull_1 f0_fa (.A(A[0]),
    .B(B[0]),
    .CIN(CIN),
    .COUT(c1),
    .SUM(S[0]));
 fa_gdifull_1 f1_fa (.A(A[1]),
    .B(B[1]),
    .CIN(c1),
    .COUT(c2_n),
    .SUM(S[1]));
 assign S = A;
 sky130_fd_sc_hd__inv_1 c2_inv (.A(c2_n),
    .Y(COUT));
endmodule
