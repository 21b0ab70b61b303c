module awaiq_model_tb #(
  parameter real GM,
  parameter real ZC,
  parameter real C3,
  parameter real GAIN_ERROR,
  parameter real PHASE_ERROR_DEG,
  parameter real OFFSET_I,
  parameter real OFFSET_Q,
  parameter real AM,
  parameter real PM
);
  localparam real PI = 3.14159265358979323846;

  // one 25 MHz period in the tone windows
  localparam int TONE_SAMPLES = 64;
  localparam real NOMINAL = 0.2;
  localparam real SMALL = 0.001;
  localparam int SWEEP_FIRST_MV = 50;
  localparam int SWEEP_LAST_MV = 800;
  localparam int SWEEP_STEP_MV = 25;

  localparam int GRID = 11;
  localparam int CURVE = 41;

  // 80 ns ripple window in 10 ps steps, bins on the 12.5 MHz grid up to 500 MHz from the LO
  localparam int RIPPLE_SAMPLES = 8000;
  localparam int STEP_PS = 10;
  localparam int RIPPLE_PERIOD_PS = 16000;
  localparam int EDGE_PS = 100;
  localparam real RIPPLE_PEAK = 0.01;
  localparam int TONE_BIN = 2;
  localparam int LAST_BIN = 40;

  // tone ratios further apart than this are rounding noise of the sums
  localparam real FLOOR_DB = 200.0;

  real i_in = 0.0;
  real q_in = 0.0;
  real dvdd = 0.0;
  real quiet = 0.0;
  real out_re, out_im;
  real clean_re, clean_im;
  real grid_re [GRID * GRID];
  real grid_im [GRID * GRID];
  real curve_re [CURVE];
  real curve_im [CURVE];

  awaiq_model #(
    .GM(GM), .ZC(ZC), .C3(C3), .GAIN_ERROR(GAIN_ERROR), .PHASE_ERROR_DEG(PHASE_ERROR_DEG),
    .OFFSET_I(OFFSET_I), .OFFSET_Q(OFFSET_Q), .AM(AM), .PM(PM)
  ) model (
    .i_in(i_in), .q_in(q_in), .dvdd(dvdd), .out_re(out_re), .out_im(out_im)
  );

  // reference for the ripple run
  awaiq_model #(
    .GM(GM), .ZC(ZC), .C3(C3), .GAIN_ERROR(GAIN_ERROR), .PHASE_ERROR_DEG(PHASE_ERROR_DEG),
    .OFFSET_I(OFFSET_I), .OFFSET_Q(OFFSET_Q), .AM(AM), .PM(PM)
  ) clean (
    .i_in(i_in), .q_in(q_in), .dvdd(quiet), .out_re(clean_re), .out_im(clean_im)
  );

  // image sweep, 1 % and 1 degree steps
  for (genvar g = 0; g < GRID; g++) begin : gain_step
    for (genvar p = 0; p < GRID; p++) begin : phase_step
      awaiq_model #(
        .GM(GM), .ZC(ZC), .C3(C3), .GAIN_ERROR((g - 5) / 100.0), .PHASE_ERROR_DEG(p - 5.0),
        .OFFSET_I(OFFSET_I), .OFFSET_Q(OFFSET_Q), .AM(AM), .PM(PM)
      ) point (
        .i_in(i_in), .q_in(q_in), .dvdd(quiet),
        .out_re(grid_re[g * GRID + p]), .out_im(grid_im[g * GRID + p])
      );
    end
  end

  // phase error alone, 0.25 degree steps
  for (genvar p = 0; p < CURVE; p++) begin : curve_step
    awaiq_model #(
      .GM(GM), .ZC(ZC), .C3(C3), .GAIN_ERROR(0.0), .PHASE_ERROR_DEG((p - 20) * 0.25),
      .OFFSET_I(OFFSET_I), .OFFSET_Q(OFFSET_Q), .AM(AM), .PM(PM)
    ) point (
      .i_in(i_in), .q_in(q_in), .dvdd(quiet), .out_re(curve_re[p]), .out_im(curve_im[p])
    );
  end

  // bins of the model at +w, -w, 0 and -3w
  real wanted_re, wanted_im, image_re, image_im;
  real carrier_re, carrier_im, cim3_re, cim3_im;
  real grid_wanted_re [GRID * GRID];
  real grid_wanted_im [GRID * GRID];
  real grid_image_re [GRID * GRID];
  real grid_image_im [GRID * GRID];
  real curve_wanted_re [CURVE];
  real curve_wanted_im [CURVE];
  real curve_image_re [CURVE];
  real curve_image_im [CURVE];

  real ripple_cos [RIPPLE_SAMPLES];
  real ripple_sin [RIPPLE_SAMPLES];
  real spur_re [2 * LAST_BIN + 1];
  real spur_im [2 * LAST_BIN + 1];
  real tone_re, tone_im;

  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic real tone_ratio_db(input real numerator, input real denominator);
    real value;
    value = db(numerator / denominator);
    if (value > FLOOR_DB) value = FLOOR_DB;
    if (value < -FLOOR_DB) value = -FLOOR_DB;
    return value;
  endfunction

  function automatic real ripple_at(input int time_ps);
    int position;
    position = time_ps % RIPPLE_PERIOD_PS;
    if (position < EDGE_PS) return RIPPLE_PEAK * (2.0 * position / EDGE_PS - 1.0);
    if (position < RIPPLE_PERIOD_PS / 2) return RIPPLE_PEAK;
    if (position < RIPPLE_PERIOD_PS / 2 + EDGE_PS)
      return RIPPLE_PEAK * (1.0 - 2.0 * (position - RIPPLE_PERIOD_PS / 2) / EDGE_PS);
    return -RIPPLE_PEAK;
  endfunction

  // one coherent 25 MHz period with I = A cos wt and Q = A sin wt
  task automatic tone_window(input real amplitude);
    real angle, c1, s1, c3, s3;
    wanted_re = 0.0; wanted_im = 0.0;
    image_re = 0.0; image_im = 0.0;
    carrier_re = 0.0; carrier_im = 0.0;
    cim3_re = 0.0; cim3_im = 0.0;
    for (int k = 0; k < GRID * GRID; k++) begin
      grid_wanted_re[k] = 0.0; grid_wanted_im[k] = 0.0;
      grid_image_re[k] = 0.0; grid_image_im[k] = 0.0;
    end
    for (int k = 0; k < CURVE; k++) begin
      curve_wanted_re[k] = 0.0; curve_wanted_im[k] = 0.0;
      curve_image_re[k] = 0.0; curve_image_im[k] = 0.0;
    end

    for (int n = 0; n < TONE_SAMPLES; n++) begin
      angle = 2.0 * PI * n / TONE_SAMPLES;
      c1 = $cos(angle);
      s1 = $sin(angle);
      c3 = $cos(3.0 * angle);
      s3 = $sin(3.0 * angle);
      i_in = amplitude * c1;
      q_in = amplitude * s1;
      #1;

      // bin k adds out exp(-j k angle)
      wanted_re += out_re * c1 + out_im * s1;
      wanted_im += out_im * c1 - out_re * s1;
      image_re += out_re * c1 - out_im * s1;
      image_im += out_im * c1 + out_re * s1;
      carrier_re += out_re;
      carrier_im += out_im;
      cim3_re += out_re * c3 - out_im * s3;
      cim3_im += out_im * c3 + out_re * s3;
      for (int k = 0; k < GRID * GRID; k++) begin
        grid_wanted_re[k] += grid_re[k] * c1 + grid_im[k] * s1;
        grid_wanted_im[k] += grid_im[k] * c1 - grid_re[k] * s1;
        grid_image_re[k] += grid_re[k] * c1 - grid_im[k] * s1;
        grid_image_im[k] += grid_im[k] * c1 + grid_re[k] * s1;
      end
      for (int k = 0; k < CURVE; k++) begin
        curve_wanted_re[k] += curve_re[k] * c1 + curve_im[k] * s1;
        curve_wanted_im[k] += curve_im[k] * c1 - curve_re[k] * s1;
        curve_image_re[k] += curve_re[k] * c1 - curve_im[k] * s1;
        curve_image_im[k] += curve_im[k] * c1 + curve_re[k] * s1;
      end
    end
  endtask

  function automatic real wanted_amplitude();
    return magnitude(wanted_re, wanted_im) / TONE_SAMPLES;
  endfunction

  // 80 ns with the square ripple on vdd, two 25 MHz periods
  task automatic ripple_window(input real amplitude);
    int index;
    real difference_re, difference_im;
    for (int m = 0; m < RIPPLE_SAMPLES; m++) begin
      ripple_cos[m] = $cos(2.0 * PI * m / RIPPLE_SAMPLES);
      ripple_sin[m] = $sin(2.0 * PI * m / RIPPLE_SAMPLES);
    end
    for (int k = 0; k < 2 * LAST_BIN + 1; k++) begin
      spur_re[k] = 0.0;
      spur_im[k] = 0.0;
    end
    tone_re = 0.0;
    tone_im = 0.0;

    for (int n = 0; n < RIPPLE_SAMPLES; n++) begin
      index = (TONE_BIN * n) % RIPPLE_SAMPLES;
      i_in = amplitude * ripple_cos[index];
      q_in = amplitude * ripple_sin[index];
      dvdd = ripple_at(n * STEP_PS);
      #1;

      tone_re += clean_re * ripple_cos[index] + clean_im * ripple_sin[index];
      tone_im += clean_im * ripple_cos[index] - clean_re * ripple_sin[index];
      difference_re = out_re - clean_re;
      difference_im = out_im - clean_im;
      for (int k = -LAST_BIN; k <= LAST_BIN; k++) begin
        index = ((k * n) % RIPPLE_SAMPLES + RIPPLE_SAMPLES) % RIPPLE_SAMPLES;
        spur_re[k + LAST_BIN] += difference_re * ripple_cos[index] + difference_im * ripple_sin[index];
        spur_im[k + LAST_BIN] += difference_im * ripple_cos[index] - difference_re * ripple_sin[index];
      end
    end
    dvdd = 0.0;
  endtask

  real small_signal_db, gain_db, previous_db, previous_mv, ip1db_mv;
  int ip1db_beyond_sweep;
  real spur, largest;
  int largest_bin;

  initial begin
    $display("awaiq_model_tb begin");
    $display("parameter GM %.17g", GM);
    $display("parameter ZC %.17g", ZC);
    $display("parameter C3 %.17g", C3);
    $display("parameter GAIN_ERROR %.17g", GAIN_ERROR);
    $display("parameter PHASE_ERROR_DEG %.17g", PHASE_ERROR_DEG);
    $display("parameter OFFSET_I %.17g", OFFSET_I);
    $display("parameter OFFSET_Q %.17g", OFFSET_Q);
    $display("parameter AM %.17g", AM);
    $display("parameter PM %.17g", PM);

    // compression sweep
    tone_window(SMALL);
    small_signal_db = db(wanted_amplitude() / SMALL);
    previous_db = small_signal_db;
    previous_mv = 1000.0 * SMALL;
    ip1db_mv = SWEEP_LAST_MV;
    ip1db_beyond_sweep = 1;
    for (int mv = SWEEP_FIRST_MV; mv <= SWEEP_LAST_MV; mv += SWEEP_STEP_MV) begin
      tone_window(mv / 1000.0);
      gain_db = db(wanted_amplitude() / (mv / 1000.0));
      $display("compression %0d %.17g %.17g", mv, gain_db,
               tone_ratio_db(magnitude(cim3_re, cim3_im), magnitude(wanted_re, wanted_im)));
      if (ip1db_beyond_sweep == 1 && gain_db <= small_signal_db - 1.0) begin
        ip1db_mv = previous_mv + (mv - previous_mv) * (small_signal_db - 1.0 - previous_db) / (gain_db - previous_db);
        ip1db_beyond_sweep = 0;
      end
      previous_db = gain_db;
      previous_mv = mv;
    end

    // nominal point and image sweep
    tone_window(NOMINAL);
    for (int gain = 0; gain < GRID; gain++)
      for (int phase = 0; phase < GRID; phase++)
        $display("image %0d %0d %.17g", gain - 5, phase - 5,
                 tone_ratio_db(magnitude(grid_wanted_re[gain * GRID + phase], grid_wanted_im[gain * GRID + phase]),
                               magnitude(grid_image_re[gain * GRID + phase], grid_image_im[gain * GRID + phase])));
    for (int phase = 0; phase < CURVE; phase++)
      $display("image_phase %.2f %.17g", (phase - 20) * 0.25,
               tone_ratio_db(magnitude(curve_wanted_re[phase], curve_wanted_im[phase]),
                             magnitude(curve_image_re[phase], curve_image_im[phase])));
    $display("figure gain_db %.17g", db(wanted_amplitude() / NOMINAL));
    $display("figure image_rejection_db %.17g",
             tone_ratio_db(magnitude(wanted_re, wanted_im), magnitude(image_re, image_im)));
    $display("figure carrier_dbc %.17g",
             tone_ratio_db(magnitude(carrier_re, carrier_im), magnitude(wanted_re, wanted_im)));
    $display("figure cim3_dbc %.17g", tone_ratio_db(magnitude(cim3_re, cim3_im), magnitude(wanted_re, wanted_im)));
    $display("figure small_signal_gain_db %.17g", small_signal_db);
    $display("figure ip1db_mv %.17g", ip1db_mv);
    $display("figure ip1db_beyond_sweep %0d", ip1db_beyond_sweep);

    // supply ripple
    ripple_window(NOMINAL);
    largest = -1.0;
    largest_bin = 0;
    for (int k = -LAST_BIN; k <= LAST_BIN; k++) begin
      spur = magnitude(spur_re[k + LAST_BIN], spur_im[k + LAST_BIN]);
      if (k != TONE_BIN && spur > largest) begin
        largest = spur;
        largest_bin = k;
      end
    end
    $display("figure ripple_spur_dbc %.17g", tone_ratio_db(largest, magnitude(tone_re, tone_im)));
    $display("figure ripple_spur_mhz %.17g", largest_bin * 12.5);

    $display("awaiq_model_tb end");
    $finish(0);
  end
endmodule
