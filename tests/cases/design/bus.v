// Two three-state drivers share one bus bit that feeds two inverters.
module bus (first, second, first_off, second_off, near, far);
  input first;
  wire first;
  input second;
  wire second;
  input first_off;
  wire first_off;
  input second_off;
  wire second_off;
  output near;
  wire near;
  output far;
  wire far;
  wire shared;
  sky130_fd_sc_hd__ebufn_4 first_driver (
    .A(first),
    .TE_B(first_off),
    .Z(shared)
  );
  sky130_fd_sc_hd__ebufn_4 second_driver (
    .A(second),
    .TE_B(second_off),
    .Z(shared)
  );
  sky130_fd_sc_hd__inv_1 near_load (
    .A(shared),
    .Y(near)
  );
  sky130_fd_sc_hd__inv_1 far_load (
    .A(shared),
    .Y(far)
  );
endmodule
