`include "constants.vams"
`include "disciplines.vams"

module hyddcc(inp, inn, out, vcmref, vdd, vss);
    inout inp, inn, out, vcmref, vdd, vss;
    electrical inp, inn, out, vcmref, vdd, vss;
    electrical mid, xfm, xbm, xm, zfm, zm, xfr, xbr, xr, zfr, zr;
    electrical wm, w1m, w2m, em, wr, w1r, w2r, er;
    electrical ns, nc, fb, r1s, r2s, fbn, o1s, o2s;

    // time base of the normalised filter states
    parameter real tau0 = 1e-7;
    parameter real vcm0 = 1.65;

    // main DDCC: Vx = Vy1 - Vy2 + b3 Vy3 + e(s) Vcm, Iz = alpha Ix
    // Vy3 is taken at fb, ahead of S3: e(s) holds the drop of the DDCCs' Y3 current across S3
    parameter real alpha_m = 1.0;
    parameter real rx_m = 10;
    parameter real tx_m = 1e-9;
    parameter real cx_m = 0.5e-12;
    parameter real tz_m = 1e-9;
    parameter real roz_m = 1e7;
    parameter real cz_m = 0.5e-12;
    parameter real b3_m = 1.0;
    // e(s) = (b0 + b1 s + b2 s^2 + b3 s^3)/(1 + a1 s + a2 s^2 + a3 s^3), s in units of 1/tau0
    parameter real em_b0 = 0;
    parameter real em_b1 = 0;
    parameter real em_b2 = 0;
    parameter real em_b3 = 0;
    parameter real em_a1 = 0;
    parameter real em_a2 = 0;
    parameter real em_a3 = 0;

    // redundant DDCC, Y1 = Y2 = VMID
    parameter real alpha_r = 1.0;
    parameter real rx_r = 10;
    parameter real tx_r = 1e-9;
    parameter real cx_r = 0.5e-12;
    parameter real tz_r = 1e-9;
    parameter real roz_r = 1e7;
    parameter real cz_r = 0.5e-12;
    parameter real b3_r = 1.0;
    parameter real er_b0 = 0;
    parameter real er_b1 = 0;
    parameter real er_b2 = 0;
    parameter real er_b3 = 0;
    parameter real er_a1 = 0;
    parameter real er_a2 = 0;
    parameter real er_a3 = 0;

    // VMID divider
    parameter real r_arm = 350e3;
    parameter real c_arm = 7.8e-12;
    parameter real c_mid = 0.7e-12;

    // gain and ROFB resistors
    parameter real r1 = 1e3;
    parameter real r2 = 17e3;
    parameter real r1r = 1e3;
    parameter real rin = 60e3;
    parameter real rf = 36e3;
    parameter real rc = 750;
    parameter real cc = 48e-12;
    parameter real r3 = 10e3;
    parameter real r4 = 50e3;

    // op-amps: A0/((1 + s t1)(1 + s t2)), loaded as in use
    parameter real ar0 = 1e4;
    parameter real tr1 = 1e-4;
    parameter real tr2 = 1e-9;
    parameter real ao0 = 1e4;
    parameter real to1 = 1e-4;
    parameter real to2 = 1e-9;
    // output swing: the output stays dlo above vss and dhi below vdd
    parameter real dlo = 0.2;
    parameter real dhi = 0.2;

    real vcm_m, vcm_r, ix_m, ix_r, vlo, vhi, vmidsw, half, vlin;

    analog begin
        vcm_m = 0.5*(V(inp) + V(inn)) - vcm0;
        vcm_r = V(mid) - vcm0;

        // VMID: two arms R || C, mid loaded by C_mid
        I(inp, mid) <+ V(inp, mid)/r_arm + ddt(c_arm*V(inp, mid));
        I(inn, mid) <+ V(inn, mid)/r_arm + ddt(c_arm*V(inn, mid));
        I(mid, vss) <+ ddt(c_mid*V(mid, vss));

        // common-mode error filters: w = u/D(s) in three states, e = N(s) w
        I(w1m) <+ V(w1m) - tau0*ddt(V(wm));
        I(w2m) <+ V(w2m) - tau0*ddt(V(w1m));
        I(wm) <+ V(wm) + em_a1*V(w1m) + em_a2*V(w2m) + em_a3*tau0*ddt(V(w2m)) - vcm_m;
        I(em) <+ V(em) - (em_b0*V(wm) + em_b1*V(w1m) + em_b2*V(w2m) + em_b3*tau0*ddt(V(w2m)));
        I(w1r) <+ V(w1r) - tau0*ddt(V(wr));
        I(w2r) <+ V(w2r) - tau0*ddt(V(w1r));
        I(wr) <+ V(wr) + er_a1*V(w1r) + er_a2*V(w2r) + er_a3*tau0*ddt(V(w2r)) - vcm_r;
        I(er) <+ V(er) - (er_b0*V(wr) + er_b1*V(w1r) + er_b2*V(w2r) + er_b3*tau0*ddt(V(w2r)));

        // main DDCC
        I(xfm, vcmref) <+ V(xfm, vcmref) + tx_m*ddt(V(xfm, vcmref))
            - (V(inp, inn) + b3_m*V(fb, vcmref) + V(em));
        V(xbm, vcmref) <+ V(xfm, vcmref);
        I(xbm, xm) <+ V(xbm, xm)/rx_m;
        ix_m = V(xbm, xm)/rx_m;
        I(zfm) <+ V(zfm) + tz_m*ddt(V(zfm)) - alpha_m*ix_m*r1;
        I(zm, vss) <+ -V(zfm)/r1;
        I(zm, vcmref) <+ V(zm, vcmref)/roz_m;
        I(zm, vss) <+ ddt(cz_m*V(zm, vss));

        // redundant DDCC
        I(xfr, vcmref) <+ V(xfr, vcmref) + tx_r*ddt(V(xfr, vcmref))
            - (b3_r*V(fb, vcmref) + V(er));
        V(xbr, vcmref) <+ V(xfr, vcmref);
        I(xbr, xr) <+ V(xbr, xr)/rx_r;
        ix_r = V(xbr, xr)/rx_r;
        I(zfr) <+ V(zfr) + tz_r*ddt(V(zfr)) - alpha_r*ix_r*r1r;
        I(zr, vss) <+ -V(zfr)/r1r;
        I(zr, vcmref) <+ V(zr, vcmref)/roz_r;
        I(zr, vss) <+ ddt(cz_r*V(zr, vss));

        // gain resistors
        I(xm, vcmref) <+ V(xm, vcmref)/r1;
        I(xm, vss) <+ ddt(cx_m*V(xm, vss));
        I(zm, vcmref) <+ V(zm, vcmref)/r2;
        I(xr, vcmref) <+ V(xr, vcmref)/r1r;
        I(xr, vss) <+ ddt(cx_r*V(xr, vss));

        // ROFB amplifier, inverting about VCMREF, and its network
        I(r1s) <+ V(r1s) + tr1*ddt(V(r1s)) - ar0*V(vcmref, ns);
        I(r2s) <+ V(r2s) + tr2*ddt(V(r2s)) - V(r1s);
        V(fb, vcmref) <+ V(r2s);
        I(zr, ns) <+ V(zr, ns)/rin;
        I(ns, fb) <+ V(ns, fb)/rf;
        I(ns, nc) <+ V(ns, nc)/rc;
        I(nc, fb) <+ ddt(cc*V(nc, fb));

        // output amplifier, gain 1 + R4/R3, soft-limited swing
        I(o1s) <+ V(o1s) + to1*ddt(V(o1s)) - ao0*V(zm, fbn);
        I(o2s) <+ V(o2s) + to2*ddt(V(o2s)) - V(o1s);
        vlo = V(vss) + dlo;
        vhi = V(vdd) - dhi;
        vmidsw = 0.5*(vlo + vhi);
        half = 0.5*(vhi - vlo);
        vlin = V(vcmref) + V(o2s);
        V(out) <+ vmidsw + half*tanh((vlin - vmidsw)/half);
        I(fbn, vcmref) <+ V(fbn, vcmref)/r3;
        I(out, fbn) <+ V(out, fbn)/r4;
    end
endmodule
