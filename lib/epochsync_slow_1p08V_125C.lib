/* Written by make lib (char/characterise.tcl) from the netlists of signoff extract; edit char/ instead. */
library (epochsync_slow_1p08V_125C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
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
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (epochsync_slow_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : epochsync_slow_1p08V_125C;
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
    cell_leakage_power : 301.306;
    leakage_power () {
      when : "!A";
      value : 131.914;
    }
    leakage_power () {
      when : "A";
      value : 470.697;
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
      capacitance : 0.00360309;
      rise_capacitance : 0.003605;
      fall_capacitance : 0.00360119;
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
            "0.0289129, 0.0516341, 0.127383, 0.306155, 0.80306", \
            "0.0585804, 0.0860999, 0.162205, 0.341434, 0.838598", \
            "0.100816, 0.160324, 0.268166, 0.447629, 0.945054", \
            "0.130397, 0.21821, 0.38149, 0.590504, 1.08775", \
            "0.164358, 0.290248, 0.535926, 0.849574, 1.37369" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0199551, 0.0508156, 0.158282, 0.41399, 1.12553", \
            "0.0352318, 0.0560656, 0.158316, 0.414004, 1.12554", \
            "0.0786891, 0.111548, 0.184278, 0.414224, 1.12554", \
            "0.120664, 0.171462, 0.262108, 0.444901, 1.12554", \
            "0.186213, 0.264008, 0.402822, 0.58101, 1.14995" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0267314, 0.0460135, 0.1103, 0.262168, 0.68437", \
            "0.056492, 0.081596, 0.146233, 0.298443, 0.720825", \
            "0.101671, 0.15612, 0.25439, 0.4076, 0.83004", \
            "0.136544, 0.217638, 0.366949, 0.554793, 0.976511", \
            "0.181429, 0.299375, 0.525625, 0.811987, 1.2705" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0158803, 0.0404711, 0.126123, 0.329934, 0.897066", \
            "0.030677, 0.0465077, 0.126152, 0.32995, 0.897072", \
            "0.072315, 0.0999582, 0.155412, 0.331189, 0.897071", \
            "0.113826, 0.157474, 0.232531, 0.367316, 0.897072", \
            "0.179552, 0.248497, 0.365924, 0.510543, 0.932151" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00371513, 0.00388114, 0.00397363, 0.00400462, 0.00401724", \
            "0.00355019, 0.00365252, 0.00383502, 0.0039414, 0.00399453", \
            "0.00371752, 0.00367744, 0.00371794, 0.00382993, 0.00393285", \
            "0.00410255, 0.00393963, 0.00381131, 0.00381563, 0.00389813", \
            "0.00502582, 0.00466561, 0.00425315, 0.0040149, 0.00393886" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "-0.000404036, -0.00024683, -0.000163948, -0.000138882, -0.000129165", \
            "-0.000595801, -0.000470679, -0.000287939, -0.000194832, -0.000151151", \
            "-0.000431329, -0.000465706, -0.0004038, -0.000287881, -0.000197213", \
            "-2.69722e-05, -0.000188448, -0.000311317, -0.000294557, -0.000219402", \
            "0.000931427, 0.000582424, 0.000160344, -8.02161e-05, -0.000157777" \
          );
        }
      }
    }
  }
  cell (ep_nand2_x1) {
    area : 12.096;
    cell_leakage_power : 229.884;
    leakage_power () {
      when : "!A&!B";
      value : 41.1398;
    }
    leakage_power () {
      when : "!A&B";
      value : 130.109;
    }
    leakage_power () {
      when : "A&!B";
      value : 144.022;
    }
    leakage_power () {
      when : "A&B";
      value : 604.263;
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
      capacitance : 0.00327556;
      rise_capacitance : 0.00330851;
      fall_capacitance : 0.00324261;
      max_transition : 1.263;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00331657;
      rise_capacitance : 0.00331881;
      fall_capacitance : 0.00331432;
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
            "0.0536933, 0.0885291, 0.205703, 0.482011, 1.24941", \
            "0.0878051, 0.12284, 0.24078, 0.517582, 1.28524", \
            "0.165919, 0.222544, 0.347813, 0.62484, 1.39287", \
            "0.229994, 0.31477, 0.489315, 0.769167, 1.53709", \
            "0.316269, 0.440852, 0.704982, 1.05879, 1.82608" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0447981, 0.092708, 0.258717, 0.652973, 1.74917", \
            "0.0487789, 0.0928122, 0.258741, 0.652982, 1.74917", \
            "0.0985824, 0.134465, 0.265773, 0.65298, 1.74917", \
            "0.151517, 0.205032, 0.319687, 0.657723, 1.74917", \
            "0.231426, 0.31505, 0.472775, 0.741674, 1.74917" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0498927, 0.0813649, 0.189175, 0.44502, 1.15668", \
            "0.0812798, 0.113277, 0.221749, 0.47791, 1.18972", \
            "0.139052, 0.191228, 0.312279, 0.569209, 1.28146", \
            "0.182072, 0.260656, 0.42316, 0.690694, 1.40363", \
            "0.228559, 0.349857, 0.589058, 0.926546, 1.64734" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0321954, 0.0730671, 0.215178, 0.553259, 1.49399", \
            "0.0354727, 0.0733718, 0.215206, 0.553272, 1.49399", \
            "0.0684679, 0.104917, 0.223614, 0.553271, 1.49399", \
            "0.110721, 0.154834, 0.268511, 0.562327, 1.49399", \
            "0.185925, 0.245235, 0.37882, 0.636402, 1.49764" \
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
            "0.0446735, 0.079706, 0.196606, 0.47259, 1.23974", \
            "0.0785144, 0.11341, 0.231382, 0.508166, 1.27573", \
            "0.143335, 0.208078, 0.337756, 0.614935, 1.38314", \
            "0.195121, 0.291805, 0.477201, 0.75886, 1.5271", \
            "0.264787, 0.405279, 0.685625, 1.04808, 1.81569" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0364848, 0.0840278, 0.249503, 0.643228, 1.73882", \
            "0.044001, 0.0845836, 0.249525, 0.643237, 1.73882", \
            "0.0963603, 0.132832, 0.25808, 0.643238, 1.73882", \
            "0.147364, 0.202726, 0.315431, 0.648701, 1.73882", \
            "0.224795, 0.310893, 0.470461, 0.735516, 1.73882" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.042305, 0.0741683, 0.182187, 0.438095, 1.14979", \
            "0.0714706, 0.104593, 0.21332, 0.469636, 1.18152", \
            "0.120703, 0.182611, 0.308593, 0.564715, 1.27673", \
            "0.155778, 0.24599, 0.425913, 0.693186, 1.4045", \
            "0.194734, 0.32482, 0.589207, 0.947113, 1.66126" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0321933, 0.0730664, 0.215179, 0.553259, 1.49399", \
            "0.0412987, 0.074701, 0.215209, 0.553271, 1.49399", \
            "0.088848, 0.124242, 0.228917, 0.553272, 1.49399", \
            "0.136973, 0.18773, 0.293502, 0.566135, 1.49399", \
            "0.213288, 0.289603, 0.437666, 0.669523, 1.49796" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00549766, 0.0055756, 0.00564774, 0.00570217, 0.005755", \
            "0.0052745, 0.00538526, 0.00554757, 0.00565266, 0.00573011", \
            "0.00530363, 0.00532788, 0.005435, 0.00557184, 0.00568893", \
            "0.00552588, 0.0054753, 0.00546505, 0.00554443, 0.00566282", \
            "0.00611762, 0.0059552, 0.00574385, 0.00564989, 0.00567756" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "6.44087e-05, 0.00011747, 0.00014656, 0.000155712, 0.000159095", \
            "-0.000105285, -5.58247e-06, 9.09077e-05, 0.000131975, 0.000149934", \
            "-0.000173518, -0.000117298, -7.63898e-06, 7.692e-05, 0.000126102", \
            "-9.58089e-05, -9.25506e-05, -3.89793e-05, 4.02779e-05, 0.000105375", \
            "0.000288573, 0.000172527, 7.82993e-05, 6.9093e-05, 0.000104495" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00419854, 0.00435703, 0.00444425, 0.00447292, 0.00448357", \
            "0.00395056, 0.00410086, 0.0043146, 0.00442373, 0.00447488", \
            "0.00401094, 0.00401887, 0.00413485, 0.00429485, 0.0044121", \
            "0.0042645, 0.00417365, 0.00413854, 0.00422791, 0.00436114", \
            "0.00491193, 0.00467347, 0.00440654, 0.00429675, 0.004337" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "2.99772e-06, 9.1387e-05, 0.000138151, 0.000152516, 0.000157925", \
            "-0.00020172, -7.47975e-05, 5.98544e-05, 0.000118855, 0.000144924", \
            "-0.00015014, -0.000139242, -4.22528e-05, 5.54997e-05, 0.000116519", \
            "0.00011583, 2.16539e-05, -1.62361e-05, 3.66507e-05, 0.00010026", \
            "0.000799682, 0.000551115, 0.000269808, 0.000146776, 0.000129849" \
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
    cell_leakage_power : 2718.66;
    leakage_power () {
      when : "!D&!CK&!Q";
      value : 2717.28;
    }
    leakage_power () {
      when : "!D&!CK&Q";
      value : 2522.29;
    }
    leakage_power () {
      when : "!D&CK&!Q";
      value : 2605.39;
    }
    leakage_power () {
      when : "!D&CK&Q";
      value : 2580.66;
    }
    leakage_power () {
      when : "D&!CK&!Q";
      value : 3089.86;
    }
    leakage_power () {
      when : "D&!CK&Q";
      value : 2598.74;
    }
    leakage_power () {
      when : "D&CK&!Q";
      value : 3148.23;
    }
    leakage_power () {
      when : "D&CK&Q";
      value : 2486.85;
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
      capacitance : 0.00848648;
      rise_capacitance : 0.00849145;
      fall_capacitance : 0.0084815;
      max_transition : 1.263;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.258, 0.192, 0.249", \
            "0.388, 0.306, 0.353", \
            "0.808, 0.696, 0.693" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.27, 0.219, 0.228", \
            "0.405, 0.353, 0.361", \
            "0.638, 0.577, 0.586" \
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
            "-0.145, -0.163, -0.226", \
            "-0.293, -0.281, -0.338", \
            "-0.705, -0.658, -0.681" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.153, -0.182, -0.204", \
            "-0.293, -0.32, -0.339", \
            "-0.516, -0.542, -0.566" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0547574, 0.0551926, 0.0606178, 0.0706386, 0.0902102");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0561364, 0.0558779, 0.0565782, 0.0589191, 0.0622909");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0147505;
      rise_capacitance : 0.0147584;
      fall_capacitance : 0.0147426;
      max_transition : 1.263;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.00412189, 0.00371514, 0.00359562, 0.00395058, 0.00508215");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.024052, 0.0235078, 0.0234657, 0.023839, 0.0248944");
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
            "0.293262, 0.339624, 0.439353, 0.627094, 1.12649", \
            "0.322066, 0.368441, 0.468186, 0.655935, 1.15533", \
            "0.424038, 0.470334, 0.569911, 0.757599, 1.2571", \
            "0.554272, 0.601728, 0.70183, 0.889536, 1.38913", \
            "0.754054, 0.812856, 0.92492, 1.11608, 1.6149" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0712871, 0.100969, 0.195231, 0.435815, 1.14099", \
            "0.0714519, 0.101136, 0.195293, 0.435824, 1.141", \
            "0.0714295, 0.101208, 0.195405, 0.435865, 1.14102", \
            "0.0775373, 0.10508, 0.196854, 0.436243, 1.14114", \
            "0.105111, 0.133383, 0.215387, 0.442724, 1.1414" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.310023, 0.352548, 0.444136, 0.609209, 1.03512", \
            "0.346266, 0.388775, 0.480384, 0.645455, 1.07135", \
            "0.42591, 0.468469, 0.560092, 0.725183, 1.15107", \
            "0.493466, 0.535839, 0.627202, 0.792371, 1.21836", \
            "0.583971, 0.62653, 0.718398, 0.883253, 1.30805" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0643753, 0.0910972, 0.169915, 0.359476, 0.916781", \
            "0.0644808, 0.0912021, 0.169958, 0.359484, 0.916783", \
            "0.0646065, 0.0912622, 0.169978, 0.359496, 0.916787", \
            "0.0642875, 0.0908104, 0.1698, 0.359597, 0.916891", \
            "0.0643946, 0.0914542, 0.17039, 0.358311, 0.915806" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0111168, 0.0111565, 0.0113101, 0.0114923, 0.0116318", \
            "0.0106413, 0.0106794, 0.0108362, 0.0110285, 0.0111692", \
            "0.0104311, 0.0104607, 0.0105997, 0.0107755, 0.0109316", \
            "0.0109215, 0.0109082, 0.0109988, 0.0111538, 0.0113211", \
            "0.0125209, 0.0124106, 0.0124042, 0.0125074, 0.0126628" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0163501, 0.0164062, 0.0166166, 0.0167973, 0.0169107", \
            "0.0158906, 0.0159588, 0.0161619, 0.0163381, 0.0164418", \
            "0.0157611, 0.0158284, 0.0160421, 0.0162087, 0.0163181", \
            "0.0162112, 0.0162801, 0.0164867, 0.016659, 0.0167706", \
            "0.0176455, 0.0177066, 0.0178995, 0.0180727, 0.0181929" \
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
