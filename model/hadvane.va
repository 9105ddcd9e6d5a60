`include "disciplines.vams"
`include "constants.vams"

// The control port carries the tail current per unit pair in uA (1 V for 1 uA).
// Every parameter is a local power law of that current through iu_ref.

module transconductor(inp, inn, outp, outn, ctl);
    inout inp, inn, outp, outn, ctl;
    electrical inp, inn, outp, outn, ctl;
    electrical lag;

    (* type="instance" *) parameter real count = 7 from (0:inf);
    (* type="instance" *) parameter real iu_ref = 5e-6 from (0:inf);
    (* type="instance" *) parameter real gu_ref = 8.5e-6 from (0:inf);
    (* type="instance" *) parameter real gu_exp = 0.7;
    (* type="instance" *) parameter real fp_ref = 100e6 from (0:inf);
    (* type="instance" *) parameter real fp_exp = 0.0;
    (* type="instance" *) parameter real vod_ref = 0.25 from (0:inf);
    (* type="instance" *) parameter real vod_exp = 0.0;
    (* type="instance" *) parameter real vn2_ref = 0.0 from [0:inf);
    (* type="instance" *) parameter real vn2_exp = 0.0;
    (* type="instance" *) parameter real vn2_count = 7 from (0:inf);

    real iu, ratio, gu, gm, fp, vod, vn2, vid, vpeak, icompressed;

    analog begin
        iu = max(V(ctl), 1e-3) * 1e-6;
        ratio = iu / iu_ref;
        gu = gu_ref * pow(ratio, gu_exp);
        fp = fp_ref * pow(ratio, fp_exp);
        vod = vod_ref * pow(ratio, vod_exp);
        vn2 = vn2_ref * pow(ratio, vn2_exp);
        gm = count * gu;

        // eq. (17), held at its peak beyond vid = vod*sqrt(2/3)
        vpeak = vod * sqrt(2.0 / 3.0);
        vid = min(max(V(inp, inn), -vpeak), vpeak);
        icompressed = vid * (1.0 - vid * vid / (2.0 * vod * vod));

        // excess phase
        I(lag) <+ V(lag) - icompressed;
        I(lag) <+ ddt(V(lag)) / (2.0 * `M_PI * fp);

        // output current into outp
        I(outn, outp) <+ gm * V(lag);

        // output current noise grows with the pair count, vn2 being that of vn2_count pairs
        I(outn, outp) <+ white_noise(vn2_count * count * gu * gu * vn2, "pair");
    end
endmodule

module follower(inp, inn, outp, outn, ctl);
    inout inp, inn, outp, outn, ctl;
    electrical inp, inn, outp, outn, ctl;
    electrical lagp, lagn;

    (* type="instance" *) parameter real iu_ref = 5e-6 from (0:inf);
    (* type="instance" *) parameter real gain_ref = 0.8 from (0:inf);
    (* type="instance" *) parameter real gain_exp = 0.0;
    (* type="instance" *) parameter real fp_ref = 50e6 from (0:inf);
    (* type="instance" *) parameter real fp_exp = 0.0;

    real ratio, gain, fp;

    analog begin
        ratio = max(V(ctl), 1e-3) * 1e-6 / iu_ref;
        gain = gain_ref * pow(ratio, gain_exp);
        fp = fp_ref * pow(ratio, fp_exp);

        I(lagp) <+ V(lagp) - gain * V(inp);
        I(lagp) <+ ddt(V(lagp)) / (2.0 * `M_PI * fp);
        I(lagn) <+ V(lagn) - gain * V(inn);
        I(lagn) <+ ddt(V(lagn)) / (2.0 * `M_PI * fp);

        V(outp) <+ V(lagp);
        V(outn) <+ V(lagn);
    end
endmodule
