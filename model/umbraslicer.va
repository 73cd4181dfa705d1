// umbraslicer behavioural model

`include "disciplines.vams"

module umbraslicer(pad, vref, out, en, cal, trim4, trim3, trim2, trim1, trim0, vdd, vss);
    inout pad, vref, out, en, cal, trim4, trim3, trim2, trim1, trim0, vdd, vss;
    electrical pad, vref, out, en, cal, trim4, trim3, trim2, trim1, trim0, vdd, vss;
    electrical stage;

    // offset and trim
    parameter real offset = 0.0;                    // trip point less vref at code 0, half units off (V)
    parameter real step_plus = 2e-3 from (0:inf);   // trip point rise of one code of sign 1 (V)
    parameter real step_minus = 2e-3 from (0:inf);  // trip point fall of one code of sign 0 (V)
    parameter real half_plus = 0.5 from [0:inf);    // sourcing half unit while cal is low (steps of sign 1)
    parameter real half_minus = 0.5 from [0:inf);   // sinking half unit while cal is low (steps of sign 0)

    // gain
    parameter real gain = 300 from (1:inf);         // out against pad at the trip point
    parameter real stage_gain = 20 from (1:inf);    // stage against pad at the trip point

    // delay
    parameter real tau = 50e-12 from (0:inf);       // stage capacitance over its transconductance (s)
    parameter real rout = 2e3 from (0:inf);         // output resistance into the load (ohm)

    // widths of the logic threshold and of the stage's rails
    parameter real vlogic = 0.02 from (0:inf);      // V
    parameter real vrail = 0.01 from (0:inf);       // V

    real supply, awake, calibrating, positive, magnitude, rise, fall, trip, sensed, overdrive, rail, clamp, width, target;

    analog function real high;
        input x, spread;
        real x, spread;
        begin
            high = 0.5*(1 + tanh(x/spread));
        end
    endfunction

    analog begin
        // supply, kept off zero for the first Newton steps
        supply = sqrt(V(vdd, vss)*V(vdd, vss) + 1e-6);

        // controls as logic levels at vdd/2
        awake = high(V(en, vss) - supply/2, vlogic);
        calibrating = high(V(cal, vss) - supply/2, vlogic);
        positive = high(V(trim4, vss) - supply/2, vlogic);
        magnitude = 8*high(V(trim3, vss) - supply/2, vlogic) + 4*high(V(trim2, vss) - supply/2, vlogic)
                    + 2*high(V(trim1, vss) - supply/2, vlogic) + high(V(trim0, vss) - supply/2, vlogic);

        // trip point, each side with its own step and half unit, the half units only while cal is low
        rise = step_plus*(magnitude + half_plus*(1 - calibrating));
        fall = step_minus*(magnitude + half_minus*(1 - calibrating));
        trip = V(vref, vss) + offset + positive*rise - (1 - positive)*fall;

        // input mux, the pad only while awake and not calibrating
        sensed = V(vref, vss) + awake*(1 - calibrating)*V(pad, vref);
        overdrive = sensed - trip;

        // stage, a transconductance into its capacitance and output conductance, with soft rails at +-vdd/2
        rail = supply/2;
        clamp = vrail*(limexp((V(stage, vss) - rail)/vrail) - limexp((-V(stage, vss) - rail)/vrail));
        I(stage, vss) <+ ddt(tau*V(stage, vss)) - overdrive + V(stage, vss)/stage_gain + clamp;

        // output inverter with the sleep clamp, through rout into the load
        width = supply*stage_gain/(2*gain);
        target = awake*supply*high(V(stage, vss), width);
        I(out, vss) <+ (V(out, vss) - target)/rout;
    end
endmodule
