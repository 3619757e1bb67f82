`timescale 1ns / 1ps

// The netlist is built with the product waits, so these parameters are unused. They stay for the bench's build call.
module jelra_logic_cosim #(
    parameter int BIAS_CYCLES = 160,
    parameter int START_CYCLES = 640,
    parameter int SETTLE_CYCLES = 32,
    parameter int TIMEOUT_CYCLES = 640,
    parameter int LOCK_CYCLES = 64
) (
    input  logic [14:0] in,
    output logic [23:0] out
);

  jelra_logic logic_core (
      .refo (in[0]),
      .fbclk(in[1]),
      .wide (in[2]),
      .rst_n(in[3]),
      .we   (in[4]),
      .addr (in[6:5]),
      .wdata(in[14:7]),
      .en   (out[0]),
      .hold (out[1]),
      .band (out[5:2]),
      .p    (out[9:6]),
      .trim (out[12:10]),
      .lock (out[13]),
      .error(out[14]),
      .busy (out[15]),
      .rdata(out[23:16])
  );

endmodule
