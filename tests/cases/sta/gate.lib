/* Test library for the clock-gate STA run. The header and sg13g2_dfrbp_1 are
   liberty/umsel_tt.lib of commit bf9c053 unchanged (our own characterised data),
   under another library name. sg13g2_slgcp_1 below holds made-up test values. */
library (sta_case) {
  delay_model : table_lookup;

  /* units */
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);

  /* thresholds */
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;

  /* operating point */
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  in_place_swap_mode : match_footprint;

  /* table templates */
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }

  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00374698;
      rise_capacitance : 0.00374342;
      fall_capacitance : 0.00375054;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00172047;
      rise_capacitance : 0.00171992;
      fall_capacitance : 0.00172102;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0391623, -0.027093, -0.0213391, -0.0127262, -0.00553905, 0.000624497, 0.0306594, 0.0496597, 0.0654981", \
            "-0.08244, -0.0714286, -0.0661207, -0.0575271, -0.0502683, -0.0440637, -0.013675, 0.00565971, 0.0217603", \
            "-0.097061, -0.0883219, -0.0841792, -0.0763485, -0.0693749, -0.0632261, -0.032935, -0.0135529, 0.00270163", \
            "-0.109094, -0.101771, -0.0991226, -0.0920918, -0.0853994, -0.079516, -0.0496918, -0.0303665, -0.0141442", \
            "-0.128377, -0.122441, -0.123692, -0.118449, -0.112164, -0.10654, -0.0772019, -0.0583188, -0.0422741", \
            "-0.143822, -0.138493, -0.142917, -0.140242, -0.134589, -0.129391, -0.100133, -0.0812887, -0.0654333", \
            "-0.162355, -0.157902, -0.164946, -0.167269, -0.162716, -0.158059, -0.129378, -0.110504, -0.0945777", \
            "-0.177395, -0.173698, -0.181981, -0.189489, -0.186369, -0.182317, -0.154272, -0.135491, -0.119653", \
            "-0.200602, -0.198642, -0.208538, -0.224106, -0.224746, -0.222179, -0.195979, -0.177509, -0.161884", \
            "-0.227356, -0.228192, -0.240344, -0.262822, -0.271762, -0.272691, -0.250624, -0.232909, -0.217606", \
            "-0.245485, -0.248901, -0.26323, -0.288984, -0.304705, -0.3103, -0.293888, -0.277209, -0.262492" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0175662, 0.00328619, 0.0199206, 0.0448276, 0.0637166, 0.0792246, 0.115696, 0.144024, 0.182433, 0.214333", \
            "-0.0685021, -0.0474885, -0.030879, -0.00611079, 0.0126826, 0.028161, 0.064759, 0.0933198, 0.132204, 0.164585", \
            "-0.0877382, -0.0681613, -0.0522663, -0.0280872, -0.00949262, 0.00586847, 0.0424231, 0.0710414, 0.110146, 0.142755", \
            "-0.103393, -0.0855586, -0.0704643, -0.0470038, -0.0287806, -0.0136891, 0.0225177, 0.0509929, 0.0900518, 0.122739", \
            "-0.1274, -0.113907, -0.10086, -0.0790593, -0.0616546, -0.0470538, -0.0116831, 0.0164057, 0.0551805, 0.0878527", \
            "-0.14571, -0.136365, -0.125688, -0.105851, -0.0893748, -0.0756282, -0.041149, -0.0135111, 0.0247956, 0.057409", \
            "-0.167551, -0.163162, -0.156249, -0.139498, -0.124617, -0.111898, -0.0791197, -0.0523372, -0.0144774, 0.0178118", \
            "-0.185489, -0.18468, -0.181416, -0.167876, -0.154629, -0.142974, -0.111967, -0.0861538, -0.0490566, -0.0171237", \
            "-0.214759, -0.219014, -0.222038, -0.214683, -0.204573, -0.195028, -0.167697, -0.143872, -0.108573, -0.0774732", \
            "-0.234736, -0.242114, -0.249491, -0.247073, -0.239431, -0.231649, -0.207146, -0.18507, -0.151334, -0.121006", \
            "-0.252002, -0.262003, -0.272972, -0.27534, -0.270143, -0.263984, -0.242305, -0.221804, -0.189599, -0.160174", \
            "-0.280805, -0.295834, -0.312302, -0.323409, -0.322666, -0.319568, -0.30334, -0.285995, -0.256696, -0.228901" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.125672, 0.111001, 0.0999796, 0.086003, 0.069356, 0.0479854, 0.024795, 0.00648987, -0.0172101, -0.0358885", \
            "0.17347, 0.158792, 0.147837, 0.133684, 0.116401, 0.0941454, 0.0704145, 0.0518496, 0.0277607, 0.00875522", \
            "0.217601, 0.203143, 0.192114, 0.177137, 0.158335, 0.134308, 0.109323, 0.0901418, 0.0654904, 0.0461415", \
            "0.255532, 0.241011, 0.229588, 0.213613, 0.19324, 0.167383, 0.141059, 0.121103, 0.0958659, 0.0761753", \
            "0.288088, 0.273355, 0.261578, 0.244779, 0.223047, 0.195547, 0.167763, 0.147106, 0.121295, 0.101343", \
            "0.330148, 0.315118, 0.302975, 0.285179, 0.261725, 0.232001, 0.202527, 0.18072, 0.153754, 0.133264", \
            "0.366577, 0.351209, 0.33872, 0.320113, 0.295316, 0.263741, 0.232685, 0.209832, 0.181886, 0.160861", \
            "0.42812, 0.412057, 0.399024, 0.379165, 0.352287, 0.317745, 0.284018, 0.259495, 0.229807, 0.207839", \
            "0.509956, 0.493098, 0.479149, 0.457699, 0.428299, 0.390177, 0.353222, 0.326565, 0.294585, 0.271253", \
            "0.576419, 0.558698, 0.544001, 0.521159, 0.489793, 0.449031, 0.409703, 0.381413, 0.347712, 0.323372" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.120911, 0.0917399, 0.0691169, 0.0372121, 0.0132322, -0.00655024, -0.0310838, -0.0518577, -0.0863075, -0.110206, -0.131234, -0.167228", \
            "0.173909, 0.144821, 0.122357, 0.0906255, 0.0665449, 0.0464738, 0.0215707, 0.000538803, -0.0342632, -0.0583796, -0.079583, -0.115906", \
            "0.22206, 0.193366, 0.171035, 0.139162, 0.114837, 0.0944971, 0.069152, 0.0477116, 0.0124082, -0.012058, -0.0335556, -0.0703227", \
            "0.263855, 0.235407, 0.213248, 0.181492, 0.157236, 0.13687, 0.111424, 0.0898705, 0.0541982, 0.029489, 0.00777981, -0.0294188", \
            "0.29972, 0.27132, 0.249277, 0.217679, 0.19355, 0.173331, 0.14794, 0.12632, 0.0905146, 0.0656629, 0.0438112, 0.00626334", \
            "0.346136, 0.317653, 0.29563, 0.264283, 0.240374, 0.220307, 0.195069, 0.173509, 0.137628, 0.112747, 0.0907037, 0.0530273", \
            "0.386504, 0.357773, 0.335671, 0.304541, 0.280849, 0.260979, 0.235924, 0.214484, 0.178744, 0.153776, 0.131815, 0.0939362", \
            "0.455647, 0.426194, 0.403637, 0.372583, 0.34934, 0.329851, 0.305284, 0.28409, 0.248797, 0.224114, 0.202157, 0.164381", \
            "0.550487, 0.519608, 0.495804, 0.46401, 0.441136, 0.422191, 0.398441, 0.377934, 0.343447, 0.319182, 0.297608, 0.26027", \
            "0.6304, 0.598025, 0.572867, 0.539671, 0.516601, 0.497924, 0.474867, 0.454979, 0.421374, 0.397662, 0.376516, 0.339817" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0045454;
      rise_capacitance : 0.00440983;
      fall_capacitance : 0.00468096;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181143, 0.246957, 0.290226, 0.361428, 0.48042, 0.678623, 1.0089", \
            "0.214431, 0.280358, 0.323604, 0.394792, 0.513771, 0.711965, 1.04224", \
            "0.241175, 0.307141, 0.350638, 0.421913, 0.540884, 0.739051, 1.06932", \
            "0.281193, 0.347058, 0.390337, 0.461432, 0.580385, 0.778572, 1.10885", \
            "0.338386, 0.404325, 0.44776, 0.519148, 0.637898, 0.836068, 1.16631", \
            "0.418735, 0.484642, 0.528058, 0.599302, 0.718212, 0.916392, 1.24665", \
            "0.529695, 0.595726, 0.639085, 0.710261, 0.829149, 1.02734, 1.35759" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185574, 0.102441, 0.164463, 0.267314, 0.43979, 0.727455, 1.20699", \
            "0.0185458, 0.1025, 0.164543, 0.267364, 0.439821, 0.727472, 1.207", \
            "0.0185583, 0.102524, 0.164587, 0.267459, 0.439868, 0.727499, 1.20702", \
            "0.0185943, 0.102535, 0.164528, 0.267394, 0.439967, 0.727541, 1.207", \
            "0.0186192, 0.102461, 0.164497, 0.267551, 0.439941, 0.727562, 1.20706", \
            "0.0188011, 0.10255, 0.164618, 0.267533, 0.439965, 0.727572, 1.20704", \
            "0.0196424, 0.102547, 0.164599, 0.267485, 0.439889, 0.72755, 1.20706" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160279, 0.215239, 0.249758, 0.306449, 0.401176, 0.558955, 0.821863", \
            "0.193771, 0.248929, 0.283461, 0.340139, 0.434861, 0.592633, 0.855539", \
            "0.220211, 0.275422, 0.310306, 0.367431, 0.462146, 0.619905, 0.882805", \
            "0.258669, 0.313832, 0.348634, 0.405961, 0.501117, 0.65888, 0.921765", \
            "0.311581, 0.366708, 0.401475, 0.458749, 0.553704, 0.711469, 0.974359", \
            "0.38107, 0.436185, 0.470935, 0.528156, 0.623161, 0.780905, 1.0438", \
            "0.470603, 0.525681, 0.56039, 0.617541, 0.71246, 0.870223, 1.13311" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0149589, 0.0779844, 0.123782, 0.200063, 0.328142, 0.541801, 0.897956", \
            "0.0149442, 0.0780549, 0.123829, 0.200119, 0.328176, 0.541815, 0.897965", \
            "0.0149667, 0.0780903, 0.123848, 0.200268, 0.328258, 0.541876, 0.897991", \
            "0.0149529, 0.0781047, 0.123974, 0.200381, 0.328322, 0.541953, 0.898045", \
            "0.0149638, 0.078067, 0.123968, 0.200364, 0.328389, 0.541901, 0.89799", \
            "0.0149589, 0.0780259, 0.123918, 0.20031, 0.328357, 0.541913, 0.898053", \
            "0.0149332, 0.0780798, 0.123871, 0.200306, 0.32834, 0.541953, 0.898041" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.239168, 0.295576, 0.330316, 0.387182, 0.482034, 0.639929, 0.902958", \
            "0.27231, 0.328862, 0.363612, 0.420463, 0.515307, 0.673193, 0.93622", \
            "0.300975, 0.357518, 0.392446, 0.449532, 0.544352, 0.702238, 0.965276", \
            "0.357198, 0.41214, 0.446821, 0.50394, 0.598892, 0.756669, 1.01956", \
            "0.44854, 0.503483, 0.538151, 0.595267, 0.690054, 0.847807, 1.11071", \
            "0.574107, 0.629068, 0.663741, 0.720799, 0.815656, 0.973437, 1.23634", \
            "0.741316, 0.796338, 0.830947, 0.88794, 0.982767, 1.14053, 1.40345" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173986, 0.0787564, 0.124289, 0.200353, 0.328259, 0.541825, 0.897959", \
            "0.0174193, 0.078878, 0.124332, 0.20041, 0.328294, 0.54184, 0.897973", \
            "0.0174094, 0.0788729, 0.124468, 0.200483, 0.328396, 0.541908, 0.898003", \
            "0.0174257, 0.0788245, 0.124474, 0.200672, 0.328397, 0.541944, 0.898048", \
            "0.0174401, 0.0788431, 0.124435, 0.200475, 0.32843, 0.541914, 0.898036", \
            "0.017481, 0.0788615, 0.124412, 0.200505, 0.328489, 0.541938, 0.898023", \
            "0.017569, 0.0789246, 0.124475, 0.200572, 0.328521, 0.54192, 0.898042" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122676, 0.169506, 0.204593, 0.248976, 0.32053, 0.439708, 0.638043, 0.968418", \
            "0.156176, 0.203047, 0.238213, 0.28259, 0.354123, 0.47329, 0.67162, 1.00199", \
            "0.182614, 0.229501, 0.264688, 0.309366, 0.381266, 0.500414, 0.698756, 1.02913", \
            "0.221058, 0.267947, 0.303096, 0.347662, 0.419642, 0.539054, 0.737375, 1.06774", \
            "0.273957, 0.320846, 0.355998, 0.400504, 0.472443, 0.591728, 0.790041, 1.12041", \
            "0.343516, 0.390278, 0.425417, 0.469943, 0.541784, 0.661033, 0.859352, 1.18972", \
            "0.433152, 0.479632, 0.514659, 0.559126, 0.630883, 0.750143, 0.948459, 1.27884" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246664, 0.11053, 0.169326, 0.269701, 0.441367, 0.728931, 1.20846", \
            "0.0246517, 0.110626, 0.169446, 0.269747, 0.441392, 0.728947, 1.20847", \
            "0.024656, 0.11067, 0.169536, 0.269876, 0.441461, 0.728989, 1.20848", \
            "0.02466, 0.110682, 0.169406, 0.269815, 0.441537, 0.729047, 1.20851", \
            "0.0246516, 0.110655, 0.169522, 0.269901, 0.441383, 0.728978, 1.20853", \
            "0.0245442, 0.11065, 0.169581, 0.269993, 0.441469, 0.729023, 1.20847", \
            "0.0246115, 0.110539, 0.169498, 0.269767, 0.441417, 0.72894, 1.20851" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136516, 0.168628, 0.191157, 0.226051, 0.265567, 0.324908, 0.420611, 0.578681, 0.841729", \
            "0.169777, 0.201897, 0.224435, 0.259362, 0.298871, 0.358208, 0.453908, 0.611977, 0.875022", \
            "0.196543, 0.228615, 0.251147, 0.286136, 0.32583, 0.385384, 0.481045, 0.639108, 0.902148", \
            "0.236537, 0.268557, 0.291099, 0.326121, 0.365801, 0.425413, 0.521316, 0.679371, 0.942407", \
            "0.293721, 0.325654, 0.348165, 0.383194, 0.422914, 0.482538, 0.578397, 0.73648, 0.999528", \
            "0.373358, 0.405706, 0.428328, 0.463456, 0.503219, 0.562889, 0.658762, 0.816853, 1.07992", \
            "0.481077, 0.515829, 0.539232, 0.574928, 0.614912, 0.67469, 0.770579, 0.928704, 1.19182" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314109, 0.0444881, 0.054957, 0.0722112, 0.101196, 0.141109, 0.21093, 0.334443, 0.545876, 0.901418", \
            "0.0314641, 0.0445553, 0.0550272, 0.0723313, 0.101405, 0.141285, 0.21102, 0.334485, 0.545898, 0.90143", \
            "0.0314652, 0.0445646, 0.0550572, 0.0723491, 0.101407, 0.141405, 0.211192, 0.334551, 0.545923, 0.901455", \
            "0.0315969, 0.0447199, 0.0552279, 0.0725003, 0.101473, 0.141555, 0.211274, 0.334726, 0.545994, 0.901475", \
            "0.0319607, 0.0450043, 0.0554735, 0.0727004, 0.101657, 0.141606, 0.211198, 0.334696, 0.546043, 0.901506", \
            "0.0338564, 0.0464934, 0.0566829, 0.0735776, 0.102058, 0.141783, 0.211475, 0.334785, 0.546051, 0.901525", \
            "0.0396224, 0.051702, 0.0612204, 0.0770278, 0.104333, 0.143205, 0.21229, 0.335096, 0.546124, 0.901554" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192175, 0.250023, 0.288752, 0.335181, 0.407788, 0.527422, 0.726049, 1.05666", \
            "0.225746, 0.28318, 0.321987, 0.368428, 0.441022, 0.560644, 0.759266, 1.08988", \
            "0.259313, 0.31184, 0.350632, 0.397201, 0.469945, 0.589586, 0.788193, 1.11882", \
            "0.32008, 0.365513, 0.399851, 0.44412, 0.515808, 0.635144, 0.833451, 1.1638", \
            "0.411154, 0.4568, 0.491127, 0.535336, 0.607105, 0.726374, 0.924713, 1.25511", \
            "0.536145, 0.582326, 0.616692, 0.660895, 0.732546, 0.851781, 1.05008, 1.38049", \
            "0.702398, 0.749513, 0.783947, 0.82814, 0.899688, 1.0189, 1.21728, 1.54765" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0355125, 0.120439, 0.176725, 0.274694, 0.444682, 0.731592, 1.21099", \
            "0.0355144, 0.120573, 0.176861, 0.274761, 0.444709, 0.731606, 1.211", \
            "0.0355133, 0.120573, 0.176968, 0.274913, 0.444758, 0.731637, 1.21103", \
            "0.0355871, 0.120573, 0.176989, 0.275015, 0.444849, 0.731703, 1.21104", \
            "0.035747, 0.120628, 0.176965, 0.274866, 0.444743, 0.731677, 1.21107", \
            "0.0361814, 0.120812, 0.177009, 0.274869, 0.444624, 0.731573, 1.21096", \
            "0.0371725, 0.121119, 0.17721, 0.274996, 0.444751, 0.731496, 1.21087" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }

  /* Made-up test values, not characterised ones: every number of this cell.
     Each constraint table holds one value, and no two tables share it, so
     that a test can move one table alone. */
  cell (sg13g2_slgcp_1) {
    area : 30;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "GATE+SCE";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.005;
      rise_capacitance : 0.005;
      fall_capacitance : 0.005;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.071, 0.071", "0.071, 0.071");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.083, 0.083", "0.083, 0.083");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.012, 0.012", "0.012, 0.012");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.017, 0.017", "0.017, 0.017");
        }
      }
    }
    pin (SCE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.064, 0.064", "0.064, 0.064");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.076, 0.076", "0.076, 0.076");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.021, 0.021", "0.021, 0.021");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.026, 0.026", "0.026, 0.026");
        }
      }
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      function : "CLK*IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.09, 0.9", "0.3, 1.2");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.03, 1.1", "0.2, 1.3");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.08, 0.7", "0.4, 1.1");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.02, 0.8", "0.2, 1.0");
        }
      }
    }
  }
}
