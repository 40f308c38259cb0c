// Tuning logic behind one input and one output vector for ngspice d_cosim.
module faiqua_tune_cosim (
  // din  = {pd, code_init[4:0], cmp_fall, cmp, start, rst_n, clk}
  // dout = {replica_en, locked, code[4:0]}
  // d_cosim passes the most significant bit first, so the instance lists
  // pd ci4 ci3 ci2 ci1 ci0 cmp_fall cmp start rst_n clk, then replica_en locked d4 .. d0.
  input  logic [10:0] din,
  output logic [6:0] dout
);

  faiqua_tune tune (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .start      (din[2]),
    .pd         (din[10]),
    .cmp        (din[3]),
    .cmp_fall   (din[4]),
    .code_init  (din[9:5]),
    .code       (dout[4:0]),
    .locked     (dout[5]),
    .replica_en (dout[6])
  );

endmodule
