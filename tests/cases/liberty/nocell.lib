library (gatewear_tt_empty) {
  delay_model : table_lookup;
  time_unit : "1ps";
}
