// data-weighted averaging of the eight DAC units
module dwa (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] code,
  output logic [7:0] sel
);
  logic [2:0] pointer;
  logic [3:0] ones;

  // units pointer .. pointer + ones - 1 are selected
  always_comb
    for (int i = 0; i < 8; i++) sel[i] = code[3'(i) - pointer];

  // the ones count, not the top one, so a bubble moves the pointer by its true weight
  always_comb begin
    ones = 4'd0;
    for (int i = 0; i < 8; i++) ones = ones + {3'd0, code[i]};
  end

  // the count wraps modulo eight
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pointer <= 3'd0;
    else pointer <= pointer + ones[2:0];
endmodule
