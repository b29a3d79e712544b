//------------------------------------------------------------------------------
// sar_ctrl.sv   SAR sequencer, power-down entry and wake
//------------------------------------------------------------------------------
// Clock after PD: drv_off rises on the 8th rising edge of CLK after PD rises
// (two synchroniser edges, then E1..E6), and CLK may stop after that edge.
// PD rising inside the setup window of the first edge can cost one more, so
// a host that does not time PD to CLK keeps CLK running for 9 rising edges.
//
// sample_n and drv_off are active low so that a low output is the reset
// state, in which the sequencer stands at E3 with sw_top closed and the
// driver supply on. The analog core then starts in a defined state even
// where its driver holds every output low, as at power-up.

`timescale 1ns/1ps

module sar_ctrl #(parameter int WAKE = 8) (
  input  logic       clk, rst_n, pd, range_sel, cmp,
  output logic       sample_n,
  output logic       trk_hi,
  output logic       trk_lo,
  output logic       cm_lo,
  output logic [9:0] dac_p,
  output logic [9:0] dac_n,
  output logic       dum_n,
  output logic       cmp_clk,
  output logic       drv_off,
  output logic       bias_en,
  output logic       boost,
  output logic [9:0] data,
  output logic       drdy);

  localparam int CW = (WAKE > 16) ? $clog2(WAKE) : 4;

  localparam logic [9:0] TRIAL1 = 10'b10_0000_0000;

  // entry steps E1..E6, the last one is also the parked state
  localparam logic [CW-1:0] E1 = CW'(0), E2 = CW'(1), E3 = CW'(2),
                            E4 = CW'(3), E5 = CW'(4), E6 = CW'(5);

  typedef enum logic [1:0] {ENTRY, WAKEUP, CONVERT} mode_t;

  mode_t         mode, mode_d;
  logic [CW-1:0] count, count_d;
  logic          pd_meta, pd_sync;
  logic          range_q;
  logic          cmp_en;
  logic          track;
  logic [3:0]    bit_index;

  //----------------------------------------------------------------------------
  // PD synchroniser
  //----------------------------------------------------------------------------
  // Reset to 1 so that the logic starts as if powered down and then either
  // wakes or finishes the entry once the real PD level has come through.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {pd_meta, pd_sync} <= 2'b11;
    else        {pd_meta, pd_sync} <= {pd, pd_meta};

  //----------------------------------------------------------------------------
  // Sequencer
  //----------------------------------------------------------------------------
  always_comb begin
    mode_d  = mode;
    count_d = count + CW'(1);
    case (mode)
      CONVERT: begin
        if (pd_sync) begin
          mode_d  = ENTRY;
          count_d = E1;
        end else if (count == CW'(15)) begin
          count_d = '0;
        end
      end
      WAKEUP: begin
        if (pd_sync) begin
          mode_d  = ENTRY;
          count_d = E1;
        end else if (count == CW'(WAKE - 1)) begin
          mode_d  = CONVERT;
          count_d = '0;
        end
      end
      default: begin
        if (!pd_sync) begin
          mode_d  = WAKEUP;
          count_d = '0;
        end else if (count == E6) begin
          count_d = E6;
        end
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode  <= ENTRY;
      count <= E3;
    end else begin
      mode  <= mode_d;
      count <= count_d;
    end

  //----------------------------------------------------------------------------
  // Rising-edge outputs, decoded from the next state
  //----------------------------------------------------------------------------
  // Trial k (k = 1..10) is decided at the rising edge of cycle k + 5, on bit
  // 10 - k, so the bit under test is 15 minus the new cycle number.
  assign bit_index = 4'(CW'(15) - count_d);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample_n <= 1'b0;
      boost    <= 1'b0;
      bias_en  <= 1'b0;
      drv_off  <= 1'b0;
      cmp_en  <= 1'b0;
      range_q <= 1'b0;
      dac_p   <= '0;
      dac_n   <= '0;
      data    <= '0;
      drdy    <= 1'b0;
    end else begin
      drdy <= 1'b0;
      case (mode_d)
        CONVERT: begin
          sample_n <= count_d >= CW'(4);
          boost    <= count_d < CW'(4);
          bias_en  <= 1'b1;
          drv_off  <= 1'b0;
          cmp_en  <= count_d >= CW'(5) && count_d <= CW'(14);
          if (count_d == '0) begin
            range_q <= range_sel;
            dac_p   <= TRIAL1;
            dac_n   <= ~TRIAL1;
          end
          if (count_d >= CW'(6)) begin
            dac_p[bit_index] <= cmp;
            dac_n[bit_index] <= ~cmp;
            if (bit_index != 4'd0) begin
              dac_p[bit_index - 4'd1] <= 1'b1;
              dac_n[bit_index - 4'd1] <= 1'b0;
            end
          end
          if (count_d == CW'(15)) begin
            data <= {dac_p[9:1], cmp};
            drdy <= 1'b1;
          end
        end
        WAKEUP: begin
          sample_n <= 1'b0;
          boost    <= 1'b1;
          bias_en  <= 1'b1;
          drv_off  <= 1'b0;
          cmp_en  <= 1'b0;
          range_q <= range_sel;
        end
        default: begin
          boost <= 1'b0;
          case (count_d)
            E1: sample_n <= 1'b0;
            E2: begin
              dac_p <= '0;
              dac_n <= '0;
            end
            E4: sample_n <= 1'b1;
            E5: begin
              bias_en <= 1'b0;
              cmp_en  <= 1'b0;
            end
            E6: drv_off <= 1'b1;
            default: ;
          endcase
        end
      endcase
    end

  //----------------------------------------------------------------------------
  // Falling-edge outputs
  //----------------------------------------------------------------------------
  // The input and VCMB switches open half a cycle after the sampling instant,
  // and close half a cycle after sw_top, so the top plates are never left
  // floating while the bottom plates swing to a new input.
  assign track = mode == WAKEUP || (mode == CONVERT && count < CW'(4));

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      trk_hi <= 1'b0;
      trk_lo <= 1'b0;
      cm_lo  <= 1'b0;
      dum_n  <= 1'b0;
    end else begin
      trk_hi <= track;
      trk_lo <= track && !range_q;
      cm_lo  <= track && range_q;
      dum_n  <= mode == CONVERT && count >= CW'(4) && count <= CW'(14);
    end

  //----------------------------------------------------------------------------
  // Comparator clock
  //----------------------------------------------------------------------------
  // cmp_en only changes just after a rising edge, while ~clk is already low,
  // so the gated clock carries no runt pulse.
  assign cmp_clk = ~clk & cmp_en;

endmodule
