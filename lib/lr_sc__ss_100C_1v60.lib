/* Written by `lucidrows characterise --corner ss_100C_1v60` from the netlists of `signoff extract`; do not edit. */
/* Every table is taken from a settled operating point. When the same input had its opposite edge less
   than 16 ns earlier, a delay can exceed its table by more than 5% or 2 ps. The worst cases are
   lr_sc__staoi21_1 from A1, 9.6% slower with Y rising (40 ps, 0.5 fF) and 6.1% with Y falling (480 ps,
   0.5 fF), 4.2 ns after that edge. Every other arc stays within 4.9% once the edges are 4 ns plus 400
   ns/pF of load apart. See doc/datasheet.rst. */
library (lr_sc__ss_100C_1v60) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.2;
  nom_voltage : 1.6;
  nom_temperature : 100;
  operating_conditions (ss_100C_1v60) { process : 1.2; voltage : 1.6; temperature : 100; }
  default_operating_conditions : ss_100C_1v60;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.28;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VNB, 0);
  lu_table_template (ramp_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
  }
  normalized_driver_waveform (ramp_template) {
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.48, 0.64, 0.96, 1.28");
    index_2 ("0, 1");
    values ("0, 0.0166667", \
      "0, 0.0333333", \
      "0, 0.0666667", \
      "0, 0.133333", \
      "0, 0.266667", \
      "0, 0.533333", \
      "0, 0.8", \
      "0, 1.06667", \
      "0, 1.6", \
      "0, 2.13333");
  }
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.48, 0.64, 0.96, 1.28");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.48, 0.64, 0.96, 1.28");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  cell (lr_sc__inv_1) {
    area : 3.2844;
    cell_footprint : inv;
    cell_leakage_power : 0.0348238;
    leakage_power () { when : "!A"; value : 0.0107846; }
    leakage_power () { when : "A"; value : 0.0588629; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0022151;
      rise_capacitance : 0.00221604;
      fall_capacitance : 0.00221415;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.064;
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ("0.00476551, 0.00483562, 0.00490195, 0.00494664, 0.00496475, 0.00492296, 0.00481394, 0.00459213", \
            "0.00462219, 0.00470521, 0.00479968, 0.0048784, 0.00492245, 0.00489583, 0.0047933, 0.00452462", \
            "0.00447661, 0.00455382, 0.00466041, 0.004772, 0.00485338, 0.00485647, 0.00478369, 0.00448817", \
            "0.00436427, 0.00442158, 0.00451147, 0.00462881, 0.00474139, 0.00478598, 0.00474118, 0.00448569", \
            "0.00430925, 0.0043388, 0.00439595, 0.00448628, 0.00460042, 0.00467704, 0.00466173, 0.00448447", \
            "0.0043262, 0.00433626, 0.00435638, 0.00439489, 0.00447, 0.00453888, 0.00457149, 0.00441907", \
            "0.00438174, 0.00438129, 0.00438376, 0.00439423, 0.00442604, 0.00446673, 0.00447581, 0.00429465", \
            "0.00444848, 0.00443977, 0.00443249, 0.00442164, 0.00441838, 0.0044302, 0.00442826, 0.00427152", \
            "0.00460959, 0.00458875, 0.00455851, 0.00452576, 0.00447773, 0.00441626, 0.00437244, 0.00427025", \
            "0.00478793, 0.00475748, 0.00471121, 0.00465412, 0.00457962, 0.0044592, 0.00434395, 0.00418783");
        }
        fall_power (energy_template) {
          values ("-0.000871008, -0.000838445, -0.000807626, -0.000785577, -0.000773907, -0.000767499, -0.000763426, -0.000762003", \
            "-0.000954445, -0.000905483, -0.000853005, -0.000812579, -0.000788885, -0.000774594, -0.000767832, -0.000764669", \
            "-0.00106956, -0.0010045, -0.000928222, -0.000862466, -0.000816172, -0.000790063, -0.000776056, -0.00076794", \
            "-0.00120506, -0.00113407, -0.00103909, -0.000940921, -0.000865537, -0.000816989, -0.000789454, -0.000775723", \
            "-0.00132563, -0.00126549, -0.00117178, -0.00105428, -0.000944739, -0.000864304, -0.000815798, -0.000788897", \
            "-0.00138564, -0.00135036, -0.00128271, -0.0011802, -0.00105263, -0.00093749, -0.000859519, -0.000812783", \
            "-0.0013717, -0.00135371, -0.00131143, -0.00123367, -0.00111579, -0.000990928, -0.000894008, -0.000832388", \
            "-0.00133032, -0.00132488, -0.00130257, -0.00124741, -0.00115093, -0.0010278, -0.000920688, -0.000847843", \
            "-0.00121088, -0.0012227, -0.00123039, -0.0012185, -0.00116466, -0.0010634, -0.000954776, -0.000870171", \
            "-0.00106311, -0.00108866, -0.00112081, -0.00114347, -0.00113151, -0.00106022, -0.00096699, -0.000881353");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.0613581, 0.0748708, 0.100498, 0.150012, 0.247747, 0.442053, 0.829564, 1.60627", \
            "0.0638128, 0.0774313, 0.103476, 0.153551, 0.251923, 0.445944, 0.833402, 1.60981", \
            "0.0711035, 0.0846612, 0.110866, 0.161544, 0.260329, 0.455325, 0.843667, 1.61895", \
            "0.0887371, 0.101922, 0.127784, 0.178386, 0.277543, 0.473366, 0.862251, 1.63818", \
            "0.125815, 0.139486, 0.164689, 0.214634, 0.313891, 0.509997, 0.899292, 1.67579", \
            "0.182409, 0.203751, 0.238222, 0.290854, 0.389179, 0.585129, 0.976003, 1.75189", \
            "0.227111, 0.254357, 0.298461, 0.365041, 0.466113, 0.660991, 1.05079, 1.82856", \
            "0.265555, 0.298096, 0.350466, 0.429783, 0.543612, 0.738283, 1.12719, 1.90532", \
            "0.332112, 0.372939, 0.439893, 0.541032, 0.685767, 0.892928, 1.2806, 2.05757", \
            "0.390211, 0.438127, 0.517218, 0.637168, 0.80894, 1.04846, 1.43624, 2.21347");
        }
        rise_transition (delay_template) {
          values ("0.0506329, 0.0677091, 0.101765, 0.169931, 0.306531, 0.579186, 1.12601, 2.22107", \
            "0.0506015, 0.0676995, 0.101787, 0.169896, 0.306516, 0.579159, 1.12573, 2.22068", \
            "0.0506028, 0.0676484, 0.101761, 0.169952, 0.306494, 0.579304, 1.12632, 2.21987", \
            "0.0506479, 0.0677293, 0.10174, 0.169925, 0.306254, 0.579291, 1.12632, 2.22064", \
            "0.0622511, 0.0750686, 0.104185, 0.169921, 0.306331, 0.579217, 1.12565, 2.22025", \
            "0.0952473, 0.108993, 0.131123, 0.183253, 0.3077, 0.579503, 1.12646, 2.22053", \
            "0.121758, 0.138782, 0.166774, 0.21188, 0.320806, 0.57928, 1.12554, 2.22", \
            "0.14509, 0.165599, 0.197524, 0.247613, 0.34341, 0.585242, 1.12596, 2.22009", \
            "0.18551, 0.211552, 0.252983, 0.314893, 0.407381, 0.616922, 1.12643, 2.22206", \
            "0.219222, 0.250897, 0.301177, 0.374081, 0.480428, 0.666423, 1.14072, 2.2205");
        }
        cell_fall (delay_template) {
          values ("0.0281687, 0.0331676, 0.0428841, 0.0619146, 0.0997305, 0.175366, 0.326248, 0.628531", \
            "0.0318359, 0.036926, 0.0467692, 0.0659063, 0.10387, 0.179366, 0.330535, 0.63209", \
            "0.0394894, 0.0446813, 0.0546392, 0.0740402, 0.111984, 0.187678, 0.338451, 0.640772", \
            "0.0531334, 0.0598618, 0.0707366, 0.0902453, 0.128474, 0.204198, 0.355484, 0.65676", \
            "0.0700364, 0.0802104, 0.0968287, 0.12223, 0.161523, 0.237436, 0.388673, 0.691491", \
            "0.0892495, 0.104622, 0.129718, 0.167943, 0.223281, 0.304085, 0.455452, 0.757291", \
            "0.100124, 0.119554, 0.151501, 0.199799, 0.270242, 0.369201, 0.522449, 0.824743", \
            "0.106486, 0.12982, 0.16718, 0.22468, 0.307916, 0.424477, 0.589052, 0.891179", \
            "0.11193, 0.141088, 0.188769, 0.261733, 0.366613, 0.51395, 0.717631, 1.02478", \
            "0.11121, 0.145388, 0.201899, 0.287363, 0.412293, 0.586693, 0.82585, 1.15883");
        }
        fall_transition (delay_template) {
          values ("0.0191712, 0.0256539, 0.0386481, 0.0645907, 0.116547, 0.220339, 0.428276, 0.843586", \
            "0.0191727, 0.0256561, 0.0386533, 0.0645694, 0.116476, 0.220411, 0.427854, 0.843615", \
            "0.019535, 0.0256546, 0.03863, 0.0646322, 0.11655, 0.220375, 0.427945, 0.843599", \
            "0.0267582, 0.0312373, 0.0416331, 0.0652292, 0.116533, 0.220368, 0.428325, 0.843558", \
            "0.03987, 0.0466092, 0.0579518, 0.0768202, 0.120344, 0.220419, 0.42828, 0.843963", \
            "0.0616108, 0.0710503, 0.0865834, 0.111152, 0.149138, 0.232254, 0.428306, 0.843669", \
            "0.0801985, 0.0918542, 0.110976, 0.140611, 0.185669, 0.260388, 0.43693, 0.844077", \
            "0.0968984, 0.110594, 0.132683, 0.166909, 0.218497, 0.295138, 0.457148, 0.845309", \
            "0.126983, 0.144006, 0.171725, 0.213941, 0.276221, 0.368808, 0.516402, 0.86573", \
            "0.154049, 0.174258, 0.20659, 0.25549, 0.32831, 0.433938, 0.589936, 0.906109");
        }
      }
    }
  }
  cell (lr_sc__stinv_1) {
    area : 7.6636;
    cell_footprint : stinv;
    cell_leakage_power : 0.0757569;
    leakage_power () { when : "!A"; value : 0.0814917; }
    leakage_power () { when : "A"; value : 0.070022; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00435153;
      rise_capacitance : 0.00436196;
      fall_capacitance : 0.00434111;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.064;
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ("0.0156266, 0.0157068, 0.0159143, 0.0164292, 0.017595, 0.0200761, 0.0252039, 0.0357667", \
            "0.0153908, 0.0155202, 0.015786, 0.0163507, 0.0175482, 0.020044, 0.0251611, 0.0357704", \
            "0.0149102, 0.0151138, 0.0154757, 0.0161435, 0.0174207, 0.0199641, 0.0250995, 0.0356693", \
            "0.014197, 0.0144695, 0.0149436, 0.0157543, 0.0171699, 0.0198146, 0.0250121, 0.0355808", \
            "0.013468, 0.0137604, 0.0142891, 0.0152129, 0.0167848, 0.0195831, 0.0248864, 0.0355002", \
            "0.0132987, 0.0135707, 0.0140867, 0.0150265, 0.0166939, 0.0196402, 0.0250966, 0.0358952", \
            "0.0136982, 0.0139801, 0.0144988, 0.0154397, 0.017118, 0.0201334, 0.0256896, 0.036483", \
            "0.0142676, 0.0145749, 0.0151198, 0.0160821, 0.0177732, 0.0208202, 0.0264486, 0.0372577", \
            "0.0155578, 0.0159352, 0.0165695, 0.0176172, 0.0193732, 0.0224665, 0.0281564, 0.0391082", \
            "0.0168883, 0.017331, 0.0180774, 0.0192479, 0.0211004, 0.0242618, 0.0300202, 0.0410683");
        }
        fall_power (energy_template) {
          values ("0.00471188, 0.00478896, 0.00501836, 0.00560729, 0.00696678, 0.00986136, 0.0157686, 0.0276699", \
            "0.00466822, 0.00476033, 0.0050002, 0.00559769, 0.00696418, 0.00985822, 0.0157632, 0.0276887", \
            "0.00454628, 0.00466062, 0.0049264, 0.00555239, 0.00693756, 0.00984238, 0.0157524, 0.0276683", \
            "0.00455895, 0.0047184, 0.00503554, 0.00570156, 0.00711033, 0.0100293, 0.0159491, 0.0278577", \
            "0.00550342, 0.00572451, 0.00612037, 0.00686212, 0.00831738, 0.0112571, 0.0171839, 0.0291166", \
            "0.00807056, 0.00840507, 0.00898013, 0.00991308, 0.0115427, 0.0145884, 0.0205767, 0.0325223", \
            "0.010521, 0.0110007, 0.0117803, 0.0129684, 0.0148445, 0.0180623, 0.0241607, 0.0361677", \
            "0.0127723, 0.0133632, 0.0143555, 0.0158425, 0.0180302, 0.0214817, 0.0277256, 0.0398049", \
            "0.0169499, 0.0177107, 0.0190197, 0.021071, 0.0239883, 0.0280765, 0.0347296, 0.04704", \
            "0.0209293, 0.021789, 0.0233495, 0.0258268, 0.0294357, 0.0343428, 0.041534, 0.0541849");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.356294, 0.384999, 0.44325, 0.561847, 0.802613, 1.28824, 2.26478, 4.22484", \
            "0.35842, 0.388748, 0.449085, 0.569648, 0.811812, 1.29807, 2.27401, 4.23412", \
            "0.35918, 0.391628, 0.454825, 0.578579, 0.823308, 1.31126, 2.28752, 4.24743", \
            "0.36337, 0.397397, 0.463408, 0.591028, 0.839776, 1.33087, 2.30875, 4.26825", \
            "0.38604, 0.4203, 0.487336, 0.617705, 0.87075, 1.3662, 2.34729, 4.30816", \
            "0.461019, 0.49451, 0.560736, 0.690966, 0.946246, 1.44586, 2.43229, 4.39702", \
            "0.549765, 0.583206, 0.649143, 0.778877, 1.03399, 1.53535, 2.5245, 4.49019", \
            "0.642639, 0.676452, 0.742668, 0.872487, 1.12741, 1.62933, 2.61995, 4.58655", \
            "0.831902, 0.867231, 0.935011, 1.06608, 1.32156, 1.82379, 2.81595, 4.78647", \
            "1.01812, 1.05808, 1.12886, 1.26221, 1.51926, 2.02228, 3.01548, 4.98923");
        }
        rise_transition (delay_template) {
          values ("0.221533, 0.258152, 0.33154, 0.47867, 0.772593, 1.35928, 2.53912, 4.91037", \
            "0.222077, 0.259047, 0.332419, 0.479144, 0.77264, 1.36088, 2.53772, 4.9012", \
            "0.223315, 0.259981, 0.333402, 0.479949, 0.773262, 1.36132, 2.53607, 4.90865", \
            "0.224425, 0.261145, 0.334493, 0.481243, 0.774303, 1.3621, 2.53641, 4.89734", \
            "0.225654, 0.262195, 0.335576, 0.481996, 0.775334, 1.36207, 2.53641, 4.89652", \
            "0.226713, 0.263332, 0.336436, 0.483072, 0.776439, 1.36264, 2.53995, 4.90361", \
            "0.227459, 0.263711, 0.337078, 0.483356, 0.776755, 1.36417, 2.54082, 4.89883", \
            "0.227957, 0.264077, 0.337284, 0.48358, 0.776657, 1.36397, 2.54032, 4.90485", \
            "0.243268, 0.274159, 0.34022, 0.48369, 0.776976, 1.36429, 2.53854, 4.90537", \
            "0.266124, 0.293786, 0.353712, 0.487349, 0.777115, 1.36401, 2.53816, 4.90751");
        }
        cell_fall (delay_template) {
          values ("0.132943, 0.142381, 0.161814, 0.201724, 0.283233, 0.448191, 0.780312, 1.44678", \
            "0.137622, 0.147261, 0.166948, 0.207075, 0.28877, 0.45381, 0.785774, 1.45266", \
            "0.146122, 0.15609, 0.176174, 0.216792, 0.298901, 0.464184, 0.796129, 1.4626", \
            "0.164348, 0.174783, 0.195512, 0.236778, 0.319374, 0.485119, 0.817304, 1.4836", \
            "0.207322, 0.218329, 0.239829, 0.28202, 0.365382, 0.531607, 0.864151, 1.53112", \
            "0.298121, 0.310012, 0.332916, 0.376756, 0.461889, 0.629366, 0.962904, 1.62998", \
            "0.387249, 0.400961, 0.425442, 0.471226, 0.55843, 0.72759, 1.06231, 1.73017", \
            "0.46992, 0.486225, 0.515296, 0.564277, 0.65387, 0.825034, 1.16119, 1.8298", \
            "0.62306, 0.643711, 0.680644, 0.742679, 0.841605, 1.01771, 1.35751, 2.0281", \
            "0.76729, 0.791188, 0.834739, 0.907806, 1.02363, 1.20785, 1.55186, 2.22559");
        }
        fall_transition (delay_template) {
          values ("0.0810136, 0.0932332, 0.117917, 0.167441, 0.267706, 0.469055, 0.872951, 1.68404", \
            "0.0810821, 0.0933978, 0.118131, 0.167662, 0.267843, 0.468724, 0.872925, 1.68431", \
            "0.0813586, 0.093617, 0.118257, 0.168076, 0.268387, 0.469203, 0.873414, 1.68461", \
            "0.0817173, 0.094003, 0.118771, 0.168616, 0.268781, 0.470119, 0.873164, 1.68432", \
            "0.0820352, 0.0943522, 0.119156, 0.169083, 0.269376, 0.470517, 0.873352, 1.68527", \
            "0.0829631, 0.0946434, 0.119504, 0.169436, 0.269634, 0.470898, 0.874382, 1.6862", \
            "0.0906449, 0.101026, 0.123076, 0.169949, 0.26989, 0.470981, 0.874575, 1.68644", \
            "0.100895, 0.111366, 0.13157, 0.175142, 0.270074, 0.471322, 0.875661, 1.68479", \
            "0.115416, 0.128074, 0.151562, 0.193657, 0.279655, 0.471296, 0.875339, 1.68542", \
            "0.126457, 0.140381, 0.166546, 0.213763, 0.297277, 0.477292, 0.875216, 1.68502");
        }
      }
    }
  }
  cell (lr_sc__stinvhg_1) {
    area : 30.6544;
    cell_footprint : stinvhg;
    cell_leakage_power : 0.463569;
    leakage_power () { when : "!A"; value : 0.409706; }
    leakage_power () { when : "A"; value : 0.517432; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0226456;
      rise_capacitance : 0.0226977;
      fall_capacitance : 0.0225935;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.064;
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ("0.0711418, 0.0723183, 0.0746762, 0.0793893, 0.088821, 0.107722, 0.14564, 0.221944", \
            "0.0694021, 0.0706125, 0.0730201, 0.0778177, 0.0873814, 0.106436, 0.144481, 0.220835", \
            "0.06742, 0.0686632, 0.0711398, 0.0760409, 0.0857559, 0.104998, 0.14323, 0.219739", \
            "0.0654063, 0.0666814, 0.0692137, 0.0742312, 0.0841352, 0.103606, 0.142085, 0.218715", \
            "0.0641712, 0.0654636, 0.068042, 0.0731697, 0.0832821, 0.103079, 0.141912, 0.218851", \
            "0.0658735, 0.0672465, 0.0699714, 0.0753499, 0.0858684, 0.106245, 0.145727, 0.223237", \
            "0.0692893, 0.0707954, 0.0737624, 0.0795111, 0.0905256, 0.111481, 0.151575, 0.229636", \
            "0.073249, 0.0749249, 0.0781756, 0.0843772, 0.0959653, 0.117546, 0.158205, 0.236764", \
            "0.0816427, 0.0836862, 0.0875925, 0.0948177, 0.107704, 0.130599, 0.172409, 0.251854", \
            "0.0902549, 0.0926488, 0.0971644, 0.105425, 0.119722, 0.144032, 0.186994, 0.267315");
        }
        fall_power (energy_template) {
          values ("0.0194805, 0.0208442, 0.0235795, 0.029066, 0.0400824, 0.0622527, 0.106933, 0.196866", \
            "0.0180779, 0.019469, 0.0222459, 0.0278014, 0.0389271, 0.0612573, 0.106099, 0.196174", \
            "0.0163976, 0.0178155, 0.0206472, 0.0262954, 0.0375709, 0.0600899, 0.105158, 0.195493", \
            "0.0165753, 0.018077, 0.0210523, 0.0269216, 0.038498, 0.0613729, 0.106797, 0.19742", \
            "0.0215395, 0.0232875, 0.0266916, 0.0332333, 0.045665, 0.0694492, 0.11563, 0.206827", \
            "0.0341896, 0.036639, 0.0412527, 0.0496305, 0.0643969, 0.0905542, 0.138641, 0.231101", \
            "0.046164, 0.0493088, 0.0552174, 0.0656712, 0.0832677, 0.112262, 0.162666, 0.256648", \
            "0.0571894, 0.0609273, 0.0679511, 0.080374, 0.100957, 0.133322, 0.186403, 0.28222", \
            "0.0776916, 0.0824131, 0.0913541, 0.107109, 0.132997, 0.172487, 0.232194, 0.33237", \
            "0.0972109, 0.10283, 0.113184, 0.131577, 0.16181, 0.207995, 0.27533, 0.38114");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.31402, 0.329885, 0.361671, 0.425416, 0.553407, 0.810686, 1.32751, 2.36507", \
            "0.318443, 0.334511, 0.366594, 0.430776, 0.559352, 0.817109, 1.33407, 2.37098", \
            "0.325405, 0.341728, 0.374282, 0.439137, 0.568573, 0.827253, 1.34494, 2.38198", \
            "0.339401, 0.355975, 0.388996, 0.45469, 0.585381, 0.845402, 1.36437, 2.40212", \
            "0.373066, 0.389772, 0.423102, 0.489463, 0.621334, 0.88313, 1.40396, 2.44336", \
            "0.453307, 0.470127, 0.503665, 0.570517, 0.703443, 0.96722, 1.49058, 2.53243", \
            "0.539596, 0.556593, 0.590512, 0.657926, 0.791653, 1.05662, 1.58178, 2.62556", \
            "0.628093, 0.645419, 0.679787, 0.747937, 0.882618, 1.14864, 1.67502, 2.72017", \
            "0.807447, 0.825422, 0.861079, 0.931204, 1.06811, 1.33627, 1.86473, 2.91194", \
            "0.978807, 1.0009, 1.04221, 1.1159, 1.25557, 1.52612, 2.05631, 3.10521");
        }
        rise_transition (delay_template) {
          values ("0.324041, 0.343497, 0.382444, 0.460474, 0.61707, 0.932158, 1.56467, 2.8329", \
            "0.328333, 0.347606, 0.386285, 0.46404, 0.620031, 0.934546, 1.56547, 2.83059", \
            "0.332972, 0.352191, 0.390827, 0.468403, 0.62396, 0.937781, 1.56675, 2.83497", \
            "0.336401, 0.355587, 0.394101, 0.471953, 0.627951, 0.941035, 1.5709, 2.83172", \
            "0.338649, 0.358077, 0.396412, 0.474263, 0.630175, 0.943407, 1.57279, 2.83565", \
            "0.33944, 0.358909, 0.397693, 0.475521, 0.631267, 0.944854, 1.57422, 2.83791", \
            "0.347483, 0.364231, 0.39852, 0.475557, 0.631322, 0.944828, 1.57309, 2.83804", \
            "0.365235, 0.378983, 0.409988, 0.478015, 0.631488, 0.94497, 1.57331, 2.84016", \
            "0.408171, 0.419003, 0.443396, 0.500244, 0.635556, 0.944995, 1.57456, 2.8403", \
            "0.454767, 0.462244, 0.482109, 0.530979, 0.65274, 0.944823, 1.5753, 2.83965");
        }
        cell_fall (delay_template) {
          values ("0.126211, 0.131927, 0.143406, 0.166475, 0.212915, 0.306697, 0.49617, 0.877819", \
            "0.12987, 0.135662, 0.147256, 0.170506, 0.217202, 0.311276, 0.500927, 0.88264", \
            "0.13756, 0.143439, 0.155207, 0.178731, 0.225844, 0.320355, 0.510362, 0.892293", \
            "0.155004, 0.161044, 0.173077, 0.197028, 0.244736, 0.33997, 0.530624, 0.912907", \
            "0.192943, 0.199251, 0.211785, 0.236544, 0.285335, 0.381788, 0.573494, 0.956574", \
            "0.271407, 0.278321, 0.291951, 0.318425, 0.369467, 0.468321, 0.662066, 1.04656", \
            "0.343194, 0.3524, 0.369662, 0.400305, 0.45372, 0.555117, 0.751052, 1.13698", \
            "0.407289, 0.418435, 0.439285, 0.476054, 0.537117, 0.641416, 0.839716, 1.22736", \
            "0.523352, 0.537896, 0.565085, 0.612674, 0.69087, 0.811542, 1.01558, 1.40695", \
            "0.630437, 0.64808, 0.680398, 0.737135, 0.829952, 0.97273, 1.18916, 1.58545");
        }
        fall_transition (delay_template) {
          values ("0.128165, 0.135083, 0.148992, 0.177124, 0.234251, 0.350077, 0.583821, 1.05259", \
            "0.129453, 0.136364, 0.150304, 0.178393, 0.235371, 0.350829, 0.584448, 1.05333", \
            "0.131356, 0.138313, 0.15226, 0.180369, 0.237245, 0.352768, 0.585886, 1.05377", \
            "0.13329, 0.140272, 0.154287, 0.182457, 0.239419, 0.354937, 0.58735, 1.05608", \
            "0.1356, 0.141925, 0.155443, 0.184141, 0.241162, 0.356465, 0.589425, 1.05776", \
            "0.156482, 0.160919, 0.170648, 0.192835, 0.243749, 0.357652, 0.59024, 1.05753", \
            "0.184128, 0.186863, 0.193748, 0.211324, 0.25508, 0.359491, 0.590883, 1.05794", \
            "0.21048, 0.213079, 0.219381, 0.233006, 0.271126, 0.366853, 0.590924, 1.05939", \
            "0.251446, 0.253967, 0.260705, 0.276599, 0.310771, 0.392839, 0.596591, 1.05945", \
            "0.282633, 0.285581, 0.292954, 0.310768, 0.349865, 0.427024, 0.614219, 1.05903");
        }
      }
    }
  }
  cell (lr_sc__staoi21_1) {
    area : 16.422;
    cell_footprint : staoi21;
    cell_leakage_power : 0.145911;
    leakage_power () { when : "!A1&!A2&!B"; value : 0.20979; }
    leakage_power () { when : "!A1&!A2&B"; value : 0.0994167; }
    leakage_power () { when : "!A1&A2&!B"; value : 0.216894; }
    leakage_power () { when : "!A1&A2&B"; value : 0.100699; }
    leakage_power () { when : "A1&!A2&!B"; value : 0.222088; }
    leakage_power () { when : "A1&!A2&B"; value : 0.100647; }
    leakage_power () { when : "A1&A2&!B"; value : 0.14226; }
    leakage_power () { when : "A1&A2&B"; value : 0.0754955; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00549209;
      rise_capacitance : 0.00552249;
      fall_capacitance : 0.00546168;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00497197;
      rise_capacitance : 0.00498004;
      fall_capacitance : 0.00496391;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00220177;
      rise_capacitance : 0.00219785;
      fall_capacitance : 0.00220569;
    }
    pin (Y) {
      direction : output;
      function : "!(A1&A2|B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.064;
      internal_power () {
        related_pin : "A1";
        when : "A2&!B";
        rise_power (energy_template) {
          values ("0.0316214, 0.0317492, 0.0320944, 0.0330216, 0.0353073, 0.0404227, 0.0511496, 0.0729066", \
            "0.0317303, 0.0318821, 0.0322752, 0.0332416, 0.0355444, 0.0406653, 0.051368, 0.0731371", \
            "0.0315891, 0.0318271, 0.0323128, 0.0333865, 0.0357687, 0.0409182, 0.0516601, 0.0734745", \
            "0.0307904, 0.0311626, 0.0318611, 0.033179, 0.035773, 0.0410812, 0.051871, 0.073747", \
            "0.0290435, 0.029577, 0.0305291, 0.0322347, 0.0352377, 0.040865, 0.0518909, 0.0739069", \
            "0.0267519, 0.0273459, 0.0284616, 0.0304758, 0.0339773, 0.0401326, 0.0515541, 0.0738294", \
            "0.0255216, 0.0261196, 0.0272324, 0.0293086, 0.0330077, 0.039468, 0.05119, 0.0737171", \
            "0.0250175, 0.0255845, 0.0266814, 0.0287605, 0.0325149, 0.0391523, 0.051138, 0.0738383", \
            "0.0252904, 0.0258239, 0.0268902, 0.0289173, 0.0326873, 0.0394936, 0.0517587, 0.0747898", \
            "0.0263337, 0.0268787, 0.0279294, 0.0299254, 0.0336509, 0.0404877, 0.0529207, 0.0761607");
        }
        fall_power (energy_template) {
          values ("0.0360379, 0.0356795, 0.0355206, 0.0364108, 0.040145, 0.0497925, 0.070866, 0.114311", \
            "0.0361737, 0.035845, 0.0357114, 0.0366193, 0.0403578, 0.0499776, 0.0710535, 0.114513", \
            "0.0363328, 0.0360626, 0.0359847, 0.0369466, 0.0406914, 0.050279, 0.0713893, 0.114792", \
            "0.0363292, 0.0361787, 0.0362681, 0.0373515, 0.0411617, 0.0507871, 0.0718009, 0.115203", \
            "0.0356932, 0.035773, 0.0361644, 0.0375567, 0.0415896, 0.0513, 0.0723349, 0.115858", \
            "0.0337735, 0.0342043, 0.0350961, 0.0371082, 0.0417342, 0.0518535, 0.0732108, 0.116788", \
            "0.0329629, 0.0336765, 0.0350219, 0.037678, 0.0429865, 0.0536882, 0.0753126, 0.119161", \
            "0.0339808, 0.0347958, 0.0363757, 0.0394163, 0.045127, 0.0562069, 0.0781247, 0.121962", \
            "0.0379411, 0.0388598, 0.0406401, 0.0439628, 0.05018, 0.0617845, 0.0840504, 0.128236", \
            "0.042633, 0.0436259, 0.0454627, 0.048982, 0.0554877, 0.0674449, 0.0900554, 0.134483");
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1&!B";
        rise_power (energy_template) {
          values ("0.0291863, 0.0295165, 0.0301874, 0.0315452, 0.0342631, 0.0397299, 0.0507045, 0.072582", \
            "0.0291003, 0.0294443, 0.0301254, 0.0314834, 0.0342152, 0.039686, 0.050668, 0.0725622", \
            "0.028992, 0.0293467, 0.0300453, 0.031435, 0.0341943, 0.0396919, 0.0506614, 0.0726583", \
            "0.0287002, 0.0290789, 0.0298314, 0.0312772, 0.0341148, 0.0396668, 0.050693, 0.0727476", \
            "0.028055, 0.0284725, 0.0292884, 0.0308515, 0.0338177, 0.0395066, 0.0506303, 0.0727193", \
            "0.0270659, 0.0275188, 0.0283947, 0.030066, 0.0332124, 0.0391191, 0.0504135, 0.0726319", \
            "0.0264702, 0.0269229, 0.0278164, 0.0295254, 0.0327617, 0.0387951, 0.0502589, 0.0725945", \
            "0.02626, 0.0267055, 0.0276026, 0.0293319, 0.0326106, 0.0387384, 0.0502765, 0.0727016", \
            "0.0267829, 0.0272445, 0.0281422, 0.029882, 0.0332104, 0.0394499, 0.0511929, 0.0737925", \
            "0.0279561, 0.0284305, 0.0293332, 0.0310887, 0.0344378, 0.0407272, 0.0525921, 0.075297");
        }
        fall_power (energy_template) {
          values ("0.0247286, 0.0252024, 0.0262495, 0.0285695, 0.0336306, 0.044263, 0.065961, 0.109719", \
            "0.0249419, 0.0254299, 0.0264727, 0.0287896, 0.0338453, 0.0444548, 0.0661661, 0.109797", \
            "0.0252763, 0.0257711, 0.0268373, 0.0291564, 0.0342067, 0.0448106, 0.0665031, 0.110171", \
            "0.0256454, 0.0261728, 0.0272756, 0.029639, 0.034713, 0.0453256, 0.0670362, 0.110705", \
            "0.0260768, 0.0266854, 0.0279145, 0.0304109, 0.0355803, 0.0462342, 0.0679244, 0.111788", \
            "0.0285615, 0.0293165, 0.0307677, 0.0335684, 0.0390187, 0.0498666, 0.0716198, 0.115416", \
            "0.0315163, 0.0323624, 0.03398, 0.037006, 0.0427274, 0.0537737, 0.0756714, 0.119554", \
            "0.0345984, 0.035509, 0.0372354, 0.0404278, 0.0463597, 0.0576098, 0.0796187, 0.123628", \
            "0.0408571, 0.041837, 0.043708, 0.0471331, 0.0533863, 0.0649903, 0.0872357, 0.131484", \
            "0.0471684, 0.0482219, 0.0501693, 0.0537706, 0.0602712, 0.0721577, 0.094764, 0.138913");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        rise_power (energy_template) {
          values ("0.0233932, 0.0237464, 0.0244534, 0.0258604, 0.0286455, 0.0341826, 0.0451518, 0.0670531", \
            "0.0232571, 0.0236194, 0.0243366, 0.0257583, 0.0285743, 0.0341341, 0.0451383, 0.0670396", \
            "0.0230325, 0.0234008, 0.0241342, 0.0255837, 0.0284371, 0.0340512, 0.045099, 0.0670064", \
            "0.0227049, 0.0230792, 0.0238254, 0.0252968, 0.0282009, 0.0338751, 0.0449554, 0.0669376", \
            "0.0223114, 0.0226766, 0.0234216, 0.024902, 0.027837, 0.033583, 0.0447858, 0.0668255", \
            "0.0219502, 0.0223084, 0.0230304, 0.0244846, 0.0274023, 0.0331738, 0.0444778, 0.0666587", \
            "0.0217998, 0.0221477, 0.0228511, 0.0242803, 0.027156, 0.0329129, 0.0442339, 0.066472", \
            "0.0217169, 0.0220623, 0.022756, 0.024161, 0.0270099, 0.032742, 0.0440239, 0.066351", \
            "0.0216134, 0.0219509, 0.0226369, 0.0240217, 0.0268488, 0.0325334, 0.0437884, 0.0661611", \
            "0.0215225, 0.0218535, 0.0225338, 0.0239155, 0.0267391, 0.0324085, 0.0436379, 0.0660223");
        }
        fall_power (energy_template) {
          values ("0.0100008, 0.0100259, 0.0100695, 0.010142, 0.0102541, 0.0104141, 0.0106137, 0.0108383", \
            "0.00997373, 0.00999982, 0.0100434, 0.010116, 0.0102292, 0.01039, 0.0105903, 0.0108159", \
            "0.00993551, 0.00996184, 0.0100068, 0.0100795, 0.010194, 0.0103547, 0.0105578, 0.0107815", \
            "0.00988431, 0.00990992, 0.00995587, 0.0100308, 0.010147, 0.0103118, 0.0105159, 0.0107431", \
            "0.00982126, 0.00984643, 0.00989344, 0.00996906, 0.0100876, 0.0102562, 0.0104675, 0.0106993", \
            "0.00974307, 0.00977055, 0.00981991, 0.00990187, 0.0100239, 0.010198, 0.0104113, 0.0106514", \
            "0.00969788, 0.00972755, 0.00977634, 0.00985741, 0.00998492, 0.0101652, 0.0103859, 0.0106263", \
            "0.00966197, 0.00969039, 0.0097404, 0.00982607, 0.00995771, 0.0101407, 0.0103662, 0.0106114", \
            "0.00962463, 0.00965306, 0.00970273, 0.00978817, 0.00992392, 0.010114, 0.0103412, 0.0105894", \
            "0.00961937, 0.00964838, 0.00969594, 0.00977657, 0.00991046, 0.0101, 0.0103314, 0.0105823");
        }
      }
      timing () {
        related_pin : "A1";
        when : "A2&!B";
        sdf_cond : "A2 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("1.35902, 1.40632, 1.50524, 1.71483, 2.15474, 3.06309, 4.90866, 8.61665", \
            "1.37323, 1.42229, 1.52435, 1.73638, 2.17765, 3.08695, 4.93179, 8.63835", \
            "1.3835, 1.43677, 1.54407, 1.76207, 2.20854, 3.12031, 4.96635, 8.67758", \
            "1.3721, 1.43247, 1.54991, 1.78062, 2.23869, 3.15885, 5.0089, 8.72541", \
            "1.33322, 1.40096, 1.53068, 1.77938, 2.25796, 3.19484, 5.05633, 8.77913", \
            "1.30252, 1.3725, 1.50917, 1.77201, 2.27337, 3.23508, 5.11648, 8.85252", \
            "1.31835, 1.38811, 1.52422, 1.78925, 2.29886, 3.27515, 5.17121, 8.91799", \
            "1.36686, 1.43521, 1.56979, 1.83403, 2.34563, 3.32992, 5.23783, 8.99352", \
            "1.52212, 1.5885, 1.72121, 1.98232, 2.49272, 3.48312, 5.40409, 9.17585", \
            "1.71273, 1.77916, 1.91075, 2.16933, 2.67687, 3.66726, 5.59519, 9.37706");
        }
        rise_transition (delay_template) {
          values ("0.700527, 0.757917, 0.871748, 1.10119, 1.55771, 2.47401, 4.30523, 7.97126", \
            "0.701115, 0.758826, 0.873046, 1.1022, 1.55848, 2.47342, 4.30892, 7.99113", \
            "0.703116, 0.76046, 0.875086, 1.10377, 1.5603, 2.47414, 4.30828, 7.99376", \
            "0.704889, 0.762274, 0.87745, 1.10548, 1.56239, 2.47648, 4.30806, 7.97232", \
            "0.708103, 0.764925, 0.880054, 1.10794, 1.56422, 2.47881, 4.3061, 7.99028", \
            "0.710854, 0.767733, 0.88261, 1.11089, 1.56713, 2.48069, 4.31256, 7.9957", \
            "0.712147, 0.76876, 0.882895, 1.11209, 1.56781, 2.48181, 4.31069, 7.99184", \
            "0.713013, 0.769849, 0.884303, 1.1131, 1.56867, 2.48197, 4.31724, 7.99559", \
            "0.714263, 0.771223, 0.885975, 1.11346, 1.5687, 2.48347, 4.30948, 7.99547", \
            "0.714976, 0.771851, 0.885864, 1.11405, 1.56937, 2.48494, 4.31725, 7.99051");
        }
        cell_fall (delay_template) {
          values ("0.824526, 0.83658, 0.869201, 0.952623, 1.14911, 1.57602, 2.4585, 4.24859", \
            "0.830522, 0.843095, 0.876229, 0.960043, 1.15687, 1.58338, 2.46621, 4.25614", \
            "0.841188, 0.854794, 0.88891, 0.973917, 1.17105, 1.59736, 2.4811, 4.27005", \
            "0.85772, 0.87334, 0.910357, 0.997585, 1.19628, 1.62366, 2.50578, 4.29515", \
            "0.880099, 0.899306, 0.941183, 1.03372, 1.23636, 1.66557, 2.54847, 4.34043", \
            "0.910936, 0.935548, 0.985066, 1.08722, 1.29947, 1.73541, 2.62435, 4.41713", \
            "0.957963, 0.98686, 1.04348, 1.15566, 1.37885, 1.82461, 2.7173, 4.51596", \
            "1.03366, 1.06409, 1.12428, 1.24248, 1.47206, 1.92405, 2.82261, 4.62006", \
            "1.21533, 1.24728, 1.31038, 1.43284, 1.67035, 2.13097, 3.03523, 4.83916", \
            "1.40841, 1.44141, 1.5052, 1.63054, 1.87243, 2.33857, 3.24863, 5.05684");
        }
        fall_transition (delay_template) {
          values ("0.346051, 0.371232, 0.422135, 0.524445, 0.730096, 1.14267, 1.96769, 3.64455", \
            "0.345923, 0.371702, 0.422321, 0.524929, 0.729649, 1.14361, 1.9719, 3.62977", \
            "0.346473, 0.372185, 0.422859, 0.525439, 0.730844, 1.14394, 1.97297, 3.64073", \
            "0.347205, 0.37259, 0.424027, 0.525995, 0.732239, 1.14567, 1.9755, 3.63833", \
            "0.348491, 0.374141, 0.425438, 0.527362, 0.733343, 1.14618, 1.97169, 3.64476", \
            "0.350092, 0.375645, 0.426658, 0.529056, 0.735368, 1.1494, 1.97971, 3.63615", \
            "0.351145, 0.376511, 0.427625, 0.53022, 0.735923, 1.14794, 1.98247, 3.64735", \
            "0.351691, 0.377114, 0.428179, 0.530523, 0.736722, 1.14833, 1.97978, 3.64652", \
            "0.35244, 0.378201, 0.429282, 0.531477, 0.736642, 1.15112, 1.98145, 3.64058", \
            "0.35337, 0.378915, 0.429655, 0.532252, 0.737086, 1.14953, 1.98298, 3.65161");
        }
      }
      timing () {
        related_pin : "A2";
        when : "A1&!B";
        sdf_cond : "A1 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("1.26257, 1.31918, 1.43279, 1.66086, 2.12001, 3.04399, 4.89947, 8.6138", \
            "1.26844, 1.32557, 1.43959, 1.66845, 2.12821, 3.05249, 4.90835, 8.62469", \
            "1.2798, 1.33776, 1.45316, 1.6838, 2.14547, 3.07102, 4.92774, 8.64889", \
            "1.2919, 1.35137, 1.46938, 1.70371, 2.16977, 3.09903, 4.95753, 8.68305", \
            "1.30276, 1.36428, 1.48585, 1.72578, 2.19907, 3.13574, 5, 8.72649", \
            "1.32999, 1.39296, 1.51744, 1.7625, 2.24434, 3.19179, 5.06391, 8.79632", \
            "1.37328, 1.43623, 1.56125, 1.80784, 2.29364, 3.24691, 5.12754, 8.86653", \
            "1.43415, 1.49672, 1.62152, 1.86878, 2.35618, 3.31389, 5.19846, 8.93914", \
            "1.59987, 1.66263, 1.78738, 2.03471, 2.52345, 3.48584, 5.37893, 9.12978", \
            "1.79608, 1.85891, 1.98381, 2.23129, 2.72043, 3.6839, 5.58197, 9.33549");
        }
        rise_transition (delay_template) {
          values ("0.794921, 0.851615, 0.967156, 1.19646, 1.65397, 2.56914, 4.39769, 8.08435", \
            "0.79648, 0.853085, 0.968649, 1.19745, 1.655, 2.56984, 4.39974, 8.07754", \
            "0.797817, 0.85566, 0.970341, 1.19937, 1.65746, 2.57135, 4.40361, 8.07914", \
            "0.800423, 0.858538, 0.973208, 1.20259, 1.66088, 2.57418, 4.40676, 8.09255", \
            "0.802804, 0.860912, 0.976013, 1.2051, 1.66137, 2.57905, 4.41302, 8.09021", \
            "0.80452, 0.862649, 0.978332, 1.20682, 1.66488, 2.58065, 4.40348, 8.09573", \
            "0.807039, 0.863574, 0.979037, 1.20735, 1.66456, 2.58094, 4.41486, 8.09559", \
            "0.807277, 0.864042, 0.978343, 1.20816, 1.66601, 2.58324, 4.41211, 8.08259", \
            "0.807842, 0.864962, 0.979586, 1.20929, 1.66823, 2.58273, 4.41387, 8.08653", \
            "0.808789, 0.865914, 0.98057, 1.20894, 1.66535, 2.58037, 4.41522, 8.08796");
        }
        cell_fall (delay_template) {
          values ("0.646853, 0.671291, 0.721872, 0.826691, 1.04307, 1.48469, 2.3768, 4.17128", \
            "0.655171, 0.67994, 0.730514, 0.835399, 1.05184, 1.49328, 2.3856, 4.17769", \
            "0.669889, 0.694804, 0.745932, 0.851039, 1.06756, 1.50906, 2.40122, 4.1938", \
            "0.691655, 0.717218, 0.769118, 0.875261, 1.09261, 1.53465, 2.42711, 4.21999", \
            "0.726058, 0.753062, 0.807243, 0.915933, 1.13533, 1.57849, 2.47127, 4.26809", \
            "0.816539, 0.845961, 0.903884, 1.01789, 1.24256, 1.68979, 2.5843, 4.3803", \
            "0.912405, 0.943247, 1.00378, 1.12147, 1.35073, 1.80159, 2.69843, 4.49688", \
            "1.00957, 1.04134, 1.10344, 1.2236, 1.45627, 1.91075, 2.80976, 4.61091", \
            "1.20452, 1.23717, 1.30116, 1.42467, 1.66218, 2.1224, 3.02566, 4.83166", \
            "1.39999, 1.43354, 1.4985, 1.62417, 1.86528, 2.32983, 3.24015, 5.04327");
        }
        fall_transition (delay_template) {
          values ("0.344687, 0.370015, 0.421011, 0.522771, 0.728205, 1.14189, 1.96938, 3.62714", \
            "0.344686, 0.370282, 0.421056, 0.523301, 0.728932, 1.14185, 1.97053, 3.63677", \
            "0.345472, 0.370901, 0.421748, 0.523781, 0.729726, 1.14177, 1.96912, 3.63119", \
            "0.346539, 0.372017, 0.422431, 0.525398, 0.730528, 1.14403, 1.96783, 3.62896", \
            "0.347848, 0.373351, 0.424278, 0.526879, 0.732171, 1.14617, 1.97714, 3.62765", \
            "0.34951, 0.375142, 0.426131, 0.528802, 0.734283, 1.14781, 1.97894, 3.64349", \
            "0.350573, 0.376158, 0.426933, 0.529689, 0.735539, 1.14918, 1.98008, 3.64785", \
            "0.351359, 0.376786, 0.427967, 0.530294, 0.73558, 1.14952, 1.98172, 3.63574", \
            "0.352258, 0.377724, 0.428686, 0.53124, 0.736631, 1.14721, 1.97684, 3.64461", \
            "0.352603, 0.378377, 0.429219, 0.531486, 0.736823, 1.15161, 1.98164, 3.64407");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b0) || (A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("1.11066, 1.16858, 1.2845, 1.51614, 1.97998, 2.90884, 4.76455, 8.47999", \
            "1.10853, 1.16684, 1.28332, 1.51588, 1.98131, 2.91089, 4.76911, 8.48399", \
            "1.10675, 1.16547, 1.28262, 1.5166, 1.98357, 2.91648, 4.77703, 8.49125", \
            "1.10952, 1.16844, 1.28627, 1.52164, 1.99139, 2.92714, 4.78836, 8.50718", \
            "1.12761, 1.18626, 1.30394, 1.53977, 2.01091, 2.95021, 4.81764, 8.53939", \
            "1.17846, 1.23652, 1.35322, 1.5875, 2.05798, 2.99809, 4.87055, 8.59995", \
            "1.23395, 1.29164, 1.40734, 1.64009, 2.10827, 3.04757, 4.91986, 8.65211", \
            "1.29021, 1.34762, 1.46268, 1.69439, 2.16099, 3.09835, 4.96943, 8.7048", \
            "1.40051, 1.45766, 1.57225, 1.80285, 2.26792, 3.20264, 5.07134, 8.8063", \
            "1.5068, 1.5638, 1.67831, 1.90871, 2.37353, 3.30702, 5.17393, 8.90775");
        }
        rise_transition (delay_template) {
          values ("0.816545, 0.873625, 0.988272, 1.21623, 1.67575, 2.59329, 4.4246, 8.09197", \
            "0.814866, 0.873475, 0.98819, 1.21593, 1.67449, 2.5882, 4.42097, 8.09194", \
            "0.815863, 0.873431, 0.988199, 1.21716, 1.67538, 2.58966, 4.42296, 8.09033", \
            "0.816132, 0.873592, 0.987132, 1.2178, 1.67606, 2.59089, 4.4245, 8.09299", \
            "0.815874, 0.87339, 0.987765, 1.21674, 1.67575, 2.59308, 4.42085, 8.09288", \
            "0.815135, 0.873226, 0.987251, 1.21692, 1.6751, 2.59096, 4.42127, 8.09213", \
            "0.815161, 0.873571, 0.987188, 1.21729, 1.67529, 2.58714, 4.42112, 8.09608", \
            "0.8159, 0.87289, 0.986306, 1.21717, 1.67529, 2.58842, 4.42206, 8.0951", \
            "0.815007, 0.87261, 0.986941, 1.21673, 1.67538, 2.59297, 4.42322, 8.09006", \
            "0.815721, 0.872107, 0.987068, 1.21504, 1.67585, 2.59244, 4.4223, 8.08417");
        }
        cell_fall (delay_template) {
          values ("0.0994082, 0.105122, 0.116385, 0.138389, 0.180844, 0.262346, 0.419545, 0.726632", \
            "0.103504, 0.109214, 0.120465, 0.14245, 0.184876, 0.266364, 0.423535, 0.730625", \
            "0.111827, 0.117521, 0.128744, 0.15065, 0.193039, 0.274492, 0.431655, 0.738725", \
            "0.128759, 0.134384, 0.145508, 0.167299, 0.209549, 0.290909, 0.448047, 0.755127", \
            "0.163751, 0.169148, 0.179931, 0.201174, 0.242968, 0.324024, 0.481105, 0.788188", \
            "0.232812, 0.238792, 0.250184, 0.27117, 0.31135, 0.391183, 0.547568, 0.854579", \
            "0.287578, 0.294924, 0.308928, 0.334848, 0.380137, 0.459252, 0.614866, 0.92134", \
            "0.33258, 0.341155, 0.357456, 0.387567, 0.440343, 0.527598, 0.682151, 0.988392", \
            "0.404886, 0.415499, 0.435778, 0.473202, 0.538854, 0.647536, 0.817421, 1.12221", \
            "0.462061, 0.474497, 0.498134, 0.541785, 0.618913, 0.745756, 0.944737, 1.25675");
        }
        fall_transition (delay_template) {
          values ("0.116726, 0.123719, 0.137563, 0.164804, 0.218206, 0.323036, 0.530667, 0.94446", \
            "0.116453, 0.123441, 0.137258, 0.164519, 0.217913, 0.322834, 0.530265, 0.944399", \
            "0.11592, 0.122912, 0.136768, 0.164006, 0.217539, 0.322555, 0.529959, 0.943456", \
            "0.114822, 0.12185, 0.135725, 0.16309, 0.216722, 0.321855, 0.529821, 0.943449", \
            "0.12013, 0.126123, 0.138272, 0.163271, 0.215193, 0.320873, 0.529434, 0.943165", \
            "0.149743, 0.154364, 0.163758, 0.183851, 0.22722, 0.322615, 0.527958, 0.943607", \
            "0.184687, 0.189614, 0.199248, 0.21705, 0.254335, 0.33923, 0.529665, 0.943062", \
            "0.215514, 0.221156, 0.232109, 0.252311, 0.288725, 0.365359, 0.542424, 0.942877", \
            "0.269955, 0.276742, 0.289983, 0.314411, 0.358339, 0.432987, 0.588282, 0.954706", \
            "0.318487, 0.326462, 0.341523, 0.369753, 0.419946, 0.505132, 0.651756, 0.987916");
        }
      }
    }
  }
}
