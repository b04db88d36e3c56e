// ------------------------------------------------------------------------------
// lo24.va  Behavioural model of the 24 GHz LO
// ------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module lo24(vcc, gnd, vtune, band, enable, iref, vco_p, vco_n, div_p, div_n, divq_p, divq_n);

inout vcc, gnd, vtune, band, enable, iref, vco_p, vco_n, div_p, div_n, divq_p, divq_n;
electrical vcc, gnd, vtune, band, enable, iref, vco_p, vco_n, div_p, div_n, divq_p, divq_n;

// phase in cycles, time awake in ns
electrical phase, age;

// ==============================================================================
// Tank
// ==============================================================================
// C(vtune) of each range is a tanh law, the shape of an inversion-mode
// varactor, fitted to transistor runs of the VCO with its buffer and load.
parameter real l_tank    = 250e-12 from (0:inf);
parameter real c_min_0   = 160e-15 from (0:inf);
parameter real c_var_0   = 20e-15  from [0:inf);
parameter real v_mid_0   = 1.25;
parameter real v_width_0 = 0.5     from (0:inf);
parameter real c_min_1   = 150e-15 from (0:inf);
parameter real c_var_1   = 20e-15  from [0:inf);
parameter real v_mid_1   = 1.25;
parameter real v_width_1 = 0.5     from (0:inf);
parameter real c_floor   = 1e-15   from (0:inf);

// ==============================================================================
// Wake-up
// ==============================================================================
parameter real t_start   = 4.0     from (0:inf);   // ns, enable to half amplitude
parameter real t_rise    = 0.5     from (0:inf);   // ns
parameter real df_wake   = 0.0;                    // relative offset at t_start
parameter real t_wake    = 1.0     from (0:inf);   // ns
parameter real t_reset   = 1.0     from (0:inf);   // ns, asleep

// ==============================================================================
// Pins
// ==============================================================================
parameter real vco_cm    = 1.6;
parameter real vco_pp    = 1.1     from [0:inf);   // differential peak to peak
parameter real r_vco     = 40      from (0:inf);
parameter real div_cm    = 1.9;
parameter real div_pp    = 0.7     from [0:inf);
parameter real r_div     = 100     from (0:inf);
parameter real div_edge  = 3.0     from (0:inf);   // squareness of the divided output
parameter real i_run     = 33e-3   from [0:inf);
parameter real i_sleep   = 1e-9    from [0:inf);
parameter real r_iref    = 8e3     from (0:inf);

// vtune pin: capacitance of each state and the charge that a wake at v_wake
// returns to the node that holds vtune
parameter real c_pin_run   = 150e-15 from (0:inf);
parameter real c_pin_sleep = 150e-15 from (0:inf);
parameter real q_wake      = 0.0;
parameter real v_wake      = 1.25;
parameter real v_edge    = 0.05    from (0:inf);   // width of the logic thresholds
parameter integer waveforms = 1    from [0:1];     // 0: outputs rest at their common mode

real vdd, awake, upper, c_0, c_1, cap, hertz, running, envelope;
real angle, quarter, square, carrier, quadrature, square_q, q_pin;

analog begin

    // ==========================================================================
    // Controls
    // ==========================================================================
    vdd   = V(vcc, gnd);
    awake = 0.5 * (1 + tanh((V(enable, gnd) - 0.5 * vdd) / v_edge));
    upper = 0.5 * (1 + tanh((V(band, gnd) - 0.5 * vdd) / v_edge));

    // ==========================================================================
    // Frequency
    // ==========================================================================
    c_0   = c_min_0 + c_var_0 * 0.5 * (1 - tanh((V(vtune, gnd) - v_mid_0) / v_width_0));
    c_1   = c_min_1 + c_var_1 * 0.5 * (1 - tanh((V(vtune, gnd) - v_mid_1) / v_width_1));
    cap   = max((1 - upper) * c_0 + upper * c_1, c_floor);
    hertz = 1 / (2 * `M_PI * sqrt(l_tank * cap));
    hertz = hertz * (1 + df_wake * exp(-max(V(age) - t_start, 0) / t_wake));

    // ==========================================================================
    // States
    // ==========================================================================
    // Both states are held at zero by a conductance in the operating point
    // and integrate from the first time step on. A plain ddt leaves the
    // operating point singular on these nodes. Asleep, both return to zero,
    // so a long duty-cycled record keeps the phase node small.
    running = ($abstime > 0) ? 1 : 0;
    I(phase) <+ 1e-9 * ddt(V(phase)) - running * (awake * 1e-9 * hertz - (1 - awake) * V(phase) / t_reset)
                + (1 - running) * V(phase);
    I(age)   <+ 1e-9 * ddt(V(age)) - running * (awake - (1 - awake) * V(age) / t_reset)
                + (1 - running) * V(age);

    // ==========================================================================
    // Outputs
    // ==========================================================================
    envelope = awake * 0.5 * (1 + tanh((V(age) - t_start) / t_rise)) * waveforms;
    angle    = 2 * `M_PI * V(phase);
    carrier  = envelope * 0.25 * vco_pp * cos(angle);
    quarter  = sin(angle / 4);
    square   = envelope * 0.25 * div_pp * tanh(div_edge * quarter) / tanh(div_edge);

    // Q comes from div2's master, which switches a quarter of the divided
    // period ahead of the slave that gives I
    quadrature = cos(angle / 4);
    square_q   = envelope * 0.25 * div_pp * tanh(div_edge * quadrature) / tanh(div_edge);

    I(vco_p, gnd)  <+ (V(vco_p, gnd) - vco_cm - carrier) / r_vco;
    I(vco_n, gnd)  <+ (V(vco_n, gnd) - vco_cm + carrier) / r_vco;
    I(div_p, gnd)  <+ (V(div_p, gnd) - div_cm - square) / r_div;
    I(div_n, gnd)  <+ (V(div_n, gnd) - div_cm + square) / r_div;
    I(divq_p, gnd) <+ (V(divq_p, gnd) - div_cm - square_q) / r_div;
    I(divq_n, gnd) <+ (V(divq_n, gnd) - div_cm + square_q) / r_div;

    // ==========================================================================
    // Supply and inputs
    // ==========================================================================
    I(vcc, gnd)    <+ i_sleep + awake * (i_run - i_sleep);
    I(iref, gnd)   <+ V(iref, gnd) / r_iref;
    q_pin = c_pin_sleep * V(vtune, gnd)
            + awake * ((c_pin_run - c_pin_sleep) * (V(vtune, gnd) - v_wake) - q_wake);
    I(vtune, gnd)  <+ ddt(q_pin) + 1e-12 * V(vtune, gnd);
    I(band, gnd)   <+ 1e-12 * V(band, gnd);
    I(enable, gnd) <+ 1e-12 * V(enable, gnd);
end

endmodule
