// rio-fourpath real-number model: one module a block, stepped STEPS times a LO period.
// Every value comes from the package rio_parameters, which the model bench writes from
// block simulations at the corner. Voltages and currents are deviations from the
// operating point, so the model starts settled.

// Straight-line lookup in the evenly spaced tables of rio_parameters
package rio_tables;
  // index of the table's segment that holds x, clamped to the ends, and x's fraction along it
  function automatic int segment(input real x, input real start, input real step, input int points,
                                 output real fraction);
    real position;
    int index;
    position = (x - start) / step;
    index = int'($floor(position));
    if (index < 0) index = 0;
    if (index > points - 2) index = points - 2;
    fraction = position - index;
    return index;
  endfunction
endpackage


// LO generator: the four switch-gate waveforms as simulated, one LO period long
module lo_gen
  import rio_parameters::*;
(
  input  logic clk,
  input  logic rst,
  output real  gate [4]
);
  int count;

  always_ff @(posedge clk)
    if (rst || count == STEPS - 1) count <= 0;
    else count <= count + 1;

  always_comb
    for (int k = 0; k < 4; k++) gate[k] = GATE[k][count];
endmodule


// LNA: M1 in common gate with its C1/C2 feedback, Cc to P, and the antenna at rf_in.
// M1, its load and the wiring are the core admittance measured at the block's ports,
// and M1's large-signal curve adds its departure from the small-signal current.
// P is solved here too, from the mixer's Norton equivalent, so the match seen at
// rf_in is 1/gm + n*ZL through the same equations as in the circuit.
module lna
  import rio_parameters::*;
  import rio_tables::*;
(
  input  logic clk,
  input  logic rst,
  input  real  emf,
  input  real  mixer_g,
  input  real  mixer_i,
  output real  port,
  output real  p
);
  // nodes: rf_in (M1 source), g, A, P
  real now [4];
  real last [4];
  real earlier [4];
  real inductor_last;
  real inductor_earlier;
  real inductor_now;
  real x_last;

  function automatic real curve(input real vs);
    real fraction;
    int i;
    i = segment(vs, CURVE_START, CURVE_STEP, CURVE_POINTS, fraction);
    return CURVE[i] + fraction * (CURVE[i + 1] - CURVE[i]);
  endfunction

  // drain current's departure from its small-signal value, and its slope
  function automatic real excess(input real x);
    return curve(VS0 + x) - curve(VS0) - CURVE_SLOPE * x;
  endfunction

  function automatic real excess_slope(input real x);
    return (excess(x + 0.5e-3) - excess(x - 0.5e-3)) / 1e-3;
  endfunction

  always_comb begin
    real a [4][5];
    real history [4];
    real slope;
    real offset;
    real factor;
    real inductor_g;
    real inductor_history;

    // capacitor and inductor histories (second-order backward difference)
    for (int k = 0; k < 4; k++) history[k] = 2.0 * last[k] - 0.5 * earlier[k];
    inductor_g = 1.0 / (R_LDC + 1.5 * L_ANT / STEP);
    inductor_history = (L_ANT / STEP) * (2.0 * inductor_last - 0.5 * inductor_earlier) * inductor_g;

    for (int r = 0; r < 4; r++)
      for (int c = 0; c < 5; c++) a[r][c] = 0.0;

    // core admittance on rf_in, g and A
    for (int r = 0; r < 3; r++)
      for (int c = 0; c < 3; c++) begin
        a[r][c] += G_CORE[r][c] + 1.5 * C_CORE[r][c] / STEP;
        a[r][4] += C_CORE[r][c] * history[c] / STEP;
      end

    // M1's large-signal excess, linearised about the last step
    slope = excess_slope(x_last);
    offset = excess(x_last) - slope * x_last;
    a[0][0] -= slope;
    a[0][1] += slope * GATE_RATIO;
    a[0][4] += offset;
    a[2][0] += slope;
    a[2][1] -= slope * GATE_RATIO;
    a[2][4] -= offset;

    // antenna: source resistance, inductor with its DC resistance, Q loss
    a[0][0] += 1.0 / RS + 1.0 / R_Q + inductor_g;
    a[0][4] += emf / RS - inductor_history;

    // C1 from A to g, C2 and the bias resistor from g to ground
    a[1][1] += 1.5 * C1 / STEP + 1.5 * C2 / STEP + G_RG;
    a[1][2] -= 1.5 * C1 / STEP;
    a[2][2] += 1.5 * C1 / STEP;
    a[2][1] -= 1.5 * C1 / STEP;
    a[1][4] += (C1 * (history[1] - history[2]) + C2 * history[1]) / STEP;
    a[2][4] += C1 * (history[2] - history[1]) / STEP;

    // Cc from A to P, and the mixer at P
    a[2][2] += 1.5 * CC / STEP;
    a[2][3] -= 1.5 * CC / STEP;
    a[3][3] += 1.5 * CC / STEP + mixer_g;
    a[3][2] -= 1.5 * CC / STEP;
    a[2][4] += CC * (history[2] - history[3]) / STEP;
    a[3][4] += CC * (history[3] - history[2]) / STEP + mixer_i;

    // Gaussian elimination
    for (int pivot = 0; pivot < 4; pivot++)
      for (int r = pivot + 1; r < 4; r++) begin
        factor = a[r][pivot] / a[pivot][pivot];
        for (int c = pivot; c < 5; c++) a[r][c] -= factor * a[pivot][c];
      end
    for (int r = 3; r >= 0; r--) begin
      now[r] = a[r][4];
      for (int c = r + 1; c < 4; c++) now[r] -= a[r][c] * now[c];
      now[r] /= a[r][r];
    end
    inductor_now = inductor_g * now[0] + inductor_history;
  end

  always_ff @(posedge clk)
    if (rst) begin
      for (int k = 0; k < 4; k++) begin
        last[k] <= 0.0;
        earlier[k] <= 0.0;
      end
      inductor_last <= 0.0;
      inductor_earlier <= 0.0;
      x_last <= 0.0;
    end else begin
      last <= now;
      earlier <= last;
      inductor_last <= inductor_now;
      inductor_earlier <= inductor_last;
      x_last <= now[0] - GATE_RATIO * now[1];
    end

  assign port = now[0];
  assign p = now[3];
