`timescale 1ns / 1ps

// test input: a stand-in for the logic whose band[0] and rdata flops have no reset, so nine outputs stay unknown
module jelra_logic_cosim (
    input  logic [14:0] in,
    output logic [23:0] out
);

  logic       band_bit;
  logic [7:0] read_data;

  always_ff @(posedge in[0]) begin
    band_bit  <= band_bit;
    read_data <= read_data + {7'd0, in[4]};
  end

  assign out = {read_data, 2'b00, 1'b0, 7'b0001110, 3'b000, band_bit, 2'b10};

endmodule
