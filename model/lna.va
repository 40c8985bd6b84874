`include "disciplines.vams"
`include "constants.vams"

module lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical m, g, x, tank, bypass;
    branch (x) interstage_l;
    branch (tank) tank_l;

    // input: r_in + j w l_in + 1 / (j w c_in) at the pin
    parameter real r_in = 50 from (0:inf);
    parameter real l_in = 1e-9 from [0:inf);
    parameter real c_in = 1e-12 from (0:inf);

    // forward: i = gm (v - k3 v^3) with v across c_in, shaped by a resonator of centre f1 and quality q1
    parameter real gm = 20e-3 from [0:inf);
    parameter real k3 = 0;
    parameter real f1 = 2.44e9 from (0:inf);
    parameter real q1 = 1 from (0:inf);

    // output tank, tapped to the pin by c_a in series and c_b to ground
    parameter real g_tank = 1e-3 from [0:inf);
    parameter real c_tank = 100e-15 from [0:inf);
    parameter real l_tank = 10e-9 from (0:inf);
    parameter real c_a = 400e-15 from (0:inf);
    parameter real c_b = 800e-15 from [0:inf);

    // white noise: voltage in series with the input, current at the output pin
    parameter real e_n = 0 from [0:inf);
    parameter real i_n = 0 from [0:inf);

    // gain mode: 1 high, 0 low, where the transconductor is off and a series r_bypass, c_bypass joins rfin to the tank
    parameter integer gain = 1 from [0:1];
    parameter real r_bypass = 100 from (0:inf);
    parameter real c_bypass = 1e-12 from (0:inf);

    real v, w1, high, low;

    analog begin
        w1 = 2 * `M_PI * f1;

        // OpenVAF drops a ddt contribution under an if on a parameter, so the mode weighs each contribution instead.
        high = gain;
        low = 1 - gain;

        // input impedance
        I(rfin, m) <+ V(rfin, m) / r_in;
        I(rfin, m) <+ white_noise(high * pow(e_n / r_in, 2) + low * 4 * `P_K * $temperature / r_in, "input");
        V(m, g) <+ l_in * ddt(I(m, g));
        I(g) <+ c_in * ddt(V(g));

        // cubic transconductor into a unit resistor resonating at f1
        v = V(g);
        I(x) <+ -(v - k3 * v * v * v);
        I(x) <+ V(x) + q1 / w1 * ddt(V(x));
        V(interstage_l) <+ 1 / (q1 * w1) * ddt(I(interstage_l));

        // gain into the output tank
        I(tank) <+ -high * gm * V(x);
        I(tank) <+ g_tank * V(tank) + c_tank * ddt(V(tank));
        V(tank_l) <+ l_tank * ddt(I(tank_l));

        // tap to the output pin
        I(tank, rfout) <+ c_a * ddt(V(tank, rfout));
        I(rfout) <+ c_b * ddt(V(rfout));
        I(rfout) <+ white_noise(high * pow(i_n, 2), "output");

        // passive bypass in low gain, where each resistance makes its own thermal noise
        I(rfin, bypass) <+ V(rfin, bypass) / r_bypass;
        I(rfin, bypass) <+ white_noise(low * 4 * `P_K * $temperature / r_bypass, "bypass");
        I(bypass, tank) <+ low * c_bypass * ddt(V(bypass, tank));
        I(tank) <+ white_noise(low * 4 * `P_K * $temperature * g_tank, "tank");
    end
endmodule
