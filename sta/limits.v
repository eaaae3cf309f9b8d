// Two inverters in a row, the first one loaded past its max_capacitance.
module limits (
    input  wire in,
    output wire out
);

  wire middle;

  sky130_fd_sc_hd__inv_1 first (.A(in), .Y(middle));
  sky130_fd_sc_hd__inv_1 second (.A(middle), .Y(out));

endmodule
