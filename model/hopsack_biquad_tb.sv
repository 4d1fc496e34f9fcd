// ==============================================================================
// hopsack_biquad_tb.sv  f0, Q, gain, offset and THD of the model
// ==============================================================================

`timescale 1ns / 1ps

module hopsack_biquad_tb;

    localparam real STEP_S          = 10e-9;
    localparam real STEP_NS         = STEP_S * 1e9;
    localparam real PI              = 3.14159265358979323846;

    localparam real SMALL_V         = 1e-3;
    localparam int  DC_BLOCK        = 1000;
    localparam int  DC_BLOCKS_MAX   = 500;
    localparam real DC_SETTLED_V    = 1e-12;
    localparam int  WINDOW_PERIODS  = 4;
    localparam int  SEARCH_MAX      = 30;
    localparam real LOWEST_HZ       = 100.0;
    localparam real HIGHEST_HZ      = 1e6;
    localparam real LINEAR_ERROR    = 0.01;
    localparam int  HARMONICS       = 9;
    localparam int  THD_PERIODS     = 2;
    localparam real THD_SETTLE_S    = 100e-6;

    real vin;
    real vcm;
    real vinf;
    real n1;
    real vout;

    hopsack_biquad #(.STEP_S(STEP_S)) dut (
        .vin  (vin),
        .vinf (vinf),
        .n1   (n1),
        .vout (vout)
    );

    function automatic void fail(string message);
        $display("ERROR: %s", message);
        $fatal(1, "model run stopped");
    endfunction

    function automatic real absolute(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real magnitude(real re, real im);
        return $sqrt(re * re + im * im);
    endfunction

    // --------------------------------------------------------------------------
    // Stepping
    // --------------------------------------------------------------------------
    // The testbench runs half a step behind the model, so that vin is set
    // between two model samples and vout is read after the sample it drives.

    task automatic step(input real v_in, output real v_out);
        vin = v_in;
        #(STEP_NS);
        v_out = vout;
    endtask

    task automatic settle_dc(input real level, output real settled);
        real sample;
        real last_out;
        real last_n1;
        real last_vinf;

        last_out  = vout;
        last_n1   = n1;
        last_vinf = vinf;
        for (int block = 1; block <= DC_BLOCKS_MAX; block++) begin
            repeat (DC_BLOCK)
                step(level, sample);
            if (block > 1 && absolute(vout - last_out) < DC_SETTLED_V
                          && absolute(n1 - last_n1) < DC_SETTLED_V
                          && absolute(vinf - last_vinf) < DC_SETTLED_V) begin
                settled = vout;
                return;
            end
            last_out  = vout;
            last_n1   = n1;
            last_vinf = vinf;
        end
        fail($sformatf("vout does not settle within %g s at vin = %g V",
                       DC_BLOCKS_MAX * DC_BLOCK * STEP_S, level));
    endtask

    // --------------------------------------------------------------------------
    // Small-signal gain at one frequency
    // --------------------------------------------------------------------------
    // Each frequency puts WINDOW_PERIODS periods into a whole number of steps,
    // so the search runs on the grid f = WINDOW_PERIODS / (steps * STEP_S).

    function automatic real grid_frequency(int steps);
        return WINDOW_PERIODS / (steps * STEP_S);
    endfunction

    function automatic int grid_steps(real frequency);
        if (!(frequency >= LOWEST_HZ && frequency <= HIGHEST_HZ))
            fail($sformatf("f0 search left %g to %g Hz at %g Hz",
                           LOWEST_HZ, HIGHEST_HZ, frequency));
        return $rtoi(WINDOW_PERIODS / (frequency * STEP_S) + 0.5);
    endfunction

    // one window to settle, one to correlate
    task automatic measure_gain(input int steps, input real rest,
                                output real gain, output real phase_deg);
        real theta, drive, sample;
        real in_re, in_im, out_re, out_im;

        in_re  = 0.0;
        in_im  = 0.0;
        out_re = 0.0;
        out_im = 0.0;
        for (int k = 0; k < 2 * steps; k++) begin
            theta = 2.0 * PI * ((WINDOW_PERIODS * (k % steps)) % steps) / steps;
            drive = SMALL_V * $sin(theta);
            step(rest + drive, sample);
            if (k >= steps) begin
                in_re  += drive * $cos(theta);
                in_im  -= drive * $sin(theta);
                out_re += (sample - vcm) * $cos(theta);
                out_im -= (sample - vcm) * $sin(theta);
            end
        end

        gain      = magnitude(out_re, out_im) / magnitude(in_re, in_im);
        phase_deg = $atan2(out_im * in_re - out_re * in_im,
                           out_re * in_re + out_im * in_im) * 180.0 / PI;

        // a low-pass lags, so a lead past 90 degrees is a lag past 180
        if (phase_deg > 90.0)
            phase_deg -= 360.0;
    endtask

    // --------------------------------------------------------------------------
    // f0 search
    // --------------------------------------------------------------------------
    // Secant on phase + 90 degrees until it lands on the last grid point. That
    // point's neighbour on the crossing's side is then measured, and f0 and
    // |H(f0)| are interpolated between the two.

    task automatic find_f0(input real f_start, input real rest,
                           output real f0, output real gain_f0);
        int  n_a, n_b, n_c;
        real f_a, f_b, f_c;
        real y_a, y_b, y_c, gain_a, gain_b, gain_c, phase;

        n_a = grid_steps(f_start);
        n_b = grid_steps(1.05 * f_start);
        if (n_b == n_a)
            n_b = n_a - 1;
        measure_gain(n_a, rest, gain_a, phase);
        y_a = phase + 90.0;
        measure_gain(n_b, rest, gain_b, phase);
        y_b = phase + 90.0;

        for (int iteration = 0; iteration < SEARCH_MAX; iteration++) begin
            f_a = grid_frequency(n_a);
            f_b = grid_frequency(n_b);
            if (y_b == y_a)
                fail("phase does not move with frequency in the f0 search");
            f_c = f_b - y_b * (f_b - f_a) / (y_b - y_a);
            n_c = grid_steps(f_c);

            if (n_c == n_b) begin
                n_c = (f_c > f_b) ? n_b - 1 : n_b + 1;
                if (n_c == n_a) begin
                    y_c    = y_a;
                    gain_c = gain_a;
                end else begin
                    measure_gain(n_c, rest, gain_c, phase);
                    y_c = phase + 90.0;
                end
                f_c = grid_frequency(n_c);
                if (y_c == y_b)
                    fail("phase does not move with frequency in the f0 search");
                f0      = f_b - y_b * (f_c - f_b) / (y_c - y_b);
                gain_f0 = gain_b + (gain_c - gain_b) * (f0 - f_b) / (f_c - f_b);
                return;
            end

            measure_gain(n_c, rest, gain_c, phase);
            n_a    = n_b;
            y_a    = y_b;
            gain_a = gain_b;
            n_b    = n_c;
            y_b    = phase + 90.0;
            gain_b = gain_c;
        end
        fail($sformatf("f0 search does not converge in %0d steps", SEARCH_MAX));
    endtask

    // --------------------------------------------------------------------------
    // Linear range of one OTA
    // --------------------------------------------------------------------------

    function automatic real deviation(int ota, real vid, real slope, real origin);
        return absolute(dut.ota_current(ota, vid) - origin - slope * vid)
             - LINEAR_ERROR * absolute(slope * vid);
    endfunction

    task automatic linear_range(input int ota, output real range_v);
        real slope  = dut.ota_slope(ota, 0.0);
        real origin = dut.ota_current(ota, 0.0);
        real pitch  = dut.ota_step[ota] / 4.0;
        real reach  = 2.0 * dut.ota_points[ota] * dut.ota_step[ota]
                    + absolute(dut.ota_first[ota]);
        real low, high, middle;
        bit  found;

        range_v = reach;
        for (int side = -1; side <= 1; side += 2) begin
            found = 0;
            for (high = pitch; high <= reach; high += pitch)
                if (deviation(ota, side * high, slope, origin) > 0.0) begin
                    found = 1;
                    break;
                end
            if (!found)
                fail($sformatf("%s stays linear over its whole table", dut.ota_name(ota)));

            low = high - pitch;
            repeat (60) begin
                middle = 0.5 * (low + high);
                if (deviation(ota, side * middle, slope, origin) > 0.0)
                    high = middle;
                else
                    low = middle;
            end
            if (high < range_v)
                range_v = high;
        end
    endtask

    // --------------------------------------------------------------------------
    // Harmonic distortion
    // --------------------------------------------------------------------------
    // One period is rounded to a whole number of steps. Harmonics 2 to 9
    // against the fundamental, as ngspice's fourier gives them.

    task automatic measure_thd(input real f_target, input real amplitude, output real thd_dbc);
        int  period, settle, index;
        real sample, distortion;
        real cosine [];
        real sine   [];
        real re [HARMONICS + 1];
        real im [HARMONICS + 1];

        period = $rtoi(1.0 / (f_target * STEP_S) + 0.5);
        settle = $rtoi($ceil(THD_SETTLE_S / (period * STEP_S)));
        if (settle < 2)
            settle = 2;

        cosine = new[period];
        sine   = new[period];
        for (int n = 0; n < period; n++) begin
            cosine[n] = $cos(2.0 * PI * n / period);
            sine[n]   = $sin(2.0 * PI * n / period);
        end
        for (int h = 0; h <= HARMONICS; h++) begin
            re[h] = 0.0;
            im[h] = 0.0;
        end

        for (int n = 0; n < (settle + THD_PERIODS) * period; n++) begin
            step(vcm + amplitude * sine[n % period], sample);
            if (n >= settle * period)
                for (int h = 1; h <= HARMONICS; h++) begin
                    index = (h * (n % period)) % period;
                    re[h] += sample * cosine[index];
                    im[h] -= sample * sine[index];
                end
        end

        distortion = 0.0;
        for (int h = 2; h <= HARMONICS; h++)
            distortion += re[h] * re[h] + im[h] * im[h];
        thd_dbc = 20.0 * $log10($sqrt(distortion) / magnitude(re[1], im[1]));
    endtask

    // --------------------------------------------------------------------------
    // Plusargs
    // --------------------------------------------------------------------------

    task automatic real_plusarg(string name, real default_value, output real value);
        string text;

        value = default_value;
        if ($value$plusargs({name, "=%s"}, text)) begin
            if (!dut.is_number(text))
                fail($sformatf("+%s=%s is not a number", name, text));
            value = text.atoreal();
        end
    endtask

    // --------------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------------

    initial begin
        real thd_freq, thd_amp, thd_dbc;
        real range_v, worst_v;
        real f_start, f0, gain_f0;
        real high, low, rest, gain_dc;
        int  worst_ota;
        bit  run_thd;

        run_thd = $test$plusargs("thd");
        real_plusarg("thd_freq", 20e3, thd_freq);
        real_plusarg("thd_amp", 0.1, thd_amp);
        if (!(thd_freq >= LOWEST_HZ && thd_freq <= HIGHEST_HZ))
            fail($sformatf("+thd_freq must lie from %g to %g Hz, found %g Hz",
                           LOWEST_HZ, HIGHEST_HZ, thd_freq));
        if (!(thd_amp > 0.0))
            fail($sformatf("+thd_amp must be above zero, found %g V", thd_amp));

        vin = 0.0;
        vcm = 0.0;
        #(STEP_NS / 2.0);
        vcm = dut.vcm_v;
        vin = vcm;

        // linear range
        worst_v   = 0.0;
        worst_ota = 0;
        for (int ota = 0; ota < 3; ota++) begin
            linear_range(ota, range_v);
            if (ota == 0 || range_v < worst_v) begin
                worst_v   = range_v;
                worst_ota = ota;
            end
        end

        // DC gain and offset
        settle_dc(vcm + SMALL_V, high);
        settle_dc(vcm - SMALL_V, low);
        settle_dc(vcm, rest);
        gain_dc = (high - low) / (2.0 * SMALL_V);
        if (!(gain_dc > 0.0))
            fail($sformatf("DC gain of %g is not positive", gain_dc));

        // f0 and Q
        f_start = $sqrt(dut.ota_slope(0, 0.0) * dut.ota_slope(1, 0.0) / (dut.c1_f * dut.c2_f))
                / (2.0 * PI);
        if (!(f_start > 0.0))
            fail("gm1 and gm2 give no starting frequency for the f0 search");
        find_f0(f_start, vcm, f0, gain_f0);

        if (run_thd)
            measure_thd(thd_freq, thd_amp, thd_dbc);

        $display("f0_khz = %.12g", f0 / 1e3);
        $display("q = %.12g", gain_f0 / gain_dc);
        $display("dc_gain_db = %.12g", 20.0 * $log10(gain_dc));
        $display("offset_mv = %.12g", (rest - vcm) * 1e3);
        $display("linear_range_mv = %.12g", worst_v * 1e3);
        $display("linear_range_ota = %s", dut.ota_name(worst_ota));
        if (run_thd)
            $display("thd_dbc = %.12g", thd_dbc);
        $finish;
    end

endmodule
