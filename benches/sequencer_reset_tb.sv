// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv    power-up and reset test of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 50.0;

  logic clk, test_en, test_start, cmp;
  logic tone_on, shunt_on, bias_on, pass, done;
  logic [4:0] unknown;
  int samples;
  bit clock_running;

  lna_sequencer dut (
    .clk        (clk),
    .test_en    (test_en),
    .test_start (test_start),
    .cmp        (cmp),
    .tone_on    (tone_on),
    .shunt_on   (shunt_on),
    .bias_on    (bias_on),
    .pass       (pass),
    .done       (done)
  );

  // ------------------------------------------------------------ sampling
  task automatic sample(input string moment);
    logic [4:0] now;
    now = {$isunknown(tone_on), $isunknown(shunt_on), $isunknown(bias_on), $isunknown(pass), $isunknown(done)};
    if (now != '0)
      $display("reset test: unknown output at %0t, %s: tone_on=%b shunt_on=%b bias_on=%b pass=%b done=%b",
               $time, moment, tone_on, shunt_on, bias_on, pass, done);
    unknown |= now;
    samples++;
  endtask

  // ------------------------------------------------------------ clock
  initial begin
    wait (clock_running);
    forever begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  end

  // ------------------------------------------------------------ sequence
  // Every input starts unknown, as at power-up before the tester drives
  // the pins. test_en is released between clock edges.
  initial begin
    $timeformat(-9, 1, " ns", 0);
    unknown       = '0;
    samples       = 0;
    clock_running = 1'b0;
    clk           = 1'bx;
    test_en       = 1'bx;
    test_start    = 1'bx;
    cmp           = 1'bx;

    #20 clk = 1'b0;
    test_en    = 1'b0;
    test_start = 1'b0;
    cmp        = 1'b0;
    #1 sample("inputs settled, before the first clock edge");

    clock_running = 1'b1;
    repeat (3) begin
      @(posedge clk) #1 sample("reset held, after a clock edge");
    end

    @(negedge clk) #7 test_en = 1'b1;
    #1 sample("reset released, before the next clock edge");

    repeat (6) begin
      @(posedge clk) #1 sample("after release, after a clock edge");
    end

    $display("reset test: %0d of 5 outputs unknown in %0d samples", $countones(unknown), samples);
    $finish;
  end

endmodule
