// Co-simulation shell of the bank search with one input and one output vector.

`timescale 1ns / 1ps

// d_cosim connects the first node of an XSPICE vector to the MSB, so a deck
// lists ref_clk first on the input and done first on the output.
module bank_search_cosim (
    input  logic [3:0]  in_vec,   // {ref_clk, div_clk, rst_n, en}
    output logic [14:0] out_vec   // {done, code[4:0], count[8:0]}
);

  logic [4:0] code;
  logic       done;
  logic [8:0] count;

  bank_search search (
      .ref_clk(in_vec[3]),
      .div_clk(in_vec[2]),
      .rst_n  (in_vec[1]),
      .en     (in_vec[0]),
      .code   (code),
      .done   (done),
      .count  (count)
  );

  assign out_vec = {done, code, count};

endmodule
