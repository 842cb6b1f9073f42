// ============================================================================
// benches/logic/trim_ctrl_bench.sv    trim_ctrl driving the real-number model
// ============================================================================

`timescale 1ns / 1fs

module trim_ctrl_bench;

  // ==== Timing ==============================================================
  localparam real SCLK_NS      = 50.0;      // 20 MHz, the port's fastest
  localparam real SETTLE_NS    = 2000.0;    // vw settling after a code change
  localparam real IDLE_NS      = 100.0;     // trig low before a measured pulse
  localparam real SAMPLE_NS    = 0.001;
  localparam int  SAMPLES      = 6000;      // capture of 6 ns from trig rising
  localparam int  TRIG_SAMPLES = 2000;      // trig high for 2 ns
  localparam real LIMIT_NS     = 1.0e6;

  // ==== Pulse thresholds ====================================================
  localparam real PULSE_V      = 0.1;       // a pulse peaks above this
  localparam real QUIET_V      = 0.02;      // no pulse stays below this
  localparam real HYSTERESIS   = 0.08;      // share of the peak a lobe must pass
  localparam real F0_MATCH     = 0.005;     // repeated code, f0 within 0.5 %

  logic       rst_n;
  logic       sclk;
  logic       csb;
  logic       sdi;
  logic       trig;
  logic [4:0] code;
  logic       en;
  logic       pol;

  real vm1, vm2, vm3, vm4, vm5, vm6;
  real vout;

  real samples [0:SAMPLES-1];
  real f0_table [0:31];
  real peak_v;
  real f0_ghz;
  int  crossings;
  int  failures;

  trim_ctrl dut (.rst_n, .sclk, .csb, .sdi, .code, .en, .pol);

  korlith_model model (.trig, .en, .code, .vm1, .vm2, .vm3, .vm4, .vm5, .vm6, .vout);

  // ==== Checks ==============================================================
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic expect_outputs(input logic [4:0] want_code, input logic want_en, input string what);
    check(code === want_code, $sformatf("%s: code %b, expected %b", what, code, want_code));
    check(en === want_en, $sformatf("%s: en %b, expected %b", what, en, want_en));
    check(pol === 1'b0, $sformatf("%s: pol %b, expected 0", what, pol));
  endtask

  function automatic bit same_f0(input real measured, input real reference);
    return reference > 0.0 && measured > reference * (1.0 - F0_MATCH)
                           && measured < reference * (1.0 + F0_MATCH);
  endfunction

  // ==== Serial port =========================================================
  // Bits go out MSB first, sdi changing while sclk is low.
  task automatic shift_bits(input logic [15:0] bits, input int length);
    for (int i = length - 1; i >= 0; i--) begin
      sdi = bits[i];
      #(SCLK_NS / 2) sclk = 1'b1;
      #(SCLK_NS / 2) sclk = 1'b0;
    end
  endtask

  task automatic write_bits(input logic [15:0] bits, input int length);
    csb = 1'b0;
    #(SCLK_NS / 2);
    shift_bits(bits, length);
    #(SCLK_NS / 2) csb = 1'b1;
    #(SCLK_NS);
  endtask

  // Reserved bits vary with the code, so a decoder that reads them shows up
  function automatic logic [7:0] word(input logic enable, input int value);
    return {enable, value[0], ~value[0], 5'(value)};
  endfunction

  // ==== Trigger and pulse measurement =======================================
  // f0 comes from the zero crossings between lobes. A crossing counts only
  // once the signal has passed a hysteresis band of the opposite sign, so
  // small ripple around zero adds none.
  task automatic measure;
    real band, previous, zero_ns, first_ns, last_ns;
    int  state;

    peak_v = 0.0;
    foreach (samples[k]) if ($abs(samples[k]) > peak_v) peak_v = $abs(samples[k]);

    band      = HYSTERESIS * peak_v;
    state     = 0;
    crossings = 0;
    zero_ns   = 0.0;
    first_ns  = 0.0;
    last_ns   = 0.0;
    previous  = samples[0];
    for (int k = 1; k < SAMPLES; k++) begin
      if ((previous < 0.0) != (samples[k] < 0.0))
        zero_ns = SAMPLE_NS * (k - 1 + previous / (previous - samples[k]));
      if ((samples[k] > band && state < 0) || (samples[k] < -band && state > 0)) begin
        if (crossings == 0) first_ns = zero_ns;
        last_ns = zero_ns;
        crossings++;
      end
      if (samples[k] > band)  state = 1;
      if (samples[k] < -band) state = -1;
      previous = samples[k];
    end

    f0_ghz = (peak_v > PULSE_V && crossings >= 3) ? (crossings - 1) / (2.0 * (last_ns - first_ns)) : 0.0;
  endtask

  task automatic fire;
    #(IDLE_NS);
    trig = 1'b1;
    for (int k = 0; k < SAMPLES; k++) begin
      #(SAMPLE_NS);
      samples[k] = vout;
      if (k == TRIG_SAMPLES) trig = 1'b0;
    end
    measure();
  endtask

  task automatic expect_quiet(input string what);
    fire();
    check(peak_v < QUIET_V, $sformatf("%s: pulse of %.3f V where none may come", what, peak_v));
  endtask

  task automatic expect_pulse(input int value, input string what);
    #(SETTLE_NS);
    fire();
    check(peak_v > PULSE_V, $sformatf("%s: peak %.3f V, no pulse", what, peak_v));
    check(same_f0(f0_ghz, f0_table[value]),
          $sformatf("%s: f0 %.4f GHz, code %0d gave %.4f GHz", what, f0_ghz, value, f0_table[value]));
  endtask

  // ==== Watchdog ============================================================
  initial begin
    #(LIMIT_NS);
    $fatal(1, "trim_ctrl_bench did not finish within %.0f ns", LIMIT_NS);
  end

  // ==== Sequence ============================================================
  initial begin
    failures = 0;
    {rst_n, sclk, csb, sdi, trig} = 5'b00100;
    if (!$value$plusargs("vm1=%f", vm1)) $fatal(1, "trim_ctrl_bench: no +vm1=VOLTS given");
    if (!$value$plusargs("vm2=%f", vm2)) $fatal(1, "trim_ctrl_bench: no +vm2=VOLTS given");
    if (!$value$plusargs("vm3=%f", vm3)) $fatal(1, "trim_ctrl_bench: no +vm3=VOLTS given");
    if (!$value$plusargs("vm4=%f", vm4)) $fatal(1, "trim_ctrl_bench: no +vm4=VOLTS given");
    if (!$value$plusargs("vm5=%f", vm5)) $fatal(1, "trim_ctrl_bench: no +vm5=VOLTS given");
    if (!$value$plusargs("vm6=%f", vm6)) $fatal(1, "trim_ctrl_bench: no +vm6=VOLTS given");
    foreach (f0_table[c]) f0_table[c] = 0.0;

    // Reset state
    #100 rst_n = 1'b1;
    #100 expect_outputs(5'd16, 1'b0, "after reset");
    expect_quiet("after reset");

    // Every code in rising order
    for (int c = 0; c < 32; c++) begin
      write_bits(word(1'b1, c), 8);
      expect_outputs(5'(c), 1'b1, $sformatf("word with en 1 and code %0d", c));
      #(SETTLE_NS);
      fire();
      f0_table[c] = f0_ghz;
      $display("code %2d: peak %.3f V, %0d crossings, f0 %.4f GHz", c, peak_v, crossings, f0_ghz);
      check(peak_v > PULSE_V, $sformatf("code %0d: peak %.3f V, no pulse", c, peak_v));
      check(f0_ghz > 0.0, $sformatf("code %0d: %0d lobe crossings, no f0", c, crossings));
      if (c > 0)
        check(f0_table[c] < f0_table[c-1],
              $sformatf("code %0d: f0 %.4f GHz not below %.4f GHz of code %0d",
                        c, f0_table[c], f0_table[c-1], c - 1));
    end

    // Disable
    write_bits(word(1'b0, 16), 8);
    expect_outputs(5'd16, 1'b0, "word with en 0");
    expect_quiet("word with en 0");

    // Word held until csb rises
    csb = 1'b0;
    #(SCLK_NS / 2);
    shift_bits(word(1'b1, 5), 8);
    #(SCLK_NS);
    expect_outputs(5'd16, 1'b0, "eight bits shifted, csb still low");
    expect_quiet("eight bits shifted, csb still low");
    csb = 1'b1;
    #(SCLK_NS);
    expect_outputs(5'd5, 1'b1, "csb risen after eight bits");
    expect_pulse(5, "csb risen after eight bits");

    // Short and long words, and an empty frame
    // The long words carry valid words in their first and last eight bits.
    write_bits(16'b0001010, 7);
    expect_outputs(5'd5, 1'b1, "word of 7 bits");
    write_bits(16'b000011001, 9);
    expect_outputs(5'd5, 1'b1, "word of 9 bits");
    write_bits({word(1'b0, 12), word(1'b1, 27)}, 16);
    expect_outputs(5'd5, 1'b1, "word of 16 bits");
    write_bits(16'b0, 0);
    expect_outputs(5'd5, 1'b1, "frame with no bits");
    expect_pulse(5, "after discarded words");

    // Reset in the middle of a word
    // The eight bits around the reset form a valid word with en high.
    csb = 1'b0;
    #(SCLK_NS / 2);
    shift_bits(16'b1001, 4);
    #(SCLK_NS / 2) rst_n = 1'b0;
    #(SCLK_NS / 2) expect_outputs(5'd16, 1'b0, "rst_n low in a word");
    rst_n = 1'b1;
    #(SCLK_NS / 2);
    shift_bits(16'b1000, 4);
    #(SCLK_NS / 2) csb = 1'b1;
    #(SCLK_NS);
    expect_outputs(5'd16, 1'b0, "word cut by rst_n");
    expect_quiet("word cut by rst_n");

    // First word after the reset
    write_bits(word(1'b1, 16), 8);
    expect_outputs(5'd16, 1'b1, "first word after rst_n");
    expect_pulse(16, "first word after rst_n");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
