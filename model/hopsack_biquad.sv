// ==============================================================================
// hopsack_biquad.sv  real-number model of the gm-C biquad
// ==============================================================================

`timescale 1ns / 1ps

// Fourth-order Runge-Kutta at a fixed 10 ns step (STEP_S). vin is sampled
// once a step, at its end, and the midpoint input is read off the parabola
// through the last three samples. A stimulus must therefore change between
// sample times, never at one.
module hopsack_biquad #(
    parameter real STEP_S = 10e-9
) (
    input  real vin,
    output real vinf,
    output real n1,
    output real vout
);

    localparam int GM1 = 0;
    localparam int GM2 = 1;
    localparam int GM3 = 2;

    // --------------------------------------------------------------------------
    // Parameters from the file
    // --------------------------------------------------------------------------

    string path;
    string corner;
    real   temperature_c;
    real   vcm_v;
    real   c1_f;
    real   c2_f;
    real   pole_r_ohm;
    real   pole_c_f;
    real   couple_out_f;
    real   couple_n1_f;

    // inverse of the capacitance matrix of vinf, n1 and vout
    real   inverse [3][3];

    real   ota_vos     [3];
    real   ota_gout    [3];
    real   ota_square  [3];
    real   ota_cube    [3];
    real   ota_lag     [3];
    real   ota_vout    [3];
    int    ota_points  [3];
    real   ota_first   [3];
    real   ota_step    [3];
    int    ota_base    [3];

    // tables of all three OTAs end to end, with the spline's second derivatives
    real   table_current   [];
    real   table_curvature [];

    // --------------------------------------------------------------------------
    // OTA curves
    // --------------------------------------------------------------------------

    function automatic string ota_name(int ota);
        case (ota)
            GM1:     return "gm1";
            GM2:     return "gm2";
            default: return "gm3";
        endcase
    endfunction

    // natural cubic spline, held at the end values outside the table
    function automatic real ota_current(int ota, real vid);
        int  j;
        real u, t, a, h;
        int  last = ota_points[ota] - 1;
        int  base = ota_base[ota];

        h = ota_step[ota];
        u = (vid - ota_first[ota]) / h;
        if (u <= 0.0)
            return table_current[base];
        if (u >= last)
            return table_current[base + last];

        j = $rtoi(u);
        if (j > last - 1)
            j = last - 1;
        t = u - j;
        a = 1.0 - t;
        return a * table_current[base + j] + t * table_current[base + j + 1]
             + h * h / 6.0 * ((a * a * a - a) * table_curvature[base + j]
                            + (t * t * t - t) * table_curvature[base + j + 1]);
    endfunction

    function automatic real ota_slope(int ota, real vid);
        int  j;
        real u, t, a, h;
        int  last = ota_points[ota] - 1;
        int  base = ota_base[ota];

        h = ota_step[ota];
        u = (vid - ota_first[ota]) / h;
        if (u <= 0.0 || u >= last)
            return 0.0;

        j = $rtoi(u);
        if (j > last - 1)
            j = last - 1;
        t = u - j;
        a = 1.0 - t;
        return (table_current[base + j + 1] - table_current[base + j]) / h
             + h / 6.0 * ((1.0 - 3.0 * a * a) * table_curvature[base + j]
                        + (3.0 * t * t - 1.0) * table_curvature[base + j + 1]);
    endfunction

    // second derivatives with zero curvature at both ends (Thomas algorithm)
    task automatic fit_spline(int ota);
        int  base = ota_base[ota];
        int  count = ota_points[ota];
        real h = ota_step[ota];
        real pivot [];
        real right [];

        pivot = new[count];
        right = new[count];
        pivot[1] = 4.0;
        right[1] = 6.0 * (table_current[base] - 2.0 * table_current[base + 1]
                        + table_current[base + 2]) / (h * h);
        for (int i = 2; i < count - 1; i++) begin
            pivot[i] = 4.0 - 1.0 / pivot[i - 1];
            right[i] = 6.0 * (table_current[base + i - 1] - 2.0 * table_current[base + i]
                            + table_current[base + i + 1]) / (h * h)
                     - right[i - 1] / pivot[i - 1];
        end

        table_curvature[base] = 0.0;
        table_curvature[base + count - 1] = 0.0;
        table_curvature[base + count - 2] = right[count - 2] / pivot[count - 2];
        for (int i = count - 3; i >= 1; i--)
            table_curvature[base + i] = (right[i] - table_curvature[base + i + 1]) / pivot[i];
    endtask

    // --------------------------------------------------------------------------
    // Node equations
    // --------------------------------------------------------------------------

    // table current less the output's own, a cubic in the output voltage
    function automatic real ota_output(int ota, real vid, real node);
        real delta = node - ota_vout[ota];

        return ota_current(ota, vid - ota_vos[ota])
             - delta * (ota_gout[ota] + delta * (ota_square[ota] + delta * ota_cube[ota]));
    endfunction

    // gm2's - input and gm3's + input sit on vinf with gm1's + input
    task automatic node_slopes(input real node_f, input real node1, input real node2,
                               input real v_in, output real dvinf, output real dn1,
                               output real dvout);
        real current [3];

        current[0] = (v_in - node_f) / pole_r_ohm;
        current[1] = ota_output(GM1, node_f - node2,  node1);
        current[2] = ota_output(GM2, node1  - node_f, node2)
                   + ota_output(GM3, node_f - node2,  node2);
        dvinf = inverse[0][0] * current[0] + inverse[0][1] * current[1] + inverse[0][2] * current[2];
        dn1   = inverse[1][0] * current[0] + inverse[1][1] * current[1] + inverse[1][2] * current[2];
        dvout = inverse[2][0] * current[0] + inverse[2][1] * current[1] + inverse[2][2] * current[2];
    endtask

    // The pair gates on vinf couple it to vout and n1. Each OTA's lag takes
    // gk0 lagk times the rate of its input off its output current, which adds
    // a transcapacitance from its input nodes to its output node. The matrix
    // is therefore not symmetric, and is inverted once by the full adjugate.
    task automatic invert_capacitances();
        real matrix [3][3];
        real lag_capacitance [3];
        real determinant;

        for (int ota = GM1; ota <= GM3; ota++)
            lag_capacitance[ota] = ota_slope(ota, 0.0) * ota_lag[ota];

        matrix[0][0] = pole_c_f + couple_out_f + couple_n1_f;
        matrix[0][1] = -couple_n1_f;
        matrix[0][2] = -couple_out_f;
        matrix[1][0] = -couple_n1_f + lag_capacitance[GM1];
        matrix[1][1] = c1_f + couple_n1_f;
        matrix[1][2] = -lag_capacitance[GM1];
        matrix[2][0] = -couple_out_f - lag_capacitance[GM2] + lag_capacitance[GM3];
        matrix[2][1] = lag_capacitance[GM2];
        matrix[2][2] = c2_f + couple_out_f - lag_capacitance[GM3];

        for (int row = 0; row < 3; row++)
            for (int column = 0; column < 3; column++)
                inverse[column][row] =
                    matrix[(row + 1) % 3][(column + 1) % 3] * matrix[(row + 2) % 3][(column + 2) % 3]
                  - matrix[(row + 1) % 3][(column + 2) % 3] * matrix[(row + 2) % 3][(column + 1) % 3];
        determinant = matrix[0][0] * inverse[0][0] + matrix[0][1] * inverse[1][0]
                    + matrix[0][2] * inverse[2][0];

        // Without lags the matrix is positive definite, so a determinant at or
        // below zero means a lag as large as the node capacitances.
        if (!(determinant > 0.0))
            fail($sformatf("the capacitance matrix has a determinant of %g F^3 with the lags",
                           determinant));

        for (int row = 0; row < 3; row++)
            for (int column = 0; column < 3; column++)
                inverse[row][column] = inverse[row][column] / determinant;
    endtask

    // samples 0, 1 and 2 are the step's end, its start and the step before
    real vin_sample [3];

    function automatic real midpoint(real end_value, real start_value, real before_value);
        return 0.375 * end_value + 0.75 * start_value - 0.125 * before_value;
    endfunction

    task automatic advance();
        real h = STEP_S;
        real vin_mid = midpoint(vin_sample[0], vin_sample[1], vin_sample[2]);
        real k1f, k1a, k1b, k2f, k2a, k2b, k3f, k3a, k3b, k4f, k4a, k4b;

        node_slopes(vinf, n1, vout, vin_sample[1], k1f, k1a, k1b);
        node_slopes(vinf + 0.5 * h * k1f, n1 + 0.5 * h * k1a, vout + 0.5 * h * k1b,
                    vin_mid, k2f, k2a, k2b);
        node_slopes(vinf + 0.5 * h * k2f, n1 + 0.5 * h * k2a, vout + 0.5 * h * k2b,
                    vin_mid, k3f, k3a, k3b);
        node_slopes(vinf + h * k3f, n1 + h * k3a, vout + h * k3b,
                    vin_sample[0], k4f, k4a, k4b);
        vinf = vinf + h / 6.0 * (k1f + 2.0 * k2f + 2.0 * k3f + k4f);
        n1   = n1   + h / 6.0 * (k1a + 2.0 * k2a + 2.0 * k3a + k4a);
        vout = vout + h / 6.0 * (k1b + 2.0 * k2b + 2.0 * k3b + k4b);
    endtask

    // --------------------------------------------------------------------------
    // Parameter file reader
    // --------------------------------------------------------------------------

    int    file;
    string token;
    bit    at_end;

    function automatic void fail(string message);
        $display("ERROR: %s: %s", path, message);
        $fatal(1, "parameter file rejected");
    endfunction

    function automatic void next_token();
        int count;

        token = "";
        count = $fscanf(file, "%s", token);
        at_end = (count != 1 || token.len() == 0);
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        int exponent_digits = 0;
        int length = text.len();

        if (i < length && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < length && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < length && text[i] == ".") begin
            i++;
            while (i < length && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;

        if (i < length && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < length && (text[i] == "+" || text[i] == "-"))
                i++;
            while (i < length && is_digit(text[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 0;
        end
        return i == length;
    endfunction

    function automatic string shown(string text);
        if (at_end)
            return "the end of the file";
        return {"'", text, "'"};
    endfunction

    function automatic void expect_key(string key);
        next_token();
        if (at_end || token != key)
            fail($sformatf("expected '%s', found %s", key, shown(token)));
    endfunction

    // A value such as 1e999 parses but reads as infinity, so it is refused here.
    function automatic real entry(string key);
        real value;

        expect_key(key);
        next_token();
        if (at_end || !is_number(token))
            fail($sformatf("%s is not a number: %s", key, shown(token)));
        value = token.atoreal();
        if (value - value != 0.0)
            fail($sformatf("%s is not finite: %s", key, shown(token)));
        return value;
    endfunction

    task automatic read_ota(int ota);
        real points;
        int  base;

        expect_key("ota");
        next_token();
        if (at_end || token != ota_name(ota))
            fail($sformatf("expected ota '%s', found %s", ota_name(ota), shown(token)));

        ota_vos[ota]    = entry("vos_v");
        ota_gout[ota]   = entry("gout_s");
        ota_square[ota] = entry("gout_square_a_v2");
        ota_cube[ota]   = entry("gout_cube_a_v3");
        ota_lag[ota]    = entry("lag_s");
        ota_vout[ota]   = entry("vout_v");
        points        = entry("points");
        if (points != $floor(points) || points < 4.0 || points > 1.0e6)
            fail($sformatf("%s points must be a whole number from 4 to 1e6, found %s",
                           ota_name(ota), token));
        ota_points[ota] = $rtoi(points);
        ota_first[ota] = entry("vid_first_v");
        ota_step[ota]  = entry("vid_step_v");
        if (ota_step[ota] <= 0.0)
            fail($sformatf("%s vid_step_v must be above zero, found %s", ota_name(ota), token));

        expect_key("current_a");
        base = table_current.size();
        ota_base[ota] = base;
        table_current = new[base + ota_points[ota]](table_current);
        for (int k = 0; k < ota_points[ota]; k++) begin
            next_token();
            if (at_end || !is_number(token)) begin
                if (at_end || token == "ota" || token == "end")
                    fail($sformatf("%s table holds %0d values, points is %0d",
                                   ota_name(ota), k, ota_points[ota]));
                fail($sformatf("%s table value %0d is not a number: %s",
                               ota_name(ota), k, shown(token)));
            end
            table_current[base + k] = token.atoreal();
            if (table_current[base + k] - table_current[base + k] != 0.0)
                fail($sformatf("%s table value %0d is not finite: %s",
                               ota_name(ota), k, shown(token)));
        end
    endtask

    task automatic load(string file_path);
        path = file_path;
        file = $fopen(path, "r");
        if (file == 0)
            fail("cannot open the parameter file");

        if (entry("hopsack_biquad_parameters") != 4.0)
            fail($sformatf("format version %s is not 4", token));

        expect_key("corner");
        next_token();
        if (at_end || is_number(token))
            fail($sformatf("corner must be a word, found %s", shown(token)));
        corner = token;

        temperature_c = entry("temperature_c");
        vcm_v         = entry("vcm_v");
        c1_f          = entry("c1_f");
        if (c1_f <= 0.0)
            fail($sformatf("c1_f must be above zero, found %s", token));
        c2_f          = entry("c2_f");
        if (c2_f <= 0.0)
            fail($sformatf("c2_f must be above zero, found %s", token));
        pole_r_ohm    = entry("pole_r_ohm");
        if (!(pole_r_ohm > 0.0))
            fail($sformatf("pole_r_ohm must be above zero, found %s", token));
        pole_c_f      = entry("pole_c_f");
        if (!(pole_c_f > 0.0))
            fail($sformatf("pole_c_f must be above zero, found %s", token));
        // Runge-Kutta at STEP_S is neither stable nor accurate for a shorter pole
        if (!(pole_r_ohm * pole_c_f >= 10.0 * STEP_S))
            fail($sformatf("pole_r_ohm x pole_c_f must be at least %g s, found %g s",
                           10.0 * STEP_S, pole_r_ohm * pole_c_f));
        couple_out_f  = entry("couple_out_f");
        if (!(couple_out_f >= 0.0))
            fail($sformatf("couple_out_f must not be negative, found %s", token));
        couple_n1_f   = entry("couple_n1_f");
        if (!(couple_n1_f >= 0.0))
            fail($sformatf("couple_n1_f must not be negative, found %s", token));

        table_current = new[0];
        for (int ota = GM1; ota <= GM3; ota++)
            read_ota(ota);

        expect_key("end");
        next_token();
        if (!at_end)
            fail($sformatf("found '%s' after end", token));
        $fclose(file);

        table_curvature = new[table_current.size()];
        for (int ota = GM1; ota <= GM3; ota++)
            fit_spline(ota);
        invert_capacitances();
    endtask

    // --------------------------------------------------------------------------
    // Time loop
    // --------------------------------------------------------------------------

    initial begin
        string file_path;

        if (!$value$plusargs("params=%s", file_path)) begin
            path = "+params";
            fail("no parameter file given");
        end
        load(file_path);

        vinf = vcm_v;
        n1   = vcm_v;
        vout = vcm_v;

        // the first sample fills the input history and leaves the state alone
        #(STEP_S * 1e9);
        for (int i = 0; i < 3; i++)
            vin_sample[i] = vin;
        forever begin
            #(STEP_S * 1e9);
            for (int i = 2; i > 0; i--)
                vin_sample[i] = vin_sample[i - 1];
            vin_sample[0] = vin;
            advance();
        end
    end

endmodule
