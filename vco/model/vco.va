// Behavioural model of ring_vco: frequency from VC, the supply, the temperature and the kit's corner,
// the differential swing about its common mode, the start-up after EN rises, and the supply current.
// The kit's corner reaches the model through the instance parameters below, which a deck sets from the
// kit's own corner parameters; the fitted values are in params.va.
`include "disciplines.vams"
`include "constants.vams"

module ring_vco_model(VDD, VSS, EN, VC, VREF, IBIAS, OUTP, OUTN);
    inout VDD, VSS, EN, VC, VREF, IBIAS, OUTP, OUTN;
    electrical VDD, VSS, EN, VC, VREF, IBIAS, OUTP, OUTN;

    // the kit's corner: sw_vth0 and sw_u0 of the two g5v0d10v5 devices, and sw_cap_mim_ca
    parameter real dvthn = 0.0;
    parameter real u0n = 1.0;
    parameter real dvthp = 0.0;
    parameter real u0p = 1.0;
    parameter real cam = 2e-15;

    `include "params.va"

    real supply, temp, knee, drive, rise, f_final, f_now, swing, idd, leak, settle, first, since, on, running, phase, shape;

    analog begin
        supply = V(VDD, VSS);
        temp = $temperature - `P_CELSIUS0;
        on = V(EN, VSS) > 0.5 * supply ? 1.0 : 0.0;
        // time since EN rose, held at zero while EN is low
        since = idt(on, 0.0, 1.0 - on);

        // V-to-I above its knee, less steep where the converter saturates, over the offset current
        knee = vt0 + dvthn + tcv * (temp - 27.0);
        drive = vs * ln(1.0 + limexp((V(VC, VSS) - knee) / vs));
        rise = kv * u0n * pow(($temperature) / 300.15, -mexp) * drive / (1.0 + drive / vq);
        f_final = (f_off * (1.0 + at * (temp - 27.0)) + rise) * (1.0 + bp * dvthp) * (1.0 + cp * (u0p - 1.0))
                  * (1.0 + kp * (supply - 3.3)) / (1.0 + wc * (cam / 2e-15 - 1.0));

        // the ring starts once the bias has settled and runs fast at first, as VBN overshoots
        settle = ts0 + tst * (temp - 27.0) + tsn * dvthn + tsp * dvthp;
        first = settle - tau * ln(fa / 0.01);
        running = (on > 0.5 && since >= first) ? 1.0 : 0.0;
        f_now = f_final * (1.0 + fa * limexp(-(since - first) / tau));
        phase = idt(f_now * running, 0.0, 1.0 - running);
        shape = cos(`M_TWO_PI * phase);

        swing = sw0 + swf * (f_final - 20e6) + swt * (temp - 27.0) + swn * dvthn + swp * dvthp;
        V(OUTP, VSS) <+ vcm + 0.25 * swing * shape;
        V(OUTN, VSS) <+ vcm - 0.25 * swing * shape;

        leak = ioff0 + ioff1 * exp(-dvthn / nleak + (temp - 27.0) / tleak);
        idd = on > 0.5 ? i0 + if1 * f_final + it * (temp - 27.0) : leak;
        I(VDD, VSS) <+ idd;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
        I(EN, VSS) <+ V(EN, VSS) * 1e-12;
        I(VC, VSS) <+ V(VC, VSS) * 1e-12;
        I(VREF, VSS) <+ V(VREF, VSS) * 1e-12;
    end
endmodule
