// Micropipeline testbench
`timescale 1ns / 1ps

module clatchet_micropipeline_tb;
  parameter real MARGIN = 0.5;
  parameter real RECEIVER_DELAY = 0.0;
  localparam WORDS = 4;
  localparam real POWER_ON = 20.0;
  localparam real TIMEOUT = 500.0;

  reg req_in = 1'b0;
  reg ack_in = 1'b0;
  reg [3:0] d = 4'b0000;
  wire req_out, ack_out;
  wire [3:0] q;
  wire [1:0] frame;

  reg [3:0] words [0:WORDS - 1];
  realtime sent [0:WORDS - 1];
  realtime arrived [0:WORDS - 1];
  reg ready = 1'b0;
  integer accepted = 0;
  integer received = 0;
  integer errors = 0;
  integer in_flight = 0;
  integer most_in_flight = 0;

  clatchet_micropipeline dut (
    .req_in(req_in), .ack_out(ack_out), .d(d),
    .req_out(req_out), .ack_in(ack_in), .q(q), .frame(frame));

  // pick words in which every bit both rises and falls
  initial begin
    words[0] = 4'b0101;
    words[1] = 4'b1010;
    words[2] = 4'b0011;
    words[3] = 4'b1100;
  end

  // set the power-on state
  // The block has no reset, so the acknowledge inverters are held low until
  // every C-element has resolved to 0 from the request side, then let go.
  initial begin
    force dut.an1 = 1'b0;
    force dut.an2 = 1'b0;
    force dut.an3 = 1'b0;
    force dut.an4 = 1'b0;
    force dut.an5 = 1'b0;
    force dut.an6 = 1'b0;
    #(POWER_ON);
    release dut.an1;
    release dut.an2;
    release dut.an3;
    release dut.an4;
    release dut.an5;
    release dut.an6;
    #(POWER_ON);
    if (req_out !== 1'b0 || ack_out !== 1'b0) begin
      $display("FAIL: power-on state not reached (req_out %b, ack_out %b)", req_out, ack_out);
      $fatal(1);
    end
    $display("power-on state reached at %0.3f ns", $realtime);
    ready = 1'b1;
  end

  // send the words, four-phase
  // The data is made unknown once ack_out rises, so a late latch shows up as x.
  initial begin : sender
    integer word;
    wait (ready);
    for (word = 0; word < WORDS; word = word + 1) begin
      d = words[word];
      #(MARGIN);
      req_in = 1'b1;
      sent[word] = $realtime;
      wait (ack_out === 1'b1);
      accepted = accepted + 1;
      in_flight = in_flight + 1;
      if (in_flight > most_in_flight)
        most_in_flight = in_flight;
      $display("sent     %0d: d %b, req_in to ack_out %0.3f ns", word, words[word], $realtime - sent[word]);
      d = 4'bxxxx;
      req_in = 1'b0;
      wait (ack_out === 1'b0);
    end
  end

  // receive the words, four-phase
  initial begin : receiver
    integer word;
    realtime cycle;
    wait (ready);
    for (word = 0; word < WORDS; word = word + 1) begin
      wait (req_out === 1'b1);
      arrived[word] = $realtime;
      received = received + 1;
      in_flight = in_flight - 1;
      $display("received %0d: q %b frame %b at %0.3f ns, %0.3f ns after req_in",
               word, q, frame, arrived[word], arrived[word] - sent[word]);
      if (q !== words[word]) begin
        $display("error: word %0d is %b, expected %b", word, q, words[word]);
        errors = errors + 1;
      end
      if (frame !== 2'b10) begin
        $display("error: word %0d has frame %b, expected 10", word, frame);
        errors = errors + 1;
      end
      #(RECEIVER_DELAY);
      ack_in = 1'b1;
      wait (req_out === 1'b0);
      #(RECEIVER_DELAY);
      ack_in = 1'b0;
    end

    // report the handshake timing
    cycle = (arrived[WORDS - 1] - arrived[0]) / (WORDS - 1);
    $display("words received: %0d", received);
    $display("most words in flight: %0d", most_in_flight);
    $display("time per word at the output: %0.3f ns", cycle);
    if (errors == 0) begin
      $display("PASS");
      $finish;
    end
    $display("FAIL: %0d errors", errors);
    $fatal(1);
  end

  // fail a hung handshake
  initial begin
    #(TIMEOUT);
    $display("words received: %0d", received);
    $display("FAIL: timeout at %0.3f ns, %0d words sent and %0d received",
             $realtime, accepted, received);
    $fatal(1);
  end
endmodule
