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

    real held, x, dt, code_term, temp_term, supply_term;

    analog begin
        // Clamp here, because a ranged parameter out of range crashes ngspice
        held = min(max(code, 0), 63);
        x = held - code_mid;
        dt = $temperature - 273.15 - temp_ref;

        code_term = 1 + step * x + step_curvature * x * x;
        temp_term = 1 + (tc1 + tc1_per_code * x) * dt + (tc2 + tc2_per_code * x) * dt * dt;
        supply_term = 1 + line * (V(vdda, vss) - vdd_ref);

        I(vdda, iout) <+ i_mid * code_term * temp_term * supply_term;
    end
endmodule
