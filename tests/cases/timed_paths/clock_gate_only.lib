library (clock_gate_only) {
  cell (ICGx2_ASAP7_75t_R) {
    area : 0.27702;
  }
}
