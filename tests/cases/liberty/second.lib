library (gatewear_tt_tiny_two) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  nom_voltage : 0.6;
  cell (tiny_two) {
    area : 0.2;
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
  }
}
