//------------------------------------------------------------------------------
// model_tb.sv   record bench of sar_ctrl and the analog model
//------------------------------------------------------------------------------
// +mode=sine  coherent sine, +cycles over +samples conversions, +amplitude
//             (differential peak, V) around +vcm, in range +range (0 A, 1 B)
// +mode=dc    one conversion per line of +points ("range differential_input")
// +mode=ramp  a differential ramp from -+span/2 to ++span/2 over +samples
// Each conversion writes "index code held residue step" to +out, where held
// is the differential bottom-plate voltage at the sampling instant, residue
// is top_n - top_p with the final code on the DAC and step is the top-plate
// difference of one LSB.

`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD = 62.5;
  localparam real STEP   = 6.25;     // input update, a divisor of half a period
  localparam int  SKIP   = 2;        // conversions after wake-up not recorded

  logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0, range_sel = 1'b0;
  logic       sample_n, trk_hi, trk_lo, cm_lo, dum_n, cmp_clk, drv_off, bias_en, boost, drdy, cmp;
  logic [9:0] dac_p, dac_n, data;
  real        vinp, vinn, top_p, top_n, held, top_min;

  sar_ctrl #(.WAKE(8)) control (.*);

  sar_analog core (.*);

  //----------------------------------------------------------------------------
  // Stimulus settings
  //----------------------------------------------------------------------------
  string mode, out_path, points_path;
  int    samples, cycles, range_b;
  real   amplitude, vcm, span;
  int    out, points;
  bit    sine, ramp;
  real   point_input [$];
  int    point_range [$];

  function automatic real setting(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model_tb: %s is missing", name);
    return value;
  endfunction

  initial begin
    int  range_value;
    real input_value;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: mode is missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: out is missing");
    vcm = setting("vcm");
    if (mode == "sine") begin
      samples   = int'(setting("samples"));
      cycles    = int'(setting("cycles"));
      amplitude = setting("amplitude");
      range_b   = int'(setting("range"));
    end else if (mode == "ramp") begin
      samples = int'(setting("samples"));
      span    = setting("span");
      range_b = int'(setting("range"));
    end else if (mode == "dc") begin
      if (!$value$plusargs("points=%s", points_path)) $fatal(1, "model_tb: points is missing");
      points = $fopen(points_path, "r");
      if (points == 0) $fatal(1, "model_tb: cannot open %s", points_path);
      while ($fscanf(points, "%d %f", range_value, input_value) == 2) begin
        point_range.push_back(range_value);
        point_input.push_back(input_value);
      end
      $fclose(points);
      samples = point_input.size();
      if (samples == 0) $fatal(1, "model_tb: %s holds no point", points_path);
      range_b = point_range[0];
    end else begin
      $fatal(1, "model_tb: unknown mode %s", mode);
    end
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", out_path);
    range_sel = range_b != 0;
    sine = mode == "sine";
    ramp = mode == "ramp";
  end

  //----------------------------------------------------------------------------
  // Clock, reset and inputs
  //----------------------------------------------------------------------------
  always #(PERIOD / 2) clk = !clk;

  initial begin
    #(4 * PERIOD) rst_n = 1'b1;
  end

  // The sine runs in absolute time, so the sampling instants, one per us,
  // are coherent with it whatever the wake-up took. The inputs are updated
  // only while the input switches are closed, where the model uses them.
  int  index = -SKIP;
  real differential;

  // The updates fall 1 ps ahead of the grid that the clock edges lie on, so
  // that the model never reads an input older than one update at an edge.
  initial begin
    vinp = vcm;
    vinn = vcm;
    #(STEP - 0.001);
    forever begin
      if (!trk_hi && index >= 0) begin
        #(STEP);
        continue;
      end
      if (sine)
        differential = amplitude * $sin(2.0 * 3.141592653589793 * cycles / samples
                                        * $realtime / 1000.0);
      else if (ramp)
        differential = -span / 2 + span * $realtime / 1000.0 / (samples + SKIP + 2);
      else
        differential = point_input[(index < 0) ? 0 : ((index < samples) ? index : samples - 1)];
      vinp = vcm + differential / 2;
      vinn = vcm - differential / 2;
      #(STEP);
    end
  end

  //----------------------------------------------------------------------------
  // Records
  //----------------------------------------------------------------------------
  // In dc mode the next point and range are set at the report, before the
  // next conversion tracks.
  // The residue is read 25 ns after DRDY rises, late in the CLK-high phase
  // that holds the final code on the DAC, before the dummies move.
  real residue, step;

  always @(posedge drdy) begin
    #25;
    residue = core.final_residue($realtime);
    step    = core.lsb_step();
  end

  always @(negedge clk)
    if (drdy) begin
      if (index >= 0) $fdisplay(out, "%0d %0d %.9f %.9e %.9e", index, data, held, residue, step);
      index++;
      if (!sine && !ramp && index >= 0 && index < samples) range_sel = point_range[index] != 0;
      if (index >= samples) begin
        $fdisplay(out, "top_min %.6f", top_min);
        $fclose(out);
        $finish;
      end
    end

endmodule
