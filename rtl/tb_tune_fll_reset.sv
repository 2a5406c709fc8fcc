// ----------------------------------------------------------------------------
// tb_tune_fll_reset.sv  unknown outputs of tune_fll around reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_tune_fll_reset;

  localparam real MCLK_HALF = 4.45;    // 112 MHz, near the lock point

  logic       refclk    = 1'b0;
  logic       mclk      = 1'bx;
  logic       rstn      = 1'bx;
  logic       tune_auto = 1'bx;
  logic [8:0] code;
  logic       locked;

  tune_fll dut (
    .refclk(refclk), .mclk(mclk), .rstn(rstn), .tune_auto(tune_auto),
    .code(code), .locked(locked)
  );

  integer seed = 7;

  function automatic logic random_level();
    case ($random(seed) & 3)
      0:       return 1'b0;
      1:       return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  always #4 refclk = ~refclk;

  // ==========================================================================
  // Samples
  // ==========================================================================
  // Every refclk edge is sampled from the first one after reset is asserted,
  // and code and locked are also checked for their reset
  // values while the reset is held.
  integer samples      = 0;
  integer unknown      = 0;
  integer wrong_values = 0;
  logic   in_reset     = 1'b1;
  logic   sampling     = 1'b0;
  logic   ran_locked   = 1'b0;

  always @(posedge locked) if (!in_reset) ran_locked = 1'b1;

  always @(refclk) if (sampling) begin
    samples = samples + 1;
    if ((^{code, locked}) === 1'bx) begin
      unknown = unknown + 1;
      if (unknown <= 10)
        $display("unknown output at %0.3f us: code %b locked %b", $realtime / 1000.0, code, locked);
    end else if (in_reset && (code !== 9'h100 || locked !== 1'b0)) begin
      wrong_values = wrong_values + 1;
    end
  end

  // ==========================================================================
  // Sequence
  // ==========================================================================
  logic mclk_run = 1'b0;

  initial forever begin
    #(MCLK_HALF);
    if (mclk_run) mclk = (mclk === 1'b1) ? 1'b0 : 1'b1;
  end

  task automatic unknown_inputs(input int cycles);
    mclk_run = 1'b0;
    repeat (cycles) begin
      #(3.0);
      mclk      = random_level();
      tune_auto = random_level();
    end
  endtask

  initial begin
    // reset with every other input unknown or toggling
    #(1.0);
    rstn = 1'b0;
    @(refclk);
    sampling = 1'b1;
    unknown_inputs(80);

    // reset held with clean inputs, then release
    tune_auto = 1'b1;
    mclk      = 1'b0;
    mclk_run  = 1'b1;
    #(100.0);
    in_reset = 1'b0;
    rstn     = 1'b1;
    #(20_000.0);

    // reset again mid-run
    rstn     = 1'b0;
    #(0.5);
    in_reset = 1'b1;
    unknown_inputs(80);

    // held by tune_auto alone
    tune_auto = 1'b0;
    rstn      = 1'b1;
    repeat (80) begin
      #(3.0);
      mclk = random_level();
    end

    // release with a silent master
    mclk     = 1'b0;
    in_reset = 1'b0;
    tune_auto = 1'b1;
    #(10_000.0);

    // master starts late
    mclk_run = 1'b1;
    #(20_000.0);

    $display("fll_reset_samples = %0d", samples);
    $display("fll_reset_unknown = %0d", unknown);
    $display("fll_reset_wrong_values = %0d", wrong_values);
    $display("fll_reset_run_locked = %0d", ran_locked);
    if (unknown != 0 || wrong_values != 0 || !ran_locked)
      $fatal(1, "unknown or wrong outputs around reset, or no lock in the clean run");
    $finish;
  end

endmodule
