// Phase-integrating ring oscillator
`include "disciplines.vams"
`include "constants.vams"

module vco(vctrl, out, div, phase);
    input vctrl;
    output out, div, phase;
    electrical vctrl, out, div, phase;

    parameter real vdd = 0.7 from (0:inf);
    parameter real f0 = 3.08e9 from (0:inf);
    parameter real v0 = 0.35;
    parameter real kvco = 3.5e9 from (0:inf);
    parameter real n = 8 from [1:inf);
    parameter real fmin = 2.6e9 from (0:inf);
    parameter real fmax = 3.9e9 from (0:inf);
    parameter real phase0 = 0;
    parameter real sharpness = 10 from (0:inf);

    real freq;

    analog begin
        // clamp at the limiter's floor and ceiling
        freq = min(max(f0 + kvco * (V(vctrl) - v0), fmin), fmax);

        // integrate phase in cycles
        // Add phase0 outside idt because OpenVAF applies the initial condition of idt only at the operating point.
        V(phase) <+ phase0 + idt(freq, 0);

        // shape both outputs from the phase
        // Each output crosses vdd/2 exactly where the sine does, so the edge times do not depend on sharpness.
        V(out) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * V(phase))));
        V(div) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * V(phase) / n)));
    end
endmodule
