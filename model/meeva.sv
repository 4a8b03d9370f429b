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
module meeva_rectifier #(parameter int MAX_POINTS = 96, parameter int MAX_ROWS = 8,
                        parameter real VA_PER_VSTORE = 0.25) ();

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
        set_slopes();
        loaded = 1;
    endfunction

    // Fritsch-Carlson slopes of the three columns at every point, set once the table is read
    real ibat_slope[0:MAX_POINTS-1];
    real g_slope[0:MAX_POINTS-1];
    real c_slope[0:MAX_POINTS-1];

    // The last look-up, set by at(): battery current, conductance and capacitance
    real at_ibat, at_g, at_c;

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

    function automatic void set_slopes();
        for (int r = 0; r < rows; r++)
            for (int k = row_start[r]; k < row_start[r] + row_count[r]; k++) begin
                ibat_slope[k] = slope(0, row_start[r], row_count[r], k);
                g_slope[k] = slope(1, row_start[r], row_count[r], k);
                c_slope[k] = slope(2, row_start[r], row_count[r], k);
            end
    endfunction

    // The row at or below vstore, the end rows outside
    function automatic integer row_below(input real vstore);
        integer r;
        if (rows == 1 || vstore <= row_vstore[0]) return 0;
        if (vstore >= row_vstore[rows-1]) return rows - 1;
        r = 0;
        while (row_vstore[r+1] < vstore) r++;
        return r;
    endfunction

    // The rows around one storage voltage, their weights and their Va shifts, set by prepare(). A
    // Dickson of N stages delivers a given current at Vo = 2N (Va - Vd), so a row taken at another
    // storage voltage is read at Va less the difference over 2N (VA_PER_VSTORE, 1/4 for two stages),
    // and the two rows around vstore are weighted linearly; the end row holds outside them.
    integer use_row0, use_row1;
    real use_w0, use_w1, use_shift0, use_shift1;
    real use_low, use_high;      // the Va span that both rows cover, each at its shift
    integer hint0 = 0, hint1 = 0;  // where the last search in each row ended, to start the next

    function automatic void prepare(input real vstore);
        if (!loaded) load();
        use_row0 = row_below(vstore);
        if (rows == 1 || vstore <= row_vstore[0] || vstore >= row_vstore[rows-1]) begin
            use_row1 = use_row0;
            use_w0 = 1.0;
            use_w1 = 0.0;
        end else begin
            use_row1 = use_row0 + 1;
            use_w1 = (vstore - row_vstore[use_row0]) / (row_vstore[use_row1] - row_vstore[use_row0]);
            use_w0 = 1.0 - use_w1;
        end
        use_shift0 = VA_PER_VSTORE * (vstore - row_vstore[use_row0]);
        use_shift1 = VA_PER_VSTORE * (vstore - row_vstore[use_row1]);
        use_low = va_tab[row_start[use_row0]] + use_shift0;
        use_high = va_tab[row_start[use_row0] + row_count[use_row0] - 1] + use_shift0;
        if (use_w1 != 0.0) begin
            if (va_tab[row_start[use_row1]] + use_shift1 > use_low) use_low = va_tab[row_start[use_row1]] + use_shift1;
            if (va_tab[row_start[use_row1] + row_count[use_row1] - 1] + use_shift1 < use_high)
                use_high = va_tab[row_start[use_row1] + row_count[use_row1] - 1] + use_shift1;
        end
    endfunction

    // Monotone cubic Hermite interpolation in Va within each prepared row, weighted: at_g and at_c,
    // and at_ibat too when all is set
    function automatic void from_rows(input real va, input bit all);
        integer row, first, last, k;
        real w, x, h, t, h00, h10, h01, h11;
        at_ibat = 0.0;
        at_g = 0.0;
        at_c = 0.0;
        for (int n = 0; n < 2; n++) begin
            row = n == 0 ? use_row0 : use_row1;
            w = n == 0 ? use_w0 : use_w1;
            x = va - (n == 0 ? use_shift0 : use_shift1);
            if (w != 0.0) begin
                first = row_start[row];
                last = first + row_count[row] - 1;
                if (x <= va_tab[first] || x >= va_tab[last]) begin
                    k = x <= va_tab[first] ? first : last;
                    at_g += w * g_tab[k];
                    at_c += w * c_tab[k];
                    if (all) at_ibat += w * ibat_tab[k];
                end else begin
                    // Search from where the last one in this row ended; the interval found is the same
                    k = n == 0 ? hint0 : hint1;
                    if (k < first || k >= last) k = first;
                    while (va_tab[k+1] < x) k++;
                    while (va_tab[k] > x) k--;
                    if (n == 0) hint0 = k;
                    else hint1 = k;
                    h = va_tab[k+1] - va_tab[k];
                    t = (x - va_tab[k]) / h;
                    h00 = (2.0*t - 3.0) * t * t + 1.0;
                    h10 = ((t - 2.0) * t + 1.0) * t * h;
                    h01 = (3.0 - 2.0*t) * t * t;
                    h11 = (t - 1.0) * t * t * h;
                    at_g += w * (h00 * g_tab[k] + h10 * g_slope[k] + h01 * g_tab[k+1] + h11 * g_slope[k+1]);
                    at_c += w * (h00 * c_tab[k] + h10 * c_slope[k] + h01 * c_tab[k+1] + h11 * c_slope[k+1]);
                    if (all)
                        at_ibat += w * (h00 * ibat_tab[k] + h10 * ibat_slope[k] + h01 * ibat_tab[k+1]
                                        + h11 * ibat_slope[k+1]);
                end
            end
        end
    endfunction

    // Conductance and capacitance alone at va in the prepared rows, for the solver's trials
    function automatic void gc(input real va);
        from_rows(va, 0);
    endfunction

    // All three columns at (va, vstore) into at_ibat, at_g and at_c
    function automatic void at(input real va, input real vstore);
        prepare(vstore);
        from_rows(va, 1);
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

    // The matching capacitor's admittance, Y_shunt = 1 / (1 / (omega C_match Q_C) + 1 / (j omega C_match))
    localparam real ZSHUNT_RE = 1.0 / (OMEGA * CMATCH * Q_CAPACITOR);
    localparam real ZSHUNT_IM = -1.0 / (OMEGA * CMATCH);
    localparam real YSHUNT_RE = ZSHUNT_RE / (ZSHUNT_RE * ZSHUNT_RE + ZSHUNT_IM * ZSHUNT_IM);
    localparam real YSHUNT_IM = -ZSHUNT_IM / (ZSHUNT_RE * ZSHUNT_RE + ZSHUNT_IM * ZSHUNT_IM);

    // The network at one rectifier admittance, set by set_point()
    real zrf_re, zrf_im;        // Z_rf = 1 / (G + j omega (C + C_pad)), pad and rectifier
    real zb_re, zb_im;          // Z_b = j omega L_bond + Z_rf
    real zm_re, zm_im;          // Z_match = 1 / (Y_shunt + 1 / Z_b)
    real zin_re, zin_im;        // Z_in = omega L_match / Q_L + j omega L_match + Z_match, the antenna port

    function automatic void set_point(input real g, input real c);
        real b, d, yre, yim;
        b = OMEGA * (c + CPAD);
        d = g * g + b * b;
        zrf_re = g / d;
        zrf_im = -b / d;
        zb_re = zrf_re;
        zb_im = zrf_im + OMEGA * LBOND;
        d = zb_re * zb_re + zb_im * zb_im;
        yre = zb_re / d + YSHUNT_RE;
        yim = -zb_im / d + YSHUNT_IM;
        d = yre * yre + yim * yim;
        zm_re = yre / d;
        zm_im = -yim / d;
        zin_re = OMEGA * LMATCH / Q_INDUCTOR + zm_re;
        zin_im = OMEGA * LMATCH + zm_im;
    endfunction

    // Peak open-circuit antenna voltage for an available power in dBm
    function automatic real source_peak(input real pav_dbm);
        return $sqrt(8.0 * R0 * 1e-3 * 10.0 ** (pav_dbm / 10.0));
    endfunction

    // rf amplitude for a peak source voltage vs: V_rf = V_s Z_in / (R0 + Z_in) x Z_match / Z_in x Z_rf / Z_b
    //                                                 = V_s x |Z_match| / |R0 + Z_in| x |Z_rf| / |Z_b|
    function automatic real amplitude(input real vs, input real g, input real c);
        set_point(g, c);
        return vs * $sqrt((zm_re * zm_re + zm_im * zm_im) * (zrf_re * zrf_re + zrf_im * zrf_im)
                          / (((R0 + zin_re) * (R0 + zin_re) + zin_im * zin_im) * (zb_re * zb_re + zb_im * zb_im)));
    endfunction

    // Return loss at the antenna port, in dB
    function automatic real return_loss_db(input real g, input real c);
        real nre, nim, dre, dim;
        set_point(g, c);
        nre = zin_re - R0;
        nim = zin_im;
        dre = zin_re + R0;
        dim = zin_im;
        return -10.0 * $log10((nre * nre + nim * nim) / (dre * dre + dim * dim));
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
    meeva_supply_current #(.TABLE("limiter.tab"), .MAX_POINTS(256)) supply (.vstore(vstore), .current(current));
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
// Va solves V_rf(Y_rect(Va)) = Va within the Va span of the table's rows around vstore, by regula falsi
// with the Illinois halving of a stale end, from a bracket around an estimate taken from a grid of
// solutions over available power and storage voltage. The estimate depends on the inputs alone, so
// the same inputs give the same outputs whatever came before. Past either end of the span, Va holds at
// that end and in_range falls.
module meeva #(
    parameter real LMATCH = 21.5e-9,
    parameter real CMATCH = 0.015e-12,
    parameter real Q_INDUCTOR = 35.0,
    parameter real Q_CAPACITOR = 200.0,
    parameter real LBOND = 1e-9,
    parameter real CPAD = 200e-15,
    parameter real TOLERANCE_V = 1e-9,  // Va is taken once the network and the trial agree this closely
    parameter int MAX_STEPS = 60        // regula falsi steps, a limit that a smooth table never reaches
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
    real irect = 0.0;            // the rectifier's current into the battery at the operating point
    integer solves = 0;          // operating points solved, for benchmarks

    meeva_rectifier rectifier ();
    meeva_network #(.LMATCH(LMATCH), .CMATCH(CMATCH), .Q_INDUCTOR(Q_INDUCTOR), .Q_CAPACITOR(Q_CAPACITOR),
                    .LBOND(LBOND), .CPAD(CPAD)) network ();
    meeva_limiter limiter (.vstore(vstore), .current(ilimiter));
    meeva_monitor monitor (.vstore(vstore), .trim(trim), .pg(pg), .vout(vout), .current(imonitor));

    // Mismatch between the network's rf amplitude and the trial Va, for a peak source voltage vs
    // rectifier.prepare(vstore) first
    function automatic real excess(input real vs, input real trial);
        rectifier.gc(trial);
        return network.amplitude(vs, rectifier.at_g, rectifier.at_c) - trial;
    endfunction

    // Solve again when the RF or the storage voltage moves, and once at time 0 for inputs set at their
    // declaration; the limiter's and monitor's currents only change the net current
    always @(pav_dbm or vstore) operating_point();
    initial #0 operating_point();
    always @(irect or ilimiter or imonitor) icharge = irect - ilimiter - imonitor;

    // A grid of solved amplitudes over available power and storage voltage, made once the tables are
    // read; each solve then starts from the grid's bilinear estimate, a function of its inputs alone,
    // so that the same inputs still give the same outputs
    localparam real GRID_PAV_LOW = -40.0;
    localparam real GRID_PAV_STEP = 1.0;
    localparam int GRID_PAVS = 61;
    localparam real GRID_VSTORE_STEP = 0.05;
    localparam int GRID_MAX_VSTORES = 64;
    localparam real GUESS_STEP_V = 5e-4;    // the first bracket either side of the estimate
    real grid_va[0:GRID_PAVS*GRID_MAX_VSTORES-1];
    real grid_vstore_low;
    integer grid_vstores = 0;

    // Made at the first solve, so that every solve starts from the grid
    function automatic void build_grid();
        integer vstores;
        grid_vstore_low = rectifier.vstore_low();
        vstores = $rtoi((rectifier.vstore_high() - grid_vstore_low) / GRID_VSTORE_STEP + 0.5) + 1;
        if (vstores > GRID_MAX_VSTORES) vstores = GRID_MAX_VSTORES;
        if (vstores < 2) vstores = 2;
        for (int j = 0; j < vstores; j++)
            for (int k = 0; k < GRID_PAVS; k++)
                grid_va[j * GRID_PAVS + k] = solve_va(GRID_PAV_LOW + k * GRID_PAV_STEP,
                                                      grid_vstore_low + j * GRID_VSTORE_STEP, -1.0);
        grid_vstores = vstores;
    endfunction

    function automatic real estimate(input real pav, input real vs_store);
        real p, q, a, b;
        integer k, j;
        if (grid_vstores == 0) build_grid();
        p = (pav - GRID_PAV_LOW) / GRID_PAV_STEP;
        q = (vs_store - grid_vstore_low) / GRID_VSTORE_STEP;
        if (p < 0.0 || q < 0.0 || p > GRID_PAVS - 1 || q > grid_vstores - 1) return -1.0;
        k = $rtoi(p);
        j = $rtoi(q);
        if (k > GRID_PAVS - 2) k = GRID_PAVS - 2;
        if (j > grid_vstores - 2) j = grid_vstores - 2;
        a = p - k;
        b = q - j;
        return (1.0 - b) * ((1.0 - a) * grid_va[j * GRID_PAVS + k] + a * grid_va[j * GRID_PAVS + k + 1])
             + b * ((1.0 - a) * grid_va[(j + 1) * GRID_PAVS + k] + a * grid_va[(j + 1) * GRID_PAVS + k + 1]);
    endfunction

    // Va at one available power and storage voltage: a bracket around the guess (or the whole span,
    // for a guess below zero or one that brackets nothing within a few widenings), closed by regula
    // falsi with the Illinois halving of a stale end
    function automatic real solve_va(input real pav, input real vs_store, input real guess);
        real vs, low, high, flow, fhigh, x, fx, step, span_low, span_high;
        integer side, steps, widen;
        bit bracketed;
        vs = network.source_peak(pav);
        rectifier.prepare(vs_store);
        span_low = rectifier.use_low;
        span_high = rectifier.use_high;
        bracketed = 0;
        if (guess > span_low && guess < span_high) begin
            x = guess;
            fx = excess(vs, x);
            step = GUESS_STEP_V;
            widen = 0;
            if (fx > 0.0) begin
                low = x;
                flow = fx;
                while (!bracketed && widen < 4) begin
                    high = low + step < span_high ? low + step : span_high;
                    fhigh = excess(vs, high);
                    if (fhigh <= 0.0) bracketed = 1;
                    else begin
                        low = high;
                        flow = fhigh;
                        step = 4.0 * step;
                        widen++;
                    end
                end
            end else begin
                high = x;
                fhigh = fx;
                while (!bracketed && widen < 4) begin
                    low = high - step > span_low ? high - step : span_low;
                    flow = excess(vs, low);
                    if (flow > 0.0) bracketed = 1;
                    else begin
                        high = low;
                        fhigh = flow;
                        step = 4.0 * step;
                        widen++;
                    end
                end
            end
            if (!bracketed) begin
                if (flow > 0.0) begin
                    high = span_high;
                    fhigh = excess(vs, high);
                end else begin
                    low = span_low;
                    flow = excess(vs, low);
                end
            end
        end else begin
            low = span_low;
            high = span_high;
            flow = excess(vs, low);
            fhigh = excess(vs, high);
        end
        if (flow <= 0.0) return low;
        if (fhigh >= 0.0) return high;
        side = 0;
        steps = 0;
        if (flow <= TOLERANCE_V) return low;
        if (-fhigh <= TOLERANCE_V) return high;
        while (high - low > TOLERANCE_V && steps < MAX_STEPS) begin
            x = (low * fhigh - high * flow) / (fhigh - flow);
            if (!(x > low && x < high)) x = 0.5 * (low + high);
            fx = excess(vs, x);
            steps++;
            // Done once the network and the trial agree within the tolerance
            if (fx <= TOLERANCE_V && fx >= -TOLERANCE_V) return x;
            if (fx > 0.0) begin
                low = x;
                flow = fx;
                if (side == 1) fhigh = 0.5 * fhigh;
                side = 1;
            end else if (fx < 0.0) begin
                high = x;
                fhigh = fx;
                if (side == -1) flow = 0.5 * flow;
                side = -1;
            end else begin
                low = x;
                high = x;
            end
        end
        if (high - low > TOLERANCE_V)
            $display("meeva model: Va not within %g V after %0d steps at %g dBm, %g V; the bracket's middle stands",
                     TOLERANCE_V, MAX_STEPS, pav, vs_store);
        return 0.5 * (low + high);
    endfunction

    function automatic void operating_point();
        real x;
        solves++;
        x = solve_va(pav_dbm, vstore, estimate(pav_dbm, vstore));
        rectifier.from_rows(x, 1);
        network.set_point(rectifier.at_g, rectifier.at_c);
        zin_re = network.zin_re;
        zin_im = network.zin_im;
        va = x;
        rin = rectifier.at_g > 0.0 ? 1.0 / rectifier.at_g : 1.0e308;
        cin = rectifier.at_c;
        irect = rectifier.at_ibat;
        in_range = vstore >= rectifier.vstore_low() && vstore <= rectifier.vstore_high()
                   && x > rectifier.use_low && x < rectifier.use_high;
    endfunction

endmodule
