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
            "1.0, 1.1" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
            "1.1, 1.0", \
            "1.0, 1.101" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
            "0.0, 0.002", \
            "0.001, 0.0042" \
          );
        }
      }
    }
  }
  cell (cell_b) {
    area : 2;
    cell_leakage_power : 165;
    leakage_power () {
      when : "!D";
      value : 110;
    }
    leakage_power () {
      when : "D";
      value : 220;
    }
    pin (D) {
      direction : input;
      capacitance : 0.02;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.1, 0.2");
          index_2 ("0.1, 0.2");
          values ( \
            "0.1, 0.09", \
            "0.1, 0.1" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.1, 0.2");
          values ("0.01, 0.021");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.03;
    }
  }
}
