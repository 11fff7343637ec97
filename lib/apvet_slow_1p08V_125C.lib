library (apvet_slow_1p08V_125C) {
  comment : "written by apvet.characterise from the netlists of signoff extract";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_max_transition : 0.8;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  operating_conditions (apvet_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : apvet_slow_1p08V_125C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
    index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
    index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
  }
  lu_table_template (constraint_5x5) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
    index_2 ("0.01, 0.04, 0.12, 0.35, 0.8");
  }
  lu_table_template (width_5) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
  }
  cell (apvet_latchp_1) {
    area : 18.144;
    cell_leakage_power : 1039.72;
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 922.207;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 1064.69;
    }
    leakage_power () {
      when : "!D&CLK&!Q";
      value : 1215.85;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 962.828;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 889.55;
    }
    leakage_power () {
      when : "D&CLK&Q";
      value : 1183.19;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.1;
      function : "IQ";
      max_transition : 0.8;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.173744, 0.194071, 0.218929, 0.258954, 0.328067, 0.450407, 0.692011", \
            "0.180696, 0.201023, 0.225881, 0.265907, 0.335024, 0.457367, 0.698968", \
            "0.191563, 0.211889, 0.236745, 0.276768, 0.345887, 0.468234, 0.709837", \
            "0.211704, 0.232022, 0.256866, 0.296873, 0.365983, 0.488345, 0.729957", \
            "0.251401, 0.271686, 0.296484, 0.336448, 0.405554, 0.527938, 0.76959", \
            "0.327524, 0.348365, 0.373444, 0.413547, 0.482697, 0.605117, 0.846832", \
            "0.448337, 0.472994, 0.501733, 0.545432, 0.616576, 0.739431, 0.981101"\
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0503381, 0.066651, 0.087882, 0.123939, 0.202393, 0.366505, 0.708804", \
            "0.050317, 0.0666395, 0.0878744, 0.123947, 0.202387, 0.366507, 0.708804", \
            "0.0503186, 0.0666407, 0.0878766, 0.12395, 0.202389, 0.366507, 0.708804", \
            "0.0502192, 0.0666792, 0.0878712, 0.123996, 0.202404, 0.366516, 0.708799", \
            "0.0503289, 0.066674, 0.0879335, 0.124032, 0.202432, 0.366517, 0.708803", \
            "0.0534396, 0.0691776, 0.0896663, 0.124961, 0.202806, 0.366616, 0.70883", \
            "0.0664482, 0.083009, 0.103026, 0.135573, 0.208475, 0.368581, 0.709244"\
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.162814, 0.181516, 0.204581, 0.242953, 0.307614, 0.415245, 0.62404", \
            "0.169821, 0.188517, 0.211575, 0.249947, 0.314611, 0.422261, 0.631098", \
            "0.179734, 0.198414, 0.221467, 0.259838, 0.324507, 0.432181, 0.641075", \
            "0.197458, 0.216125, 0.239143, 0.277483, 0.342153, 0.449833, 0.658779", \
            "0.231808, 0.25041, 0.273372, 0.311665, 0.37634, 0.484027, 0.69301", \
            "0.293423, 0.313038, 0.33679, 0.375635, 0.440563, 0.548334, 0.757347", \
            "0.381673, 0.404479, 0.431454, 0.474258, 0.542491, 0.651661, 0.860866"\
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0455012, 0.0601562, 0.0801853, 0.112854, 0.175985, 0.304048, 0.578311", \
            "0.0455137, 0.0601844, 0.0801842, 0.112845, 0.175993, 0.304042, 0.578309", \
            "0.0455099, 0.0602185, 0.0801703, 0.112835, 0.176004, 0.304036, 0.578305", \
            "0.0455149, 0.0601869, 0.080196, 0.112866, 0.176008, 0.304044, 0.578307", \
            "0.0455757, 0.0602533, 0.0802875, 0.112955, 0.176035, 0.304059, 0.57831", \
            "0.0500897, 0.0643544, 0.0835822, 0.115085, 0.176983, 0.304339, 0.578379", \
            "0.0616701, 0.0769261, 0.0965572, 0.127068, 0.185475, 0.30842, 0.579648"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.15648, 0.176877, 0.201774, 0.241871, 0.311046, 0.433356, 0.674902", \
            "0.161748, 0.182149, 0.207044, 0.247145, 0.316337, 0.438645, 0.680193", \
            "0.170881, 0.191278, 0.21616, 0.256246, 0.325445, 0.44777, 0.68932", \
            "0.190176, 0.210551, 0.235383, 0.275424, 0.34462, 0.466977, 0.708564", \
            "0.231117, 0.251379, 0.276109, 0.316065, 0.385245, 0.507652, 0.749312", \
            "0.309015, 0.331095, 0.356833, 0.397152, 0.466323, 0.588686, 0.83037", \
            "0.422073, 0.450481, 0.482333, 0.528823, 0.601361, 0.724745, 0.966126"\
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0502172, 0.0665505, 0.0877145, 0.123886, 0.202457, 0.366534, 0.708797", \
            "0.0503174, 0.0665109, 0.0877286, 0.123876, 0.202456, 0.366528, 0.708803", \
            "0.0502374, 0.0665071, 0.0877147, 0.123885, 0.202457, 0.366531, 0.7088", \
            "0.0502669, 0.0665313, 0.0877559, 0.123972, 0.202504, 0.366538, 0.708802", \
            "0.0503004, 0.0666084, 0.0878603, 0.124051, 0.202546, 0.366543, 0.708799", \
            "0.0587077, 0.0734273, 0.0925522, 0.12636, 0.203181, 0.366646, 0.708796", \
            "0.080091, 0.0966671, 0.11536, 0.144412, 0.213243, 0.370305, 0.709464"\
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.197312, 0.215964, 0.238886, 0.276794, 0.341472, 0.449014, 0.657771", \
            "0.204373, 0.223022, 0.245952, 0.283868, 0.348544, 0.456085, 0.664844", \
            "0.215983, 0.234634, 0.257568, 0.295487, 0.360167, 0.467707, 0.676467", \
            "0.238744, 0.257391, 0.280334, 0.318258, 0.382944, 0.49048, 0.699239", \
            "0.278167, 0.296804, 0.319749, 0.357684, 0.42238, 0.529915, 0.738667", \
            "0.336625, 0.355131, 0.378054, 0.416032, 0.480807, 0.588382, 0.797146", \
            "0.423052, 0.441593, 0.464379, 0.502043, 0.566394, 0.673256, 0.882001"\
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0455405, 0.0601607, 0.0798359, 0.112682, 0.176104, 0.304165, 0.578315", \
            "0.0455426, 0.0601779, 0.0798257, 0.112678, 0.176106, 0.304166, 0.578317", \
            "0.0455337, 0.0601418, 0.0798338, 0.112683, 0.176098, 0.304166, 0.578316", \
            "0.0454813, 0.0601293, 0.0798223, 0.112685, 0.176073, 0.304176, 0.57832", \
            "0.0454427, 0.0601874, 0.0797877, 0.112672, 0.176074, 0.304176, 0.57832", \
            "0.0449865, 0.0597977, 0.0796927, 0.11276, 0.17621, 0.304228, 0.57834", \
            "0.0454901, 0.0599935, 0.0794958, 0.112074, 0.175012, 0.303167, 0.577974"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.00668383, 0.00671267, 0.00675462, 0.0068184, 0.00689295, 0.00694631, 0.00696319", \
            "0.00665336, 0.00668223, 0.00672408, 0.00678779, 0.00686271, 0.00691763, 0.00693782", \
            "0.00663319, 0.00666152, 0.00670274, 0.00676555, 0.00684017, 0.00689679, 0.00692203", \
            "0.00661285, 0.00664069, 0.0066804, 0.00674044, 0.00681327, 0.00687163, 0.00690495", \
            "0.00658531, 0.00660971, 0.00664419, 0.00669736, 0.00676643, 0.00682743, 0.0068713", \
            "0.00658666, 0.0065981, 0.00662047, 0.00666075, 0.00672128, 0.00678356, 0.00683647", \
            "0.00673018, 0.00671772, 0.00672039, 0.00674048, 0.00678232, 0.00683781, 0.0068944"\
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0103659, 0.010411, 0.0104706, 0.0105518, 0.0106423, 0.0107211, 0.0107934", \
            "0.0103932, 0.0104366, 0.0104948, 0.0105745, 0.0106633, 0.0107401, 0.0108116", \
            "0.0104101, 0.0104519, 0.0105083, 0.0105858, 0.0106724, 0.0107471, 0.0108173", \
            "0.0104133, 0.0104529, 0.0105057, 0.0105791, 0.0106626, 0.0107343, 0.0108013", \
            "0.0104147, 0.0104466, 0.0104915, 0.0105577, 0.0106384, 0.0107099, 0.0107745", \
            "0.0104503, 0.0104643, 0.0104944, 0.0105466, 0.0106202, 0.0106917, 0.010756", \
            "0.0106168, 0.0106058, 0.0106129, 0.0106418, 0.0106977, 0.0107637, 0.0108279"\
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.00686903, 0.0069044, 0.00695582, 0.00702954, 0.00710587, 0.0071536, 0.00716426", \
            "0.00672953, 0.00676425, 0.00681483, 0.00688814, 0.00696538, 0.00701484, 0.00702852", \
            "0.00659334, 0.00662782, 0.00667683, 0.00674766, 0.00682469, 0.00687686, 0.00689611", \
            "0.00647063, 0.00650339, 0.00654754, 0.00661118, 0.00668547, 0.0067423, 0.00677244", \
            "0.00641043, 0.00643348, 0.0064671, 0.00651967, 0.00658927, 0.00665225, 0.00669768", \
            "0.00654995, 0.00655306, 0.00656882, 0.00660319, 0.00665995, 0.00672208, 0.00677731", \
            "0.00718478, 0.00715427, 0.00714416, 0.00715257, 0.00718553, 0.00723629, 0.00729175"\
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.00933592, 0.00937669, 0.00942759, 0.00949342, 0.00956494, 0.00962379, 0.00967137", \
            "0.00927434, 0.00931432, 0.0093652, 0.00943097, 0.00950165, 0.00955959, 0.00960657", \
            "0.00921445, 0.00925363, 0.00930418, 0.00936982, 0.00943956, 0.00949618, 0.00954211", \
            "0.00914278, 0.00918111, 0.00923112, 0.00929681, 0.00936586, 0.00942049, 0.00946437", \
            "0.00909994, 0.00913727, 0.00918647, 0.00925195, 0.00932056, 0.00937285, 0.00941367", \
            "0.00916235, 0.00919927, 0.00924677, 0.0093104, 0.00937828, 0.00942947, 0.00946796", \
            "0.00942512, 0.00945712, 0.00949979, 0.0095595, 0.00962693, 0.00967963, 0.00971824"\
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00188637;
      rise_capacitance : 0.00188637;
      fall_capacitance : 0.00187455;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
          index_2 ("0.01, 0.04, 0.12, 0.35, 0.8");
          values ( \
            "0.158952, 0.172952, 0.204285, 0.294368, 0.434129", \
            "0.165952, 0.178952, 0.211285, 0.301368, 0.438945", \
            "0.194618, 0.207618, 0.239952, 0.328628, 0.461368", \
            "0.291201, 0.304201, 0.335534, 0.414511, 0.534807", \
            "0.443996, 0.456996, 0.48333, 0.551817, 0.662715"\
          );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
          index_2 ("0.01, 0.04, 0.12, 0.35, 0.8");
          values ( \
            "0.141634, 0.154634, 0.183301, 0.259279, 0.369026", \
            "0.128634, 0.141634, 0.170301, 0.246872, 0.357477", \
            "0.108967, 0.121967, 0.150634, 0.226009, 0.333157", \
            "0.0954258, 0.109426, 0.137092, 0.206579, 0.30703", \
            "0.0979312, 0.113931, 0.140598, 0.199227, 0.289476"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
          index_2 ("0.01, 0.04, 0.12, 0.35, 0.8");
          values ( \
            "-0.121842, -0.134842, -0.167509, -0.255556, -0.381391", \
            "-0.129842, -0.142842, -0.175509, -0.26218, -0.385066", \
            "-0.162176, -0.176176, -0.208842, -0.292805, -0.40993", \
            "-0.260218, -0.273218, -0.302884, -0.377008, -0.484982", \
            "-0.404084, -0.416084, -0.44275, -0.507029, -0.609099"\
          );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
          index_2 ("0.01, 0.04, 0.12, 0.35, 0.8");
          values ( \
            "-0.103906, -0.116906, -0.145573, -0.220263, -0.319588", \
            "-0.0909062, -0.103906, -0.132573, -0.207263, -0.306588", \
            "-0.0742396, -0.0882396, -0.115906, -0.187095, -0.280988", \
            "-0.0593229, -0.0743229, -0.10099, -0.165505, -0.252062", \
            "-0.0551381, -0.0711381, -0.0998048, -0.154743, -0.229129"\
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00103534, -0.00103491, -0.00103616, -0.0010382, -0.00104012, -0.00104123, -0.00104124");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00108896, 0.00108645, 0.0010845, 0.00108377, 0.0010852, 0.00108794, 0.00109164");
        }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.000968204, -0.00100298, -0.00101931, -0.00103087, -0.00103942, -0.00104578, -0.00105055");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0011845, 0.00122547, 0.0012325, 0.00123259, 0.00123557, 0.00123994, 0.00124609");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.00398642;
      rise_capacitance : 0.00398642;
      fall_capacitance : 0.00411131;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
          values ("0.179535, 0.180535, 0.22017, 0.369913, 0.55474");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.000299814, -0.000395417, -0.000473133, -0.000522676, -0.000513308, -0.000413065, -0.000122259");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00459717, 0.00452506, 0.0044663, 0.00443081, 0.00444189, 0.00453529, 0.00481113");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.000226454, -0.000321821, -0.000396669, -0.000447489, -0.000439772, -0.000344103, -5.84698e-05");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00465095, 0.00457557, 0.00451496, 0.00448431, 0.00449838, 0.0045979, 0.00488354");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}
