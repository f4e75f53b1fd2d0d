// sibvref_tac for d_cosim

// Scalar ports, because ivlng maps each vector MSB first and the deck lists tp_sel0 first.
module sibvref_tac_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire cs_n,
    input  wire sdi,
    output wire tp_en,
    output wire tp_sel0,
    output wire tp_sel1,
    output wire tp_sel2
);

  wire [2:0] tp_sel;

  sibvref_tac controller (
      .clk   (clk),
      .rst_n (rst_n),
      .cs_n  (cs_n),
      .sdi   (sdi),
      .tp_en (tp_en),
      .tp_sel(tp_sel)
  );

  assign {tp_sel2, tp_sel1, tp_sel0} = tp_sel;

  // A missing image leaves ngspice running without an error, so the bench looks for this line.
  initial $display("sibvref_tac_cosim: started");

endmodule
