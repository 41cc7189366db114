library (shtick_hv_ss_3p00V_125C) {
  comment : "shtick_hv row, sg13_hv devices, mos_ss 3 V 125 C; characterised with ngspice by shtick.characterise";
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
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
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 3.5;
  default_max_capacitance : 0.3;
  operating_conditions (shtick_hv_ss_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
    tree_type : balanced_tree;
  }
  default_operating_conditions : shtick_hv_ss_3p00V_125C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75, 1.8, 3.5");
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12, 0.3");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75, 1.8, 3.5");
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12, 0.3");
  }
  cell (inv_x1) {
    area : 11.2896;
    cell_leakage_power : 51.2326;
    leakage_power () {
      value : 20.3987;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 82.0664;
      when : "A";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00571315;
      rise_capacitance : 0.00571517;
      fall_capacitance : 0.00571113;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      max_transition : 3.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0476288, 0.0671113, 0.111997, 0.215189, 0.469918, 1.0627, 2.58626",\
            "0.0560303, 0.0746494, 0.119552, 0.223488, 0.478892, 1.07203, 2.59576",\
            "0.0749255, 0.0978064, 0.141333, 0.244696, 0.500438, 1.09397, 2.61793",\
            "0.105685, 0.136516, 0.196961, 0.305204, 0.55893, 1.15174, 2.67549",\
            "0.162559, 0.206363, 0.290042, 0.439956, 0.714657, 1.30232, 2.82238",\
            "0.262142, 0.325334, 0.44486, 0.65272, 1.029, 1.67007, 3.1773",\
            "0.393919, 0.477718, 0.636237, 0.909762, 1.39246, 2.20847, 3.77137" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0377557, 0.0619953, 0.122705, 0.268471, 0.632914, 1.48328, 3.66997",\
            "0.0376864, 0.0619795, 0.122728, 0.268479, 0.63292, 1.48329, 3.66996",\
            "0.0555744, 0.0726092, 0.124799, 0.268549, 0.632941, 1.48331, 3.66998",\
            "0.0810263, 0.107239, 0.159196, 0.280585, 0.633133, 1.48339, 3.67",\
            "0.132493, 0.166955, 0.235538, 0.368298, 0.669458, 1.48381, 3.67012",\
            "0.226828, 0.277485, 0.371989, 0.540296, 0.87172, 1.57663, 3.67043",\
            "0.352167, 0.421626, 0.549866, 0.766608, 1.16336, 1.89236, 3.77308" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0398083, 0.053802, 0.0864445, 0.161725, 0.347603, 0.780167, 1.89193",\
            "0.0472839, 0.0609894, 0.0938018, 0.169629, 0.355965, 0.788773, 1.90065",\
            "0.0600087, 0.0787859, 0.113953, 0.189505, 0.376018, 0.809036, 1.92104",\
            "0.073169, 0.101051, 0.153986, 0.244811, 0.430109, 0.862342, 1.97399",\
            "0.0822137, 0.123343, 0.201153, 0.335595, 0.570205, 1.00085, 2.10913",\
            "0.0695138, 0.129533, 0.242955, 0.438096, 0.778087, 1.32906, 2.4351",\
            "0.0202544, 0.0999279, 0.251054, 0.511177, 0.96289, 1.69243, 2.97943" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0240292, 0.0407388, 0.0826078, 0.183199, 0.434739, 1.02168, 2.53098",\
            "0.0251723, 0.0406662, 0.0826193, 0.18322, 0.434746, 1.02169, 2.53098",\
            "0.0406032, 0.0543434, 0.0876396, 0.18333, 0.434756, 1.02171, 2.53099",\
            "0.0693862, 0.0899921, 0.12918, 0.206217, 0.436032, 1.02183, 2.53102",\
            "0.124661, 0.156041, 0.212907, 0.31153, 0.504263, 1.02949, 2.53137",\
            "0.224993, 0.274309, 0.361422, 0.503223, 0.75145, 1.20056, 2.54632",\
            "0.359241, 0.429094, 0.552533, 0.749424, 1.07477, 1.6131, 2.78083" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_7x7) {
          values ( \
            "0.0399822, 0.0413664, 0.0427392, 0.0436053, 0.04404, 0.044223, 0.04431",\
            "0.0391674, 0.0400761, 0.0414918, 0.0428061, 0.043638, 0.044031, 0.044211",\
            "0.0406725, 0.0406818, 0.0411318, 0.0420915, 0.04311, 0.043743, 0.044049",\
            "0.0476016, 0.0465663, 0.0451935, 0.044103, 0.043713, 0.043884, 0.044064",\
            "0.0678423, 0.0656037, 0.0618405, 0.0569019, 0.051765, 0.048003, 0.045858",\
            "0.117815, 0.114343, 0.10777, 0.0975117, 0.083757, 0.069672, 0.057768",\
            "0.200342, 0.1959, 0.187047, 0.171825, 0.148584, 0.120612, 0.091083" \
          );
        }
        fall_power (power_7x7) {
          values ( \
            "-0.0142992, -0.0131793, -0.011959, -0.0111198, -0.010722, -0.0105623, -0.0104904",\
            "-0.015491, -0.0145196, -0.0130995, -0.0118515, -0.0110832, -0.0107217, -0.0105535",\
            "-0.014531, -0.0142684, -0.0135113, -0.0123928, -0.0114464, -0.0109117, -0.0106394",\
            "-0.00787056, -0.0086973, -0.0097176, -0.010358, -0.0104822, -0.0104564, -0.0104427",\
            "0.0124674, 0.0105334, 0.00711249, 0.00254905, -0.00207118, -0.00549096, -0.00791634",\
            "0.0627255, 0.0597849, 0.0539691, 0.04434, 0.0309504, 0.0174378, 0.00567546",\
            "0.145556, 0.141867, 0.134252, 0.120495, 0.0981075, 0.0704817, 0.041478" \
          );
        }
      }
    }
  }
  cell (inv_x4) {
    area : 25.4016;
    cell_leakage_power : 203.307;
    leakage_power () {
      value : 80.9814;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 325.632;
      when : "A";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0223342;
      rise_capacitance : 0.0223418;
      fall_capacitance : 0.0223267;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      max_transition : 3.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0343391, 0.0398158, 0.0526584, 0.0808385, 0.146551, 0.295854, 0.677285",\
            "0.0443337, 0.0489859, 0.0606934, 0.0882371, 0.154398, 0.304477, 0.686454",\
            "0.0569343, 0.0645914, 0.0810226, 0.11097, 0.175759, 0.325774, 0.708192",\
            "0.0811319, 0.0916183, 0.113809, 0.156202, 0.236719, 0.38525, 0.766246",\
            "0.12699, 0.142204, 0.174133, 0.233791, 0.344714, 0.536799, 0.919597",\
            "0.210631, 0.232591, 0.278774, 0.364753, 0.521621, 0.784783, 1.27706",\
            "0.325894, 0.354821, 0.415902, 0.529983, 0.73769, 1.08097, 1.70674" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0221243, 0.0281993, 0.0433754, 0.0798149, 0.170937, 0.383535, 0.930206",\
            "0.0253832, 0.0298948, 0.043373, 0.0798333, 0.17095, 0.383543, 0.930211",\
            "0.0408833, 0.0476679, 0.0591471, 0.0874197, 0.170972, 0.383556, 0.930232",\
            "0.0609806, 0.0693047, 0.0875923, 0.124734, 0.197379, 0.387307, 0.930357",\
            "0.104126, 0.116103, 0.141285, 0.189021, 0.283607, 0.460619, 0.943162",\
            "0.184185, 0.20224, 0.239817, 0.308577, 0.433716, 0.656773, 1.11092",\
            "0.294294, 0.318524, 0.369834, 0.464084, 0.63081, 0.904786, 1.44217" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.030017, 0.0339157, 0.0431088, 0.0635233, 0.111437, 0.220379, 0.498715",\
            "0.0374165, 0.0418381, 0.0504964, 0.0707077, 0.11901, 0.228504, 0.507211",\
            "0.0442885, 0.0508795, 0.0647164, 0.0902687, 0.138964, 0.248427, 0.527369",\
            "0.0501526, 0.0597987, 0.0801269, 0.118126, 0.187536, 0.3033, 0.581042",\
            "0.0481093, 0.0624337, 0.0925385, 0.148564, 0.250546, 0.418884, 0.72176",\
            "0.0199611, 0.0407379, 0.0846166, 0.166402, 0.314881, 0.558886, 0.993566",\
            "-0.0450896, -0.0176978, 0.0403233, 0.149075, 0.3471, 0.672268, 1.24851" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0132526, 0.0174382, 0.0278891, 0.0530182, 0.115893, 0.262625, 0.639945",\
            "0.0167168, 0.0198921, 0.0288292, 0.0530787, 0.115923, 0.26263, 0.639952",\
            "0.029338, 0.0342071, 0.0444827, 0.063908, 0.117889, 0.262687, 0.639983",\
            "0.0522496, 0.0597369, 0.0750802, 0.103214, 0.155946, 0.275054, 0.640106",\
            "0.0977229, 0.109542, 0.133326, 0.175465, 0.250293, 0.380024, 0.678",\
            "0.182473, 0.201085, 0.238549, 0.304188, 0.415518, 0.593804, 0.92085",\
            "0.299676, 0.325589, 0.378349, 0.471326, 0.628161, 0.86915, 1.2851" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_7x7) {
          values ( \
            "0.143816, 0.146574, 0.15156, 0.157683, 0.162519, 0.165087, 0.166323",\
            "0.143839, 0.144884, 0.147422, 0.152217, 0.158241, 0.162654, 0.165171",\
            "0.153151, 0.152753, 0.152328, 0.152742, 0.15573, 0.16005, 0.163509",\
            "0.184103, 0.182323, 0.178916, 0.173901, 0.167916, 0.165102, 0.164907",\
            "0.268485, 0.265303, 0.258621, 0.246816, 0.229092, 0.207363, 0.188814",\
            "0.471708, 0.467178, 0.457275, 0.438243, 0.404748, 0.358113, 0.297777",\
            "0.804441, 0.79887, 0.786435, 0.761697, 0.714885, 0.641493, 0.53562" \
          );
        }
        fall_power (power_7x7) {
          values ( \
            "-0.0713751, -0.0691374, -0.0649674, -0.0595815, -0.0550203, -0.0525123, -0.0514179",\
            "-0.0743109, -0.0729558, -0.0701055, -0.0649122, -0.0589146, -0.0547503, -0.0524241",\
            "-0.0672648, -0.0672813, -0.066864, -0.0650556, -0.0610134, -0.0566685, -0.053517",\
            "-0.0371436, -0.0385299, -0.041271, -0.0452682, -0.0489549, -0.0506358, -0.050766",\
            "0.0473355, 0.0447306, 0.0390954, 0.0286601, 0.0120854, -0.00633909, -0.0237319",\
            "0.251132, 0.247451, 0.239215, 0.222836, 0.192398, 0.147377, 0.0903033",\
            "0.584481, 0.580014, 0.569859, 0.549024, 0.507984, 0.439713, 0.335358" \
          );
        }
      }
    }
  }
  cell (buf_x2) {
    area : 22.5792;
    cell_leakage_power : 152.886;
    leakage_power () {
      value : 183.215;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 122.557;
      when : "A";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006101;
      rise_capacitance : 0.0061031;
      fall_capacitance : 0.0060989;
    }
    pin (X) {
      direction : output;
      function : "(A)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      max_transition : 3.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.155281, 0.168938, 0.197446, 0.255118, 0.386358, 0.684631, 1.44733",\
            "0.162482, 0.176154, 0.204631, 0.262247, 0.393483, 0.691783, 1.4545",\
            "0.182415, 0.196053, 0.224407, 0.281834, 0.412962, 0.711391, 1.47421",\
            "0.232517, 0.246409, 0.274982, 0.331829, 0.462314, 0.760639, 1.52369",\
            "0.301894, 0.317376, 0.348769, 0.40874, 0.539903, 0.838648, 1.60096",\
            "0.379046, 0.396953, 0.432684, 0.499391, 0.634921, 0.933519, 1.6966",\
            "0.428038, 0.448449, 0.48898, 0.563388, 0.708526, 1.01282, 1.78038" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0429808, 0.055163, 0.0832955, 0.151268, 0.329412, 0.75358, 1.84692",\
            "0.0429831, 0.0551714, 0.0833891, 0.151303, 0.329416, 0.753583, 1.84692",\
            "0.0429913, 0.0551908, 0.083455, 0.151465, 0.329493, 0.753604, 1.84693",\
            "0.047476, 0.0595577, 0.0870266, 0.153349, 0.330224, 0.753708, 1.84699",\
            "0.0596668, 0.0722523, 0.100664, 0.1644, 0.335394, 0.755847, 1.84703",\
            "0.0806917, 0.0938903, 0.123526, 0.187312, 0.349638, 0.761852, 1.84944",\
            "0.106344, 0.120499, 0.151542, 0.217607, 0.376596, 0.781241, 1.86002" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.1891, 0.20237, 0.229233, 0.279434, 0.381665, 0.601217, 1.15807",\
            "0.196534, 0.209744, 0.236525, 0.286697, 0.38894, 0.608513, 1.16537",\
            "0.217921, 0.231074, 0.257713, 0.307729, 0.409932, 0.629539, 1.18644",\
            "0.278906, 0.291859, 0.318071, 0.367598, 0.469727, 0.689155, 1.24611",\
            "0.389476, 0.404051, 0.432869, 0.485801, 0.590661, 0.811801, 1.36786",\
            "0.571386, 0.588145, 0.621028, 0.68004, 0.790718, 1.01288, 1.57132",\
            "0.79378, 0.81287, 0.850452, 0.917329, 1.0397, 1.27025, 1.83126" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0425954, 0.0529184, 0.0747352, 0.121155, 0.237982, 0.524251, 1.2769",\
            "0.0425983, 0.0529305, 0.0747795, 0.121187, 0.238002, 0.524261, 1.2769",\
            "0.0426051, 0.0529558, 0.0748972, 0.121585, 0.238131, 0.524287, 1.27691",\
            "0.0445581, 0.0547166, 0.0765226, 0.122884, 0.23943, 0.524651, 1.27701",\
            "0.0579557, 0.0688514, 0.0910923, 0.136312, 0.248241, 0.529112, 1.27767",\
            "0.0792921, 0.0914573, 0.115419, 0.161061, 0.266316, 0.537533, 1.28276",\
            "0.105815, 0.11957, 0.146435, 0.195478, 0.299784, 0.561467, 1.29214" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_7x7) {
          values ( \
            "0.0645264, 0.0643122, 0.0649308, 0.0669906, 0.069561, 0.071172, 0.071976",\
            "0.063246, 0.0630567, 0.0636756, 0.0656793, 0.068259, 0.0699, 0.070716",\
            "0.062754, 0.0625125, 0.0629535, 0.0646944, 0.067215, 0.069033, 0.069993",\
            "0.069678, 0.0688239, 0.0681753, 0.0684558, 0.069885, 0.071706, 0.072957",\
            "0.0948768, 0.0927201, 0.0902862, 0.0883422, 0.087705, 0.088404, 0.090015",\
            "0.158122, 0.154263, 0.148864, 0.143763, 0.139434, 0.13731, 0.136341",\
            "0.26016, 0.25505, 0.246477, 0.237417, 0.228975, 0.222756, 0.219075" \
          );
        }
        fall_power (power_7x7) {
          values ( \
            "0.118435, 0.11757, 0.11705, 0.117917, 0.11957, 0.120798, 0.121469",\
            "0.117131, 0.11621, 0.115637, 0.116466, 0.118145, 0.119394, 0.120074",\
            "0.116517, 0.115525, 0.114784, 0.115397, 0.117071, 0.118454, 0.119193",\
            "0.122204, 0.120878, 0.11941, 0.119008, 0.119967, 0.121433, 0.122399",\
            "0.146878, 0.144647, 0.141414, 0.138634, 0.137521, 0.138005, 0.138487",\
            "0.207752, 0.204525, 0.199098, 0.192878, 0.187843, 0.18525, 0.185142",\
            "0.307317, 0.303321, 0.295966, 0.286054, 0.27633, 0.269356, 0.265229" \
          );
        }
      }
    }
  }
  cell (tiehi) {
    area : 16.9344;
    cell_leakage_power : -1.4962e-05;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (H) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (tielo) {
    area : 11.2896;
    cell_leakage_power : 1.63305e-05;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (L) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (decap_x4) {
    area : 25.4016;
    is_decap_cell : true;
    cell_leakage_power : -3.64292e-05;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (tap) {
    area : 5.6448;
    is_tap_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (fill_x1) {
    area : 2.8224;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (fill_x2) {
    area : 5.6448;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (fill_x4) {
    area : 11.2896;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
