// Shared by the model's testbenches: the model under test, a failure count, the check that every
// output is known and finite, and pg's edges with the storage voltage at each. The including module
// declares TB (its name for messages) and the model's inputs pav_dbm, vstore and trim.

    real icharge, va, rin, cin, zin_re, zin_im, vout;
    logic in_range, pg;
    integer errors = 0;
    integer rises = 0, falls = 0;
    real rise_at = 0.0, fall_at = 0.0;

    meeva dut (.pav_dbm(pav_dbm), .vstore(vstore), .trim(trim), .icharge(icharge), .va(va), .rin(rin),
               .cin(cin), .zin_re(zin_re), .zin_im(zin_im), .in_range(in_range), .pg(pg), .vout(vout));

    task automatic fail(input string what);
        errors++;
        $display("%s: FAIL at %0t ns: %s", TB, $time, what);
    endtask

    function automatic bit finite(input real x);
        return x == x && x < 1.0e308 && x > -1.0e308;
    endfunction

    task automatic check_known(input string when);
        if ($isunknown(pg)) fail({"pg is unknown ", when});
        if ($isunknown(in_range)) fail({"in_range is unknown ", when});
        if (!finite(icharge) || !finite(va) || !finite(cin) || !finite(zin_re) || !finite(zin_im) || !finite(vout))
            fail({"an output is not a finite number ", when});
    endtask

    // Count pg edges
    always @(posedge pg) begin
        rises++;
        rise_at = vstore;
    end

    always @(negedge pg) begin
        falls++;
        fall_at = vstore;
    end
