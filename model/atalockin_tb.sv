// Self-checking testbench of the loop model against answers worked by hand.
`timescale 1ns / 1ps

module atalockin_tb;
    atalockin_model model ();

    integer failures = 0;
    real bare_error, bare_re, base_error, base_settle;

    task automatic check(input string name, input bit condition, input real value);
        if (condition) $display("pass %s (%g)", name, value);
        else begin
            $display("FAIL %s (%g)", name, value);
            failures++;
        end
    endtask

    // BARE AMPLIFIER BY HAND
    // Phasor solution of the two node equations with the lock-in loop open,
    // by Cramer's rule on the 2 x 2 admittance matrix.
    task automatic bare_by_hand(output real error_pct);
        real w, gd, gm_re, gm_im, den, a11r, a11i, a12r, a12i, a21r, a21i, a22r, a22i;
        real detr, deti, vir, vii, vor, voi, iinr, iini, gr_, gi_, rr, ri, mag;
        w = 2.0 * 3.14159265358979 * model.f0;
        gd = 1.0 / model.rdut;
        den = 1.0 + (model.f0 / model.f2) ** 2;
        gm_re = model.gm1 / den;
        gm_im = -model.gm1 * (model.f0 / model.f2) / den;
        a11r = gd + model.gf;  a11i = w * (model.cin + model.csrc + model.cbi + model.cf);
        a12r = -model.gf;      a12i = -w * model.cf;
        a21r = -model.gf - gm_re;  a21i = -w * model.cf - gm_im;
        a22r = model.go + model.gf; a22i = w * (model.cout + model.cbo + model.cload + model.cf);
        detr = a11r * a22r - a11i * a22i - (a12r * a21r - a12i * a21i);
        deti = a11r * a22i + a11i * a22r - (a12r * a21i + a12i * a21r);
        mag = detr * detr + deti * deti;
        // unit current source into IIN
        vir = (a22r * detr + a22i * deti) / mag;
        vii = (a22i * detr - a22r * deti) / mag;
        vor = (-a21r * detr - a21i * deti) / mag;
        voi = (-a21i * detr + a21r * deti) / mag;
        iinr = -1.0 + gd * vir;
        iini = gd * vii;
        mag = iinr * iinr + iini * iini;
        gr_ = (vor * iinr + voi * iini) / mag;
        gi_ = (voi * iinr - vor * iini) / mag;
        rr = -w * model.cref * gi_;
        ri = w * model.cref * gr_;
        error_pct = 100.0 * $sqrt((rr - 1.0) ** 2 + ri ** 2);
    endtask

    initial begin
        // BARE AMPLIFIER
        model.defaults();
        model.loop = 0;
        model.steps = 2048;
        model.simulate();
        bare_by_hand(bare_error);
        check("open loop equals the hand figure", $abs(model.error_pct - bare_error) < 0.05, model.error_pct - bare_error);
        check("open loop error is large", model.error_pct > 3.0, model.error_pct);

        // HALVED GM1, open loop
        // The finite-gain error goes as 1/gm1 once it dominates.
        base_error = model.error_pct;
        bare_re = bare_error;
        model.defaults();
        model.loop = 0;
        model.steps = 2048;
        model.gm1 = model.gm1 / 2.0;
        model.simulate();
        bare_by_hand(bare_error);
        check("halved gm1 follows the hand figure", $abs(model.error_pct - bare_error) < 0.05, model.error_pct - bare_error);
        check("halved gm1 nearly doubles the error", model.error_pct / base_error > 1.7, model.error_pct / base_error);

        // CLOSED LOOP, ideal blocks
        // Infinite integrator gain and no offsets. What remains is the LO
        // harmonics folding back through the amplifier's finite gain, which
        // falls as 1/gm1 when gm1 and the remodulator rise together, so that
        // the lock-in crossover stays put.
        model.defaults();
        model.a0 = 1e12;
        model.gm1 = model.gm1 * 8.0;
        model.gr = model.gr * 8.0;
        model.simulate();
        check("ideal loop error near zero", model.error_pct < 0.02, model.error_pct);

        // CLOSED LOOP, typical blocks
        model.defaults();
        model.simulate();
        base_error = model.error_pct;
        base_settle = model.settle_us;
        check("typical loop error below 1 %", base_error < 1.0, base_error);
        check("typical loop settles after hold", base_settle > 16.0 && base_settle < 50.0, base_settle);
        check("loop removes most of the bare error", base_error < bare_re / 50.0, base_error);

        // I AND Q SWAPPED
        model.defaults();
        model.swap = 1;
        model.simulate();
        check("swapped I and Q fails", model.error_pct > 1.0 || model.settle_us > 50.0, model.error_pct);

        // HALVED REMODULATOR
        // Half the loop gain: slower acquisition, same final error once
        // settled, which needs a longer run.
        model.defaults();
        model.gr = model.gr / 2.0;
        model.periods = 80;
        model.simulate();
        check("halved remodulator slows settling", model.settle_us > base_settle + 4.0, model.settle_us);
        check("halved remodulator keeps the error", $abs(model.error_pct - base_error) < 0.05, model.error_pct);

        // REMODULATOR LIMIT
        // Range B at 2 MHz asks about 26 uA at f0, which 10 uA cannot give.
        model.defaults();
        model.f0 = 2e6;
        model.cf = 8e-12;
        model.cref = 8e-12;
        model.rdut = 79.58e3 / 16.0;
        model.idut = 0.1 / model.rdut;
        model.imax = 10e-6;
        model.simulate();
        check("remodulator limit shows", model.error_pct > 1.0, model.error_pct);

        // OPEN PLANT
        // The derotation leads by 45 deg, so the rotation is the plant's lag
        // less 45 deg and grows with f0.
        model.defaults();
        model.plant = 1;
        model.f0 = 2e5;
        model.simulate();
        base_error = model.rotation_deg;
        check("plant leads at 200 kHz", base_error < -20.0 && base_error > -45.0, base_error);
        model.f0 = 2e6;
        model.simulate();
        check("plant lags more at 2 MHz", model.rotation_deg > base_error + 20.0, model.rotation_deg);

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
