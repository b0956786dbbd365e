// Wake-up sequencer

`timescale 1ns / 1ps

module wake_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       pg_raw,
  input  logic [3:0] trim,
  output logic       en_bias,
  output logic       en_loop,
  output logic       pgood,
  output logic [3:0] trim_q
);

  // EN low clears the sequencer without a clock edge, because the SoC may
  // stop CLK as it lowers EN. Release comes through the EN synchroniser.
  logic       clear_n;
  logic [1:0] en_sync;
  logic [1:0] pg_sync;
  logic [4:0] count;
  logic       pg_ok;

  assign clear_n = rst_n & en;
  assign en_bias = en_sync[1];
  assign pg_ok   = pg_sync[1];

  // Synchronise EN
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) en_sync <= 2'b00;
    else          en_sync <= {en_sync[0], 1'b1};

  // Synchronise pg_raw
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pg_sync <= 2'b00;
    else        pg_sync <= {pg_sync[0], pg_raw};

  // Count bias settling, then pg_raw hold
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      count   <= '0;
      en_loop <= 1'b0;
      pgood   <= 1'b0;
    end else if (en_bias && !en_loop) begin
      count <= count + 1'b1;
      if (&count) en_loop <= 1'b1;
    end else if (en_loop && !pg_ok) begin
      count <= '0;
      pgood <= 1'b0;
    end else if (en_loop && !pgood) begin
      count <= count + 1'b1;
      if (&count) pgood <= 1'b1;
    end

  // Hold the trim code from one wake-up to the next
  // TRIM is static from the fuses, so it is sampled without a synchroniser.
  // The load enable reads the first EN flop, which has a whole cycle to
  // settle, as it already has for the second flop that it feeds.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                         trim_q <= 4'b1000;
    else if (en_sync[0] && !en_sync[1]) trim_q <= trim;

endmodule
