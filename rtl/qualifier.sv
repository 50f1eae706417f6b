// Wake-up qualifier of the clock source. det comes from the amplitude
// detector, which runs on another time base, so it passes a two-flop
// synchroniser clocked by ckdiv before it is counted. Once det has been high
// for 16 consecutive ckdiv cycles, clk_en and ready rise and stay high; a low
// det before that restarts the count. en low resets everything at once.

`timescale 1ns / 1ps

module qualifier #(
    parameter int unsigned CYCLES = 16
) (
    input  logic ckdiv,
    input  logic en,
    input  logic det,
    output logic clk_en,
    output logic ready
);

  localparam int unsigned WIDTH = $clog2(CYCLES);

  logic [1:0] det_sync;
  logic [WIDTH-1:0] count;
  logic qualified;

  always_ff @(posedge ckdiv or negedge en) begin
    if (!en) begin
      det_sync <= '0;
      count <= '0;
      qualified <= 1'b0;
    end else begin
      det_sync <= {det_sync[0], det};
      if (!qualified) begin
        if (!det_sync[1]) begin
          count <= '0;
        end else if (count == WIDTH'(CYCLES - 1)) begin
          qualified <= 1'b1;
        end else begin
          count <= count + 1'b1;
        end
      end
    end
  end

  assign clk_en = qualified;
  assign ready  = qualified;

endmodule
