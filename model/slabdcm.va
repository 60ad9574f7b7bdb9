`include "disciplines.vams"
`include "constants.vams"

module slabdcm_channel(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // Input wells
    // gin is the real part of each well's admittance at 50 Hz, which in the transistors is the incremental
    // conductance of the forward-biased source-to-well junctions (flat from 1 mHz to 50 Hz). The model applies
    // it above fwell only, so the wells carry no DC current and cannot set the DC level of an input: the
    // electrodes set it. The transistors' wells also push about 6 pA out of each input at DC (tt), which
    // lifts a floating input; the model leaves that current out.
    parameter real gin = 0;                         // conductance of each input to ground above fwell, CM drive, S
    parameter real fwell = 0.1 from (0:inf);        // corner below which gin falls away, Hz
    parameter real cin = 0;                         // capacitance of each input to ground, CM drive, F
    parameter real gix = 0;                         // conductance between the inputs beside gin, S
    parameter real cix = 0;                         // capacitance between the inputs beside cin, F

    // GM1, bulk-driven input pair
    parameter real i1 = 12e-9 from (0:inf);         // tail current, A
    parameter real n1 = 1.4 from (1:inf);           // slope factor
    parameter real vos1 = 0;                        // input offset, V
    parameter real vicm = 0.27;                     // input CM about which gcm acts, V (no input is held to it)
    parameter real gcm = 0;                         // input CM to differential output current, in phase, S
    parameter real ccm = 0;                         // the same in quadrature, as a capacitance, F

    // GM2, one half-pair per output
    parameter real i2 = 24e-9 from (0:inf);         // half-pair tail current, A
    parameter real n2 = 1.4 from (1:inf);           // slope factor
    parameter real vocr = 0.3;                      // reference well, V
    parameter real vos2 = 0;                        // offset of the output well against vocr, V
    parameter real vocm = 0.3;                      // quiescent output level, V

    // Output node
    parameter real gpar = 0 from [0:inf);           // conductance on each output beside GM2, S
    parameter real cd = 28.8e-12 from [0:inf);      // capacitance between the outputs, F
    parameter real co = 1e-12 from [0:inf);         // capacitance of each output to ground, F

    // Input-referred differential noise
    parameter real svw = 0 from [0:inf);            // white density, V^2/Hz
    parameter real kvf = 0 from [0:inf);            // flicker density at 1 Hz, V^2

    // each input low-passed at fwell, the reference of its well conductance
    electrical wlp, wln;

    real ut, a1, a2, vid, vic, igm1, igm2p, igm2n, igm2q, gm1, tw;

    analog begin
        ut = $vt;
        a1 = (n1 - 1)/(n1*2*ut);
        a2 = (n2 - 1)/(n2*2*ut);

        // well admittance: gin acts on each input less its own low-passed level, so at DC it draws nothing
        tw = 1/(2*`M_PI*fwell);
        I(wlp) <+ V(wlp) - V(inp) + tw*ddt(V(wlp));
        I(wln) <+ V(wln) - V(inn) + tw*ddt(V(wln));
        I(inp) <+ gin*(V(inp) - V(wlp)) + cin*ddt(V(inp));
        I(inn) <+ gin*(V(inn) - V(wln)) + cin*ddt(V(inn));
        I(inp, inn) <+ gix*V(inp, inn) + cix*ddt(V(inp, inn));

        vid = V(inp, inn) - vos1;
        vic = (V(inp) + V(inn))/2 - vicm;
        igm1 = i1*tanh(a1*vid) + gcm*vic + ccm*ddt(vic);

        // each output device has its well on its own output and its partner's on vocr
        igm2p = i2/2*(1 - tanh(a2*(V(outp) - vocr - vos2)));
        igm2n = i2/2*(1 - tanh(a2*(V(outn) - vocr - vos2)));
        igm2q = i2/2*(1 - tanh(a2*(vocm - vocr - vos2)));

        // currents into the outputs
        I(outp) <+ -(igm1/2 + igm2p - igm2q - gpar*(V(outp) - vocm));
        I(outn) <+ -(-igm1/2 + igm2n - igm2q - gpar*(V(outn) - vocm));

        I(outp, outn) <+ cd*ddt(V(outp, outn));
        I(outp) <+ co*ddt(V(outp));
        I(outn) <+ co*ddt(V(outn));

        // input noise as a differential output current through GM1's small-signal transconductance
        gm1 = i1*a1;
        I(outn, outp) <+ white_noise(gm1*gm1/4*svw, "white");
        I(outn, outp) <+ flicker_noise(gm1*gm1/4*kvf, 1, "flicker");
    end
endmodule
