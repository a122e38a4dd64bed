// Fine loop filter: Thevenin divider and C1 on cp, R2 into C2 on vtune_f, integrated exactly.
`timescale 1ns / 1fs

module rnm_filter_fine (
    input  real i_cp,        // pump current into cp (A)
    output real v_cp,
    output real vtune_f
);

    // STATE MATRIX
    // x' = A x + b in volts and nanoseconds, x = (v_cp, vtune_f)
    real a11, a12, a21, a22;
    real lambda1, lambda2;
    real r_th, c1;
    real i_held;             // current since the last update
    real t_last;

    initial begin
        real r2, c2, trace, det, root;
        r_th = rnm_param::get("r_thevenin_ohm");
        c1   = rnm_param::get("c1_f");
        r2   = rnm_param::get("r2_ohm");
        c2   = rnm_param::get("c2_f");
        a11 = -1e-9 * (1.0 / r_th + 1.0 / r2) / c1;
        a12 =  1e-9 / (r2 * c1);
        a21 =  1e-9 / (r2 * c2);
        a22 = -1e-9 / (r2 * c2);
        trace = a11 + a22;
        det   = a11 * a22 - a12 * a21;
        root  = $sqrt(trace * trace / 4.0 - det);
        lambda1 = trace / 2.0 + root;
        lambda2 = trace / 2.0 - root;
        v_cp    = rnm_param::VCP / 2.0;
        vtune_f = rnm_param::VCP / 2.0;
        i_held  = 0.0;
        t_last  = 0.0;
    end

    // EXACT STEP
    // Both nodes settle towards VCP / 2 + I R_th. The matrix exponential comes from Sylvester's
    // formula, because the RC network has two real, distinct eigenvalues.
    task automatic advance();
        real dt, target, x1, x2, e1, e2, k1, k2;
        dt = $realtime - t_last;
        if (dt > 0.0) begin
            target = rnm_param::VCP / 2.0 + i_held * r_th;
            x1 = v_cp - target;
            x2 = vtune_f - target;
            e1 = $exp(lambda1 * dt);
            e2 = $exp(lambda2 * dt);
            k1 = (e1 - e2) / (lambda1 - lambda2);
            k2 = (lambda1 * e2 - lambda2 * e1) / (lambda1 - lambda2);
            v_cp    = target + k1 * (a11 * x1 + a12 * x2) + k2 * x1;
            vtune_f = target + k1 * (a21 * x1 + a22 * x2) + k2 * x2;

            // The pump cannot drive cp past its rails, and vtune_f only follows cp.
            if (v_cp > rnm_param::VCP) v_cp = rnm_param::VCP;
            if (v_cp < 0.0)            v_cp = 0.0;
            if (vtune_f > rnm_param::VCP) vtune_f = rnm_param::VCP;
            if (vtune_f < 0.0)            vtune_f = 0.0;
            t_last = $realtime;
        end
    endtask

    always #(rnm_param::TICK_NS) advance();

    always @(i_cp) begin
        advance();
        i_held = i_cp;
    end

endmodule
