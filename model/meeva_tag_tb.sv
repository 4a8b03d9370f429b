// meeva model: a tag's own top level, as a client of the model
// A 1 uF store charges from 0 V at 0 dBm; once pg is high the tag draws 0.1 mA from vout. The RF then
// rises to +10 dBm, where the limiter must hold the store, and falls to -20 dBm, where the tag's load
// discharges the store until pg falls. The store integrates the model's charging current less the
// tag's load by forward Euler in steps of STEP_NS.

// Time unit: 1 ns. The model's start-up hold is also counted in ns of simulated time.
`timescale 1ns / 1ps

module meeva_tag_tb;

    localparam real STORE_F = 1e-6;      // the tag's store
    localparam real LOAD_A = 0.1e-3;     // the tag's load on vout while pg is high
    localparam real STEP_NS = 10e3;      // integration step, 10 us
    localparam real CHARGE_NS = 30e6;    // 0 dBm for 30 ms
    localparam real HIGH_NS = 20e6;      // then +10 dBm for 20 ms
    localparam real LOW_NS = 30e6;       // then -20 dBm for 30 ms
    localparam real CLAMP_LIMIT_V = 1.95;

    real pav_dbm = 0.0;
    real vstore = 0.0;
    logic [3:0] trim = 4'b0101;
    real peak_high = 0.0, largest_step = 0.0;
    localparam string TB = "meeva_tag_tb";
`include "meeva_checks.svh"

    // One phase at one available power: integrate the store for the given time
    task automatic phase(input real dbm, input real length_ns, input bit high_power);
        real load, dv;
        pav_dbm = dbm;
        repeat ($rtoi(length_ns / STEP_NS)) begin
            #(STEP_NS);
            check_known("at a step");
            load = pg ? LOAD_A : 0.0;
            dv = (icharge - load) * STEP_NS * 1e-9 / STORE_F;
            if (dv > largest_step) largest_step = dv;
            if (-dv > largest_step) largest_step = -dv;
            vstore = vstore + dv;
            if (vstore < 0.0) vstore = 0.0;
            if (high_power && vstore > peak_high) peak_high = vstore;
        end
    endtask

    initial begin : run
        real vrise, vfall, settled;

        // 0 dBm from an empty store: pg rises once, at the rising trip
        phase(0.0, CHARGE_NS, 0);
        vrise = dut.monitor.rising_trip();
        vfall = dut.monitor.falling_trip();
        settled = vstore;
        $display("meeva_tag_tb: at 0 dBm pg rose %0d time(s), at %.4f V (rising trip %.4f V); the store reached %.4f V",
                 rises, rise_at, vrise, settled);
        if (rises != 1) fail($sformatf("pg rose %0d times at 0 dBm, not once", rises));
        else if (rise_at < vrise || rise_at > vrise + largest_step)
            fail($sformatf("pg rose at %.4f V, not within one step (%.4f V) above the rising trip %.4f V",
                           rise_at, largest_step, vrise));
        if (falls != 0) fail("pg fell while the store charged at 0 dBm");
        if (settled <= vrise) fail("the store did not charge past the rising trip at 0 dBm");

        // +10 dBm: the limiter holds the store
        phase(10.0, HIGH_NS, 1);
        $display("meeva_tag_tb: at +10 dBm the store peaked at %.4f V (at most %.2f V), Va %.3f V, in_range %0d",
                 peak_high, CLAMP_LIMIT_V, va, in_range);
        if (peak_high > CLAMP_LIMIT_V)
            fail($sformatf("the store reached %.4f V at +10 dBm, above %.2f V", peak_high, CLAMP_LIMIT_V));
        if (falls != 0 || rises != 1) fail("pg moved at +10 dBm");

        // -20 dBm: the tag's load discharges the store, and pg falls once, at the falling trip
        largest_step = 0.0;
        phase(-20.0, LOW_NS, 0);
        $display("meeva_tag_tb: at -20 dBm pg fell %0d time(s), at %.4f V (falling trip %.4f V); the store ended at %.4f V",
                 falls, fall_at, vfall, vstore);
        if (falls != 1) fail($sformatf("pg fell %0d times at -20 dBm, not once", falls));
        else if (fall_at > vfall || fall_at < vfall - largest_step)
            fail($sformatf("pg fell at %.4f V, not within one step (%.4f V) below the falling trip %.4f V",
                           fall_at, largest_step, vfall));
        if (rises != 1) fail("pg rose again at -20 dBm");

        if (errors != 0) $fatal(1, "meeva_tag_tb: %0d failures", errors);
        $display("meeva_tag_tb: PASS");
        $finish;
    end

endmodule
