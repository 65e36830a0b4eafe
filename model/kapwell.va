`include "constants.vams"
`include "disciplines.vams"

module kapwell(WELL, PD, HOLD, FIRE, CLR, CLEAR, FLAG, BIAS_OK, VDDA, VSSA);
    inout WELL, FLAG, BIAS_OK, VDDA, VSSA;
    input PD, HOLD, FIRE, CLR, CLEAR;
    electrical WELL, PD, HOLD, FIRE, CLR, CLEAR, FLAG, BIAS_OK, VDDA, VSSA;

    // STATE NODES
    // Each holds one state variable as a voltage. Currents are held in microamps.
    electrical bias_state, bias_lag;    // bias current, share of its final value
    electrical booster_state;           // booster drive, as sink current, uA
    electrical sink_state;              // sink current, uA
    electrical copy_state;              // copy current before the ratio, uA
    electrical plate;                   // injector bottom plate
    electrical node;                    // comparator integrating node, V
    electrical trip_state;              // gain stage and inverter, 0 to 1
    electrical latch_state;             // flag latch, 0 to 1
    electrical correction;              // restorer's correction, uA
    electrical fall_state;              // floor detector, 0 to 1
    electrical freeze_timer;            // freeze timer, 0 to 1

    // BIAS
    parameter real t_bias = 60e-9 from (0:inf);         // PD release to BIAS_OK
    parameter real idd_active = 60e-6 from [0:inf);
    parameter real idd_pd = 1e-9 from [0:inf);

    // CONVEYOR
    parameter real v_rest = 0.08 from (0:inf);          // well at rest
    parameter real i_s = 8e-6 from (0:inf);             // standing current into the well
    parameter real g_in = 2e-3 from (0:inf);            // input conductance at rest
    parameter real tau_loop = 1e-9 from (0:inf);        // first pole of the sink current behind the well
    parameter real tau_sink = 0.2e-9 from (0:inf);      // second pole
    parameter real c_in = 0.3e-12 from [0:inf);         // conveyor and wiring on the well, injector excluded
    parameter real i_sink_max = 1e-3 from (0:inf);
    parameter real n_copy = 1 from (0:inf);
    parameter real tau_copy = 0.2e-9 from (0:inf);      // copy and regulated cascode
    parameter real g_switch = 1e-3 from (0:inf);        // well switch, closed

    // COMPARATOR
    parameter real i_up = 15e-6 from (0:inf);           // threshold and replica currents into the node
    parameter real c_int = 40e-15 from (0:inf);
    parameter real v_clamp = 1.3 from (0:inf);          // node at rest
    parameter real v_slope = 0.05 from (0:inf);         // clamp current rises e-fold per v_slope
    parameter real v_trip = 1.0 from (0:inf);           // gain stage threshold
    parameter real v_width = 0.02 from (0:inf);         // gain stage transition, half width
    parameter real t_trip = 0.3e-9 from (0:inf);        // node crossing to TRIP

    // BASELINE RESTORER
    parameter real i_set = 6.3e-6 from (0:inf);         // clamp current held at tracking balance
    parameter real tau_fast = 22e-9 from (0:inf);       // FIRE and CLR high
    parameter real tau_slow = 210e-9 from (0:inf);      // FIRE high alone
    parameter real tau_reset = 12e-9 from (0:inf);      // FIRE low, back to zero correction
    parameter real floor_ratio = 0.4 from (0:1);        // clamp floor, share of i_set
    parameter real t_floor = 40e-9 from (0:inf);        // clamp under its floor to the freeze
    parameter real t_freeze = 30e-9 from (0:inf);
    parameter real i_clip_up = 6e-6 from (0:inf);       // most correction added to the replica
    parameter real i_clip_down = 3e-6 from (0:inf);     // most taken off
    parameter real i_kick = 0.4e-6 from [0:inf);        // correction lost when CLR falls

    // LATCH AND INJECTOR
    parameter real t_flag = 0.2e-9 from (0:inf);        // TRIP to FLAG
    parameter real c_inj = 111e-15 from [0:inf);
    parameter real r_plate = 2e3 from (0:inf);          // plate driver

    // STRUCTURE
    // These shape the equations and are no figure of the circuit. The latch gain above 4 makes it
    // bistable, and a set outweighs a reset, as in the circuit.
    localparam real latch_gain = 8;
    localparam real set_weight = 16;
    localparam real reset_weight = 8;
    localparam real pd_weight = 30;
    localparam real bias_lag_steps = 1.678;             // (1 + x) exp(-x) = 0.5, two equal poles
    localparam real bias_off_time = 1e-9;
    localparam real r_out = 100;
    localparam real g_node_off = 1e-4;                  // node pulled to VDDA in power-down
    localparam real v_sat_copy = 0.1;
    localparam real v_sat_mirror = 0.2;
    localparam real floor_width = 0.02;                 // floor detector transition, share of i_set
    localparam real t_empty = 1e-9;                     // floor detector and timer reset
    localparam real t_windup = 1e-9;                    // hold of the correction at its clip
    localparam real clip_knee = 0.02;                   // uA

    real vdd, vwell, vnode;
    real pd, hold, fire, clr, clear;
    real bias, bias_target, bias_tau, bias_ok;
    real sink_lin, sink_soft, sink_target, i_sink, i_copy;
    real clamp_rest, trip_target, reset_drive, latch_arg;
    real i_clamp, i_corr, below, fall, expired, frozen, fast, gain, tracking;

    analog function real logic_level;
        input v, supply;
        real v, supply;
        // the floor keeps the first Newton step, with every node at zero, finite
        logic_level = 0.5 * (1 + tanh((v - 0.5 * supply) / max(0.05 * supply, 0.01)));
    endfunction

    // smooth max(x, 0) over a knee of width scale
    analog function real soft_positive;
        input x, scale;
        real x, scale;
        if (x > 0)
            soft_positive = x + scale * ln(1 + exp(-x / scale));
        else
            soft_positive = scale * ln(1 + exp(x / scale));
    endfunction

    // smooth min(max(x, low), high)
    analog function real soft_clip;
        input x, low, high, scale;
        real x, low, high, scale;
        soft_clip = low + soft_positive(x - low, scale) - soft_positive(x - high, scale);
    endfunction

    analog begin
        vdd = V(VDDA, VSSA);
        vwell = V(WELL, VSSA);
        vnode = V(node, VSSA);

        pd = logic_level(V(PD, VSSA), vdd);
        hold = logic_level(V(HOLD, VSSA), vdd);
        fire = logic_level(V(FIRE, VSSA), vdd);
        clr = logic_level(V(CLR, VSSA), vdd);
        clear = logic_level(V(CLEAR, VSSA), vdd);

        // BIAS
        // Two equal poles give the start-up its delay, and BIAS_OK is the half-way point.
        bias_target = 1 - pd;
        bias_tau = (1 - pd) * t_bias / bias_lag_steps + pd * bias_off_time;
        I(bias_lag) <+ V(bias_lag) - bias_target;
        I(bias_lag) <+ bias_tau * ddt(V(bias_lag));
        I(bias_state) <+ V(bias_state) - V(bias_lag);
        I(bias_state) <+ bias_tau * ddt(V(bias_state));
        bias = min(max(V(bias_state), 0), 1);
        bias_ok = 0.5 * (1 + tanh(20 * (bias - 0.5)));

        I(BIAS_OK, VSSA) <+ (V(BIAS_OK, VSSA) - vdd * bias_ok) / r_out;
        I(VDDA, VSSA) <+ idd_pd + bias * (idd_active - idd_pd - i_s);

        // CONVEYOR
        // The sink can only sink. Its current follows the well through two poles, and the copy follows
        // the sink through a third.
        sink_lin = i_s + g_in * (vwell - v_rest);
        sink_soft = soft_positive(sink_lin, 0.05 * i_s);
        sink_target = bias * i_sink_max * tanh(sink_soft / i_sink_max);
        I(booster_state) <+ V(booster_state) - 1e6 * sink_target;
        I(booster_state) <+ tau_loop * ddt(V(booster_state));
        I(sink_state) <+ V(sink_state) - V(booster_state);
        I(sink_state) <+ tau_sink * ddt(V(sink_state));
        i_sink = 1e-6 * V(sink_state);

        I(copy_state) <+ V(copy_state) - V(sink_state);
        I(copy_state) <+ tau_copy * ddt(V(copy_state));
        i_copy = 1e-6 * n_copy * V(copy_state);

        I(VDDA, WELL) <+ bias * i_s;
        I(WELL, VSSA) <+ i_sink;
        I(WELL, VSSA) <+ c_in * ddt(vwell);
        // the switch also closes while BIAS_OK is low, as the conveyor's does
        I(WELL, VSSA) <+ g_switch * (1 - (1 - pd) * (1 - hold) * bias_ok) * vwell;

        // INJECTOR
        I(plate, VSSA) <+ (V(plate, VSSA) - vdd * fire) / r_plate;
        I(WELL, plate) <+ c_inj * ddt(V(WELL, plate));

        // COMPARATOR
        // The node integrates the threshold and replica currents against the copy. The clamp takes the
        // spare current and lets go exponentially below its level. v_clamp is the rest level with no
        // correction, where the clamp carries clamp_rest.
        clamp_rest = i_up - n_copy * i_s;
        i_clamp = bias * clamp_rest * limexp((vnode - v_clamp) / v_slope);

        // BASELINE RESTORER
        // The correction joins the replica's current. While FIRE is high it integrates the clamp's error
        // from i_set, at tau_fast while CLR is high and at tau_slow otherwise. FIRE low returns it to zero
        // at tau_reset, freeze or not. The circuit parks VREP at VSSA in power-down and resets it as the
        // bias comes up after PD falls. Here it resets through power-down, where the bias keeps it off the
        // node.
        i_corr = 1e-6 * soft_clip(V(correction), -1e6 * i_clip_down, 1e6 * i_clip_up, clip_knee);

        // FLOOR AND FREEZE
        // FALL rises t_floor after the clamp drops under its floor, and falls at once when it is back.
        // A freeze then stops the tracking for t_freeze, after which it runs even if FALL stays high. It
        // leaves the fast acquisition alone.
        below = bias * 0.5 * (1 + tanh((floor_ratio * i_set - i_clamp) / (floor_width * i_set)));
        // Each lag divides by its time constant, so that no charge depends on the state it integrates.
        I(fall_state) <+ 1e-9 * (V(fall_state) - below) / (below * t_floor / ln(2) + (1 - below) * t_empty);
        I(fall_state) <+ 1e-9 * ddt(V(fall_state));
        fall = 0.5 * (1 + tanh((V(fall_state) - 0.5) / 0.05));
        I(freeze_timer) <+ 1e-9 * (V(freeze_timer) - fall) / (fall * t_freeze / ln(2) + (1 - fall) * t_empty);
        I(freeze_timer) <+ 1e-9 * ddt(V(freeze_timer));
        expired = 0.5 * (1 + tanh((V(freeze_timer) - 0.5) / 0.05));
        frozen = fall * (1 - expired);

        // SERVO
        // Each term is scaled by tau_slow to keep the state's equation near unity. Turning the fast tail
        // off lowers the correction by i_kick, and turning it on raises it as much. The state is held
        // at the clip, although VREP itself can wind past the limiter.
        fast = fire * clr;
        tracking = fire * (1 - clr) * (1 - frozen);
        gain = fast / tau_fast + tracking / tau_slow;
        I(correction) <+ tau_slow * ddt(V(correction) - 1e6 * i_kick * fast);
        I(correction) <+ -tau_slow * gain * 1e6 * (i_set - i_clamp);
        I(correction) <+ tau_slow * (1 - fire) / tau_reset * V(correction);
        I(correction) <+ tau_slow / t_windup * (V(correction) - 1e6 * i_corr);

        // NODE
        I(node, VSSA) <+ c_int * ddt(vnode);
        I(node, VSSA) <+ i_copy * tanh(vnode / v_sat_copy);
        I(node, VSSA) <+ -bias * (i_up + i_corr) * tanh((vdd - vnode) / v_sat_mirror);
        I(node, VSSA) <+ i_clamp;
        I(node, VSSA) <+ -(1 - bias) * g_node_off * (vdd - vnode);

        trip_target = bias * 0.5 * (1 + tanh((v_trip - vnode) / v_width));
        I(trip_state) <+ V(trip_state) - trip_target;
        I(trip_state) <+ t_trip / ln(2) * ddt(V(trip_state));

        // FLAG LATCH
        // A bistable first-order equation. TRIP sets it over CLR or CLEAR, and PD clears it over TRIP.
        reset_drive = 1 - (1 - clr) * (1 - clear);
        latch_arg = latch_gain * (V(latch_state) - 0.5) + set_weight * V(trip_state)
                    - reset_weight * reset_drive - pd_weight * pd;
        I(latch_state) <+ V(latch_state) - 0.5 * (1 + tanh(latch_arg));
        I(latch_state) <+ t_flag / ln(2) * ddt(V(latch_state));

        I(FLAG, VSSA) <+ (V(FLAG, VSSA) - vdd * V(latch_state)) / r_out;
    end
endmodule
