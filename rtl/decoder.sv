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
  // A bubble moves the count by one step, which the redundancy absorbs.
  logic [2:0] count, outer, code_next;
  assign count = 3'(out_m3) + 3'(out_m1) + 3'(out_p1) + 3'(out_p3);
  assign outer = 3'(out_m3) + 3'(out_p3);

  // Choose channel and reference
  logic sel_main, sel_aux, ref_pos, ref_zero, ref_neg;
  always_comb begin
    if (force_aux) begin
      code_next = outer << 1;
      sel_main  = 1'b0;
      sel_aux   = 1'b1;
      ref_neg   = (outer == 3'd0);
      ref_zero  = (outer == 3'd1);
      ref_pos   = (outer == 3'd2);
    end else begin
      code_next = count;
      sel_aux   = (count == 3'd0) || (count == 3'd4);
      sel_main  = !sel_aux;
      ref_neg   = (count <= 3'd1);
      ref_zero  = (count == 3'd2);
      ref_pos   = (count >= 3'd3);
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
