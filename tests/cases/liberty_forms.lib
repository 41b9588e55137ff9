/* Case for liberty.test: a small library in the kit's form, with comments
   between statements, a comment marker inside quotes, and values continued
   with backslashes. */
library (forms) {
  comment : "a /* inside quotes is text";
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  /* units above, templates below */
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.1");
  }
  cell (forms_nand2) { /* area : 99; */
    area : \
      5.4432;
    leakage_power () {
      value : 12.5;
      when : "!A&!B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x2) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.1");
          values ( \
            "0.11, 0.12", \
            "0.21, 0.22", \
            "0.31, 0.32" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_3x2) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.1");
          values ("0.41, 0.42", "0.51, 0.52", "0.61, 0.62");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0026;
    }
  }
}
