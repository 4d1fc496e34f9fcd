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
    localparam real DIFFERENCE_V    = 1e-6;
    localparam int  ROOT_ITERATIONS = 200;
    localparam real ROOT_TOLERANCE  = 1e-15;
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
    // Pole pair
    // --------------------------------------------------------------------------
    // The Jacobian of the node slopes is taken by central differences about
    // the rest point. Its characteristic cubic s^3 + a2 s^2 + a1 s + a0 has one
    // real root when the pair is complex, and dividing that root out leaves
    // s^2 + b1 s + b0, with b0 = w0^2 and b1 = w0 / Q.

    // characteristic cubic of the 3x3 Jacobian
    task automatic linearise(input real v_in, output real a2, output real a1, output real a0);
        real point [3];
        real upper [3];
        real lower [3];
        real above [3];
        real below [3];
        real slope [3][3];

        point[0] = vinf;
        point[1] = n1;
        point[2] = vout;
        for (int column = 0; column < 3; column++) begin
            for (int node = 0; node < 3; node++) begin
                upper[node] = point[node];
                lower[node] = point[node];
            end
            upper[column] = point[column] + DIFFERENCE_V;
            lower[column] = point[column] - DIFFERENCE_V;
            dut.node_slopes(upper[0], upper[1], upper[2], v_in, above[0], above[1], above[2]);
            dut.node_slopes(lower[0], lower[1], lower[2], v_in, below[0], below[1], below[2]);
            for (int row = 0; row < 3; row++)
                slope[row][column] = (above[row] - below[row]) / (upper[column] - lower[column]);
        end

        a2 = -(slope[0][0] + slope[1][1] + slope[2][2]);
        a1 = slope[0][0] * slope[1][1] - slope[0][1] * slope[1][0]
           + slope[0][0] * slope[2][2] - slope[0][2] * slope[2][0]
           + slope[1][1] * slope[2][2] - slope[1][2] * slope[2][1];
        a0 = -(slope[0][0] * (slope[1][1] * slope[2][2] - slope[1][2] * slope[2][1])
             - slope[0][1] * (slope[1][0] * slope[2][2] - slope[1][2] * slope[2][0])
             + slope[0][2] * (slope[1][0] * slope[2][1] - slope[1][1] * slope[2][0]));
    endtask

    // Newton steps, with bisection whenever a step leaves the bracket or does
    // not halve, so that a root close to the pair still converges.
    task automatic real_root(input real a2, input real a1, input real a0, output real root);
        real bound, low, high, value, rising, next, last_step;

        bound = absolute(a2);
        if ($sqrt(absolute(a1)) > bound)
            bound = $sqrt(absolute(a1));
        if ($pow(absolute(a0), 1.0 / 3.0) > bound)
            bound = $pow(absolute(a0), 1.0 / 3.0);
        bound = 2.5 * bound;
        if (!(bound > 0.0 && bound < 1e300))
            fail($sformatf("the characteristic cubic s^3 + %g s^2 + %g s + %g has no usable root",
                           a2, a1, a0));

        low       = -bound;
        high      = bound;
        root      = 0.0;
        last_step = 2.0 * bound;
        for (int iteration = 0; iteration < ROOT_ITERATIONS; iteration++) begin
            value  = ((root + a2) * root + a1) * root + a0;
            rising = (3.0 * root + 2.0 * a2) * root + a1;
            if (value == 0.0)
                return;
            if (value < 0.0)
                low = root;
            else
                high = root;

            next = (rising != 0.0) ? root - value / rising : low;
            if (!(next > low && next < high) || absolute(next - root) > 0.5 * last_step)
                next = 0.5 * (low + high);
            last_step = absolute(next - root);
            root      = next;
            if (last_step <= ROOT_TOLERANCE * absolute(root)
                    || high - low <= ROOT_TOLERANCE * absolute(root))
                return;
        end
        fail($sformatf("the real root of the characteristic cubic does not converge in %0d steps",
                       ROOT_ITERATIONS));
    endtask

    task automatic pole_pair(input real v_in, output real f0, output real q);
        real a2, a1, a0, root, b1, b0;

        linearise(v_in, a2, a1, a0);
        real_root(a2, a1, a0, root);

        // Divide from the constant term when the real pole lies above w0, and
        // from the leading term when below, to avoid cancellation in either.
        if (root * root * absolute(root) > absolute(a0)) begin
            b0 = -a0 / root;
            b1 = (b0 - a1) / root;
        end else begin
            b1 = a2 + root;
            b0 = a1 + root * b1;
        end
        if (!(b1 * b1 < 4.0 * b0))
            fail($sformatf("the linearised model has no complex pole pair (%g, s^2 + %g s + %g)",
                           root, b1, b0));
        if (!(root < 0.0 && b1 > 0.0))
            fail($sformatf("the linearised model is not stable (%g, s^2 + %g s + %g)",
                           root, b1, b0));

        f0 = $sqrt(b0) / (2.0 * PI);
        q  = $sqrt(b0) / b1;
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
        real f0, q;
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

        // f0 and Q at the rest point
        pole_pair(vcm, f0, q);

        if (run_thd)
            measure_thd(thd_freq, thd_amp, thd_dbc);

        $display("f0_khz = %.12g", f0 / 1e3);
        $display("q = %.12g", q);
        $display("dc_gain_db = %.12g", 20.0 * $log10(gain_dc));
        $display("offset_mv = %.12g", (rest - vcm) * 1e3);
        $display("linear_range_mv = %.12g", worst_v * 1e3);
        $display("linear_range_ota = %s", dut.ota_name(worst_ota));
        if (run_thd)
            $display("thd_dbc = %.12g", thd_dbc);
        $finish;
    end

endmodule
