library (gatewear_tt_tiny_one) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  nom_voltage : 0.5;
  cell (tiny_one) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.25;
    }
  }
}
