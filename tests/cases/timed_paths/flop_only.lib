library (flop_only) {
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    area : 0.37908;
  }
}
