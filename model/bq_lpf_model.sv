`timescale 1ps / 1fs

// Third-order passive filter: C1 on the pump node (in), R2 to C2 (mid), R3 to C3 and the varactor (out). The
// state is integrated exactly over each interval of constant drive from the eigenvectors of the RC network. A
// shunt conductance on the pump node stands for the pump's preset ladder.
module bq_lpf_model;
    import bq_model_pkg::*;

    real r2, c2, c1, r3, c3, c_load;
    bit  valid = 1'b0;

    // State at the start of the present interval, in volts, and the interval's drive
    real x[3];
    real t_start;
    real current;
    real g_shunt;
    real v_shunt;

    // Eigen decomposition for the present shunt
    real lambda[3];
    real vec[3][3];
    real inv[3][3];
    real z0[3];
    real w[3];

    // Every mode's amplitude and its integral at evaluated_tau into the interval, from its lambda tau, the
    // exponential of that, (exp(x) - 1) / x and (exp(x) - 1 - x) / x^2
    real amplitude[3];
    real area[3];
    real exponent[3], growth[3], first_phi[3], second_phi[3];
    real evaluated_tau = -1.0;

    initial begin
        r2 = get("lpf_r2");
        c2 = get("lpf_c2");
        c1 = get("lpf_c1");
        r3 = get("lpf_r3");
        c3 = get("lpf_c3");
        c_load = get("varactor_c");
        if (!(r2 > 0 && c2 > 0 && c1 > 0 && r3 > 0 && c3 > 0 && c_load >= 0))
            $fatal(1, "bq_lpf_model: filter values must be positive");
        x[0] = 0.0; x[1] = 0.0; x[2] = 0.0;
        t_start = 0.0;
        current = 0.0;
        g_shunt = 0.0;
        v_shunt = 0.0;
        decompose();
        project();
        valid = 1'b1;
    end

    function automatic void decompose();
        real m[3][3];
        real a, b, c, q, r, theta, root, p, dp, lam;
        real row1[3], row2[3], e[3], norm, det;

        m[0][0] = -(1.0 / r2 + 1.0 / r3 + g_shunt) / c1;
        m[0][1] = 1.0 / (r2 * c1);
        m[0][2] = 1.0 / (r3 * c1);
        m[1][0] = 1.0 / (r2 * c2);
        m[1][1] = -1.0 / (r2 * c2);
        m[1][2] = 0.0;
        m[2][0] = 1.0 / (r3 * (c3 + c_load));
        m[2][1] = 0.0;
        m[2][2] = -1.0 / (r3 * (c3 + c_load));

        // Characteristic polynomial l^3 + a l^2 + b l + c, three real roots for an RC network
        a = -(m[0][0] + m[1][1] + m[2][2]);
        b = m[0][0] * m[1][1] - m[0][1] * m[1][0] + m[0][0] * m[2][2] - m[0][2] * m[2][0]
            + m[1][1] * m[2][2] - m[1][2] * m[2][1];
        c = -(m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
              + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]));
        q = (a * a - 3.0 * b) / 9.0;
        r = (2.0 * a * a * a - 9.0 * a * b + 27.0 * c) / 54.0;
        root = r / $sqrt(q * q * q);
        if (root > 1.0) root = 1.0;
        if (root < -1.0) root = -1.0;
        theta = $acos(root);
        for (int k = 0; k < 3; k++) begin
            lam = -2.0 * $sqrt(q) * $cos((theta + 2.0 * 3.14159265358979323846 * k) / 3.0) - a / 3.0;
            // Two Newton steps clean up the root that sits near zero without a shunt
            repeat (2) begin
                p = ((lam + a) * lam + b) * lam + c;
                dp = (3.0 * lam + 2.0 * a) * lam + b;
                if (dp != 0.0)
                    lam = lam - p / dp;
            end
            lambda[k] = lam;
        end

        // Eigenvectors from the last two rows of M - lambda I, which are never parallel here
        for (int k = 0; k < 3; k++) begin
            row1[0] = m[1][0]; row1[1] = m[1][1] - lambda[k]; row1[2] = m[1][2];
            row2[0] = m[2][0]; row2[1] = m[2][1]; row2[2] = m[2][2] - lambda[k];
            e[0] = row1[1] * row2[2] - row1[2] * row2[1];
            e[1] = row1[2] * row2[0] - row1[0] * row2[2];
            e[2] = row1[0] * row2[1] - row1[1] * row2[0];
            norm = $sqrt(e[0] * e[0] + e[1] * e[1] + e[2] * e[2]);
            for (int i = 0; i < 3; i++)
                vec[i][k] = e[i] / norm;
        end

        // Inverse by the adjugate
        det = vec[0][0] * (vec[1][1] * vec[2][2] - vec[1][2] * vec[2][1])
            - vec[0][1] * (vec[1][0] * vec[2][2] - vec[1][2] * vec[2][0])
            + vec[0][2] * (vec[1][0] * vec[2][1] - vec[1][1] * vec[2][0]);
        if (det == 0.0)
            $fatal(1, "bq_lpf_model: the filter's eigenvectors are singular");
        inv[0][0] = (vec[1][1] * vec[2][2] - vec[1][2] * vec[2][1]) / det;
        inv[0][1] = (vec[0][2] * vec[2][1] - vec[0][1] * vec[2][2]) / det;
        inv[0][2] = (vec[0][1] * vec[1][2] - vec[0][2] * vec[1][1]) / det;
        inv[1][0] = (vec[1][2] * vec[2][0] - vec[1][0] * vec[2][2]) / det;
        inv[1][1] = (vec[0][0] * vec[2][2] - vec[0][2] * vec[2][0]) / det;
        inv[1][2] = (vec[0][2] * vec[1][0] - vec[0][0] * vec[1][2]) / det;
        inv[2][0] = (vec[1][0] * vec[2][1] - vec[1][1] * vec[2][0]) / det;
        inv[2][1] = (vec[0][1] * vec[2][0] - vec[0][0] * vec[2][1]) / det;
        inv[2][2] = (vec[0][0] * vec[1][1] - vec[0][1] * vec[1][0]) / det;
    endfunction

    // Modal state and drive of the present interval
    function automatic void project();
        real drive;
        drive = (current + g_shunt * v_shunt) / c1;
        z0[0] = inv[0][0] * x[0] + inv[0][1] * x[1] + inv[0][2] * x[2];
        z0[1] = inv[1][0] * x[0] + inv[1][1] * x[1] + inv[1][2] * x[2];
        z0[2] = inv[2][0] * x[0] + inv[2][1] * x[1] + inv[2][2] * x[2];
        w[0] = inv[0][0] * drive;
        w[1] = inv[1][0] * drive;
        w[2] = inv[2][0] * drive;
        evaluated_tau = -1.0;
    endfunction

    // Node voltage (0 in, 1 mid, 2 out) tau seconds into the interval
    function automatic real node_at(int node, real tau);
        real sum = 0.0;
        for (int k = 0; k < 3; k++)
            sum += vec[node][k] * ($exp(lambda[k] * tau) * z0[k] + tau * phi1(lambda[k] * tau) * w[k]);
        return sum;
    endfunction

    // The phase's advance and the state's advance ask for the same tau in turn, so the last one is kept. The
    // modes are written out, and their terms kept in arrays, because Icarus pays more for a load by a variable
    // index or of a scalar real than for the arithmetic.
    function automatic void evaluate_modes(real tau);
        if (tau == evaluated_tau)
            return;
        exponent[0] = lambda[0] * tau;
        growth[0] = $exp(exponent[0]);
        if (exponent[0] > -1e-3 && exponent[0] < 1e-3) begin
            first_phi[0] = 1.0 + exponent[0] / 2.0 + exponent[0] * exponent[0] / 6.0;
            second_phi[0] = 0.5 + exponent[0] / 6.0 + exponent[0] * exponent[0] / 24.0;
        end else begin
            first_phi[0] = (growth[0] - 1.0) / exponent[0];
            second_phi[0] = (growth[0] - 1.0 - exponent[0]) / (exponent[0] * exponent[0]);
        end
        amplitude[0] = growth[0] * z0[0] + tau * first_phi[0] * w[0];
        area[0] = tau * (first_phi[0] * z0[0] + tau * second_phi[0] * w[0]);

        exponent[1] = lambda[1] * tau;
        growth[1] = $exp(exponent[1]);
        if (exponent[1] > -1e-3 && exponent[1] < 1e-3) begin
            first_phi[1] = 1.0 + exponent[1] / 2.0 + exponent[1] * exponent[1] / 6.0;
            second_phi[1] = 0.5 + exponent[1] / 6.0 + exponent[1] * exponent[1] / 24.0;
        end else begin
            first_phi[1] = (growth[1] - 1.0) / exponent[1];
            second_phi[1] = (growth[1] - 1.0 - exponent[1]) / (exponent[1] * exponent[1]);
        end
        amplitude[1] = growth[1] * z0[1] + tau * first_phi[1] * w[1];
        area[1] = tau * (first_phi[1] * z0[1] + tau * second_phi[1] * w[1]);

        exponent[2] = lambda[2] * tau;
        growth[2] = $exp(exponent[2]);
        if (exponent[2] > -1e-3 && exponent[2] < 1e-3) begin
            first_phi[2] = 1.0 + exponent[2] / 2.0 + exponent[2] * exponent[2] / 6.0;
            second_phi[2] = 0.5 + exponent[2] / 6.0 + exponent[2] * exponent[2] / 24.0;
        end else begin
            first_phi[2] = (growth[2] - 1.0) / exponent[2];
            second_phi[2] = (growth[2] - 1.0 - exponent[2]) / (exponent[2] * exponent[2]);
        end
        amplitude[2] = growth[2] * z0[2] + tau * first_phi[2] * w[2];
        area[2] = tau * (first_phi[2] * z0[2] + tau * second_phi[2] * w[2]);
        evaluated_tau = tau;
    endfunction

    // v(out) tau seconds into the interval, and its integral over the interval so far in volt seconds, left in
    // v_out and integral
    real v_out, integral;

    function automatic void evaluate_out(real tau);
        evaluate_modes(tau);
        v_out = vec[2][0] * amplitude[0] + vec[2][1] * amplitude[1] + vec[2][2] * amplitude[2];
        integral = vec[2][0] * area[0] + vec[2][1] * area[1] + vec[2][2] * area[2];
    endfunction

    // Move the state to time t (seconds)
    function automatic void advance(real t);
        evaluate_modes(t - t_start);
        x[0] = vec[0][0] * amplitude[0] + vec[0][1] * amplitude[1] + vec[0][2] * amplitude[2];
        x[1] = vec[1][0] * amplitude[0] + vec[1][1] * amplitude[1] + vec[1][2] * amplitude[2];
        x[2] = vec[2][0] * amplitude[0] + vec[2][1] * amplitude[1] + vec[2][2] * amplitude[2];
        t_start = t;
    endfunction

    // Start a new interval at the present state with the given drive
    function automatic void start(real new_current, real new_g, real new_v);
        current = new_current;
        v_shunt = new_v;
        if (new_g != g_shunt) begin
            g_shunt = new_g;
            decompose();
        end
        project();
    endfunction

    function automatic void set_state(real t, real v_in, real v_mid, real v_out);
        x[0] = v_in;
        x[1] = v_mid;
        x[2] = v_out;
        t_start = t;
        project();
    endfunction

endmodule
