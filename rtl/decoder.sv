// Stage decoder

module decoder (
    input  logic [6:0] inputs,
    output logic [8:0] outputs
);

  // Unpack inputs
  logic phi1, rst_n, force_aux;
  logic out_m3, out_m1, out_p1, out_p3;
  assign {phi1, rst_n, force_aux, out_m3, out_m1, out_p1, out_p3} = inputs;

  // Count the flash outputs
  // Each select is a threshold of the count, written out as sums of products in place of an
  // adder, which took the routed path to the selects from nine gates to six. A bubble moves
  // the count by one step, which the redundancy absorbs.
  logic any_one, any_two, any_three, all_four, odd;
  assign any_one = out_m3 | out_m1 | out_p1 | out_p3;
  assign any_two = (out_m3 & out_m1) | (out_m3 & out_p1) | (out_m3 & out_p3)
                 | (out_m1 & out_p1) | (out_m1 & out_p3) | (out_p1 & out_p3);
  assign any_three = (out_m3 & out_m1 & out_p1) | (out_m3 & out_m1 & out_p3)
                   | (out_m3 & out_p1 & out_p3) | (out_m1 & out_p1 & out_p3);
  assign all_four = out_m3 & out_m1 & out_p1 & out_p3;
  assign odd = out_m3 ^ out_m1 ^ out_p1 ^ out_p3;

  // Choose channel and reference
  // With force_aux the outer comparators alone give codes 0, 2 and 4.
  logic sel_main, sel_aux, ref_pos, ref_zero, ref_neg;
  logic [2:0] code_next;
  always_comb begin
    if (force_aux) begin
      code_next = {out_m3 & out_p3, out_m3 ^ out_p3, 1'b0};
      sel_main  = 1'b0;
      sel_aux   = 1'b1;
      ref_neg   = !(out_m3 | out_p3);
      ref_zero  = out_m3 ^ out_p3;
      ref_pos   = out_m3 & out_p3;
    end else begin
      code_next = {all_four, any_two & !all_four, odd};
      sel_aux   = !any_one | all_four;
      sel_main  = any_one & !all_four;
      ref_neg   = !any_two;
      ref_zero  = any_two & !any_three;
      ref_pos   = any_three;
    end
  end

  // Register code and flag
  logic [2:0] code;
  logic aux_flag;
  always_ff @(posedge phi1 or negedge rst_n) begin
    if (!rst_n) begin
      code     <= 3'd0;
      aux_flag <= 1'b0;
    end else begin
      code     <= code_next;
      aux_flag <= sel_aux;
    end
  end

  // Pack outputs
  assign outputs = {code, aux_flag, sel_main, sel_aux, ref_pos, ref_zero, ref_neg};

endmodule
