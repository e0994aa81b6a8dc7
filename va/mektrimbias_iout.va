// mektrimbias output current model

`include "disciplines.vams"

module mektrimbias_iout(vdda, vss, iout);
    inout vdda, vss, iout;
    electrical vdda, vss, iout;

    // trim code, held after calibration
    (* type = "instance" *) parameter real code = 32;

    // code term about mid code
    parameter real i_mid = 10e-6;
    parameter real code_mid = 32;
    parameter real step = 0.0085;
    parameter real step_curvature = 0;

    // temperature term about 27 C, its slope moving with the code
    parameter real temp_ref = 27;
    parameter real tc1 = 0;
    parameter real tc2 = 0;
    parameter real tc1_per_code = 0;
    parameter real tc2_per_code = 0;

    // supply term about the calibration supply
    parameter real vdd_ref = 3.3;
    parameter real line = 0;

    // rise below the lowest specified supply, towards a pole under the collapse
    parameter real vdd_low = 2.7;
    parameter real low_rise = 0;
    parameter real vdd_pole = 1.8;

    // output headroom
    parameter real vsat = 0.1 from (0:inf);

    // supply gate at the collapse of the core
    parameter real vdd_collapse = 2.0;
    parameter real collapse_width = 0.02 from (0:inf);

    real held, x, dt, supply, code_term, temp_term, supply_term, low_term, headroom_term, opening, gate;

    analog begin
        // Clamp here, because a ranged parameter out of range crashes ngspice
        held = min(max(code, 0), 63);
        x = held - code_mid;
        dt = $temperature - 273.15 - temp_ref;

        code_term = 1 + step * x + step_curvature * x * x;
        temp_term = 1 + (tc1 + tc1_per_code * x) * dt + (tc2 + tc2_per_code * x) * dt * dt;
        supply_term = 1 + line * (V(vdda, vss) - vdd_ref);

        // Hold the low term at its collapse value below vdd_collapse, where the
        // gate is shut, so it never reaches the pole
        supply = max(V(vdda, vss), vdd_collapse);
        low_term = 1 + low_rise * max(vdd_low - supply, 0) / (supply - vdd_pole);

        // Clip the headroom at zero, so iout held above vdda draws no reverse current
        headroom_term = tanh(max(V(vdda, iout), 0) / vsat);

        // supply gate, zero up to vdd_collapse
        opening = min(max((V(vdda, vss) - vdd_collapse) / collapse_width, 0), 1);
        gate = opening * opening * (3 - 2 * opening);

        I(vdda, iout) <+ i_mid * code_term * temp_term * supply_term * low_term * headroom_term * gate;
    end
endmodule
