/* Test input of flow/held_arcs.tcl: arcs and their when conditions only, no tables */
library (held_when) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  pulling_resistance_unit : "1kohm";

  /* both side states, as in the kit's xor2_1 */
  cell (xor2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "!B"; }
      timing () { related_pin : "A"; timing_sense : non_unate; }
      timing () { related_pin : "A"; timing_sense : negative_unate; when : "B"; }
      timing () { related_pin : "B"; timing_sense : positive_unate; when : "!A"; }
      timing () { related_pin : "B"; timing_sense : non_unate; }
      timing () { related_pin : "B"; timing_sense : negative_unate; when : "A"; }
    }
  }

  /* each Liberty operator, and a when that names A without depending on it */
  cell (mix3) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (X) {
      direction : output;
      function : "(A^B^C)";
      timing () { related_pin : "A"; timing_sense : non_unate; when : "B&!C"; }
      timing () { related_pin : "A"; timing_sense : non_unate; when : "B C + !B !C"; }
      timing () { related_pin : "A"; timing_sense : non_unate; when : "(B|C)'"; }
      timing () { related_pin : "A"; timing_sense : non_unate; when : "B^C&B"; }
      timing () { related_pin : "A"; timing_sense : non_unate; when : "C+(A*!A)"; }
      timing () { related_pin : "A"; timing_sense : non_unate; }
      timing () { related_pin : "B"; timing_sense : non_unate; when : "A&C"; }
      timing () { related_pin : "C"; timing_sense : non_unate; when : "A&B"; }
    }
  }

  /* a when on the path's own input */
  cell (self2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) {
      direction : output;
      function : "(A&!B)";
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "A&!B"; }
      timing () { related_pin : "A"; timing_sense : positive_unate; }
      timing () { related_pin : "B"; timing_sense : negative_unate; }
    }
  }

  /* only one side state has an arc, and E has none */
  cell (gate3) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (E) { direction : input; }
    pin (X) {
      direction : output;
      function : "(A&B)";
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "B"; }
      timing () { related_pin : "A"; timing_sense : positive_unate; }
      timing () { related_pin : "B"; timing_sense : positive_unate; }
    }
  }
}
