// -----------------------------------------------------------------------------
// loop_filter_rnm.sv    third-order passive filter, solved exactly
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

// The node voltages x = (v1, v2, v3) of C1 (behind R1), C2 (vctrl_cp) and C3
// (vctrl) obey dx/dt = A x + b u, where u = i_in + g_in * v_in is the Norton
// drive into vctrl_cp and g_in loads that node. Between events u is constant,
// so each mode k of A = V diag(lambda) V^-1 evolves exactly as
//     z_k(t + dt) = exp(lambda_k dt) z_k(t) + (exp(lambda_k dt) - 1) / lambda_k * beta_k u.
// An RC network has real eigenvalues, so the cubic is solved in its
// trigonometric form. The state is advanced at every change of the drive and
// at every rising edge of sample, which refreshes the outputs.

module loop_filter_rnm
    import quiltra_params::*;
(
    input  real  i_in,      // A into vctrl_cp
    input  real  g_in,      // S from vctrl_cp to v_in
    input  real  v_in,      // V
    input  logic sample,
    output real  vctrl_cp,
    output real  vctrl
);

    real a [0:2][0:2];
    real vec [0:2][0:2];    // columns are eigenvectors
    real inv [0:2][0:2];
    real lambda [0:2];
    real beta [0:2];
    real u, g_now, t_last, dt_step, dt_now;

    // Modal state and the step's factors
    // The sampled path runs at every oscillator edge, so it keeps to static
    // scalars, which Icarus runs many times faster than automatic tasks
    // over arrays.
    real z0, z1, z2;
    real e0, e1, e2;
    real q0, q1, q2;
    real w00, w01, w02, w10, w11, w12, w20, w21, w22;

    // Matrix of the network
    task automatic build(input real g);
        a[0][0] = -1.0 / (LF_R1 * LF_C1);
        a[0][1] =  1.0 / (LF_R1 * LF_C1);
        a[0][2] =  0.0;
        a[1][0] =  1.0 / (LF_R1 * LF_C2);
        a[1][1] = -(1.0 / LF_R1 + 1.0 / LF_R3 + g) / LF_C2;
        a[1][2] =  1.0 / (LF_R3 * LF_C2);
        a[2][0] =  0.0;
        a[2][1] =  1.0 / (LF_R3 * LF_C3);
        a[2][2] = -1.0 / (LF_R3 * LF_C3);
    endtask

    // Eigenvalues
    task automatic solve_roots;
        real c2, c1, c0, p, q, r, angle, root, value, slope;
        c2 = -(a[0][0] + a[1][1] + a[2][2]);
        c1 = a[0][0] * a[1][1] - a[0][1] * a[1][0]
           + a[0][0] * a[2][2] - a[0][2] * a[2][0]
           + a[1][1] * a[2][2] - a[1][2] * a[2][1];
        c0 = -(a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1])
             - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0])
             + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]));
        p = c1 - c2 * c2 / 3.0;
        q = 2.0 * c2 * c2 * c2 / 27.0 - c2 * c1 / 3.0 + c0;
        r = 1.5 * q / p * $sqrt(-3.0 / p);
        if (r > 1.0) r = 1.0;
        if (r < -1.0) r = -1.0;
        angle = $acos(r) / 3.0;
        for (int k = 0; k < 3; k++) begin
            root = 2.0 * $sqrt(-p / 3.0) * $cos(angle - 2.0 * 3.14159265358979 * k / 3.0) - c2 / 3.0;
            // Newton steps polish the small root against the large ones
            for (int n = 0; n < 2; n++) begin
                value = ((root + c2) * root + c1) * root + c0;
                slope = (3.0 * root + 2.0 * c2) * root + c1;
                if (slope != 0.0)
                    root = root - value / slope;
            end
            lambda[k] = root;
        end
    endtask

    // Eigenvectors, as the largest cross product of two rows of A - lambda I
    task automatic solve_vectors;
        real m [0:2][0:2];
        real c [0:2];
        real best [0:2];
        real size, best_size, det;
        int i, j;
        for (int k = 0; k < 3; k++) begin
            for (i = 0; i < 3; i++)
                for (j = 0; j < 3; j++)
                    m[i][j] = a[i][j] - ((i == j) ? lambda[k] : 0.0);
            best_size = -1.0;
            for (i = 0; i < 3; i++) begin
                j = (i + 1) % 3;
                c[0] = m[i][1] * m[j][2] - m[i][2] * m[j][1];
                c[1] = m[i][2] * m[j][0] - m[i][0] * m[j][2];
                c[2] = m[i][0] * m[j][1] - m[i][1] * m[j][0];
                size = $sqrt(c[0] * c[0] + c[1] * c[1] + c[2] * c[2]);
                if (size > best_size) begin
                    best_size = size;
                    for (int n = 0; n < 3; n++) best[n] = c[n];
                end
            end
            for (i = 0; i < 3; i++)
                vec[i][k] = best[i] / best_size;
        end

        // Inverse by cofactors
        det = vec[0][0] * (vec[1][1] * vec[2][2] - vec[1][2] * vec[2][1])
            - vec[0][1] * (vec[1][0] * vec[2][2] - vec[1][2] * vec[2][0])
            + vec[0][2] * (vec[1][0] * vec[2][1] - vec[1][1] * vec[2][0]);
        for (i = 0; i < 3; i++)
            for (j = 0; j < 3; j++)
                inv[j][i] = (vec[(i + 1) % 3][(j + 1) % 3] * vec[(i + 2) % 3][(j + 2) % 3]
                           - vec[(i + 1) % 3][(j + 2) % 3] * vec[(i + 2) % 3][(j + 1) % 3]) / det;
        for (i = 0; i < 3; i++)
            beta[i] = inv[i][1] / LF_C2;
    endtask

    // The node voltages carry over a change of g
    // The node voltages carry over a change of g
    task automatic decompose(input real g);
        real x0, x1, x2;
        x0 = w00 * z0 + w01 * z1 + w02 * z2;
        x1 = w10 * z0 + w11 * z1 + w12 * z2;
        x2 = w20 * z0 + w21 * z1 + w22 * z2;
        build(g);
        solve_roots();
        solve_vectors();
        g_now = g;
        dt_step = -1.0;
        w00 = vec[0][0]; w01 = vec[0][1]; w02 = vec[0][2];
        w10 = vec[1][0]; w11 = vec[1][1]; w12 = vec[1][2];
        w20 = vec[2][0]; w21 = vec[2][1]; w22 = vec[2][2];
        z0 = inv[0][0] * x0 + inv[0][1] * x1 + inv[0][2] * x2;
        z1 = inv[1][0] * x0 + inv[1][1] * x1 + inv[1][2] * x2;
        z2 = inv[2][0] * x0 + inv[2][1] * x1 + inv[2][2] * x2;
    endtask

    // Growth of one mode over dt with the drive held, per unit of beta u
    function automatic real phi(input real lambda_k, input real dt);
        if (lambda_k * dt > -1.0e-6 && lambda_k * dt < 1.0e-6)
            phi = dt * (1.0 + 0.5 * lambda_k * dt);
        else
            phi = ($exp(lambda_k * dt) - 1.0) / lambda_k;
    endfunction

    // Exact step to t_now with the drive held
    // The oscillator samples at a steady period, so the factors are kept
    // while dt repeats exactly.
    task advance(input real t_now);
        dt_now = t_now - t_last;
        if (dt_now > 0.0) begin
            if (dt_now != dt_step) begin
                e0 = $exp(lambda[0] * dt_now);
                e1 = $exp(lambda[1] * dt_now);
                e2 = $exp(lambda[2] * dt_now);
                q0 = phi(lambda[0], dt_now) * beta[0];
                q1 = phi(lambda[1], dt_now) * beta[1];
                q2 = phi(lambda[2], dt_now) * beta[2];
                dt_step = dt_now;
            end
            z0 = e0 * z0 + q0 * u;
            z1 = e1 * z1 + q1 * u;
            z2 = e2 * z2 + q2 * u;
        end
        t_last = t_now;
        vctrl_cp = w10 * z0 + w11 * z1 + w12 * z2;
        vctrl    = w20 * z0 + w21 * z1 + w22 * z2;
    endtask

    // vctrl at a later time with the drive held, without moving the state
    function automatic real vctrl_at(input real t_at);
        real dt;
        dt = t_at - t_last;
        vctrl_at = w20 * ($exp(lambda[0] * dt) * z0 + phi(lambda[0], dt) * beta[0] * u)
                 + w21 * ($exp(lambda[1] * dt) * z1 + phi(lambda[1], dt) * beta[1] * u)
                 + w22 * ($exp(lambda[2] * dt) * z2 + phi(lambda[2], dt) * beta[2] * u);
    endfunction

    // Every node at one voltage, as after a long preset
    task automatic set_state(input real v);
        t_last = $realtime * 1.0e-9;
        z0 = (inv[0][0] + inv[0][1] + inv[0][2]) * v;
        z1 = (inv[1][0] + inv[1][1] + inv[1][2]) * v;
        z2 = (inv[2][0] + inv[2][1] + inv[2][2]) * v;
        vctrl_cp = v;
        vctrl    = v;
    endtask

    function automatic real zero_node;
        zero_node = w00 * z0 + w01 * z1 + w02 * z2;
    endfunction

    initial begin
        u = 0.0;
        z0 = 0.0; z1 = 0.0; z2 = 0.0;
        w00 = 0.0; w01 = 0.0; w02 = 0.0;
        w10 = 0.0; w11 = 0.0; w12 = 0.0;
        w20 = 0.0; w21 = 0.0; w22 = 0.0;
        decompose(0.0);
        set_state(0.0);
    end

    // Events
    always @(i_in or g_in or v_in) begin
        advance($realtime * 1.0e-9);
        if (g_in != g_now)
            decompose(g_in);
        u = i_in + g_in * v_in;
    end

    always @(posedge sample)
        advance($realtime * 1.0e-9);

endmodule
