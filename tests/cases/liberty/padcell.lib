/* A made-up pad cell. Every table follows a bilinear formula in the
   transition t (ns) and the load c (pF):
     c2p rise     0.1 + 0.2 t + 0.05 c + 0.01 t c
     c2p fall     0.2 + 0.1 t + 0.03 c + 0.02 t c   (own index_2)
     c2p_en rise  3 + 0.5 t + 0.2 c + 0.04 t c      (own index_1) */
library (padlib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  voltage_map (iovdd, 3.3);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.3");
    index_2 ("1, 4, 10");
  }
  cell (padcell) {
    pad_cell : true;
    area : 100;
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "(c2p)";
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_3x3) {
          index_1 ("0.2, 0.7, 1.6");
          values ( \
            "3.308, 3.932, 5.18", \
            "3.578, 4.262, 5.63", \
            "4.064, 4.856, 6.44" \
          );
        }
      }
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ( \
            "0.171, 0.324, 0.63", \
            "0.255, 0.42, 0.75", \
            "0.423, 0.612, 0.99" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_2 ("2, 5, 12");
          values ( \
            "0.274, 0.37, 0.594", \
            "0.33, 0.45, 0.73", \
            "0.442, 0.61, 1.002" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      capacitance : 0.01;
    }
    pin (c2p_en) {
      direction : "input";
      capacitance : 0.01;
    }
  }
}
