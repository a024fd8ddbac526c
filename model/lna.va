// Trimmed UWB LNA between 50 ohm ports: band-shaped gain, cubic term and input noise.

`include "constants.vams"
`include "disciplines.vams"

module lna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical sense, core, highpass, lowpass, slope;

    // One card a trim code, made at one corner from the transistors at that corner. The band
    // shape holds from 2.5 to 9 GHz and the cubic term to about 10 dB below the input intercept.
    // A card says nothing of another corner, and S11 and S22 are those of a matched part.
    parameter real rin = 50.0 from (0:inf);     // ohm
    parameter real rout = 50.0 from (0:inf);    // ohm
    parameter real a1 = 9.0 from (0:inf);       // open-circuit voltage gain ahead of the band shape
    parameter real a3 = 0.0 from [0:inf);       // 1/V^2
    parameter real fhp = 2.5e9 from (0:inf);    // high-pass pole, Hz
    parameter real f0 = 20e9 from (0:inf);      // low-pass resonance, Hz
    parameter real q = 0.5 from (0:inf);
    parameter real vnoise = 0.0 from [0:inf);   // input noise density, V/sqrt(Hz)

    real x, whp, w0;

    analog begin
        whp = `M_TWO_PI * fhp;
        w0 = `M_TWO_PI * f0;

        // INPUT
        I(rfin, vss) <+ V(rfin, vss) / rin;

        // Each internal node is held by a 1 S conductance, so its voltage is the signal.
        I(sense, vss) <+ V(sense, vss) - V(rfin, vss);
        I(sense, vss) <+ white_noise(vnoise * vnoise, "input");

        // CUBIC TERM
        x = V(sense, vss);
        I(core, vss) <+ V(core, vss) - (a1 * x - a3 * x * x * x);

        // HIGH-PASS POLE
        I(highpass, vss) <+ V(highpass, vss) + ddt(V(highpass, vss) - V(core, vss)) / whp;

        // RESONANT LOW-PASS
        I(slope, vss) <+ V(slope, vss) - ddt(V(lowpass, vss)) / w0;
        I(lowpass, vss) <+ V(lowpass, vss) + V(slope, vss) / q + ddt(V(slope, vss)) / w0 - V(highpass, vss);

        // OUTPUT, INVERTED AS THE COMMON EMITTER IS
        I(rfout, vss) <+ (V(rfout, vss) + V(lowpass, vss)) / rout;
    end
endmodule
