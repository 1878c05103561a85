// SENBAL behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Take a parameter from the range that the pin selects
`define RANGE(high, low) (select * (high) + (1 - select) * (low))

module senbal_va(rfin, outp, outn, range, vdd, vss);
inout rfin, outp, outn, range, vdd, vss;
electrical rfin, outp, outn, range, vdd, vss;
electrical x, highpass_1, highpass_2, pole_1, pole_2;
electrical supply_1, supply_2, supply_3, supply_4, supply_5, supply_6, supply_7, supply_8, supply_9, supply_10, supply_11, supply_12, supply_13, supply_14, supply_15, supply_16;

// Range pin
parameter real r_pullup = 1.2e6 from (0:inf);          // ohm, an open pin reads high
parameter real v_select_width = 0.05 from (0:inf);     // V, width of the change-over about vdd/2

// Input: the coupling capacitor, then a conductance and a capacitance at node x
parameter real c_couple_high = 16e-12 from (0:inf);    // F
parameter real g_in_high = 19.5e-3 from (0:inf);       // S
parameter real c_in_high = 0.82e-12 from [0:inf);      // F
parameter real c_couple_low = 16e-12 from (0:inf);
parameter real g_in_low = 19.5e-3 from (0:inf);
parameter real c_in_low = 0.82e-12 from [0:inf);

// Differential gain from rfin to the open-circuit output, with its high-pass corners and poles
parameter real gain_high = 11.3;                       // V/V
parameter real f_highpass_1_high = 9e6 from (0:inf);   // Hz
parameter real f_highpass_2_high = 190e6 from (0:inf); // Hz
parameter real f_pole_1_high = 3.3e9 from (0:inf);     // Hz
parameter real f_pole_2_high = 3.3e9 from (0:inf);     // Hz
parameter real gain_low = 5.9;
parameter real f_highpass_1_low = 9e6 from (0:inf);
parameter real f_highpass_2_low = 190e6 from (0:inf);
parameter real f_pole_1_low = 5e9 from (0:inf);
parameter real f_pole_2_low = 5e9 from (0:inf);

// Cubic term, -v^3 / (3 v_limit^2) at rfin, from IIP3 (the input tone amplitude at IIP3 is 2 v_limit)
parameter real v_limit_high = 0.07 from (0:inf);       // V
parameter real v_limit_low = 0.1 from (0:inf);         // V

// Outputs
parameter real v_common_high = 0.39;                   // V
parameter real r_out_high = 20 from (0:inf);           // ohm, each output
parameter real v_common_low = 0.39;
parameter real r_out_low = 20 from (0:inf);

// Supply current
parameter real i_supply_high = 15.4e-3;                // A
parameter real i_supply_low = 15.5e-3;                 // A

// Supply coupling to the differential output, as first-order high-pass sections at fixed frequencies
parameter real f_supply_1 = 5e+05 from (0:inf);        // Hz
parameter real f_supply_2 = 9.676e+05 from (0:inf);    // Hz
parameter real f_supply_3 = 1.873e+06 from (0:inf);    // Hz
parameter real f_supply_4 = 3.624e+06 from (0:inf);    // Hz
parameter real f_supply_5 = 7.013e+06 from (0:inf);    // Hz
parameter real f_supply_6 = 1.357e+07 from (0:inf);    // Hz
parameter real f_supply_7 = 2.627e+07 from (0:inf);    // Hz
parameter real f_supply_8 = 5.083e+07 from (0:inf);    // Hz
parameter real f_supply_9 = 9.837e+07 from (0:inf);    // Hz
parameter real f_supply_10 = 1.904e+08 from (0:inf);   // Hz
parameter real f_supply_11 = 3.684e+08 from (0:inf);   // Hz
parameter real f_supply_12 = 7.129e+08 from (0:inf);   // Hz
parameter real f_supply_13 = 1.38e+09 from (0:inf);    // Hz
parameter real f_supply_14 = 2.67e+09 from (0:inf);    // Hz
parameter real f_supply_15 = 5.167e+09 from (0:inf);   // Hz
parameter real f_supply_16 = 1e+10 from (0:inf);       // Hz

// Residue of each section, V/V
parameter real supply_high_1 = 0;
parameter real supply_high_2 = 0;
parameter real supply_high_3 = 0;
parameter real supply_high_4 = 0;
parameter real supply_high_5 = 0;
parameter real supply_high_6 = 0;
parameter real supply_high_7 = 0;
parameter real supply_high_8 = 0;
parameter real supply_high_9 = 0;
parameter real supply_high_10 = 0;
parameter real supply_high_11 = 0;
parameter real supply_high_12 = 0;
parameter real supply_high_13 = 0;
parameter real supply_high_14 = 0;
parameter real supply_high_15 = 0;
parameter real supply_high_16 = 0;
parameter real supply_low_1 = 0;
parameter real supply_low_2 = 0;
parameter real supply_low_3 = 0;
parameter real supply_low_4 = 0;
parameter real supply_low_5 = 0;
parameter real supply_low_6 = 0;
parameter real supply_low_7 = 0;
parameter real supply_low_8 = 0;
parameter real supply_low_9 = 0;
parameter real supply_low_10 = 0;
parameter real supply_low_11 = 0;
parameter real supply_low_12 = 0;
parameter real supply_low_13 = 0;
parameter real supply_low_14 = 0;
parameter real supply_low_15 = 0;
parameter real supply_low_16 = 0;

real select, u, v_in, v_highpass, v_differential, ripple, supply_out;

analog begin

    // Select the range
    I(vdd, range) <+ V(vdd, range) / r_pullup;
    select = 0.5 * (1 + tanh((V(range, vss) - 0.5 * V(vdd, vss)) / v_select_width));

    // Load the input
    I(rfin, x) <+ `RANGE(c_couple_high, c_couple_low) * ddt(V(rfin, x));
    I(x, vss) <+ `RANGE(g_in_high, g_in_low) * V(x, vss) + `RANGE(c_in_high, c_in_low) * ddt(V(x, vss));

    // Compress at the input
    u = `RANGE(v_limit_high, v_limit_low);
    v_in = u * tanh(V(rfin, vss) / u);

    // Filter the signal path, two high-pass corners then two poles
    I(highpass_1) <+ V(highpass_1) - v_in + ddt(V(highpass_1)) / (`M_TWO_PI * `RANGE(f_highpass_1_high, f_highpass_1_low));
    v_highpass = v_in - V(highpass_1);
    I(highpass_2) <+ V(highpass_2) - v_highpass + ddt(V(highpass_2)) / (`M_TWO_PI * `RANGE(f_highpass_2_high, f_highpass_2_low));
    v_highpass = v_highpass - V(highpass_2);
    I(pole_1) <+ V(pole_1) - v_highpass + ddt(V(pole_1)) / (`M_TWO_PI * `RANGE(f_pole_1_high, f_pole_1_low));
    I(pole_2) <+ V(pole_2) - V(pole_1) + ddt(V(pole_2)) / (`M_TWO_PI * `RANGE(f_pole_2_high, f_pole_2_low));
    v_differential = `RANGE(gain_high, gain_low) * V(pole_2);

    // Couple the supply ripple
    ripple = V(vdd, vss);
    I(supply_1) <+ V(supply_1) - ripple + ddt(V(supply_1)) / (`M_TWO_PI * f_supply_1);
    I(supply_2) <+ V(supply_2) - ripple + ddt(V(supply_2)) / (`M_TWO_PI * f_supply_2);
    I(supply_3) <+ V(supply_3) - ripple + ddt(V(supply_3)) / (`M_TWO_PI * f_supply_3);
    I(supply_4) <+ V(supply_4) - ripple + ddt(V(supply_4)) / (`M_TWO_PI * f_supply_4);
    I(supply_5) <+ V(supply_5) - ripple + ddt(V(supply_5)) / (`M_TWO_PI * f_supply_5);
    I(supply_6) <+ V(supply_6) - ripple + ddt(V(supply_6)) / (`M_TWO_PI * f_supply_6);
    I(supply_7) <+ V(supply_7) - ripple + ddt(V(supply_7)) / (`M_TWO_PI * f_supply_7);
    I(supply_8) <+ V(supply_8) - ripple + ddt(V(supply_8)) / (`M_TWO_PI * f_supply_8);
    I(supply_9) <+ V(supply_9) - ripple + ddt(V(supply_9)) / (`M_TWO_PI * f_supply_9);
    I(supply_10) <+ V(supply_10) - ripple + ddt(V(supply_10)) / (`M_TWO_PI * f_supply_10);
    I(supply_11) <+ V(supply_11) - ripple + ddt(V(supply_11)) / (`M_TWO_PI * f_supply_11);
    I(supply_12) <+ V(supply_12) - ripple + ddt(V(supply_12)) / (`M_TWO_PI * f_supply_12);
    I(supply_13) <+ V(supply_13) - ripple + ddt(V(supply_13)) / (`M_TWO_PI * f_supply_13);
    I(supply_14) <+ V(supply_14) - ripple + ddt(V(supply_14)) / (`M_TWO_PI * f_supply_14);
    I(supply_15) <+ V(supply_15) - ripple + ddt(V(supply_15)) / (`M_TWO_PI * f_supply_15);
    I(supply_16) <+ V(supply_16) - ripple + ddt(V(supply_16)) / (`M_TWO_PI * f_supply_16);
    supply_out = 0;
    supply_out = supply_out + `RANGE(supply_high_1, supply_low_1) * (ripple - V(supply_1));
    supply_out = supply_out + `RANGE(supply_high_2, supply_low_2) * (ripple - V(supply_2));
    supply_out = supply_out + `RANGE(supply_high_3, supply_low_3) * (ripple - V(supply_3));
    supply_out = supply_out + `RANGE(supply_high_4, supply_low_4) * (ripple - V(supply_4));
    supply_out = supply_out + `RANGE(supply_high_5, supply_low_5) * (ripple - V(supply_5));
    supply_out = supply_out + `RANGE(supply_high_6, supply_low_6) * (ripple - V(supply_6));
    supply_out = supply_out + `RANGE(supply_high_7, supply_low_7) * (ripple - V(supply_7));
    supply_out = supply_out + `RANGE(supply_high_8, supply_low_8) * (ripple - V(supply_8));
    supply_out = supply_out + `RANGE(supply_high_9, supply_low_9) * (ripple - V(supply_9));
    supply_out = supply_out + `RANGE(supply_high_10, supply_low_10) * (ripple - V(supply_10));
    supply_out = supply_out + `RANGE(supply_high_11, supply_low_11) * (ripple - V(supply_11));
    supply_out = supply_out + `RANGE(supply_high_12, supply_low_12) * (ripple - V(supply_12));
    supply_out = supply_out + `RANGE(supply_high_13, supply_low_13) * (ripple - V(supply_13));
    supply_out = supply_out + `RANGE(supply_high_14, supply_low_14) * (ripple - V(supply_14));
    supply_out = supply_out + `RANGE(supply_high_15, supply_low_15) * (ripple - V(supply_15));
    supply_out = supply_out + `RANGE(supply_high_16, supply_low_16) * (ripple - V(supply_16));
    v_differential = v_differential + supply_out;

    // Drive the outputs
    I(outp, vss) <+ (V(outp, vss) - `RANGE(v_common_high, v_common_low) - 0.5 * v_differential) / `RANGE(r_out_high, r_out_low);
    I(outn, vss) <+ (V(outn, vss) - `RANGE(v_common_high, v_common_low) + 0.5 * v_differential) / `RANGE(r_out_high, r_out_low);

    // Draw the supply current
    I(vdd, vss) <+ `RANGE(i_supply_high, i_supply_low);

end

endmodule
