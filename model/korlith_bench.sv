// ============================================================================
// model/korlith_bench.sv    pulse trains through the model, captured to file
// ============================================================================

`timescale 1fs / 1fs

module korlith_bench;

  reg        trig = 0;
  reg        en   = 1;
  reg  [4:0] code = 5'd16;
  real       vm1, vm2, vm3, vm4, vm5, vm6;
  real       vout;

  korlith_model dut (.trig(trig), .en(en), .code(code),
                     .vm1(vm1), .vm2(vm2), .vm3(vm3), .vm4(vm4), .vm5(vm5), .vm6(vm6),
                     .vout(vout));

  // ==== Schedule ============================================================
  // Codes first_code to last_code in turn, each fired pulses times at
  // period_ps, the trigger rising lead_ps into its period.
  int     first_code = 16;
  int     last_code  = 16;
  int     pulses     = 1;
  real    period_ps  = 6000.0;
  real    lead_ps    = 1000.0;
  real    sample_ps  = 1.0;
  string  capture;
  int     handle;

  initial begin
    void'($value$plusargs("first_code=%d", first_code));
    void'($value$plusargs("last_code=%d", last_code));
    void'($value$plusargs("pulses=%d", pulses));
    void'($value$plusargs("period_ps=%f", period_ps));
    void'($value$plusargs("lead_ps=%f", lead_ps));
    void'($value$plusargs("sample_ps=%f", sample_ps));
    if (!$value$plusargs("vm1=%f", vm1)) $fatal(1, "korlith_bench: no +vm1=VOLTS given");
    if (!$value$plusargs("vm2=%f", vm2)) $fatal(1, "korlith_bench: no +vm2=VOLTS given");
    if (!$value$plusargs("vm3=%f", vm3)) $fatal(1, "korlith_bench: no +vm3=VOLTS given");
    if (!$value$plusargs("vm4=%f", vm4)) $fatal(1, "korlith_bench: no +vm4=VOLTS given");
    if (!$value$plusargs("vm5=%f", vm5)) $fatal(1, "korlith_bench: no +vm5=VOLTS given");
    if (!$value$plusargs("vm6=%f", vm6)) $fatal(1, "korlith_bench: no +vm6=VOLTS given");
    void'($value$plusargs("en=%d", en));
    if (!$value$plusargs("capture=%s", capture)) $fatal(1, "korlith_bench: no +capture=FILE given");
    if (first_code < 0 || last_code > 31 || last_code < first_code || pulses < 1)
      $fatal(1, "korlith_bench: codes %0d to %0d with %0d pulses is no schedule", first_code, last_code, pulses);
    handle = $fopen(capture, "w");
    if (handle == 0) $fatal(1, "korlith_bench: cannot write %s", capture);
    $fdisplay(handle, "# time_s vout_v code");

    for (int value = first_code; value <= last_code; value++) begin
      code = value;
      for (int pulse = 0; pulse < pulses; pulse++) begin
        #(1e3 * lead_ps) trig = 1;
        #(1e3 * period_ps / 2) trig = 0;
        #(1e3 * (period_ps / 2 - lead_ps));
      end
    end
    $fclose(handle);
    $finish;
  end

  // ==== Capture =============================================================
  initial begin
    #1;
    forever begin
      $fdisplay(handle, "%.12e %.6e %0d", $realtime * 1e-15, vout, code);
      #(1e3 * sample_ps);
    end
  end

endmodule
