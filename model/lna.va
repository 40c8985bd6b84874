`include "disciplines.vams"
`include "constants.vams"

module lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical m, g, x, tank;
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

    real v, w1;

    analog begin
        w1 = 2 * `M_PI * f1;

        // input impedance
        I(rfin, m) <+ V(rfin, m) / r_in;
        I(rfin, m) <+ white_noise(pow(e_n / r_in, 2), "input");
        V(m, g) <+ l_in * ddt(I(m, g));
        I(g) <+ c_in * ddt(V(g));

        // cubic transconductor into a unit resistor resonating at f1
        v = V(g);
        I(x) <+ -(v - k3 * v * v * v);
        I(x) <+ V(x) + q1 / w1 * ddt(V(x));
        V(interstage_l) <+ 1 / (q1 * w1) * ddt(I(interstage_l));

        // gain into the output tank
        I(tank) <+ -gm * V(x);
        I(tank) <+ g_tank * V(tank) + c_tank * ddt(V(tank));
        V(tank_l) <+ l_tank * ddt(I(tank_l));

        // tap to the output pin
        I(tank, rfout) <+ c_a * ddt(V(tank, rfout));
        I(rfout) <+ c_b * ddt(V(rfout));
        I(rfout) <+ white_noise(pow(i_n, 2), "output");
    end
endmodule
