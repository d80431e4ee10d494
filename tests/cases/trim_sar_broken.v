module trim_sar (input clk);
  wire missing_semicolon
endmodule
