// ============================================================================
// model/korlith.sv    real-number model of the Korlith pulse generator
// ============================================================================

`timescale 1fs / 1fs

module korlith_model (
  input  wire       trig,     // rising edge fires one pulse when en is high
  input  wire       en,       // sampled at the rising edge of trig
  input  wire [4:0] code,     // trim code, 0 shortest tau
  input  real       vm1, vm2, vm3, vm4, vm5, vm6,   // rails, V
  output real       vout      // differential antenna voltage, V
);

  localparam int CODES     = 32;
  localparam int WINDOWS   = 6;
  localparam int FORMAT    = 3;
  localparam int MAX_ORDER = 8;

  // ==== Parameters read from the file ======================================
  real    step_fs;
  real    share;                        // EP share of swing above which a switch conducts
  real    conductance[1:WINDOWS];       // in units of the antenna load
  int     poles, zeros;
  real    feedback   [MAX_ORDER + 1];
  real    feedforward[MAX_ORDER + 1];
  real    d0_ps      [CODES];
  real    tau_ps     [CODES][WINDOWS];
  real    width_ps   [CODES][WINDOWS];
  real    rise_ps    [CODES][WINDOWS];
  real    fall_ps    [CODES][WINDOWS];

  // ==== State ================================================================
  real    weight   [1:WINDOWS];         // signed rail volts
  real    start_fs [1:WINDOWS];
  real    stop_fs  [1:WINDOWS];
  real    rise_fs  [1:WINDOWS];
  real    fall_fs  [1:WINDOWS];
  real    inputs  [MAX_ORDER + 1];
  real    outputs [MAX_ORDER + 1];
  real    pulse_end_fs;
  bit     busy;
  bit     ready;

  initial begin
    vout  = 0.0;
    busy  = 0;
    ready = 0;
  end

  // ==== Parameter file =======================================================
  int     handle;
  string  path;

  function automatic string word(input string what);
    string text;
    int    found;
    found = $fscanf(handle, "%s", text);
    while (found == 1 && text.len() > 0 && text[0] == "#") begin
      void'($fgets(text, handle));
      found = $fscanf(handle, "%s", text);
    end
    if (found != 1) $fatal(1, "korlith_model: %s ends before %s", path, what);
    return text;
  endfunction

  task automatic expect_word(input string expected);
    string text;
    text = word(expected);
    if (text != expected) $fatal(1, "korlith_model: %s has '%s' where '%s' belongs", path, text, expected);
  endtask

  function automatic real number(input string what);
    string text;
    real   value;
    text = word(what);
    if ($sscanf(text, "%f", value) != 1) $fatal(1, "korlith_model: %s has '%s' where %s belongs", path, text, what);
    if (value != value) $fatal(1, "korlith_model: %s gives NaN for %s", path, what);
    return value;
  endfunction

  function automatic int count(input string what, input int lowest, input int highest);
    real value;
    value = number(what);
    if (value != $rtoi(value) || value < lowest || value > highest)
      $fatal(1, "korlith_model: %s gives %g for %s, not a whole number from %0d to %0d", path, value, what, lowest, highest);
    return $rtoi(value);
  endfunction

  task automatic read_parameters();
    int index;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "korlith_model: no +model_params=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "korlith_model: cannot open %s", path);

    expect_word("korlith_model_parameters");
    void'(count("format", FORMAT, FORMAT));

    expect_word("step_fs");
    step_fs = number("step_fs");
    if (step_fs < 1.0) $fatal(1, "korlith_model: step_fs %g is below 1 fs", step_fs);
    expect_word("share");
    share = number("share");
    if (share < 0.0 || share >= 1.0) $fatal(1, "korlith_model: share %g lies outside 0 to 1", share);

    // branches
    expect_word("branches");
    void'(count("branches", WINDOWS, WINDOWS));
    for (index = 1; index <= WINDOWS; index++) begin
      expect_word("branch");
      if (count("branch", 1, WINDOWS) != index) $fatal(1, "korlith_model: %s lists branches out of order", path);
      conductance[index] = number("branch conductance");
      if (conductance[index] < 0.0) $fatal(1, "korlith_model: %s gives branch %0d a negative conductance", path, index);
    end

    // output response
    expect_word("filter");
    poles = count("poles", 0, MAX_ORDER);
    zeros = count("zeros", 0, MAX_ORDER);
    expect_word("feedback");
    for (index = 1; index <= poles; index++) feedback[index] = number("feedback");
    expect_word("feedforward");
    for (index = 0; index <= zeros; index++) feedforward[index] = number("feedforward");

    // windows per code
    expect_word("codes");
    void'(count("codes", CODES, CODES));
    for (int row = 0; row < CODES; row++) begin
      expect_word("code");
      if (count("code", 0, CODES - 1) != row) $fatal(1, "korlith_model: %s lists codes out of order", path);
      d0_ps[row] = number("d0");
      for (index = 0; index < WINDOWS; index++) begin
        tau_ps[row][index] = number("tau");
        if (tau_ps[row][index] <= 0.0) $fatal(1, "korlith_model: %s gives tau %g at code %0d", path, tau_ps[row][index], row);
      end
      for (index = 0; index < WINDOWS; index++) begin
        width_ps[row][index] = number("width");
        if (width_ps[row][index] <= 0.0) $fatal(1, "korlith_model: %s gives width %g at code %0d", path, width_ps[row][index], row);
      end
      for (index = 0; index < WINDOWS; index++) rise_ps[row][index] = number("rise");
      for (index = 0; index < WINDOWS; index++) fall_ps[row][index] = number("fall");
    end
    expect_word("end");
    $fclose(handle);
  endtask

  // ==== Conduction c(t) of one branch =========================================
  function automatic real ramp(input real now, input real centre, input real width);
    real level;
    if (width <= 0.0) return (now >= centre) ? 1.0 : 0.0;
    level = (now - centre) / width + 0.5;
    return (level < 0.0) ? 0.0 : (level > 1.0) ? 1.0 : level;
  endfunction

  // The share of the swing that EP, a trapezoid through its half-swing
  // crossings, stands above the conduction threshold.
  function automatic real conducting(input int branch, input real now);
    real up, down;
    up   = ramp(now, start_fs[branch] + 0.5 * share * rise_fs[branch], (1.0 - share) * rise_fs[branch]);
    down = 1.0 - ramp(now, stop_fs[branch] - 0.5 * share * fall_fs[branch], (1.0 - share) * fall_fs[branch]);
    return (up < down) ? up : down;
  endfunction

  // ==== Rails =================================================================
  // odd branches drive outp, even ones outn
  task automatic set_branch(input int branch, input real volts);
    weight[branch] = ((branch % 2) ? 1.0 : -1.0) * volts;
  endtask

  always @(vm1, vm2, vm3, vm4, vm5, vm6, ready) begin
    if (ready) begin
      set_branch(1, vm1);
      set_branch(2, vm2);
      set_branch(3, vm3);
      set_branch(4, vm4);
      set_branch(5, vm5);
      set_branch(6, vm6);
    end
  end

  // ==== Trigger ===============================================================
  // A trigger while the line is busy is ignored, as the one-shot does.
  real edge_fs;

  always @(posedge trig) begin
    if (ready && en && !busy && !$isunknown(code)) begin
      busy    = 1;
      edge_fs = $realtime + 1e3 * d0_ps[code];
      pulse_end_fs = 0.0;
      for (int branch = 1; branch <= WINDOWS; branch++) begin
        start_fs[branch] = edge_fs;
        stop_fs[branch]  = edge_fs + 1e3 * width_ps[code][branch - 1];
        rise_fs[branch]  = 1e3 * rise_ps[code][branch - 1];
        fall_fs[branch]  = 1e3 * fall_ps[code][branch - 1];
        if (stop_fs[branch] + fall_fs[branch] > pulse_end_fs) pulse_end_fs = stop_fs[branch] + fall_fs[branch];
        edge_fs = edge_fs + 1e3 * tau_ps[code][branch - 1];
      end
    end
  end

  // ==== Source and output response ============================================
  localparam real QUIET_V = 1e-9;

  function automatic bit settled();
    for (int index = 0; index <= MAX_ORDER; index++)
      if (inputs[index] > QUIET_V || inputs[index] < -QUIET_V
          || outputs[index] > QUIET_V || outputs[index] < -QUIET_V) return 0;
    return 1;
  endfunction

  // v = h_out * sum(s(n) vm(n) G(n) c(n)) / (1 + sum(G(n) c(n))), the rails
  // weighted by the conducting branches against the load, one step of the
  // difference equation each step_fs.
  real source;
  real load;
  real share_now;
  real now;
  int  order;

  initial begin
    read_parameters();
    for (int index = 0; index <= MAX_ORDER; index++) begin
      inputs[index]  = 0.0;
      outputs[index] = 0.0;
    end
    order = (poles > zeros) ? poles : zeros;
    ready = 1;
    forever begin
      // Between pulses the state is cleared once it has decayed, and the
      // loop waits for the next trigger instead of stepping through the idle
      // time, which is microseconds in the logic testbench.
      if (!busy && settled()) begin
        for (int index = 0; index <= MAX_ORDER; index++) begin
          inputs[index]  = 0.0;
          outputs[index] = 0.0;
        end
        vout = 0.0;
        @(posedge busy);
      end
      #(step_fs);
      now    = $realtime;
      source = 0.0;
      if (busy) begin
        load = 1.0;
        for (int branch = 1; branch <= WINDOWS; branch++) begin
          share_now = conductance[branch] * conducting(branch, now);
          source   += weight[branch] * share_now;
          load     += share_now;
        end
        source = source / load;
        if (now > pulse_end_fs) busy = 0;
      end
      for (int index = order; index > 0; index--) begin
        inputs[index]  = inputs[index - 1];
        outputs[index] = outputs[index - 1];
      end
      inputs[0]  = source;
      outputs[0] = 0.0;
      for (int index = 0; index <= zeros; index++) outputs[0] += feedforward[index] * inputs[index];
      for (int index = 1; index <= poles; index++) outputs[0] += feedback[index] * outputs[index];
      vout = outputs[0];
    end
  end

endmodule
