// Behavioural model of the Adavir baseband TIA, with parameters fitted from block simulations.
`include "constants.vams"
`include "disciplines.vams"

module adavir_tia(vdd, vss, iref, wide, mid, inp, inn, outp, outn);
    inout vdd, vss, iref, wide, mid, inp, inn, outp, outn;
    electrical vdd, vss, iref, wide, mid, inp, inn, outp, outn;
    electrical fp, fn;      // bank capacitor branch
    electrical tap;         // differential tap voltage at the cross-coupled gates
    electrical cm;          // filtered output common-mode error
    electrical yp, yn;      // aux outputs of the negcap stage, driven from outp and outn

    // RANGE SELECTION
    parameter real vslope = 0.03 from (0:inf);          // V, width of the tanh blend

    // OTA
    parameter real gm_wide = 0.05 from (0:inf);         // S, input pair, per side
    parameter real gm_mid = 0.05 from (0:inf);          // S
    parameter real gm_narrow = 0.05 from (0:inf);       // S
    parameter real gds_wide = 3e-3 from (0:inf);        // S, output conductance without the pair
    parameter real gds_mid = 3e-3 from (0:inf);         // S
    parameter real gds_narrow = 3e-3 from (0:inf);      // S
    parameter real cin_wide = 12e-12 from (0:inf);      // F, gate to ground
    parameter real cin_mid = 12e-12 from (0:inf);       // F
    parameter real cin_narrow = 12e-12 from (0:inf);    // F
    parameter real cgd_wide = 1.4e-12 from (0:inf);     // F, gate to output
    parameter real cgd_mid = 1.4e-12 from (0:inf);      // F
    parameter real cgd_narrow = 1.4e-12 from (0:inf);   // F
    parameter real cout_wide = 4.5e-12 from (0:inf);    // F, output to ground, negcap stage left out
    parameter real cout_mid = 4.5e-12 from (0:inf);     // F
    parameter real cout_narrow = 4.5e-12 from (0:inf);  // F

    // NEGATIVE MILLER CAPACITANCE
    parameter real cneg = 0;                            // F, net differential capacitance at each output
    parameter real cn = 0 from [0:inf);                 // F, output to the opposite aux output
    parameter real gaux = 0 from [0:inf);               // aux stage gain
    parameter real raux = 1e3 from (0:inf);             // Ohm, aux output load
    parameter real caux = 0 from [0:inf);               // F, aux output to ground

    // CROSS-COUPLED PAIR
    parameter real gxc_wide = 13e-3 from (0:inf);       // S, per device
    parameter real gxc_mid = 12e-3 from (0:inf);        // S
    parameter real gxc_narrow = 11e-3 from (0:inf);     // S
    parameter real gxc3_wide = 0.5 from (0:inf);        // A/V^3, compression of the output side
    parameter real gxc3_mid = 0.5 from (0:inf);         // A/V^3
    parameter real gxc3_narrow = 0.5 from (0:inf);      // A/V^3
    parameter real kdc_wide = 0.25 from (0:1);          // tap ratio at low frequency
    parameter real kdc_mid = 0.25 from (0:1);
    parameter real kdc_narrow = 0.25 from (0:1);
    parameter real khf_wide = 0.24 from (0:1);          // tap ratio above the string's corner
    parameter real khf_mid = 0.24 from (0:1);
    parameter real khf_narrow = 0.24 from (0:1);
    parameter real ftap_wide = 10e6 from (0:inf);       // Hz, corner of the tap ratio
    parameter real ftap_mid = 10e6 from (0:inf);        // Hz
    parameter real ftap_narrow = 10e6 from (0:inf);     // Hz

    // COMMON-MODE LOOP AND DC POINT
    parameter real vout_wide = 0.66 from (0:inf);       // V, settled output common mode
    parameter real vout_mid = 0.66 from (0:inf);        // V
    parameter real vout_narrow = 0.66 from (0:inf);     // V
    parameter real gcm_wide = 2e-3 from (0:inf);        // S, common-mode output conductance
    parameter real gcm_mid = 2e-3 from (0:inf);         // S
    parameter real gcm_narrow = 2e-3 from (0:inf);      // S
    parameter real acm_wide = 6 from (0:inf);           // CMFB gain on gcm
    parameter real acm_mid = 6 from (0:inf);
    parameter real acm_narrow = 6 from (0:inf);
    parameter real fcm_wide = 5e6 from (0:inf);         // Hz, CMFB pole
    parameter real fcm_mid = 5e6 from (0:inf);          // Hz
    parameter real fcm_narrow = 5e6 from (0:inf);       // Hz
    parameter real ixc_wide = 100e-6;                   // A, cross-coupled tail beyond the narrow one's, per side
    parameter real ixc_mid = 40e-6;                     // A
    parameter real ixc_narrow = 0;                      // A
    parameter real isink_wide = 47e-6 from [0:inf);     // A, summing-node sink
    parameter real isink_mid = 24e-6 from [0:inf);      // A
    parameter real isink_narrow = 0 from [0:inf);       // A
    parameter real idd_wide = 8e-3 from (0:inf);        // A, supply current less the sinks
    parameter real idd_mid = 8e-3 from (0:inf);         // A
    parameter real idd_narrow = 8e-3 from (0:inf);      // A
    parameter real riref = 14e3 from (0:inf);           // Ohm, reference input

    // FEEDBACK BANK
    parameter real rf_wide = 1.13e3 from (0:inf);       // Ohm
    parameter real rf_mid = 2.2e3 from (0:inf);         // Ohm
    parameter real rf_narrow = 5.86e3 from (0:inf);     // Ohm
    parameter real cf_wide = 1.95e-12 from (0:inf);     // F
    parameter real cf_mid = 1.95e-12 from (0:inf);      // F
    parameter real cf_narrow = 4.8e-12 from (0:inf);    // F
    parameter real rs_wide = 1 from (0:inf);            // Ohm, in series with cf
    parameter real rs_mid = 1 from (0:inf);             // Ohm
    parameter real rs_narrow = 57 from (0:inf);         // Ohm
    parameter real csum_wide = 0.7e-12 from (0:inf);    // F, bank at the summing node
    parameter real csum_mid = 0.6e-12 from (0:inf);     // F
    parameter real csum_narrow = 0.4e-12 from (0:inf);  // F
    parameter real cbank_wide = 0.07e-12 from (0:inf);  // F, bank at the output
    parameter real cbank_mid = 0.07e-12 from (0:inf);   // F
    parameter real cbank_narrow = 0.19e-12 from (0:inf);// F

    real w, m, gm, gds, cin, cgd, cout, cgate, gxc, gxc3, kdc, khf, ftap;
    real vout, gcm, acm, fcm, ixc, isink, idd, rf, cf, rs, csum, cbank;
    real u, vcm_out, vdm_out, ilimit;

    // The wide pin has priority, so the mid weight counts only where wide is low.
    analog function real pick;
        input w, m, at_wide, at_mid, at_narrow;
        real w, m, at_wide, at_mid, at_narrow;
        pick = w * at_wide + (1 - w) * (m * at_mid + (1 - m) * at_narrow);
    endfunction

    analog begin
        // RANGE SELECTION
        w = 0.5 * (1 + tanh((V(wide, vss) - 0.5 * V(vdd, vss)) / vslope));
        m = 0.5 * (1 + tanh((V(mid, vss) - 0.5 * V(vdd, vss)) / vslope));
        gm = pick(w, m, gm_wide, gm_mid, gm_narrow);
        gds = pick(w, m, gds_wide, gds_mid, gds_narrow);
        cin = pick(w, m, cin_wide, cin_mid, cin_narrow);
        cgd = pick(w, m, cgd_wide, cgd_mid, cgd_narrow);
        cout = pick(w, m, cout_wide, cout_mid, cout_narrow);
        gxc = pick(w, m, gxc_wide, gxc_mid, gxc_narrow);
        gxc3 = pick(w, m, gxc3_wide, gxc3_mid, gxc3_narrow);
        kdc = pick(w, m, kdc_wide, kdc_mid, kdc_narrow);
        khf = pick(w, m, khf_wide, khf_mid, khf_narrow);
        ftap = pick(w, m, ftap_wide, ftap_mid, ftap_narrow);
        vout = pick(w, m, vout_wide, vout_mid, vout_narrow);
        gcm = pick(w, m, gcm_wide, gcm_mid, gcm_narrow);
        acm = pick(w, m, acm_wide, acm_mid, acm_narrow);
        fcm = pick(w, m, fcm_wide, fcm_mid, fcm_narrow);
        ixc = pick(w, m, ixc_wide, ixc_mid, ixc_narrow);
        isink = pick(w, m, isink_wide, isink_mid, isink_narrow);
        idd = pick(w, m, idd_wide, idd_mid, idd_narrow);
        rf = pick(w, m, rf_wide, rf_mid, rf_narrow);
        cf = pick(w, m, cf_wide, cf_mid, cf_narrow);
        rs = pick(w, m, rs_wide, rs_mid, rs_narrow);
        csum = pick(w, m, csum_wide, csum_mid, csum_narrow);
        cbank = pick(w, m, cbank_wide, cbank_mid, cbank_narrow);

        // SUPPLY AND REFERENCE
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / riref;

        // OUTPUT MODES
        vcm_out = 0.5 * (V(outp, vss) + V(outn, vss));
        vdm_out = 0.5 * V(outp, outn);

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
        I(vdd, outp) <+ gds * (vcm_out - V(outp, vss)) + gcm * (vout - vcm_out - acm * V(cm, vss));
        I(vdd, outn) <+ gds * (vcm_out - V(outn, vss)) + gcm * (vout - vcm_out - acm * V(cm, vss));
        I(outp, vss) <+ ixc + ddt((cout + cbank) * V(outp, vss));
        I(outn, vss) <+ ixc + ddt((cout + cbank) * V(outn, vss));

        // COMMON-MODE LOOP
        // The loads carry the sinks' and the tail's current through the loop's own lag, so the
        // step of either at a range change reaches the loads at the loop's speed.
        I(cm, vss) <+ V(cm, vss) - (vcm_out - vout) + (isink + ixc) / (gcm * acm);
        I(cm, vss) <+ ddt(V(cm, vss)) / (`M_TWO_PI * fcm);

        // NEGATIVE MILLER CAPACITANCE
        // Each aux stage is a degenerated pair, so it follows the differential swing alone,
        // and Cn from each output to the opposite aux output gives cneg below the aux pole.
        cgate = cneg + (gaux - 1) * cn;
        I(yp, vss) <+ (V(yp, vss) + gaux * vdm_out) / raux + ddt(caux * V(yp, vss));
        I(yn, vss) <+ (V(yn, vss) - gaux * vdm_out) / raux + ddt(caux * V(yn, vss));
        I(outn, yp) <+ ddt(cn * V(outn, yp));
        I(outp, yn) <+ ddt(cn * V(outp, yn));
        I(outp, vss) <+ ddt(cgate * V(outp, vss));
        I(outn, vss) <+ ddt(cgate * V(outn, vss));

        // CROSS-COUPLED PAIR
        // The tap string passes kdc of the output at low frequency and khf above ftap.
        // The pair's current is a tanh whose cubic term is gxc3, so it stays bounded
        // when overdriven instead of turning round as a bare cubic would. gxc3 is fitted
        // to the third harmonic of the whole output side at the hd3 drive, so it also
        // carries the loads, the input drains and the pair's own drain swing.
        I(tap, vss) <+ V(tap, vss) - kdc * V(outp, outn);
        I(tap, vss) <+ ddt(V(tap, vss) - khf * V(outp, outn)) / (`M_TWO_PI * ftap);
        u = 0.5 * V(tap, vss);
        ilimit = sqrt(gxc * gxc * gxc / (3 * gxc3));
        I(outp, outn) <+ -ilimit * tanh(gxc * u / ilimit);
    end
endmodule
