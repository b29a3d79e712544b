//------------------------------------------------------------------------------
// reset_tb.sv   sar_ctrl reset, power-down and wake checks
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

  localparam int    WAKE   = 8;
  localparam real   PERIOD = 62.5;

  logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0, range_sel = 1'b0, cmp = 1'b0;
  logic       sample_n, trk_hi, trk_lo, cm_lo, dum_n, cmp_clk, drv_off, bias_en, boost, drdy;
  logic [9:0] dac_p, dac_n, data;

  int unknown_outputs = 0;
  int failures        = 0;
  int input_code      = 0;
  int seed            = 7;

  sar_ctrl #(.WAKE(WAKE)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // stand-in comparator, 1 while the input code is at or above the trial code
  always @(negedge clk) cmp <= input_code >= dac_p;

  //----------------------------------------------------------------------------
  // Helpers
  //----------------------------------------------------------------------------
  function automatic logic [39:0] outputs();
    return {sample_n, trk_hi, trk_lo, cm_lo, dac_p, dac_n, dum_n, cmp_clk,
            drv_off, bias_en, boost, drdy, data};
  endfunction

  task automatic count_unknown(string where);
    logic [39:0] value = outputs();
    int          found = 0;
    for (int i = 0; i < 40; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) found++;
    if (found != 0) $display("%s: %0d unknown output bits (%b)", where, found, value);
    unknown_outputs += found;
  endtask

  task automatic check(bit ok, string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // rising edges from now until drdy is seen high
  task automatic edges_to_drdy(output int edges);
    edges = 0;
    do begin
      @(posedge clk);
      edges++;
      #1;
    end while (!drdy && edges < 200);
  endtask

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------
  int edges, pulses;
  int codes[8] = '{0, 1, 341, 511, 512, 682, 1022, 1023};
  int step_codes, step_sample, step_bias, step_drv;

  initial begin
    // reset with the clock and inputs moving
    repeat (6) begin
      @(negedge clk);
      range_sel  = $urandom(seed) % 2;
      input_code = $urandom(seed) % 1024;
    end
    count_unknown("in reset");
    check(drv_off === 1'b0 && bias_en === 1'b0 && sample_n === 1'b0, "reset state");
    range_sel  = 1'b0;
    input_code = 700;
    #10 rst_n = 1'b1;

    // wake and first conversion
    edges_to_drdy(edges);
    count_unknown("first drdy");
    check(edges == 2 + WAKE + 16, $sformatf("first drdy after reset %0d edges", edges));
    check(data == 10'(input_code), $sformatf("code %0d for input %0d", data, input_code));
    repeat (3) begin
      @(posedge clk) #1;
      count_unknown("after first drdy");
    end

    // codes across the range, both ranges
    foreach (codes[k]) begin
      input_code = codes[k];
      range_sel  = k % 2;
      edges_to_drdy(edges);
      edges_to_drdy(edges);
      check(edges == 16, $sformatf("drdy spacing %0d", edges));
      check(data == 10'(input_code), $sformatf("code %0d for input %0d", data, input_code));
    end
    count_unknown("after conversions");

    // tracking lines per range, and cmp_clk pulses per conversion
    edges_to_drdy(edges);
    range_sel = 1'b1;
    repeat (3) @(posedge clk);
    #40 check(!sample_n && trk_hi && cm_lo && !trk_lo, "range B tracking");
    edges_to_drdy(edges);
    range_sel = 1'b0;
    repeat (3) @(posedge clk);
    #40 check(!sample_n && trk_hi && !cm_lo && trk_lo, "range A tracking");
    begin
      pulses = 0;
      fork
        edges_to_drdy(edges);
        forever @(posedge cmp_clk) pulses++;
      join_any
      disable fork;
      check(pulses == 10, $sformatf("%0d cmp_clk pulses in a conversion", pulses));
    end

    // power-down in the middle of the trials
    repeat (7) @(posedge clk);
    #20 pd = 1'b1;
    step_codes = 0; step_sample = 0; step_bias = 0; step_drv = 0;
    for (int e = 1; e <= 12; e++) begin
      @(posedge clk) #5;
      if (!step_codes && dac_p == 0 && dac_n == 0) begin
        step_codes = e;
        check(!sample_n, "sw_top closed when the codes go to VREFN");
        check(!trk_hi && !trk_lo && !cm_lo && !dum_n, "tracking lines open when the codes go to VREFN");
      end
      if (!step_sample && step_codes && sample_n) step_sample = e;
      if (!step_bias && !bias_en) step_bias = e;
      if (!step_drv && drv_off) step_drv = e;
      if (!step_codes) check(!drv_off && bias_en, "supplies kept until the codes are parked");
    end
    check(step_codes > 0 && step_sample > step_codes + 1 && step_bias > step_sample
          && step_drv > step_bias, $sformatf("entry order codes %0d sample %0d bias %0d drv %0d",
          step_codes, step_sample, step_bias, step_drv));
    check(step_drv == 8, $sformatf("parked after %0d edges", step_drv));
    check(!cmp_clk && !boost && dac_p == 0 && dac_n == 0, "parked outputs");
    count_unknown("parked");

    // wake
    repeat (5) @(posedge clk);
    #20 pd = 1'b0;
    edges_to_drdy(edges);
    check(edges == 2 + WAKE + 16, $sformatf("first drdy after wake %0d edges", edges));
    check(data == 10'(input_code), "code after wake");

    // reset with PD held high parks the macro
    #20 rst_n = 1'b0;
    pd = 1'b1;
    #100 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #5 check(drv_off && !bias_en && sample_n, "parked after reset with PD high");
    count_unknown("reset with PD high");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (unknown_outputs != 0 || failures != 0) $fatal(1, "reset_tb failed");
    $finish;
  end

endmodule
