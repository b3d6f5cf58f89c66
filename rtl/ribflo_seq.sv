// Ready sequencer of RIBFLO, clocked by the VCO and reset by the bias block.
`timescale 1ns / 1ps

module ribflo_seq #(
  parameter int N_READY = 120           // VCO cycles from reset release to ready
) (
  input  logic clk,
  input  logic rst_n,
  output logic ready
);

  localparam int WIDTH = $clog2(N_READY + 1);

  logic [1:0]       sync;               // reset release synchroniser
  logic [WIDTH-1:0] count;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  // CYCLE COUNT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      ready <= 1'b0;
    end else if (sync[1] && !ready) begin
      if (count == WIDTH'(N_READY - 1)) ready <= 1'b1;
      count <= count + 1'b1;
    end
  end

endmodule
