library (other_cell) {
  cell (DLLx1_ASAP7_75t_R) {
    area : 0.2187;
  }
}
