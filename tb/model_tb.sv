// Stage model conversions
`timescale 1ns / 1ps

module model_tb;
  import hoksam_backend::*;

  // Clocks
  // Period 200 ns, phi1 high from 0 to 90 ns and phi2 from 100 to 190 ns.
  logic phi1 = 1'b0, phi2 = 1'b0;

  always begin
    phi1 = 1'b1;
    #90 phi1 = 1'b0;
    #10 phi2 = 1'b1;
    #90 phi2 = 1'b0;
    #10;
  end

  // Stage model
  logic rst_n = 1'b0, force_aux = 1'b0, aux_enable = 1'b1, noise_enable = 1'b0;
  logic [4:0] trim = 5'd16;
  real vin = 0.0, vin_rate = 0.0, residue;
  logic [2:0] code;
  logic aux_flag, sel_main, sel_aux, ref_pos, ref_zero, ref_neg;
  logic [3:0] flash;

  hoksam_model #(.SEED(1)) stage (
      .phi1, .phi2, .rst_n, .force_aux, .aux_enable, .noise_enable, .trim, .vin, .vin_rate,
      .residue, .code, .aux_flag, .flash, .sel_main, .sel_aux, .ref_pos, .ref_zero, .ref_neg
  );

  // Inputs and runs
  // The inputs file holds one sample a line (source volts, slope in volts a second). Each line
  // of the plan file is one run over all of them: scale, the source's limit in volts (0 for
  // none), aux_enable, force_aux, trim, the noise seed (0 for no noise), the five corrections
  // in volts, the die's ratio shift in percent and its six levels in volts. With
  // +rebuilt_only each conversion writes its rebuilt input alone, which keeps long records lean.
  localparam int MOST = 65536;
  real inputs[0:MOST-1], rates[0:MOST-1];
  int count = 0;
  string inputs_name, plan_name, output_name;
  int inputs_file, plan_file, output_file, fields, run = 0;
  real scale, limit, corrections[0:4], die_ratio, die_levels[0:5];
  int enable, forced, trim_code, noise_seed, level, sample;
  real held_residue, rebuilt;
  bit rebuilt_only;

  string line, extra;

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_name) || !$value$plusargs("plan=%s", plan_name) ||
        !$value$plusargs("output=%s", output_name))
      $fatal(1, "model_tb: error: give +inputs=, +plan= and +output=");
    rebuilt_only = $test$plusargs("rebuilt_only");

    // Read the inputs
    // Take one sample a line, and refuse a line that does not hold exactly two numbers.
    inputs_file = $fopen(inputs_name, "r");
    if (inputs_file == 0) $fatal(1, "model_tb: error: cannot open %s", inputs_name);
    while ($fgets(line, inputs_file) > 0) begin
      if (count == MOST) $fatal(1, "model_tb: error: %s holds over %0d inputs", inputs_name, MOST);
      extra = "";
      fields = $sscanf(line, "%f %f %s", inputs[count], rates[count], extra);
      if (fields != 2)
        $fatal(1, "model_tb: error: line %0d of %s does not hold two numbers", count + 1,
               inputs_name);
      count++;
    end
    $fclose(inputs_file);
    if (count == 0) $fatal(1, "model_tb: error: %s holds no input", inputs_name);

    plan_file = $fopen(plan_name, "r");
    output_file = $fopen(output_name, "w");
    if (plan_file == 0 || output_file == 0)
      $fatal(1, "model_tb: error: cannot open %s or %s", plan_name, output_name);

    // Run each plan line
    while (!$feof(plan_file)) begin
      fields = $fscanf(plan_file, "%f %f %d %d %d %d %f %f %f %f %f %f %f %f %f %f %f %f\n",
                       scale, limit, enable, forced, trim_code, noise_seed, corrections[0],
                       corrections[1], corrections[2], corrections[3], corrections[4], die_ratio,
                       die_levels[0], die_levels[1], die_levels[2], die_levels[3], die_levels[4],
                       die_levels[5]);
      if (fields <= 0 && $feof(plan_file)) break;
      if (fields != 18)
        $fatal(1, "model_tb: error: plan line %0d holds %0d of 18 fields", run + 1, fields);
      aux_enable = enable[0];
      force_aux = forced[0];
      trim = trim_code[4:0];

      // Seed the noise for this run alone
      noise_enable = noise_seed != 0;
      stage.set_seed(noise_seed);
      stage.set_die(die_ratio, die_levels[0], die_levels[1], die_levels[2], die_levels[3],
                    die_levels[4], die_levels[5]);

      // Reset the decoder for one period
      @(posedge phi1);
      rst_n = 1'b0;
      @(posedge phi1);
      #1 rst_n = 1'b1;

      // Convert each input
      // The input changes 10 ns into phi1, the residue is read as phi2 falls, and the code
      // after the next rising edge of phi1 registers it.
      for (sample = 0; sample < count; sample++) begin
        #9 vin = scale * inputs[sample];
        vin_rate = scale * rates[sample];

        // Hold the source flat at its limit, as the front end clips it
        if (limit > 0.0 && (vin > limit || vin < -limit)) begin
          vin = vin > 0.0 ? limit : -limit;
          vin_rate = 0.0;
        end

        @(negedge phi2);
        #1 held_residue = residue;
        @(posedge phi1);
        #1 level = quantize(held_residue);
        rebuilt = level < 0 ? held_residue : rebuild(code, aux_flag, level, corrections[code]);
        if (rebuilt_only) $fdisplay(output_file, "%.9e", rebuilt);
        else
          $fdisplay(output_file, "%0d %0d %0d %0d %.9e %0d %.9e", run, sample, code, aux_flag,
                    held_residue, level, rebuilt);
      end
      $display("model_tb: run %0d done, %0d conversions", run, count);
      run++;
    end
    $fclose(plan_file);
    $fclose(output_file);
    $display("model_tb: %0d runs", run);
    $finish(0);
  end

endmodule
