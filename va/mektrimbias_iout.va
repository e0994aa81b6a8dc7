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

    // output headroom
    parameter real vsat = 0.1 from (0:inf);

    // supply gate at the rise of core_ok
    parameter real vdd_ok = 2.34;
    parameter real vdd_ok_width = 0.02 from (0:inf);

    real held, x, dt, code_term, temp_term, supply_term, headroom_term, opening, gate;

    analog begin
        // Clamp here, because a ranged parameter out of range crashes ngspice
        held = min(max(code, 0), 63);
        x = held - code_mid;
        dt = $temperature - 273.15 - temp_ref;

        code_term = 1 + step * x + step_curvature * x * x;
        temp_term = 1 + (tc1 + tc1_per_code * x) * dt + (tc2 + tc2_per_code * x) * dt * dt;
        supply_term = 1 + line * (V(vdda, vss) - vdd_ref);

        // Clip the headroom at zero, so iout held above vdda draws no reverse current
        headroom_term = tanh(max(V(vdda, iout), 0) / vsat);

        // supply gate, zero up to vdd_ok
        opening = min(max((V(vdda, vss) - vdd_ok) / vdd_ok_width, 0), 1);
        gate = opening * opening * (3 - 2 * opening);

        I(vdda, iout) <+ i_mid * code_term * temp_term * supply_term * headroom_term * gate;
    end
endmodule
