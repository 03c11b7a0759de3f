library (new) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (cell_a) {
    area : 1;
    cell_leakage_power : 50;
    pin (A) {
      direction : input;
      capacitance : 0.011;
      rise_capacitance : 0.00899;
      fall_capacitance : 0.0109;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
            "1.101, 1.0", \
            "1.0, 1.
