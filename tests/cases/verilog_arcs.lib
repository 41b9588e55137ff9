/* Case for verilog.test. Each table value is a base for the table, plus 0.01 for each
   row and 0.001 for each column, so that a swapped table or a wrong index reads a
   different value. The A arc of arcs_nand3 has six slews, so that its point is off
   the diagonal. */
library (verilog_arcs) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (arcs_xor2) {
    area : 10;
    leakage_power () {
      value : 100;
      when : "!A&!B";
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.100, 0.101, 0.102, 0.103, 0.104", \
            "0.110, 0.111, 0.112, 0.113, 0.114", \
            "0.120, 0.121, 0.122, 0.123, 0.124", \
            "0.130, 0.131, 0.132, 0.133, 0.134", \
            "0.140, 0.141, 0.142, 0.143, 0.144" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.300, 0.301, 0.302, 0.303, 0.304", \
            "0.310, 0.311, 0.312, 0.313, 0.314", \
            "0.320, 0.321, 0.322, 0.323, 0.324", \
            "0.330, 0.331, 0.332, 0.333, 0.334", \
            "0.340, 0.341, 0.342, 0.343, 0.344" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204", \
            "0.210, 0.211, 0.212, 0.213, 0.214", \
            "0.220, 0.221, 0.222, 0.223, 0.224", \
            "0.230, 0.231, 0.232, 0.233, 0.234", \
            "0.240, 0.241, 0.242, 0.243, 0.244" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.400, 0.401, 0.402, 0.403, 0.404", \
            "0.410, 0.411, 0.412, 0.413, 0.414", \
            "0.420, 0.421, 0.422, 0.423, 0.424", \
            "0.430, 0.431, 0.432, 0.433, 0.434", \
            "0.440, 0.441, 0.442, 0.443, 0.444" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.100, 1.101, 1.102, 1.103, 1.104", \
            "1.110, 1.111, 1.112, 1.113, 1.114", \
            "1.120, 1.121, 1.122, 1.123, 1.124", \
            "1.130, 1.131, 1.132, 1.133, 1.134", \
            "1.140, 1.141, 1.142, 1.143, 1.144" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.300, 1.301, 1.302, 1.303, 1.304", \
            "1.310, 1.311, 1.312, 1.313, 1.314", \
            "1.320, 1.321, 1.322, 1.323, 1.324", \
            "1.330, 1.331, 1.332, 1.333, 1.334", \
            "1.340, 1.341, 1.342, 1.343, 1.344" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.200, 1.201, 1.202, 1.203, 1.204", \
            "1.210, 1.211, 1.212, 1.213, 1.214", \
            "1.220, 1.221, 1.222, 1.223, 1.224", \
            "1.230, 1.231, 1.232, 1.233, 1.234", \
            "1.240, 1.241, 1.242, 1.243, 1.244" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.400, 1.401, 1.402, 1.403, 1.404", \
            "1.410, 1.411, 1.412, 1.413, 1.414", \
            "1.420, 1.421, 1.422, 1.423, 1.424", \
            "1.430, 1.431, 1.432, 1.433, 1.434", \
            "1.440, 1.441, 1.442, 1.443, 1.444" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
  cell (arcs_nand3) {
    area : 12;
    pin (Y) {
      direction : "output";
      function : "!(A*B*C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "2.100, 2.101, 2.102, 2.103, 2.104", \
            "2.110, 2.111, 2.112, 2.113, 2.114", \
            "2.120, 2.121, 2.122, 2.123, 2.124", \
            "2.130, 2.131, 2.132, 2.133, 2.134", \
            "2.140, 2.141, 2.142, 2.143, 2.144", \
            "2.150, 2.151, 2.152, 2.153, 2.154" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "2.300, 2.301, 2.302, 2.303, 2.304", \
            "2.310, 2.311, 2.312, 2.313, 2.314", \
            "2.320, 2.321, 2.322, 2.323, 2.324", \
            "2.330, 2.331, 2.332, 2.333, 2.334", \
            "2.340, 2.341, 2.342, 2.343, 2.344", \
            "2.350, 2.351, 2.352, 2.353, 2.354" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "2.200, 2.201, 2.202, 2.203, 2.204", \
            "2.210, 2.211, 2.212, 2.213, 2.214", \
            "2.220, 2.221, 2.222, 2.223, 2.224", \
            "2.230, 2.231, 2.232, 2.233, 2.234", \
            "2.240, 2.241, 2.242, 2.243, 2.244", \
            "2.250, 2.251, 2.252, 2.253, 2.254" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "2.400, 2.401, 2.402, 2.403, 2.404", \
            "2.410, 2.411, 2.412, 2.413, 2.414", \
            "2.420, 2.421, 2.422, 2.423, 2.424", \
            "2.430, 2.431, 2.432, 2.433, 2.434", \
            "2.440, 2.441, 2.442, 2.443, 2.444", \
            "2.450, 2.451, 2.452, 2.453, 2.454" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1 && C == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A*C";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "3.100, 3.101, 3.102, 3.103, 3.104", \
            "3.110, 3.111, 3.112, 3.113, 3.114", \
            "3.120, 3.121, 3.122, 3.123, 3.124", \
            "3.130, 3.131, 3.132, 3.133, 3.134", \
            "3.140, 3.141, 3.142, 3.143, 3.144" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "3.300, 3.301, 3.302, 3.303, 3.304", \
            "3.310, 3.311, 3.312, 3.313, 3.314", \
            "3.320, 3.321, 3.322, 3.323, 3.324", \
            "3.330, 3.331, 3.332, 3.333, 3.334", \
            "3.340, 3.341, 3.342, 3.343, 3.344" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "3.200, 3.201, 3.202, 3.203, 3.204", \
            "3.210, 3.211, 3.212, 3.213, 3.214", \
            "3.220, 3.221, 3.222, 3.223, 3.224", \
            "3.230, 3.231, 3.232, 3.233, 3.234", \
            "3.240, 3.241, 3.242, 3.243, 3.244" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "3.400, 3.401, 3.402, 3.403, 3.404", \
            "3.410, 3.411, 3.412, 3.413, 3.414", \
            "3.420, 3.421, 3.422, 3.423, 3.424", \
            "3.430, 3.431, 3.432, 3.433, 3.434", \
            "3.440, 3.441, 3.442, 3.443, 3.444" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "4.100, 4.101, 4.102, 4.103, 4.104", \
            "4.110, 4.111, 4.112, 4.113, 4.114", \
            "4.120, 4.121, 4.122, 4.123, 4.124", \
            "4.130, 4.131, 4.132, 4.133, 4.134", \
            "4.140, 4.141, 4.142, 4.143, 4.144" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "4.300, 4.301, 4.302, 4.303, 4.304", \
            "4.310, 4.311, 4.312, 4.313, 4.314", \
            "4.320, 4.321, 4.322, 4.323, 4.324", \
            "4.330, 4.331, 4.332, 4.333, 4.334", \
            "4.340, 4.341, 4.342, 4.343, 4.344" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "4.200, 4.201, 4.202, 4.203, 4.204", \
            "4.210, 4.211, 4.212, 4.213, 4.214", \
            "4.220, 4.221, 4.222, 4.223, 4.224", \
            "4.230, 4.231, 4.232, 4.233, 4.234", \
            "4.240, 4.241, 4.242, 4.243, 4.244" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "4.400, 4.401, 4.402, 4.403, 4.404", \
            "4.410, 4.411, 4.412, 4.413, 4.414", \
            "4.420, 4.421, 4.422, 4.423, 4.424", \
            "4.430, 4.431, 4.432, 4.433, 4.434", \
            "4.440, 4.441, 4.442, 4.443, 4.444" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
}
