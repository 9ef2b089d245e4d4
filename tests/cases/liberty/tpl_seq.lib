library (gatewear_tt_tiny_flop) {
  delay_model : table_lookup;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (tiny_flop) {
    area : 0.3;
  }
}
