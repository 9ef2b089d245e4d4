library (gatewear_tt_tiny_clash) {
  delay_model : table_lookup;
  lu_table_template (delay_template_7x7) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  cell (tiny_clash) {
    area : 0.1;
  }
}
