library (padlib) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.3");
    index_2 ("1, 4, 10");
  }
  cell (padcell) {
    pin (pad) {
      direction : "output";
      timing () {
        related_pin : "c2p";
        cell_rise (delay_template_3x3) {
          values ( \
            "0.171, 0.324, 0.63", \
            "0.255, 0.42, 0.75", \
            "0.423, 0.612, 0.99" \
          );
        }

    }
  }
}
