/*
Hand-made header for the gatewear kit reader tests.
Line 9 lacks the colon of a simple attribute.
*/
library (tiny_lib) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  voltage_unit : "1V";
  time_unit "1ps";
  nom_voltage : 0.5;
}
