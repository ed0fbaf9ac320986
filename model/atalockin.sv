// Real-number model of the charge amplifier and its lock-in loop, with a fixed step.
`timescale 1ns / 1ps

module atalockin_model;

    // PARAMETERS
    // Every value is in SI units. defaults() sets the typical block figures,
    // read_parameters() takes plusargs over them.
    real f0;
    real cf;                // feedback capacitance of the range, bank as built
    real gf;                // feedback conductance of the bank (switch loss)
    real cref;              // Cf against which the loop error is taken
    real cbi;               // bank shunt on IIN
    real cbo;               // bank shunt on VOUT
    real csrc;              // source capacitance
    real cin;               // amplifier, sense amplifier, servo and wire on IIN
    real gin;
    real cout;              // amplifier output and wire
    real cload;
    real go;                // amplifier output conductance
    real gm1;               // short-circuit transconductance IIN to VOUT, signed
    real f2;                // output pole of the folded cascode
    real gsv;               // servo, VOUT to a current into IIN at f0
    real csv;
    real asense;            // sense amplifier DC gain
    real fsense;            // sense amplifier pole
    real g1;                // demodulator branch of weight 1
    real gc;                // demodulator branch of weight sqrt 2
    real cint;
    real a0;                // integrator OTA DC gain
    real vos;               // integrator OTA offset, chopped at f0/8
    real ioffi;             // residual demodulator offsets into the integrators
    real ioffq;
    real gr;                // remodulator, integrator volts to output current, LO high
    real imax;              // remodulator current limit
    real idut;              // DUT current peak, full scale
    real rdut;              // resistive DUT, 0 for none
    real cdut;              // capacitive DUT
    integer steps;          // per f0 period, a multiple of 8
    integer periods;        // from the first LO edge after reset
    integer hold;           // f0 periods of hold
    integer window;         // chopper periods of the DFT
    integer loop;           // 0: lock-in loop open (bare amplifier)
    integer plant;          // 1: integrators held at plant_v, loop open
    real plant_v;
    integer swap;           // 1: I and Q demodulators exchanged
    integer reject;         // 1: harmonic-reject remodulators, three quads each
    real servo_ratio;
    real start_phase;       // DUT phase at the first LO edge, radians       // f0 over the corner below which the servo conductance is dropped
    integer trace;

    task automatic defaults;
        f0 = 1e6;
        cf = 1.0e-12;
        gf = 0.0;
        cref = 1.0e-12;
        cbi = 0.07e-12;
        cbo = 0.4e-12;
        csrc = 10e-12;
        cin = 0.4e-12;
        gin = 0.0;
        cout = 0.3e-12;
        cload = 2e-12;
        go = 1e-7;
        gm1 = -2.15e-3;
        f2 = 150e6;
        gsv = 0.0;
        csv = 0.0;
        asense = 9.3;
        fsense = 3.0e6;
        g1 = 1.0 / 785e3;
        gc = 1.0 / 555e3;
        cint = 14.7e-12;
        a0 = 1.6e4;
        vos = 0.0;
        ioffi = 0.0;
        ioffq = 0.0;
        gr = 3.9e-4;
        imax = 40e-6;
        idut = 1.2566e-6;
        rdut = 79.58e3;
        cdut = 0.0;
        steps = 512;
        periods = 56;
        hold = 16;
        window = 2;
        loop = 1;
        plant = 0;
        plant_v = 20e-3;
        swap = 0;
        reject = 0;
        servo_ratio = 100.0;
        // The DUT starts at its peak, so the charge amplifier integrates it
        // without a DC step. The model has no servo loop to take such a step
        // out again, and its slow drift would stay in the settle check.
        start_phase = 3.14159265358979 / 2.0;
        trace = 0;
    endtask

    // STATE
    // x[0] IIN, x[1] VOUT, x[2] amplifier output current, x[3] sense output,
    // x[4] VOUT below the servo's high-pass corner
    localparam int STATES = 5;
    real x [0:STATES-1];
    real m [0:STATES-1][0:STATES-1];        // capacitance and unit matrix of the core
    real a [0:STATES-1][0:STATES-1];        // conductance and pole matrix
    real p [0:STATES-1][0:STATES-1];        // step matrix, (M - A h/2)^-1 (M + A h/2)
    real q [0:STATES-1][0:STATES-1];        // (M - A h/2)^-1 h
    real left [0:STATES-1][0:STATES-1];
    real right [0:STATES-1][0:STATES-1];
    real inverse [0:STATES-1][0:STATES-1];
    real gram [0:3][0:3];                   // detrended phasor fit: cos, sin, 1, ramp
    real moment [0:1][0:3];                 // VOUT and IIN against the same four
    real fit [0:3];
    real vi, vq;                // integrator outputs, differential
    real h, t, omega, pi;

    // LO
    // lo(phase) is high in the first half period after its own edge. lo0
    // rises at t = 0, the edge that ends reset, and the others follow by
    // their phase in degrees.
    function automatic real lo(input integer step, input integer degrees);
        integer shifted;
        shifted = ((step - degrees * steps / 360) % steps + steps) % steps;
        lo = (shifted < steps / 2) ? 1.0 : -1.0;
    endfunction

    function automatic real chopper(input integer step);
        chopper = (((step / (4 * steps)) % 2) == 0) ? 1.0 : -1.0;
    endfunction

    // TANH LIMIT
    function automatic real limit(input real current);
        real e;
        if (current > 20.0 * imax) limit = imax;
        else if (current < -20.0 * imax) limit = -imax;
        else begin
            e = $exp(2.0 * current / imax);
            limit = imax * (e - 1.0) / (e + 1.0);
        end
    endfunction

    // 4 x 4 INVERSE
    task automatic invert;
        real work [0:STATES-1][0:2*STATES-1];
        real pivot, factor, exchange;
        integer row, column, best, k;
        for (row = 0; row < STATES; row++)
            for (column = 0; column < 2 * STATES; column++)
                work[row][column] = (column < STATES) ? left[row][column] : ((column - STATES == row) ? 1.0 : 0.0);
        for (column = 0; column < STATES; column++) begin
            best = column;
            for (row = column + 1; row < STATES; row++)
                if ($abs(work[row][column]) > $abs(work[best][column])) best = row;
            for (k = 0; k < 2 * STATES; k++) begin
                exchange = work[column][k];
                work[column][k] = work[best][k];
                work[best][k] = exchange;
            end
            pivot = work[column][column];
            if (pivot == 0.0) $fatal(1, "model: singular core matrix");
            for (k = 0; k < 2 * STATES; k++) work[column][k] = work[column][k] / pivot;
            for (row = 0; row < STATES; row++)
                if (row != column) begin
                    factor = work[row][column];
                    for (k = 0; k < 2 * STATES; k++) work[row][k] = work[row][k] - factor * work[column][k];
                end
        end
        for (row = 0; row < STATES; row++)
            for (column = 0; column < STATES; column++)
                inverse[row][column] = work[row][column + STATES];
    endtask

    // LEAST SQUARES
    // Normal equations of the four-term fit, by Gauss-Jordan elimination.
    task automatic detrend(input integer signal);
        real work [0:3][0:4];
        real pivot, factor;
        integer row, column, k;
        for (row = 0; row < 4; row++) begin
            for (column = 0; column < 4; column++) work[row][column] = gram[row][column];
            work[row][4] = moment[signal][row];
        end
        for (column = 0; column < 4; column++) begin
            pivot = work[column][column];
            if (pivot == 0.0) $fatal(1, "model: singular phasor fit");
            for (k = 0; k < 5; k++) work[column][k] = work[column][k] / pivot;
            for (row = 0; row < 4; row++)
                if (row != column) begin
                    factor = work[row][column];
                    for (k = 0; k < 5; k++) work[row][k] = work[row][k] - factor * work[column][k];
                end
        end
        for (row = 0; row < 4; row++) fit[row] = work[row][4];
    endtask

    task automatic read_parameters;
        void'($value$plusargs("f0=%f", f0));
        void'($value$plusargs("cf=%f", cf));
        void'($value$plusargs("gf=%f", gf));
        void'($value$plusargs("cref=%f", cref));
        void'($value$plusargs("cbi=%f", cbi));
        void'($value$plusargs("cbo=%f", cbo));
        void'($value$plusargs("csrc=%f", csrc));
        void'($value$plusargs("cin=%f", cin));
        void'($value$plusargs("gin=%f", gin));
        void'($value$plusargs("cout=%f", cout));
        void'($value$plusargs("cload=%f", cload));
        void'($value$plusargs("go=%f", go));
        void'($value$plusargs("gm1=%f", gm1));
        void'($value$plusargs("f2=%f", f2));
        void'($value$plusargs("gsv=%f", gsv));
        void'($value$plusargs("csv=%f", csv));
        void'($value$plusargs("asense=%f", asense));
        void'($value$plusargs("fsense=%f", fsense));
        void'($value$plusargs("g1=%f", g1));
        void'($value$plusargs("gc=%f", gc));
        void'($value$plusargs("cint=%f", cint));
        void'($value$plusargs("a0=%f", a0));
        void'($value$plusargs("vos=%f", vos));
        void'($value$plusargs("ioffi=%f", ioffi));
        void'($value$plusargs("ioffq=%f", ioffq));
        void'($value$plusargs("gr=%f", gr));
        void'($value$plusargs("imax=%f", imax));
        void'($value$plusargs("idut=%f", idut));
        void'($value$plusargs("rdut=%f", rdut));
        void'($value$plusargs("cdut=%f", cdut));
        void'($value$plusargs("steps=%d", steps));
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("hold=%d", hold));
        void'($value$plusargs("window=%d", window));
        void'($value$plusargs("loop=%d", loop));
        void'($value$plusargs("plant=%d", plant));
        void'($value$plusargs("plant_v=%f", plant_v));
        void'($value$plusargs("swap=%d", swap));
        void'($value$plusargs("reject=%d", reject));
        void'($value$plusargs("servo_ratio=%f", servo_ratio));
        void'($value$plusargs("start_phase=%f", start_phase));
        void'($value$plusargs("trace=%d", trace));
        if (steps % 8 != 0 || steps < 64) $fatal(1, "model: steps must be a multiple of 8, at least 64");
        if (periods < hold + 8 * window || periods > 4096) $fatal(1, "model: periods must cover hold and the DFT window, and be at most 4096");
        if (imax <= 0.0 || cint <= 0.0 || cf <= 0.0 || a0 <= 0.0) $fatal(1, "model: a parameter is out of range");
    endtask

    // CORE EQUATIONS
    // IIN:  (Cin + Csrc + Cbi + Cf + Cdut) vi' - (Cf + Cs) vo'
    //           = -(Gin + Gdut) vi + Gs (vo - w) - Gf (vi - vo) + idut
    // VOUT: (Cout + Cbo + Cload + Cf) vo' - Cf vi' = ia - go vo - Gf (vo - vi)
    // ia:   ia' = 2 pi f2 (gm1 vi + ir - ia), ir the remodulator current
    // vs:   vs' = 2 pi fsense (asense vi - vs)
    // w:    w' = 2 pi fh (vo - w)
    // The servo is known only at f0, as gsv + j w0 csv from VOUT into IIN.
    // Taken as it is at every frequency, a negative gsv would be positive
    // feedback at DC, where the real servo holds VOUT. Its conductance
    // therefore acts above fh = f0/100 only, and Gs and Cs are set so that
    // the sum still equals the measured admittance at f0.
    task automatic build_core;
        real gdut, fh, pass_re, pass_im, gs, cs;
        integer row, column, k;
        gdut = (rdut > 0.0) ? 1.0 / rdut : 0.0;
        fh = f0 / servo_ratio;
        pass_re = 1.0 / (1.0 + (fh / f0) ** 2);
        pass_im = (fh / f0) / (1.0 + (fh / f0) ** 2);
        gs = gsv / pass_re;
        cs = csv - gs * pass_im / omega;
        for (row = 0; row < STATES; row++)
            for (column = 0; column < STATES; column++) begin
                m[row][column] = 0.0;
                a[row][column] = 0.0;
            end
        m[0][0] = cin + csrc + cbi + cf + cdut;
        m[0][1] = -(cf + cs);
        m[1][0] = -cf;
        m[1][1] = cout + cbo + cload + cf;
        m[2][2] = 1.0;
        m[3][3] = 1.0;
        a[0][0] = -(gin + gdut + gf);
        a[0][1] = gs + gf;
        a[0][4] = -gs;
        a[1][0] = gf;
        a[1][1] = -(go + gf);
        a[1][2] = 1.0;
        a[2][0] = 2.0 * pi * f2 * gm1;
        a[2][2] = -2.0 * pi * f2;
        a[3][0] = 2.0 * pi * fsense * asense;
        a[3][3] = -2.0 * pi * fsense;
        m[4][4] = 1.0;
        a[4][1] = 2.0 * pi * fh;
        a[4][4] = -2.0 * pi * fh;
        for (row = 0; row < STATES; row++)
            for (column = 0; column < STATES; column++) begin
                left[row][column] = m[row][column] - a[row][column] * h / 2.0;
                right[row][column] = m[row][column] + a[row][column] * h / 2.0;
            end
        invert();
        for (row = 0; row < STATES; row++)
            for (column = 0; column < STATES; column++) begin
                p[row][column] = 0.0;
                for (k = 0; k < STATES; k++) p[row][column] += inverse[row][k] * right[k][column];
                q[row][column] = inverse[row][column] * h;
            end
    endtask

    // RESULTS
    real gain_re, gain_im, ratio_re, ratio_im, error_pct, phase_deg, settle_us, rotation_deg;
    real final_vi, final_vq, third_mv, settle_left_pct;
    real period_re [0:4095];
    real period_im [0:4095];

    task automatic simulate;
        integer n, total, k, row, column, window_start, last_outside;
        real u [0:STATES-1];
        real next [0:STATES-1];
        real vs, di, dq, ir, idrive, wt, denominator, final_re, final_im, deviation;
        real vout_re, vout_im, vin_re, vin_im, source_re, source_im, iin_re, iin_im;
        real di_sum, dq_sum, period_acc_re, period_acc_im, gdut, third_re, third_im;
        real last_re, last_im, before_re, before_im;
        real basis [0:3];

        pi = 3.14159265358979;
        h = 1.0 / (f0 * steps);
        omega = 2.0 * pi * f0;
        gdut = (rdut > 0.0) ? 1.0 / rdut : 0.0;
        build_core();
        for (k = 0; k < STATES; k++) x[k] = 0.0;
        vi = (plant != 0) ? plant_v : 0.0;
        vq = 0.0;
        total = periods * steps;
        window_start = total - window * 8 * steps;
        for (row = 0; row < 4; row++) begin
            for (column = 0; column < 4; column++) gram[row][column] = 0.0;
            moment[0][row] = 0.0;
            moment[1][row] = 0.0;
        end
        vout_re = 0.0; vout_im = 0.0; vin_re = 0.0; vin_im = 0.0; source_re = 0.0; source_im = 0.0;
        di_sum = 0.0; dq_sum = 0.0; third_re = 0.0; third_im = 0.0;
        period_acc_re = 0.0; period_acc_im = 0.0;

        for (n = 0; n < total; n++) begin
            t = n * h;

            // DUT
            // A current source into IIN with the DUT's own admittance on IIN,
            // held at its mid-step value.
            idrive = (plant != 0) ? 0.0 : idut * $sin(omega * (t + h / 2.0) + start_phase);

            // DEMODULATORS, branches at -45/0/+45 (I) and 45/90/135 (Q)
            vs = x[3];
            di = vs * (g1 * lo(n, -45) + gc * lo(n, 0) + g1 * lo(n, 45)) + ioffi;
            dq = vs * (g1 * lo(n, 45) + gc * lo(n, 90) + g1 * lo(n, 135)) + ioffq;
            if (swap != 0) begin
                ir = di;
                di = dq;
                dq = ir;
            end

            // INTEGRATORS
            // Active-RC with finite OTA gain. The virtual ground sits at
            // -v/a0 plus the chopped offset, across every branch. Hold joins
            // the outputs.
            if (plant != 0) begin
                if (n >= window_start) begin
                    di_sum += di;
                    dq_sum += dq;
                end
            end else if (loop != 0 && n >= hold * steps) begin
                vi += -h / cint * (di + (2.0 * g1 + gc) * (vi / a0 - chopper(n) * vos));
                vq += -h / cint * (dq + (2.0 * g1 + gc) * (vq / a0 - chopper(n) * vos));
            end

            // REMODULATORS, I on the complement of lo135, Q on lo45
            // The harmonic-reject form has quads 45 deg either side at
            // 1/(2 sqrt2) of the transconductance and the centre one at
            // 1/2, which keeps the fundamental.
            if (reject != 0)
                ir = -(0.35355339 * (lo(n, 90) + lo(n, 180)) + 0.5 * lo(n, 135)) * limit(gr * vi)
                     + (0.35355339 * (lo(n, 0) + lo(n, 90)) + 0.5 * lo(n, 45)) * limit(gr * vq);
            else
                ir = -lo(n, 135) * limit(gr * vi) + lo(n, 45) * limit(gr * vq);

            // CORE STEP
            u[0] = idrive;
            u[1] = 0.0;
            u[2] = 2.0 * pi * f2 * ir;
            u[3] = 0.0;
            u[4] = 0.0;
            for (row = 0; row < STATES; row++) begin
                next[row] = 0.0;
                for (column = 0; column < STATES; column++)
                    next[row] += p[row][column] * x[column] + q[row][column] * u[column];
            end
            for (row = 0; row < STATES; row++) x[row] = next[row];

            // PHASORS, at the end of each step
            wt = omega * (t + h);
            if (n >= window_start) begin
                basis[0] = $cos(wt);
                basis[1] = $sin(wt);
                basis[2] = 1.0;
                basis[3] = (n - window_start + 0.5) / (total - window_start) - 0.5;
                for (row = 0; row < 4; row++) begin
                    for (column = 0; column < 4; column++) gram[row][column] += basis[row] * basis[column];
                    moment[0][row] += x[1] * basis[row];
                    moment[1][row] += x[0] * basis[row];
                end
                vout_re += x[1] * $cos(wt);
                vout_im -= x[1] * $sin(wt);
                third_re += x[1] * $cos(3.0 * wt);
                third_im -= x[1] * $sin(3.0 * wt);
                vin_re += x[0] * $cos(wt);
                vin_im -= x[0] * $sin(wt);
                source_re += idut * $sin(wt + start_phase) * $cos(wt);
                source_im -= idut * $sin(wt + start_phase) * $sin(wt);
            end
            period_acc_re += x[1] * $cos(wt);
            period_acc_im -= x[1] * $sin(wt);
            if ((n + 1) % steps == 0) begin
                period_re[n / steps] = period_acc_re * 2.0 / steps;
                period_im[n / steps] = period_acc_im * 2.0 / steps;
                period_acc_re = 0.0;
                period_acc_im = 0.0;
            end
            if (trace != 0 && n % (steps / 8) == 0)
                $display("trace %0.4e %0.6e %0.6e %0.6e %0.6e %0.6e", t, x[0], x[1], x[3], vi, vq);
        end

        // DETRENDED PHASORS
        // VOUT drifts slowly in the model, which has no DC servo loop, so the
        // tone is fitted together with a level and a ramp, as the transistor
        // benches measure it. The plain sums are replaced by the fit in the
        // same scale, N/2 (A - jB).
        detrend(0);
        vout_re = fit[0] * (total - window_start) / 2.0;
        vout_im = -fit[1] * (total - window_start) / 2.0;
        detrend(1);
        vin_re = fit[0] * (total - window_start) / 2.0;
        vin_im = -fit[1] * (total - window_start) / 2.0;

        // GAIN AND LOOP ERROR
        // Iin leaves IIN into the DUT: the source's current less what the
        // DUT's admittance takes from IIN. Every phasor shares the window,
        // so its scale cancels in the ratio.
        iin_re = -source_re + gdut * vin_re - omega * cdut * vin_im;
        iin_im = -source_im + gdut * vin_im + omega * cdut * vin_re;
        denominator = iin_re * iin_re + iin_im * iin_im;
        if (denominator == 0.0) $fatal(1, "model: input current phasor is zero");
        gain_re = (vout_re * iin_re + vout_im * iin_im) / denominator;
        gain_im = (vout_im * iin_re - vout_re * iin_im) / denominator;
        ratio_re = -omega * cref * gain_im;
        ratio_im = omega * cref * gain_re;
        error_pct = 100.0 * $sqrt((ratio_re - 1.0) ** 2 + ratio_im ** 2);
        phase_deg = $atan2(ratio_im, ratio_re) * 180.0 / pi;

        // SETTLING
        // End of the last f0 period whose phasor lies more than 0.1 % from
        // the final one, from the end of reset.
        final_re = period_re[periods - 1];
        final_im = period_im[periods - 1];
        last_outside = -1;
        for (k = 0; k < periods; k++) begin
            deviation = $sqrt((period_re[k] - final_re) ** 2 + (period_im[k] - final_im) ** 2)
                        / $sqrt(final_re ** 2 + final_im ** 2);
            if (deviation > 1e-3) last_outside = k;
        end
        settle_us = (last_outside + 1) / f0 * 1e6;

        // SETTLE CHECK
        // Change of the phasor between the last two chopper periods, as the
        // transistor benches check it.
        last_re = 0.0; last_im = 0.0; before_re = 0.0; before_im = 0.0;
        for (k = periods - 8; k < periods; k++) begin
            last_re += period_re[k] / 8.0;
            last_im += period_im[k] / 8.0;
            before_re += period_re[k - 8] / 8.0;
            before_im += period_im[k - 8] / 8.0;
        end
        settle_left_pct = 100.0 * $sqrt((last_re - before_re) ** 2 + (last_im - before_im) ** 2)
                          / $sqrt(last_re ** 2 + last_im ** 2);
        third_mv = 1e3 * $sqrt(third_re ** 2 + third_im ** 2) * 2.0 / (window * 8 * steps);
        final_vi = vi;
        final_vq = vq;

        // Positive where the plant lags, the sign of the transistor benches
        rotation_deg = (plant != 0) ? $atan2(dq_sum, di_sum) * 180.0 / pi : 0.0;
    endtask

    task automatic report;
        $display("model_gain_re = %0.9e", gain_re);
        $display("model_gain_im = %0.9e", gain_im);
        $display("model_error_pct = %0.6f", error_pct);
        $display("model_phase_deg = %0.6f", phase_deg);
        $display("model_settle_us = %0.3f", settle_us);
        $display("model_settle_left_pct = %0.6f", settle_left_pct);
        $display("model_vi_mv = %0.6f", final_vi * 1e3);
        $display("model_vq_mv = %0.6f", final_vq * 1e3);
        $display("model_third_mv = %0.4f", third_mv);
        if (plant != 0) $display("model_rotation_deg = %0.4f", rotation_deg);
    endtask

endmodule

// RUNNER
module atalockin_run;
    atalockin_model model ();

    initial begin
        model.defaults();
        model.read_parameters();
        model.simulate();
        model.report();
        $finish;
    end
endmodule
