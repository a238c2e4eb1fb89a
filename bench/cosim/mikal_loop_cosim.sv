`timescale 1ns / 1ps

// Loop path behind one input and one output vector for ngspice d_cosim
module mikal_loop_cosim (
    input  logic [26:0] din,
    output logic [20:0] dout
);

  mikal_loop loop (
      .pha     (din[0]),
      .phb     (din[1]),
      .rst_n   (din[2]),
      .dac_en  (din[3]),
      .swap_en (din[4]),
      .dwa_en  (din[5]),
      .nint    (din[10:6]),
      .frac    (din[26:11]),
      .p       (dout[3:0]),
      .swap    (dout[4]),
      .sel     (dout[20:5])
  );

endmodule