endmodule


// Mixer core: four switches from P to the banks, the 1 MHz banks behind their select
// switches, and the bank network measured at the banks' ports (the 20 kohm resistors,
// the centring transconductors, the sinks and the baseband amplifiers' inputs). Each
// switch's conductance follows its simulated gate waveform, less the channel's own
// swing. The banks are eliminated into a Norton equivalent at P for the LNA's solve.
module mixer_core
  import rio_parameters::*;
  import rio_tables::*;
(
  input  logic clk,
  input  logic rst,
  input  logic bw_sel,
  input  real  gate [4],
  input  real  p,
  output real  norton_g,
  output real  norton_i,
  output real  bank [4]
);
  real last [4];
  real earlier [4];
  real wide_last [4];
  real wide_earlier [4];
  real p_last;
  real p_earlier;
  real conductance [4];
  real drive [4];
  real divisor [4];
  real wide_drive [4];
  real wide_divisor [4];

  // held at the table's ends, so it never goes negative below the sweep
  function automatic real switch_conductance(input real gate_voltage);
    real fraction;
    int i;
    i = segment(gate_voltage, SWITCH_START, SWITCH_STEP, SWITCH_POINTS, fraction);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return SWITCH_G[i] + fraction * (SWITCH_G[i + 1] - SWITCH_G[i]);
  endfunction

  always_comb begin
    real channel;
    real coupled;
    real estimate;
    norton_g = G_P + 1.5 * C_P / STEP;
    norton_i = C_P * (2.0 * p_last - 0.5 * p_earlier) / STEP;
    for (int k = 0; k < 4; k++) begin
      channel = (p_last < last[k]) ? p_last : last[k];
      conductance[k] = switch_conductance(gate[k] - channel);

      // the other banks act through the last step
      coupled = 0.0;
      for (int j = 0; j < 4; j++)
        if (j != k) begin
          estimate = 2.0 * last[j] - earlier[j];
          coupled += G_BANK[k][j] * last[j]
                   + C_BANK[k][j] * (1.5 * estimate - 2.0 * last[j] + 0.5 * earlier[j]) / STEP;
        end
      drive[k] = C_BANK[k][k] * (2.0 * last[k] - 0.5 * earlier[k]) / STEP - coupled;
      divisor[k] = conductance[k] + G_BANK[k][k] + 1.5 * C_BANK[k][k] / STEP;

      // 1 MHz bank behind its select switch
      wide_divisor[k] = G_SELECT[k] + G_WIDE[k] + 1.5 * C_WIDE[k] / STEP;
      wide_drive[k] = C_WIDE[k] * (2.0 * wide_last[k] - 0.5 * wide_earlier[k]) / STEP;
      if (bw_sel) begin
        divisor[k] += G_SELECT[k] * (1.0 - G_SELECT[k] / wide_divisor[k]);
        drive[k] += G_SELECT[k] * wide_drive[k] / wide_divisor[k];
      end

      norton_g += conductance[k] * (1.0 - conductance[k] / divisor[k]);
      norton_i += conductance[k] * drive[k] / divisor[k];
    end
  end

  always_ff @(posedge clk)
    if (rst) begin
      for (int k = 0; k < 4; k++) begin
        last[k] <= 0.0;
        earlier[k] <= 0.0;
        wide_last[k] <= 0.0;
        wide_earlier[k] <= 0.0;
      end
      p_last <= 0.0;
      p_earlier <= 0.0;
    end else begin
      for (int k = 0; k < 4; k++) begin
        real next;
        next = (conductance[k] * p + drive[k]) / divisor[k];
        last[k] <= next;
        earlier[k] <= last[k];
        wide_last[k] <= bw_sel ? (G_SELECT[k] * next + wide_drive[k]) / wide_divisor[k] : wide_last[k];
        wide_earlier[k] <= bw_sel ? wide_last[k] : wide_earlier[k];
      end
      p_last <= p;
      p_earlier <= p_last;
    end

  assign bank = last;
