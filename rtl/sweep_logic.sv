// =============================================================================
// sweep_logic.sv  ladder code sweep with held result
// =============================================================================

module sweep_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [2:0] code,
  output logic       done,
  output logic       miss
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // comparator synchroniser
  logic [1:0] cmp_sync;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) cmp_sync <= 2'b00;
    else        cmp_sync <= {cmp_sync[0], cmp};

  // step prescaler
  // Preset to 1 because the synchroniser takes two edges: the first tick then falls
  // on the ninth rising edge after RST_N rises, 250 ns plus up to one period later.
  logic [2:0] prescale;
  logic       tick;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) prescale <= 3'd1;
    else        prescale <= prescale + 3'd1;

  assign tick = (prescale == 3'd7);

  // code, DONE and MISS
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      code <= 3'd7;
      done <= 1'b0;
      miss <= 1'b0;
    end else if (tick && !done && !miss) begin
      if (cmp_sync[1])       done <= 1'b1;
      else if (code == 3'd0) miss <= 1'b1;
      else                   code <= code - 3'd1;
    end

endmodule
