/* Written by `lucidrows characterise --corner ss_100C_1v60` from the netlists of `signoff extract`; do not edit. */
/* Every table is taken from a settled operating point. When the same input had its opposite edge less
   than 16 ns earlier, a delay can exceed its table by more than 5% or 2 ps. The worst cases are
   lr_sc__staoi21_1 from A1, 7.4% slower with Y rising (20 ps, 0.5 fF) and 7.1% with Y falling (480 ps,
   0.5 fF), and from A2 with Y falling, 5.2% slower (320 ps, 0.5 fF), 4.2 ns after that edge. Every
   other arc stays within 4.7% once the edges are 4 ns plus 400 ns/pF of load apart. See
   doc/datasheet.rst. */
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
    leakage_power () { when : "!A1&!A2&B"; value : 0.0994165; }
    leakage_power () { when : "!A1&A2&!B"; value : 0.216894; }
    leakage_power () { when : "!A1&A2&B"; value : 0.100699; }
    leakage_power () { when : "A1&!A2&!B"; value : 0.222088; }
    leakage_power () { when : "A1&!A2&B"; value : 0.100647; }
    leakage_power () { when : "A1&A2&!B"; value : 0.14226; }
    leakage_power () { when : "A1&A2&B"; value : 0.0754956; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00515895;
      rise_capacitance : 0.00516356;
      fall_capacitance : 0.00515434;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00450181;
      rise_capacitance : 0.00452287;
      fall_capacitance : 0.00448076;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00221537;
      rise_capacitance : 0.00221164;
      fall_capacitance : 0.0022191;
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
          values ("0.0275525, 0.0278125, 0.0283713, 0.0295752, 0.0321328, 0.0374802, 0.0483482, 0.070293", \
            "0.0276024, 0.027891, 0.028486, 0.0297245, 0.0323087, 0.0376567, 0.0485364, 0.0704219", \
            "0.0274577, 0.0277985, 0.0284671, 0.0297926, 0.0324516, 0.0378383, 0.048742, 0.0706677", \
            "0.026847, 0.027281, 0.0280834, 0.0295849, 0.0324158, 0.0379259, 0.0489027, 0.0709161", \
            "0.0255875, 0.026109, 0.0270746, 0.0288252, 0.0319586, 0.0377402, 0.0488773, 0.0710382", \
            "0.0238999, 0.0244497, 0.0255117, 0.0274595, 0.0309327, 0.0371305, 0.0485885, 0.0709073", \
            "0.0229747, 0.0235205, 0.0245673, 0.0265479, 0.0301548, 0.03657, 0.0483089, 0.0708427", \
            "0.0226088, 0.0231341, 0.0241598, 0.0261265, 0.0297656, 0.0363251, 0.048249, 0.0709398", \
            "0.0229719, 0.0234857, 0.0244963, 0.0264363, 0.0300802, 0.0367524, 0.0489195, 0.071879", \
            "0.0240411, 0.024555, 0.0255704, 0.0275012, 0.0311361, 0.0378424, 0.0501704, 0.073234");
        }
        fall_power (energy_template) {
          values ("0.0296085, 0.029777, 0.0303635, 0.0321436, 0.036694, 0.0468999, 0.0683485, 0.111864", \
            "0.0297875, 0.0299863, 0.0305851, 0.0323712, 0.0369101, 0.047104, 0.0685462, 0.112049", \
            "0.0300606, 0.0302864, 0.030915, 0.0327233, 0.0372673, 0.0474626, 0.0688855, 0.112392", \
            "0.0302941, 0.0305795, 0.0312893, 0.0331747, 0.0377472, 0.0479639, 0.0693665, 0.112901", \
            "0.0300783, 0.0305062, 0.0314107, 0.0334964, 0.0382329, 0.0485095, 0.0699278, 0.113565", \
            "0.0289664, 0.029611, 0.0308803, 0.0334291, 0.0386389, 0.0492788, 0.0709712, 0.114857", \
            "0.0292, 0.0300356, 0.0316027, 0.0345783, 0.0402587, 0.0513431, 0.0733003, 0.117262", \
            "0.0307592, 0.0316578, 0.0333855, 0.0366197, 0.0426078, 0.0539468, 0.0761389, 0.120298", \
            "0.0351224, 0.0361049, 0.0379523, 0.041479, 0.0478586, 0.0596503, 0.0821453, 0.126546", \
            "0.0399839, 0.0410114, 0.0429281, 0.0466021, 0.0532422, 0.0653541, 0.088153, 0.132715");
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1&!B";
        rise_power (energy_template) {
          values ("0.0261418, 0.0264885, 0.0271792, 0.0285659, 0.0313203, 0.0368284, 0.0478096, 0.0697001", \
            "0.0260721, 0.0264217, 0.0271194, 0.0285142, 0.0312716, 0.0367834, 0.0477826, 0.0697787", \
            "0.0259754, 0.0263374, 0.0270483, 0.0284597, 0.0312472, 0.036775, 0.0477928, 0.0697953", \
            "0.02574, 0.0261212, 0.0268674, 0.0283263, 0.0311768, 0.0367564, 0.0478011, 0.0698209", \
            "0.0252271, 0.0256347, 0.0264318, 0.0279752, 0.0309276, 0.0366079, 0.0477519, 0.0698172", \
            "0.0244303, 0.0248619, 0.0257073, 0.027336, 0.03043, 0.0362805, 0.0475519, 0.0697774", \
            "0.0239701, 0.0244083, 0.0252668, 0.0269216, 0.0300795, 0.0360526, 0.0474516, 0.0697121", \
            "0.0238848, 0.0243189, 0.0251823, 0.0268516, 0.0300479, 0.0360981, 0.047604, 0.0699501", \
            "0.0245615, 0.0249987, 0.0258732, 0.0275645, 0.0308228, 0.0369715, 0.0486421, 0.071146", \
            "0.0257897, 0.0262498, 0.0271437, 0.0288544, 0.0321289, 0.0383444, 0.0501032, 0.0727241");
        }
        fall_power (energy_template) {
          values ("0.020961, 0.0216045, 0.0229205, 0.0255761, 0.030991, 0.0419394, 0.0638812, 0.107652", \
            "0.0211052, 0.0217652, 0.0230797, 0.0257444, 0.0311621, 0.0421158, 0.0640635, 0.107954", \
            "0.0213323, 0.0219975, 0.0233297, 0.0260179, 0.0314527, 0.0423906, 0.064327, 0.108138", \
            "0.0215783, 0.0222731, 0.0236427, 0.0263751, 0.031835, 0.0428174, 0.0647696, 0.108587", \
            "0.0219647, 0.0227156, 0.0241873, 0.0270281, 0.0325874, 0.0436397, 0.0655454, 0.109535", \
            "0.0245286, 0.0253934, 0.027028, 0.0301123, 0.0359266, 0.0471612, 0.0692064, 0.113326", \
            "0.0276076, 0.0285445, 0.0303175, 0.0335753, 0.0396119, 0.0510141, 0.073284, 0.117307", \
            "0.0307531, 0.0317409, 0.0335891, 0.0370068, 0.0432249, 0.0548123, 0.0772206, 0.121384", \
            "0.0369636, 0.0380463, 0.0400681, 0.0437149, 0.0502381, 0.0621645, 0.0848007, 0.129039", \
            "0.0431559, 0.04432, 0.0464546, 0.0503164, 0.0571142, 0.0693299, 0.0921289, 0.136588");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        rise_power (energy_template) {
          values ("0.0223472, 0.0227029, 0.0234141, 0.0248156, 0.0276085, 0.0331441, 0.0441286, 0.0660048", \
            "0.0222116, 0.0225706, 0.0232943, 0.0247143, 0.0275319, 0.033101, 0.0441018, 0.0659793", \
            "0.0219797, 0.022354, 0.0230874, 0.0245322, 0.0273893, 0.0329964, 0.0440504, 0.0659645", \
            "0.0216495, 0.0220238, 0.0227649, 0.024244, 0.0271411, 0.032827, 0.0439298, 0.0658998", \
            "0.0212452, 0.0216148, 0.0223571, 0.0238451, 0.0267739, 0.0325433, 0.0437225, 0.0657894", \
            "0.0208877, 0.0212461, 0.0219647, 0.023413, 0.0263275, 0.0321245, 0.0433866, 0.0655952", \
            "0.0207393, 0.0210846, 0.0217837, 0.0232096, 0.0260875, 0.0318655, 0.0431489, 0.0654334", \
            "0.0206559, 0.0209987, 0.0216838, 0.0230913, 0.0259348, 0.0316738, 0.0429719, 0.0653386", \
            "0.0205559, 0.0208884, 0.0215648, 0.02295, 0.0257638, 0.031461, 0.0427277, 0.0651596", \
            "0.0204594, 0.0207895, 0.0214601, 0.0228429, 0.0256466, 0.0313287, 0.0425577, 0.0649663");
        }
        fall_power (energy_template) {
          values ("0.0100988, 0.010125, 0.0101691, 0.0102409, 0.0103534, 0.0105144, 0.0107141, 0.0109385", \
            "0.0100715, 0.0100982, 0.0101427, 0.0102148, 0.0103292, 0.0104893, 0.0106903, 0.0109162", \
            "0.0100349, 0.0100595, 0.0101049, 0.0101781, 0.0102934, 0.0104552, 0.0106566, 0.0108827", \
            "0.00998209, 0.0100091, 0.0100539, 0.0101286, 0.0102457, 0.0104117, 0.0106159, 0.0108445", \
            "0.00991838, 0.00994481, 0.00999125, 0.0100669, 0.010186, 0.0103559, 0.0105677, 0.0108008", \
            "0.00984023, 0.00986756, 0.0099157, 0.00999887, 0.010123, 0.0102975, 0.010511, 0.0107526", \
            "0.00979335, 0.00982186, 0.00987217, 0.00995485, 0.0100833, 0.0102644, 0.0104848, 0.0107274", \
            "0.00975541, 0.0097878, 0.00983697, 0.00992321, 0.0100549, 0.0102386, 0.0104652, 0.0107125", \
            "0.00971659, 0.00974593, 0.00979748, 0.00988471, 0.0100205, 0.0102112, 0.01044, 0.0106904", \
            "0.00971176, 0.00974337, 0.00979002, 0.00987409, 0.0100062, 0.0101988, 0.0104303, 0.0106827");
        }
      }
      timing () {
        related_pin : "A1";
        when : "A2&!B";
        sdf_cond : "A2 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("1.20569, 1.25929, 1.36801, 1.58951, 2.04114, 2.95901, 4.81039, 8.52452", \
            "1.21661, 1.27178, 1.38258, 1.60654, 2.06009, 2.9789, 4.8303, 8.54458", \
            "1.22496, 1.28307, 1.39797, 1.62672, 2.0851, 3.0068, 4.85936, 8.57653", \
            "1.22128, 1.28378, 1.40571, 1.64368, 2.11149, 3.04038, 4.89699, 8.61854", \
            "1.20366, 1.27034, 1.4, 1.65018, 2.13299, 3.07576, 4.94195, 8.67129", \
            "1.19969, 1.26745, 1.40103, 1.6602, 2.15871, 3.12101, 5.00364, 8.74045", \
            "1.2291, 1.29638, 1.42885, 1.68868, 2.19261, 3.16503, 5.06033, 8.80625", \
            "1.28365, 1.34976, 1.48093, 1.73969, 2.24457, 3.22283, 5.12665, 8.87924", \
            "1.44271, 1.50789, 1.63777, 1.89426, 2.3981, 3.38115, 5.29646, 9.06333", \
            "1.63429, 1.69944, 1.82907, 2.08445, 2.58652, 3.56966, 5.49086, 9.26253");
        }
        rise_transition (delay_template) {
          values ("0.683883, 0.741256, 0.855988, 1.084, 1.53985, 2.45317, 4.28714, 7.96768", \
            "0.685571, 0.742138, 0.857032, 1.08547, 1.54168, 2.45472, 4.28701, 7.95134", \
            "0.687293, 0.744719, 0.859252, 1.08803, 1.54248, 2.45738, 4.28802, 7.95987", \
            "0.689958, 0.747369, 0.861814, 1.08991, 1.54606, 2.46097, 4.29147, 7.9686", \
            "0.69197, 0.74966, 0.864443, 1.0933, 1.54866, 2.46264, 4.292, 7.96243", \
            "0.695046, 0.752068, 0.866598, 1.0948, 1.55072, 2.46272, 4.29514, 7.96875", \
            "0.696678, 0.753474, 0.867687, 1.09555, 1.55219, 2.46575, 4.29983, 7.98225", \
            "0.697738, 0.754126, 0.868314, 1.09703, 1.55332, 2.46717, 4.29914, 7.98659", \
            "0.698307, 0.755879, 0.869922, 1.09821, 1.55253, 2.46779, 4.30077, 7.97453", \
            "0.699347, 0.756644, 0.87045, 1.09813, 1.55425, 2.46933, 4.30458, 7.97607");
        }
        cell_fall (delay_template) {
          values ("0.703204, 0.723111, 0.766756, 0.863482, 1.07223, 1.50732, 2.39556, 4.18575", \
            "0.710065, 0.730556, 0.774492, 0.871432, 1.08013, 1.51524, 2.4034, 4.19342", \
            "0.722889, 0.743874, 0.788418, 0.885989, 1.09509, 1.53049, 2.41869, 4.20871", \
            "0.743612, 0.765657, 0.811712, 0.910889, 1.12085, 1.55699, 2.445, 4.23602", \
            "0.772612, 0.797027, 0.846366, 0.948995, 1.16202, 1.59962, 2.48821, 4.28103", \
            "0.815815, 0.843538, 0.898592, 1.0086, 1.22941, 1.67321, 2.56691, 4.36473", \
            "0.879314, 0.909976, 0.969701, 1.08645, 1.31479, 1.76599, 2.6638, 4.46362", \
            "0.963616, 0.995187, 1.05743, 1.17825, 1.41157, 1.86689, 2.76926, 4.57241", \
            "1.15184, 1.18465, 1.2486, 1.3739, 1.6133, 2.07606, 2.98359, 4.79095", \
            "1.34782, 1.38128, 1.44607, 1.57348, 1.8168, 2.28475, 3.19697, 5.00728");
        }
        fall_transition (delay_template) {
          values ("0.336511, 0.362102, 0.412948, 0.515275, 0.720238, 1.13231, 1.96097, 3.62248", \
            "0.336989, 0.362278, 0.413073, 0.515439, 0.720699, 1.13416, 1.96155, 3.62589", \
            "0.337582, 0.362683, 0.413617, 0.516292, 0.72133, 1.13368, 1.96169, 3.63069", \
            "0.338213, 0.363758, 0.414874, 0.517144, 0.72271, 1.13523, 1.96676, 3.63046", \
            "0.339752, 0.365266, 0.416503, 0.518597, 0.723554, 1.13805, 1.96679, 3.62136", \
            "0.341403, 0.366907, 0.418247, 0.52062, 0.726307, 1.13817, 1.97015, 3.63965", \
            "0.342329, 0.368074, 0.419069, 0.521466, 0.727618, 1.13939, 1.97218, 3.62804", \
            "0.343236, 0.36851, 0.419681, 0.521946, 0.728077, 1.14102, 1.97047, 3.6381", \
            "0.34415, 0.369861, 0.420748, 0.522972, 0.728363, 1.14156, 1.97264, 3.62927", \
            "0.345111, 0.370452, 0.421015, 0.523592, 0.72862, 1.14105, 1.97538, 3.63252");
        }
      }
      timing () {
        related_pin : "A2";
        when : "A1&!B";
        sdf_cond : "A1 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("1.15988, 1.21704, 1.33145, 1.56075, 2.0211, 2.94644, 4.80268, 8.51668", \
            "1.1672, 1.22449, 1.33934, 1.56924, 2.0301, 2.95563, 4.81274, 8.53199", \
            "1.18085, 1.23887, 1.35443, 1.58574, 2.04822, 2.97486, 4.83208, 8.55391", \
            "1.19693, 1.25613, 1.37379, 1.60798, 2.07407, 3.0033, 4.86287, 8.58449", \
            "1.21505, 1.2758, 1.39617, 1.63455, 2.1064, 3.04135, 4.90529, 8.6298", \
            "1.25189, 1.31366, 1.43622, 1.67875, 2.15747, 3.10122, 4.97214, 8.70435", \
            "1.30202, 1.36393, 1.48679, 1.73051, 2.2121, 3.16141, 5.03872, 8.77003", \
            "1.36864, 1.43037, 1.55355, 1.79772, 2.2808, 3.23364, 5.11574, 8.85126", \
            "1.54183, 1.60346, 1.72706, 1.97151, 2.45636, 3.41336, 5.30273, 9.04597", \
            "1.74074, 1.80323, 1.92702, 2.17215, 2.65727, 3.61621, 5.50892, 9.25586");
        }
        rise_transition (delay_template) {
          values ("0.774759, 0.832809, 0.946894, 1.17521, 1.63366, 2.5472, 4.38615, 8.05273", \
            "0.776742, 0.83422, 0.949031, 1.17724, 1.63553, 2.54904, 4.38578, 8.06545", \
            "0.779656, 0.836973, 0.951544, 1.18047, 1.63736, 2.55242, 4.38267, 8.06923", \
            "0.781761, 0.840205, 0.95452, 1.18363, 1.6411, 2.55387, 4.38864, 8.05369", \
            "0.785232, 0.842016, 0.957517, 1.18605, 1.64567, 2.55697, 4.38907, 8.05319", \
            "0.78642, 0.843952, 0.959764, 1.18739, 1.64659, 2.5598, 4.38785, 8.07475", \
            "0.788941, 0.845749, 0.960501, 1.1888, 1.648, 2.55976, 4.39362, 8.06097", \
            "0.788543, 0.84647, 0.96111, 1.18968, 1.64652, 2.56446, 4.39855, 8.06697", \
            "0.789393, 0.84749, 0.962391, 1.19109, 1.6491, 2.55973, 4.39567, 8.07324", \
            "0.791272, 0.847625, 0.962361, 1.19034, 1.64899, 2.56459, 4.39379, 8.06331");
        }
        cell_fall (delay_template) {
          values ("0.56267, 0.589734, 0.64444, 0.754331, 0.976154, 1.42266, 2.31866, 4.11255", \
            "0.569903, 0.597284, 0.652023, 0.762197, 0.984103, 1.43087, 2.32674, 4.12324", \
            "0.582768, 0.61031, 0.665418, 0.77615, 0.998605, 1.44517, 2.34122, 4.13589", \
            "0.602369, 0.630494, 0.686394, 0.798115, 1.02118, 1.46892, 2.36543, 4.16039", \
            "0.635953, 0.665046, 0.722823, 0.836658, 1.06181, 1.5112, 2.40682, 4.20534", \
            "0.728282, 0.759263, 0.819701, 0.937702, 1.16754, 1.62054, 2.51924, 4.32094", \
            "0.826868, 0.858875, 0.921462, 1.04214, 1.27568, 1.73149, 2.63448, 4.43448", \
            "0.925677, 0.958354, 1.02191, 1.14489, 1.38123, 1.84009, 2.74609, 4.54853", \
            "1.12092, 1.1549, 1.22074, 1.34672, 1.5874, 2.05166, 2.96147, 4.76522", \
            "1.31556, 1.35048, 1.41758, 1.54652, 1.791, 2.2597, 3.1718, 4.97936");
        }
        fall_transition (delay_template) {
          values ("0.337991, 0.363611, 0.414301, 0.516489, 0.721974, 1.13395, 1.96374, 3.63187", \
            "0.338601, 0.363532, 0.414489, 0.516695, 0.722418, 1.1342, 1.96214, 3.62829", \
            "0.339034, 0.364121, 0.415322, 0.517163, 0.722577, 1.13546, 1.96306, 3.63088", \
            "0.33995, 0.365124, 0.416242, 0.518208, 0.724396, 1.13588, 1.96678, 3.63285", \
            "0.341187, 0.366714, 0.417683, 0.519843, 0.725168, 1.13709, 1.96763, 3.62414", \
            "0.342775, 0.368375, 0.41943, 0.52118, 0.727158, 1.14122, 1.97104, 3.6399", \
            "0.343854, 0.369068, 0.42014, 0.522693, 0.728364, 1.14095, 1.97248, 3.63246", \
            "0.344348, 0.369839, 0.420604, 0.523214, 0.727992, 1.14185, 1.97303, 3.64033", \
            "0.345011, 0.370667, 0.421324, 0.523651, 0.729762, 1.14249, 1.97415, 3.63705", \
            "0.345921, 0.371395, 0.422072, 0.524601, 0.729676, 1.14274, 1.97384, 3.63472");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b0) || (A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("1.08925, 1.14722, 1.26318, 1.49473, 1.9588, 2.88716, 4.74425, 8.45648", \
            "1.08695, 1.14522, 1.26174, 1.49438, 1.95934, 2.88989, 4.74768, 8.46067", \
            "1.08493, 1.14366, 1.26086, 1.49474, 1.96208, 2.89405, 4.75444, 8.46952", \
            "1.08735, 1.14635, 1.26412, 1.49959, 1.9689, 2.90511, 4.76668, 8.48446", \
            "1.10512, 1.16386, 1.28158, 1.51736, 1.98839, 2.92903, 4.79533, 8.51631", \
            "1.15603, 1.21409, 1.3306, 1.56467, 2.03469, 2.97626, 4.84635, 8.5754", \
            "1.21153, 1.26924, 1.38464, 1.61723, 2.08553, 3.0259, 4.89677, 8.62873", \
            "1.2678, 1.32504, 1.43991, 1.67147, 2.13776, 3.07575, 4.94683, 8.68483", \
            "1.37799, 1.43501, 1.5493, 1.77983, 2.24437, 3.17953, 5.0487, 8.78709", \
            "1.48415, 1.54098, 1.65524, 1.88562, 2.34946, 3.28352, 5.15016, 8.88564");
        }
        rise_transition (delay_template) {
          values ("0.798414, 0.855241, 0.971691, 1.19987, 1.65839, 2.57222, 4.40707, 8.07357", \
            "0.799451, 0.855199, 0.971387, 1.20017, 1.6567, 2.57175, 4.4071, 8.07698", \
            "0.798826, 0.857108, 0.970891, 1.199, 1.65666, 2.57295, 4.40549, 8.07754", \
            "0.798731, 0.857322, 0.970109, 1.20027, 1.65648, 2.573, 4.40501, 8.07088", \
            "0.7993, 0.855518, 0.970285, 1.20011, 1.65658, 2.57648, 4.40752, 8.06752", \
            "0.798009, 0.856578, 0.971305, 1.19962, 1.65601, 2.57445, 4.40478, 8.07284", \
            "0.798935, 0.855939, 0.970312, 1.20001, 1.65744, 2.57602, 4.40198, 8.06872", \
            "0.798389, 0.855538, 0.970808, 1.19991, 1.65628, 2.57177, 4.40514, 8.07649", \
            "0.798391, 0.855245, 0.970224, 1.20024, 1.658, 2.5734, 4.40031, 8.08029", \
            "0.798729, 0.855556, 0.970088, 1.19837, 1.65676, 2.57151, 4.40177, 8.06333");
        }
        cell_fall (delay_template) {
          values ("0.0979013, 0.103619, 0.114888, 0.136896, 0.179341, 0.260813, 0.417954, 0.724969", \
            "0.101999, 0.107707, 0.118969, 0.140953, 0.183378, 0.264818, 0.421946, 0.728961", \
            "0.110325, 0.116015, 0.127247, 0.14917, 0.191538, 0.272955, 0.430066, 0.737058", \
            "0.127266, 0.132904, 0.144024, 0.165803, 0.208042, 0.289373, 0.446457, 0.753463", \
            "0.162306, 0.167699, 0.17848, 0.199754, 0.241481, 0.322492, 0.479509, 0.786521", \
            "0.231088, 0.237102, 0.248605, 0.269738, 0.30988, 0.389668, 0.545993, 0.852925", \
            "0.285383, 0.292774, 0.30689, 0.333025, 0.378537, 0.457734, 0.613252, 0.919695", \
            "0.329916, 0.338597, 0.355011, 0.385366, 0.438441, 0.526066, 0.680574, 0.986738", \
            "0.40139, 0.41212, 0.432583, 0.470343, 0.53638, 0.645528, 0.815827, 1.12058", \
            "0.457939, 0.470493, 0.494311, 0.538362, 0.615914, 0.743437, 0.942889, 1.25509");
        }
        fall_transition (delay_template) {
          values ("0.114514, 0.121508, 0.135332, 0.16257, 0.215952, 0.320963, 0.528162, 0.941997", \
            "0.114228, 0.121242, 0.135063, 0.162296, 0.215734, 0.320741, 0.528036, 0.941797", \
            "0.113729, 0.12073, 0.13456, 0.161816, 0.215249, 0.320152, 0.527601, 0.941183", \
            "0.11264, 0.119662, 0.133537, 0.160889, 0.214522, 0.319593, 0.527261, 0.941958", \
            "0.118256, 0.124178, 0.136275, 0.161227, 0.21298, 0.318582, 0.526785, 0.940889", \
            "0.148332, 0.152854, 0.16222, 0.182155, 0.225381, 0.320489, 0.525895, 0.940688", \
            "0.183059, 0.188057, 0.197702, 0.215526, 0.252657, 0.337273, 0.527998, 0.941094", \
            "0.213683, 0.21941, 0.23031, 0.250756, 0.287277, 0.363692, 0.540758, 0.940445", \
            "0.267791, 0.27477, 0.287944, 0.312442, 0.356756, 0.431669, 0.586265, 0.952117", \
            "0.315864, 0.323876, 0.339129, 0.367653, 0.41807, 0.503528, 0.650075, 0.986612");
        }
      }
    }
  }
}
