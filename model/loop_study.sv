// Loop study of redpoll-bridge

module loop_study;

  redpoll_loop loop ();

  real kx_point [0:2];
  real start_phase [0:3];

  function real ratiometric(input real ratio);
    ratiometric = (ratio - 1.0) / (ratio + 1.0);
  endfunction

  // error in r as a share of the full scale of 2/3, in percent
  function real error_fs_pct(input real ratio, input real ideal);
    error_fs_pct = (ratiometric(ratio) - ratiometric(ideal)) / (2.0 / 3.0) * 100.0;
  endfunction

  // two-fsw-period reading after 24 us, as the transistor benches take it
  task reading(input real f1, input real kx, input integer fraction, input real error,
               input real phase0, output real ratio);
    real t_from;
    integer count;
    loop.f1 = f1;
    loop.use_fraction = fraction;
    loop.set_sensor(kx);
    loop.start(error, phase0);
    t_from = 24.0e-6;
    count = $rtoi((t_from + 2.0 * loop.fsw_period()) / loop.fsw_period()) + 2;
    loop.run(count);
    ratio = loop.read_ratio(t_from, t_from + 2.0 * loop.fsw_period());
  endtask

  task reading_table(input real f1);
    integer i, j, fraction;
    real ratio, ideal, worst, e;
    for (fraction = 1; fraction >= 0; fraction = fraction - 1)
      for (i = 0; i < 3; i = i + 1) begin
        worst = 0.0;
        for (j = 0; j < 4; j = j + 1) begin
          reading(f1, kx_point[i], fraction, 0.02, start_phase[j], ratio);
          ideal = loop.balance_ratio();
          e = (ratio / ideal - 1.0) * 100.0;
          if (e < 0) e = -e;
          if (e > worst) worst = e;
        end
        $display("reading f1=%0.0f kHz fraction=%0d kx=%+0.4f g=%0.3f ideal=%0.4f worst_error=%0.4f %% of ratio (%0.4f %% FS)",
                 f1 / 1e3, fraction, kx_point[i], loop.loop_gain(), ideal, worst,
                 worst / 100.0 * ideal * 2.0 / ((ideal + 1.0) * (ideal + 1.0)) / (2.0 / 3.0) * 100.0);
      end
  endtask

  // f2 over each fsw period after enable, from a held state off by error
  task settling(input real f1, input real kx, input real error);
    integer k, settled;
    real e;
    loop.f1 = f1;
    loop.use_fraction = 1;
    loop.set_sensor(kx);
    loop.start(error, 0.3);
    loop.run(16);
    settled = -1;
    for (k = 15; k >= 0; k = k - 1) begin
      e = (loop.f2_period[k] / loop.f1 / loop.balance_ratio() - 1.0) * 100.0;
      if (e < 0) e = -e;
      if (e > 0.1 && settled < 0) settled = k + 1;
    end
    $write("settling f1=%0.0f kHz kx=%+0.4f start=%+0.2f %%:", f1 / 1e3, kx, error * 100.0);
    for (k = 0; k < 6; k = k + 1)
      $write(" %+0.4f", (loop.f2_period[k] / loop.f1 / loop.balance_ratio() - 1.0) * 100.0);
    if (settled < 0) settled = 0;
    $display(" %% ; within 0.1 %% from %0.1f us", settled * loop.fsw_period() * 1e6);
  endtask

  // long gate of 4096 f1 cycles near a half-integer packet count
  task long_gate(input real f1, input real ratio, input real t_dead);
    real kx, measured;
    kx = (ratio - 1.0) / (ratio + 1.0);
    loop.f1 = f1;
    loop.use_fraction = 1;
    loop.t_delay = t_dead / 2.0;
    loop.t_reset = t_dead / 2.0;
    loop.set_sensor(kx);
    loop.start(0.0, 0.3);
    loop.run(520);
    measured = loop.read_ratio(24.0e-6, 24.0e-6 + 4096.0 / loop.f1);
    $display("long gate f1=%0.0f kHz ratio=%0.5f dead=%0.2f ns: measured=%0.5f error=%+0.4f %% FS",
             f1 / 1e3, ratio, t_dead * 1e9, measured, error_fs_pct(measured, ratio));
    loop.t_delay = 0.0;
    loop.t_reset = 0.0;
  endtask

  // fraction gain that differs between the two directions
  task asymmetry(input real mismatch);
    integer i, j;
    real ratio, worst, e;
    loop.gain_up = 1.0 + mismatch / 2.0;
    loop.gain_down = 1.0 - mismatch / 2.0;
    for (i = 0; i < 3; i = i + 1) begin
      worst = 0.0;
      for (j = 0; j < 4; j = j + 1) begin
        reading(1.0e6, kx_point[i], 1, 0.0, start_phase[j], ratio);
        e = error_fs_pct(ratio, loop.balance_ratio());
        if (e < 0) e = -e;
        if (e > worst) worst = e;
      end
      $display("asymmetry %0.1f %% kx=%+0.4f worst=%0.4f %% FS", mismatch * 100.0, kx_point[i], worst);
    end
    loop.gain_up = 1.0;
    loop.gain_down = 1.0;
  endtask

  initial begin
    kx_point[0] = -1.0 / 3.0;
    kx_point[1] = 0.0;
    kx_point[2] = 1.0 / 3.0;
    start_phase[0] = 0.0;
    start_phase[1] = 0.3;
    start_phase[2] = 0.55;
    start_phase[3] = 0.8;

    $display("running the two-period readings");
    reading_table(1.0e6);
    reading_table(250.0e3);

    $display("running the settling cases");
    settling(1.0e6, 1.0 / 3.0, 0.02);
    settling(1.0e6, 1.0 / 3.0, 0.0005);
    settling(1.0e6, -1.0 / 3.0, 0.02);
    settling(250.0e3, 1.0 / 3.0, 0.02);
    // held at kx = -1/3, sensor now at +1/3: f2 starts at half the balance
    settling(1.0e6, 1.0 / 3.0, -0.75);

    $display("running the long gates near N2 = 4.5");
    long_gate(1.0e6, 1.125, 0.0);
    long_gate(1.0e6, 1.125, 35.0e-9);
    long_gate(1.0e6, 1.125 * 1.003, 35.0e-9);
    long_gate(1.0e6, 1.125 * 0.997, 35.0e-9);
    long_gate(1.0e6, 1.1, 35.0e-9);

    // residues of the two-capacitor VFC from the vfc bench at tt
    long_gate(1.0e6, 1.125 * 1.003, 0.90e-9);
    long_gate(1.0e6, 1.125 * 0.997, 0.90e-9);
    long_gate(250.0e3, 1.125 * 1.003, -9.72e-9);
    long_gate(250.0e3, 1.125 * 0.997, -9.72e-9);

    $display("running the fraction asymmetry cases");
    asymmetry(0.01);
    $finish;
  end

endmodule
