// meeva model: the storage node at +10 dBm with the battery replaced by 1 nF and 1 Mohm, from 1.6 V,
// as the clamp bench runs the transistors. The node integrates the model's charging current less
// the resistor's by forward Euler in steps of STEP_NS, and the bench prints its highest value over
// the second half of the run, once it has settled, as the clamp bench takes its windows from 0.4 us.

// Time unit: 1 ns. The model's start-up hold is also counted in ns of simulated time.
`timescale 1ns / 1ps

module meeva_clamp_tb;

    localparam real STORE_F = 1e-9;
    localparam real LOAD_OHM = 1e6;
    localparam real START_V = 1.6;
    localparam real STEP_NS = 1.0;
    localparam integer STEPS = 5000;     // 5 us, ten times the transistors' settling

    real pav_dbm = 10.0;
    real vstore = START_V;
    logic [3:0] trim = 4'b0101;
    real icharge, va, rin, cin, zin_re, zin_im, vout;
    logic in_range, pg;
    real peak, last;

    meeva dut (.pav_dbm(pav_dbm), .vstore(vstore), .trim(trim), .icharge(icharge), .va(va), .rin(rin),
               .cin(cin), .zin_re(zin_re), .zin_im(zin_im), .in_range(in_range), .pg(pg), .vout(vout));

    initial begin
        peak = 0.0;
        for (int k = 0; k < STEPS; k++) begin
            #(STEP_NS);
            if (icharge != icharge) $fatal(1, "meeva_clamp_tb: the charging current is not a number at %g V", vstore);
            last = vstore;
            vstore = vstore + (icharge - vstore / LOAD_OHM) * STEP_NS * 1e-9 / STORE_F;
            if (k >= STEPS / 2 && vstore > peak) peak = vstore;
        end
        $display("meeva_clamp_tb: vstore_max_v = %.6f", peak);
        $display("meeva_clamp_tb: vstore_end_v = %.6f, last step %.3g V, Va %.4f V, in_range %0d",
                 vstore, vstore - last, va, in_range);
        $finish;
    end

endmodule
