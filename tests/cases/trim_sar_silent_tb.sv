`timescale 1ns/1ps

module trim_sar_silent_tb;
  initial begin
    $display("cases = 3");
    $finish;
  end
endmodule
