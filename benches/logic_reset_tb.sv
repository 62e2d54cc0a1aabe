// =============================================================================
// logic_reset_tb.sv  mapped sweep logic out of reset from unknown state
// =============================================================================

`timescale 1ns/1ps

module logic_reset_tb;

  // ---------------------------------------------------------------- timing
  localparam real HALF_PERIOD_NS  = 15.625;       // 32 MHz
  localparam real POWER_UP_NS     = 100.0;
  localparam real FIRST_ASSERT_NS = 110.3;
  localparam real HOLD_NS         = 100.0;
  localparam real SWEEP_NS        = 2500.0;       // past MISS with CMP low
  localparam real RERUN_NS        = 1250.0;       // past DONE with CMP high

  // ---------------------------------------------------------------- stimulus
  // RST_N starts high, so the flip-flops hold the simulator's unknown power-up
  // state until the first assertion. The edges of RST_N fall between clock edges.
  logic clk   = 1'b0;
  logic rst_n = 1'b1;

  always #(HALF_PERIOD_NS) clk = ~clk;

  // ---------------------------------------------------------------- logic under test
  // One copy sees CMP low and sweeps to MISS, the other sees CMP high and stops at DONE.
  logic [2:0] code_low,  code_high;
  logic       done_low,  done_high;
  logic       miss_low,  miss_high;

  sweep_logic low (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (1'b0),
    .code  (code_low),
    .done  (done_low),
    .miss  (miss_low)
  );

  sweep_logic high (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (1'b1),
    .code  (code_high),
    .done  (done_high),
    .miss  (miss_high)
  );

  // ---------------------------------------------------------------- sampling
  // The outputs are sampled at every falling clock edge from the second rising
  // edge after each release, where the reset synchroniser's second stage has
  // risen, until the next assertion or the end of the run. The falling edge
  // keeps the samples clear of the rising edge on which the flip-flops change.
  int  rises_since_release = 0;
  bit  released            = 1'b0;
  int  samples             = 0;

  always @(posedge clk)
    if (released) rises_since_release <= rises_since_release + 1;

  always @(negedge clk)
    if (released && rises_since_release >= 2) begin
      $display("sample low  %0.3f %b %b %b", $realtime, code_low,  done_low,  miss_low);
      $display("sample high %0.3f %b %b %b", $realtime, code_high, done_high, miss_high);
      samples += 2;
    end

  task automatic reset_pulse();
    released = 1'b0;
    rst_n    = 1'b0;
    $display("assert %0.3f", $realtime);
    #(HOLD_NS);
    rst_n               = 1'b1;
    rises_since_release = 0;
    released            = 1'b1;
    $display("release %0.3f", $realtime);
  endtask

  // ---------------------------------------------------------------- run
  initial begin
    #(POWER_UP_NS);
    $display("power_up low  %0.3f %b %b %b", $realtime, code_low,  done_low,  miss_low);
    $display("power_up high %0.3f %b %b %b", $realtime, code_high, done_high, miss_high);

    #(FIRST_ASSERT_NS - POWER_UP_NS);
    reset_pulse();
    #(SWEEP_NS);

    // a second reset, once both sweeps have ended
    reset_pulse();
    #(RERUN_NS);

    $display("end %0d", samples);
    $finish;
  end

endmodule
