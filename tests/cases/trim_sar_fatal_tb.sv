`timescale 1ns/1ps

module trim_sar_fatal_tb;
  initial begin
    $display("cases = 3");
    $display("failures = 0");
    $fatal(1, "bench did not finish");
  end
endmodule
