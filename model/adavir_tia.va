// Behavioural model of the Adavir baseband TIA, with parameters fitted from block simulations.
`include "constants.vams"
`include "disciplines.vams"

module adavir_tia(vdd, vss, iref, wide, inp, inn, outp, outn);
    inout vdd, vss, iref, wide, inp, inn, outp, outn;
    electrical vdd, vss, iref, wide, inp, inn, outp, outn;
    electrical fp, fn;      // bank capacitor branch
    electrical tap;         // differential tap voltage at the cross-coupled gates
    electrical cm;          // filtered output common-mode error

    // RANGE SELECTION
    parameter real vslope = 0.03 from (0:inf);          // V, width of the tanh blend

    // OTA
    parameter real gm_wide = 0.05 from (0:inf);         // S, input pair, per side
    parameter real gm_narrow = 0.05 from (0:inf);       // S
    parameter real gds_wide = 3e-3 from (0:inf);        // S, output conductance without the pair
    parameter real gds_narrow = 3e-3 from (0:inf);      // S
    parameter real cin_wide = 12e-12 from (0:inf);      // F, gate to ground
    parameter real cin_narrow = 12e-12 from (0:inf);    // F
    parameter real cgd_wide = 1.4e-12 from (0:inf);     // F, gate to output
    parameter real cgd_narrow = 1.4e-12 from (0:inf);   // F
    parameter real cout_wide = 4.5e-12 from (0:inf);    // F, output to ground
    parameter real cout_narrow = 4.5e-12 from (0:inf);  // F

    // CROSS-COUPLED PAIR
    parameter real gxc_wide = 13e-3 from (0:inf);       // S, per device
    parameter real gxc_narrow = 11e-3 from (0:inf);     // S
    parameter real gxc3_wide = 0.5 from (0:inf);        // A/V^3, compression of the output side
    parameter real gxc3_narrow = 0.5 from (0:inf);      // A/V^3
    parameter real kdc_wide = 0.25 from (0:1);          // tap ratio at low frequency
    parameter real kdc_narrow = 0.25 from (0:1);
    parameter real khf_wide = 0.24 from (0:1);          // tap ratio above the string's corner
    parameter real khf_narrow = 0.24 from (0:1);
    parameter real ftap_wide = 10e6 from (0:inf);       // Hz, corner of the tap ratio
    parameter real ftap_narrow = 10e6 from (0:inf);     // Hz

    // COMMON-MODE LOOP AND DC POINT
    parameter real vout_wide = 0.66 from (0:inf);       // V, settled output common mode
    parameter real vout_narrow = 0.66 from (0:inf);     // V
    parameter real acm_wide = 30 from (0:inf);          // CMFB loop gain
    parameter real acm_narrow = 30 from (0:inf);
    parameter real fcm_wide = 1e6 from (0:inf);         // Hz, CMFB pole
    parameter real fcm_narrow = 1e6 from (0:inf);       // Hz
    parameter real isink_wide = 47e-6 from [0:inf);     // A, summing-node sink
    parameter real isink_narrow = 0 from [0:inf);       // A
    parameter real idd_wide = 8e-3 from (0:inf);        // A, supply current less the sinks
    parameter real idd_narrow = 8e-3 from (0:inf);      // A
    parameter real riref = 14e3 from (0:inf);           // Ohm, reference input

    // FEEDBACK BANK
    parameter real rf_wide = 1.13e3 from (0:inf);       // Ohm
    parameter real rf_narrow = 5.86e3 from (0:inf);     // Ohm
    parameter real cf_wide = 1.95e-12 from (0:inf);     // F
    parameter real cf_narrow = 4.8e-12 from (0:inf);    // F
    parameter real rs_wide = 1 from (0:inf);            // Ohm, in series with cf
    parameter real rs_narrow = 57 from (0:inf);         // Ohm
    parameter real csum_wide = 0.7e-12 from (0:inf);    // F, bank at the summing node
    parameter real csum_narrow = 0.4e-12 from (0:inf);  // F
    parameter real cbank_wide = 0.07e-12 from (0:inf);  // F, bank at the output
    parameter real cbank_narrow = 0.19e-12 from (0:inf);// F

    real w, gm, gds, cin, cgd, cout, gxc, gxc3, kdc, khf, ftap;
    real vout, acm, fcm, isink, idd, rf, cf, rs, csum, cbank;
    real u, vcm_out, ixc;

    analog function real blend;
        input weight, high, low;
        real weight, high, low;
        blend = weight * high + (1 - weight) * low;
    endfunction

    analog begin
        // RANGE SELECTION
        w = 0.5 * (1 + tanh((V(wide, vss) - 0.5 * V(vdd, vss)) / vslope));
        gm = blend(w, gm_wide, gm_narrow);
        gds = blend(w, gds_wide, gds_narrow);
        cin = blend(w, cin_wide, cin_narrow);
        cgd = blend(w, cgd_wide, cgd_narrow);
        cout = blend(w, cout_wide, cout_narrow);
        gxc = blend(w, gxc_wide, gxc_narrow);
        gxc3 = blend(w, gxc3_wide, gxc3_narrow);
        kdc = blend(w, kdc_wide, kdc_narrow);
        khf = blend(w, khf_wide, khf_narrow);
        ftap = blend(w, ftap_wide, ftap_narrow);
        vout = blend(w, vout_wide, vout_narrow);
        acm = blend(w, acm_wide, acm_narrow);
        fcm = blend(w, fcm_wide, fcm_narrow);
        isink = blend(w, isink_wide, isink_narrow);
        idd = blend(w, idd_wide, idd_narrow);
        rf = blend(w, rf_wide, rf_narrow);
        cf = blend(w, cf_wide, cf_narrow);
        rs = blend(w, rs_wide, rs_narrow);
        csum = blend(w, csum_wide, csum_narrow);
        cbank = blend(w, cbank_wide, cbank_narrow);

        // SUPPLY AND REFERENCE
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / riref;

        // SUMMING NODES
        I(inp, vss) <+ isink + ddt((cin + csum) * V(inp, vss));
        I(inn, vss) <+ isink + ddt((cin + csum) * V(inn, vss));
        I(inp, outp) <+ ddt(cgd * V(inp, outp));
        I(inn, outn) <+ ddt(cgd * V(inn, outn));

        // FEEDBACK BANK
        I(inp, outp) <+ V(inp, outp) / rf;
        I(inn, outn) <+ V(inn, outn) / rf;
        I(inp, fp) <+ V(inp, fp) / rs;
        I(inn, fn) <+ V(inn, fn) / rs;
        I(fp, outp) <+ ddt(cf * V(fp, outp));
        I(fn, outn) <+ ddt(cf * V(fn, outn));

        // OTA
        // The loads are fed from vdd, so the supply also carries what the outputs deliver.
        I(outp, vss) <+ 0.5 * gm * V(inp, inn);
        I(outn, vss) <+ -0.5 * gm * V(inp, inn);
        I(vdd, outp) <+ gds * (vout - V(outp, vss) - acm * V(cm, vss));
        I(vdd, outn) <+ gds * (vout - V(outn, vss) - acm * V(cm, vss));
        I(outp, vss) <+ ddt((cout + cbank) * V(outp, vss));
        I(outn, vss) <+ ddt((cout + cbank) * V(outn, vss));

        // COMMON-MODE LOOP
        vcm_out = 0.5 * (V(outp, vss) + V(outn, vss));
        I(cm, vss) <+ V(cm, vss) - (vcm_out - vout);
        I(cm, vss) <+ ddt(V(cm, vss)) / (`M_TWO_PI * fcm);

        // CROSS-COUPLED PAIR
        // The tap string passes kdc of the output at low frequency and khf above ftap.
        // The pair's current is a tanh whose cubic term is gxc3, so it stays bounded
        // when overdriven instead of turning round as a bare cubic would. gxc3 is fitted
        // to the third harmonic of the whole output side at the hd3 drive, so it also
        // carries the loads, the input drains and the pair's own drain swing.
        I(tap, vss) <+ V(tap, vss) - kdc * V(outp, outn);
        I(tap, vss) <+ ddt(V(tap, vss) - khf * V(outp, outn)) / (`M_TWO_PI * ftap);
        u = 0.5 * V(tap, vss);
        ixc = sqrt(gxc * gxc * gxc / (3 * gxc3));
        I(outp, outn) <+ -ixc * tanh(gxc * u / ixc);
    end
endmodule
