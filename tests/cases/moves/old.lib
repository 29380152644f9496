library (moves_old_DLLx1_ASAP7_75t_R_TT) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10");
    index_2 ("5, 10");
  }
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.72, 1.44");
  }
  cell (DLLx1_ASAP7_75t_R) {
    area : 0.2187;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "10, 20", \
            "30, 40" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "8, 12", \
            "16, 20" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.47021;
    }
    pin (D) {
      direction : input;
      capacitance : 0.55888;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ( \
            "2, -1", \
            "4, 3" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "!CLK";
    }
  }
}
