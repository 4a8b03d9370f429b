// meeva model speed benchmark
// A fixed sweep of available power and storage voltage, one input change a nanosecond. It prints
// how many operating points the model solved; meeva.modelspeed times it against a run of no steps.

`timescale 1ns / 1ps

module meeva_speed;

    real pav_dbm = -100.0;
    real vstore = 1.0;
    logic [3:0] trim = 4'b0101;
    real icharge, va, rin, cin, zin_re, zin_im, vout;
    logic in_range, pg;
    integer steps;

    meeva dut (.pav_dbm(pav_dbm), .vstore(vstore), .trim(trim), .icharge(icharge), .va(va), .rin(rin),
               .cin(cin), .zin_re(zin_re), .zin_im(zin_im), .in_range(in_range), .pg(pg), .vout(vout));

    // Steps of 0.37 dB from -20 to +10 dBm at each of five storage voltages from 0.912 to 1.076 V, over
    // and over; the odd steps keep the inputs off any round grid
    initial begin
        if (!$value$plusargs("steps=%d", steps)) $fatal(1, "meeva_speed: give the number of steps, +steps=N");
        if (steps < 0) $fatal(1, "meeva_speed: +steps=%0d is negative", steps);
        #1;
        for (int k = 0; k < steps; k++) begin
            pav_dbm = -20.0 + 0.37 * (k % 82);
            vstore = 0.912 + 0.041 * ((k / 82) % 5);
            #1;
        end
        $display("meeva_speed: %0d steps, %0d solves", steps, dut.solves);
        $finish;
    end

endmodule
