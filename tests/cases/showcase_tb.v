// Showcase testbench
`timescale 1ns / 1ps
module showcase_tb;
    reg  [3:0] a, b;
    reg        cin;
    wire [3:0] s;
    wire       cout;
    wire [3:0] s_ripple;
    wire       cout_ripple;
    wire [3:0] s_gdi;
    wire       cout_gdi;
    wire [3:0] s_gdifull;
    wire       cout_gdifull;
    wire [3:0] s_tg;
    wire       cout_tg;
    wire [3:0] s_mirror2;
    wire       cout_mirror2;
    integer    v, checked, errors;

    showcase dut (.A(a), .B(b), .CIN(cin), .S(s), .COUT(cout),
                  .S_RIPPLE(s_ripple), .COUT_RIPPLE(cout_ripple),
                  .S_GDI(s_gdi), .COUT_GDI(cout_gdi),
                  .S_GDIFULL(s_gdifull), .COUT_GDIFULL(cout_gdifull),
                  .S_TG(s_tg), .COUT_TG(cout_tg),
                  .S_MIRROR2(s_mirror2), .COUT_MIRROR2(cout_mirror2));

    initial begin
        checked = 0;
        errors  = 0;
        for (v = 0; v < 512; v = v + 1) begin
            {cin, b, a} = v[8:0];
            #10;
            // check every adder against A + B + CIN
            if ({cout, s} !== a + b + cin) begin
                $display("FAIL: lookahead %0d + %0d + %0d gave %0d (cout=%b s=%b)",
                         a, b, cin, {cout, s}, cout, s);
                errors = errors + 1;
            end
            if ({cout_ripple, s_ripple} !== a + b + cin) begin
                $display("FAIL: ripple %0d + %0d + %0d gave %0d (cout=%b s=%b)",
                         a, b, cin, {cout_ripple, s_ripple}, cout_ripple, s_ripple);
                errors = errors + 1;
            end
            if ({cout_gdi, s_gdi} !== a + b + cin) begin
                $display("FAIL: gdi ripple %0d + %0d + %0d gave %0d (cout=%b s=%b)",
                         a, b, cin, {cout_gdi, s_gdi}, cout_gdi, s_gdi);
                errors = errors + 1;
            end
            if ({cout_gdifull, s_gdifull} !== a + b + cin) begin
                $display("FAIL: full-swing gdi ripple %0d + %0d + %0d gave %0d (cout=%b s=%b)",
                         a, b, cin, {cout_gdifull, s_gdifull}, cout_gdifull, s_gdifull);
                errors = errors + 1;
            end
            if ({cout_tg, s_tg} !== a + b + cin) begin
                $display("FAIL: tg ripple %0d + %0d + %0d gave %0d (cout=%b s=%b)",
                         a, b, cin, {cout_tg, s_tg}, cout_tg, s_tg);
                errors = errors + 1;
            end
            if ({cout_mirror2, s_mirror2} !== a + b + cin) begin
                $display("FAIL: drive-2 mirror ripple %0d + %0d + %0d gave %0d (cout=%b s=%b)",
                         a, b, cin, {cout_mirror2, s_mirror2}, cout_mirror2, s_mirror2);
                errors = errors + 1;
            end
            checked = checked + 1;
        end
        if (errors == 0 && checked == 512)
            $display("PASS: %0d vectors checked", checked);
        else
            $display("FAIL: %0d of %0d vectors wrong", errors, checked);
        $finish;
    end
endmodule
