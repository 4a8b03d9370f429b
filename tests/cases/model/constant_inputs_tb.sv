// Model with inputs fixed at their declaration

`timescale 1ns / 1ps

module constant_inputs_tb;

    real pav_dbm = 0.0;
    real vstore = 1.0;
    logic [3:0] trim = 4'b0101;
    real icharge, va, rin, cin, zin_re, zin_im, vout;
    logic in_range, pg;

    meeva dut (.pav_dbm(pav_dbm), .vstore(vstore), .trim(trim), .icharge(icharge), .va(va), .rin(rin),
               .cin(cin), .zin_re(zin_re), .zin_im(zin_im), .in_range(in_range), .pg(pg), .vout(vout));

    // Report after the start-up hold
    initial begin
        #(dut.monitor.hold_s * 1e9 + 1000.0);
        $display("constant_inputs: pg %b in_range %b icharge %.6e va %.6f", pg, in_range, icharge, va);
        $finish;
    end

endmodule
