// =============================================================================
// frontend.va  post-amplifier, RSSI and comparator on IF amplitude
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module frontend(ifamp, iffreq, cmp, outamp, env, vdd, vss);
  input  ifamp, iffreq;
  output cmp, outamp, env;
  inout  vdd, vss;
  electrical ifamp, iffreq, cmp, outamp, env, vdd, vss;

  // envelope and comparator states, one volt full scale
  electrical envelope, decision;

  // ---------------------------------------------------------------- parameters
  parameter real gain_db   = 52.0   from (0:inf);
  parameter real f3db      = 700e6  from (0:inf);
  parameter real npole     = 6      from [1:inf);
  parameter real sharp     = 1      from [1:inf);
  parameter real swing     = 1.25   from (0:inf);
  parameter real rssi_fc   = 1.0e9  from (0:inf);
  parameter real trip      = 0.18   from (0:inf);
  parameter real law       = 2.0    from (0:inf);
  parameter real tau_env   = 19e-9  from (0:inf);
  parameter real hyst      = 0.1    from (0:1);
  parameter real t_cmp     = 11e-9  from (0:inf);
  // Slope of the comparator's feedback loop. Above 1 the state is bistable.
  // At 20 the delay is within 13% of t_cmp once the input lies a tenth of
  // the hysteresis half-width past the switching point.
  parameter real cmp_slope = 20     from (1:inf);

  real pole_hz, freq_hz, gain, amplitude, detected, ratio;
  real fall_env, half_width, centre, turn, level, knee;

  analog begin
    // ------------------------------------------------------------ post-amplifier
    // npole poles whose knee sharpens with sharp (1 for equal real poles),
    // placed so that the chain is 3 dB down at f3db, and a tanh limiter that
    // leaves exactly the small-signal gain at low amplitude
    pole_hz   = f3db / pow(pow(2.0, sharp / npole) - 1.0, 0.5 / sharp);
    freq_hz   = abs(V(iffreq, vss)) * 1e9;
    gain      = pow(10.0, gain_db / 20.0) / pow(1.0 + pow(freq_hz / pole_hz, 2.0 * sharp), npole / (2.0 * sharp));
    amplitude = swing * tanh(gain * max(V(ifamp, vss), 0.0) / swing);
    V(outamp, vss) <+ amplitude;

    // ------------------------------------------------------------ RSSI
    // Two equal poles at rssi_fc ahead of the rectifier. The rectified level
    // is taken over the replica's, so it is 1 at the trip.
    detected = amplitude / (1.0 + pow(freq_hz / rssi_fc, 2));
    ratio    = pow(detected / trip, law);

    // envelope, tau_env de/dt = ratio - e
    // env is e - 1: 0 at the trip and -1 with no signal. On the transistors
    // it stands for (ENV - ENVREF - Vup) / (ENVREF + Vup - ENV at rest),
    // where Vup is the comparator's upper switching point.
    I(envelope) <+ V(envelope) - ratio;
    I(envelope) <+ tau_env * ddt(V(envelope));
    V(env, vss) <+ V(envelope) - 1.0;

    // ------------------------------------------------------------ comparator
    // The state y follows t dy/dt = tanh(k (x + y)) - y, with k = cmp_slope.
    // It switches up at x = +turn and down at x = -turn, where
    // turn = r - atanh(r)/k and r = sqrt(1 - 1/k). x is scaled so that y
    // switches up at env = 0 and down at the envelope of trip x (1 - hyst).
    // t = t_cmp/ln 2 gives a delay of t_cmp to mid-rail for a large step.
    fall_env   = pow(1.0 - hyst, law) - 1.0;
    half_width = -fall_env / 2.0;
    centre     = fall_env / 2.0;
    knee       = sqrt(1.0 - 1.0 / cmp_slope);
    turn       = knee - 0.5 * ln((1.0 + knee) / (1.0 - knee)) / cmp_slope;
    level      = (V(envelope) - 1.0 - centre) / half_width * turn;

    I(decision) <+ V(decision) - tanh(cmp_slope * (level + V(decision)));
    I(decision) <+ t_cmp / ln(2.0) * ddt(V(decision));
    V(cmp, vss) <+ V(vdd, vss) * (1.0 + V(decision)) / 2.0;
  end
endmodule
