// Random words through cdc_handshake between unrelated clocks, checked for loss, repeats and order.
`timescale 1ns/1ps
module cdc_handshake_tb;

  // SETTINGS (plusargs)
  integer seed;
  integer words;
  integer stray_percent;     // chance of a send pulse while busy, which must be ignored
  integer cycle_limit;       // clk_a cycles for the whole run
  real    period_a, period_b;
  reg     configured = 1'b0;  // the clocks wait for the plusargs

  reg        clk_a = 1'b0, clk_b = 1'b0;
  reg        rst_a = 1'b1, rst_b = 1'b1;
  reg        send = 1'b0;
  reg  [3:0] data_in = 4'b0;
  wire       busy, valid;
  wire [3:0] data_out;

  cdc_handshake dut (
    .clk_a(clk_a), .rst_a(rst_a), .send(send), .data_in(data_in), .busy(busy),
    .clk_b(clk_b), .rst_b(rst_b), .valid(valid), .data_out(data_out)
  );

  // CLOCKS
  integer cycles_a = 0, cycles_b = 0;

  initial begin
    wait (configured);
    #(period_a / 2.0);
    forever begin
      clk_a = 1'b1;
      cycles_a = cycles_a + 1;
      #(period_a / 2.0) clk_a = 1'b0;
      #(period_a / 2.0);
    end
  end

  initial begin
    wait (configured);
    #(period_b / 3.0);
    forever begin
      clk_b = 1'b1;
      cycles_b = cycles_b + 1;
      #(period_b / 2.0) clk_b = 1'b0;
      #(period_b / 2.0);
    end
  end

  // EXPECTED WORDS
  reg  [3:0] sent_word  [0:4095];
  integer    sent_cycle_a [0:4095];
  integer    sent_cycle_b [0:4095];
  integer    sent = 0, received = 0, errors = 0;

  // LATENCY (send to valid, in both clocks; send to busy low, in clk_a)
  integer valid_a_min = 1 << 30, valid_a_max = 0, valid_a_sum = 0;
  integer valid_b_min = 1 << 30, valid_b_max = 0, valid_b_sum = 0;
  integer free_a_min = 1 << 30, free_a_max = 0, free_a_sum = 0, freed = 0;
  integer latency;

  task fail(input [8*64-1:0] what);
    begin
      errors = errors + 1;
      $display("FAIL %0s at %0t ps, after %0d words sent and %0d received", what, $realtime, sent, received);
      if (errors >= 10) $finish;
    end
  endtask

  // SENDER: drives on the falling edge of clk_a
  integer gap;
  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("words=%d", words)) words = 200;
    if (!$value$plusargs("stray=%d", stray_percent)) stray_percent = 20;
    if (!$value$plusargs("period_a=%f", period_a)) period_a = 10.0;
    if (!$value$plusargs("period_b=%f", period_b)) period_b = 7.3;
    cycle_limit = words * 40 + 100;
    configured = 1'b1;
    if (words < 1 || words > 4096) begin
      $display("FAIL words=%0d is outside 1 to 4096", words);
      $finish;
    end
    $display("RUN seed=%0d words=%0d period_a=%0.3f period_b=%0.3f", seed, words, period_a, period_b);

    // both resets span more than two cycles of either clock, which clears the unreset first stages
    repeat (4) @(negedge clk_a);
    repeat (4) @(negedge clk_b);
    rst_b = 1'b0;
    @(negedge clk_a) rst_a = 1'b0;

    while (sent < words) begin
      @(negedge clk_a);
      send = 1'b0;
      if (busy) begin
        if (($random(seed) & 32'h7fffffff) % 100 < stray_percent) begin
          send = 1'b1;
          data_in = $random(seed);
        end
      end else begin
        gap = ($random(seed) & 32'h7fffffff) % 4;
        repeat (gap) @(negedge clk_a);
        send = 1'b1;
        data_in = $random(seed);
        sent_word[sent] = data_in;
        sent = sent + 1;
        @(negedge clk_a) send = 1'b0;
        if (!busy) fail("busy stayed low after send");
      end
    end
    @(negedge clk_a) send = 1'b0;
  end

  // the rising edge of clk_a that takes a word; latencies count rising edges after it
  integer taken = 0;
  always @(posedge clk_a)
    if (!rst_a && send === 1'b1 && busy === 1'b0) begin
      sent_cycle_a[taken] = cycles_a;
      sent_cycle_b[taken] = cycles_b;
      taken = taken + 1;
    end

  // busy falls: the round trip has ended
  reg busy_seen = 1'b0;
  always @(negedge clk_a) begin
    if (!rst_a && busy_seen && !busy) begin
      latency = cycles_a - sent_cycle_a[freed];
      free_a_sum = free_a_sum + latency;
      if (latency < free_a_min) free_a_min = latency;
      if (latency > free_a_max) free_a_max = latency;
      freed = freed + 1;
    end
    busy_seen = busy;
  end

  // clk_a edges counted at each rising edge of clk_b, so valid's latency in clk_a ends at the edge that raised it
  integer cycles_a_at_b = 0;
  always @(posedge clk_b)
    cycles_a_at_b = cycles_a;

  // RECEIVER: samples on the falling edge of clk_b
  always @(negedge clk_b) begin
    if (!rst_b && valid === 1'b1) begin
      if (received >= sent)
        fail("valid with no word outstanding");
      else if (data_out !== sent_word[received])
        fail("data_out differs from the word sent");
      else begin
        latency = cycles_b - sent_cycle_b[received];
        valid_b_sum = valid_b_sum + latency;
        if (latency < valid_b_min) valid_b_min = latency;
        if (latency > valid_b_max) valid_b_max = latency;
        latency = cycles_a_at_b - sent_cycle_a[received];
        valid_a_sum = valid_a_sum + latency;
        if (latency < valid_a_min) valid_a_min = latency;
        if (latency > valid_a_max) valid_a_max = latency;
      end
      received = received + 1;
    end else if (!rst_b && valid !== 1'b0)
      fail("valid is unknown");
  end

  // END: all words answered and the sender idle, or the cycle limit
  initial begin
    wait (rst_a == 1'b0);
    while (cycles_a < cycle_limit && !(sent == words && received >= words && freed >= words && !busy))
      @(negedge clk_a);
    repeat (20) @(negedge clk_a);
    if (received != words || freed != words)
      fail("run ended with words missing");
    if (errors == 0 && received == words) begin
      $display("LATENCY valid clk_a min=%0d max=%0d mean=%0.2f", valid_a_min, valid_a_max, valid_a_sum * 1.0 / words);
      $display("LATENCY valid clk_b min=%0d max=%0d mean=%0.2f", valid_b_min, valid_b_max, valid_b_sum * 1.0 / words);
      $display("LATENCY free clk_a min=%0d max=%0d mean=%0.2f", free_a_min, free_a_max, free_a_sum * 1.0 / words);
      $display("PASS words=%0d", words);
    end
    $finish;
  end

endmodule
