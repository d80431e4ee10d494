// Successive-approximation search for the channel's offset trim code.
`timescale 1ns/1ps

module trim_sar #(
  parameter int SETTLE = 192,
  parameter int WAIT = 96
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       osc,
  input  logic       cal,
  input  logic       cmp,
  input  logic [6:0] trim_load,
  output wire  [6:0] trim,
  output logic       busy,
  output logic       done
);

  localparam int COUNT_BITS = $clog2((SETTLE > WAIT ? SETTLE : WAIT) + 1);

  // SYNCHRONISERS
  logic [1:0] en_sync, osc_sync, cal_sync, cmp_sync;
  logic       cal_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync  <= '0;
      osc_sync <= '0;
      cal_sync <= '0;
      cmp_sync <= '0;
      cal_last <= 1'b0;
    end else begin
      en_sync  <= {en_sync[0], en};
      osc_sync <= {osc_sync[0], osc};
      cal_sync <= {cal_sync[0], cal};
      cmp_sync <= {cmp_sync[0], cmp};
      cal_last <= cal_sync[1];
    end
  end

  logic enabled, start, abort;
  assign enabled = en_sync[1] && !osc_sync[1];
  assign start   = !busy && enabled && cal_sync[1] && !cal_last;
  assign abort   = busy && !enabled;

  // SEARCH
  logic [6:0]            saved;     // code held before the run
  logic [2:0]            position;  // bit under test
  logic                  settling;
  logic [COUNT_BITS-1:0] count;
  logic                  decide;

  assign decide = busy && count == 0 && !settling;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      saved    <= '0;
      busy     <= 1'b0;
      done     <= 1'b0;
      settling <= 1'b0;
      position <= '0;
      count    <= '0;
    end else if (abort) begin
      busy <= 1'b0;
    end else if (start) begin
      saved    <= trim;
      busy     <= 1'b1;
      done     <= 1'b0;
      settling <= 1'b1;
      position <= 3'd6;
      count    <= COUNT_BITS'(SETTLE - 1);
    end else if (busy) begin
      if (count != 0) begin
        count <= count - 1'b1;
      end else if (settling) begin
        settling <= 1'b0;
        count    <= COUNT_BITS'(WAIT - 1);
      end else if (position == 0) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        position <= position - 1'b1;
        count    <= COUNT_BITS'(WAIT - 1);
      end
    end
  end

  // CODE
  logic [6:0] trim_next;

  always_comb begin
    trim_next = trim;
    if (abort) begin
      trim_next = saved;
    end else if (start) begin
      trim_next = 7'b1000000;
    end else if (decide) begin
      // cmp high means OUT above VMID, so the bit overcorrects and is cleared
      trim_next[position] = !cmp_sync[1];
      if (position != 0) trim_next[position - 1] = 1'b1;
    end
  end

  // The library has no flip-flop with an asynchronous load, so reset takes trim_load through
  // each trim flip-flop's own asynchronous set and clear.
  logic [6:0] load_set_n, load_clear_n;

  assign load_set_n   = ~(trim_load & {7{!rst_n}});
  assign load_clear_n = ~(~trim_load & {7{!rst_n}});

  for (genvar i = 0; i < 7; i++) begin : trim_bit
    logic q;

    always_ff @(posedge clk or negedge load_set_n[i] or negedge load_clear_n[i]) begin
      if (!load_clear_n[i]) q <= 1'b0;
      else if (!load_set_n[i]) q <= 1'b1;
      else q <= trim_next[i];
    end

    assign trim[i] = q;
  end

endmodule
