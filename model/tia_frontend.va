`include "constants.vams"
`include "disciplines.vams"

module tia_frontend(x, vo, vout, en, trim4, trim3, trim2, trim1, trim0, vdd, vss);
    inout x;
    output vo, vout;
    input en, trim4, trim3, trim2, trim1, trim0, vdd, vss;
    electrical x, vo, vout, en, trim4, trim3, trim2, trim1, trim0, vdd, vss;
    electrical p1, doublet, p2, p3, mid, miller, active, buffer, slope;

    parameter integer high = 0 from [0:1];          // range: 0 low, 1 high
    parameter real a0 = 15.1 from (1:inf);          // open loop: -vo/vin at 1 MHz
    parameter real fp1 = 2e9 from (0:inf);          // open loop: real pole of -vo/vin
    parameter real fdz = 180e6 from (0:inf);        // open loop: doublet zero of -vo/vin
    parameter real fdp = 150e6 from (0:inf);        // open loop: doublet pole of -vo/vin
    parameter real fp2 = 3e9 from (0:inf);          // open loop: second-order section of -vo/vin
    parameter real qp2 = 1.0 from (0:inf);          // open loop: its quality factor
    parameter real rf1a = 2.9e3 from (0:inf);       // op: the segment at fb alone
    parameter real rf1b = 3.0e3 from (0:inf);       // op: the segment at vo alone
    parameter real ron = 70 from (0:inf);           // op: range switch closed
    parameter real roff = 1e9 from (0:inf);         // op: range switch open
    parameter real cmid = 115e-15 from [0:inf);     // open loop: summing node fit of both ranges
    parameter real cf = 36e-15 from [0:inf);        // open loop: summing node fit of the low range
    parameter real cb = 60e-15 from [0:inf);        // open loop: summing node fit of the high range
    parameter real gin = 34e-6 from [0:inf);        // open loop: input admittance fit
    parameter real cin = 640e-15 from [0:inf);      // open loop: input and node fits, less the APD
    parameter real cmiller = 800e-15;               // open loop: input admittance fit
    parameter real fmiller = 130e6 from (0:inf);    // open loop: input admittance fit
    parameter real gbuf = 1.0 from (0:inf);         // open loop: -vout/vo at 1 MHz
    parameter real fbuf = 2.6e9 from (0:inf);       // open loop: second-order section of -vout/vo, 200 fF load
    parameter real qbuf = 0.9 from (0:inf);         // open loop: its quality factor
    parameter real elim = 0.07 from (0:inf);        // limit: static vo with x held, the amplifier's own limit
    parameter real vsat = 0.52 from (0:inf);        // limit: vout swing at 1.5 mA over gbuf, behind elim
    parameter real gclamp = 9.5e-3 from [0:inf);    // limit: static clamp current against its drive, slope
    parameter real eclamp = 0.15 from [0:inf);      // limit: the same, corner of the knee
    parameter real wclamp = 0.15 from (0:inf);      // limit: the same, width of the knee
    parameter real tactive = 2.5e-9 from (0:inf);   // active path: its gate in the pulse and static sweep, lag
    parameter real eactive = 0.06 from (0:inf);     // active path: the same, limit of its drive
    parameter real esource = 0.05 from (0:inf);     // active path: static sweep, limit of the clamp's source
    parameter real dclamp = 0.25 from [0:inf);      // active path: the same, the source's fall
    parameter real dac_step_mv = 6.2;               // op: vo at codes 0 and 31
    parameter real vx0 = 0.82;                      // op: code 16
    parameter real vo0 = 0.82;                      // op: code 16
    parameter real vout0 = 0.84;                    // op: code 16
    parameter real rout = 10 from (0:inf);          // small beside the buffer pole
    parameter real vlogic = 0.02 from (0:inf);      // width of the logic thresholds

    real on, code, e, eknee, drive, iclamp, rswitch, rf1, rdc;

    analog function real level;
        input v, supply, width;
        real v, supply, width;
        level = 0.5 * (1 + tanh((v - supply / 2) / width));
    endfunction

    analog begin
        on = level(V(en, vss), V(vdd, vss), vlogic);
        code = 16 * level(V(trim4, vss), V(vdd, vss), vlogic) + 8 * level(V(trim3, vss), V(vdd, vss), vlogic)
            + 4 * level(V(trim2, vss), V(vdd, vss), vlogic) + 2 * level(V(trim1, vss), V(vdd, vss), vlogic)
            + level(V(trim0, vss), V(vdd, vss), vlogic);
        e = V(x, vss) - vx0;

        // amplifier, a real pole, a doublet, then a second-order section
        // the drive limits at elim, as the first stage does at its rail, so a long overload leaves the
        // poles only a little beyond the output's limit and the release is not held back
        I(p1) <+ V(p1) + a0 * elim * tanh(e / elim) + ddt(V(p1)) / (`M_TWO_PI * fp1);
        I(doublet) <+ V(doublet) + ddt(V(doublet)) / (`M_TWO_PI * fdp) - V(p1) - ddt(V(p1)) / (`M_TWO_PI * fdz);
        I(p2) <+ V(p2) - V(doublet) + V(p3) / qp2 + ddt(V(p3)) / (`M_TWO_PI * fp2);
        I(p3) <+ V(p3) - ddt(V(p2)) / (`M_TWO_PI * fp2);
        V(vo, vss) <+ on * (vo0 + vsat * tanh(V(p2) / vsat));

        // feedback, rf1b bridged by the range switch
        if (high)
            rswitch = roff;
        else
            rswitch = ron;
        rf1 = rf1a + rf1b * rswitch / (rf1b + rswitch);
        I(vo, mid) <+ V(vo, mid) * (1 / rf1b + 1 / rswitch);
        I(vo, mid) <+ ddt(cb * V(vo, mid));   // the open switch and its wiring across rf1b
        I(mid, x) <+ V(mid, x) / rf1a;
        I(mid, vss) <+ ddt(cmid * V(mid, vss));
        I(x, mid) <+ ddt(cf * V(x, mid));   // cf across rf1a alone, as drawn

        // summing node, with the first stage's miller part fading above fmiller
        // the miller part saturates with the amplifier, or it would hold the input back after a large pulse
        eknee = vsat / a0;
        I(miller) <+ V(miller) - eknee * tanh(e / eknee) + ddt(V(miller)) / (`M_TWO_PI * fmiller);
        I(x, vss) <+ ddt(cin * V(x, vss)) + ddt(cmiller * V(miller));

        // the clamp conducts a little at rest, and the active inverter drives its source against x
        // it also sinks what the amplifier's rest levels drive through rf1, so the model rests at vx0 and vo0
        I(x, vss) <+ on * (gin * e + (vo0 - vx0) / rf1);

        // active path, the clamp's drive is x against its source
        // the source falls behind the inverter's gate and stays down while that lag unwinds, so x
        // overshoots as a large pulse rises and is pulled back to rest as it ends
        I(active) <+ V(active) - eactive * tanh(e / eactive) + ddt(V(active)) * tactive;
        drive = e + dclamp * tanh(V(active) / esource);

        // clamp, square from its corner over wclamp, then linear
        if (drive < eclamp)
            iclamp = 0;
        else if (drive < eclamp + wclamp)
            iclamp = gclamp * (drive - eclamp) * (drive - eclamp) / (2 * wclamp);
        else
            iclamp = gclamp * (drive - eclamp - wclamp / 2);
        I(x, vss) <+ on * iclamp;

        // trim dac, offset binary into the summing node
        rdc = rf1 * a0 / (1 + a0 + gin * rf1);
        I(x, vss) <+ -on * (code - 16) * 1e-3 * dac_step_mv / rdc;

        // buffer
        I(buffer) <+ V(buffer) + gbuf * (V(vo, vss) - vo0) + V(slope) / qbuf + ddt(V(slope)) / (`M_TWO_PI * fbuf);
        I(slope) <+ V(slope) - ddt(V(buffer)) / (`M_TWO_PI * fbuf);
        I(vout, vss) <+ (V(vout, vss) - on * (vout0 + V(buffer))) / rout;
    end
endmodule
