// Testbench of the model: up to three antenna tones, then phasors over a window
module testbench
  import rio_parameters::*;
;
  localparam int TONES = 3;
  localparam int EXTRA = 2;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic bw_sel = 1'b0;
  real emf;
  real port;
  real p;
  real out_i;
  real out_q;

  rio_fourpath dut (.clk, .rst, .bw_sel, .emf, .port, .p, .out_i, .out_q);

  real offset [TONES];
  real amplitude [TONES];
  real extra [EXTRA];
  int settle;
  int window;
  int setting;

  // phasors: emf, port and P at each tone, I and Q at each tone's offset and the extras
  real rf_re [TONES][3];
  real rf_im [TONES][3];
  real bb_re [TONES + EXTRA][2];
  real bb_im [TONES + EXTRA][2];

  function automatic real lo_frequency();
    return 1.0 / (STEPS * STEP);
  endfunction

  task automatic read_arguments();
    for (int k = 0; k < TONES; k++) begin
      offset[k] = 0.0;
      amplitude[k] = 0.0;
    end
    for (int k = 0; k < EXTRA; k++) extra[k] = 0.0;
    void'($value$plusargs("offset1=%f", offset[0]));
    void'($value$plusargs("amplitude1=%f", amplitude[0]));
    void'($value$plusargs("offset2=%f", offset[1]));
    void'($value$plusargs("amplitude2=%f", amplitude[1]));
    void'($value$plusargs("offset3=%f", offset[2]));
    void'($value$plusargs("amplitude3=%f", amplitude[2]));
    void'($value$plusargs("extra1=%f", extra[0]));
    void'($value$plusargs("extra2=%f", extra[1]));
    if (!$value$plusargs("settle=%d", settle) || !$value$plusargs("window=%d", window)
        || !$value$plusargs("setting=%d", setting)) begin
      $display("error: settle, window and setting (LO periods, LO periods, 0 or 1) are required");
      $fatal(1);
    end
  endtask

  initial begin
    real time_now;
    real phase;
    real values [3];
    real outputs [2];
    real frequency;
    real scale;
    int steps;

    read_arguments();
    bw_sel = (setting != 0);
    for (int k = 0; k < TONES; k++)
      for (int s = 0; s < 3; s++) begin
        rf_re[k][s] = 0.0;
        rf_im[k][s] = 0.0;
      end
    for (int k = 0; k < TONES + EXTRA; k++)
      for (int s = 0; s < 2; s++) begin
        bb_re[k][s] = 0.0;
        bb_im[k][s] = 0.0;
      end

    emf = 0.0;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    rst = 1'b0;

    steps = (settle + window) * STEPS;
    for (int n = 0; n < steps; n++) begin
      time_now = (n + 1) * STEP;
      emf = 0.0;
      for (int k = 0; k < TONES; k++)
        emf += amplitude[k] * $cos(2.0 * PI * (lo_frequency() + offset[k]) * time_now);
      #1;

      // accumulate over the window
      if (n >= settle * STEPS) begin
        values[0] = emf;
        values[1] = port;
        values[2] = p;
        outputs[0] = out_i;
        outputs[1] = out_q;
        for (int k = 0; k < TONES; k++)
          if (amplitude[k] != 0.0) begin
            phase = 2.0 * PI * (lo_frequency() + offset[k]) * time_now;
            for (int s = 0; s < 3; s++) begin
              rf_re[k][s] += values[s] * $cos(phase);
              rf_im[k][s] -= values[s] * $sin(phase);
            end
          end
        for (int k = 0; k < TONES + EXTRA; k++) begin
          frequency = (k < TONES) ? offset[k] : extra[k - TONES];
          if (frequency < 0.0) frequency = -frequency;
          if (frequency != 0.0 && (k >= TONES || amplitude[k] != 0.0)) begin
            phase = 2.0 * PI * frequency * time_now;
            for (int s = 0; s < 2; s++) begin
              bb_re[k][s] += outputs[s] * $cos(phase);
              bb_im[k][s] -= outputs[s] * $sin(phase);
            end
          end
        end
      end

      clk = 1'b1;
      #1 clk = 1'b0;
    end

    // phasors, x(t) = Re{A exp(j 2 pi f t)}
    scale = 2.0 / (window * STEPS);
    for (int k = 0; k < TONES; k++)
      if (amplitude[k] != 0.0) begin
        frequency = lo_frequency() + offset[k];
        $display("phasor emf %.12e %.9e %.9e", frequency, scale * rf_re[k][0], scale * rf_im[k][0]);
        $display("phasor port %.12e %.9e %.9e", frequency, scale * rf_re[k][1], scale * rf_im[k][1]);
        $display("phasor vp %.12e %.9e %.9e", frequency, scale * rf_re[k][2], scale * rf_im[k][2]);
      end
    for (int k = 0; k < TONES + EXTRA; k++) begin
      frequency = (k < TONES) ? offset[k] : extra[k - TONES];
      if (frequency < 0.0) frequency = -frequency;
      if (frequency != 0.0 && (k >= TONES || amplitude[k] != 0.0)) begin
        $display("phasor outi %.12e %.9e %.9e", frequency, scale * bb_re[k][0], scale * bb_im[k][0]);
        $display("phasor outq %.12e %.9e %.9e", frequency, scale * bb_re[k][1], scale * bb_im[k][1]);
      end
    end
    $finish;
  end
endmodule
