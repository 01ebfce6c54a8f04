`include "disciplines.vams"
`include "constants.vams"

module hawref(VDD, VSS, EN, FAST, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VREF);
    inout VDD, VSS, EN, FAST, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VREF;
    electrical VDD, VSS, EN, FAST, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VREF;
    electrical elapsed, drive, supply;

    // defaults as taken by the model bench at tt, 27 C, 1.2 V; T is in kelvin,
    // T0 is temp_nominal and x = code - code_nominal

    parameter real temp_nominal = 27 from [-55:150];
    parameter real vdd_nominal = 1.2 from (0:inf);
    parameter real code_nominal = 16 from [0:31];

    // VREF = ptat + ctat + supply and mode terms
    parameter real vref_nominal = 0.5977 from (0:inf);        // VREF(T0, code_nominal, fast, vdd_nominal)
    parameter real ptat_coefficient = 0.792e-3 from [0:inf);  // ptat = (ptat_coefficient T0 + trim terms) T / T0
    parameter real ctat_coefficient = -0.794e-3 from (-inf:0]; // ctat = vref_nominal - ptat_coefficient T0 + ctat_coefficient (T - T0)
    parameter real curvature = -7.2e-8;                       //        + curvature (T - T0)^2
    parameter real trim_step = 2.997e-3 from (0:inf);         // trim terms = trim_step x + trim_bow x^2
    parameter real trim_bow = 0.28e-6;
    parameter real supply_coefficient = -1.46e-3;             // + supply_coefficient (supply - vdd_nominal)
    parameter real mode_shift = -0.86e-3;                     // + mode_shift with FAST low

    // wake-up
    parameter real delay_fast = 134e-9 from (0:inf);          // started = on, delay after EN rises
    parameter real delay_lp = 134e-9 from (0:inf);
    parameter real loop_tau_fast = 112e-9 from (0:inf);       // loop_tau d(drive)/dt + drive = started VREF
    parameter real loop_tau_lp = 1.15e-6 from (0:inf);
    parameter real output_resistance = 39.1e3 from (0:inf);   // VREF = drive into R4 with output_capacitance and the load
    parameter real output_capacitance = 51e-15 from [0:inf);

    // supply path
    parameter real crossover_fast = 762e3 from (0:inf);       // supply = VDD / (1 + s / (2 pi crossover))
    parameter real crossover_lp = 117e3 from (0:inf);
    parameter real supply_gain_open = -0.0846;                // + supply_gain_open (VDD - supply)
    parameter real supply_capacitance = 102e-15 from [0:inf); // from VDD to VREF

    // edges of the smooth switches: pins over about 0.1 V, the delay's end
    // over 4 % of the delay. after EN falls the delay integrator empties twenty
    // times faster than it fills, so a short power-down restarts the whole delay
    parameter real logic_width = 0.05 from (0:inf);
    parameter real threshold_width = 0.02 from (0:0.5];
    parameter real reset_fraction = 0.05 from (0:1];

    analog function real level;
        input v, vdd, width;
        real v, vdd, width;
        level = 0.5 * (1 + tanh((v - 0.5 * vdd) / width));
    endfunction

    real vdd, on, fast, code, kelvin, kelvin_nominal, offset, ptat, ctat, target;
    real delay, elapsed_tau, started, loop_tau, crossover, current;

    analog begin
        vdd = V(VDD, VSS);
        on = level(V(EN, VSS), vdd, logic_width);
        fast = level(V(FAST, VSS), vdd, logic_width);
        code = 16 * level(V(TRIM4, VSS), vdd, logic_width) + 8 * level(V(TRIM3, VSS), vdd, logic_width)
            + 4 * level(V(TRIM2, VSS), vdd, logic_width) + 2 * level(V(TRIM1, VSS), vdd, logic_width)
            + level(V(TRIM0, VSS), vdd, logic_width);

        // level
        kelvin = $temperature;
        kelvin_nominal = temp_nominal + `P_CELSIUS0;
        offset = code - code_nominal;
        ptat = (ptat_coefficient * kelvin_nominal + trim_step * offset + trim_bow * offset * offset)
            * kelvin / kelvin_nominal;
        ctat = vref_nominal - ptat_coefficient * kelvin_nominal + ctat_coefficient * (kelvin - kelvin_nominal)
            + curvature * (kelvin - kelvin_nominal) * (kelvin - kelvin_nominal);
        target = ptat + ctat + mode_shift * (1 - fast);

        // delay: V(elapsed) rises toward 2 and crosses 1 after ln 2 of its time constant
        delay = fast * delay_fast + (1 - fast) * delay_lp;
        elapsed_tau = (reset_fraction + on * (1 - reset_fraction)) * delay / ln(2);
        I(elapsed) <+ V(elapsed) - 2 * on + elapsed_tau * ddt(V(elapsed));
        started = on * 0.5 * (1 + tanh((V(elapsed) - 1) / threshold_width));

        // closed loop
        loop_tau = fast * loop_tau_fast + (1 - fast) * loop_tau_lp;
        I(drive) <+ V(drive) - started * target + loop_tau * ddt(V(drive));

        // supply as far as the loop follows it
        crossover = fast * crossover_fast + (1 - fast) * crossover_lp;
        I(supply) <+ V(supply) - vdd + ddt(V(supply)) / (2 * `M_PI * crossover);

        // output branch into R4
        current = (V(drive) + started * (supply_coefficient * (V(supply) - vdd_nominal)
            + supply_gain_open * (vdd - V(supply)))) / output_resistance;
        I(VDD, VREF) <+ current + ddt(supply_capacitance * V(VDD, VREF));
        I(VREF, VSS) <+ V(VREF, VSS) / output_resistance + ddt(output_capacitance * V(VREF, VSS));
    end
endmodule
