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
    cell_leakage_power : 45.7569;
    leakage_power () {
      when : "!A";
      value : 37.4813;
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
      capacitance : 0.00372015;
      rise_capacitance : 0.00372127;
      fall_capacitance : 0.00371902;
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
            "0.020754, 0.0352884, 0.0838115, 0.197983, 0.51512", \
            "0.0426077, 0.0665574, 0.117106, 0.231562, 0.548933", \
            "0.0685248, 0.116374, 0.20808, 0.332955, 0.650356", \
            "0.0858083, 0.15261, 0.286433, 0.462787, 0.786485", \
            "0.104339, 0.19615, 0.387159, 0.649065, 1.05887" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0127452, 0.0326521, 0.102174, 0.267616, 0.727985", \
            "0.0305074, 0.045005, 0.10304, 0.267635, 0.727992", \
            "0.0640229, 0.0940763, 0.150332, 0.278465, 0.727992", \
            "0.0962661, 0.140209, 0.222937, 0.338848, 0.733247", \
            "0.148553, 0.2112, 0.334533, 0.494628, 0.819414" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.019066, 0.0306665, 0.0692228, 0.160062, 0.412482", \
            "0.0414967, 0.0625858, 0.104368, 0.195403, 0.447962", \
            "0.0714058, 0.114882, 0.196289, 0.301968, 0.554347", \
            "0.094173, 0.15619, 0.27686, 0.432514, 0.697188", \
            "0.123512, 0.210416, 0.386135, 0.620437, 0.980514" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00967185, 0.0242617, 0.0758875, 0.19876, 0.540677", \
            "0.0261309, 0.03749, 0.0776019, 0.198789, 0.540687", \
            "0.0585801, 0.0830082, 0.126808, 0.213808, 0.540688", \
            "0.0906903, 0.127748, 0.193814, 0.279101, 0.551812", \
            "0.143241, 0.19819, 0.299829, 0.425846, 0.650515" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00453543, 0.00476546, 0.00493895, 0.0050042, 0.00503089", \
            "0.00449161, 0.00453129, 0.00471659, 0.00488107, 0.00498288", \
            "0.00515783, 0.00494882, 0.00478413, 0.00479717, 0.00490006", \
            "0.00630404, 0.00585906, 0.00533779, 0.00504027, 0.00495284", \
            "0.00883534, 0.00804377, 0.0069251, 0.00604126, 0.00540999" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "-0.000732327, -0.000499407, -0.000347769, -0.000297812, -0.0002777", \
            "-0.000842078, -0.000760176, -0.000547343, -0.000398783, -0.000319273", \
            "-0.000212963, -0.000409735, -0.000528584, -0.000475662, -0.000375166", \
            "0.000915632, 0.00046698, -2.96857e-05, -0.000271586, -0.000321858", \
            "0.0034328, 0.00261953, 0.00148781, 0.000646867, 9.57318e-05" \
          );
        }
      }
    }
  }
  cell (ep_nand2_x1) {
    area : 12.096;
    cell_leakage_power : 41.3048;
    leakage_power () {
      when : "!A&!B";
      value : 27.1348;
    }
    leakage_power () {
      when : "!A&B";
      value : 29.8523;
    }
    leakage_power () {
      when : "A&!B";
      value : 32.2992;
    }
    leakage_power () {
      when : "A&B";
      value : 75.9329;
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
      capacitance : 0.00338066;
      rise_capacitance : 0.00341419;
      fall_capacitance : 0.00334713;
      max_transition : 1.263;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00341748;
      rise_capacitance : 0.0034195;
      fall_capacitance : 0.00341546;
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
            "0.0363483, 0.0587537, 0.133723, 0.310213, 0.800288", \
            "0.0679915, 0.0919611, 0.167222, 0.344098, 0.834411", \
            "0.122079, 0.169513, 0.269553, 0.446453, 0.93687", \
            "0.165498, 0.232949, 0.379661, 0.584352, 1.07438", \
            "0.225747, 0.319174, 0.530976, 0.831058, 1.35023" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0286815, 0.0596311, 0.166907, 0.42172, 1.13031", \
            "0.0397025, 0.0636227, 0.16694, 0.42173, 1.13032", \
            "0.083211, 0.115547, 0.192418, 0.422217, 1.13032", \
            "0.122878, 0.171272, 0.267164, 0.45491, 1.13032", \
            "0.182231, 0.253604, 0.397578, 0.590557, 1.15996" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0328051, 0.0519325, 0.117048, 0.271354, 0.700486", \
            "0.0579997, 0.0807097, 0.146381, 0.300987, 0.730266", \
            "0.0939725, 0.136521, 0.227587, 0.386202, 0.815974", \
            "0.115784, 0.179589, 0.308458, 0.498638, 0.930358", \
            "0.136917, 0.230013, 0.419625, 0.680923, 1.15824" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0192336, 0.0440776, 0.130429, 0.335865, 0.907508", \
            "0.027263, 0.047991, 0.130478, 0.335883, 0.907513", \
            "0.0582412, 0.0840818, 0.153988, 0.338802, 0.907514", \
            "0.0953153, 0.128468, 0.207746, 0.370323, 0.90787", \
            "0.157108, 0.203379, 0.305329, 0.477078, 0.947465" \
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
            "0.0304376, 0.053045, 0.128029, 0.304416, 0.794396", \
            "0.059294, 0.0858322, 0.161121, 0.338138, 0.82852", \
            "0.102867, 0.156664, 0.262634, 0.440033, 0.930722", \
            "0.137758, 0.213532, 0.368883, 0.577644, 1.06798", \
            "0.186277, 0.290678, 0.514258, 0.821528, 1.34351" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0230478, 0.0537779, 0.160751, 0.415293, 1.12359", \
            "0.038145, 0.0593352, 0.160784, 0.415302, 1.12359", \
            "0.0793592, 0.113128, 0.188572, 0.415951, 1.12359", \
            "0.11737, 0.167507, 0.264923, 0.450039, 1.12359", \
            "0.177244, 0.248774, 0.394486, 0.587992, 1.15407" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0278998, 0.0472944, 0.11258, 0.26694, 0.696095", \
            "0.0519296, 0.0774166, 0.143137, 0.297783, 0.727097", \
            "0.0834468, 0.133019, 0.233277, 0.390977, 0.820135", \
            "0.103909, 0.173838, 0.31806, 0.516818, 0.945216", \
            "0.123929, 0.221549, 0.428004, 0.715537, 1.19708" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0192362, 0.0440789, 0.130427, 0.335865, 0.907508", \
            "0.0340773, 0.0515009, 0.13047, 0.335886, 0.907515", \
            "0.0717761, 0.101038, 0.164958, 0.339468, 0.907514", \
            "0.10926, 0.151565, 0.237089, 0.383277, 0.907563", \
            "0.169928, 0.231276, 0.354432, 0.527496, 0.959222" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00673266, 0.00685988, 0.00697262, 0.00704102, 0.00709743", \
            "0.00652011, 0.00661229, 0.00680785, 0.00695569, 0.00705902", \
            "0.00688034, 0.00680665, 0.00678323, 0.00687515, 0.0070038", \
            "0.00762395, 0.0074078, 0.0071252, 0.00700088, 0.00702538", \
            "0.00934619, 0.00892818, 0.00822531, 0.00765219, 0.00729772" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "-0.000123685, -2.49604e-05, 3.39969e-05, 5.3416e-05, 6.12711e-05", \
            "-0.000336164, -0.000220966, -7.04333e-05, 6.15275e-06, 4.2635e-05", \
            "-0.000277915, -0.000265805, -0.000180691, -7.46956e-05, 3.47892e-06", \
            "0.000179261, 3.44273e-05, -6.26319e-05, -5.1686e-05, 6.10902e-07", \
            "0.00164102, 0.00116336, 0.000609866, 0.000298224, 0.000146309" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00510167, 0.00534921, 0.00552085, 0.00558192, 0.00560698", \
            "0.00490146, 0.00501186, 0.00527856, 0.00546623, 0.00556858", \
            "0.00531614, 0.00520253, 0.0051697, 0.00529905, 0.00546416", \
            "0.0061167, 0.00582182, 0.00549187, 0.0053727, 0.00543773", \
            "0.00795559, 0.00737683, 0.00657974, 0.00598428, 0.00565127" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "-0.000222366, -7.21271e-05, 1.8008e-05, 4.72551e-05, 5.90019e-05", \
            "-0.000415589, -0.000301693, -0.000116482, -1.51205e-05, 3.41976e-05", \
            "-4.48116e-05, -0.000151108, -0.000165148, -8.19117e-05, -2.78543e-06", \
            "0.000745294, 0.000435184, 0.000121931, 1.64998e-05, 2.13306e-05", \
            "0.00258871, 0.00197114, 0.00113885, 0.000578526, 0.000262839" \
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
    area : 120.96;
    cell_leakage_power : 566.309;
    leakage_power () {
      when : "!D&!CK&!Q";
      value : 662.705;
    }
    leakage_power () {
      when : "!D&!CK&Q";
      value : 649.95;
    }
    leakage_power () {
      when : "!D&CK&!Q";
      value : 535.004;
    }
    leakage_power () {
      when : "!D&CK&Q";
      value : 542.752;
    }
    leakage_power () {
      when : "D&!CK&!Q";
      value : 628.397;
    }
    leakage_power () {
      when : "D&!CK&Q";
      value : 559.084;
    }
    leakage_power () {
      when : "D&CK&!Q";
      value : 521.197;
    }
    leakage_power () {
      when : "D&CK&Q";
      value : 431.383;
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
      capacitance : 0.00876458;
      rise_capacitance : 0.00876517;
      fall_capacitance : 0.008764;
      max_transition : 1.263;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.155, 0.115, 0.17", \
            "0.279, 0.218, 0.261", \
            "0.634, 0.55, 0.569" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.163, 0.129, 0.145", \
            "0.277, 0.243, 0.259", \
            "0.433, 0.39, 0.406" \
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
            "-0.092, -0.099, -0.151", \
            "-0.217, -0.204, -0.249", \
            "-0.564, -0.528, -0.555" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.093, -0.11, -0.126", \
            "-0.205, -0.224, -0.241", \
            "-0.351, -0.37, -0.388" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0644399, 0.0662136, 0.079318, 0.097692, 0.133519");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0677237, 0.067438, 0.0704968, 0.0738218, 0.0799399");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0148125;
      rise_capacitance : 0.0148682;
      fall_capacitance : 0.0147569;
      max_transition : 1.263;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.00493429, 0.00441816, 0.00477549, 0.00604716, 0.00934885");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0296614, 0.0290633, 0.0296468, 0.0309862, 0.0342641");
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
            "0.17422, 0.202709, 0.265395, 0.384838, 0.703395", \
            "0.204444, 0.232952, 0.295633, 0.415058, 0.733625", \
            "0.298092, 0.326879, 0.389607, 0.508984, 0.827662", \
            "0.393866, 0.42812, 0.496403, 0.617157, 0.935462", \
            "0.521161, 0.563456, 0.644703, 0.770526, 1.08945" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0423548, 0.0620332, 0.123687, 0.280049, 0.736617", \
            "0.042655, 0.0622608, 0.123809, 0.280075, 0.73662", \
            "0.0449909, 0.0638452, 0.124486, 0.280261, 0.736698", \
            "0.0586573, 0.0778044, 0.133192, 0.283025, 0.73676", \
            "0.0793015, 0.102122, 0.154599, 0.292953, 0.739216" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.195178, 0.221787, 0.278698, 0.379258, 0.634609", \
            "0.227807, 0.254418, 0.311345, 0.411904, 0.66724", \
            "0.2837, 0.310207, 0.36709, 0.467675, 0.723033", \
            "0.328035, 0.35464, 0.411474, 0.511514, 0.766478", \
            "0.383641, 0.410286, 0.467463, 0.568379, 0.822992" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0396602, 0.0566251, 0.104995, 0.218938, 0.55346", \
            "0.0398411, 0.0568232, 0.105076, 0.218964, 0.553466", \
            "0.0395387, 0.0565312, 0.105052, 0.218986, 0.55349", \
            "0.0398423, 0.0567969, 0.104814, 0.217984, 0.553139", \
            "0.0399893, 0.0571618, 0.105767, 0.219072, 0.551745" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0135711, 0.0135837, 0.0137495, 0.0139669, 0.0141338", \
            "0.012901, 0.0129129, 0.0130742, 0.013301, 0.0134725", \
            "0.0133713, 0.0133229, 0.0134115, 0.0135999, 0.0137999", \
            "0.0152327, 0.0150582, 0.0150198, 0.0151367, 0.0153236", \
            "0.0197473, 0.0193606, 0.0191247, 0.0191159, 0.0192423" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0201073, 0.0201368, 0.0203754, 0.0205889, 0.0207198", \
            "0.0194967, 0.0195396, 0.0197696, 0.0199779, 0.0200959", \
            "0.0199612, 0.0200105, 0.0202536, 0.0204528, 0.0205815", \
            "0.0215821, 0.0216285, 0.0218595, 0.0220665, 0.0222012", \
            "0.0256866, 0.0257109, 0.0259098, 0.0261126, 0.0262572" \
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
