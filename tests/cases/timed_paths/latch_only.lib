library (latch_only) {
  cell ("DHLx1_ASAP7_75t_R") {
    area : 0.2187;
  }
}
