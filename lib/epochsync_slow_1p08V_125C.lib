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
    cell_leakage_power : 301.307;
    leakage_power () {
      when : "!A";
      value : 131.916;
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
      capacitance : 0.00360332;
      rise_capacitance : 0.00360506;
      fall_capacitance : 0.00360157;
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
            "0.0289905, 0.0517855, 0.127745, 0.30701, 0.805282", \
            "0.058658, 0.0862249, 0.162548, 0.342269, 0.840803", \
            "0.100918, 0.160483, 0.268462, 0.448408, 0.947204", \
            "0.130524, 0.218396, 0.381838, 0.591207, 1.08983", \
            "0.164522, 0.29047, 0.53634, 0.850335, 1.37561" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0200396, 0.0509806, 0.158761, 0.415226, 1.12888", \
            "0.0352981, 0.0562113, 0.158795, 0.415237, 1.12888", \
            "0.0787657, 0.111674, 0.184666, 0.415446, 1.12888", \
            "0.12076, 0.171607, 0.26244, 0.445991, 1.12888", \
            "0.18634, 0.264189, 0.403196, 0.581878, 1.15309" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0268603, 0.0462418, 0.110821, 0.263376, 0.687486", \
            "0.0566353, 0.0817836, 0.146724, 0.299626, 0.723916", \
            "0.101855, 0.15638, 0.254843, 0.4087, 0.833054", \
            "0.136761, 0.217947, 0.367498, 0.555782, 0.979422", \
            "0.181701, 0.299747, 0.526285, 0.813166, 1.2732" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0160062, 0.040717, 0.126793, 0.331614, 0.901554", \
            "0.0307892, 0.0467072, 0.126834, 0.331629, 0.90156", \
            "0.072464, 0.100159, 0.155936, 0.332818, 0.901561", \
            "0.114, 0.15772, 0.23302, 0.368735, 0.901559", \
            "0.179759, 0.248797, 0.366504, 0.51168, 0.936248" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00371516, 0.0038813, 0.00397481, 0.0040057, 0.00401832", \
            "0.00355033, 0.00365325, 0.00383556, 0.0039415, 0.00399453", \
            "0.00371765, 0.00367755, 0.00371837, 0.00383047, 0.00393393", \
            "0.00410264, 0.00393943, 0.00381131, 0.00381595, 0.00389921", \
            "0.0050257, 0.00466518, 0.00425261, 0.00401468, 0.00393886" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "-0.000404314, -0.000246982, -0.000164209, -0.000139211, -0.000129525", \
            "-0.000595917, -0.000470512, -0.0002878, -0.000194851, -0.000151275", \
            "-0.000431505, -0.000465808, -0.000403651, -0.000287713, -0.00019719", \
            "-2.73902e-05, -0.000188817, -0.000311448, -0.000294449, -0.000219319", \
            "0.000930454, 0.000581538, 0.000159689, -8.05023e-05, -0.000157789" \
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
      capacitance : 0.00327575;
      rise_capacitance : 0.00330847;
      fall_capacitance : 0.00324303;
      max_transition : 1.263;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00331675;
      rise_capacitance : 0.00331883;
      fall_capacitance : 0.00331468;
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
            "0.0538457, 0.0887815, 0.206271, 0.483319, 1.25277", \
            "0.0879281, 0.123068, 0.241327, 0.518869, 1.28858", \
            "0.166071, 0.222767, 0.348299, 0.626072, 1.39615", \
            "0.23017, 0.315028, 0.48978, 0.770323, 1.5403", \
            "0.316479, 0.441156, 0.705538, 1.0598, 1.82914" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.044942, 0.0929814, 0.259458, 0.654845, 1.75419", \
            "0.0489046, 0.0930766, 0.259477, 0.654851, 1.75419", \
            "0.0986951, 0.134655, 0.266456, 0.654853, 1.75419", \
            "0.151655, 0.205241, 0.320266, 0.659527, 1.75419", \
            "0.231596, 0.315298, 0.4733, 0.743238, 1.75419" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0500732, 0.081643, 0.189771, 0.446363, 1.16011", \
            "0.0814394, 0.113537, 0.222328, 0.479239, 1.19313", \
            "0.139237, 0.191498, 0.312812, 0.570494, 1.28482", \
            "0.182275, 0.260955, 0.423721, 0.691922, 1.40694", \
            "0.228788, 0.3502, 0.589702, 0.927767, 1.65055" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0323203, 0.0733206, 0.215894, 0.555072, 1.49885", \
            "0.0355913, 0.0736099, 0.215919, 0.555081, 1.49886", \
            "0.068569, 0.10513, 0.224284, 0.555084, 1.49886", \
            "0.110856, 0.155067, 0.269084, 0.564056, 1.49886", \
            "0.186092, 0.245507, 0.379426, 0.63794, 1.50242" \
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
            "0.0447972, 0.0799263, 0.197137, 0.473859, 1.24306", \
            "0.0786215, 0.113608, 0.231898, 0.509419, 1.27903", \
            "0.143469, 0.208282, 0.338215, 0.616134, 1.38639", \
            "0.195273, 0.292042, 0.477651, 0.759984, 1.53028", \
            "0.264967, 0.405556, 0.686159, 1.04907, 1.81873" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0365868, 0.084262, 0.250212, 0.645069, 1.74381", \
            "0.0440815, 0.0848011, 0.250231, 0.645073, 1.74381", \
            "0.0964496, 0.133001, 0.258725, 0.645076, 1.74381", \
            "0.147469, 0.202911, 0.315964, 0.650467, 1.74381", \
            "0.224928, 0.311119, 0.47097, 0.73704, 1.74381" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0424249, 0.0743867, 0.182723, 0.439379, 1.15315", \
            "0.0715804, 0.104786, 0.213835, 0.4709, 1.18486", \
            "0.120844, 0.182831, 0.309046, 0.56592, 1.28002", \
            "0.155946, 0.246246, 0.426399, 0.694309, 1.40771", \
            "0.194938, 0.325127, 0.589788, 0.948197, 1.66431" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0323198, 0.0733194, 0.215895, 0.555072, 1.49885", \
            "0.0413718, 0.0749397, 0.215917, 0.555082, 1.49886", \
            "0.0889513, 0.124434, 0.229562, 0.555082, 1.49886", \
            "0.137102, 0.187939, 0.294005, 0.567833, 1.49886", \
            "0.213446, 0.289851, 0.438203, 0.670959, 1.50272" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00549818, 0.00557605, 0.00564925, 0.00570358, 0.00575608", \
            "0.00527497, 0.00538608, 0.00554822, 0.00565309, 0.00573119", \
            "0.00530366, 0.00532801, 0.00543554, 0.00557238, 0.00569001", \
            "0.00552568, 0.0054752, 0.00546516, 0.00554487, 0.00566282", \
            "0.00611712, 0.00595466, 0.00574342, 0.00564989, 0.00567756" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "6.43625e-05, 0.000117341, 0.000146316, 0.000155418, 0.00015878", \
            "-0.000105167, -5.45432e-06, 9.08881e-05, 0.000131835, 0.000149729", \
            "-0.00017354, -0.000117251, -7.54176e-06, 7.69112e-05, 0.000125973", \
            "-9.59645e-05, -9.26503e-05, -3.89513e-05, 4.03139e-05, 0.000105301", \
            "0.00028811, 0.000172141, 7.809e-05, 6.9042e-05, 0.000104445" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0041986, 0.00435677, 0.00444479, 0.00447346, 0.00448465", \
            "0.00395094, 0.00410156, 0.00431481, 0.00442341, 0.00447488", \
            "0.00401093, 0.00401892, 0.00413528, 0.00429496, 0.0044121", \
            "0.00426428, 0.00417356, 0.00413865, 0.00422824, 0.00436114", \
            "0.00491141, 0.00467293, 0.0044061, 0.00429675, 0.004337" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "3.14476e-06, 9.1402e-05, 0.000137962, 0.00015224, 0.000157614", \
            "-0.000201619, -7.46086e-05, 5.98901e-05, 0.000118736, 0.000144719", \
            "-0.000150255, -0.000139248, -4.21197e-05, 5.55309e-05, 0.000116406", \
            "0.000115539, 2.14187e-05, -1.62493e-05, 3.67111e-05, 0.000100206", \
            "0.000799035, 0.000550505, 0.000269409, 0.000146653, 0.000129795" \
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
    cell_leakage_power : 3019.68;
    leakage_power () {
      when : "!D&!CK&!Q";
      value : 3001.5;
    }
    leakage_power () {
      when : "!D&!CK&Q";
      value : 2897.16;
    }
    leakage_power () {
      when : "!D&CK&!Q";
      value : 2867.23;
    }
    leakage_power () {
      when : "!D&CK&Q";
      value : 2863.77;
    }
    leakage_power () {
      when : "D&!CK&!Q";
      value : 3443.47;
    }
    leakage_power () {
      when : "D&!CK&Q";
      value : 2904.24;
    }
    leakage_power () {
      when : "D&CK&!Q";
      value : 3410.07;
    }
    leakage_power () {
      when : "D&CK&Q";
      value : 2769.96;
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
      capacitance : 0.0087055;
      rise_capacitance : 0.00870669;
      fall_capacitance : 0.00870431;
      max_transition : 1.263;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.211, 0.135, 0.146", \
            "0.354, 0.267, 0.28", \
            "0.83, 0.722, 0.714" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.245, 0.199, 0.23", \
            "0.376, 0.328, 0.352", \
            "0.592, 0.534, 0.553" \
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
            "-0.133, -0.11, -0.126", \
            "-0.289, -0.249, -0.269", \
            "-0.761, -0.699, -0.71" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.157, -0.171, -0.208", \
            "-0.297, -0.302, -0.331", \
            "-0.507, -0.506, -0.534" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0505592, 0.0513839, 0.058886, 0.072447, 0.0998278");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0606102, 0.06046, 0.0617043, 0.0644985, 0.0683327");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0147222;
      rise_capacitance : 0.0147701;
      fall_capacitance : 0.0146743;
      max_transition : 1.263;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.00574476, 0.00536621, 0.00527421, 0.0056252, 0.00674749");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0224006, 0.0219016, 0.0218412, 0.0222135, 0.023284");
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
            "0.298902, 0.342331, 0.438251, 0.624357, 1.12469", \
            "0.326227, 0.369676, 0.465632, 0.651795, 1.15215", \
            "0.427687, 0.470995, 0.566667, 0.752714, 1.2532", \
            "0.558013, 0.602464, 0.698586, 0.8846, 1.38521", \
            "0.754193, 0.809433, 0.916525, 1.10634, 1.60664" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0621939, 0.0915693, 0.186552, 0.429, 1.1341", \
            "0.062193, 0.0916583, 0.186611, 0.429018, 1.1341", \
            "0.0622698, 0.091615, 0.186538, 0.428973, 1.1341", \
            "0.0673447, 0.0948288, 0.187627, 0.42918, 1.13417", \
            "0.0908188, 0.119133, 0.203616, 0.435364, 1.13455" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.313841, 0.359937, 0.455081, 0.616368, 1.01449", \
            "0.353524, 0.399635, 0.494795, 0.656073, 1.0542", \
            "0.429305, 0.475447, 0.570619, 0.731868, 1.12997", \
            "0.491783, 0.536846, 0.630594, 0.791516, 1.18967", \
            "0.572305, 0.618253, 0.712719, 0.872233, 1.2669" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0709665, 0.0980214, 0.17259, 0.344976, 0.854129", \
            "0.0709688, 0.0980268, 0.172601, 0.344984, 0.854128", \
            "0.0709504, 0.0979446, 0.172553, 0.344976, 0.85413", \
            "0.0691131, 0.0955832, 0.170913, 0.344544, 0.854189", \
            "0.0705871, 0.0974952, 0.171181, 0.341001, 0.850817" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0174005, 0.017464, 0.0176457, 0.0178098, 0.0179422", \
            "0.0168603, 0.0169223, 0.0170954, 0.0172853, 0.0174202", \
            "0.0165096, 0.0165621, 0.0167152, 0.0168917, 0.0170475", \
            "0.0168932, 0.0169054, 0.0170159, 0.0171772, 0.0173515", \
            "0.0183981, 0.0183315, 0.01836, 0.0184789, 0.0186486" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.006, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0165637, 0.0165799, 0.0167598, 0.0169536, 0.0170899", \
            "0.0162705, 0.0162998, 0.0164726, 0.0166554, 0.016787", \
            "0.0163604, 0.0163927, 0.0165777, 0.0167468, 0.0168766", \
            "0.016912, 0.0169476, 0.0171266, 0.0172968, 0.0174236", \
            "0.0184569, 0.0184847, 0.0186504, 0.0188178, 0.0189451" \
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
