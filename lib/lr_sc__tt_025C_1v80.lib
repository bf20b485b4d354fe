/* Written by `lucidrows characterise --corner tt_025C_1v80` from the netlists of `signoff extract`; do not edit. */
/* Every table is taken from a settled operating point. When the same input had its opposite edge less
   than 72 ns earlier, a delay can exceed its table by more than 5% or 2 ps. The worst case is
   lr_sc__staoi21_1 from A1 with Y rising, 13.8% slower 4.2 ns after that edge (20 ps, 0.5 fF). Every
   other arc stays within 4.4% once the edges are 4 ns plus 400 ns/pF of load apart. See
   doc/datasheet.rst. */
library (lr_sc__tt_025C_1v80) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions (tt_025C_1v80) { process : 1; voltage : 1.8; temperature : 25; }
  default_operating_conditions : tt_025C_1v80;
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
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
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
    cell_leakage_power : 0.00466613;
    leakage_power () { when : "!A"; value : 0.00362557; }
    leakage_power () { when : "A"; value : 0.0057067; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00223089;
      rise_capacitance : 0.00223196;
      fall_capacitance : 0.00222983;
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
          values ("0.0057205, 0.00583911, 0.00596948, 0.00607215, 0.00612599, 0.00610212, 0.00593327, 0.00567201", \
            "0.00551923, 0.00563397, 0.00578349, 0.00593389, 0.00603892, 0.00605379, 0.00591301, 0.00570329", \
            "0.00535668, 0.00544409, 0.00557672, 0.00574342, 0.00589748, 0.00596458, 0.00587642, 0.00567886", \
            "0.00525538, 0.00531064, 0.00540303, 0.00554071, 0.00570441, 0.00582852, 0.00577989, 0.00563802", \
            "0.00523022, 0.00525443, 0.00530182, 0.00538865, 0.00550892, 0.00563376, 0.00565108, 0.00547023", \
            "0.00530125, 0.00530443, 0.00531012, 0.00532776, 0.00538219, 0.0054516, 0.00544625, 0.00541455", \
            "0.00540896, 0.0053989, 0.00538864, 0.00537222, 0.00536458, 0.00539225, 0.00535416, 0.00525092", \
            "0.00553731, 0.00551641, 0.00548573, 0.00545443, 0.00540736, 0.00536818, 0.00529499, 0.00524132", \
            "0.00582361, 0.00578208, 0.00572609, 0.00565231, 0.00555663, 0.00541989, 0.00525866, 0.0051527", \
            "0.00612736, 0.00607227, 0.00599313, 0.00588514, 0.00575943, 0.00556398, 0.005298, 0.00509164");
        }
        fall_power (energy_template) {
          values ("-0.00122061, -0.00117012, -0.00112258, -0.00108883, -0.00106951, -0.00105768, -0.00105228, -0.00104972", \
            "-0.00133845, -0.00126593, -0.00119002, -0.00112977, -0.00109145, -0.00106973, -0.00105848, -0.00105297", \
            "-0.00148674, -0.00140299, -0.0012984, -0.00120133, -0.00113378, -0.00109224, -0.00107025, -0.00105875", \
            "-0.00164819, -0.00156412, -0.00144496, -0.00131415, -0.00120452, -0.00113365, -0.00109256, -0.0010705", \
            "-0.00176565, -0.00170409, -0.00160021, -0.00145975, -0.00131389, -0.00120194, -0.00113074, -0.0010913", \
            "-0.00178085, -0.0017536, -0.00169528, -0.00159196, -0.00144557, -0.00129984, -0.0011913, -0.00112499", \
            "-0.00171018, -0.00170587, -0.00168346, -0.00161968, -0.00150397, -0.00135892, -0.00123414, -0.0011503", \
            "-0.0016071, -0.00162092, -0.00162529, -0.00159844, -0.00151871, -0.00139294, -0.00126259, -0.00116681", \
            "-0.00135478, -0.00139131, -0.00143822, -0.00147519, -0.00146487, -0.00139561, -0.00128578, -0.00118503", \
            "-0.00106459, -0.00112536, -0.00120588, -0.00129308, -0.00134608, -0.00133898, -0.00127206, -0.00118673");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.0482832, 0.0596059, 0.0811755, 0.122264, 0.202385, 0.361699, 0.67916, 1.31637", \
            "0.0510045, 0.0623115, 0.0839682, 0.125618, 0.206476, 0.365926, 0.68432, 1.32102", \
            "0.059136, 0.0700791, 0.091527, 0.133248, 0.214845, 0.375147, 0.694293, 1.32872", \
            "0.0778812, 0.0884455, 0.109361, 0.150743, 0.232104, 0.393417, 0.712276, 1.34814", \
            "0.113703, 0.126692, 0.147828, 0.188657, 0.269414, 0.430177, 0.750973, 1.38785", \
            "0.168551, 0.187927, 0.219083, 0.26697, 0.346982, 0.50704, 0.826705, 1.46433", \
            "0.214089, 0.238381, 0.277888, 0.338045, 0.425874, 0.585513, 0.904457, 1.54318", \
            "0.254849, 0.283452, 0.329902, 0.400444, 0.503244, 0.664415, 0.982745, 1.61872", \
            "0.328902, 0.364284, 0.422263, 0.510867, 0.64038, 0.822732, 1.14054, 1.77731", \
            "0.397374, 0.437793, 0.505135, 0.608647, 0.761415, 0.975246, 1.29894, 1.93297");
        }
        rise_transition (delay_template) {
          values ("0.0390669, 0.0528645, 0.0804861, 0.135677, 0.245998, 0.466666, 0.908846, 1.79249", \
            "0.0390698, 0.0528772, 0.0804607, 0.135675, 0.246061, 0.466728, 0.908412, 1.79239", \
            "0.0390617, 0.0528666, 0.080481, 0.135648, 0.246063, 0.466802, 0.9088, 1.79346", \
            "0.0405644, 0.053044, 0.0804897, 0.135668, 0.246013, 0.466974, 0.908266, 1.79355", \
            "0.0547621, 0.064004, 0.0859228, 0.136255, 0.246001, 0.466736, 0.909011, 1.79255", \
            "0.081125, 0.0942313, 0.114994, 0.154119, 0.249895, 0.466738, 0.908749, 1.79349", \
            "0.102458, 0.118339, 0.144302, 0.184272, 0.267423, 0.468904, 0.908882, 1.79252", \
            "0.120258, 0.139507, 0.169802, 0.216108, 0.292647, 0.478829, 0.908742, 1.79396", \
            "0.150187, 0.174532, 0.213588, 0.271211, 0.355938, 0.517592, 0.914586, 1.79412", \
            "0.174944, 0.203969, 0.250317, 0.318541, 0.416583, 0.571902, 0.93746, 1.79342");
        }
        cell_fall (delay_template) {
          values ("0.0183797, 0.021545, 0.0276355, 0.0395735, 0.0632673, 0.11045, 0.204801, 0.393545", \
            "0.0218189, 0.0250336, 0.0312205, 0.0432322, 0.0669677, 0.114217, 0.208575, 0.397333", \
            "0.0282382, 0.0321371, 0.0384973, 0.050617, 0.0744299, 0.121714, 0.216119, 0.404886", \
            "0.0354867, 0.0413545, 0.050897, 0.0654902, 0.0894417, 0.136828, 0.231236, 0.420049", \
            "0.0417117, 0.0505719, 0.0649261, 0.0867425, 0.118547, 0.1671, 0.261563, 0.450308", \
            "0.0424371, 0.0557274, 0.0773293, 0.109902, 0.157234, 0.224207, 0.32234, 0.511005", \
            "0.0366957, 0.0533051, 0.0806407, 0.121862, 0.181641, 0.265799, 0.382891, 0.571829", \
            "0.0274922, 0.0470768, 0.0792115, 0.12775, 0.198807, 0.297463, 0.434795, 0.632761", \
            "0.00338563, 0.0280513, 0.0679473, 0.129566, 0.218331, 0.34357, 0.516264, 0.753332", \
            "-0.0250542, 0.0034015, 0.0501734, 0.122185, 0.227064, 0.374462, 0.577558, 0.856642");
        }
        fall_transition (delay_template) {
          values ("0.0112964, 0.0152684, 0.0232183, 0.0390925, 0.0708784, 0.134398, 0.261471, 0.515708", \
            "0.0113043, 0.0152619, 0.0232135, 0.0390893, 0.0708516, 0.134421, 0.261494, 0.515691", \
            "0.0144948, 0.0174816, 0.0241869, 0.0391125, 0.0708604, 0.134452, 0.261549, 0.515895", \
            "0.0215526, 0.0255473, 0.0322913, 0.0440972, 0.0720483, 0.134447, 0.261553, 0.515793", \
            "0.0331287, 0.0386405, 0.0476345, 0.0619708, 0.0853032, 0.138848, 0.261556, 0.515949", \
            "0.0518785, 0.0598333, 0.0726776, 0.0924206, 0.122382, 0.168691, 0.272473, 0.515846", \
            "0.0675857, 0.0775643, 0.0936982, 0.118112, 0.153991, 0.207642, 0.299558, 0.522045", \
            "0.0815783, 0.0934351, 0.112259, 0.140606, 0.182469, 0.243521, 0.335462, 0.540503", \
            "0.106373, 0.121253, 0.145099, 0.180791, 0.232611, 0.306266, 0.414833, 0.596425", \
            "0.128415, 0.146018, 0.174189, 0.215984, 0.27678, 0.362522, 0.486165, 0.66927");
        }
      }
    }
  }
  cell (lr_sc__stinv_1) {
    area : 7.6636;
    cell_footprint : stinv;
    cell_leakage_power : 0.0199331;
    leakage_power () { when : "!A"; value : 0.0199632; }
    leakage_power () { when : "A"; value : 0.0199031; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00437901;
      rise_capacitance : 0.00438433;
      fall_capacitance : 0.00437369;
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
          values ("0.0195851, 0.0196915, 0.0199356, 0.0205213, 0.0218581, 0.0247235, 0.0306856, 0.0428642", \
            "0.0188814, 0.0191111, 0.0195131, 0.020251, 0.0216953, 0.0246166, 0.0305875, 0.042701", \
            "0.017847, 0.0181876, 0.018768, 0.0197222, 0.0213599, 0.0244144, 0.0304633, 0.042577", \
            "0.0167301, 0.0171048, 0.0177759, 0.0189181, 0.0207937, 0.0240649, 0.0302599, 0.042423", \
            "0.0159686, 0.0163127, 0.0169531, 0.018123, 0.0201489, 0.0236394, 0.030031, 0.0423215", \
            "0.0162383, 0.0165628, 0.0171705, 0.0182818, 0.0202928, 0.0238949, 0.0304945, 0.0429705", \
            "0.0170801, 0.0174443, 0.0180898, 0.0192244, 0.0212212, 0.0248345, 0.0315255, 0.0441454", \
            "0.0180691, 0.0184914, 0.0192106, 0.0204044, 0.0224356, 0.0260473, 0.0327685, 0.0454896", \
            "0.0201504, 0.0206957, 0.021587, 0.0229745, 0.0251418, 0.0288176, 0.0355807, 0.048367", \
            "0.0223034, 0.0229148, 0.0239592, 0.0255623, 0.027932, 0.0317237, 0.0385434, 0.0513879");
        }
        fall_power (energy_template) {
          values ("0.00569231, 0.00583795, 0.00619847, 0.00707375, 0.00901723, 0.0130955, 0.0213897, 0.0380651", \
            "0.00560787, 0.00576725, 0.00615047, 0.00703676, 0.00899117, 0.013072, 0.0213689, 0.0380451", \
            "0.00571635, 0.00591204, 0.0063237, 0.00723002, 0.00919117, 0.0132807, 0.0215788, 0.0382603", \
            "0.00692968, 0.00717183, 0.00764561, 0.008603, 0.0105828, 0.0146715, 0.0229643, 0.0396416", \
            "0.0101226, 0.0104843, 0.0111284, 0.0122462, 0.014356, 0.0185095, 0.0268299, 0.0435253", \
            "0.0160158, 0.0166732, 0.0177702, 0.0194516, 0.0220552, 0.0265624, 0.035096, 0.051899", \
            "0.0211003, 0.0219978, 0.0235177, 0.0258719, 0.0292622, 0.0343412, 0.0432437, 0.0602642", \
            "0.0258516, 0.0269211, 0.02875, 0.0316607, 0.035903, 0.0418088, 0.0512015, 0.0685281", \
            "0.0348541, 0.0361517, 0.038468, 0.042236, 0.0478888, 0.0557347, 0.0665742, 0.0847494", \
            "0.043522, 0.044956, 0.0476308, 0.0520835, 0.0588628, 0.0684279, 0.0812241, 0.100561");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.284842, 0.308147, 0.35491, 0.449492, 0.640698, 1.0261, 1.80041, 3.3537", \
            "0.280462, 0.306088, 0.355938, 0.453642, 0.647288, 1.03408, 1.80838, 3.36039", \
            "0.27592, 0.303271, 0.356014, 0.457438, 0.654661, 1.04417, 1.81979, 3.37165", \
            "0.279601, 0.307245, 0.361171, 0.465438, 0.666779, 1.05999, 1.8386, 3.39131", \
            "0.308254, 0.335079, 0.388107, 0.492376, 0.695965, 1.09325, 1.87541, 3.43163", \
            "0.392704, 0.418945, 0.470949, 0.573626, 0.776359, 1.1754, 1.96178, 3.52126", \
            "0.486027, 0.512646, 0.564906, 0.66743, 0.869323, 1.26803, 2.05593, 3.61813", \
            "0.581614, 0.608965, 0.662008, 0.765105, 0.966997, 1.36523, 2.15341, 3.71697", \
            "0.772054, 0.803097, 0.858533, 0.963851, 1.16704, 1.56526, 2.35331, 3.91835", \
            "0.954968, 0.990828, 1.05425, 1.16307, 1.36868, 1.76805, 2.55641, 4.1221");
        }
        rise_transition (delay_template) {
          values ("0.167867, 0.197017, 0.255042, 0.371329, 0.603721, 1.06886, 1.99833, 3.8652", \
            "0.168371, 0.197503, 0.25557, 0.371857, 0.603941, 1.06879, 1.99784, 3.86439", \
            "0.169137, 0.198269, 0.256387, 0.372414, 0.604229, 1.06882, 1.99653, 3.86426", \
            "0.170094, 0.199106, 0.257041, 0.373349, 0.605438, 1.06978, 1.99733, 3.86112", \
            "0.171209, 0.200098, 0.25808, 0.373888, 0.605476, 1.07014, 1.99903, 3.86265", \
            "0.171851, 0.200894, 0.258828, 0.374632, 0.606406, 1.07036, 1.99896, 3.86187", \
            "0.172519, 0.201232, 0.25912, 0.374939, 0.606369, 1.07011, 1.9987, 3.86358", \
            "0.178069, 0.204174, 0.259424, 0.375101, 0.606778, 1.07047, 1.99931, 3.86159", \
            "0.197929, 0.220388, 0.268971, 0.37634, 0.606909, 1.07008, 1.998, 3.863", \
            "0.22007, 0.241283, 0.285566, 0.385034, 0.606985, 1.07098, 2.00014, 3.86275");
        }
        cell_fall (delay_template) {
          values ("0.0782549, 0.0839042, 0.0954179, 0.119013, 0.167021, 0.264062, 0.459234, 0.850713", \
            "0.0824041, 0.0881597, 0.0998565, 0.123625, 0.171816, 0.268925, 0.46412, 0.855518", \
            "0.0913114, 0.0972627, 0.109202, 0.133224, 0.181615, 0.278936, 0.474213, 0.865689", \
            "0.112359, 0.118564, 0.130844, 0.155228, 0.203916, 0.301414, 0.496822, 0.888345", \
            "0.156917, 0.163584, 0.176549, 0.201655, 0.251025, 0.349002, 0.544667, 0.936456", \
            "0.241982, 0.250726, 0.266372, 0.293603, 0.34492, 0.444489, 0.641227, 1.03359", \
            "0.316843, 0.32807, 0.348046, 0.38171, 0.436809, 0.53856, 0.736891, 1.13029", \
            "0.386452, 0.399657, 0.423191, 0.462931, 0.526446, 0.631429, 0.831635, 1.22638", \
            "0.517201, 0.533449, 0.562873, 0.612659, 0.692212, 0.813531, 1.01901, 1.41714", \
            "0.641801, 0.660201, 0.694281, 0.752436, 0.845429, 0.986984, 1.20368, 1.60611");
        }
        fall_transition (delay_template) {
          values ("0.0470472, 0.0541758, 0.0685312, 0.0976132, 0.156176, 0.274, 0.51018, 0.983369", \
            "0.0471519, 0.0543513, 0.0687283, 0.0978658, 0.156413, 0.274088, 0.510414, 0.983362", \
            "0.0473684, 0.0545654, 0.0690188, 0.0982035, 0.156817, 0.274594, 0.510577, 0.983311", \
            "0.0476027, 0.0548407, 0.0693589, 0.0985157, 0.157286, 0.274705, 0.511048, 0.984113", \
            "0.0477763, 0.0549883, 0.0695532, 0.0987644, 0.157559, 0.275321, 0.511018, 0.984717", \
            "0.0562968, 0.0622258, 0.0745595, 0.100843, 0.157589, 0.275302, 0.511557, 0.985173", \
            "0.0641911, 0.071464, 0.0850318, 0.109442, 0.16153, 0.275523, 0.511632, 0.984678", \
            "0.0701741, 0.0782347, 0.0931128, 0.120524, 0.169739, 0.277247, 0.511748, 0.984864", \
            "0.0791263, 0.0883578, 0.105698, 0.136977, 0.191824, 0.291367, 0.512433, 0.984653", \
            "0.0855495, 0.0958923, 0.114911, 0.14989, 0.210027, 0.311967, 0.520754, 0.98412");
        }
      }
    }
  }
  cell (lr_sc__stinvhg_1) {
    area : 30.6544;
    cell_footprint : stinvhg;
    cell_leakage_power : 0.0859241;
    leakage_power () { when : "!A"; value : 0.0907152; }
    leakage_power () { when : "A"; value : 0.0811329; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0227931;
      rise_capacitance : 0.0228147;
      fall_capacitance : 0.0227715;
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
          values ("0.0865569, 0.0880234, 0.0909371, 0.0967353, 0.108279, 0.131285, 0.177319, 0.269777", \
            "0.0839357, 0.0854563, 0.0884593, 0.0944134, 0.106179, 0.129432, 0.175674, 0.268152", \
            "0.0811432, 0.0827035, 0.0857997, 0.0919242, 0.103953, 0.127544, 0.174084, 0.266756", \
            "0.0784984, 0.0800664, 0.0831987, 0.089419, 0.101678, 0.125665, 0.172643, 0.265645", \
            "0.0778115, 0.0793804, 0.0825203, 0.0888035, 0.101258, 0.125663, 0.173241, 0.266796", \
            "0.081749, 0.083479, 0.0868886, 0.093582, 0.106592, 0.131686, 0.180155, 0.274666", \
            "0.0874731, 0.0894582, 0.0933173, 0.100684, 0.114541, 0.140489, 0.189707, 0.284967", \
            "0.093661, 0.0959331, 0.100319, 0.10849, 0.123334, 0.150267, 0.200264, 0.296151", \
            "0.106491, 0.109339, 0.114734, 0.124561, 0.141638, 0.170749, 0.222407, 0.319445", \
            "0.119804, 0.123132, 0.129391, 0.140679, 0.159921, 0.191434, 0.244955, 0.343236");
        }
        fall_power (energy_template) {
          values ("0.0256238, 0.0275364, 0.0313622, 0.0390306, 0.0544483, 0.0854873, 0.148016, 0.273787", \
            "0.0236234, 0.0255665, 0.0294522, 0.0372218, 0.0527995, 0.0840681, 0.146853, 0.272887", \
            "0.023467, 0.0254926, 0.0295238, 0.0375221, 0.0534274, 0.0850917, 0.148275, 0.274683", \
            "0.0288071, 0.0310836, 0.0355484, 0.0442251, 0.0610024, 0.0936053, 0.157605, 0.284602", \
            "0.0438185, 0.0468103, 0.0525126, 0.0630826, 0.0822438, 0.11723, 0.183161, 0.311444", \
            "0.0718538, 0.0764183, 0.0849488, 0.10007, 0.125339, 0.166652, 0.237593, 0.369222", \
            "0.0961486, 0.101956, 0.112812, 0.132035, 0.163709, 0.212764, 0.290366, 0.426457", \
            "0.118537, 0.125388, 0.138197, 0.160831, 0.198051, 0.255036, 0.340711, 0.482301", \
            "0.161005, 0.169496, 0.185439, 0.213579, 0.25992, 0.33081, 0.433978, 0.589905", \
            "0.202639, 0.21231, 0.230642, 0.263142, 0.316794, 0.398986, 0.518643, 0.691712");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.250987, 0.263948, 0.289842, 0.341622, 0.445277, 0.652984, 1.06971, 1.90542", \
            "0.253884, 0.267068, 0.293305, 0.345648, 0.450019, 0.658417, 1.07552, 1.91072", \
            "0.25921, 0.272597, 0.299255, 0.352311, 0.457669, 0.667214, 1.08518, 1.92092", \
            "0.2728, 0.286299, 0.313199, 0.366759, 0.473083, 0.684073, 1.10353, 1.94025", \
            "0.309036, 0.322462, 0.349312, 0.402935, 0.509756, 0.721992, 1.14328, 1.98178", \
            "0.393362, 0.406892, 0.433883, 0.487715, 0.594896, 0.80794, 1.23105, 2.07202", \
            "0.482027, 0.495844, 0.523322, 0.577826, 0.685769, 0.899562, 1.3235, 2.16588", \
            "0.572027, 0.586191, 0.614347, 0.669821, 0.778822, 0.993556, 1.41818, 2.26134", \
            "0.749016, 0.766101, 0.798119, 0.855716, 0.967522, 1.18457, 1.61065, 2.4549", \
            "0.916406, 0.936542, 0.974196, 1.04139, 1.15723, 1.37717, 1.80507, 2.65032");
        }
        rise_transition (delay_template) {
          values ("0.2529, 0.268411, 0.299636, 0.36207, 0.487547, 0.739437, 1.24482, 2.25669", \
            "0.255898, 0.271376, 0.302381, 0.364755, 0.489899, 0.741065, 1.24496, 2.25805", \
            "0.259274, 0.274579, 0.305535, 0.367678, 0.492683, 0.743486, 1.24682, 2.25835", \
            "0.261634, 0.276917, 0.308023, 0.369913, 0.494861, 0.745656, 1.24878, 2.26033", \
            "0.262886, 0.278392, 0.309317, 0.371496, 0.496071, 0.746972, 1.25025, 2.25837", \
            "0.26434, 0.278234, 0.309355, 0.371925, 0.496814, 0.747576, 1.25101, 2.25944", \
            "0.279407, 0.291072, 0.316411, 0.372347, 0.496753, 0.747525, 1.25097, 2.25925", \
            "0.298609, 0.308351, 0.330375, 0.380696, 0.495998, 0.747422, 1.25065, 2.26082", \
            "0.340917, 0.347877, 0.364952, 0.406701, 0.508179, 0.747211, 1.25065, 2.25943", \
            "0.381591, 0.38768, 0.40153, 0.437662, 0.529046, 0.751153, 1.25098, 2.25912");
        }
        cell_fall (delay_template) {
          values ("0.0770029, 0.0805232, 0.0875761, 0.10172, 0.130182, 0.1876, 0.303545, 0.537035", \
            "0.0804258, 0.0839961, 0.0911376, 0.105445, 0.134139, 0.191828, 0.30796, 0.541545", \
            "0.0883583, 0.0920122, 0.0993027, 0.113846, 0.142889, 0.200999, 0.317502, 0.551312", \
            "0.105851, 0.109647, 0.117196, 0.132153, 0.161766, 0.220532, 0.337652, 0.571872", \
            "0.142561, 0.14667, 0.154765, 0.170582, 0.201312, 0.261258, 0.379417, 0.614393", \
            "0.207592, 0.21384, 0.225488, 0.246183, 0.280748, 0.343354, 0.463677, 0.70017", \
            "0.261209, 0.269316, 0.284492, 0.311122, 0.355144, 0.424196, 0.547211, 0.785545", \
            "0.309245, 0.319064, 0.337259, 0.369127, 0.421379, 0.502252, 0.629808, 0.870321", \
            "0.396911, 0.409512, 0.432857, 0.473581, 0.540037, 0.641869, 0.792111, 1.03836", \
            "0.479103, 0.493812, 0.521322, 0.569404, 0.647769, 0.76753, 0.943128, 1.20414");
        }
        fall_transition (delay_template) {
          values ("0.0793789, 0.0835802, 0.0919922, 0.109042, 0.14363, 0.213725, 0.35538, 0.640403", \
            "0.0804929, 0.0847369, 0.0931556, 0.110196, 0.144768, 0.214705, 0.356421, 0.64098", \
            "0.0818061, 0.08608, 0.0945615, 0.111669, 0.146258, 0.216199, 0.357613, 0.641869", \
            "0.08299, 0.0869086, 0.0955345, 0.11292, 0.147643, 0.217634, 0.358938, 0.643106", \
            "0.094031, 0.0969646, 0.103224, 0.117257, 0.148852, 0.218498, 0.35975, 0.643793", \
            "0.123835, 0.125601, 0.128977, 0.138089, 0.162502, 0.222561, 0.360475, 0.644457", \
            "0.147714, 0.149609, 0.153434, 0.162979, 0.18339, 0.235486, 0.362534, 0.644656", \
            "0.166935, 0.1687, 0.172879, 0.183011, 0.205514, 0.253021, 0.370659, 0.64482", \
            "0.195116, 0.197308, 0.202446, 0.214658, 0.240914, 0.293392, 0.398042, 0.650566", \
            "0.215358, 0.218369, 0.224466, 0.238263, 0.268571, 0.32747, 0.433103, 0.668129");
        }
      }
    }
  }
  cell (lr_sc__staoi21_1) {
    area : 16.422;
    cell_footprint : staoi21;
    cell_leakage_power : 0.0469612;
    leakage_power () { when : "!A1&!A2&!B"; value : 0.0408185; }
    leakage_power () { when : "!A1&!A2&B"; value : 0.0477089; }
    leakage_power () { when : "!A1&A2&!B"; value : 0.0456562; }
    leakage_power () { when : "!A1&A2&B"; value : 0.0499161; }
    leakage_power () { when : "A1&!A2&!B"; value : 0.0506828; }
    leakage_power () { when : "A1&!A2&B"; value : 0.0499161; }
    leakage_power () { when : "A1&A2&!B"; value : 0.0456061; }
    leakage_power () { when : "A1&A2&B"; value : 0.0453851; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0055439;
      rise_capacitance : 0.00556271;
      fall_capacitance : 0.0055251;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00499506;
      rise_capacitance : 0.00499468;
      fall_capacitance : 0.00499544;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00221572;
      rise_capacitance : 0.00221195;
      fall_capacitance : 0.00221949;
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
          values ("0.042514, 0.0423979, 0.0423795, 0.0429225, 0.0450137, 0.0504299, 0.062399, 0.0871311", \
            "0.0424091, 0.0424228, 0.0425761, 0.0432591, 0.0454339, 0.0508625, 0.0628148, 0.0875357", \
            "0.0411249, 0.0414161, 0.0419569, 0.0430602, 0.0455472, 0.0511587, 0.0631876, 0.0879796", \
            "0.0381591, 0.0387764, 0.0398384, 0.0416489, 0.0448407, 0.0509475, 0.0632599, 0.0881057", \
            "0.0343246, 0.0350966, 0.0364961, 0.0389145, 0.0429688, 0.0499147, 0.0627813, 0.0879964", \
            "0.0309685, 0.0316864, 0.0330665, 0.0356365, 0.0401784, 0.0479421, 0.0616376, 0.0874444", \
            "0.0298749, 0.0305343, 0.0318183, 0.0342772, 0.0388023, 0.0468182, 0.0609905, 0.0871861", \
            "0.0299211, 0.0305534, 0.0317841, 0.0341533, 0.038585, 0.0466465, 0.0610678, 0.0876316", \
            "0.0314453, 0.0320667, 0.0332688, 0.0355462, 0.0398251, 0.0477631, 0.0623704, 0.0893404", \
            "0.0336736, 0.0343206, 0.0355319, 0.0377712, 0.0419388, 0.0497386, 0.0642789, 0.0914549");
        }
        fall_power (energy_template) {
          values ("0.0421956, 0.0420192, 0.0422297, 0.0438739, 0.0491895, 0.0621004, 0.0897593, 0.146459", \
            "0.0424349, 0.0422885, 0.0425226, 0.0441999, 0.049505, 0.0623947, 0.0900333, 0.14662", \
            "0.0427119, 0.0426329, 0.0429356, 0.0446672, 0.0499964, 0.0628538, 0.0904967, 0.147099", \
            "0.0428296, 0.0428723, 0.0433733, 0.0452496, 0.0506536, 0.0635201, 0.0910925, 0.147687", \
            "0.0422907, 0.0426093, 0.043472, 0.0457761, 0.0515521, 0.0646774, 0.0923726, 0.148948", \
            "0.0443065, 0.0451265, 0.04678, 0.0501243, 0.0569192, 0.0707613, 0.0988766, 0.155646", \
            "0.0497119, 0.0507158, 0.0526629, 0.0564191, 0.0637008, 0.07799, 0.106394, 0.163244", \
            "0.055728, 0.056808, 0.0588957, 0.0629008, 0.0705517, 0.0851752, 0.11384, 0.170867", \
            "0.0682287, 0.0693699, 0.0716236, 0.0759824, 0.0841292, 0.0993499, 0.128562, 0.18606", \
            "0.0808526, 0.0820598, 0.0844349, 0.0890327, 0.0976127, 0.113423, 0.143123, 0.200829");
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1&!B";
        rise_power (energy_template) {
          values ("0.0366994, 0.0370634, 0.037794, 0.0392841, 0.042329, 0.0484851, 0.0609054, 0.0857509", \
            "0.0365692, 0.0369531, 0.0377092, 0.0392357, 0.0423097, 0.0484883, 0.060918, 0.0857937", \
            "0.0361767, 0.0366019, 0.0374283, 0.0390426, 0.0422094, 0.0484693, 0.0609232, 0.0859085", \
            "0.035261, 0.035749, 0.0366863, 0.0384609, 0.0418302, 0.0482618, 0.0608513, 0.0859061", \
            "0.0338178, 0.0343579, 0.0353937, 0.0373513, 0.0409823, 0.0477202, 0.060553, 0.085729", \
            "0.0322252, 0.032774, 0.0338286, 0.0358616, 0.0396869, 0.0467527, 0.0599205, 0.0854047", \
            "0.031685, 0.0322046, 0.0332388, 0.0352525, 0.039084, 0.0462758, 0.0596709, 0.085393", \
            "0.0319442, 0.0324552, 0.0334828, 0.0354774, 0.0393114, 0.0465469, 0.0600754, 0.085932", \
            "0.0336492, 0.0341766, 0.0352173, 0.0372056, 0.0410261, 0.0482855, 0.0619612, 0.0881688", \
            "0.0359529, 0.036517, 0.0375866, 0.0395912, 0.0434108, 0.0506338, 0.0643631, 0.0905544");
        }
        fall_power (energy_template) {
          values ("0.0294457, 0.0301385, 0.0316014, 0.0347441, 0.0414518, 0.055419, 0.0838026, 0.140799", \
            "0.0297701, 0.0304657, 0.0319307, 0.0350808, 0.0417836, 0.0557282, 0.0840907, 0.141019", \
            "0.0302318, 0.0309431, 0.0324236, 0.0355868, 0.0422887, 0.0562332, 0.0845624, 0.141489", \
            "0.03116, 0.0319155, 0.0334726, 0.036704, 0.0434405, 0.0573806, 0.0856699, 0.142675", \
            "0.0349965, 0.035869, 0.0375861, 0.0410102, 0.0479068, 0.0619151, 0.0902165, 0.147144", \
            "0.0433695, 0.0444057, 0.0463752, 0.0501531, 0.0574117, 0.0716656, 0.100062, 0.156982", \
            "0.0514779, 0.052607, 0.0547605, 0.0587899, 0.0663486, 0.080847, 0.109399, 0.166386", \
            "0.0594096, 0.0606192, 0.0629137, 0.0671594, 0.0749892, 0.0897578, 0.118495, 0.175612", \
            "0.0749879, 0.0763415, 0.0788814, 0.0835061, 0.0918467, 0.10716, 0.136326, 0.193652", \
            "0.0902349, 0.0917087, 0.0944668, 0.0994797, 0.108365, 0.124231, 0.153883, 0.211504");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        rise_power (energy_template) {
          values ("0.0289632, 0.0293774, 0.0301997, 0.0318296, 0.0350343, 0.0413482, 0.0538871, 0.078805", \
            "0.0286546, 0.0290812, 0.0299252, 0.0315881, 0.0348444, 0.0412266, 0.0538379, 0.0787227", \
            "0.0281993, 0.0286349, 0.0294975, 0.0311997, 0.0345243, 0.0409881, 0.053659, 0.0786049", \
            "0.0276394, 0.02807, 0.0289323, 0.0306518, 0.0340221, 0.0405961, 0.053384, 0.0784657", \
            "0.0271268, 0.0275377, 0.028369, 0.0300498, 0.0333967, 0.040017, 0.0529751, 0.0782139", \
            "0.0267717, 0.0271619, 0.0279504, 0.0295575, 0.0328163, 0.0393611, 0.0523461, 0.077762", \
            "0.026636, 0.0270151, 0.0277822, 0.0293524, 0.0325451, 0.03901, 0.0519234, 0.0773494", \
            "0.0265486, 0.0269224, 0.0276792, 0.0292293, 0.0323905, 0.0388016, 0.0516733, 0.0770703", \
            "0.0263912, 0.0267538, 0.0275035, 0.0290401, 0.0321851, 0.0385484, 0.0513359, 0.0766283", \
            "0.0262908, 0.0266378, 0.0273527, 0.028851, 0.031995, 0.0383641, 0.0510959, 0.0763666");
        }
        fall_power (energy_template) {
          values ("0.0117762, 0.0117996, 0.0118389, 0.0119047, 0.0120037, 0.012146, 0.0123219, 0.0125246", \
            "0.0117372, 0.0117617, 0.0118006, 0.0118659, 0.0119671, 0.0121092, 0.0122871, 0.0124895", \
            "0.0116865, 0.011709, 0.0117509, 0.0118168, 0.0119185, 0.012061, 0.0122403, 0.0124441", \
            "0.0116198, 0.0116446, 0.011683, 0.0117535, 0.0118566, 0.0120021, 0.0121842, 0.0123918", \
            "0.011537, 0.0115626, 0.0116044, 0.0116763, 0.0117844, 0.0119304, 0.0121218, 0.0123325", \
            "0.0114485, 0.0114754, 0.0115235, 0.0115949, 0.0117055, 0.0118671, 0.0120635, 0.0122793", \
            "0.0113964, 0.0114226, 0.0114691, 0.0115453, 0.0116682, 0.0118292, 0.0120314, 0.0122542", \
            "0.0113658, 0.0113945, 0.01144, 0.0115159, 0.0116383, 0.0118112, 0.0120134, 0.012237", \
            "0.0113626, 0.0113895, 0.0114302, 0.0115064, 0.0116261, 0.0117935, 0.0120016, 0.0122251", \
            "0.0114106, 0.0114342, 0.0114734, 0.0115429, 0.0116505, 0.0118093, 0.0120131, 0.0122282");
        }
      }
      timing () {
        related_pin : "A1";
        when : "A2&!B";
        sdf_cond : "A2 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("1.12969, 1.15969, 1.22545, 1.37337, 1.69838, 2.38529, 3.7943, 6.63964", \
            "1.13803, 1.17219, 1.24371, 1.39674, 1.72519, 2.41344, 3.82281, 6.66785", \
            "1.1176, 1.16027, 1.24367, 1.40992, 1.74884, 2.44361, 3.85573, 6.70138", \
            "1.0565, 1.10855, 1.20731, 1.39461, 1.75494, 2.46539, 3.88733, 6.73686", \
            "0.987278, 1.04343, 1.15145, 1.35622, 1.74162, 2.47708, 3.9158, 6.77492", \
            "0.967322, 1.02139, 1.12798, 1.33601, 1.73489, 2.49432, 3.95817, 6.83429", \
            "1.01056, 1.06268, 1.16611, 1.37017, 1.76776, 2.53409, 4.01175, 6.90277", \
            "1.0862, 1.13739, 1.23895, 1.43985, 1.83397, 2.60102, 4.08573, 6.98688", \
            "1.27844, 1.32904, 1.42937, 1.62672, 2.01529, 2.77738, 4.26697, 7.17977", \
            "1.49074, 1.54194, 1.64196, 1.83768, 2.22212, 2.97908, 4.46682, 7.38613");
        }
        rise_transition (delay_template) {
          values ("0.523297, 0.568051, 0.657361, 0.835657, 1.19159, 1.90302, 3.32875, 6.19344", \
            "0.524224, 0.568702, 0.657738, 0.836277, 1.1922, 1.9029, 3.32884, 6.1906", \
            "0.525388, 0.570039, 0.65965, 0.837161, 1.19342, 1.90223, 3.32831, 6.17811", \
            "0.527065, 0.572056, 0.661268, 0.839341, 1.1954, 1.90387, 3.3287, 6.18514", \
            "0.529604, 0.573979, 0.663059, 0.841496, 1.19672, 1.9065, 3.32838, 6.17824", \
            "0.531918, 0.576391, 0.665251, 0.843112, 1.19861, 1.90769, 3.32953, 6.17997", \
            "0.532993, 0.57758, 0.66652, 0.844421, 1.19851, 1.90963, 3.33103, 6.18476", \
            "0.534047, 0.578413, 0.667322, 0.844155, 1.19893, 1.90898, 3.33138, 6.18028", \
            "0.534754, 0.579369, 0.668082, 0.845422, 1.20076, 1.91019, 3.33245, 6.17749", \
            "0.53537, 0.579601, 0.668388, 0.845921, 1.20132, 1.91094, 3.33075, 6.18312");
        }
        cell_fall (delay_template) {
          values ("0.439921, 0.44845, 0.469326, 0.519374, 0.633215, 0.876574, 1.37639, 2.38738", \
            "0.445268, 0.454044, 0.475164, 0.525548, 0.639451, 0.882785, 1.38254, 2.3926", \
            "0.454769, 0.464059, 0.485743, 0.536678, 0.650983, 0.894294, 1.39426, 2.40454", \
            "0.470349, 0.480545, 0.503773, 0.555866, 0.670988, 0.914666, 1.41422, 2.42477", \
            "0.494796, 0.506903, 0.532642, 0.587847, 0.705744, 0.95152, 1.45223, 2.46252", \
            "0.564377, 0.579983, 0.611262, 0.673843, 0.799186, 1.05041, 1.55461, 2.56658", \
            "0.657666, 0.674533, 0.707831, 0.77332, 0.902177, 1.15678, 1.6634, 2.67613", \
            "0.755183, 0.77255, 0.806789, 0.873996, 1.00544, 1.26253, 1.77121, 2.78537", \
            "0.953467, 0.971201, 1.00651, 1.07606, 1.2109, 1.47233, 1.98519, 3.00326", \
            "1.1527, 1.17085, 1.20691, 1.27795, 1.41572, 1.68131, 2.1978, 3.21713");
        }
        fall_transition (delay_template) {
          values ("0.198545, 0.21337, 0.242247, 0.30081, 0.418333, 0.654327, 1.12687, 2.0802", \
            "0.198754, 0.213512, 0.242593, 0.300847, 0.418584, 0.654752, 1.12742, 2.07878", \
            "0.199415, 0.213905, 0.243008, 0.301395, 0.419196, 0.65478, 1.12897, 2.08251", \
            "0.200043, 0.214499, 0.243704, 0.302262, 0.420281, 0.655843, 1.1302, 2.07971", \
            "0.200716, 0.215328, 0.244626, 0.303129, 0.420616, 0.656796, 1.13097, 2.08658", \
            "0.201405, 0.216136, 0.245278, 0.303904, 0.421308, 0.657885, 1.13213, 2.0849", \
            "0.201843, 0.216366, 0.245797, 0.304285, 0.422054, 0.658262, 1.13334, 2.08635", \
            "0.202115, 0.216814, 0.246036, 0.304663, 0.422195, 0.658105, 1.13116, 2.08208", \
            "0.2026, 0.217123, 0.246221, 0.305025, 0.422673, 0.657867, 1.13408, 2.08547", \
            "0.20304, 0.21723, 0.246437, 0.305108, 0.422702, 0.65882, 1.13293, 2.08349");
        }
      }
      timing () {
        related_pin : "A2";
        when : "A1&!B";
        sdf_cond : "A1 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.971807, 1.01491, 1.10132, 1.2755, 1.62667, 2.33407, 3.75622, 6.60514", \
            "0.979755, 1.02362, 1.11112, 1.28668, 1.63926, 2.34747, 3.77029, 6.62043", \
            "0.985189, 1.0305, 1.12036, 1.29907, 1.65503, 2.36607, 3.78996, 6.64301", \
            "0.982446, 1.02974, 1.12315, 1.30701, 1.66944, 2.38652, 3.81497, 6.6697", \
            "0.980236, 1.02906, 1.12542, 1.31477, 1.68535, 2.4119, 3.84732, 6.70758", \
            "1.00885, 1.05779, 1.15447, 1.34581, 1.72199, 2.45825, 3.90461, 6.77371", \
            "1.06688, 1.11487, 1.21084, 1.40132, 1.77743, 2.51723, 3.97044, 6.84728", \
            "1.14801, 1.19562, 1.29117, 1.48084, 1.85665, 2.59777, 4.0548, 6.93487", \
            "1.34476, 1.39276, 1.48848, 1.67755, 2.05198, 2.79291, 4.25384, 7.1454", \
            "1.55901, 1.6078, 1.70403, 1.89319, 2.26679, 3.006, 4.46787, 7.3581");
        }
        rise_transition (delay_template) {
          values ("0.598565, 0.643228, 0.732538, 0.910552, 1.26643, 1.97826, 3.40173, 6.245", \
            "0.599991, 0.644769, 0.733593, 0.911948, 1.26737, 1.97888, 3.40304, 6.24975", \
            "0.602216, 0.646795, 0.736259, 0.914259, 1.26952, 1.97945, 3.40289, 6.25601", \
            "0.604232, 0.648998, 0.738377, 0.91645, 1.27208, 1.98318, 3.40273, 6.25514", \
            "0.606018, 0.650802, 0.739836, 0.91828, 1.27353, 1.98422, 3.40419, 6.25773", \
            "0.607449, 0.65239, 0.741444, 0.920358, 1.27634, 1.98686, 3.40884, 6.25094", \
            "0.608293, 0.652566, 0.742194, 0.920957, 1.27579, 1.98673, 3.40772, 6.26382", \
            "0.609184, 0.653414, 0.743156, 0.920589, 1.2767, 1.98793, 3.40704, 6.25836", \
            "0.60911, 0.653692, 0.743394, 0.922023, 1.27585, 1.98854, 3.40861, 6.26918", \
            "0.60973, 0.654393, 0.743836, 0.922313, 1.27739, 1.98767, 3.41033, 6.25871");
        }
        cell_fall (delay_template) {
          values ("0.35018, 0.364517, 0.393781, 0.453773, 0.576849, 0.827151, 1.33196, 2.34481", \
            "0.356713, 0.371105, 0.400423, 0.460587, 0.583706, 0.833966, 1.33868, 2.35089", \
            "0.367072, 0.38161, 0.411147, 0.471534, 0.594836, 0.845322, 1.34983, 2.36205", \
            "0.385767, 0.400706, 0.430942, 0.492059, 0.615922, 0.866619, 1.37102, 2.3841", \
            "0.435336, 0.451183, 0.482712, 0.545519, 0.670992, 0.922761, 1.42759, 2.44048", \
            "0.536838, 0.553874, 0.58724, 0.652718, 0.781171, 1.03527, 1.54142, 2.5544", \
            "0.635702, 0.653342, 0.687922, 0.75514, 0.885778, 1.14185, 1.64948, 2.66326", \
            "0.73329, 0.7514, 0.786837, 0.855445, 0.987988, 1.24605, 1.75524, 2.7702", \
            "0.926522, 0.94546, 0.982394, 1.05332, 1.18915, 1.45109, 1.9637, 2.98043", \
            "1.11758, 1.13722, 1.17543, 1.24879, 1.38808, 1.65373, 2.16991, 3.18881");
        }
        fall_transition (delay_template) {
          values ("0.197826, 0.212184, 0.2413, 0.299533, 0.41713, 0.653324, 1.12555, 2.07875", \
            "0.198131, 0.212424, 0.241639, 0.300036, 0.417439, 0.65319, 1.12688, 2.07753", \
            "0.198677, 0.213215, 0.242288, 0.30078, 0.418183, 0.653784, 1.12798, 2.08043", \
            "0.199267, 0.213984, 0.243099, 0.301663, 0.419225, 0.655594, 1.12783, 2.08187", \
            "0.200374, 0.214921, 0.24432, 0.302606, 0.420112, 0.655861, 1.13059, 2.08394", \
            "0.201264, 0.215708, 0.245076, 0.303768, 0.421396, 0.656951, 1.13191, 2.08092", \
            "0.201769, 0.216247, 0.245488, 0.304023, 0.421714, 0.657805, 1.13408, 2.08644", \
            "0.20193, 0.216432, 0.24556, 0.304291, 0.422041, 0.657634, 1.1342, 2.08084", \
            "0.202344, 0.216882, 0.245859, 0.304675, 0.42243, 0.658184, 1.13153, 2.08044", \
            "0.204469, 0.218404, 0.246803, 0.304869, 0.422326, 0.657719, 1.13242, 2.07976");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b0) || (A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.834294, 0.879117, 0.968547, 1.1473, 1.50367, 2.216, 3.64216, 6.49163", \
            "0.829403, 0.87459, 0.964732, 1.14452, 1.50252, 2.21713, 3.64495, 6.49491", \
            "0.824684, 0.870177, 0.960961, 1.14207, 1.50238, 2.21953, 3.64983, 6.50033", \
            "0.826635, 0.872029, 0.962826, 1.14447, 1.50637, 2.22708, 3.66111, 6.51533", \
            "0.848054, 0.89281, 0.98271, 1.16312, 1.52446, 2.24668, 3.68562, 6.54611", \
            "0.904342, 0.94843, 1.03701, 1.21514, 1.57366, 2.2937, 3.73352, 6.59982", \
            "0.962693, 1.00642, 1.09433, 1.27122, 1.62782, 2.34511, 3.7833, 6.64881", \
            "1.02014, 1.06369, 1.15118, 1.32761, 1.68304, 2.39864, 3.83509, 6.70018", \
            "1.13072, 1.17411, 1.26145, 1.43765, 1.79269, 2.5069, 3.94072, 6.80275", \
            "1.23889, 1.28198, 1.36873, 1.54419, 1.8997, 2.61454, 4.04742, 6.90853");
        }
        rise_transition (delay_template) {
          values ("0.614398, 0.659112, 0.748114, 0.926981, 1.28253, 1.99215, 3.41722, 6.26708", \
            "0.614619, 0.659245, 0.748143, 0.926007, 1.28085, 1.99131, 3.41968, 6.26435", \
            "0.614574, 0.659109, 0.748541, 0.925958, 1.28192, 1.99331, 3.41782, 6.25457", \
            "0.614516, 0.65914, 0.748025, 0.926711, 1.28115, 1.9919, 3.41775, 6.26039", \
            "0.614433, 0.659212, 0.747897, 0.926552, 1.28176, 1.99286, 3.41877, 6.26599", \
            "0.614472, 0.659179, 0.748565, 0.926473, 1.2824, 1.99301, 3.41793, 6.26501", \
            "0.614185, 0.659122, 0.747796, 0.926515, 1.28144, 1.99359, 3.41807, 6.2644", \
            "0.614238, 0.659188, 0.747754, 0.925839, 1.28245, 1.99281, 3.419, 6.26397", \
            "0.614479, 0.658739, 0.747306, 0.925247, 1.28163, 1.9913, 3.41924, 6.25505", \
            "0.623296, 0.665407, 0.751312, 0.925333, 1.28103, 1.99383, 3.41788, 6.25846");
        }
        cell_fall (delay_template) {
          values ("0.059291, 0.0628692, 0.069925, 0.0837346, 0.110443, 0.161721, 0.260435, 0.45284", \
            "0.0631185, 0.0666856, 0.0737187, 0.0874905, 0.114159, 0.165405, 0.264103, 0.456503", \
            "0.070945, 0.0744629, 0.0814402, 0.0951297, 0.121707, 0.172866, 0.271528, 0.463928", \
            "0.0870769, 0.0904809, 0.0972509, 0.1107, 0.136985, 0.187955, 0.286535, 0.478908", \
            "0.119483, 0.123083, 0.129939, 0.14277, 0.168199, 0.218402, 0.316725, 0.509055", \
            "0.165184, 0.170254, 0.179984, 0.19777, 0.228927, 0.280688, 0.377827, 0.569731", \
            "0.196131, 0.202399, 0.214371, 0.236364, 0.274801, 0.338303, 0.439325, 0.630657", \
            "0.218844, 0.226176, 0.240049, 0.265735, 0.310537, 0.384495, 0.500045, 0.691634", \
            "0.249345, 0.258403, 0.275659, 0.307605, 0.363476, 0.455726, 0.599395, 0.814238", \
            "0.267161, 0.277764, 0.297962, 0.335274, 0.400782, 0.508917, 0.67734, 0.927872");
        }
        fall_transition (delay_template) {
          values ("0.0679138, 0.0721893, 0.0806833, 0.0974713, 0.130373, 0.195017, 0.322447, 0.575797", \
            "0.0676729, 0.0719652, 0.0804493, 0.097202, 0.130148, 0.194823, 0.322239, 0.575743", \
            "0.0672111, 0.0714842, 0.0799521, 0.0967471, 0.129751, 0.194508, 0.32209, 0.575667", \
            "0.0695073, 0.0731904, 0.0808248, 0.0964426, 0.128962, 0.193939, 0.321801, 0.575552", \
            "0.0844419, 0.0873284, 0.0933006, 0.106029, 0.133655, 0.19377, 0.321194, 0.575249", \
            "0.120446, 0.123739, 0.130091, 0.141961, 0.164006, 0.212767, 0.325492, 0.57484", \
            "0.150418, 0.154394, 0.161974, 0.176121, 0.201672, 0.246398, 0.345637, 0.57776", \
            "0.176955, 0.181435, 0.19018, 0.206493, 0.235361, 0.285237, 0.375429, 0.591128", \
            "0.223711, 0.229298, 0.240096, 0.259943, 0.2952, 0.354867, 0.452012, 0.64031", \
            "0.265054, 0.271658, 0.28443, 0.307479, 0.348277, 0.417041, 0.526157, 0.707359");
        }
      }
    }
  }
}
