`timescale 1ns / 1ps

// every input unknown, then reset held low with clk unknown and toggling
module pha_seq_reset_tb;

  logic clk, rst_n, trig, manual, man_range, cmp;
  logic hold, strobe, sel, range, valid;
  int unknown_outputs;

  pha_seq dut (.*);

  task automatic check(input string when);
    logic [4:0] outputs;
    outputs = {hold, strobe, sel, range, valid};
    foreach (outputs[bit_index]) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("unknown output bit %0d (hold strobe sel range valid) %s", bit_index, when);
      end
    end
  endtask

  initial begin
    unknown_outputs = 0;
    {clk, rst_n, trig, manual, man_range, cmp} = 'x;
    #10;
    rst_n = 1'b0;
    #1;
    check("with reset applied and every other input unknown");

    repeat (4) begin
      #15.625 clk = 1'b1;
      #1 check("after a rising clk edge in reset");
      #14.625 clk = 1'b0;
      #1 check("after a falling clk edge in reset");
    end
    #10 clk = 1'bx;
    #1 check("with clk unknown in reset");

    $display("reset_unknowns = %0d", unknown_outputs);
    $finish;
  end

endmodule
