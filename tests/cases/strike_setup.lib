/* Case for the strike bench's setup time. Values are made up. The middle
   point of each table differs from its neighbours, and rise is the longer in
   one cell and fall in the other. */
library (strike_setup) {
  time_unit : "1ns";
  cell (rise_longer) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ("0.1, 0.2, 0.3", "0.4, 0.33, 0.6", "0.7, 0.8, 0.9");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ("0.1, 0.2, 0.3", "0.4, 0.29, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
  cell (fall_longer) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ("0.1, 0.2, 0.3", "0.4, 0.29, 0.6", "0.7, 0.8, 0.9");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ("0.1, 0.2, 0.3", "0.4, 0.33, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
  cell (no_setup) {
    pin (D) {
      direction : input;
    }
  }
}
