// RIBAR behavioural model: store current, power-good with hysteresis and the load switch
`include "constants.vams"
`include "disciplines.vams"

module ribar_model(store, pg, rail, vss);
    inout store, pg, rail, vss;
    electrical store, pg, rail, vss;
    electrical hyst;

    // drive and enable
    (* type = "instance" *) parameter real pdel_dbm = -12 from [-60:20];
    (* type = "instance" *) parameter real en = 1 from [0:1];

    // rectifier, against x = (pdel_dbm - p_ref_dbm)/10
    parameter real p_ref_dbm = -15;
    parameter real isc_c0 = -11.0;
    parameter real isc_c1 = 2.0;
    parameter real isc_c2 = 0.0;
    parameter real voc_c0 = 1.5;
    parameter real voc_c1 = 0.4;
    parameter real voc_c2 = 0.0;
    parameter real droop_c0 = 0.2;
    parameter real droop_c1 = 0.0;
    parameter real droop_c2 = 0.0;
    parameter real knee_c0 = -2.0;
    parameter real knee_c1 = 0.0;
    parameter real knee_c2 = 0.0;
    parameter real reverse = 10 from (0:inf);

    // internal charge of the stages, seen at the store
    parameter real c_int = 0 from [0:inf);

    // clamp: shunt and sense branch
    parameter real clamp_is = 1e-6 from [0:inf);
    parameter real clamp_vk = 1.5;
    parameter real clamp_vs = 0.05 from (0:inf);
    parameter real sense_is = 0 from [0:inf);
    parameter real sense_vk = 1.0;
    parameter real sense_vs = 0.05 from (0:inf);

    // detector drain with pg low (lo) and high (hi)
    parameter real det_lo1 = 0;
    parameter real det_lo2 = 0;
    parameter real det_lo3 = 0;
    parameter real det_hi1 = 0;
    parameter real det_hi2 = 0;
    parameter real det_hi3 = 0;

    // thresholds and delays
    parameter real vth_rise = 1.2;
    parameter real vth_fall = 0.9;
    parameter real tau_rise = 0.3e-6 from (0:inf);
    parameter real tau_fall = 3e-6 from (0:inf);
    parameter real v_width = 5e-3 from (0:inf);
    parameter real s_width = 0.01 from (0:inf);
    parameter real r_pg = 1e3 from (0:inf);

    // load switch
    parameter real sw_k = 1e-3 from [0:inf);
    parameter real sw_vt = 0.4;
    parameter real sw_vs = 0.05 from (0:inf);

    real x, isc, voc, droop, knee, u, shape, i_rect;
    real v, s, on, i_clamp, i_det, vth, target, tau;
    real forward, backward, i_switch;

    analog begin
        v = V(store, vss);
        s = V(hyst);
        // pg and the switch follow the state as a logic level would, flipping at one half
        on = 0.5 * (1 + tanh((s - 0.5) / s_width));

        // rectifier: short-circuit current, droop, and a knee at the open-circuit voltage
        x = (pdel_dbm - p_ref_dbm) / 10;
        isc = exp(isc_c0 + isc_c1 * x + isc_c2 * x * x);
        voc = voc_c0 + voc_c1 * x + voc_c2 * x * x;
        droop = droop_c0 + droop_c1 * x + droop_c2 * x * x;
        knee = exp(knee_c0 + knee_c1 * x + knee_c2 * x * x);
        u = (v - voc) / knee;
        // the same ratio written both ways, so that neither exponential overflows
        if (u < 0)
            shape = (1 - exp(u)) / (1 + reverse * exp(u));
        else
            shape = (exp(-u) - 1) / (exp(-u) + reverse);
        i_rect = isc * exp(-droop * v) * shape;

        // clamp and detector drains
        i_clamp = clamp_is * pow(ln(1 + exp((v - clamp_vk) / clamp_vs)), 2)
                + sense_is * pow(ln(1 + exp((v - sense_vk) / sense_vs)), 2);
        i_det = (1 - on) * v * (det_lo1 + v * (det_lo2 + v * det_lo3))
              + on * v * (det_hi1 + v * (det_hi2 + v * det_hi3));

        // load switch, gate at vss once pg is high and en set
        forward = pow(ln(1 + exp((v - sw_vt) / sw_vs)), 2);
        backward = pow(ln(1 + exp((V(rail, vss) - sw_vt) / sw_vs)), 2);
        i_switch = en * on * sw_k * (forward - backward);

        I(store, vss) <+ -i_rect + i_clamp + i_det;
        I(store, vss) <+ ddt(c_int * v);
        I(store, rail) <+ i_switch;

        // hysteresis: pg selects the falling threshold, as the detector's tap select does
        vth = vth_rise - (vth_rise - vth_fall) * on;
        target = 0.5 * (1 + tanh((v - vth) / v_width));
        // rising and falling delays differ, so the time constant follows the way the state moves
        tau = tau_fall + (tau_rise - tau_fall) * 0.5 * (1 + tanh((target - s) / s_width));
        I(hyst) <+ (V(hyst) - target) / tau;
        I(hyst) <+ ddt(V(hyst));

        I(pg, vss) <+ (V(pg, vss) - on * v) / r_pg;
    end
endmodule
