// meeva model testbench

`timescale 1ns / 1ps

module meeva_tb;

    localparam real STEP_V = 1e-3;       // ramp step
    localparam real DWELL_NS = 1000.0;   // time at each step

    real pav_dbm = -100.0;
    real vstore = 0.0;
    logic [3:0] trim = 4'b0101;
    localparam string TB = "meeva_tb";
`include "meeva_checks.svh"

    // Check outputs whenever one moves
    always @(pg or in_range or icharge or va or vout) if ($time > 0) check_known("after a change");

    function automatic real hold_ns();
        return dut.monitor.hold_s * 1e9;
    endfunction

    initial begin : checks
        real vrise, vfall, last, levels[0:2];
        real kept_icharge, kept_va;
        logic kept_pg;
        real high_code, low_code;

        // Check power-up
        #1 check_known("after power-up");
        if (pg !== 1'b0) fail("pg is not low at power-up");

        // Sweep vstore slowly up and down after the start-up hold
        vstore = 0.7;
        #(hold_ns() + 1000.0);
        vrise = dut.monitor.rising_trip();
        vfall = dut.monitor.falling_trip();
        if (pg !== 1'b0) fail("pg is high at 0.7 V before the rise");
        rises = 0;
        falls = 0;
        while (vstore < 1.15) begin
            vstore = vstore + STEP_V;
            #(DWELL_NS);
        end
        while (vstore > 0.7) begin
            vstore = vstore - STEP_V;
            #(DWELL_NS);
        end
        if (rises != 1 || falls != 1) fail($sformatf("pg rose %0d and fell %0d times on one slow sweep", rises, falls));
        if (rise_at < vrise || rise_at > vrise + STEP_V + 1e-9)
            fail($sformatf("pg rose at %.4f V, not within a step above the rising trip %.4f V", rise_at, vrise));
        if (fall_at > vfall || fall_at < vfall - STEP_V - 1e-9)
            fail($sformatf("pg fell at %.4f V, not within a step below the falling trip %.4f V", fall_at, vfall));
        if (rise_at - fall_at < (vrise - vfall) - 2 * STEP_V || rise_at - fall_at <= 0)
            fail($sformatf("the hysteresis is %.1f mV, the table's %.1f mV", 1e3 * (rise_at - fall_at), 1e3 * (vrise - vfall)));
        $display("meeva_tb: pg rose at %.4f V and fell at %.4f V (table %.4f and %.4f V)", rise_at, fall_at, vrise, vfall);

        // Sweep available power at each table storage voltage
        levels[0] = dut.rectifier.vstore_low();
        levels[2] = dut.rectifier.vstore_high();
        levels[1] = 0.5 * (levels[0] + levels[2]);
        for (int r = 0; r < 3; r++) begin
            vstore = levels[r];
            pav_dbm = -30.0;
            #1 last = icharge;
            for (int k = 1; k <= 144; k++) begin
                pav_dbm = -30.0 + 0.25 * k;
                #1;
                if (icharge < last - 1e-12)
                    fail($sformatf("the charging current falls from %.6g to %.6g A at %.2f dBm, %.2f V",
                                   last, icharge, pav_dbm, vstore));
                last = icharge;
            end
            $display("meeva_tb: at %.2f V the charging current rises to %.4g uA at %.1f dBm", vstore, 1e6 * icharge, pav_dbm);
        end

        // Remove and restore RF and the storage node
        vstore = levels[1];
        pav_dbm = 0.0;
        #(hold_ns() + 1000.0);
        kept_icharge = icharge;
        kept_va = va;
        kept_pg = pg;
        if (kept_pg !== 1'b1) fail("pg is not high at 0 dBm on the middle storage voltage");
        pav_dbm = -100.0;
        vstore = 0.0;
        #1000;
        if (pg !== 1'b0) fail("pg stays high with the storage node removed");
        vstore = levels[1];
        pav_dbm = 0.0;
        #(0.5 * hold_ns());
        if (pg !== 1'b0) fail("pg rises inside the start-up hold");
        #(0.5 * hold_ns() + 1000.0);
        if (pg !== kept_pg) fail("pg does not return to its state after the power is restored");
        if (icharge != kept_icharge || va != kept_va)
            fail($sformatf("after restoring, the charging current is %.9g A and Va %.6f V, not %.9g A and %.6f V",
                           icharge, va, kept_icharge, kept_va));

        // Check the trim direction
        trim = 4'b0000;
        #1 high_code = dut.monitor.rising_trip();
        trim = 4'b1111;
        #1 low_code = dut.monitor.rising_trip();
        trim = 4'b0101;
        if (!(high_code > low_code))
            fail($sformatf("code 0000 trips at %.4f V, not above code 1111 at %.4f V", high_code, low_code));

        #1 check_known("at the end");
        if (errors != 0) $fatal(1, "meeva_tb: %0d failures", errors);
        $display("meeva_tb: PASS");
        $finish;
    end

endmodule
