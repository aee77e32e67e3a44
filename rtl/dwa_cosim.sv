// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports
module dwa_cosim (
  input  logic [9:0] in,
  output logic [7:0] out
);
  dwa core (
    .rst_n(in[0]),
    .clk(in[1]),
    .code(in[9:2]),
    .sel(out)
  );
endmodule
