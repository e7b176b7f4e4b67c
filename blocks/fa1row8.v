// fa1row8: eight kit full adders in a ripple-carry chain.
// Flow test of the widest kit adder (sky130_fd_sc_hd__fa_1, 16 sites).
module fa1row8 (
    input  [7:0] A,
    input  [7:0] B,
    input        CIN,
    output [7:0] S,
    output       COUT
);
    wire c1, c2, c3, c4, c5, c6, c7;

    sky130_fd_sc_hd__fa_1 fa0 (.A(A[0]), .B(B[0]), .CIN(CIN), .SUM(S[0]), .COUT(c1));
    sky130_fd_sc_hd__fa_1 fa1 (.A(A[1]), .B(B[1]), .CIN(c1),  .SUM(S[1]), .COUT(c2));
    sky130_fd_sc_hd__fa_1 fa2 (.A(A[2]), .B(B[2]), .CIN(c2),  .SUM(S[2]), .COUT(c3));
    sky130_fd_sc_hd__fa_1 fa3 (.A(A[3]), .B(B[3]), .CIN(c3),  .SUM(S[3]), .COUT(c4));
    sky130_fd_sc_hd__fa_1 fa4 (.A(A[4]), .B(B[4]), .CIN(c4),  .SUM(S[4]), .COUT(c5));
    sky130_fd_sc_hd__fa_1 fa5 (.A(A[5]), .B(B[5]), .CIN(c5),  .SUM(S[5]), .COUT(c6));
    sky130_fd_sc_hd__fa_1 fa6 (.A(A[6]), .B(B[6]), .CIN(c6),  .SUM(S[6]), .COUT(c7));
    sky130_fd_sc_hd__fa_1 fa7 (.A(A[7]), .B(B[7]), .CIN(c7),  .SUM(S[7]), .COUT(COUT));
endmodule
