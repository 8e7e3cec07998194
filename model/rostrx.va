// Behavioural model of the rostrx macro between com and ant, both modes.

`include "constants.vams"
`include "disciplines.vams"

// The two ports are differential, port 1 at com and port 2 at ant. With
// v1 = V(com_p, com_n) and v2 = V(ant_p, ant_n), each mode is a
// short-circuit admittance matrix
//
//   i1 = y1 v1 + y12 v2
//   i2 = y21 v1 + y2 v2
//
// whose forward term (y21 in TX, y12 in RX) is
//
//   y = H2(s) isat F(gm A(s) H1(s) v / isat)
//   F(u) = tanh(u) + kpm / (2 pi f0) d/dt (u - tanh(u))
//
// with H1 and H2 unit-peak resonators and A a first-order all-pass that sets
// the phase at f0. The reverse term is g + s c. Each port is
//
//   y = g + s c + gl / (1 + s tau_port)
//
// a conductance, a capacitance and a lossy inductive branch of Q 30 at f0.
// The branch takes the place of a negative capacitance, which would make the
// model unstable in a transient run. Every parameter is fitted at one corner
// by the model bench.

module rostrx(com_p, com_n, ant_p, ant_n, mode);
    inout com_p, com_n, ant_p, ant_n;
    input mode;
    electrical com_p, com_n, ant_p, ant_n, mode;

    // MODE
    parameter real vmode = 0.6;            // TX above, RX below, V to ground
    parameter real vedge = 0.02 from (0:inf);
    parameter real f0 = 28e9 from (0:inf);  // reference of the AM-PM term
    parameter real gcm = 1e-6 from [0:inf); // each terminal to ground, holds the common mode
    parameter real tau_port = 1.705e-10 from (0:inf);

    // TX FORWARD, COM TO ANT
    parameter real tx_gm = 0.1;
    parameter real tx_f1 = 28e9 from (0:inf);
    parameter real tx_q1 = 4 from (0:inf);
    parameter real tx_f2 = 28e9 from (0:inf);
    parameter real tx_q2 = 4 from (0:inf);
    parameter real tx_tau = 1e-13 from (0:inf);
    parameter real tx_isat = 0.01 from (0:inf);
    parameter real tx_kpm = 0;

    // TX REVERSE AND PORTS
    parameter real tx_grev = 0;
    parameter real tx_crev = 0;
    parameter real tx_gcom = 0.01 from (0:inf);
    parameter real tx_ccom = 0 from [0:inf);
    parameter real tx_glcom = 0 from [0:inf);
    parameter real tx_gant = 0.01 from (0:inf);
    parameter real tx_cant = 0 from [0:inf);
    parameter real tx_glant = 0 from [0:inf);

    // RX FORWARD, ANT TO COM
    parameter real rx_gm = 0.1;
    parameter real rx_f1 = 28e9 from (0:inf);
    parameter real rx_q1 = 4 from (0:inf);
    parameter real rx_f2 = 28e9 from (0:inf);
    parameter real rx_q2 = 4 from (0:inf);
    parameter real rx_tau = 1e-13 from (0:inf);
    parameter real rx_isat = 0.01 from (0:inf);
    parameter real rx_kpm = 0;

    // RX REVERSE AND PORTS
    parameter real rx_grev = 0;
    parameter real rx_crev = 0;
    parameter real rx_gcom = 0.01 from (0:inf);
    parameter real rx_ccom = 0 from [0:inf);
    parameter real rx_glcom = 0 from [0:inf);
    parameter real rx_gant = 0.01 from (0:inf);
    parameter real rx_cant = 0 from [0:inf);
    parameter real rx_glant = 0 from [0:inf);

    real tx, v1, v2;
    real tx_res, tx_lin, tx_sat, tx_fwd;
    real rx_res, rx_lin, rx_sat, rx_fwd;
    real g1, c1, gl1, g2, c2, gl2;

    analog begin
        tx = 0.5 * (1.0 + tanh((V(mode) - vmode) / vedge));
        v1 = V(com_p, com_n);
        v2 = V(ant_p, ant_n);

        // TX CHAIN
        // Resonators are written in s/w so that the coefficients stay near 1.
        tx_res = laplace_nd(v1,
                     {0.0, 1.0 / (`M_TWO_PI * tx_f1 * tx_q1)},
                     {1.0, 1.0 / (`M_TWO_PI * tx_f1 * tx_q1), 1.0 / pow(`M_TWO_PI * tx_f1, 2)});
        // The all-pass is written as 2/(1 + s tau) - 1, because laplace_nd
        // drops the top numerator coefficient when both orders are equal.
        tx_lin = tx_gm * (2.0 * laplace_nd(tx_res, {1.0}, {1.0, tx_tau}) - tx_res);
        tx_sat = tx_isat * tanh(tx_lin / tx_isat);
        tx_sat = tx_sat + tx_kpm / (`M_TWO_PI * f0) * ddt(tx_lin - tx_sat);
        tx_fwd = laplace_nd(tx_sat,
                     {0.0, 1.0 / (`M_TWO_PI * tx_f2 * tx_q2)},
                     {1.0, 1.0 / (`M_TWO_PI * tx_f2 * tx_q2), 1.0 / pow(`M_TWO_PI * tx_f2, 2)});

        // RX CHAIN
        rx_res = laplace_nd(v2,
                     {0.0, 1.0 / (`M_TWO_PI * rx_f1 * rx_q1)},
                     {1.0, 1.0 / (`M_TWO_PI * rx_f1 * rx_q1), 1.0 / pow(`M_TWO_PI * rx_f1, 2)});
        rx_lin = rx_gm * (2.0 * laplace_nd(rx_res, {1.0}, {1.0, rx_tau}) - rx_res);
        rx_sat = rx_isat * tanh(rx_lin / rx_isat);
        rx_sat = rx_sat + rx_kpm / (`M_TWO_PI * f0) * ddt(rx_lin - rx_sat);
        rx_fwd = laplace_nd(rx_sat,
                     {0.0, 1.0 / (`M_TWO_PI * rx_f2 * rx_q2)},
                     {1.0, 1.0 / (`M_TWO_PI * rx_f2 * rx_q2), 1.0 / pow(`M_TWO_PI * rx_f2, 2)});

        // PORTS
        g1 = tx * tx_gcom + (1.0 - tx) * rx_gcom;
        c1 = tx * tx_ccom + (1.0 - tx) * rx_ccom;
        gl1 = tx * tx_glcom + (1.0 - tx) * rx_glcom;
        g2 = tx * tx_gant + (1.0 - tx) * rx_gant;
        c2 = tx * tx_cant + (1.0 - tx) * rx_cant;
        gl2 = tx * tx_glant + (1.0 - tx) * rx_glant;

        I(com_p, com_n) <+ g1 * v1 + ddt(c1 * v1) + laplace_nd(gl1 * v1, {1.0}, {1.0, tau_port})
                           + tx * (tx_grev * v2 + tx_crev * ddt(v2))
                           + (1.0 - tx) * rx_fwd;
        I(ant_p, ant_n) <+ g2 * v2 + ddt(c2 * v2) + laplace_nd(gl2 * v2, {1.0}, {1.0, tau_port})
                           + tx * tx_fwd
                           + (1.0 - tx) * (rx_grev * v1 + rx_crev * ddt(v1));

        // COMMON MODE
        I(com_p) <+ gcm * V(com_p);
        I(com_n) <+ gcm * V(com_n);
        I(ant_p) <+ gcm * V(ant_p);
        I(ant_n) <+ gcm * V(ant_n);
    end
endmodule
