/*
Hand-made header for the gatewear kit reader tests.
Every number here is invented.
*/
library (tiny_lib) {
  /* one-line comment */
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.5);
  voltage_map (VSS, 0);
  nom_temperature : 30;
  nom_voltage : 0.5;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (typ_0P5V_30C) {
    process : 1;
    temperature : 30;
    voltage : 0.5;
  }
  default_operating_conditions : typ_0P5V_30C;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("0.5, 1");
  }
  lu_table_template (ramp_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1");
    index_2 ("0, 1");
  }
  normalized_driver_waveform (ramp_template) {
    index_1 ("10, 20");
    index_2 ("0, 0.1, 0.9, 1");
    values ( \
      "0, 1, 11, 12", \
      "0, 2, 22, 24" \
    );
  }
  normalized_driver_waveform (ramp_template) {
    driver_waveform_name : "tiny:rise";
    index_1 ("10, 20");
    index_2 ("0, 0.1, 0.9, 1");
    values ( \
      "0, 2, 12, 13", \
      "0, 4, 24, 26" \
    );
  }
  cell (tiny_cell) {
    area : 1;
  }
}
