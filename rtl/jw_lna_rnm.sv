// jacana-wake real-number model

`timescale 1ns / 1ps

module jw_lna_rnm #(
  parameter string PARAMS  = "jw_lna_rnm.params",
  parameter real   STEP_NS = 0.05,  // sample step: the noise fills 0 to 1 / (2 STEP)
  parameter bit    NOISE   = 1'b1,
  parameter int    SEED    = 1
) (
  input  real  vin,        // voltage at the IN pin
  input  logic bias_en,
  input  logic clamp,
  input  logic gain_lo,    // 1: low gain, set by the receiver's AGC
  output real  vout,       // voltage at OUT, into the mixer load
  output real  idd,        // supply current
  output logic gain_ok,    // on, released and settled: vout follows its equation
  output logic early       // CLAMP fell before the bias had settled
);

  // Parameters, each from a transistor run at the same corner
  real a1;                 // IN to OUT gain at 500 MHz, V/V
  real a3;                 // small-signal third-order coefficient, V/V^3
  real v_lim;              // output level of the soft limit, V
  real a1_lo;              // the same three in low gain
  real a3_lo;
  real v_lim_lo;
  real t_switch;           // from a GAIN_LO edge until the gain is the new mode's, ns
  real vn_in;              // added noise density referred to the IN pin, V/sqrt(Hz)
  real i_on;               // supply current, on and settled, A
  real i_off;              // supply current, BIAS_EN low, A
  real t_settle;           // shortest BIAS_EN to CLAMP fall that gives settled gain, ns
  real t_release;          // from CLAMP fall until the gain is within 1 dB, ns
  real t_early;            // from BIAS_EN to settled gain after an early release, ns
  real v_peak;             // IN amplitude where a compressive cubic peaks; beyond it the input holds, V
  real v_peak_lo;

  // Read the parameter file: one "name value" a line, # starts a comment
  task automatic read_params();
    int fd, found;
    string line;
    reg [8*32-1:0] name;
    real value;
    bit [12:0] seen;

    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "jw_lna_rnm: cannot open %0s", PARAMS);
    seen = '0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) <= 0) continue;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      found = $sscanf(line, "%s %f", name, value);
      if (found != 2) $fatal(1, "jw_lna_rnm: %0s: cannot read the line: %0s", PARAMS, line);
      case (name)
        "a1":           begin a1 = value;              seen[0] = 1'b1; end
        "a3":           begin a3 = value;              seen[1] = 1'b1; end
        "vn_in_v_rthz": begin vn_in = value;           seen[2] = 1'b1; end
        "i_on_a":       begin i_on = value;            seen[3] = 1'b1; end
        "i_off_a":      begin i_off = value;           seen[4] = 1'b1; end
        "t_settle_ns":  begin t_settle = value;        seen[5] = 1'b1; end
        "t_release_ns": begin t_release = value;       seen[6] = 1'b1; end
        "t_early_ns":   begin t_early = value;         seen[7] = 1'b1; end
        "v_lim_v":      begin v_lim = value;           seen[8] = 1'b1; end
        "a1_lo":        begin a1_lo = value;           seen[9] = 1'b1; end
        "a3_lo":        begin a3_lo = value;           seen[10] = 1'b1; end
        "v_lim_lo_v":   begin v_lim_lo = value;        seen[11] = 1'b1; end
        "t_switch_ns":  begin t_switch = value;        seen[12] = 1'b1; end
        default: $fatal(1, "jw_lna_rnm: %0s: unknown parameter %0s", PARAMS, name);
      endcase
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "jw_lna_rnm: %0s lacks parameters (found mask %b)", PARAMS, seen);
    if (a1 <= 0.0 || a1_lo <= 0.0 || v_lim <= 0.0 || v_lim_lo <= 0.0 || vn_in < 0.0 || t_settle < 0.0 || t_release < 0.0
        || t_switch < 0.0 || t_early < t_settle + t_release)
      $fatal(1, "jw_lna_rnm: %0s: the gains and the limits must be positive, the noise and the times not negative, and t_early no shorter than t_settle + t_release",
             PARAMS);
    v_peak = (a3 < 0.0) ? $sqrt(a1 / (-3.0 * a3)) : 1.0e9;
    v_peak_lo = (a3_lo < 0.0) ? $sqrt(a1_lo / (-3.0 * a3_lo)) : 1.0e9;
  endtask

  initial read_params();

  // Gain mode: the transistors reach the new mode's gain t_switch after a GAIN_LO edge
  // GAIN_LO as it stands at the end of time 0 is taken at once, whatever order the processes ran
  // in, so that a macro set to low gain before it wakes starts in it.
  logic low_gain;

  initial #0 low_gain = gain_lo;

  always @(gain_lo) low_gain <= #(($realtime > 0.0) ? t_switch : 0.0) gain_lo;

  // Input noise: a Gaussian sequence, one sample a step, vn over the simulated bandwidth
  // vn is the high-gain figure and goes through each mode's gain, so in low gain, where the
  // transistors' noise figure rises, the model's output noise is too low.
  int  seed = SEED;
  real noise = 0.0;

  always #(STEP_NS) begin
    if (NOISE)
      noise = vn_in * $sqrt(1.0e9 / (2.0 * STEP_NS)) * ($dist_normal(seed, 0, 1000000) / 1.0e6);
  end

  // Wake timing: gain_ok from the release, or from the settled bias after an early release
  // A release before t_settle leaves the bias to settle through its filters, which the transistor
  // runs show to take t_early from BIAS_EN, much longer than t_settle + t_release.
  realtime t_on = 0.0;
  realtime t_ok = 0.0;

  always @(posedge bias_en) begin
    t_on = $realtime;
    early = 1'b0;
    t_ok = t_on + t_settle + t_release;
    if (clamp === 1'b0) begin
      early = 1'b1;
      t_ok = t_on + t_early;
      $display("jw_lna_rnm: %0t ps: BIAS_EN rose with CLAMP already released", $time);
    end
  end

  // A CLAMP fall while BIAS_EN is low is judged when BIAS_EN rises
  always @(negedge clamp) begin
    if (bias_en === 1'b1) begin
      if ($realtime - t_on < t_settle) begin
        early = 1'b1;
        t_ok = t_on + t_early;
        $display("jw_lna_rnm: %0t ps: CLAMP released %.2f ns after BIAS_EN, before the bias settles (%.2f ns)",
                 $time, $realtime - t_on, t_settle);
      end else begin
        t_ok = $realtime + t_release;
      end
    end
  end

  always @(negedge bias_en) early = 1'b0;
  initial early = 1'b0;

  // Check the state once a step, so that gain_ok follows t_ok
  always #(STEP_NS) gain_ok = bias_en === 1'b1 && clamp === 1'b0 && $realtime >= t_ok;
  initial gain_ok = 1'b0;

  // Cubic, then a soft limit u / (1 + (|u| / v_lim)^6)^(1/6), which is monotonic and adds no cubic
  // term of its own, so the output saturates, never folds back, and keeps a3 at low levels
  function automatic real transfer(input real v, input real linear, input real cubic, input real limit, input real peak);
    real x, u;
    x = (v > peak) ? peak : ((v < -peak) ? -peak : v);
    u = linear * x + cubic * x ** 3;
    return u / (1.0 + (((u < 0.0) ? -u : u) / limit) ** 6) ** (1.0 / 6.0);
  endfunction

  // Output and supply
  // An unknown mode gives no output, so that an open GAIN_LO fails every gain check.
  always @* begin
    if (!(gain_ok && bias_en === 1'b1 && clamp === 1'b0))
      vout = 0.0;
    else if (low_gain === 1'b0)
      vout = transfer(vin + noise, a1, a3, v_lim, v_peak);
    else if (low_gain === 1'b1)
      vout = transfer(vin + noise, a1_lo, a3_lo, v_lim_lo, v_peak_lo);
    else
      vout = 0.0;
    idd = (bias_en === 1'b1) ? i_on : i_off;
  end

endmodule
