// ==============================================================================
// gurna_lna.va   GURNA receive channel, behavioural model
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module gurna_lna(vdd, vss, in, outp, outn, low_range, blank, ibias);
    inout vdd, vss, in, outp, outn, low_range, blank, ibias;
    electrical vdd, vss, in, outp, outn, low_range, blank, ibias;

    // Internal nodes, each on a 1 S conductance to vss, so that its voltage
    // equals the current forced into it
    electrical gate, drive, lag;

    // --------------------------------------------------------------------------
    // Parameters
    // --------------------------------------------------------------------------

    // input pin
    parameter real cin           = 1.0e-12 from [0:inf);   // F    pin capacitance to vss
    parameter real cin2_high     = 0.0;                    // F/V  second-order pin charge, high range
    parameter real cin2_low      = 0.0;                    // F/V  the same in the low range
    parameter real rin           = 1.1e6   from (0:inf);   // Ohm  bias resistor from the pin to its bias level
    parameter real vin_bias      = 0.9;                    // V    bias level of the pin above vss

    // coupling high pass and transconductance
    parameter real fc            = 20e3    from (0:inf);   // Hz   corner of Cc with the gate network
    parameter real fp            = 300e6   from (0:inf);   // Hz   pole of the transconductance
    parameter real gm_high       = 0.74e-3;                // S    short-circuit transconductance, (ip - in) / 2 per pin volt, high range
    parameter real gm_low        = 0.74e-3;                // S    the same at the low range's output common mode

    // second-order term: a direct part, a part through the lag and a
    // derivative part, which reads k2d at a tone of fd
    parameter real k2_high       = 0.0;                    // 1/V  direct part, relative to the first order, high range
    parameter real k2_low        = 0.0;                    // 1/V  the same in the low range
    parameter real k2m_high      = 0.0;                    // 1/V  lagged part, high range
    parameter real k2m_low       = 0.0;                    // 1/V  the same in the low range
    parameter real k2d_high      = 0.0;                    // 1/V  derivative part at fd, high range
    parameter real k2d_low       = 0.0;                    // 1/V  the same in the low range
    parameter real fm_high       = 5e6     from (0:inf);   // Hz   corner of the lag, high range
    parameter real fm_low        = 5e6     from (0:inf);   // Hz   the same in the low range
    localparam real fd           = 10e6;                   // Hz   tone at which the derivative part reads k2d

    // load per side
    parameter real rcore_high    = 33e3    from (0:inf);   // Ohm  core output resistance per side, noiseless here, high range
    parameter real rcore_low     = 28e3    from (0:inf);   // Ohm  the same at the low range's output common mode
    parameter real ravg          = 6.2e3   from (0:inf);   // Ohm  averaging resistors per side, thermal noise
    parameter real cload_high    = 0.2e-12 from [0:inf);   // F    capacitance per side to vss, wires included, high range
    parameter real cload_low     = 150e-15 from [0:inf);   // F    the same with the shunt closed
    parameter real vocm_high     = 0.7;                    // V    output common mode, high range
    parameter real vocm_low      = 0.66;                   // V    output common mode, low range

    // range shunt
    parameter real rshunt        = 7.2e3   from (0:inf);   // Ohm  differential resistance of the closed shunt
    parameter real roff          = 1e9     from (0:inf);   // Ohm  differential resistance of the open shunt
    parameter real vswitch       = 0.9;                    // V    low_range level at which the shunt is half on
    parameter real vwidth        = 0.05    from (0:inf);   // V    width of the shunt's logistic turn-on

    // blanking
    parameter real ghold         = 0.0     from [0:inf);   // 1    gate hold while blanked, relative to the gate network
    parameter real vblank        = 0.9;                    // V    blank level at which the hold is half on
    parameter real vblank_width  = 0.05    from (0:inf);   // V    width of the hold's logistic turn-on

    // noise, referred to the pin
    parameter real noise_white   = 50e-18  from [0:inf);   // V2/Hz  white density
    parameter real noise_flicker = 0.0     from [0:inf);   // V2     flicker density times frequency

    // supply
    parameter real idd           = 300e-6  from [0:inf);   // A    supply current, reference current excluded
    parameter real ribias        = 70e3    from (0:inf);   // Ohm  ibias pin to vss (mirror diode at its current)

    real on, held, gm, k2, k2m, k2d, taum, cin2, gload, gshunt, cload, vocm, tauc, taup, swing, signal, current;

    analog begin
        tauc = 1.0 / (`M_TWO_PI * fc);
        taup = 1.0 / (`M_TWO_PI * fp);

        // range select
        on     = 1.0 / (1.0 + limexp(-(V(low_range, vss) - vswitch) / vwidth));
        gshunt = 2.0 * (on / rshunt + (1.0 - on) / roff);
        gm     = gm_high + on * (gm_low - gm_high);
        k2     = k2_high + on * (k2_low - k2_high);
        k2m    = k2m_high + on * (k2m_low - k2m_high);
        k2d    = k2d_high + on * (k2d_low - k2d_high);
        taum   = 1.0 / (`M_TWO_PI * (fm_high + on * (fm_low - fm_high)));
        cin2   = cin2_high + on * (cin2_low - cin2_high);
        gload  = 1.0 / rcore_high + on * (1.0 / rcore_low - 1.0 / rcore_high) + 1.0 / ravg + gshunt;
        cload  = cload_high + on * (cload_low - cload_high);
        vocm   = vocm_high + on * (vocm_low - vocm_high);

        // input pin
        swing = V(in, vss) - vin_bias;
        I(in, vss) <+ ddt(cin * V(in, vss) + cin2 * swing * swing);
        I(in, vss) <+ swing / rin;
        I(in, vss) <+ white_noise(4.0 * `P_K * $temperature / rin, "rin");

        // coupling high pass, gate * (1 + s tauc) = s tauc in, whose gate is
        // held towards zero through ghold while blank is high
        held = 1.0 / (1.0 + limexp(-(V(blank, vss) - vblank) / vblank_width));
        I(gate, vss) <+ V(gate, vss) - tauc * ddt(V(in, vss) - V(gate, vss));
        I(gate, vss) <+ ghold * held * V(gate, vss);

        // transconductance pole, with the input-referred noise added before it
        I(drive, vss) <+ V(drive, vss) - V(gate, vss) + taup * ddt(V(drive, vss));
        I(drive, vss) <+ white_noise(noise_white, "white");
        I(drive, vss) <+ flicker_noise(noise_flicker, 1.0, "flicker");

        // lag of the drive, lag * (1 + s taum) = drive
        I(lag, vss) <+ V(lag, vss) - V(drive, vss) + taum * ddt(V(lag, vss));

        // differential current out of outp, and into outn
        // At a tone the second harmonic is k2 + k2m / (1 + j f / fm) + j k2d f / fd
        // times that of drive squared, so the term turns with frequency: the
        // derivative of drive squared over 2 has j w times its second harmonic.
        signal  = V(drive, vss);
        current = gm * (signal + k2 * signal * signal + k2m * signal * V(lag, vss)
                        + k2d / (`M_TWO_PI * fd) * ddt(0.5 * signal * signal));

        // outputs
        I(outp, vss) <+ -current + gload * (V(outp, vss) - vocm) + ddt(cload * V(outp, vss));
        I(outn, vss) <+  current + gload * (V(outn, vss) - vocm) + ddt(cload * V(outn, vss));
        I(outp, vss) <+ white_noise(4.0 * `P_K * $temperature * (1.0 / ravg + on * 2.0 / rshunt), "load");
        I(outn, vss) <+ white_noise(4.0 * `P_K * $temperature * (1.0 / ravg + on * 2.0 / rshunt), "load");

        // supply and reference
        I(vdd, vss)   <+ idd;
        I(ibias, vss) <+ V(ibias, vss) / ribias;
    end
endmodule
