`timescale 1ns / 1ps

module jelra_logic_reset_tb;

  logic [14:0] in;
  logic [23:0] out;
  logic [23:0] unknown;
  logic refo, rst_n;

  jelra_logic_cosim dut (
      .in (in),
      .out(out)
  );

  assign in = {8'h00, 2'b00, 1'b0, rst_n, 1'b0, 1'b0, refo};

  initial refo = 1'b0;
  always #3.125 refo = ~refo;

  task automatic check(input string when);
    for (int bit_index = 0; bit_index < 24; bit_index++)
      if ($isunknown(out[bit_index])) unknown[bit_index] = 1'b1;
    $display("outputs %s = %b", when, out);
  endtask

  initial begin
    unknown = '0;
    rst_n = 1'b0;

    // outputs held in reset, before and after refo runs
    #1 check("in_reset");
    repeat (4) @(posedge refo);
    #1 check("in_reset_clocked");

    // release away from the refo edge, then a few cycles
    @(negedge refo);
    rst_n = 1'b1;
    repeat (4) @(posedge refo);
    #1 check("released");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
