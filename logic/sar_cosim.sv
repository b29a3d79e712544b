//------------------------------------------------------------------------------
// sar_cosim.sv   sar_ctrl behind vector ports for d_cosim
//------------------------------------------------------------------------------
// The Icarus shim of d_cosim keeps each port in one 32-bit word and hangs on a
// wider one, so the 40 outputs are split over two ports. d_cosim takes the
// ports in order and each one left-most bit first, so a deck lists din as
// clk rst_n pd range_sel cmp and the outputs in sar_ctrl port order.
//
//   din   signal       dout_core  signal       dout_data  signal
//   4     clk          28         sample_n     10..1      data[9:0]
//   3     rst_n        27         trk_hi       0          drdy
//   2     pd           26         trk_lo
//   1     range_sel    25         cm_lo
//   0     cmp          24..15     dac_p[9:0]
//                      14..5      dac_n[9:0]
//                      4          dum_n
//                      3          cmp_clk
//                      2          drv_off
//                      1          bias_en
//                      0          boost

`timescale 1ns/1ps

module sar_cosim (
  input  logic [4:0]  din,
  output logic [28:0] dout_core,
  output logic [10:0] dout_data);

  logic       sample_n, trk_hi, trk_lo, cm_lo, dum_n, cmp_clk, drv_off, bias_en, boost, drdy;
  logic [9:0] dac_p, dac_n, data;

  sar_ctrl #(.WAKE(8)) control (
    .clk       (din[4]),
    .rst_n     (din[3]),
    .pd        (din[2]),
    .range_sel (din[1]),
    .cmp       (din[0]),
    .*);

  assign dout_core = {sample_n, trk_hi, trk_lo, cm_lo, dac_p, dac_n,
                      dum_n, cmp_clk, drv_off, bias_en, boost};
  assign dout_data = {data, drdy};

endmodule
