// Decoder bench around the model
`timescale 1ns / 1ps

module decoder_tb;

  // Bench settings
  localparam real PERIOD = 200.0;
  localparam real VREF = 0.5;
  localparam int SEED = 20240611;
  localparam int RAMP_STEPS = 1100;
  localparam real RAMP_LOW = -1.375;
  localparam real RAMP_HIGH = 1.375;
  localparam int RANDOM_CONVERSIONS = 4000;
  localparam int SHOWN_FAILURES = 20;

  // Guard band around a threshold
  // Within it the flash's offsets (up to 60 mV), the input loading and the lag may decide
  // either way, so the input alone does not fix the code there.
  localparam real GUARD = 0.075;

  // Modes
  localparam int NORMAL = 0;  // both channels, force_aux low
  localparam int FORCED = 1;  // force_aux high, auxiliary channel only
  localparam int PLAIN = 2;  // aux_enable low, a plain 1.5-bit stage

  // Stage pins
  logic phi1 = 1'b0, phi2 = 1'b0, rst_n = 1'b0, force_aux = 1'b0, aux_enable = 1'b1;
  logic noise_enable = 1'b0;
  logic [4:0] trim = 5'd16;
  real vin = 0.0, vin_rate = 0.0, residue;
  logic [2:0] code;
  logic aux_flag, sel_main, sel_aux, ref_pos, ref_zero, ref_neg;
  logic [3:0] flash;

  hoksam_model #(
      .SEED(1)
  ) stage (
      .phi1(phi1),
      .phi2(phi2),
      .rst_n(rst_n),
      .force_aux(force_aux),
      .aux_enable(aux_enable),
      .noise_enable(noise_enable),
      .trim(trim),
      .vin(vin),
      .vin_rate(vin_rate),
      .residue(residue),
      .code(code),
      .aux_flag(aux_flag),
      .flash(flash),
      .sel_main(sel_main),
      .sel_aux(sel_aux),
      .ref_pos(ref_pos),
      .ref_zero(ref_zero),
      .ref_neg(ref_neg)
  );

  // Bare decoder for the pattern walk
  logic walk_phi1 = 1'b0, walk_rst_n = 1'b0, walk_force = 1'b0;
  logic [3:0] walk_flash = 4'd0;
  logic [8:0] walk_outputs;

  decoder walk (
      .inputs ({walk_phi1, walk_rst_n, walk_force, walk_flash}),
      .outputs(walk_outputs)
  );

  // Clocks
  // Periods of 200 ns start at 200 ns with phi1 high for 90 ns and phi2 high from 100 ns to
  // 190 ns, so the first rising edge of phi1 comes after time zero.
  initial begin
    #(PERIOD);
    forever begin
      phi1 = 1'b1;
      #90 phi1 = 1'b0;
      #10 phi2 = 1'b1;
      #90 phi2 = 1'b0;
      #10;
    end
  end

  // Failure counts
  int checks = 0, failures = 0;

  task automatic fail(input string where, input string what, input string detail);
    failures++;
    if (failures <= SHOWN_FAILURES)
      $display("logic: FAIL at %0.1f ns, %s: %s %s", $realtime, where, what, detail);
    if (failures == SHOWN_FAILURES) $display("logic: further failures are counted but not shown");
  endtask

  task automatic expect_bits(input string where, input string what, input logic [3:0] got,
                             input logic [3:0] wanted);
    checks++;
    if (got !== wanted) fail(where, what, $sformatf("%b, expected %b", got, wanted));
  endtask

  task automatic expect_one_hot(input string where, input string what, input logic [2:0] group);
    checks++;
    if ($isunknown(group) || group[0] + group[1] + group[2] != 1)
      fail(where, what, $sformatf("%b, expected exactly one high", group));
  endtask

  // Transfer table
  // The code counts the flash outputs. With force_aux it is twice the count of the outer
  // comparators. Codes 0 and 4, and every code with force_aux, take the auxiliary channel.
  // D is -1 for codes 0 and 1, 0 for code 2 and +1 for codes 3 and 4.
  function automatic int flash_code(input logic [3:0] outputs, input logic forced);
    if (forced) return 2 * (int'(outputs[3]) + int'(outputs[0]));
    return int'(outputs[3]) + int'(outputs[2]) + int'(outputs[1]) + int'(outputs[0]);
  endfunction

  function automatic logic table_aux(input int table_code, input logic forced);
    return forced || table_code == 0 || table_code == 4;
  endfunction

  // Channel selects as {sel_main, sel_aux}
  function automatic logic [3:0] table_channel(input int table_code, input logic forced);
    return table_aux(table_code, forced) ? 4'b0001 : 4'b0010;
  endfunction

  // Reference selects as {ref_pos, ref_zero, ref_neg}
  function automatic logic [3:0] table_reference(input int table_code);
    if (table_code <= 1) return 4'b0001;
    if (table_code == 2) return 4'b0010;
    return 4'b0100;
  endfunction

  // Tell whether the input lies in a threshold's guard band
  function automatic logic near(input real value, input real threshold);
    return value - threshold < GUARD && threshold - value < GUARD;
  endfunction

  // Code from the input
  // Take the code of the table's input range for the mode, or -1 within the guard band of
  // one of the mode's thresholds. A plain stage has codes 1 to 3 from the inner thresholds.
  function automatic int input_code(input real value, input int mode);
    real outer, inner;
    outer = 3.0 * VREF / 4.0;
    inner = VREF / 4.0;
    if (mode != PLAIN && (near(value, -outer) || near(value, outer))) return -1;
    if (mode != FORCED && (near(value, -inner) || near(value, inner))) return -1;
    case (mode)
      FORCED:  return value < -outer ? 0 : value < outer ? 2 : 4;
      PLAIN:   return value < -inner ? 1 : value < inner ? 2 : 3;
      default:
      return value < -outer ? 0 : value < -inner ? 1 : value < inner ? 2 : value < outer ? 3 : 4;
    endcase
  endfunction

  // Mode of the pins now
  function automatic int pin_mode();
    return !aux_enable ? PLAIN : force_aux ? FORCED : NORMAL;
  endfunction

  // Reference state
  // The decoder sees force_aux only while the auxiliary channel is enabled.
  logic decided = 1'b0;
  int expected_code = 0;
  logic expected_flag = 1'b0;
  int sampled_code = -1, sampled_mode = NORMAL;
  int registered_input_code = -1, registered_input_mode = NORMAL;

  // Note each sample
  // The flash decides at phi1's falling edge, on the input that the bench set in phi1.
  always @(negedge phi1) begin
    sampled_code = input_code(vin, pin_mode());
    sampled_mode = pin_mode();
    #1 decided = 1'b1;
  end

  // Register the decision at phi1's rising edge
  always @(posedge phi1) begin
    if (rst_n === 1'b1) begin
      expected_code = flash_code(flash, force_aux & aux_enable);
      expected_flag = table_aux(expected_code, force_aux & aux_enable);
      registered_input_code = sampled_code;
      registered_input_mode = sampled_mode;
    end
  end

  // Clear the registers at reset
  always @(negedge rst_n) begin
    expected_code = 0;
    expected_flag = 1'b0;
    registered_input_code = -1;
  end

  // Codes seen in a leg
  logic [4:0] codes_seen = 5'b0;

  // Check every output
  // The code and flag against the registered decision, and against the input's code where
  // the input lay beyond the guard band. The selects against the flash that the decoder
  // sees, and against the input's code while the mode is still the sample's.
  task automatic check(input string where);
    int decision;
    logic forced;
    forced = force_aux & aux_enable;
    expect_bits(where, "code", 4'(code), 4'(expected_code));
    expect_bits(where, "aux_flag", 4'(aux_flag), 4'(expected_flag));
    if (registered_input_code >= 0) begin
      expect_bits(where, "code for the input", 4'(code), 4'(registered_input_code));
      expect_bits(where, "aux_flag for the input", 4'(aux_flag),
                  4'(table_aux(registered_input_code, registered_input_mode == FORCED)));
    end
    if (!$isunknown(code) && code <= 3'd4) codes_seen[code] = 1'b1;
    if (decided) begin
      checks++;
      if ($isunknown(flash)) fail(where, "flash", $sformatf("%b, not a decision", flash));
      decision = flash_code(flash, forced);
      expect_bits(where, "channel selects", {sel_main, sel_aux}, table_channel(decision, forced));
      expect_bits(where, "reference selects", {ref_pos, ref_zero, ref_neg},
                  table_reference(decision));
      if (sampled_code >= 0 && sampled_mode == pin_mode()) begin
        expect_bits(where, "channel selects for the input", {sel_main, sel_aux},
                    table_channel(sampled_code, forced));
        expect_bits(where, "reference selects for the input", {ref_pos, ref_zero, ref_neg},
                    table_reference(sampled_code));
      end
    end
    if (decided) begin
      expect_one_hot(where, "channel selects", {1'b0, sel_main, sel_aux});
      expect_one_hot(where, "reference selects", {ref_pos, ref_zero, ref_neg});
    end
  endtask

  // One conversion
  // Start at phi1's rising edge. Set the input and mode 20 ns into phi1, check after the
  // edge, in mid-phi1, after the sample, in mid-phi2 and before the next edge, and pulse
  // reset at the given offsets (negative for none). Offsets end in .5 ns, so no reset edge
  // meets a check or a clock edge.
  task automatic convert(input real value, input real rate, input int mode, input real assert_at,
                         input real release_at);
    fork
      begin
        #20;
        vin        = value;
        vin_rate   = rate;
        force_aux  = mode == FORCED;
        aux_enable = mode != PLAIN;
      end
      begin
        #5 check("after phi1 rises");
        #40 check("in mid-phi1");
        #50 check("after the sample");
        #50 check("in mid-phi2");
        #50 check("before phi1 rises");
      end
      begin
        if (assert_at >= 0.0) begin
          #(assert_at) rst_n = 1'b0;
          #1 check("after reset falls");
        end
      end
      begin
        if (release_at >= 0.0) begin
          #(release_at) rst_n = 1'b1;
          #1 check("after reset rises");
        end
      end
    join
    @(posedge phi1);
  endtask

  // Mode names
  function automatic string mode_name(input int mode);
    case (mode)
      FORCED:  return "force_aux high";
      PLAIN:   return "the auxiliary channel disabled";
      default: return "force_aux low";
    endcase
  endfunction

  // Check the codes a leg covered
  task automatic expect_codes(input string leg, input logic [4:0] wanted);
    checks++;
    if ((codes_seen & wanted) !== wanted)
      fail(leg, "codes seen", $sformatf("%b, expected %b (bit n for code n)", codes_seen, wanted));
  endtask

  // Slow ramp
  // Step the input once a conversion from one end to the other, with its slope as the rate.
  task automatic ramp(input int mode, input real start, input real stop, input logic [4:0] wanted);
    real step;
    string leg;
    step = (stop - start) / (RAMP_STEPS - 1);
    leg  = $sformatf("ramp from %0.3f V to %0.3f V with %s", start, stop, mode_name(mode));
    $display("logic: %s, %0d conversions", leg, RAMP_STEPS);
    codes_seen = 5'b0;
    for (int i = 0; i < RAMP_STEPS; i++) convert(start + i * step, step / (PERIOD * 1e-9), mode, -1, -1);
    expect_codes(leg, wanted);
    $display("logic: %0d checks, %0d failures so far", checks, failures);
  endtask

  // Random numbers
  // One fixed seed for the whole bench, so every run repeats.
  int seed = SEED;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * (real'($unsigned($random(seed))) / 4294967296.0);
  endfunction

  // Pick a reset offset
  // Give offsets of n + 0.5 ns between 1.5 ns and 197.5 ns.
  function automatic real reset_offset();
    return real'($unsigned($random(seed)) % 197) + 1.5;
  endfunction

  // Random inputs
  // Draw the input over the full range and a little beyond, and the mode, each conversion.
  // About one conversion in 25 gets a reset pulse, some inside the period and some
  // released in the next one.
  task automatic random_inputs(input int conversions);
    real assert_at, release_at, carried_release;
    int mode;
    $display("logic: %0d conversions of random inputs and modes, seed %0d", conversions, SEED);
    carried_release = -1.0;
    for (int i = 0; i < conversions; i++) begin
      mode       = $unsigned($random(seed)) % 3 == 0 ? FORCED : NORMAL;
      assert_at  = -1.0;
      release_at = carried_release;
      carried_release = -1.0;
      if (release_at < 0.0 && $unsigned($random(seed)) % 25 == 0) begin
        assert_at  = reset_offset();
        release_at = reset_offset();
        if (release_at <= assert_at) begin
          carried_release = release_at;
          release_at = -1.0;
        end
      end
      convert(uniform(-1.4, 1.4), 0.0, mode, assert_at, release_at);
      if ((i + 1) % 1000 == 0)
        $display("logic: %0d random conversions, %0d checks, %0d failures so far", i + 1, checks,
                 failures);
    end
  endtask

  // One reset placement
  // Pulse reset from an offset in one period to an offset in the same period or a later
  // one, with a plain conversion before and after.
  task automatic place_reset(input int mode, input real falls, input real rises, input int later);
    convert(uniform(-1.4, 1.4), 0.0, mode, -1, -1);
    if (later == 0) convert(uniform(-1.4, 1.4), 0.0, mode, falls, rises);
    else begin
      convert(uniform(-1.4, 1.4), 0.0, mode, falls, -1);
      for (int held = 1; held < later; held++) convert(uniform(-1.4, 1.4), 0.0, mode, -1, -1);
      convert(uniform(-1.4, 1.4), 0.0, mode, -1, rises);
    end
    convert(uniform(-1.4, 1.4), 0.0, mode, -1, -1);
  endtask

  // Reset placements
  // Between phi1's edges in phi1, in the gap after it, in phi2 and in the gap before the
  // next edge, and across one or three rising edges of phi1.
  task automatic reset_placements();
    $display("logic: 18 reset placements in both modes");
    for (int mode = NORMAL; mode <= FORCED; mode++) begin
      place_reset(mode, 10.5, 60.5, 0);
      place_reset(mode, 92.5, 97.5, 0);
      place_reset(mode, 100.5, 150.5, 0);
      place_reset(mode, 120.5, 125.5, 0);
      place_reset(mode, 190.5, 192.5, 0);
      place_reset(mode, 170.5, 30.5, 1);
      place_reset(mode, 197.5, 1.5, 1);
      place_reset(mode, 50.5, 120.5, 1);
      place_reset(mode, 60.5, 150.5, 3);
    end
    $display("logic: %0d checks, %0d failures so far", checks, failures);
  endtask

  // Pattern walk
  // Reset the bare decoder with no clock, set each of the 16 flash patterns, bubbles
  // included, in both modes, check the selects before phi1 rises and the code and flag
  // after it, then reset it again.
  task automatic pattern_walk();
    logic [2:0] walk_code;
    logic walk_flag, walk_main, walk_aux, walk_pos, walk_zero, walk_neg;
    int rule_code, held_code;
    logic held_flag;
    string where;
    $display("logic: walking the 16 flash patterns in both modes on a bare decoder");
    walk_rst_n = 1'b1;
    #10 walk_rst_n = 1'b0;
    #10;
    {walk_code, walk_flag, walk_main, walk_aux, walk_pos, walk_zero, walk_neg} = walk_outputs;
    expect_bits("walk, first reset", "code", 4'(walk_code), 4'd0);
    expect_bits("walk, first reset", "aux_flag", 4'(walk_flag), 4'd0);
    walk_rst_n = 1'b1;
    held_code = 0;
    held_flag = 1'b0;
    for (int forced = 0; forced < 2; forced++) begin
      for (int pattern = 0; pattern < 16; pattern++) begin
        where = $sformatf("walk, flash %b, force_aux %0d", 4'(pattern), forced);
        rule_code = flash_code(4'(pattern), forced[0]);
        walk_force = forced[0];
        walk_flash = 4'(pattern);
        #10;
        {walk_code, walk_flag, walk_main, walk_aux, walk_pos, walk_zero, walk_neg} = walk_outputs;
        expect_bits(where, "code before phi1 rises", 4'(walk_code), 4'(held_code));
        expect_bits(where, "aux_flag before phi1 rises", 4'(walk_flag), 4'(held_flag));
        expect_bits(where, "channel selects", {walk_main, walk_aux},
                    table_channel(rule_code, forced[0]));
        expect_bits(where, "reference selects", {walk_pos, walk_zero, walk_neg},
                    table_reference(rule_code));
        expect_one_hot(where, "channel selects", {1'b0, walk_main, walk_aux});
        expect_one_hot(where, "reference selects", {walk_pos, walk_zero, walk_neg});
        walk_phi1 = 1'b1;
        #10;
        held_code = rule_code;
        held_flag = table_aux(rule_code, forced[0]);
        {walk_code, walk_flag, walk_main, walk_aux, walk_pos, walk_zero, walk_neg} = walk_outputs;
        expect_bits(where, "code after phi1 rises", 4'(walk_code), 4'(held_code));
        expect_bits(where, "aux_flag after phi1 rises", 4'(walk_flag), 4'(held_flag));
        walk_phi1 = 1'b0;
        #10;
      end
    end
    walk_rst_n = 1'b0;
    #10;
    {walk_code, walk_flag, walk_main, walk_aux, walk_pos, walk_zero, walk_neg} = walk_outputs;
    expect_bits("walk, reset", "code", 4'(walk_code), 4'd0);
    expect_bits("walk, reset", "aux_flag", 4'(walk_flag), 4'd0);
    $display("logic: %0d checks, %0d failures so far", checks, failures);
  endtask

  // Run limit
  // Stop a run that overruns its conversions with an error and no figure.
  localparam int CONVERSIONS = 3 + 6 * RAMP_STEPS + RANDOM_CONVERSIONS + 2 * 9 * 6;

  initial begin
    #(PERIOD * (CONVERSIONS + 100));
    $fatal(1, "logic: error: the bench overran its %0d conversions", CONVERSIONS);
  end

  // Sequence
  initial begin
    $display("logic: decoder bench around the model, corner %s, seed %0d", hoksam_corner::CORNER,
             SEED);
    @(posedge phi1);

    // Hold reset from time zero, then release it in mid-phi1
    convert(0.0, 0.0, NORMAL, -1, -1);
    convert(0.0, 0.0, NORMAL, -1, 60.5);
    convert(0.0, 0.0, NORMAL, -1, -1);

    // Ramp up and down in each mode
    ramp(NORMAL, RAMP_LOW, RAMP_HIGH, 5'b11111);
    ramp(NORMAL, RAMP_HIGH, RAMP_LOW, 5'b11111);
    ramp(FORCED, RAMP_LOW, RAMP_HIGH, 5'b10101);
    ramp(FORCED, RAMP_HIGH, RAMP_LOW, 5'b10101);
    ramp(PLAIN, RAMP_LOW, RAMP_HIGH, 5'b01110);
    ramp(PLAIN, RAMP_HIGH, RAMP_LOW, 5'b01110);

    // Random inputs with resets, and placed resets
    random_inputs(RANDOM_CONVERSIONS);
    reset_placements();

    // Every flash pattern on the bare decoder
    pattern_walk();

    $display("logic: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
