// meeva model evaluation for the model bench

`timescale 1ns / 1ps

module meeva_eval #(
    parameter real LMATCH = 21.5e-9,
    parameter real CMATCH = 0.015e-12,
    parameter real LBOND = 1e-9,
    parameter real CPAD = 200e-15
);

    real pav_dbm = -100.0;
    real vstore = 0.0;
    logic [3:0] trim = 4'b0101;
    real icharge, va, rin, cin, zin_re, zin_im, vout;
    logic in_range, pg;

    meeva #(.LMATCH(LMATCH), .CMATCH(CMATCH), .LBOND(LBOND), .CPAD(CPAD)) dut (
        .pav_dbm(pav_dbm), .vstore(vstore), .trim(trim), .icharge(icharge), .va(va), .rin(rin), .cin(cin),
        .zin_re(zin_re), .zin_im(zin_im), .in_range(in_range), .pg(pg), .vout(vout));

    // One line: pav vstore icharge efficiency va rin cin return-loss in-range
    task automatic report(input integer fd, input string tag);
        real eff;
        eff = 100.0 * vstore * icharge / (1e-3 * 10.0 ** (pav_dbm / 10.0));
        $fdisplay(fd, "%s %.4f %.4f %.9e %.9f %.9f %.9e %.9e %.9f %0d", tag, pav_dbm, vstore, icharge, eff, va, rin,
                  cin, dut.network.return_loss_db(1.0 / rin, cin), in_range);
    endtask

    initial begin : run
        real point_pav, point_vstore, low, high, step;
        string curve, vstores;
        integer fd, count;
        real levels[0:2];
        if (!$value$plusargs("pav_dbm=%f", point_pav)) $fatal(1, "meeva_eval: +pav_dbm= is missing");
        if (!$value$plusargs("vstore=%f", point_vstore)) $fatal(1, "meeva_eval: +vstore= is missing");
        if (!$value$plusargs("curve=%s", curve)) $fatal(1, "meeva_eval: +curve= is missing");
        low = -20.0;
        high = 6.0;
        step = 0.5;

        // Comparison point
        #1 pav_dbm = point_pav;
        vstore = point_vstore;
        #1 report(1, "model_point");

        // Curves at the battery's storage voltages
        fd = $fopen(curve, "w");
        if (fd == 0) $fatal(1, "meeva_eval: can't write %s", curve);
        $fdisplay(fd, "# meeva model curve: tag pav_dbm vstore_v icharge_a eff_pct va_v rin_ohm cin_f return_loss_db in_range");
        levels[0] = 0.9;
        levels[1] = 1.0;
        levels[2] = 1.1;
        for (int r = 0; r < 3; r++) begin
            count = $rtoi((high - low) / step + 0.5);
            for (int k = 0; k <= count; k++) begin
                #1 pav_dbm = low + k * step;
                vstore = levels[r];
                #1 report(fd, "curve");
            end
        end
        $fclose(fd);
        $finish;
    end

endmodule
