/* Case for verilog.test. One output for each Liberty operator, and two for the
   precedence of XOR over AND and of AND over OR. The cell has no timing groups. */
library (verilog_functions) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (functions) {
    area : 10;
    pin (NOT_BANG) {
      direction : "output";
      function : "!A";
    }
    pin (NOT_QUOTE) {
      direction : "output";
      function : "A'";
    }
    pin (AND_STAR) {
      direction : "output";
      function : "A*B";
    }
    pin (AND_AMPERSAND) {
      direction : "output";
      function : "A&B";
    }
    pin (AND_SPACE) {
      direction : "output";
      function : "A B";
    }
    pin (OR_PLUS) {
      direction : "output";
      function : "A+B";
    }
    pin (OR_BAR) {
      direction : "output";
      function : "A|B";
    }
    pin (XOR_CARET) {
      direction : "output";
      function : "A^B";
    }
    pin (NESTED) {
      direction : "output";
      function : "!((A+B')C)";
    }
    pin (XOR_BEFORE_AND) {
      direction : "output";
      function : "A^B*C";
    }
    pin (AND_BEFORE_OR) {
      direction : "output";
      function : "A+B C";
    }
    pin (TIED) {
      direction : "output";
      function : "1";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (C) {
      direction : "input";
    }
  }
}
