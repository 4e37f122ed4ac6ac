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
    real x [0:2];
    real z [0:2];
    real u, g_now, t_last;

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

    task automatic decompose(input real g);
        build(g);
        solve_roots();
        solve_vectors();
        g_now = g;
    endtask

    // Exact step over dt seconds with the drive held
    task automatic advance(input real t_now);
        real dt, e, phi;
        dt = t_now - t_last;
        if (dt > 0.0) begin
            for (int k = 0; k < 3; k++)
                z[k] = inv[k][0] * x[0] + inv[k][1] * x[1] + inv[k][2] * x[2];
            for (int k = 0; k < 3; k++) begin
                e = $exp(lambda[k] * dt);
                if (lambda[k] * dt > -1.0e-6 && lambda[k] * dt < 1.0e-6)
                    phi = dt * (1.0 + 0.5 * lambda[k] * dt);
                else
                    phi = (e - 1.0) / lambda[k];
                z[k] = e * z[k] + phi * beta[k] * u;
            end
            for (int i = 0; i < 3; i++)
                x[i] = vec[i][0] * z[0] + vec[i][1] * z[1] + vec[i][2] * z[2];
        end
        t_last = t_now;
        vctrl_cp = x[1];
        vctrl    = x[2];
    endtask

    // Every node at one voltage, as after a long preset
    task automatic set_state(input real v);
        t_last = $realtime * 1.0e-9;
        x[0] = v;
        x[1] = v;
        x[2] = v;
        vctrl_cp = v;
        vctrl    = v;
    endtask

    function automatic real zero_node;
        zero_node = x[0];
    endfunction

    initial begin
        u = 0.0;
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
