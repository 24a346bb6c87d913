// Behavioural model of the apf all-pass phase shifter, continuous time.

`include "constants.vams"
`include "disciplines.vams"

module apf_model(vdd, vss, vcm, inp, inn, outp, outn, code0, code1, code2);
    inout vdd, vss, vcm, inp, inn, outp, outn, code0, code1, code2;
    electrical vdd, vss, vcm, inp, inn, outp, outn, code0, code1, code2;

    electrical bp, bn;    // b nodes

    // states, each on 1 Ohm to ground
    electrical active;    // number of active units, in volts
    electrical lag1;      // OTA1 slice after its pole
    electrical lag2;      // OTA2 b slices after their pole
    electrical direct;    // OTA2 direct slice after its pole

    // Defaults: the model bench at tt (build/model_tt), block runs on the
    // schematic and the extracted core's netlist, all at code 2
    parameter real gu = 9.322e-6 from (0:inf);     // apf_ota1, slope of the vid sweep
    parameter real iu = 2.001e-6 from (0:inf);     // apf_ota1, tanh fit to 150 mV
    parameter real fpl = 56.97e6 from (0:inf);     // apf_ota1, phase to 10 MHz
    parameter real fpd = 129.3e6 from (0:inf);     // apf_ota_slice, phase to 10 MHz
    parameter real gou = 154.4e-9 from [0:inf);    // apf_ota1, outputs driven
    parameter real kr = 68.28e-6 from (0:inf);     // apf_trires, VC sweep
    parameter real vtr = 1.1692;                   // apf_trires, same fit
    parameter real vc = 1.4423;                    // apf_top, operating point at code 2
    parameter integer servo = 0 from [0:1];
    parameter real serr = 0.0 from (-1:inf);
    parameter real c = 10.455e-12 from (0:inf);    // MIM on bp
    parameter real cb = 1.151e-12 from [0:inf);    // wiring on bp, OTA1 drains, b slice gates, R3
    parameter real cout = 238.2e-15 from [0:inf);  // wiring on outp, OTA2 drains, R4
    // Review run codestep at ss_cold: VC back within 1 mV of a 256 to 287 mV
    // excursion 12 to 15 us after a code step, about five time constants
    parameter real tau_code = 2.7e-6 from (0:inf);

    real vbit, nset, n, gtri, ru, scale;
    real vid, vb;

    analog begin
        // CODE
        // Bits are smooth steps about half the supply so that a code change
        // stays continuous; n then follows through tau_code.
        vbit = 0.02;
        nset = 2.0
            + 0.5 * (1 + tanh((V(code0, vss) - 0.5 * V(vdd, vss)) / vbit))
            + 1.0 * (1 + tanh((V(code1, vss) - 0.5 * V(vdd, vss)) / vbit))
            + 2.0 * (1 + tanh((V(code2, vss) - 0.5 * V(vdd, vss)) / vbit));
        I(active) <+ V(active) - nset;
        I(active) <+ tau_code * ddt(V(active));
        // Newton starts the state at 0 V, where R3 and R4 would be open
        n = max(V(active), 0.5);

        // TRIODE UNIT
        if (servo == 1)
            ru = (1 + serr) / (2 * gu);
        else begin
            gtri = kr * (vc - vtr);
            if (gtri < 1e-9)
                gtri = 1e-9;
            ru = 1 / gtri;
        end

        // SLICES
        // Each slice state holds its input as an equivalent differential
        // voltage, (iu/gu) tanh(gu vid/iu), delayed by the slice pole.
        scale = iu / gu;
        vid = V(inp, inn);
        vb = V(bp, bn);
        I(lag1) <+ V(lag1) - scale * tanh(vid / scale);
        I(lag1) <+ ddt(V(lag1)) / (2 * `M_PI * fpl);
        I(lag2) <+ V(lag2) - scale * tanh(vb / scale);
        I(lag2) <+ ddt(V(lag2)) / (2 * `M_PI * fpl);
        I(direct) <+ V(direct) - scale * tanh(vid / scale);
        I(direct) <+ ddt(V(direct)) / (2 * `M_PI * fpd);

        // FIRST SECTION: OTA1 into R3 and C
        I(vcm, bp) <+ n * gu * V(lag1);
        I(bn, vcm) <+ n * gu * V(lag1);
        I(bp, vcm) <+ n * (1 / ru + gou) * V(bp, vcm);
        I(bn, vcm) <+ n * (1 / ru + gou) * V(bn, vcm);
        I(bp, vss) <+ (c + cb) * ddt(V(bp, vss));
        I(bn, vss) <+ (c + cb) * ddt(V(bn, vss));

        // SECOND SECTION: two b slices and the crossed direct slice into R4
        I(vcm, outp) <+ n * gu * (2 * V(lag2) - V(direct));
        I(outn, vcm) <+ n * gu * (2 * V(lag2) - V(direct));
        I(outp, vcm) <+ n * (1 / ru + 3 * gou) * V(outp, vcm);
        I(outn, vcm) <+ n * (1 / ru + 3 * gou) * V(outn, vcm);
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ cout * ddt(V(outn, vss));
    end
endmodule
