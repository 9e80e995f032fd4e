`include "disciplines.vams"
`include "constants.vams"

module vco_behav(VDD, VSS, VTUNE, S5, S4, S3, S2, S1, S0, FDIV);
    inout VDD, VSS;
    input VTUNE, S5, S4, S3, S2, S1, S0;
    output FDIV;
    electrical VDD, VSS, VTUNE, S5, S4, S3, S2, S1, S0, FDIV;

    // tuning curve of one band, a cubic about vcentre
    parameter real f0 = 3.2e9 from (0:inf);
    parameter real vcentre = 0.6;
    parameter real k1 = 170e6;
    parameter real k2 = 0;
    parameter real k3 = 0;

    // vco edge to fdiv edge through the divide-by-four and the divide-by-P
    parameter real delay = 0 from [0:inf);
    parameter real phase0 = 0;
    parameter real sharpness = 10 from (0:inf);
    parameter real rout = 100 from (0:inf);

    analog function real bit;
        input level, supply;
        real level, supply;
        bit = 0.5*(1 + tanh(40*(level - 0.5*supply)));
    endfunction

    real supply, dv, frequency, cycles, target, lead;

    analog begin
        supply = V(VDD, VSS);
        dv = V(VTUNE, VSS) - vcentre;
        frequency = f0 + dv*(k1 + dv*(k2 + dv*k3));

        // phase in divide-by-four cycles; idt drops its initial value in transient, so phase0 is added outside
        cycles = phase0 + idt(frequency/4, 0);

        // the counter's next edge, modulo 64 cycles
        target = 32*bit(V(S5, VSS), supply) + 16*bit(V(S4, VSS), supply) + 8*bit(V(S3, VSS), supply)
               + 4*bit(V(S2, VSS), supply) + 2*bit(V(S1, VSS), supply) + bit(V(S0, VSS), supply);
        lead = cycles - target - delay*frequency/4;
        lead = lead - 64*floor(lead/64 + 0.5);

        I(FDIV, VSS) <+ (V(FDIV, VSS) - 0.5*supply*(1 + tanh(sharpness*lead)))/rout;
    end
endmodule
