// Word clock buffer of rx_gearbox as a kit cell, for the flow only.
module rx_clock_buffer (
  input  in,
  output out
);

  (* keep *) BUFx4_ASAP7_75t_R buffer (.A(in), .Y(out));

endmodule
