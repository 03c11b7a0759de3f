/* Written by make lib (char/characterise.tcl) from the netlists of signoff extract; edit char/ instead. */
library (epochsync_typ_1p20V_25C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_max_transition : 1.263;
  default_leakage_power_density : 0;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (epochsync_typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : epochsync_typ_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
  }
  lu_table_template (waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0, 0.5, 1");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  power_lut_template (passive_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
  }
  normalized_driver_waveform (waveform_template) {
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 0.0155, 0.031", \
      "0, 0.0805, 0.161", \
      "0, 0.2745, 0.549", \
      "0, 0.534, 1.068", \
      "0, 1.0525, 2.105" \
    );
  }
  cell (ep_inv_x1) {
    area : 9.6768;
    cell_leakage_power : 45.7576;
    leakage_power () {
      when : "!A";
      value : 37.4826;
    }
    leakage_power () {
      when : "A";
      value : 54.0325;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00372035;
      rise_capacitance : 0.0037213;
      fall_capacitance : 0.00371941;
      max_transition : 1.263;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0208246, 0.0354308, 0.0841509, 0.198783, 0.517201", \
            "0.0426943, 0.0666924, 0.117417, 0.232339, 0.550988", \
            "0.0686467, 0.116549, 0.208404, 0.333651, 0.652333", \
            "0.0859631, 0.152818, 0.286818, 0.463489, 0.788357", \
            "0.104534, 0.196404, 0.387617, 0.649911, 1.06053" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0128082, 0.0328055, 0.102632, 0.268807, 0.731215", \
            "0.0305682, 0.0451219, 0.103482, 0.26882, 0.731222", \
            "0.0641176, 0.094211, 0.150642, 0.279556, 0.731222", \
            "0.0963848, 0.140381, 0.223301, 0.339763, 0.736366", \
            "0.148727, 0.211425, 0.334955, 0.495498, 0.822154" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0191817, 0.0308768, 0.0697137, 0.161204, 0.415433", \
            "0.0416469, 0.0628016, 0.104815, 0.196507, 0.450874", \
            "0.0716144, 0.115179, 0.196804, 0.30295, 0.557146", \
            "0.0944329, 0.156539, 0.277484, 0.433615, 0.699833", \
            "0.123851, 0.210856, 0.386894, 0.621801, 0.983074" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00976566, 0.0244945, 0.07653, 0.200384, 0.545027", \
            "0.0262326, 0.0376587, 0.0781872, 0.200406, 0.545038", \
            "0.0587424, 0.0832335, 0.127272, 0.215227, 0.545038", \
            "0.0908882, 0.128026, 0.194359, 0.28024, 0.555901", \
            "0.143486, 0.198527, 0.300478, 0.427123, 0.654004" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00453583, 0.00476617, 0.00494075, 0.00500552, 0.00503209", \
            "0.00449196, 0.00453208, 0.00471779, 0.00488191, 0.00498168", \
            "0.00515789, 0.00494839, 0.00478425, 0.00479801, 0.00490126", \
            "0.00630341, 0.00585776, 0.00533635, 0.00503991, 0.00495404", \
            "0.00883264, 0.00804053, 0.00692138, 0.00603826, 0.00540879" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "-0.000732498, -0.000499397, -0.00034805, -0.000298279, -0.000278256", \
            "-0.00084228, -0.000760054, -0.000546958, -0.000398669, -0.000319419", \
            "-0.00021391, -0.000410521, -0.000528791, -0.000475452, -0.000375064", \
            "0.000913398, 0.000465027, -3.10143e-05, -0.000272086, -0.000321904", \
            "0.00342782, 0.00261503, 0.00148423, 0.000644436, 9.46343e-05" \
          );
        }
      }
    }
  }
  cell (ep_nand2_x1) {
    area : 12.096;
    cell_leakage_power : 41.3047;
    leakage_power () {
      when : "!A&!B";
      value : 27.1349;
    }
    leakage_power () {
      when : "!A&B";
      value : 29.852;
    }
    leakage_power () {
      when : "A&!B";
      value : 32.2988;
    }
    leakage_power () {
      when : "A&B";
      value : 75.933;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00338085;
      rise_capacitance : 0.00341414;
      fall_capacitance : 0.00334755;
      max_transition : 1.263;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00341768;
      rise_capacitance : 0.00341954;
      fall_capacitance : 0.00341582;
      max_transition : 1.263;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A&B)";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0364869, 0.058987, 0.134251, 0.311429, 0.803415", \
            "0.0681195, 0.0921596, 0.167722, 0.345287, 0.837513", \
            "0.122244, 0.169752, 0.269984, 0.447562, 0.939894", \
            "0.165691, 0.233227, 0.380172, 0.585359, 1.0773", \
            "0.225982, 0.319508, 0.531587, 0.832168, 1.35295" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0288148, 0.0598881, 0.167615, 0.423514, 1.13513", \
            "0.0397948, 0.0638387, 0.167641, 0.423526, 1.13514", \
            "0.0833344, 0.115738, 0.192989, 0.423983, 1.13514", \
            "0.123035, 0.171514, 0.267668, 0.456492, 1.13514", \
            "0.182434, 0.253894, 0.398159, 0.591837, 1.16445" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0329738, 0.0521948, 0.117609, 0.272618, 0.703704", \
            "0.0581681, 0.0809506, 0.146922, 0.302231, 0.733466", \
            "0.0941706, 0.136809, 0.228123, 0.38739, 0.819117", \
            "0.116008, 0.179923, 0.309069, 0.499802, 0.93343", \
            "0.137178, 0.230401, 0.420353, 0.682261, 1.16117" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0193614, 0.0443227, 0.131118, 0.337614, 0.912207", \
            "0.0273563, 0.0481925, 0.131153, 0.337633, 0.912214", \
            "0.0583631, 0.0842906, 0.154572, 0.340502, 0.912214", \
            "0.0954644, 0.128716, 0.208329, 0.371852, 0.912534", \
            "0.157326, 0.203693, 0.305994, 0.47852, 0.951808" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0305489, 0.0532484, 0.128523, 0.305596, 0.797486", \
            "0.0594067, 0.0860039, 0.161591, 0.339296, 0.831586", \
            "0.103011, 0.156885, 0.263052, 0.441115, 0.933714", \
            "0.137926, 0.213789, 0.369376, 0.578622, 1.07087", \
            "0.186483, 0.290985, 0.514846, 0.822621, 1.34619" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0231479, 0.0539986, 0.161428, 0.417057, 1.12838", \
            "0.038209, 0.0595139, 0.161455, 0.417068, 1.12838", \
            "0.0794571, 0.113299, 0.189115, 0.417689, 1.12838", \
            "0.117497, 0.167714, 0.265407, 0.451584, 1.12838", \
            "0.177409, 0.249033, 0.395043, 0.589237, 1.15853" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0280087, 0.0474989, 0.113083, 0.268146, 0.699255", \
            "0.0520496, 0.0775993, 0.14361, 0.298959, 0.730227", \
            "0.0836039, 0.13326, 0.23373, 0.392063, 0.823179", \
            "0.104101, 0.174125, 0.318602, 0.517822, 0.948142", \
            "0.124173, 0.221899, 0.42866, 0.716746, 1.19977" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0193613, 0.0443204, 0.131118, 0.337614, 0.912206", \
            "0.034166, 0.0516851, 0.131158, 0.337629, 0.912214", \
            "0.0718923, 0.101237, 0.165474, 0.341144, 0.912214", \
            "0.10941, 0.151796, 0.237609, 0.384747, 0.912247", \
            "0.170121, 0.231563, 0.355018, 0.528766, 0.963452" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00673387, 0.0068612, 0.00697502, 0.0070433, 0.00709863", \
            "0.00652054, 0.00661331, 0.00680917, 0.00695677, 0.00706022", \
            "0.00687987, 0.00680632, 0.00678359, 0.00687611, 0.007005", \
            "0.00762267, 0.00740649, 0.00712448, 0.00700088, 0.00702538", \
            "0.0093434, 0.0089253, 0.00822243, 0.00765027, 0.00729652" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "-0.000123432, -2.49541e-05, 3.36699e-05, 5.29433e-05, 6.07339e-05", \
            "-0.000336114, -0.000220697, -7.03447e-05, 5.97233e-06, 4.22858e-05", \
            "-0.000278282, -0.00026602, -0.000180628, -7.46638e-05, 3.2965e-06", \
            "0.000178139, 3.35318e-05, -6.30786e-05, -5.18147e-05, 4.5688e-07", \
            "0.00163825, 0.00116089, 0.000608177, 0.000297269, 0.000145843" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00510211, 0.00534927, 0.00552145, 0.00558216, 0.00560698", \
            "0.00490167, 0.00501289, 0.00527928, 0.00546599, 0.00556738", \
            "0.00531562, 0.00520212, 0.00517006, 0.00529953, 0.00546296", \
            "0.00611541, 0.00582054, 0.00549091, 0.0053727, 0.00543773", \
            "0.00795272, 0.00737395, 0.0065771, 0.0059826, 0.00565127" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "-0.00022205, -7.19737e-05, 1.77399e-05, 4.67898e-05, 5.84487e-05", \
            "-0.000415613, -0.000301403, -0.000116299, -1.52547e-05, 3.38509e-05", \
            "-4.54395e-05, -0.000151576, -0.000165138, -8.1834e-05, -2.94194e-06", \
            "0.000743865, 0.000433891, 0.000121177, 1.62852e-05, 2.11798e-05", \
            "0.00258556, 0.00196817, 0.00113651, 0.000577116, 0.000262209" \
          );
        }
      }
    }
  }
  cell (ep_tap) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (ep_jamb_dff) {
    area : 130.637;
    cell_leakage_power : 640.472;
    leakage_power () {
      when : "!D&!CK&!Q";
      value : 739.624;
    }
    leakage_power () {
      when : "!D&!CK&Q";
      value : 726.724;
    }
    leakage_power () {
      when : "!D&CK&!Q";
      value : 611.434;
    }
    leakage_power () {
      when : "!D&CK&Q";
      value : 609.286;
    }
    leakage_power () {
      when : "D&!CK&!Q";
      value : 715.064;
    }
    leakage_power () {
      when : "D&!CK&Q";
      value : 626.102;
    }
    leakage_power () {
      when : "D&CK&!Q";
      value : 597.625;
    }
    leakage_power () {
      when : "D&CK&Q";
      value : 497.917;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00898329;
      rise_capacitance : 0.00898117;
      fall_capacitance : 0.00898542;
      max_transition : 1.263;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.126, 0.073, 0.099", \
            "0.266, 0.199, 0.225", \
            "0.675, 0.594, 0.619" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.145, 0.118, 0.153", \
            "0.255, 0.224, 0.255", \
            "0.399, 0.36, 0.386" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.08, -0.059, -0.082", \
            "-0.221, -0.19, -0.216", \
            "-0.626, -0.584, -0.612" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.095, -0.103, -0.137", \
            "-0.201, -0.21, -0.239", \
            "-0.34, -0.344, -0.371" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0588196, 0.0616736, 0.0793606, 0.104403, 0.153189");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0724138, 0.0723258, 0.0762917, 0.0800204, 0.0869764");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0148803;
      rise_capacitance : 0.0148908;
      fall_capacitance : 0.0148698;
      max_transition : 1.263;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.00695721, 0.00648262, 0.00683484, 0.00808735, 0.011346");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0271823, 0.0266063, 0.0271402, 0.0284788, 0.0317679");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.18;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.179765, 0.20686, 0.267545, 0.386149, 0.705376", \
            "0.208899, 0.23599, 0.296658, 0.415283, 0.734545", \
            "0.303288, 0.330576, 0.391162, 0.509677, 0.829068", \
            "0.398859, 0.431243, 0.49689, 0.617, 0.9362", \
            "0.523888, 0.564358, 0.641784, 0.765905, 1.08653" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0380979, 0.0572476, 0.118936, 0.276012, 0.731847", \
            "0.0380908, 0.0572825, 0.118978, 0.276006, 0.731845", \
            "0.0401177, 0.0585042, 0.11936, 0.27605, 0.731872", \
            "0.051717, 0.0703229, 0.126914, 0.278679, 0.731965", \
            "0.0697736, 0.0919638, 0.144757, 0.286679, 0.734816" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.198034, 0.226689, 0.285972, 0.385179, 0.626067", \
            "0.232114, 0.260771, 0.320084, 0.419287, 0.660177", \
            "0.284171, 0.31225, 0.371131, 0.470213, 0.711089", \
            "0.325032, 0.35331, 0.411711, 0.509377, 0.748857", \
            "0.371738, 0.400351, 0.459609, 0.558374, 0.797353" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0435783, 0.0608898, 0.107279, 0.21218, 0.520002", \
            "0.0436269, 0.0609298, 0.107305, 0.21219, 0.52", \
            "0.0420676, 0.0596171, 0.10672, 0.212016, 0.52", \
            "0.0429328, 0.0599662, 0.105669, 0.209374, 0.518675", \
            "0.0434906, 0.0609138, 0.107226, 0.210994, 0.515933" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0214454, 0.0214891, 0.0216883, 0.021882, 0.0220345", \
            "0.0206465, 0.0206869, 0.0208692, 0.0210924, 0.0212556", \
            "0.0208582, 0.0208425, 0.0209535, 0.0211476, 0.0213514", \
            "0.0225625, 0.0224443, 0.0224473, 0.022582, 0.0227839", \
            "0.026943, 0.0266513, 0.0264795, 0.0265006, 0.0266497" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0204161, 0.020384, 0.0205743, 0.0207984, 0.020954", \
            "0.0200925, 0.0200752, 0.0202588, 0.020468, 0.0206158", \
            "0.0207704, 0.0207703, 0.0209713, 0.0211671, 0.0213141", \
            "0.0225167, 0.022509, 0.0226966, 0.0228941, 0.0230391", \
            "0.0267337, 0.0267073, 0.0268666, 0.0270561, 0.0272011" \
          );
        }
      }
    }
    ff ("IQ","IQN") {
      next_state : "D";
      clocked_on : "CK";
    }
  }
}
