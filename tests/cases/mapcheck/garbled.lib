library (mapcheck_garbled) {
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.75;
    pin (A) {
      direction : input
