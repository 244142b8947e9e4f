// Packet-level loop of redpoll-bridge

module redpoll_loop;

  // sensor
  real c0 = 2.0e-12;
  real kx = 0.0;
  real c1, c2;

  // excitation and loop integrator
  real dv = 0.055;
  real cf3 = 5.0e-12;
  real f1 = 1.0e6;
  integer n1 = 4;

  // VFC curve, f2/f1 against v3 - VCM
  real vfc_mid = 1.4;
  real vfc_gain = 11.4;
  real vfc_min = 0.05;
  real vfc_max = 3.0;

  // comparator delay and reset
  real t_delay = 0.0;
  real t_reset = 0.0;

  // fraction branch gains, ending half up and down
  integer use_fraction = 1;
  real gain_up = 1.0;
  real gain_down = 1.0;

  // state
  real v3;
  real phase;
  integer pulses;
  real t_last;

  // F2 edge record
  integer max_edges = 200000;
  real edge_time [0:199999];
  integer edges;

  // per-period record
  real f2_period [0:9999];
  integer periods;

  function real fsw_period();
    fsw_period = 8.0 / f1;
  endfunction

  function real vfc_ratio(input real v);
    real r;
    r = vfc_mid + vfc_gain * v;
    if (r < vfc_min) r = vfc_min;
    if (r > vfc_max) r = vfc_max;
    vfc_ratio = r;
  endfunction

  // v3 - VCM that gives a ratio, on the linear part of the curve
  function real vfc_input(input real ratio);
    vfc_input = (ratio - vfc_mid) / vfc_gain;
  endfunction

  function real balance_ratio();
    balance_ratio = c1 / c2;
  endfunction

  function real loop_gain();
    loop_gain = vfc_gain * f1 * c2 * dv / (f1 / 4.0 * cf3);
  endfunction

  task set_sensor(input real k);
    kx = k;
    c1 = c0 * (1.0 + kx);
    c2 = c0 * (1.0 - kx);
  endtask

  // start from a held state whose f2 is off the balance by a relative error
  task start(input real error, input real start_phase);
    v3 = vfc_input(balance_ratio() * (1.0 + error));
    phase = start_phase;
    pulses = 0;
    edges = 0;
    periods = 0;
    t_last = -1.0 / f1;
  endtask

  // measured VFC phase at time t, from pulses counted and the sampled ramp
  function real measured_phase(input real t, input real f2);
    real tau, ramp, psi;
    tau = t - t_last;
    ramp = 1.0 / f2 - t_delay - t_reset;
    if (tau < t_reset) psi = 0.0;
    else psi = (tau - t_reset) / ramp;
    measured_phase = pulses + psi;
  endfunction

  // advance the VFC to time t at constant f2, recording each F2 edge
  task advance(input real t_from, input real t_to, input real f2);
    real t_edge;
    t_edge = t_from + (1.0 - (phase - $floor(phase))) / f2;
    while (t_edge <= t_to) begin
      if (edges < max_edges) begin
        edge_time[edges] = t_edge;
        edges = edges + 1;
      end
      pulses = pulses + 1;
      t_last = t_edge;
      t_edge = t_edge + 1.0 / f2;
    end
    phase = phase + f2 * (t_to - t_from);
  endtask

  // one fsw period from the start of the parked half, CH sampled at its start
  task run_period(input integer k);
    real t0, tg_start, tg_end, f2, m_start, m_end, n_start, n_end, count;
    t0 = k * fsw_period();
    f2 = f1 * vfc_ratio(v3);
    f2_period[k] = f2;
    periods = k + 1;
    tg_start = t0 + 3.5 / f1;
    tg_end = t0 + 7.5 / f1;

    advance(t0, tg_start, f2);
    n_start = pulses;
    m_start = measured_phase(tg_start, f2);
    advance(tg_start, tg_end, f2);
    n_end = pulses;
    m_end = measured_phase(tg_end, f2);
    advance(tg_end, t0 + fsw_period(), f2);

    if (use_fraction)
      count = (n_end - n_start) + gain_up * (m_end - n_end) - gain_down * (m_start - n_start);
    else
      count = n_end - n_start;
    v3 = v3 + dv * (c1 * n1 - c2 * count) / cf3;
  endtask

  task run(input integer count);
    integer k;
    for (k = 0; k < count; k = k + 1) run_period(k);
  endtask

  // F2 phase at t, interpolated between recorded edges
  function real edge_phase(input real t);
    integer i;
    edge_phase = -1.0;
    for (i = 0; i + 1 < edges; i = i + 1)
      if (edge_time[i] <= t && edge_time[i + 1] > t)
        edge_phase = i + (t - edge_time[i]) / (edge_time[i + 1] - edge_time[i]);
  endfunction

  // f2/f1 over a window, from interpolated edge times
  function real read_ratio(input real t_from, input real t_to);
    read_ratio = (edge_phase(t_to) - edge_phase(t_from)) / (t_to - t_from) / f1;
  endfunction

endmodule
