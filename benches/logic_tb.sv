//------------------------------------------------------------------------------
// logic_tb.sv   sar_ctrl checked against the analog model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

  localparam int  WAKE       = 8;
  localparam real PERIOD     = 62.5;
  localparam int  CYCLES     = 16;      // CLK cycles per conversion
  localparam int  SAMPLE_AT  = 4;       // cycle whose rising edge opens sw_top
  localparam int  DRDY_AT    = 15;
  localparam int  SYNC       = 2;       // PD synchroniser edges
  localparam int  PARK_EDGE  = 8;       // drv_off rises on this edge after PD
  localparam int  CLOCK_KEPT = 9;       // edges the host gives after PD
  localparam int  FIRST      = SYNC + WAKE + 1;   // count 0 of the first conversion
  localparam real TOP_FLOOR  = -0.3;
  localparam real FROZEN     = 1500.0;  // ns without CLK while parked

  logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0, range_sel = 1'b0;
  logic       sample_n, trk_hi, trk_lo, cm_lo, dum_n, cmp_clk, drv_off, bias_en, boost, drdy, cmp;
  logic [9:0] dac_p, dac_n, data;
  real        vinp, vinn, top_p, top_n, held, top_min;

  sar_ctrl #(.WAKE(WAKE)) control (.*);

  sar_analog core (.*);

  //----------------------------------------------------------------------------
  // Clock and checks
  //----------------------------------------------------------------------------
  // With clock_on low the clock finishes its high phase and then stays low.
  bit clock_on = 1'b1;

  always #(PERIOD / 2) if (clk || clock_on) clk = !clk;

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic string range_name(input bit range_b);
    return range_b ? "B" : "A";
  endfunction

  function automatic real full_scale(input bit range_b);
    return range_b ? 3.2 : 2.4;
  endfunction

  function automatic int ideal_code(input bit range_b, input real differential);
    real position, rounded;
    position = (differential + full_scale(range_b) / 2) / (full_scale(range_b) / 1024) - 0.5;
    rounded  = (position >= 0.0) ? $floor(position + 0.5) : -$floor(0.5 - position);
    if (rounded < 0.0)    return 0;
    if (rounded > 1023.0) return 1023;
    return $rtoi(rounded);
  endfunction

  function automatic bit near(input int code, input int ideal);
    return code >= ideal - 1 && code <= ideal + 1;
  endfunction

  // bias, DAC, switches and comparator clock all idle
  function automatic bit idle();
    return bias_en === 1'b0 && dac_p === 10'd0 && dac_n === 10'd0 && trk_hi === 1'b0
           && trk_lo === 1'b0 && cm_lo === 1'b0 && dum_n === 1'b0 && boost === 1'b0
           && cmp_clk === 1'b0 && drdy === 1'b0;
  endfunction

  function automatic bit parked();
    return sample_n === 1'b1 && drv_off === 1'b1 && idle();
  endfunction

  function automatic bit in_reset();
    return sample_n === 1'b0 && drv_off === 1'b0 && data === 10'd0 && idle();
  endfunction

  //----------------------------------------------------------------------------
  // Edge count and the range each edge sees
  //----------------------------------------------------------------------------
  int edges = 0;
  bit range_taken [64];

  always @(posedge clk) begin
    edges++;
    range_taken[edges % 64] = range_sel;
  end

  int cmp_pulses     = 0;
  int output_changes = 0;

  always @(posedge cmp_clk) cmp_pulses++;

  always @(sample_n or trk_hi or trk_lo or cm_lo or dac_p or dac_n or dum_n or cmp_clk
           or drv_off or bias_en or boost or data or drdy)
    output_changes++;

  //----------------------------------------------------------------------------
  // Conversion monitor
  //----------------------------------------------------------------------------
  // A sampling instant is a rise of sample_n with the bias on and PD low,
  // which leaves out E4 of the entry and the first edge after reset.
  bit  pending = 1'b0;
  bit  steady  = 1'b0;        // conversions back to back since the last break
  int  sample_edge, last_sample_edge, last_drdy_edge;
  real sample_input;
  bit  sample_range;
  int  samples_seen = 0, drdys_seen = 0, conversions = 0;
  int  last_code, last_ideal, largest_error = 0;
  bit  last_range;

  always @(posedge sample_n) if (rst_n && bias_en && !pd) begin
    check(!pending, "sw_top opened again before DRDY");
    if (steady)
      check(edges - last_sample_edge == CYCLES,
            $sformatf("sampling instants %0d edges apart", edges - last_sample_edge));
    pending          = 1'b1;
    sample_edge      = edges;
    last_sample_edge = edges;
    sample_input     = vinp - vinn;
    sample_range     = range_taken[(edges - SAMPLE_AT) % 64];
    samples_seen++;
  end

  // One code either way is allowed. Range A samples on 1025 units (the dummy
  // tracks too) against a DAC of 1024, worth half a code at the range ends,
  // the model's tracking is finite with ideal_track off, and the top-plate
  // parasitic shrinks the residue at the comparator by about 5 %, which
  // scales up any comparator offset or noise referred to the input.
  real        drdy_rise = -1.0, data_change = -1.0;
  logic [9:0] drdy_data;

  always @(posedge drdy) begin
    int error;
    drdy_rise = $realtime;
    #1;
    drdy_data = data;
    if (steady)
      check(edges - last_drdy_edge == CYCLES,
            $sformatf("DRDY %0d edges after the last one", edges - last_drdy_edge));
    check(pending, "DRDY without a sampled conversion");
    if (pending) begin
      check(edges - sample_edge == DRDY_AT - SAMPLE_AT,
            $sformatf("DRDY %0d edges after the sampling instant", edges - sample_edge));
      last_code  = data;
      last_ideal = ideal_code(sample_range, sample_input);
      last_range = sample_range;
      error      = last_code - last_ideal;
      if (error < 0) error = -error;
      if (error > largest_error) largest_error = error;
      check(error <= 1, $sformatf("range %s, input %.5f V, code %0d, ideal %0d",
                                  range_name(sample_range), sample_input, last_code, last_ideal));
      conversions++;
    end
    pending        = 1'b0;
    steady         = 1'b1;
    last_drdy_edge = edges;
    drdys_seen++;
  end

  always @(negedge drdy) if (rst_n) begin
    check($abs($realtime - drdy_rise - PERIOD) < 0.01,
          $sformatf("DRDY high for %.2f ns", $realtime - drdy_rise));
    check(data === drdy_data, "DATA moved while DRDY was high");
  end

  always @(data) begin
    data_change = $realtime;
    if (rst_n) begin
      #0.5;
      check(drdy === 1'b1 && drdy_rise == data_change, "DATA moved outside a rise of DRDY");
    end
  end

  //----------------------------------------------------------------------------
  // Stimulus helpers
  //----------------------------------------------------------------------------
  real vcm;

  task automatic wait_drdy(input string where);
    int start = drdys_seen;
    for (int e = 0; e < 3 * CYCLES; e++) begin
      @(posedge clk) #2;
      if (drdys_seen != start) return;
    end
    check(1'b0, {where, ": no DRDY"});
  endtask

  // The new input and range reach the conversion that starts on the next edge.
  task automatic apply(input bit range_b, input real differential);
    wait_drdy("DC point");
    @(negedge clk);
    range_sel = range_b;
    vinp      = vcm + differential / 2;
    vinn      = vcm - differential / 2;
  endtask

  task automatic sweep(input bit range_b);
    real lsb = full_scale(range_b) / 1024;
    int  centres [16] = '{0, 1, 63, 64, 127, 128, 255, 256, 511, 512, 767, 768,
                          895, 896, 1022, 1023};
    real edges_at [5];
    int  start = conversions, points = 0;
    foreach (centres[k]) begin
      apply(range_b, (centres[k] + 0.5) * lsb - full_scale(range_b) / 2);
      if (k == 0) start = conversions;
      points++;
    end

    // midscale carry, both range ends, and past them where the pins allow
    edges_at = '{0.0, 0.3 * lsb, -0.3 * lsb, -full_scale(range_b) / 2,
                 full_scale(range_b) / 2 - 0.1 * lsb};
    foreach (edges_at[k]) begin
      apply(range_b, edges_at[k]);
      points++;
    end
    if (!range_b) begin
      apply(range_b, -1.21);
      apply(range_b, 1.21);
      points += 2;
    end
    wait_drdy("last DC point");
    check(conversions - start == points,
          $sformatf("%0d conversions in the range %s sweep", conversions - start,
                    range_name(range_b)));
  endtask

  //----------------------------------------------------------------------------
  // Power-down entry
  //----------------------------------------------------------------------------
  // Called just after a rising edge. The state is taken 5 ns after each edge,
  // where the rising-edge outputs are new and the tracking lines still show
  // the previous falling edge. The bottom plates reach VREFN on the first
  // edge with the codes cleared and the tracking lines open, which after PD
  // in the wake count is the opening of the tracking lines.
  task automatic power_down(input string label);
    bit closed [CLOCK_KEPT+1], cleared [CLOCK_KEPT+1], biased [CLOCK_KEPT+1];
    bit off [CLOCK_KEPT+1], tracking [CLOCK_KEPT+1];
    int step_codes = 0, step_open = 0, step_bias = 0, step_drv = 0;
    int drdys_before, pulses_at_bias = 0;
    real top_min_before = top_min;

    closed[0]   = !sample_n;
    cleared[0]  = dac_p == 10'd0 && dac_n == 10'd0;
    biased[0]   = bias_en;
    off[0]      = drv_off;
    tracking[0] = trk_hi || trk_lo || cm_lo;
    #20 pd = 1'b1;
    steady = 1'b0;

    for (int e = 1; e <= CLOCK_KEPT; e++) begin
      @(posedge clk) #5;
      if (e == CLOCK_KEPT) clock_on = 1'b0;
      closed[e]   = !sample_n;
      cleared[e]  = dac_p == 10'd0 && dac_n == 10'd0;
      biased[e]   = bias_en;
      off[e]      = drv_off;
      tracking[e] = trk_hi || trk_lo || cm_lo;
      if (e == SYNC + 1) begin
        pending      = 1'b0;
        drdys_before = drdys_seen;
      end
      if (e > SYNC + 1) check(drdys_seen == drdys_before, {label, ": DRDY in the entry"});
      if (!step_codes && cleared[e] && !tracking[e]) step_codes = e;
      if (step_codes && !step_open && e > step_codes && !closed[e]) step_open = e;
      if (!step_bias && !biased[e]) begin
        step_bias      = e;
        pulses_at_bias = cmp_pulses;
      end
      if (!step_drv && off[e]) step_drv = e;
      if (step_drv) check(parked(), $sformatf("%s: not parked after edge %0d", label, e));
    end

    // order of the steps
    check(step_codes > 0, {label, ": the bottom plates never went to VREFN"});
    if (step_codes > 0) begin
      check(closed[step_codes - 1] && closed[step_codes],
            $sformatf("%s: sw_top open as the bottom plates went to VREFN on edge %0d",
                      label, step_codes));
      for (int e = 0; e < step_codes; e++)
        check(biased[e] && !off[e],
              $sformatf("%s: supplies cut on edge %0d, before the bottom plates parked", label, e));
    end
    check(step_open > step_codes && step_bias > step_open && step_drv > step_bias,
          $sformatf("%s: steps out of order, DAC %0d, sw_top open %0d, bias %0d, driver %0d",
                    label, step_codes, step_open, step_bias, step_drv));
    check(step_drv == PARK_EDGE, $sformatf("%s: drv_off rose on edge %0d", label, step_drv));
    check(cmp_pulses == pulses_at_bias, {label, ": cmp_clk ran after the bias went off"});
    // The model keeps one lowest top plate for the whole run, so an entry
    // can only be judged while no earlier step has gone below the floor.
    $display("%s: lowest top plate %.3f V", label, top_min);
    if (top_min_before > TOP_FLOOR)
      check(top_min > TOP_FLOOR,
            $sformatf("%s: lowest top plate %.3f V after the entry", label, top_min));

    // clock stopped, then running again with PD still high
    #(PERIOD);
    output_changes = 0;
    #(FROZEN);
    check(output_changes == 0 && parked(), {label, ": state moved while CLK was stopped"});
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #5 check(output_changes == 0 && parked(), {label, ": state moved with CLK back and PD high"});
  endtask

  //----------------------------------------------------------------------------
  // Wake and reset release
  //----------------------------------------------------------------------------
  // Counts rising edges from the edge before the release to the first
  // sampling instant and to the first DRDY.
  task automatic first_conversion(input string label);
    int sampled_before = samples_seen, drdys_before = drdys_seen;
    int sample_at = 0, drdy_at = 0;
    for (int e = 1; e <= FIRST + CYCLES + 4; e++) begin
      @(posedge clk) #2;
      if (e == SYNC + 1)
        check(bias_en && !drv_off && !sample_n,
              {label, ": bias, driver supply or sw_top wrong as the wake count starts"});
      if (!sample_at && samples_seen != sampled_before) sample_at = e;
      if (drdys_seen != drdys_before) begin
        drdy_at = e;
        break;
      end
    end
    check(sample_at == FIRST + SAMPLE_AT,
          $sformatf("%s: first sampling instant on edge %0d", label, sample_at));
    check(drdy_at == FIRST + DRDY_AT,
          $sformatf("%s: first DRDY on edge %0d", label, drdy_at));
  endtask

  task automatic wake(input string label);
    @(posedge clk) #20 pd = 1'b0;
    first_conversion(label);
  endtask

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "logic_tb: vcm is missing");
    vinp = vcm + 0.3;
    vinn = vcm - 0.3;

    // start from reset
    repeat (4) @(posedge clk);
    #1 check(in_reset(), "outputs in reset");
    #19 rst_n = 1'b1;
    first_conversion("release of the first reset");

    // DC codes in both ranges, the range changing between conversions
    sweep(1'b0);
    sweep(1'b1);

    // range changed inside a conversion is taken by the next one
    apply(1'b0, 1.0);
    wait_drdy("range change");
    @(posedge clk);
    @(negedge clk) range_sel = 1'b1;
    wait_drdy("range change");
    check(last_range == 1'b0 && near(last_code, ideal_code(1'b0, 1.0)),
          $sformatf("range set in cycle 1 changed the conversion in progress (code %0d)", last_code));
    wait_drdy("range change");
    check(last_range == 1'b1 && near(last_code, ideal_code(1'b1, 1.0)),
          $sformatf("range set in cycle 1 missed the next conversion (code %0d)", last_code));
    @(posedge clk);
    @(negedge clk) range_sel = 1'b0;
    wait_drdy("range change");
    check(last_range == 1'b1, "range set in cycle 1 changed the conversion in progress");
    wait_drdy("range change");
    check(last_range == 1'b0, "range set in cycle 1 missed the next conversion");

    // entry with E1 in the trials, at count 15 and in tracking
    apply(1'b0, 1.15);
    repeat (7) @(posedge clk);
    power_down("PD in the trials, range A");
    wake("wake after the trials, range A");

    apply(1'b1, 1.5);
    repeat (7) @(posedge clk);
    power_down("PD in the trials, range B");
    wake("wake after the trials, range B");

    apply(1'b0, 1.15);
    repeat (13) @(posedge clk);
    power_down("PD with E1 at count 15");
    wake("wake after E1 at count 15");

    apply(1'b0, 1.15);
    @(posedge clk);
    power_down("PD in tracking");

    // PD again inside the wake count, then a full wake
    @(posedge clk) #20 pd = 1'b0;
    repeat (SYNC + 3) @(posedge clk);
    power_down("PD in the wake count");
    wake("wake after the wake count");

    // reset in the trials, with the comparator clock high
    apply(1'b0, -0.7);
    repeat (9) @(posedge clk);
    #40 rst_n = 1'b0;
    pending = 1'b0;
    steady  = 1'b0;
    #1 check(in_reset(), "outputs not in reset at once in the trials");
    range_sel = 1'b1;
    vinp = vcm - 0.45;
    vinn = vcm + 0.45;
    repeat (3) @(posedge clk);
    #5 check(in_reset(), "outputs left reset with CLK running");
    #15 rst_n = 1'b1;
    first_conversion("release of reset in the trials");
    check(last_range == 1'b1 && near(last_code, ideal_code(1'b1, -0.9)),
          $sformatf("first conversion after reset, range %s, code %0d, ideal %0d",
                    range_name(last_range), last_code, ideal_code(1'b1, -0.9)));
    wait_drdy("after reset");

    $display("largest code error %0d", largest_error);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung sequence prints no count
  initial begin
    #(400_000.0);
    $display("logic_tb: the sequence did not finish");
    $fatal(1);
  end

endmodule
