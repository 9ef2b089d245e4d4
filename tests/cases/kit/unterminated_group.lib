/* Hand-made header whose template group is never closed. */
library (tiny_lib) {
  time_unit : "1ps";
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    index_1 ("1, 2, 4");
  cell (tiny_cell) {
    area : 1;
  }
}