endmodule


// Baseband amplifier: the measured DC transfer, which holds its output compression,
// then its pole
module bbamp
  import rio_parameters::*;
  import rio_tables::*;
(
  input  logic clk,
  input  logic rst,
  input  real  inp,
  input  real  inn,
  output real  out
);
  real held;

  function automatic real transfer(input real vin);
    real fraction;
    int i;
    i = segment(vin, AMP_START, AMP_STEP, AMP_POINTS, fraction);
    return AMP_CURVE[i] + fraction * (AMP_CURVE[i + 1] - AMP_CURVE[i]) - AMP_CURVE_ZERO;
  endfunction

  always_ff @(posedge clk)
    if (rst) held <= 0.0;
    else held <= AMP_DECAY * held + (1.0 - AMP_DECAY) * transfer(inp - inn);

  assign out = held;
endmodule


// The receive front end. I = bb0 - bb180 and Q = bb270 - bb90, so a tone at
// fLO + offset lands at +offset on I + jQ.
module rio_fourpath (
  input  logic clk,
  input  logic rst,
  input  logic bw_sel,
  input  real  emf,
  output real  port,
  output real  p,
  output real  out_i,
  output real  out_q
);
  real gate [4];
  real bank [4];
  real norton_g;
  real norton_i;

  lo_gen lo (.clk, .rst, .gate);
  lna amplifier (.clk, .rst, .emf, .mixer_g(norton_g), .mixer_i(norton_i), .port, .p);
  mixer_core core (.clk, .rst, .bw_sel, .gate, .p, .norton_g, .norton_i, .bank);
  bbamp amp_i (.clk, .rst, .inp(bank[0]), .inn(bank[2]), .out(out_i));
  bbamp amp_q (.clk, .rst, .inp(bank[3]), .inn(bank[1]), .out(out_q));
endmodule
