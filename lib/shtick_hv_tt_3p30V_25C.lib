library (shtick_hv_tt_3p30V_25C) {
  comment : "shtick_hv row, sg13_hv devices, mos_tt 3.3 V 25 C; characterised with ngspice by shtick.characterise";
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  voltage_map (VDD, 3.3);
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
  operating_conditions (shtick_hv_tt_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
    tree_type : balanced_tree;
  }
  default_operating_conditions : shtick_hv_tt_3p30V_25C;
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
    cell_leakage_power : 0.702742;
    leakage_power () {
      value : 0.292114;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.11337;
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
      capacitance : 0.00594826;
      rise_capacitance : 0.00595027;
      fall_capacitance : 0.00594624;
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
            "0.0322212, 0.0446373, 0.0736857, 0.140177, 0.303433, 0.682707, 1.65715",\
            "0.0425125, 0.0537866, 0.0821222, 0.148748, 0.312472, 0.692072, 1.66668",\
            "0.0581775, 0.0746542, 0.106387, 0.171555, 0.334713, 0.714331, 1.68905",\
            "0.0898432, 0.112533, 0.156214, 0.235663, 0.396622, 0.774028, 1.74761",\
            "0.151194, 0.184522, 0.247119, 0.356317, 0.557734, 0.932531, 1.89932",\
            "0.267703, 0.316353, 0.407654, 0.56397, 0.839028, 1.30929, 2.27168",\
            "0.433544, 0.498178, 0.620052, 0.828632, 1.19004, 1.78433, 2.89742" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0237243, 0.0391149, 0.0776237, 0.170056, 0.401162, 0.940407, 2.32704",\
            "0.0277308, 0.0403036, 0.0776189, 0.170078, 0.40117, 0.940411, 2.32704",\
            "0.0417905, 0.055844, 0.0855048, 0.170302, 0.401199, 0.94043, 2.32705",\
            "0.0646691, 0.0828297, 0.120915, 0.195227, 0.40417, 0.940508, 2.32709",\
            "0.111034, 0.137202, 0.186641, 0.279486, 0.468405, 0.951738, 2.32715",\
            "0.195536, 0.235242, 0.308321, 0.431934, 0.664142, 1.10674, 2.34882",\
            "0.310899, 0.364737, 0.46551, 0.632703, 0.919928, 1.43407, 2.56798" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.028483, 0.0383894, 0.0615117, 0.114516, 0.244882, 0.54792, 1.3266",\
            "0.0347666, 0.0452483, 0.0679953, 0.12114, 0.25179, 0.555016, 1.33379",\
            "0.0400359, 0.0554791, 0.0848476, 0.138641, 0.268861, 0.571967, 1.35071",\
            "0.0421131, 0.0641397, 0.10626, 0.180465, 0.316389, 0.617631, 1.39521",\
            "0.0293732, 0.0615463, 0.122676, 0.229156, 0.418936, 0.739496, 1.5112",\
            "-0.0254482, 0.0208857, 0.10905, 0.261945, 0.53103, 0.975195, 1.79773",\
            "-0.134955, -0.0742391, 0.0420279, 0.244132, 0.598608, 1.17759, 2.22464" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0160756, 0.0275515, 0.0562254, 0.125118, 0.297395, 0.699391, 1.7331",\
            "0.0208432, 0.0298227, 0.0562175, 0.125136, 0.297408, 0.699396, 1.7331",\
            "0.0344514, 0.0459965, 0.0686797, 0.127942, 0.297476, 0.699424, 1.73312",\
            "0.0604911, 0.077141, 0.108498, 0.165754, 0.309014, 0.699595, 1.73316",\
            "0.111746, 0.137728, 0.184026, 0.262182, 0.408511, 0.735599, 1.7336",\
            "0.206892, 0.247855, 0.320066, 0.435969, 0.632238, 0.974383, 1.81679",\
            "0.338251, 0.395711, 0.498001, 0.660991, 0.925276, 1.34855, 2.17294" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_7x7) {
          values ( \
            "0.0487648, 0.0503501, 0.0523713, 0.0539398, 0.054846, 0.0552486, 0.05544",\
            "0.0491674, 0.0496726, 0.050954, 0.0527063, 0.05412, 0.0548823, 0.055242",\
            "0.0544081, 0.0536729, 0.0529851, 0.0530016, 0.0538098, 0.0545952, 0.055044",\
            "0.0712305, 0.0691188, 0.0657931, 0.0618252, 0.0583704, 0.0566544, 0.055869",\
            "0.116713, 0.113106, 0.106468, 0.0966563, 0.0841698, 0.0723822, 0.063789",\
            "0.225922, 0.220876, 0.210797, 0.193509, 0.167541, 0.136349, 0.103884",\
            "0.404547, 0.398379, 0.385625, 0.362225, 0.322516, 0.269102, 0.202191" \
          );
        }
        fall_power (power_7x7) {
          values ( \
            "-0.0197416, -0.018276, -0.0164147, -0.0150648, -0.0143861, -0.0140895, -0.013955",\
            "-0.0198111, -0.0190307, -0.0176055, -0.016038, -0.0149071, -0.0143336, -0.0140571",\
            "-0.0152269, -0.0156695, -0.0158536, -0.0154357, -0.0147642, -0.0143072, -0.0140596",\
            "0.00129641, -0.00060394, -0.00364825, -0.00702982, -0.00980202, -0.011636, -0.0127871",\
            "0.0467788, 0.0434778, 0.0371831, 0.0274894, 0.0155158, 0.00484843, -0.00375098",\
            "0.156163, 0.151586, 0.142206, 0.125526, 0.09923, 0.0683315, 0.0373464",\
            "0.335009, 0.329477, 0.317783, 0.295706, 0.256662, 0.20188, 0.135641" \
          );
        }
      }
    }
  }
  cell (inv_x4) {
    area : 25.4016;
    cell_leakage_power : 2.79829;
    leakage_power () {
      value : 1.14552;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4.45107;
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
      capacitance : 0.0232756;
      rise_capacitance : 0.0232832;
      fall_capacitance : 0.023268;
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
            "0.0243417, 0.0276317, 0.0356196, 0.0537095, 0.0961923, 0.192114, 0.436316",\
            "0.0330681, 0.037338, 0.045473, 0.0624696, 0.1046, 0.200883, 0.445526",\
            "0.0456109, 0.0511021, 0.0628136, 0.0855014, 0.12815, 0.22333, 0.467754",\
            "0.0719016, 0.0797697, 0.0962289, 0.12704, 0.185461, 0.286987, 0.528482",\
            "0.124594, 0.13624, 0.160574, 0.205562, 0.287409, 0.426971, 0.690988",\
            "0.228942, 0.245835, 0.281311, 0.347124, 0.4661, 0.661564, 1.01972",\
            "0.38248, 0.404641, 0.451546, 0.539196, 0.698146, 0.95801, 1.4206" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0140019, 0.0179101, 0.0275545, 0.0506765, 0.108459, 0.243274, 0.589936",\
            "0.0213957, 0.0236755, 0.030817, 0.0507738, 0.108488, 0.243276, 0.589939",\
            "0.0309486, 0.0354908, 0.0459134, 0.0645644, 0.112648, 0.24335, 0.589962",\
            "0.0505397, 0.0566217, 0.0696219, 0.0956513, 0.147763, 0.258469, 0.590027",\
            "0.0896483, 0.0988989, 0.11822, 0.153901, 0.221304, 0.347938, 0.630258",\
            "0.163486, 0.177193, 0.206391, 0.260095, 0.355335, 0.514303, 0.833218",\
            "0.269714, 0.286773, 0.325338, 0.398719, 0.529106, 0.738076, 1.11575" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0219962, 0.0246627, 0.0310619, 0.045488, 0.0793288, 0.155864, 0.350937",\
            "0.0263474, 0.0299555, 0.0377169, 0.0521072, 0.0858205, 0.162612, 0.357945",\
            "0.0278969, 0.0331128, 0.0441828, 0.065241, 0.103775, 0.179871, 0.374935",\
            "0.024581, 0.0321258, 0.0480543, 0.0779749, 0.133481, 0.227482, 0.421542",\
            "0.00365792, 0.0147247, 0.0380775, 0.0817846, 0.161837, 0.295594, 0.541967",\
            "-0.0622693, -0.0464724, -0.0129124, 0.050153, 0.16572, 0.357633, 0.702874",\
            "-0.182757, -0.162334, -0.11857, -0.0356606, 0.117006, 0.370358, 0.824614" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.00885995, 0.0117698, 0.0189491, 0.0361599, 0.0792148, 0.179713, 0.438138",\
            "0.0149168, 0.0177793, 0.0231738, 0.037495, 0.0792617, 0.179721, 0.438146",\
            "0.0252512, 0.0293258, 0.0379345, 0.0543536, 0.0873929, 0.179976, 0.438185",\
            "0.0467696, 0.0529185, 0.0654082, 0.0881503, 0.130958, 0.208571, 0.440519",\
            "0.0898692, 0.0996451, 0.119335, 0.153945, 0.214514, 0.317422, 0.516365",\
            "0.172679, 0.187886, 0.21877, 0.273072, 0.365079, 0.509122, 0.766291",\
            "0.291253, 0.311905, 0.354746, 0.431278, 0.561273, 0.759462, 1.09405" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_7x7) {
          values ( \
            "0.177859, 0.180237, 0.185237, 0.192888, 0.200769, 0.205755, 0.208362",\
            "0.184085, 0.184241, 0.185131, 0.18847, 0.195017, 0.201666, 0.206217",\
            "0.208791, 0.207325, 0.204741, 0.201128, 0.199465, 0.201382, 0.204864",\
            "0.279979, 0.276841, 0.270395, 0.259677, 0.244358, 0.22868, 0.217899",\
            "0.465808, 0.461063, 0.450737, 0.431208, 0.398373, 0.35542, 0.301488",\
            "0.906388, 0.900101, 0.88607, 0.858007, 0.80489, 0.722393, 0.604593",\
            "1.62382, 1.61635, 1.5994, 1.5647, 1.49574, 1.37829, 1.18823" \
          );
        }
        fall_power (power_7x7) {
          values ( \
            "-0.0943107, -0.0920175, -0.0870091, -0.079698, -0.0725043, -0.0684823, -0.0665273",\
            "-0.0909232, -0.0901649, -0.0881143, -0.0837259, -0.0772019, -0.0715697, -0.0680146",\
            "-0.0683786, -0.0694327, -0.0711998, -0.0727534, -0.072568, -0.0702111, -0.0677223",\
            "0.00181297, -0.000887202, -0.00660238, -0.0164589, -0.0299095, -0.0427185, -0.0525855",\
            "0.187463, 0.183258, 0.173951, 0.155834, 0.123838, 0.0812533, 0.0325211",\
            "0.62837, 0.622816, 0.61022, 0.584522, 0.534336, 0.452704, 0.332993",\
            "1.34621, 1.33967, 1.32466, 1.29325, 1.22932, 1.11668, 0.925013" \
          );
        }
      }
    }
  }
  cell (buf_x2) {
    area : 22.5792;
    cell_leakage_power : 2.10175;
    leakage_power () {
      value : 2.51741;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.68608;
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
      capacitance : 0.00633618;
      rise_capacitance : 0.00633891;
      fall_capacitance : 0.00633345;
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
            "0.110417, 0.119109, 0.137297, 0.174141, 0.258196, 0.449167, 0.937099",\
            "0.116804, 0.125498, 0.143669, 0.180439, 0.264445, 0.455446, 0.943406",\
            "0.135027, 0.143643, 0.161625, 0.198141, 0.281805, 0.472828, 0.960918",\
            "0.169404, 0.178589, 0.197395, 0.234374, 0.31804, 0.508291, 0.996247",\
            "0.207424, 0.217879, 0.238753, 0.278388, 0.362489, 0.553449, 1.04034",\
            "0.228483, 0.240865, 0.265233, 0.309998, 0.399199, 0.591817, 1.08122",\
            "0.201444, 0.215708, 0.243859, 0.294504, 0.391856, 0.59012, 1.0893" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0286306, 0.0363887, 0.054202, 0.0968907, 0.209486, 0.478387, 1.17171",\
            "0.0286269, 0.0363781, 0.0542529, 0.0969543, 0.209506, 0.47839, 1.17171",\
            "0.0286969, 0.0365044, 0.0545441, 0.0973078, 0.209636, 0.478399, 1.17172",\
            "0.0345065, 0.0421833, 0.059924, 0.101265, 0.211123, 0.478688, 1.17176",\
            "0.0453478, 0.0531543, 0.0712697, 0.111263, 0.216816, 0.481842, 1.17283",\
            "0.0639116, 0.0723795, 0.0910456, 0.131993, 0.233665, 0.492845, 1.17761",\
            "0.0864493, 0.0955908, 0.11582, 0.15786, 0.258802, 0.513832, 1.19872" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.124075, 0.132862, 0.150846, 0.184916, 0.255228, 0.408289, 0.798078",\
            "0.132379, 0.141119, 0.158999, 0.192991, 0.263282, 0.416359, 0.806159",\
            "0.156125, 0.164821, 0.182565, 0.216374, 0.286563, 0.439671, 0.829528",\
            "0.21431, 0.223398, 0.241663, 0.27607, 0.34628, 0.498831, 0.888416",\
            "0.31879, 0.328971, 0.349134, 0.386245, 0.459109, 0.613084, 1.00201",\
            "0.50134, 0.513261, 0.536819, 0.579284, 0.659407, 0.8165, 1.20643",\
            "0.73769, 0.751287, 0.778371, 0.827074, 0.916958, 1.08364, 1.48313" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0279923, 0.0348776, 0.0495561, 0.0808389, 0.160616, 0.357267, 0.873182",\
            "0.0279834, 0.0349096, 0.0497176, 0.0809285, 0.16064, 0.357277, 0.873186",\
            "0.028031, 0.0349729, 0.0498044, 0.0813804, 0.160905, 0.357326, 0.873204",\
            "0.0334558, 0.0404627, 0.0552067, 0.0856255, 0.163271, 0.357834, 0.873261",\
            "0.0445632, 0.052185, 0.0675224, 0.0980254, 0.172305, 0.363941, 0.874402",\
            "0.0644567, 0.0732678, 0.0905268, 0.122806, 0.194468, 0.375254, 0.880755",\
            "0.0884496, 0.0985079, 0.118248, 0.153843, 0.227204, 0.403869, 0.900406" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_7x7) {
          values ( \
            "0.0810952, 0.0802478, 0.080186, 0.082007, 0.0851862, 0.0875325, 0.088803",\
            "0.0798392, 0.0789888, 0.0788419, 0.0805085, 0.0836352, 0.0860574, 0.087384",\
            "0.0825, 0.0815034, 0.0809721, 0.0819076, 0.0844074, 0.0869616, 0.088605",\
            "0.10298, 0.100681, 0.0982809, 0.0966072, 0.0972213, 0.0987624, 0.100353",\
            "0.161003, 0.156716, 0.151141, 0.146018, 0.142088, 0.142276, 0.140877",\
            "0.298371, 0.292144, 0.281615, 0.270778, 0.260581, 0.254301, 0.252153",\
            "0.515651, 0.508273, 0.493964, 0.475487, 0.458278, 0.443378, 0.434181" \
          );
        }
        fall_power (power_7x7) {
          values ( \
            "0.149392, 0.147951, 0.146778, 0.147321, 0.148963, 0.15024, 0.150935",\
            "0.147853, 0.146345, 0.145039, 0.145434, 0.147068, 0.148409, 0.149149",\
            "0.149604, 0.147969, 0.146324, 0.146197, 0.147726, 0.149313, 0.150153",\
            "0.169519, 0.16703, 0.16366, 0.161189, 0.161089, 0.161553, 0.162223",\
            "0.225797, 0.222102, 0.216109, 0.209745, 0.204885, 0.203932, 0.203496",\
            "0.360472, 0.355509, 0.346391, 0.334221, 0.322518, 0.314994, 0.310725",\
            "0.575048, 0.56922, 0.557733, 0.540042, 0.519955, 0.503365, 0.491093" \
          );
        }
      }
    }
  }
  cell (tiehi) {
    area : 16.9344;
    cell_leakage_power : -1.71738e-05;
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
    cell_leakage_power : 3.90541e-06;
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
    cell_leakage_power : 2.43295e-05;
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
