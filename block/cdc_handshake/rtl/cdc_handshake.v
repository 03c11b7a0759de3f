// Four-phase request and acknowledge crossing of a 4-bit word from clk_a to clk_b.
module cdc_handshake (
  input        clk_a,
  input        rst_a,
  input        send,      // one clk_a cycle; ignored while busy
  input  [3:0] data_in,
  output       busy,

  input        clk_b,
  input        rst_b,
  output       valid,     // one clk_b cycle per word
  output [3:0] data_out
);

  // SENDER (clk_a)
  reg       req;
  reg [3:0] word;
  reg       ack_meta, ack_sync;
  reg       ack;

  wire accept = send & ~busy;

  always @(posedge clk_a) begin
    if (rst_a)
      req <= 1'b0;
    else if (accept)
      req <= 1'b1;
    else if (ack_sync)
      req <= 1'b0;
  end

  always @(posedge clk_a)
    if (accept)
      word <= data_in;

  // The first stage samples the other domain directly, so it carries no reset
  always @(posedge clk_a)
    ack_meta <= ack;

  always @(posedge clk_a)
    if (rst_a)
      ack_sync <= 1'b0;
    else
      ack_sync <= ack_meta;

  assign busy = req | ack_sync;

  // RECEIVER (clk_b)
  reg       req_meta, req_sync;
  reg       valid_q;
  reg [3:0] data_q;

  always @(posedge clk_b)
    req_meta <= req;

  always @(posedge clk_b)
    if (rst_b)
      req_sync <= 1'b0;
    else
      req_sync <= req_meta;

  wire capture = req_sync & ~ack;

  always @(posedge clk_b)
    if (rst_b) begin
      ack     <= 1'b0;
      valid_q <= 1'b0;
    end else begin
      ack     <= req_sync;
      valid_q <= capture;
    end

  // word is steady from req rising until ack has returned, so it is sampled here without a synchroniser
  always @(posedge clk_b)
    if (capture)
      data_q <= word;

  assign valid    = valid_q;
  assign data_out = data_q;

endmodule
