// ============================================================================
// rate_search_cosim.sv  Two-vector wrapper of rate_search for d_cosim
// ============================================================================
//
// d_cosim connects the MSB of each vector to its first port.
//
// | Bit     | d_cosim port | Signal      |
// |---------|--------------|-------------|
// | in[11]  | input 0      | clk         |
// | in[10]  | input 1      | rst_n       |
// | in[9]   | input 2      | start       |
// | in[8]   | input 3      | resume      |
// | in[7]   | input 4      | track       |
// | in[6]   | input 5      | rate_hi     |
// | in[5:0] | inputs 6-11  | preset[5:0] |
// | out[7:2]| outputs 0-5  | code[5:0]   |
// | out[1]  | output 6     | busy        |
// | out[0]  | output 7     | done        |

module rate_search_cosim (
  input  logic [11:0] cosim_in,
  output logic [7:0]  cosim_out
);

  rate_search u_search (
    .clk     (cosim_in[11]),
    .rst_n   (cosim_in[10]),
    .start   (cosim_in[9]),
    .resume  (cosim_in[8]),
    .track   (cosim_in[7]),
    .rate_hi (cosim_in[6]),
    .preset  (cosim_in[5:0]),
    .code    (cosim_out[7:2]),
    .busy    (cosim_out[1]),
    .done    (cosim_out[0])
  );

endmodule
