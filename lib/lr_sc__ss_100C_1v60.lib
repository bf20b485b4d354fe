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
      capacitance : 0.00551541;
      rise_capacitance : 0.00554594;
      fall_capacitance : 0.00548488;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00497215;
      rise_capacitance : 0.0049802;
      fall_capacitance : 0.0049641;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00220178;
      rise_capacitance : 0.00219787;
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
          values ("0.0317488, 0.0318673, 0.0322047, 0.0331272, 0.0353972, 0.0405034, 0.0512268, 0.0729482", \
            "0.0318577, 0.0320137, 0.0323927, 0.0333539, 0.0356379, 0.0407391, 0.0514963, 0.073214", \
            "0.031715, 0.031945, 0.0324279, 0.0334902, 0.0358591, 0.0410038, 0.0517423, 0.0735802", \
            "0.0308976, 0.0312726, 0.0319616, 0.0332769, 0.0358648, 0.0411601, 0.0519499, 0.0738254", \
            "0.0291408, 0.0296721, 0.0306243, 0.0323281, 0.0353279, 0.0409489, 0.0519654, 0.073979", \
            "0.0268264, 0.0274192, 0.0285388, 0.030549, 0.0340575, 0.0401938, 0.0516262, 0.0739108", \
            "0.0255897, 0.0261812, 0.0272987, 0.0293778, 0.0330781, 0.0395484, 0.0512727, 0.0737854", \
            "0.0250738, 0.0256485, 0.0267461, 0.0288162, 0.0325818, 0.0392303, 0.0512051, 0.073909", \
            "0.0253431, 0.0258766, 0.0269464, 0.0289828, 0.0327551, 0.0395569, 0.0518277, 0.0748604", \
            "0.0263844, 0.0269355, 0.0279871, 0.0299808, 0.0337087, 0.0405435, 0.0529866, 0.0762681");
        }
        fall_power (energy_template) {
          values ("0.0362621, 0.0358859, 0.0356803, 0.0365511, 0.0402546, 0.0498667, 0.0709911, 0.114281", \
            "0.0363958, 0.0360451, 0.035884, 0.0367599, 0.040467, 0.0500706, 0.0711281, 0.114576", \
            "0.0365393, 0.0362645, 0.0361562, 0.0370849, 0.0408038, 0.0503787, 0.0714615, 0.114866", \
            "0.0365233, 0.0363747, 0.0364224, 0.0374833, 0.0412609, 0.0508631, 0.071877, 0.115274", \
            "0.035875, 0.0359561, 0.0363115, 0.0376907, 0.0416913, 0.0513924, 0.0724068, 0.115922", \
            "0.0339478, 0.0343515, 0.0352379, 0.0372396, 0.0418372, 0.051945, 0.0732548, 0.116856", \
            "0.0330827, 0.033782, 0.0351216, 0.0377838, 0.0430709, 0.0537684, 0.0753836, 0.119214", \
            "0.0340947, 0.0349191, 0.0364809, 0.039513, 0.0452156, 0.0562863, 0.078193, 0.122072", \
            "0.0380161, 0.0389479, 0.0407368, 0.0440505, 0.0502612, 0.0618573, 0.0841036, 0.128285", \
            "0.0427252, 0.043699, 0.0455893, 0.0490718, 0.0555923, 0.067525, 0.0901211, 0.134476");
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1&!B";
        rise_power (energy_template) {
          values ("0.0291608, 0.0294941, 0.0301646, 0.0315258, 0.0342449, 0.0397062, 0.0506867, 0.0725644", \
            "0.0290817, 0.0294227, 0.0301019, 0.0314623, 0.0341967, 0.0396619, 0.05065, 0.0725445", \
            "0.0289714, 0.0293279, 0.0300256, 0.0314141, 0.0341751, 0.0396648, 0.0506404, 0.0726404", \
            "0.028676, 0.0290642, 0.0298077, 0.0312576, 0.0340959, 0.0396483, 0.050667, 0.0727298", \
            "0.0280403, 0.028456, 0.0292722, 0.0308324, 0.0338012, 0.0394861, 0.0506139, 0.0727004", \
            "0.0270532, 0.0275067, 0.0283824, 0.0300533, 0.0331971, 0.0391095, 0.0503931, 0.0726455", \
            "0.0264623, 0.0269185, 0.0278058, 0.0295135, 0.0327487, 0.0387753, 0.0502431, 0.0725718", \
            "0.0262507, 0.0266972, 0.0275929, 0.0293162, 0.0325984, 0.0387217, 0.0502617, 0.0726855", \
            "0.026778, 0.0272359, 0.0281329, 0.0298741, 0.0331987, 0.0394338, 0.051175, 0.0737518", \
            "0.0279497, 0.0284213, 0.0293255, 0.0310871, 0.0344302, 0.0407282, 0.0525866, 0.0753006");
        }
        fall_power (energy_template) {
          values ("0.0246766, 0.025154, 0.0262108, 0.0285252, 0.0335909, 0.0442364, 0.0659309, 0.109696", \
            "0.0248907, 0.0253804, 0.0264364, 0.0287541, 0.0338106, 0.0444301, 0.0661821, 0.109786", \
            "0.025226, 0.0257242, 0.0267882, 0.0291191, 0.0341745, 0.0447735, 0.0664846, 0.110232", \
            "0.0255935, 0.0261283, 0.0272323, 0.029604, 0.03467, 0.0452992, 0.0669845, 0.110656", \
            "0.0260273, 0.0266396, 0.0278716, 0.0303733, 0.0355493, 0.0462093, 0.0679261, 0.111765", \
            "0.028517, 0.0292735, 0.0307266, 0.0335302, 0.0389866, 0.0498389, 0.0715964, 0.115394", \
            "0.0314748, 0.0323281, 0.0339473, 0.0369705, 0.0426958, 0.0537499, 0.0756465, 0.11953", \
            "0.0345585, 0.0354721, 0.0371983, 0.0403932, 0.0463283, 0.0575847, 0.0795989, 0.123605", \
            "0.0408185, 0.041805, 0.0436751, 0.0471, 0.0533556, 0.0649638, 0.0872121, 0.131461", \
            "0.0471355, 0.0481828, 0.0501348, 0.0537394, 0.0602409, 0.0721305, 0.0947369, 0.138892");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        rise_power (energy_template) {
          values ("0.0234029, 0.0237559, 0.0244631, 0.0258701, 0.0286552, 0.0341923, 0.0451612, 0.0670629", \
            "0.0232668, 0.023629, 0.0243463, 0.0257679, 0.028584, 0.0341437, 0.0451482, 0.0670491", \
            "0.0230423, 0.0234106, 0.024144, 0.0255934, 0.0284467, 0.0340608, 0.0451084, 0.067016", \
            "0.0227146, 0.023089, 0.0238351, 0.0253066, 0.0282106, 0.0338967, 0.0449655, 0.0669467", \
            "0.0223211, 0.0226898, 0.0234314, 0.0249119, 0.0278468, 0.0335899, 0.0447857, 0.0668558", \
            "0.02196, 0.0223182, 0.0230392, 0.024494, 0.0274121, 0.0331835, 0.0444784, 0.0666666", \
            "0.0218095, 0.0221576, 0.022861, 0.0242902, 0.027166, 0.0329228, 0.0442435, 0.0664816", \
            "0.0217266, 0.0220721, 0.0227636, 0.0241709, 0.0270197, 0.0327517, 0.0440336, 0.0663532", \
            "0.0216208, 0.021961, 0.0226463, 0.0240315, 0.0268591, 0.0325431, 0.0437979, 0.0661711", \
            "0.0215322, 0.0218632, 0.0225435, 0.0239252, 0.0267432, 0.0324298, 0.0436474, 0.0660852");
        }
        fall_power (energy_template) {
          values ("0.0100008, 0.0100259, 0.0100695, 0.010142, 0.010254, 0.010414, 0.0106137, 0.0108383", \
            "0.00997332, 0.0099998, 0.0100434, 0.010116, 0.0102292, 0.01039, 0.0105903, 0.0108159", \
            "0.00993551, 0.00996184, 0.0100068, 0.0100795, 0.010194, 0.0103547, 0.0105577, 0.0107815", \
            "0.00988429, 0.0099099, 0.00995586, 0.0100308, 0.010147, 0.0103118, 0.0105159, 0.0107431", \
            "0.00982106, 0.00984642, 0.009894, 0.00996901, 0.0100876, 0.0102561, 0.0104675, 0.0106993", \
            "0.00974306, 0.00977054, 0.00981994, 0.00990211, 0.0100239, 0.010198, 0.0104113, 0.0106514", \
            "0.0096979, 0.00972753, 0.00977633, 0.00985743, 0.00998487, 0.0101651, 0.0103859, 0.0106263", \
            "0.00966197, 0.00969039, 0.0097404, 0.00982607, 0.00995771, 0.0101407, 0.0103662, 0.0106114", \
            "0.00962464, 0.00965308, 0.00970273, 0.00978818, 0.00992393, 0.010114, 0.0103412, 0.0105894", \
            "0.00961938, 0.00964839, 0.00969594, 0.00977656, 0.00991046, 0.0101, 0.0103314, 0.0105823");
        }
      }
      timing () {
        related_pin : "A1";
        when : "A2&!B";
        sdf_cond : "A2 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("1.3646, 1.41166, 1.51014, 1.71924, 2.15868, 3.06667, 4.91196, 8.61765", \
            "1.37886, 1.42794, 1.5293, 1.74092, 2.18167, 3.09023, 4.93718, 8.64369", \
            "1.38896, 1.44199, 1.54892, 1.76656, 2.21256, 3.12399, 4.97019, 8.68273", \
            "1.37662, 1.43727, 1.55447, 1.78493, 2.24267, 3.16254, 5.01207, 8.72891", \
            "1.33735, 1.40495, 1.53474, 1.78347, 2.26172, 3.19849, 5.05967, 8.78238", \
            "1.30557, 1.37555, 1.51238, 1.77532, 2.27688, 3.23827, 5.11993, 8.85587", \
            "1.32096, 1.39063, 1.52695, 1.79219, 2.30182, 3.27854, 5.17426, 8.9212", \
            "1.36924, 1.43762, 1.57238, 1.83665, 2.34846, 3.33296, 5.24031, 8.99662", \
            "1.52413, 1.59072, 1.72356, 1.98468, 2.49518, 3.48607, 5.40677, 9.17893", \
            "1.71463, 1.78128, 1.91286, 2.17154, 2.67921, 3.66959, 5.59802, 9.38173");
        }
        rise_transition (delay_template) {
          values ("0.700817, 0.758176, 0.872094, 1.10098, 1.55802, 2.47454, 4.30389, 7.97247", \
            "0.70139, 0.758614, 0.872971, 1.10192, 1.55913, 2.47226, 4.31226, 7.97865", \
            "0.703467, 0.760708, 0.874366, 1.10407, 1.56095, 2.47388, 4.30669, 7.99291", \
            "0.705269, 0.762738, 0.877154, 1.10586, 1.56271, 2.47636, 4.30793, 7.97537", \
            "0.708348, 0.765252, 0.88043, 1.10829, 1.56526, 2.47946, 4.30792, 7.98907", \
            "0.710513, 0.767349, 0.882765, 1.11102, 1.56809, 2.48174, 4.3135, 7.99835", \
            "0.711603, 0.769123, 0.88335, 1.11225, 1.56856, 2.48301, 4.31165, 7.99092", \
            "0.71328, 0.770567, 0.884578, 1.1131, 1.56877, 2.4811, 4.31476, 7.99587", \
            "0.714495, 0.771237, 0.886105, 1.11411, 1.56999, 2.48486, 4.31368, 7.99623", \
            "0.715465, 0.77207, 0.886779, 1.11504, 1.5701, 2.48527, 4.31771, 8.00277");
        }
        cell_fall (delay_template) {
          values ("0.82848, 0.840264, 0.872141, 0.955291, 1.15137, 1.57766, 2.46104, 4.24801", \
            "0.834408, 0.846684, 0.879367, 0.962746, 1.15909, 1.58537, 2.46791, 4.25768", \
            "0.844847, 0.858385, 0.892046, 0.976535, 1.17335, 1.5994, 2.48279, 4.27174", \
            "0.86116, 0.876853, 0.913184, 1.00009, 1.19831, 1.62529, 2.50758, 4.29676", \
            "0.88334, 0.902616, 0.943909, 1.03627, 1.23843, 1.66757, 2.55013, 4.34197", \
            "0.914133, 0.93833, 0.987762, 1.08979, 1.30162, 1.73742, 2.62533, 4.41875", \
            "0.960287, 0.989019, 1.04547, 1.15782, 1.38065, 1.82639, 2.7194, 4.51729", \
            "1.03589, 1.0665, 1.1264, 1.24448, 1.47392, 1.92583, 2.82421, 4.62251", \
            "1.21694, 1.24915, 1.31234, 1.43467, 1.67213, 2.13257, 3.03615, 4.84039", \
            "1.4103, 1.44308, 1.5077, 1.63241, 1.87461, 2.34044, 3.25015, 5.05706");
        }
        fall_transition (delay_template) {
          values ("0.346216, 0.371725, 0.422278, 0.524879, 0.730023, 1.14288, 1.9699, 3.64145", \
            "0.346333, 0.371889, 0.42249, 0.524996, 0.729886, 1.14397, 1.97159, 3.63106", \
            "0.346869, 0.372077, 0.423195, 0.525614, 0.731059, 1.14288, 1.97293, 3.63806", \
            "0.347691, 0.373059, 0.424208, 0.526423, 0.732428, 1.14521, 1.96991, 3.63766", \
            "0.348872, 0.374081, 0.425547, 0.527378, 0.733832, 1.14671, 1.9709, 3.64554", \
            "0.350354, 0.375785, 0.42672, 0.529451, 0.735067, 1.1484, 1.97794, 3.6357", \
            "0.351374, 0.376499, 0.427875, 0.530346, 0.735624, 1.14798, 1.98017, 3.64922", \
            "0.35148, 0.377176, 0.428312, 0.530712, 0.736831, 1.14791, 1.98136, 3.64573", \
            "0.352814, 0.378378, 0.42949, 0.531885, 0.736612, 1.15117, 1.98388, 3.6372", \
            "0.353501, 0.378806, 0.42956, 0.532139, 0.737679, 1.14898, 1.98312, 3.64455");
        }
      }
      timing () {
        related_pin : "A2";
        when : "A1&!B";
        sdf_cond : "A1 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("1.26133, 1.31813, 1.43163, 1.65987, 2.11901, 3.04288, 4.89859, 8.61292", \
            "1.26732, 1.32441, 1.43858, 1.6674, 2.12719, 3.05138, 4.90744, 8.6238", \
            "1.27882, 1.33673, 1.45221, 1.68279, 2.14458, 3.07013, 4.92668, 8.64799", \
            "1.29095, 1.35042, 1.46836, 1.70275, 2.16882, 3.09811, 4.95691, 8.68216", \
            "1.30199, 1.36351, 1.4851, 1.72489, 2.19822, 3.13452, 4.99914, 8.72552", \
            "1.32944, 1.39236, 1.51683, 1.76193, 2.24359, 3.19098, 5.06279, 8.79823", \
            "1.37278, 1.43576, 1.56053, 1.80724, 2.29297, 3.24593, 5.12675, 8.86475", \
            "1.43366, 1.49631, 1.6211, 1.86833, 2.35558, 3.31315, 5.19749, 8.93832", \
            "1.59956, 1.66221, 1.78697, 2.03427, 2.52296, 3.48489, 5.37808, 9.1263", \
            "1.79569, 1.85851, 1.98339, 2.23089, 2.71993, 3.68361, 5.58168, 9.33632");
        }
        rise_transition (delay_template) {
          values ("0.794839, 0.852495, 0.966805, 1.19676, 1.65417, 2.56885, 4.39834, 8.08456", \
            "0.796223, 0.854267, 0.968986, 1.19743, 1.65531, 2.56973, 4.40005, 8.07767", \
            "0.798226, 0.856233, 0.970883, 1.19961, 1.65745, 2.57084, 4.40148, 8.07931", \
            "0.801065, 0.859034, 0.973581, 1.20304, 1.66117, 2.57448, 4.4079, 8.09298", \
            "0.80294, 0.860984, 0.97675, 1.20481, 1.66171, 2.57815, 4.4133, 8.08988", \
            "0.804834, 0.862975, 0.978661, 1.20693, 1.66519, 2.58203, 4.40591, 8.09475", \
            "0.806716, 0.864244, 0.978873, 1.20675, 1.66503, 2.57844, 4.4151, 8.09604", \
            "0.807425, 0.865131, 0.978849, 1.2079, 1.66637, 2.58354, 4.40902, 8.08277", \
            "0.808034, 0.865273, 0.979509, 1.20947, 1.66857, 2.58183, 4.41657, 8.07922", \
            "0.808193, 0.866042, 0.980443, 1.20971, 1.66677, 2.58398, 4.4156, 8.09642");
        }
        cell_fall (delay_template) {
          values ("0.645964, 0.670476, 0.721218, 0.825912, 1.04234, 1.4842, 2.37629, 4.17091", \
            "0.654316, 0.679104, 0.729927, 0.834762, 1.05119, 1.49283, 2.38561, 4.17733", \
            "0.669018, 0.694042, 0.745113, 0.850391, 1.067, 1.50836, 2.40106, 4.19535", \
            "0.690786, 0.716491, 0.768385, 0.874656, 1.09182, 1.53413, 2.42641, 4.21925", \
            "0.72525, 0.752287, 0.806521, 0.91529, 1.13479, 1.57804, 2.47118, 4.26765", \
            "0.815809, 0.84525, 0.903208, 1.01727, 1.242, 1.68929, 2.58389, 4.37988", \
            "0.911754, 0.942689, 1.00322, 1.12088, 1.35019, 1.80116, 2.69797, 4.49644", \
            "1.00895, 1.04069, 1.10283, 1.22303, 1.45573, 1.91031, 2.80966, 4.61049", \
            "1.20391, 1.23665, 1.30064, 1.42413, 1.66166, 2.12184, 3.02524, 4.83124", \
            "1.39947, 1.43296, 1.49795, 1.62365, 1.8647, 2.32938, 3.23966, 5.04287");
        }
        fall_transition (delay_template) {
          values ("0.344869, 0.370174, 0.421102, 0.523051, 0.728502, 1.14207, 1.97069, 3.63163", \
            "0.344912, 0.370431, 0.421486, 0.523758, 0.728883, 1.1423, 1.96863, 3.63881", \
            "0.345302, 0.37107, 0.421942, 0.523941, 0.729417, 1.14244, 1.97025, 3.64146", \
            "0.346747, 0.372011, 0.422602, 0.5255, 0.730337, 1.14426, 1.97508, 3.63979", \
            "0.348199, 0.373604, 0.424436, 0.52701, 0.732297, 1.14624, 1.97345, 3.62807", \
            "0.34963, 0.375298, 0.42619, 0.528892, 0.734455, 1.14794, 1.97869, 3.64358", \
            "0.350722, 0.376321, 0.427237, 0.529814, 0.735686, 1.14928, 1.97992, 3.648", \
            "0.351557, 0.376862, 0.427892, 0.530442, 0.735783, 1.14964, 1.98032, 3.63601", \
            "0.352358, 0.377913, 0.42872, 0.531377, 0.736806, 1.15011, 1.97699, 3.64472", \
            "0.35282, 0.3786, 0.429376, 0.531648, 0.737087, 1.15184, 1.98188, 3.64404");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b0) || (A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("1.11097, 1.16888, 1.28481, 1.51645, 1.98029, 2.90916, 4.76485, 8.4803", \
            "1.10884, 1.16715, 1.28363, 1.51619, 1.98162, 2.9112, 4.76944, 8.48429", \
            "1.10707, 1.16579, 1.28293, 1.51691, 1.98388, 2.91679, 4.77733, 8.49156", \
            "1.10983, 1.16875, 1.28659, 1.52195, 1.9917, 2.92806, 4.78868, 8.50749", \
            "1.12792, 1.18661, 1.30426, 1.54009, 2.01123, 2.95037, 4.81798, 8.53977", \
            "1.17877, 1.23683, 1.35351, 1.5878, 2.0583, 2.99839, 4.87091, 8.60018", \
            "1.23426, 1.29194, 1.40764, 1.64041, 2.10865, 3.04789, 4.92016, 8.65242", \
            "1.29052, 1.34793, 1.463, 1.69469, 2.1613, 3.09866, 4.96974, 8.70493", \
            "1.40083, 1.45798, 1.57254, 1.80316, 2.26821, 3.20295, 5.07164, 8.80659", \
            "1.50711, 1.56411, 1.67861, 1.90902, 2.37342, 3.30797, 5.17419, 8.91156");
        }
        rise_transition (delay_template) {
          values ("0.816845, 0.873938, 0.988576, 1.21656, 1.67606, 2.5936, 4.42491, 8.09227", \
            "0.815158, 0.873781, 0.988465, 1.21623, 1.67499, 2.58859, 4.42136, 8.09223", \
            "0.816152, 0.873744, 0.9885, 1.21745, 1.67567, 2.58997, 4.42325, 8.09063", \
            "0.816436, 0.873845, 0.987434, 1.2181, 1.67632, 2.59375, 4.42477, 8.09341", \
            "0.816148, 0.873815, 0.988062, 1.21702, 1.67604, 2.59283, 4.42124, 8.0878", \
            "0.815471, 0.873578, 0.988047, 1.21738, 1.67552, 2.59116, 4.42174, 8.0927", \
            "0.815481, 0.873863, 0.987379, 1.21755, 1.67581, 2.58749, 4.4214, 8.09638", \
            "0.816189, 0.873175, 0.988307, 1.2176, 1.67559, 2.5887, 4.42238, 8.09648", \
            "0.815279, 0.873021, 0.987224, 1.21708, 1.675, 2.59327, 4.42342, 8.09012", \
            "0.816015, 0.872516, 0.987364, 1.21536, 1.67534, 2.59158, 4.42227, 8.09301");
        }
        cell_fall (delay_template) {
          values ("0.0994381, 0.105152, 0.116414, 0.138418, 0.180871, 0.262372, 0.41957, 0.726657", \
            "0.103528, 0.109243, 0.120494, 0.142478, 0.184903, 0.26639, 0.42356, 0.73065", \
            "0.111856, 0.11755, 0.128773, 0.150678, 0.193066, 0.274518, 0.431681, 0.73875", \
            "0.128788, 0.134413, 0.145536, 0.167327, 0.209576, 0.290935, 0.448072, 0.755152", \
            "0.163778, 0.169176, 0.179959, 0.201201, 0.242995, 0.32405, 0.48113, 0.788213", \
            "0.232843, 0.238823, 0.250212, 0.271196, 0.311376, 0.391209, 0.547593, 0.854604", \
            "0.287617, 0.294961, 0.308963, 0.33488, 0.380164, 0.459277, 0.614891, 0.921365", \
            "0.332625, 0.341199, 0.357497, 0.387604, 0.440375, 0.527624, 0.682176, 0.988417", \
            "0.404943, 0.415554, 0.435829, 0.473249, 0.538893, 0.647568, 0.817446, 1.12223", \
            "0.462127, 0.474561, 0.498194, 0.541839, 0.618959, 0.745793, 0.944765, 1.25678");
        }
        fall_transition (delay_template) {
          values ("0.116762, 0.123757, 0.137598, 0.16484, 0.218242, 0.32307, 0.530712, 0.944495", \
            "0.11649, 0.123476, 0.137295, 0.164555, 0.217949, 0.322811, 0.530299, 0.944434", \
            "0.115953, 0.122957, 0.136807, 0.16406, 0.217575, 0.322588, 0.529996, 0.943562", \
            "0.11486, 0.121888, 0.135781, 0.16314, 0.216751, 0.321968, 0.529862, 0.943501", \
            "0.120159, 0.126159, 0.138303, 0.163287, 0.215233, 0.32096, 0.529257, 0.943183", \
            "0.149865, 0.154375, 0.16378, 0.18386, 0.227289, 0.322628, 0.528383, 0.94364", \
            "0.184734, 0.189673, 0.199276, 0.217037, 0.254368, 0.339287, 0.529936, 0.943088", \
            "0.215591, 0.221239, 0.231974, 0.25231, 0.288841, 0.365346, 0.542833, 0.942913", \
            "0.269939, 0.276836, 0.290015, 0.314323, 0.358307, 0.432846, 0.588355, 0.955085", \
            "0.318538, 0.326496, 0.341556, 0.369529, 0.419989, 0.505155, 0.651786, 0.988091");
        }
      }
    }
  }
}
