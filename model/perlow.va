// Perlow: behavioural model of the regulator macro, for records too long for the transistors.
//
// Same pins and order as the subcircuit perlow. Every parameter is taken at one corner from the
// block benches of benches/model.py; the defaults below are only a typical starting point.
// Continuous time only (OpenVAF): no cross, timer, transition, idtmod or absdelay. The logic
// inputs and the trim code are read with smooth steps, and the three memories of the macro (the
// bias-good delay, the power-good comparator's hysteresis and the boost's balance) are state
// nodes that relax. t_bal is the balance follower's design time constant (2 pF over the gm of its
// 0.5 nA pair); the bench does not measure it.
//
// Not modelled: the anti-windup clamp on the gate, the reference's start-up kick, the level
// shifters' and the comparator's own delays beyond t_pg, and the feedforward's slew limits.

`include "constants.vams"
`include "disciplines.vams"

module perlow(vin, vout, gnd, vlogic, ref_en, pass_en, trim3, trim2, trim1, trim0, pgood);
    inout vin, vout, gnd, vlogic, ref_en, pass_en, trim3, trim2, trim1, trim0, pgood;
    electrical vin, vout, gnd, vlogic, ref_en, pass_en, trim3, trim2, trim1, trim0, pgood;
    electrical gate, bias, pgs;     // pass gate; bias-good state (0 to 1); power-good state (0 to 1)
    electrical bdn, bup;            // the boost's two sides, each as a share of its limit (0 to 1)
    electrical bal;                 // the boost's reference: fb as the loop holds it

    // REFERENCE: vref = vref0 + vref_tc (T - tnom)
    parameter real vref0 = 0.95;            // V, at tnom
    parameter real vref_tc = 0;             // V/K
    parameter real tnom = 27;               // C, where vref0 was taken
    parameter real vin_min = 1.0;           // V, the rail under which the bias collapses

    // SUPPLY AND ENABLE
    parameter real iq = 300e-9;             // A from vin, regulating, less the pass device and divider
    parameter real ipd = 1e-9;              // A from vin, powered down
    parameter real t_bias = 80e-6;          // s, ref_en high to bias-good
    parameter real g_hold = 10e-6;          // S, the gate holds to vin

    // ERROR AMPLIFIER: i = itail tanh(gm (e - vos) / itail) + gout (vsg - vsg0), into the gate from vin
    parameter real gm = 0.35e-6;            // S, degenerated
    parameter real gout = 1e-9;             // S, at the gate
    parameter real itail = 80e-9;           // A, the slew limit
    parameter real vsg0 = 0.6;              // V, the gate's depth under vin where vos was taken
    parameter real vos = 0;                 // V, the error at which the output current is zero there

    // SLEW BOOST: a dead zone of half-width e_dn (e_up), then a conductance up to a limit
    parameter real e_dn = 0.022;            // V at fb, vout low
    parameter real g_dn = 20e-6;            // S beyond the edge
    parameter real i_dn = 300e-9;           // A, pulling the gate down
    parameter real e_up = 0.022;            // V at fb, vout high
    parameter real g_up = 10e-6;
    parameter real i_up = 150e-9;           // A, lifting the gate
    parameter real w_dz = 2e-3;             // V, rounding of the dead zone's edges
    parameter real t_dn = 2e-6;             // s, each side's lag (its nanoamp mirrors)
    parameter real t_up = 2e-6;
    parameter real t_bal = 270e-6;          // s, bal follows fb while pgood is high; held while low

    // CAPACITORS
    parameter real cc = 5e-12;              // F, Miller capacitor, gate to vout (core's own)
    parameter real c_gd = 0.05e-12;         // F, pass side, gate to vout
    parameter real c_gs = 0.2e-12;          // F, pass side, gate to vin
    parameter real c_ff = 4.9e-12;          // F, input-slope feedforward: the gate follows vin

    // PASS DEVICE (EKV): i = is_p (F(vp) - F(vp - vsd/ut)) (1 + lambda vsd), vp = (vsg - vt_p)/(n_p ut)
    parameter real is_p = 10e-6;            // A, specific current
    parameter real vt_p = 0.6;              // V
    parameter real n_p = 1.4;
    parameter real lambda = 0.02;           // 1/V

    // DIVIDER: fb = ratio(code) vout; r_div from vout to gnd
    parameter real r_div = 24e6;
    parameter real ratio0 = 0.86, ratio1 = 0.85, ratio2 = 0.84, ratio3 = 0.83;
    parameter real ratio4 = 0.82, ratio5 = 0.81, ratio6 = 0.80, ratio7 = 0.79;
    parameter real ratio8 = 0.78, ratio9 = 0.77, ratio10 = 0.76, ratio11 = 0.75;
    parameter real ratio12 = 0.74, ratio13 = 0.73, ratio14 = 0.72, ratio15 = 0.71;

    // POWER GOOD: trips at fb = k vref, rising and falling; the comparator's time constant
    parameter real k_rise = 0.94;
    parameter real k_fall = 0.92;
    parameter real t_pg = 2e-6;             // s
    parameter real w_pg = 0.5e-3;           // V at fb, the comparator's rounding
    parameter real r_pg = 2e3;              // ohm, pgood's output

    real ut, vlo, en_ref, en_pass, rail, target, tau, on, code, ratio, vref, fb, e, e_b, track, preset;
    real i_ota, vsg, vsd, vp, i_pass, drive, trip, good;

    // smooth step, 0 to 1 over about 4 w
    analog function real step;
        input x, w; real x, w;
        step = 0.5 * (1 + tanh(x / w));
    endfunction

    // softplus: max(x, 0), rounded over w
    analog function real soft;
        input x, w; real x, w;
        soft = (x / w > 30) ? x : w * ln(1 + exp(x / w));
    endfunction

    // EKV interpolation, ln^2(1 + e^(v/2))
    analog function real ekv;
        input v; real v;
        real s;
        begin
            s = (v / 2 > 30) ? v / 2 : ln(1 + exp(v / 2));
            ekv = s * s;
        end
    endfunction

    analog begin
        ut = $vt;
        vlo = max(V(vlogic, gnd), 0.2);

        // ENABLES: the level shifters read 0 without vlogic or without the rail
        rail = step(V(vin, gnd) - vin_min, 0.02);
        en_ref = step(V(ref_en, gnd) - vlo / 2, 0.02) * step(V(vlogic, gnd) - 0.6, 0.02) * rail;
        en_pass = step(V(pass_en, gnd) - vlo / 2, 0.02) * step(V(vlogic, gnd) - 0.6, 0.02) * rail;

        // BIAS-GOOD: rises over t_bias after ref_en, falls at once (1 us)
        // (a unit capacitor charged through 1/tau: a switched tau inside ddt() would kick the state)
        target = en_ref;
        tau = (target > V(bias, gnd)) ? t_bias / ln(2) : 1e-6;
        I(bias, gnd) <+ (V(bias, gnd) - target) / tau + ddt(V(bias, gnd));
        on = step(V(bias, gnd) - 0.5, 0.02);

        // TRIM CODE AND DIVIDER
        code = 8 * step(V(trim3, gnd) - vlo / 2, 0.01) + 4 * step(V(trim2, gnd) - vlo / 2, 0.01)
             + 2 * step(V(trim1, gnd) - vlo / 2, 0.01) + step(V(trim0, gnd) - vlo / 2, 0.01);
        case (floor(code + 0.5))
            0: ratio = ratio0;   1: ratio = ratio1;   2: ratio = ratio2;   3: ratio = ratio3;
            4: ratio = ratio4;   5: ratio = ratio5;   6: ratio = ratio6;   7: ratio = ratio7;
            8: ratio = ratio8;   9: ratio = ratio9;   10: ratio = ratio10; 11: ratio = ratio11;
            12: ratio = ratio12; 13: ratio = ratio13; 14: ratio = ratio14; default: ratio = ratio15;
        endcase
        fb = ratio * V(vout, gnd);
        I(vout, gnd) <+ V(vout, gnd) / r_div;

        // REFERENCE AND ERROR
        vref = vref0 + vref_tc * ($temperature - `P_CELSIUS0 - tnom);
        e = fb - vref;

        // ERROR AMPLIFIER: fb above vref lifts the gate
        vsg = V(vin, gate);
        i_ota = itail * tanh(gm * (e - vos) / itail) + gout * (vsg - vsg0);
        I(vin, gate) <+ on * i_ota;

        // BALANCE: bal follows fb while pgood is high, is preset to vref while the pass device or
        // the bias is off, and holds otherwise (a unit capacitor; the 1e-9 leak only gives it a DC path)
        good = step(V(pgs, gnd) - 0.5, 0.02);
        preset = 1 - en_pass * on;
        track = en_pass * on * good;
        I(bal, gnd) <+ ddt(V(bal, gnd)) - track * (fb - V(bal, gnd)) / t_bal
                     - preset * (vref - V(bal, gnd)) / 1e-6 + 1e-9 * (V(bal, gnd) - vref);

        // SLEW BOOST: each side's static share against bal, through its lag
        e_b = fb - V(bal, gnd);
        I(bdn, gnd) <+ V(bdn, gnd) - on * tanh(g_dn * soft(-e_b - e_dn, w_dz) / i_dn) + ddt(t_dn * V(bdn, gnd));
        I(bup, gnd) <+ V(bup, gnd) - on * tanh(g_up * soft(e_b - e_up, w_dz) / i_up) + ddt(t_up * V(bup, gnd));
        I(gate, gnd) <+ i_dn * V(bdn, gnd);
        I(vin, gate) <+ i_up * V(bup, gnd);

        // INPUT-SLOPE FEEDFORWARD AND CAPACITORS
        I(vin, gate) <+ on * c_ff * ddt(V(vin, gnd));
        I(gate, vout) <+ ddt((cc + c_gd) * V(gate, vout));
        I(vin, gate) <+ ddt(c_gs * V(vin, gate));

        // GATE HOLDS: pass_en low or no bias
        I(vin, gate) <+ (1 - en_pass * on) * g_hold * vsg;

        // PASS DEVICE, source at vin
        vsd = V(vin, vout);
        vp = (vsg - vt_p) / (n_p * ut);
        i_pass = is_p * (ekv(vp) - ekv(vp - vsd / ut)) * (1 + lambda * abs(vsd));
        I(vin, vout) <+ i_pass;

        // QUIESCENT CURRENT
        I(vin, gnd) <+ rail * (ipd + V(bias, gnd) * (iq - ipd));

        // POWER GOOD: fb against k vref, the threshold set by the state itself (hysteresis)
        trip = vref * (k_fall + (k_rise - k_fall) * (1 - V(pgs, gnd)));
        drive = on * en_pass * step(fb - trip, w_pg);
        I(pgs, gnd) <+ V(pgs, gnd) - drive + ddt(t_pg * V(pgs, gnd));
        I(pgood, gnd) <+ (V(pgood, gnd) - V(vlogic, gnd) * good) / r_pg;
    end
endmodule
