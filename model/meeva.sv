// meeva real-number model

`timescale 1ns / 1ps

// Table reading
package meeva_tables;

    // Find the table folder, +meeva_tables=DIR
    function automatic string folder();
        string dir;
        if (!$value$plusargs("meeva_tables=%s", dir)) dir = ".";
        return {dir, "/"};
    endfunction

    // Open a table or stop
    function automatic integer open_table(input string name);
        integer fd;
        fd = $fopen({folder(), name}, "r");
        if (fd == 0) $fatal(1, "meeva model: table %s%s is missing", folder(), name);
        return fd;
    endfunction

    // A line as $fgets reads it: characters right-aligned, NUL-padded on the left
    localparam int LINE_CHARS = 512;

    // True for a line with no record: blank, or a comment
    function automatic bit is_blank(input logic [8*LINE_CHARS-1:0] line);
        logic [7:0] char;
        for (int k = LINE_CHARS - 1; k >= 0; k--) begin
            char = line[8*k +: 8];
            if (char == "#") return 1;
            if (char != 8'd0 && char != " " && char != "\t" && char != "\n" && char != "\r") return 0;
        end
        return 1;
    endfunction

    // A real is finite when it equals itself and is not beyond the largest double
    function automatic bit finite(input real x);
        return x == x && x < 1.0e308 && x > -1.0e308;
    endfunction

endpackage


// Rectifier alone
// Between Va points the monotone cubic of Fritsch and Carlson keeps a rising current rising, which a
// plain cubic through the knee near conduction does not.
module meeva_rectifier #(parameter int MAX_POINTS = 96, parameter int MAX_ROWS = 8) ();

    real va_tab[0:MAX_POINTS-1];
    real ibat_tab[0:MAX_POINTS-1];
    real g_tab[0:MAX_POINTS-1];
    real c_tab[0:MAX_POINTS-1];
    real row_vstore[0:MAX_ROWS-1];
    integer row_start[0:MAX_ROWS-1];
    integer row_count[0:MAX_ROWS-1];
    integer rows;
    integer points;
    bit loaded = 0;

    // Read once, here or at the first look-up, whichever comes first at time 0
    initial if (!loaded) load();

    function automatic void load();
        integer fd, got, number;
        reg [8*meeva_tables::LINE_CHARS-1:0] line;
        reg [8*16-1:0] tag;
        real vs, va, ibat, g, c;
        fd = meeva_tables::open_table("rectifier.tab");
        rows = 0;
        points = 0;
        number = 0;
        while (!$feof(fd)) begin
            line = 0;
            got = $fgets(line, fd);
            number++;
            if (got != 0 && !meeva_tables::is_blank(line)) begin
                got = $sscanf(line, "%s %f %f %f %f %f", tag, vs, va, ibat, g, c);
                if (got != 6 || tag != "point")
                    $fatal(1, "meeva model: rectifier.tab line %0d is not 'point vstore va ibat g c'", number);
                if (!(meeva_tables::finite(vs) && meeva_tables::finite(va) && meeva_tables::finite(ibat)
                      && meeva_tables::finite(g) && meeva_tables::finite(c)))
                    $fatal(1, "meeva model: rectifier.tab line %0d holds a number that is not finite", number);
                if (g < 0 || c < 0)
                    $fatal(1, "meeva model: rectifier.tab line %0d has a negative conductance or capacitance", number);
                if (points == MAX_POINTS) $fatal(1, "meeva model: rectifier.tab has more than %0d points", MAX_POINTS);

                // A new storage voltage opens a row; rows and Va must rise
                if (rows == 0 || vs != row_vstore[rows-1]) begin
                    if (rows > 0 && vs < row_vstore[rows-1])
                        $fatal(1, "meeva model: rectifier.tab line %0d: vstore %g V follows %g V; rows must rise",
                               number, vs, row_vstore[rows-1]);
                    if (rows == MAX_ROWS) $fatal(1, "meeva model: rectifier.tab has more than %0d rows", MAX_ROWS);
                    row_vstore[rows] = vs;
                    row_start[rows] = points;
                    row_count[rows] = 0;
                    rows++;
                end else if (va <= va_tab[points-1]) begin
                    $fatal(1, "meeva model: rectifier.tab line %0d: Va %g V follows %g V; Va must rise",
                           number, va, va_tab[points-1]);
                end
                va_tab[points] = va;
                ibat_tab[points] = ibat;
                g_tab[points] = g;
                c_tab[points] = c;
                row_count[rows-1]++;
                points++;
            end
        end
        $fclose(fd);
        if (rows == 0) $fatal(1, "meeva model: rectifier.tab holds no points");
        for (int r = 0; r < rows; r++)
            if (row_count[r] < 3)
                $fatal(1, "meeva model: rectifier.tab row at vstore %g V has %0d points; it needs 3 or more",
                       row_vstore[r], row_count[r]);
        loaded = 1;
    endfunction

    // Which column: 0 battery current, 1 conductance, 2 capacitance
    function automatic real column(input integer which, input integer k);
        case (which)
            0: return ibat_tab[k];
            1: return g_tab[k];
            default: return c_tab[k];
        endcase
    endfunction

    // Fritsch-Carlson slope at point k of a row, from the secants on either side
    function automatic real slope(input integer which, input integer first, input integer count, input integer k);
        real h0, h1, d0, d1;
        if (k == first) return (column(which, k+1) - column(which, k)) / (va_tab[k+1] - va_tab[k]);
        if (k == first + count - 1) return (column(which, k) - column(which, k-1)) / (va_tab[k] - va_tab[k-1]);
        h0 = va_tab[k] - va_tab[k-1];
        h1 = va_tab[k+1] - va_tab[k];
        d0 = (column(which, k) - column(which, k-1)) / h0;
        d1 = (column(which, k+1) - column(which, k)) / h1;
        if (d0 * d1 <= 0) return 0.0;
        return 3.0 * (h0 + h1) / ((2.0 * h1 + h0) / d0 + (h1 + 2.0 * h0) / d1);
    endfunction

    // Monotone cubic Hermite interpolation in Va within one row
    function automatic real in_row(input integer which, input integer row, input real va);
        integer first, last, k;
        real h, t, m0, m1;
        first = row_start[row];
        last = first + row_count[row] - 1;
        if (va <= va_tab[first]) return column(which, first);
        if (va >= va_tab[last]) return column(which, last);
        k = first;
        while (va_tab[k+1] < va) k++;
        h = va_tab[k+1] - va_tab[k];
        t = (va - va_tab[k]) / h;
        m0 = slope(which, first, row_count[row], k);
        m1 = slope(which, first, row_count[row], k+1);
        return (2*t*t*t - 3*t*t + 1) * column(which, k) + (t*t*t - 2*t*t + t) * h * m0
             + (-2*t*t*t + 3*t*t) * column(which, k+1) + (t*t*t - t*t) * h * m1;
    endfunction

    // Linear in vstore between the two rows around it; the end row holds outside
    function automatic real lookup(input integer which, input real va, input real vstore);
        integer r;
        real share;
        if (!loaded) load();
        if (rows == 1 || vstore <= row_vstore[0]) return in_row(which, 0, va);
        if (vstore >= row_vstore[rows-1]) return in_row(which, rows-1, va);
        r = 0;
        while (row_vstore[r+1] < vstore) r++;
        share = (vstore - row_vstore[r]) / (row_vstore[r+1] - row_vstore[r]);
        return (1.0 - share) * in_row(which, r, va) + share * in_row(which, r+1, va);
    endfunction

    function automatic real ibat(input real va, input real vstore);
        return lookup(0, va, vstore);
    endfunction

    function automatic real conductance(input real va, input real vstore);
        return lookup(1, va, vstore);
    endfunction

    function automatic real capacitance(input real va, input real vstore);
        return lookup(2, va, vstore);
    endfunction

    // The Va span that every row covers
    function automatic real va_low();
        real low;
        if (!loaded) load();
        low = va_tab[row_start[0]];
        for (int r = 1; r < rows; r++) if (va_tab[row_start[r]] > low) low = va_tab[row_start[r]];
        return low;
    endfunction

    function automatic real va_high();
        real high;
        if (!loaded) load();
        high = va_tab[row_start[0] + row_count[0] - 1];
        for (int r = 1; r < rows; r++)
            if (va_tab[row_start[r] + row_count[r] - 1] < high) high = va_tab[row_start[r] + row_count[r] - 1];
        return high;
    endfunction

    function automatic real vstore_low();
        if (!loaded) load();
        return row_vstore[0];
    endfunction

    function automatic real vstore_high();
        if (!loaded) load();
        return row_vstore[rows-1];
    endfunction

endmodule


// Antenna, L-section, bond wire and pad
module meeva_network #(
    parameter real FREQUENCY = 915e6,
    parameter real R0 = 50.0,
    parameter real LMATCH = 21.5e-9,
    parameter real CMATCH = 0.015e-12,
    parameter real Q_INDUCTOR = 35.0,
    parameter real Q_CAPACITOR = 200.0,
    parameter real LBOND = 1e-9,
    parameter real CPAD = 200e-15
) ();

    localparam real PI = 3.14159265358979323846;
    localparam real OMEGA = 2.0 * PI * FREQUENCY;

    // Complex arithmetic on (re, im) pairs, a part at a time
    function automatic real div_re(input real are, aim, bre, bim);
        return (are * bre + aim * bim) / (bre * bre + bim * bim);
    endfunction

    function automatic real div_im(input real are, aim, bre, bim);
        return (aim * bre - are * bim) / (bre * bre + bim * bim);
    endfunction

    function automatic real mul_re(input real are, aim, bre, bim);
        return are * bre - aim * bim;
    endfunction

    function automatic real mul_im(input real are, aim, bre, bim);
        return are * bim + aim * bre;
    endfunction

    // Peak open-circuit antenna voltage for an available power in dBm
    function automatic real source_peak(input real pav_dbm);
        return $sqrt(8.0 * R0 * 1e-3 * 10.0 ** (pav_dbm / 10.0));
    endfunction

    // Z_rf = 1 / (G + j omega (C + C_pad)), pad and rectifier
    function automatic real zrf_re(input real g, input real c);
        return div_re(1.0, 0.0, g, OMEGA * (c + CPAD));
    endfunction

    function automatic real zrf_im(input real g, input real c);
        return div_im(1.0, 0.0, g, OMEGA * (c + CPAD));
    endfunction

    // Z_match = 1 / (Y_shunt + 1 / (j omega L_bond + Z_rf)), with Z_shunt = 1 / (omega C_match Q_C) + 1 / (j omega C_match)
    function automatic real zmatch_re(input real g, input real c);
        return div_re(1.0, 0.0, ymatch_re(g, c), ymatch_im(g, c));
    endfunction

    function automatic real zmatch_im(input real g, input real c);
        return div_im(1.0, 0.0, ymatch_re(g, c), ymatch_im(g, c));
    endfunction

    function automatic real ymatch_re(input real g, input real c);
        return div_re(1.0, 0.0, zrf_re(g, c), zrf_im(g, c) + OMEGA * LBOND)
             + div_re(1.0, 0.0, 1.0 / (OMEGA * CMATCH * Q_CAPACITOR), -1.0 / (OMEGA * CMATCH));
    endfunction

    function automatic real ymatch_im(input real g, input real c);
        return div_im(1.0, 0.0, zrf_re(g, c), zrf_im(g, c) + OMEGA * LBOND)
             + div_im(1.0, 0.0, 1.0 / (OMEGA * CMATCH * Q_CAPACITOR), -1.0 / (OMEGA * CMATCH));
    endfunction

    // Z_in = omega L_match / Q_L + j omega L_match + Z_match, the antenna port
    function automatic real zin_re(input real g, input real c);
        return OMEGA * LMATCH / Q_INDUCTOR + zmatch_re(g, c);
    endfunction

    function automatic real zin_im(input real g, input real c);
        return OMEGA * LMATCH + zmatch_im(g, c);
    endfunction

    // rf amplitude: V_rf = V_s Z_in / (R0 + Z_in) x Z_match / Z_in x Z_rf / (j omega L_bond + Z_rf)
    //             = V_s Z_match / (R0 + Z_in) x Z_rf / (j omega L_bond + Z_rf), with V_s real
    function automatic real rf_amplitude(input real pav_dbm, input real g, input real c);
        real a_re, a_im, b_re, b_im;
        a_re = div_re(zmatch_re(g, c), zmatch_im(g, c), R0 + zin_re(g, c), zin_im(g, c));
        a_im = div_im(zmatch_re(g, c), zmatch_im(g, c), R0 + zin_re(g, c), zin_im(g, c));
        b_re = div_re(zrf_re(g, c), zrf_im(g, c), zrf_re(g, c), zrf_im(g, c) + OMEGA * LBOND);
        b_im = div_im(zrf_re(g, c), zrf_im(g, c), zrf_re(g, c), zrf_im(g, c) + OMEGA * LBOND);
        return source_peak(pav_dbm) * $sqrt(mul_re(a_re, a_im, b_re, b_im) ** 2 + mul_im(a_re, a_im, b_re, b_im) ** 2);
    endfunction

    // Return loss at the antenna port, in dB
    function automatic real return_loss_db(input real g, input real c);
        real gre, gim;
        gre = div_re(zin_re(g, c) - R0, zin_im(g, c), zin_re(g, c) + R0, zin_im(g, c));
        gim = div_im(zin_re(g, c) - R0, zin_im(g, c), zin_re(g, c) + R0, zin_im(g, c));
        return -10.0 * $log10(gre * gre + gim * gim);
    endfunction

endmodule


// Current drawn from the storage node
// Reads the "current vstore amps" records of a table; a block whose table holds other records too
// sets OTHERS and checks them itself.
module meeva_supply_current #(parameter TABLE = "limiter.tab", parameter bit OTHERS = 0, parameter int MAX_POINTS = 16) (
    input real vstore,
    output real current
);

    real vs_tab[0:MAX_POINTS-1];
    real i_tab[0:MAX_POINTS-1];
    integer points = 0;

    initial begin : load
        integer fd, got, number;
        reg [8*meeva_tables::LINE_CHARS-1:0] line;
        reg [8*16-1:0] tag;
        real vs, i;
        fd = meeva_tables::open_table(TABLE);
        number = 0;
        while (!$feof(fd)) begin
            line = 0;
            got = $fgets(line, fd);
            number++;
            if (got != 0 && !meeva_tables::is_blank(line)) begin
                got = $sscanf(line, "%s %f %f", tag, vs, i);
                if (tag == "current") begin
                    if (got != 3 || !(meeva_tables::finite(vs) && meeva_tables::finite(i)))
                        $fatal(1, "meeva model: %0s line %0d is not 'current vstore amps' with finite numbers", TABLE, number);
                    if (points > 0 && vs <= vs_tab[points-1])
                        $fatal(1, "meeva model: %0s line %0d: vstore %g V follows %g V; vstore must rise",
                               TABLE, number, vs, vs_tab[points-1]);
                    if (points == MAX_POINTS) $fatal(1, "meeva model: %0s has more than %0d current records", TABLE, MAX_POINTS);
                    vs_tab[points] = vs;
                    i_tab[points] = i;
                    points++;
                end else if (!OTHERS) begin
                    $fatal(1, "meeva model: %0s line %0d is not 'current vstore amps'", TABLE, number);
                end
            end
        end
        $fclose(fd);
        if (points == 0) $fatal(1, "meeva model: %0s holds no current records", TABLE);
    end

    // Interpolate linearly, holding the end values outside
    always @(vstore or points) begin : interpolate
        integer k;
        if (points == 0) current = 0.0;
        else if (vstore <= vs_tab[0]) current = i_tab[0];
        else if (vstore >= vs_tab[points-1]) current = i_tab[points-1];
        else begin
            k = 0;
            while (vs_tab[k+1] < vstore) k++;
            current = i_tab[k] + (i_tab[k+1] - i_tab[k]) * (vstore - vs_tab[k]) / (vs_tab[k+1] - vs_tab[k]);
        end
    end

endmodule


// Shunt limiter
module meeva_limiter (input real vstore, output real current);
    meeva_supply_current #(.TABLE("limiter.tab")) supply (.vstore(vstore), .current(current));
endmodule


// Power-good monitor
// A trim code scales both trips by vref(code) / vref(0101), because the divider and comparator act on
// vref. V_POR is the model's own setting, not a table figure.
module meeva_monitor #(parameter real V_POR = 0.5, parameter int UNTRIMMED = 5) (
    input real vstore,
    input logic [3:0] trim,
    output logic pg,
    output real vout,
    output real current
);

    real vrise_untrimmed, vfall_untrimmed, hold_s;
    real vref_code[0:15];
    bit seen_code[0:15];
    bit loaded = 0;

    real vrise, vfall;
    logic powered = 1'b0;
    logic ready = 1'b0;

    initial begin
        pg = 1'b0;
        vout = 0.0;
        load();
    end

    function automatic void load();
        integer fd, got, number, code, trips, holds;
        reg [8*meeva_tables::LINE_CHARS-1:0] line;
        reg [8*16-1:0] tag;
        real a, b;
        fd = meeva_tables::open_table("monitor.tab");
        number = 0;
        trips = 0;
        holds = 0;
        for (int k = 0; k < 16; k++) seen_code[k] = 0;
        while (!$feof(fd)) begin
            line = 0;
            got = $fgets(line, fd);
            number++;
            if (got != 0 && !meeva_tables::is_blank(line)) begin
                got = $sscanf(line, "%s %f %f", tag, a, b);
                if (got < 2 || !meeva_tables::finite(a) || (got == 3 && !meeva_tables::finite(b)))
                    $fatal(1, "meeva model: monitor.tab line %0d is not a record of finite numbers", number);
                if (tag == "trip" && got == 3) begin
                    if (a <= b)
                        $fatal(1, "meeva model: monitor.tab line %0d: the rising trip %g V must lie above the falling trip %g V",
                               number, a, b);
                    vrise_untrimmed = a;
                    vfall_untrimmed = b;
                    trips++;
                end else if (tag == "vref" && got == 3) begin
                    code = $rtoi(a);
                    if (a != code || code < 0 || code > 15 || seen_code[code])
                        $fatal(1, "meeva model: monitor.tab line %0d: '%g' is not a new trim code 0 to 15", number, a);
                    if (b <= 0) $fatal(1, "meeva model: monitor.tab line %0d: vref %g V is not positive", number, b);
                    vref_code[code] = b;
                    seen_code[code] = 1;
                end else if (tag == "hold" && got == 2) begin
                    if (a <= 0) $fatal(1, "meeva model: monitor.tab line %0d: the hold %g s is not positive", number, a);
                    hold_s = a;
                    holds++;
                end else if (tag == "current") begin
                    // Leave current records to supply
                end else begin
                    $fatal(1, "meeva model: monitor.tab line %0d is not a trip, vref, hold or current record", number);
                end
            end
        end
        $fclose(fd);
        if (trips != 1) $fatal(1, "meeva model: monitor.tab holds %0d trip records; it needs one", trips);
        if (holds != 1) $fatal(1, "meeva model: monitor.tab holds %0d hold records; it needs one", holds);
        for (int k = 0; k < 16; k++)
            if (!seen_code[k]) $fatal(1, "meeva model: monitor.tab has no vref record for trim code %0d", k);
        loaded = 1;
    endfunction

    // Trips at the applied code; an unknown code bit leaves the untrimmed trips and is reported
    always @(trim or loaded) begin
        if (loaded) begin
            if ($isunknown(trim)) begin
                $display("meeva model: trim code %b is unknown at %0t ns; the untrimmed trips stand", trim, $time);
                vrise = vrise_untrimmed;
                vfall = vfall_untrimmed;
            end else begin
                vrise = vrise_untrimmed * vref_code[trim] / vref_code[UNTRIMMED];
                vfall = vfall_untrimmed * vref_code[trim] / vref_code[UNTRIMMED];
            end
        end
    end

    // Power-on: above V_POR the monitor is powered, and pg may rise once the hold has run out
    always @(vstore) powered = (vstore >= V_POR);
    initial #0 powered = (vstore >= V_POR);

    always @(negedge powered) begin
        disable start_up;
        ready = 1'b0;
    end

    always @(posedge powered) begin : start_up
        #(hold_s * 1e9) ready = 1'b1;
    end

    // Hysteretic comparator: high above the rising trip, low below the falling trip, held between
    always @(vstore or ready or vrise or vfall) begin
        if (!ready) pg = 1'b0;
        else if (vstore >= vrise) pg = 1'b1;
        else if (vstore <= vfall) pg = 1'b0;
    end

    // Load switch: the tag's supply follows vstore while pg is high; its drop is not modelled
    always @(pg or vstore) vout = pg ? vstore : 0.0;

    // Read the current records
    meeva_supply_current #(.TABLE("monitor.tab"), .OTHERS(1)) supply (.vstore(vstore), .current(current));

    // Rising trip at the applied code, for benches
    function automatic real rising_trip();
        return vrise;
    endfunction

    function automatic real falling_trip();
        return vfall;
    endfunction

endmodule


// Harvester core
// Va solves V_rf(Y_rect(Va)) = Va by bisection over the table's Va span. Past either end of the span,
// Va holds at that end and in_range falls.
module meeva #(
    parameter real LMATCH = 21.5e-9,
    parameter real CMATCH = 0.015e-12,
    parameter real Q_INDUCTOR = 35.0,
    parameter real Q_CAPACITOR = 200.0,
    parameter real LBOND = 1e-9,
    parameter real CPAD = 200e-15,
    parameter int HALVINGS = 40
) (
    input real pav_dbm,          // available power at the antenna
    input real vstore,           // storage (battery) voltage
    input logic [3:0] trim,      // power-good trim code, 0101 untrimmed
    output real icharge,         // current into the battery
    output real va,              // rectifier input amplitude
    output real rin,             // rectifier first-harmonic input resistance
    output real cin,             // rectifier first-harmonic input capacitance
    output real zin_re,          // antenna-port impedance
    output real zin_im,
    output logic in_range,       // the operating point lies covered the tables
    output logic pg,             // power good
    output real vout             // switched tag supply
);

    real ilimiter, imonitor;

    meeva_rectifier rectifier ();
    meeva_network #(.LMATCH(LMATCH), .CMATCH(CMATCH), .Q_INDUCTOR(Q_INDUCTOR), .Q_CAPACITOR(Q_CAPACITOR),
                    .LBOND(LBOND), .CPAD(CPAD)) network ();
    meeva_limiter limiter (.vstore(vstore), .current(ilimiter));
    meeva_monitor monitor (.vstore(vstore), .trim(trim), .pg(pg), .vout(vout), .current(imonitor));

    // Mismatch between the network's rf amplitude and the trial Va
    function automatic real excess(input real pav, input real vs, input real trial);
        return network.rf_amplitude(pav, rectifier.conductance(trial, vs), rectifier.capacitance(trial, vs)) - trial;
    endfunction

    // Solve again on every input change, and once at time 0 for inputs set at their declaration
    always @(pav_dbm or vstore or ilimiter or imonitor) operating_point();
    initial #0 operating_point();

    function automatic void operating_point();
        real low, high, middle, g, c;
        bit covered;
        low = rectifier.va_low();
        high = rectifier.va_high();
        covered = vstore >= rectifier.vstore_low() && vstore <= rectifier.vstore_high();
        if (excess(pav_dbm, vstore, low) <= 0.0) begin
            middle = low;
            covered = 0;
        end else if (excess(pav_dbm, vstore, high) >= 0.0) begin
            middle = high;
            covered = 0;
        end else begin
            repeat (HALVINGS) begin
                middle = 0.5 * (low + high);
                if (excess(pav_dbm, vstore, middle) > 0.0) low = middle;
                else high = middle;
            end
            middle = 0.5 * (low + high);
        end
        g = rectifier.conductance(middle, vstore);
        c = rectifier.capacitance(middle, vstore);
        zin_re = network.zin_re(g, c);
        zin_im = network.zin_im(g, c);
        va = middle;
        rin = g > 0.0 ? 1.0 / g : 1.0e308;
        cin = c;
        icharge = rectifier.ibat(middle, vstore) - ilimiter - imonitor;
        in_range = covered;
    endfunction

endmodule
