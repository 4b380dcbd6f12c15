// LOMITA-RAIL macromodel

`include "constants.vams"
`include "disciplines.vams"

// Smooth ramp: 0 below x = 0, x above, rounded over w
`define softplus(x, w) ((x) / (w) > 40.0 ? (x) : (w) * ln(1.0 + exp((x) / (w))))
// Smooth step from 0 to 1 around x = 0, width w
`define step(x, w) (0.5 * (1.0 + tanh((x) / (w))))

module lomita_rail(vin, vout, sense, vref, pd, vss);
    inout vin, vout, sense, vref, pd, vss;
    electrical vin, vout, sense, vref, pd, vss;
    // gate: pass gate; fb: divider tap; zero: between Rz and Cc; xo: OTA input after its pole
    // droop, rise: common-gate sources of the boost's detectors; droop_drain, rise_drain:
    // their drains' swing; droop_mirror, droop_out, rise_mirror, rise_out, slow_mid, slow:
    // the boost's currents after each stage of their lag (1 Ohm)
    electrical gate, fb, zero, xo, droop, rise, droop_drain, rise_drain;
    electrical droop_mirror, droop_out, rise_mirror, rise_out, slow_mid, slow;

    // Divider
    parameter real rtop = 120e3 from (0:inf);     // sense to fb
    parameter real rbot = 120e3 from (0:inf);     // fb to vss
    parameter real cff = 1e-12 from [0:inf);      // across the upper half
    parameter real cin = 0.4e-12 from [0:inf);    // fb to vss: OTA input and wiring

    // OTA: i = gm (fb - vref - vos) after one pole, clipped at the slew currents,
    // plus gout (vsg - vsgq) and gps (vin - vin0); gm, vos and gout grow linearly with the pass current
    // (gout held at a tenth of gout0 or more)
    parameter real gm0 = 30e-6 from (0:inf);
    parameter real gm1 = 0.0;
    parameter real vos0 = 0.0;
    parameter real vos1 = 0.0;
    parameter real fota = 10e6 from (0:inf);
    parameter real gout0 = 20e-9 from [0:inf);
    parameter real gout1 = 0.0;
    parameter real vsgq = 0.6;
    parameter real gps = 0.0;
    parameter real vin0 = 2.1;
    // slew limits a + b ion / (ion + knee): into the gate (pass off) and out of it (pass on)
    parameter real isrc0 = 5e-6 from (0:inf);
    parameter real isrc1 = 0.0;
    parameter real isrck = 1e-4 from (0:inf);
    parameter real isnk0 = 5e-6 from (0:inf);
    parameter real isnk1 = 0.0;
    parameter real isnkk = 1e-4 from (0:inf);

    // Pass device: EKV, I = is (F(vsg - vt) - F(vsg - vt - n vsd)) (1 + lambda (vsd - vsd0)),
    // F(x) = ln^2(1 + exp(x / (2 n UT)))
    parameter real ispass = 1e-3 from (0:inf);
    parameter real vtpass = 0.5;
    parameter real npass = 1.5 from (0:inf);
    parameter real lambda = 0.05;
    parameter real vsd0 = 0.9;
    parameter real cgs = 0.5e-12 from [0:inf);    // gate to VIN
    parameter real cgd = 0.1e-12 from [0:inf);    // gate to vout

    // Miller network
    parameter real cc = 10e-12 from (0:inf);
    parameter real rz = 4e3 from [0:inf);

    // vout: the capacitor array and the core's own capacitance
    parameter real cout = 100e-12 from (0:inf);

    // Boost detectors: coupling c, common-gate bias ib with slope nut, dead zone idz,
    // drain swing vsw on cdd before the diode conducts (1 nS holds the drain at rest),
    // mirror gain k, limit imax, two mirrors that lag by tb each
    parameter real c1 = 1e-12 from (0:inf);
    parameter real ibd = 0.5e-6 from (0:inf);
    parameter real nutd = 0.04 from (0:inf);
    parameter real idzd = 0.75e-6 from [0:inf);
    parameter real cddd = 0.1e-12 from (0:inf);
    parameter real kd = 24 from [0:inf);
    parameter real imaxd = 80e-6 from (0:inf);
    parameter real tbd = 2e-9 from (0:inf);
    parameter real c2 = 1.5e-12 from (0:inf);
    parameter real ibr = 0.5e-6 from (0:inf);
    parameter real nutr = 0.04 from (0:inf);
    parameter real idzr = 0.75e-6 from [0:inf);
    parameter real cddr = 0.1e-12 from (0:inf);
    parameter real kr = 24 from [0:inf);
    parameter real imaxr = 70e-6 from (0:inf);
    parameter real tbr = 2e-9 from (0:inf);
    parameter real vsw = 0.5 from (0:inf);
    parameter real kv = 1.0 from [0:inf);         // vout sink per ampere of gate source
    parameter real iclamp = 10e-6 from (0:inf);   // pass current below which sourcing stops
    // Slow path: fb below vref by vtlo sinks islo from the gate, above by vthi sources ishi;
    // its comparators lag in two stages of ts each
    parameter real vtlo = 19e-3;
    parameter real islo = 10e-6 from [0:inf);
    parameter real vthi = 19e-3;
    parameter real ishi = 9e-6 from [0:inf);
    parameter real ts = 0.3e-6 from (0:inf);
    parameter real ileak = 0.0;                   // the boost's current from the gate at rest

    // Supply and power-down
    parameter real iq0 = 20e-6 from [0:inf);      // VIN current beside the pass device
    parameter real iq1 = 0.0;                     // its growth per ampere of pass current
    parameter real vpd = 0.6;                     // pd threshold
    parameter real gpd = 1e-3 from (0:inf);       // gate pull-up to VIN in power-down

    real ut, vsg, vsd, xf, xr, ipass, ion, en;
    real gm, vos, gout, isrc, isnk, iota;
    real icgd, icgr, exd, exr, idiode_d, idiode_r, sourcing, islow;

    analog begin
        ut = $vt;
        en = `step(vpd - V(pd, vss), 0.02);

        // Divider
        I(sense, fb) <+ V(sense, fb) / rtop + cff * ddt(V(sense, fb));
        I(fb, vss) <+ V(fb, vss) / rbot + cin * ddt(V(fb, vss));

        // Pass device
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        xf = (vsg - vtpass) / (2.0 * npass * ut);
        xr = (vsg - vtpass - npass * vsd) / (2.0 * npass * ut);
        ipass = ispass * (pow(`softplus(xf, 1.0), 2) - pow(`softplus(xr, 1.0), 2))
                * (1.0 + lambda * (vsd - vsd0));
        ion = max(ipass, 0.0);
        I(vin, vout) <+ ipass;
        I(gate, vin) <+ cgs * ddt(V(gate, vin));
        I(gate, vout) <+ cgd * ddt(V(gate, vout));
        I(vout, vss) <+ cout * ddt(V(vout, vss));

        // Miller network
        I(gate, zero) <+ V(gate, zero) / rz;
        I(zero, vout) <+ cc * ddt(V(zero, vout));

        // OTA
        gm = gm0 + gm1 * ion;
        vos = vos0 + vos1 * ion;
        gout = max(gout0 + gout1 * ion, 0.1 * gout0);
        isrc = isrc0 + isrc1 * ion / (ion + isrck);
        isnk = isnk0 + isnk1 * ion / (ion + isnkk);
        I(xo, vss) <+ V(xo, vss) - (V(fb, vref) - vos);
        I(xo, vss) <+ ddt(V(xo, vss)) / (2.0 * `M_PI * fota);
        iota = gm * V(xo, vss);
        iota = (iota > 0.0) ? isrc * tanh(iota / isrc) : isnk * tanh(iota / isnk);
        I(vss, gate) <+ en * (iota + gout * (vsg - vsgq) + gps * (V(vin, vss) - vin0));
        I(gate, vin) <+ (1.0 - en) * gpd * V(gate, vin);

        // Boost, droop detector: a fall of vout pulls the common gate's source down
        I(vout, droop) <+ c1 * ddt(V(vout, droop));
        icgd = ibd * limexp(-V(droop, vss) / nutd);
        I(droop, vss) <+ ibd - icgd;
        exd = icgd - idzd;
        idiode_d = max(exd, 0.0) * `step(V(droop_drain, vss) - vsw, 0.05);
        I(droop_drain, vss) <+ cddd * ddt(V(droop_drain, vss)) + 1e-9 * V(droop_drain, vss)
            - ((exd > 0.0) ? exd - idiode_d : exd * tanh(V(droop_drain, vss) / 0.05));
        I(droop_mirror, vss) <+ V(droop_mirror, vss) + tbd * ddt(V(droop_mirror, vss))
            - imaxd * tanh(kd * idiode_d / imaxd);
        I(droop_out, vss) <+ V(droop_out, vss) + tbd * ddt(V(droop_out, vss)) - V(droop_mirror, vss);

        // Boost, rise detector: a rise of vout lifts the common gate's source
        I(vout, rise) <+ c2 * ddt(V(vout, rise));
        icgr = ibr * limexp(V(rise, vss) / nutr);
        I(rise, vss) <+ icgr - ibr;
        exr = icgr - idzr;
        idiode_r = max(exr, 0.0) * `step(V(rise_drain, vss) - vsw, 0.05);
        I(rise_drain, vss) <+ cddr * ddt(V(rise_drain, vss)) + 1e-9 * V(rise_drain, vss)
            - ((exr > 0.0) ? exr - idiode_r : exr * tanh(V(rise_drain, vss) / 0.05));
        sourcing = `step(ion - iclamp, 0.2 * iclamp);
        I(rise_mirror, vss) <+ V(rise_mirror, vss) + tbr * ddt(V(rise_mirror, vss))
            - imaxr * tanh(kr * idiode_r / imaxr) * sourcing;
        I(rise_out, vss) <+ V(rise_out, vss) + tbr * ddt(V(rise_out, vss)) - V(rise_mirror, vss);

        // Boost, slow path: comparators on fb
        islow = islo * `step(V(vref, fb) - vtlo, 2e-3) - ishi * `step(V(fb, vref) - vthi, 2e-3) * sourcing;
        I(slow_mid, vss) <+ V(slow_mid, vss) + ts * ddt(V(slow_mid, vss)) - islow;
        I(slow, vss) <+ V(slow, vss) + ts * ddt(V(slow, vss)) - V(slow_mid, vss);

        // Boost currents: sinks from the gate, sources into it, and the vout sink beside the source
        I(gate, vss) <+ en * (V(droop_out, vss) + V(slow, vss) - V(rise_out, vss) + ileak);
        I(vout, vss) <+ en * kv * V(rise_out, vss);

        // VIN current beside the pass device
        I(vin, vss) <+ en * (iq0 + iq1 * ion);
    end
endmodule
