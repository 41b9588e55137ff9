/* Case for study.test. Each arc of A to X has a group for B low and one for B high, and
   only the middle point of each table is set. In states_slow_first the slower state
   comes first and in states_slow_second last, on both edges and in the energy, and the
   unconditional group is faster than either. two_plain_energies holds two unconditional
   energy tables, which the comparison cannot add up. */
library (compare_states) {
  lu_table_template (t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (states_slow_first) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.1, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.1, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.5, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.4, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.3, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.2, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.001, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        fall_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.001, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.007, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        fall_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.006, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.003, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        fall_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.002, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
    }
  }
  cell (states_slow_second) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.1, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.1, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.3, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.2, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.5, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.4, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.001, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        fall_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.001, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.003, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        fall_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.002, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.007, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        fall_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.006, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
    }
  }
  cell (two_plain_energies) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.1, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.1, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.001, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        fall_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.001, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.002, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
        fall_power (t) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0.002, 0, 0", \
          "0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0" \
          );
        }
      }
    }
  }
}
