library (apvet_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 0.8;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  operating_conditions (apvet_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : apvet_typ_1p20V_25C;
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
    cell_leakage_power : 194.913;
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 197.623;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 192.42;
    }
    leakage_power () {
      when : "!D&CLK&!Q";
      value : 229.374;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 201.937;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 158.185;
    }
    leakage_power () {
      when : "D&CLK&Q";
      value : 189.937;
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
            "0.104783, 0.117404, 0.132886, 0.158084, 0.202132, 0.280232, 0.434514", \
            "0.111233, 0.123877, 0.139352, 0.164548, 0.20859, 0.2867, 0.440985", \
            "0.120903, 0.133537, 0.14901, 0.174199, 0.218242, 0.296354, 0.450642", \
            "0.139416, 0.152042, 0.16749, 0.192655, 0.236696, 0.314821, 0.469133", \
            "0.175268, 0.188015, 0.203525, 0.228711, 0.27276, 0.350907, 0.505253", \
            "0.233245, 0.247754, 0.264895, 0.291607, 0.336455, 0.414749, 0.569098", \
            "0.317411, 0.335147, 0.355693, 0.386239, 0.433666, 0.512723, 0.667186"\
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0310495, 0.0414731, 0.0550473, 0.0786271, 0.129942, 0.236414, 0.458036", \
            "0.0311792, 0.0414112, 0.0550669, 0.0786545, 0.129929, 0.236427, 0.458034", \
            "0.0311324, 0.0414027, 0.0550922, 0.078616, 0.12991, 0.23642, 0.458038", \
            "0.031156, 0.0414309, 0.0550512, 0.0787, 0.129964, 0.236432, 0.458031", \
            "0.0322219, 0.0421718, 0.0556886, 0.078997, 0.130091, 0.236458, 0.458045", \
            "0.038377, 0.0487958, 0.061745, 0.0836491, 0.132452, 0.237235, 0.458181", \
            "0.0495214, 0.0614039, 0.0748313, 0.095036, 0.139471, 0.240301, 0.459218"\
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.103737, 0.115562, 0.130038, 0.153847, 0.193489, 0.258391, 0.383208", \
            "0.109778, 0.121589, 0.136066, 0.159881, 0.199532, 0.264442, 0.389269", \
            "0.118178, 0.129989, 0.144454, 0.16826, 0.207913, 0.272832, 0.397671", \
            "0.133942, 0.145735, 0.16016, 0.183946, 0.22361, 0.28854, 0.413388", \
            "0.163352, 0.175395, 0.190006, 0.213924, 0.253662, 0.31863, 0.443499", \
            "0.206788, 0.220402, 0.236587, 0.262359, 0.303581, 0.369218, 0.494164", \
            "0.263505, 0.279836, 0.29894, 0.328415, 0.372913, 0.440206, 0.565717"\
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.028779, 0.037868, 0.0500998, 0.0700447, 0.107846, 0.184179, 0.348333", \
            "0.0286518, 0.03791, 0.0501721, 0.0699611, 0.107823, 0.184158, 0.348327", \
            "0.028767, 0.0378697, 0.0500932, 0.0700541, 0.107851, 0.184182, 0.348332", \
            "0.0287962, 0.0378782, 0.0501772, 0.0700705, 0.107869, 0.184172, 0.348333", \
            "0.0302748, 0.0391763, 0.051167, 0.0707023, 0.108141, 0.184279, 0.348354", \
            "0.0358375, 0.0453244, 0.0574111, 0.0762861, 0.111977, 0.186055, 0.348862", \
            "0.0458665, 0.0564553, 0.0693082, 0.0876817, 0.120618, 0.190963, 0.351182"\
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
            "0.0935374, 0.106236, 0.121743, 0.146987, 0.19107, 0.269152, 0.423398", \
            "0.0988369, 0.11151, 0.127013, 0.152252, 0.196351, 0.274434, 0.428681", \
            "0.108064, 0.120746, 0.136222, 0.161435, 0.205535, 0.283636, 0.437903", \
            "0.127602, 0.140216, 0.155629, 0.180791, 0.224882, 0.303022, 0.45733", \
            "0.165987, 0.179091, 0.194692, 0.219896, 0.263953, 0.342088, 0.496429", \
            "0.2225, 0.238726, 0.257207, 0.285081, 0.330569, 0.408922, 0.563157", \
            "0.30016, 0.320935, 0.344585, 0.379022, 0.428531, 0.50798, 0.662754"\
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0311755, 0.0413274, 0.054961, 0.0785876, 0.129963, 0.236438, 0.458033", \
            "0.0310387, 0.0413907, 0.0549494, 0.0785703, 0.129976, 0.236424, 0.458035", \
            "0.0311183, 0.0413624, 0.0549074, 0.0786354, 0.130004, 0.236442, 0.458026", \
            "0.0310512, 0.0413063, 0.0550263, 0.0786259, 0.129989, 0.236437, 0.458036", \
            "0.0343036, 0.0437187, 0.0565132, 0.0793806, 0.130212, 0.236474, 0.458029", \
            "0.044842, 0.0550565, 0.0673485, 0.0876138, 0.134454, 0.237868, 0.458195", \
            "0.0608996, 0.0738001, 0.0878315, 0.105988, 0.145696, 0.24274, 0.460139"\
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.123506, 0.135317, 0.149696, 0.173235, 0.21292, 0.277787, 0.402526", \
            "0.130393, 0.142194, 0.156582, 0.180131, 0.219815, 0.28468, 0.409419", \
            "0.141435, 0.153236, 0.167625, 0.19118, 0.230866, 0.29573, 0.420467", \
            "0.160765, 0.172537, 0.186931, 0.210497, 0.250181, 0.315042, 0.439777", \
            "0.189229, 0.201019, 0.215421, 0.239004, 0.278715, 0.343583, 0.468317", \
            "0.230963, 0.242634, 0.256881, 0.280221, 0.319623, 0.384256, 0.50905", \
            "0.290737, 0.302512, 0.316877, 0.340345, 0.379925, 0.444542, 0.568731"\
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0287993, 0.0378176, 0.0499331, 0.0699139, 0.107933, 0.184248, 0.348343", \
            "0.0287445, 0.0378603, 0.0499422, 0.0698755, 0.107915, 0.184249, 0.348339", \
            "0.028766, 0.0378511, 0.049939, 0.0698828, 0.107917, 0.184248, 0.34834", \
            "0.0286908, 0.0378122, 0.0498482, 0.0699141, 0.107917, 0.184273, 0.348341", \
            "0.0286129, 0.0377805, 0.0498628, 0.0699409, 0.107953, 0.18429, 0.348344", \
            "0.0284268, 0.037531, 0.0494981, 0.0692923, 0.107248, 0.183883, 0.348381", \
            "0.0290468, 0.0380839, 0.049959, 0.0698549, 0.107562, 0.183504, 0.34715"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.00823061, 0.00825732, 0.00830477, 0.00838245, 0.00847631, 0.00854967, 0.0086007", \
            "0.0081777, 0.00820435, 0.00825148, 0.00832863, 0.00842262, 0.00849637, 0.00854749", \
            "0.00816074, 0.00818688, 0.00823249, 0.00830697, 0.00839958, 0.00847402, 0.00852613", \
            "0.0081228, 0.00814699, 0.00818821, 0.0082563, 0.00834598, 0.00842358, 0.00848051", \
            "0.00811799, 0.00812595, 0.00815175, 0.00820332, 0.00828301, 0.00836326, 0.00842894", \
            "0.00829651, 0.0082736, 0.00827589, 0.00829555, 0.00835091, 0.00842433, 0.00849608", \
            "0.00895305, 0.00887395, 0.00882978, 0.00880801, 0.00882186, 0.00886885, 0.00893306"\
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0130309, 0.0130752, 0.0131429, 0.0132386, 0.0133446, 0.0134315, 0.0135042", \
            "0.0130829, 0.0131251, 0.0131906, 0.0132844, 0.0133891, 0.0134752, 0.0135475", \
            "0.0130825, 0.0131237, 0.0131867, 0.0132776, 0.0133804, 0.0134656, 0.0135372", \
            "0.0130699, 0.0131049, 0.0131608, 0.0132456, 0.0133474, 0.0134343, 0.0135074", \
            "0.0130997, 0.0131169, 0.0131558, 0.0132255, 0.0133216, 0.0134112, 0.0134881", \
            "0.0133048, 0.0132856, 0.0132951, 0.0133358, 0.0134118, 0.0134975, 0.0135767", \
            "0.0139893, 0.01391, 0.0138721, 0.013865, 0.0139003, 0.0139651, 0.0140387"\
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0082737, 0.00830891, 0.00836937, 0.00846066, 0.00855702, 0.00862231, 0.00866363", \
            "0.00806363, 0.00809845, 0.00815678, 0.00824571, 0.00834284, 0.00840971, 0.00845139", \
            "0.00790039, 0.00793444, 0.00798819, 0.00807013, 0.00816569, 0.00823668, 0.00828222", \
            "0.00783099, 0.00785667, 0.0078991, 0.0079683, 0.00805973, 0.00813913, 0.00819586", \
            "0.00796756, 0.00796528, 0.00798259, 0.00802655, 0.00810152, 0.00818199, 0.0082503", \
            "0.00872095, 0.00867252, 0.00865638, 0.00866135, 0.00870301, 0.00876983, 0.00884041", \
            "0.0106449, 0.0105143, 0.0104354, 0.0103832, 0.0103712, 0.0104011, 0.0104549"\
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1");
          values ( \
            "0.0115603, 0.0116008, 0.0116587, 0.011737, 0.0118237, 0.0118943, 0.011949", \
            "0.0114535, 0.0114938, 0.0115526, 0.011632, 0.0117185, 0.0117882, 0.0118424", \
            "0.0113605, 0.0114002, 0.0114593, 0.0115399, 0.0116265, 0.0116949, 0.0117479", \
            "0.0113043, 0.0113421, 0.0113998, 0.0114806, 0.011567, 0.0116333, 0.011684", \
            "0.0113528, 0.0113929, 0.011451, 0.0115316, 0.0116181, 0.0116829, 0.0117309", \
            "0.0116601, 0.0116953, 0.0117487, 0.0118255, 0.0119118, 0.0119784, 0.0120265", \
            "0.0124739, 0.0124998, 0.0125448, 0.012615, 0.0127007, 0.0127706, 0.0128214"\
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00195796;
      rise_capacitance : 0.00196039;
      fall_capacitance : 0.0019449;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
          index_2 ("0.01, 0.04, 0.12, 0.35, 0.8");
          values ( \
            "0.0971029, 0.109103, 0.139103, 0.21255, 0.311345", \
            "0.105103, 0.117103, 0.147103, 0.219403, 0.315882", \
            "0.135436, 0.148436, 0.177436, 0.245217, 0.335666", \
            "0.221282, 0.232282, 0.257282, 0.315002, 0.396971", \
            "0.333473, 0.344473, 0.365473, 0.417193, 0.495961"\
          );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
          index_2 ("0.01, 0.04, 0.12, 0.35, 0.8");
          values ( \
            "0.090918, 0.102918, 0.127918, 0.188001, 0.261472", \
            "0.079918, 0.091918, 0.116918, 0.178001, 0.250324", \
            "0.0685846, 0.0805846, 0.105585, 0.162668, 0.232166", \
            "0.0660013, 0.0770013, 0.0990013, 0.150084, 0.215239", \
            "0.075947, 0.088947, 0.107947, 0.15103, 0.205495"\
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
            "-0.0736003, -0.0856003, -0.1156, -0.183657, -0.269479", \
            "-0.0836003, -0.0966003, -0.1256, -0.19153, -0.275341", \
            "-0.117267, -0.130267, -0.158267, -0.219046, -0.297619", \
            "-0.199691, -0.210691, -0.233691, -0.28747, -0.360518", \
            "-0.306781, -0.316781, -0.337781, -0.38756, -0.461179"\
          );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
          index_2 ("0.01, 0.04, 0.12, 0.35, 0.8");
          values ( \
            "-0.0667969, -0.0777969, -0.10213, -0.160064, -0.223824", \
            "-0.0557969, -0.0677969, -0.0921302, -0.148064, -0.210824", \
            "-0.0454635, -0.0584635, -0.0827969, -0.133731, -0.19149", \
            "-0.0427552, -0.0547552, -0.0750885, -0.119023, -0.171782", \
            "-0.0474563, -0.0614563, -0.0817896, -0.117724, -0.160483"\
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00134285, -0.00133953, -0.00134118, -0.00134444, -0.00134755, -0.00134967, -0.00135043");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00137699, 0.00138185, 0.00138019, 0.00138169, 0.0013849, 0.00138883, 0.00139303");
        }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00127307, -0.00131214, -0.00132848, -0.00134049, -0.00134932, -0.00135592, -0.00136101");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00150823, 0.00157069, 0.00156331, 0.00156561, 0.00156839, 0.00157237, 0.00157797");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.0040903;
      rise_capacitance : 0.0040903;
      fall_capacitance : 0.00422753;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_5) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");
          values ("0.112089, 0.115089, 0.163967, 0.270701, 0.398772");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.000552236, -0.000681545, -0.000749018, -0.000733414, -0.000624501, -0.000278649, 0.000568423");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00568813, 0.00559287, 0.00555409, 0.00559609, 0.00570976, 0.00606487, 0.00692721");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.000476853, -0.000598748, -0.000669645, -0.000655099, -0.000553363, -0.000214363, 0.000626067");
        }
        fall_power (energy_7) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00572574, 0.0056227, 0.00559046, 0.00563564, 0.00575694, 0.00612166, 0.00699909");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}
