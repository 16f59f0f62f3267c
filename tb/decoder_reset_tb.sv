// Decoder reset test
`timescale 1ns / 1ps

module decoder_reset_tb;

  // Test settings
  localparam real PERIOD = 200.0;
  localparam int HELD_PERIODS = 8;
  localparam int RUN_PERIODS = 40;
  localparam real RELEASE_AT = 150.5;  // in the period, between phi1's edges
  localparam int SHOWN_UNKNOWNS = 20;

  // Decoder pins
  // rst_n is unknown at time zero, as at power-up, and falls 1 ps later, so an asynchronous
  // reset acts at once. phi1 starts low, and its first edge is a rising one at 200 ns, with
  // reset still low. Every other input is known from time zero.
  localparam real ASSERT_AT = 0.001;
  logic phi1 = 1'b0, rst_n, force_aux = 1'b0;
  logic [3:0] flash = 4'b0000;
  logic [8:0] outputs;

  decoder dut (
      .inputs ({phi1, rst_n, force_aux, flash}),
      .outputs(outputs)
  );

  // Output names, from bit 8 down
  function automatic string output_name(input int bit_index);
    case (bit_index)
      8: return "code[2]";
      7: return "code[1]";
      6: return "code[0]";
      5: return "aux_flag";
      4: return "sel_main";
      3: return "sel_aux";
      2: return "ref_pos";
      1: return "ref_zero";
      default: return bit_index == 0 ? "ref_neg" : "none";
    endcase
  endfunction

  // Clock
  // Each period starts with phi1 high for 90 ns.
  initial begin
    #(PERIOD);
    forever begin
      phi1 = 1'b1;
      #90 phi1 = 1'b0;
      #110;
    end
  end

  // Flash inputs
  // Step through the 16 patterns, bubbles included, at each falling edge of phi1, as the
  // flash decides, and change force_aux every 16 periods.
  int decisions = 0;

  always @(negedge phi1) begin
    decisions++;
    flash     = 4'(decisions);
    force_aux = decisions[4];
  end

  // Samples
  int samples = 0, unknown_outputs = 0;

  task automatic sample(input string where);
    samples++;
    for (int index = 8; index >= 0; index--) begin
      if ($isunknown(outputs[index])) begin
        unknown_outputs++;
        if (unknown_outputs <= SHOWN_UNKNOWNS)
          $display("logic: unknown output %s = %b at %0.3f ns, %s, rst_n %b", output_name(index),
                   outputs[index], $realtime, where, rst_n);
      end
    end
  endtask

  // Sample 1 ps after each edge of phi1, once the decoder has settled on it
  always @(posedge phi1) #0.001 sample("after phi1 rises");
  always @(negedge phi1) #0.001 sample("after phi1 falls");

  // Sample every 10 ns before the first edge of phi1
  localparam int EARLY_SAMPLES = 20;

  initial begin
    #(2 * ASSERT_AT);
    repeat (EARLY_SAMPLES) begin
      sample("before the first edge of phi1");
      #10;
    end
  end

  // Sample in the middle of each phase
  initial begin
    #(PERIOD);
    forever begin
      #45 sample("in mid-phi1 high");
      #100 sample("in mid-phi1 low");
      #55;
    end
  end

  // Sequence
  initial begin
    $display("logic: reset test, rst_n low from time zero for %0d periods", HELD_PERIODS);
    #(ASSERT_AT) rst_n = 1'b0;
    #(PERIOD * HELD_PERIODS + RELEASE_AT - ASSERT_AT);
    rst_n = 1'b1;
    $display("logic: reset released at %0.1f ns, %0d samples, %0d unknown outputs so far",
             $realtime, samples, unknown_outputs);
    #(PERIOD * RUN_PERIODS);
    if (samples != EARLY_SAMPLES + 4 * (HELD_PERIODS + RUN_PERIODS))
      $fatal(1, "logic: error: %0d samples taken, expected %0d", samples,
             EARLY_SAMPLES + 4 * (HELD_PERIODS + RUN_PERIODS));
    $display("logic: %0d samples of 9 outputs", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
