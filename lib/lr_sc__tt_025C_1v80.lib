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
      capacitance : 0.00552068;
      rise_capacitance : 0.0055395;
      fall_capacitance : 0.00550186;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00499482;
      rise_capacitance : 0.00499452;
      fall_capacitance : 0.00499511;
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
          values ("0.042298, 0.0421903, 0.0422015, 0.0427733, 0.0448864, 0.0503146, 0.062305, 0.0870413", \
            "0.0422046, 0.04223, 0.0424, 0.043106, 0.0453026, 0.050749, 0.062712, 0.0874292", \
            "0.0409424, 0.0412356, 0.0417898, 0.0429086, 0.0454168, 0.0510455, 0.0630845, 0.0878778", \
            "0.0380101, 0.038634, 0.0396975, 0.0415145, 0.0447179, 0.0508377, 0.0631577, 0.0880108", \
            "0.0342176, 0.0349863, 0.036389, 0.0388064, 0.042859, 0.0498095, 0.0626809, 0.0879219", \
            "0.0308886, 0.0316029, 0.0329821, 0.0355495, 0.0400844, 0.0478479, 0.0615433, 0.0873152", \
            "0.0298083, 0.0304675, 0.0317487, 0.0342027, 0.0387204, 0.0467334, 0.0609005, 0.0870953", \
            "0.029858, 0.0304882, 0.0317186, 0.0340813, 0.0385095, 0.0465638, 0.0609821, 0.0875372", \
            "0.0313867, 0.0320101, 0.0332109, 0.0354736, 0.0397542, 0.0476932, 0.0622893, 0.0892462", \
            "0.0336188, 0.0342624, 0.0354688, 0.0377062, 0.0418735, 0.0496704, 0.0642104, 0.0913592");
        }
        fall_power (energy_template) {
          values ("0.0419546, 0.0417996, 0.0420423, 0.0437241, 0.0490646, 0.0619994, 0.0896685, 0.146379", \
            "0.0422036, 0.0420631, 0.042335, 0.0440458, 0.0493844, 0.0622844, 0.0899762, 0.146566", \
            "0.0424754, 0.0424145, 0.0427596, 0.0445113, 0.0498706, 0.0627485, 0.0903836, 0.147009", \
            "0.0426003, 0.0426616, 0.0431953, 0.0450968, 0.0505321, 0.063417, 0.0910058, 0.147605", \
            "0.0420789, 0.0424116, 0.0432903, 0.0456355, 0.0514328, 0.0645742, 0.0922836, 0.148923", \
            "0.0441437, 0.0449711, 0.0466424, 0.0500021, 0.0568096, 0.0706683, 0.0988053, 0.155546", \
            "0.049572, 0.0505841, 0.0525365, 0.0563051, 0.0636045, 0.0778924, 0.106305, 0.163314", \
            "0.055597, 0.0566831, 0.0587747, 0.0627918, 0.0704178, 0.0850833, 0.11375, 0.170806", \
            "0.0680908, 0.0692463, 0.0715067, 0.0758763, 0.0840139, 0.0992519, 0.128504, 0.185808", \
            "0.0807174, 0.0819369, 0.0843044, 0.088924, 0.097513, 0.113334, 0.14304, 0.200948");
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1&!B";
        rise_power (energy_template) {
          values ("0.0367316, 0.0370913, 0.0378225, 0.0393091, 0.0423557, 0.048505, 0.0609284, 0.0857694", \
            "0.0366024, 0.0369846, 0.0377388, 0.0392642, 0.0423361, 0.0485125, 0.0609565, 0.0858108", \
            "0.0362103, 0.0366296, 0.0374568, 0.0390678, 0.0422349, 0.0484919, 0.0609466, 0.0859312", \
            "0.0352868, 0.0357749, 0.036709, 0.0384878, 0.0418493, 0.0482855, 0.0608642, 0.0859271", \
            "0.0338337, 0.0343755, 0.0354083, 0.0373725, 0.0410034, 0.04774, 0.0605746, 0.0857511", \
            "0.0322427, 0.0327859, 0.0338446, 0.0358761, 0.0397007, 0.0467706, 0.0599559, 0.0854242", \
            "0.0316962, 0.0322149, 0.0332512, 0.0352636, 0.0391007, 0.0462868, 0.05969, 0.0854212", \
            "0.0319536, 0.0324724, 0.033492, 0.0354889, 0.039323, 0.0465586, 0.060093, 0.0859484", \
            "0.0336557, 0.0341845, 0.0352242, 0.0372158, 0.041035, 0.048287, 0.0619746, 0.0880876", \
            "0.0359592, 0.0365247, 0.037587, 0.0395978, 0.0434199, 0.0506451, 0.0643759, 0.0905428");
        }
        fall_power (energy_template) {
          values ("0.0295009, 0.0301874, 0.0316422, 0.0347855, 0.0414835, 0.0554477, 0.0838273, 0.140727", \
            "0.0298251, 0.0305168, 0.0319793, 0.0351221, 0.0418154, 0.0557685, 0.084112, 0.141035", \
            "0.0302863, 0.0309957, 0.0324764, 0.0356284, 0.0423242, 0.056264, 0.0845825, 0.14158", \
            "0.0312158, 0.0319723, 0.0335211, 0.0367469, 0.0434766, 0.057411, 0.0856934, 0.142702", \
            "0.0350508, 0.0359206, 0.0376355, 0.0410515, 0.0479446, 0.0619454, 0.0902422, 0.147167", \
            "0.0434199, 0.0444544, 0.0464239, 0.0502008, 0.0574497, 0.0716985, 0.100089, 0.157011", \
            "0.051528, 0.0526587, 0.054808, 0.0588368, 0.0663871, 0.0808796, 0.109445, 0.166412", \
            "0.05946, 0.0606697, 0.0629597, 0.0672028, 0.0750247, 0.0897914, 0.118536, 0.175641", \
            "0.0750402, 0.0763919, 0.0789258, 0.0835553, 0.0918935, 0.107192, 0.136359, 0.193678", \
            "0.0902921, 0.0917708, 0.0945117, 0.0995238, 0.108405, 0.124265, 0.153912, 0.211531");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        rise_power (energy_template) {
          values ("0.0289512, 0.0293645, 0.0301871, 0.0318166, 0.0350127, 0.0413353, 0.0538745, 0.0787878", \
            "0.0286429, 0.0290684, 0.0299125, 0.0315755, 0.0348318, 0.0412132, 0.0538251, 0.0787101", \
            "0.0281865, 0.0286222, 0.0294848, 0.0311872, 0.0345117, 0.0409754, 0.0536474, 0.0785923", \
            "0.0276267, 0.0280573, 0.0289199, 0.0306353, 0.0340095, 0.0405835, 0.0533714, 0.0784529", \
            "0.0271125, 0.0275251, 0.0283564, 0.0300372, 0.033389, 0.0400043, 0.0529624, 0.0782006", \
            "0.0267592, 0.0271493, 0.0279379, 0.029545, 0.0328037, 0.0393483, 0.0523335, 0.0777491", \
            "0.0266237, 0.027003, 0.0277689, 0.0293395, 0.0325325, 0.0389973, 0.0519108, 0.0773367", \
            "0.0265361, 0.0269085, 0.0276668, 0.0292167, 0.0323779, 0.0387885, 0.0516498, 0.0770478", \
            "0.0263789, 0.0267414, 0.0274911, 0.0290276, 0.0321724, 0.0385361, 0.0513258, 0.076618", \
            "0.0262786, 0.0266256, 0.0273404, 0.0288423, 0.0319824, 0.038347, 0.0510834, 0.076354");
        }
        fall_power (energy_template) {
          values ("0.0117762, 0.0117996, 0.0118389, 0.0119047, 0.0120037, 0.012146, 0.012322, 0.0125247", \
            "0.0117372, 0.0117617, 0.0118007, 0.011866, 0.0119672, 0.0121092, 0.0122871, 0.0124895", \
            "0.0116866, 0.011709, 0.0117509, 0.0118168, 0.011918, 0.012061, 0.0122403, 0.0124441", \
            "0.0116198, 0.0116446, 0.0116844, 0.0117535, 0.0118566, 0.0120021, 0.0121842, 0.0123918", \
            "0.011537, 0.0115626, 0.0116058, 0.0116763, 0.0117844, 0.0119304, 0.0121219, 0.0123325", \
            "0.0114485, 0.0114754, 0.0115234, 0.0115949, 0.0117054, 0.0118671, 0.0120635, 0.0122793", \
            "0.0113963, 0.0114226, 0.0114691, 0.0115453, 0.0116682, 0.0118284, 0.0120314, 0.0122542", \
            "0.0113658, 0.0113945, 0.01144, 0.0115159, 0.0116384, 0.0118112, 0.0120134, 0.012237", \
            "0.0113626, 0.0113895, 0.0114303, 0.0115064, 0.0116261, 0.0117935, 0.0120016, 0.0122263", \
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
          values ("1.12374, 1.15411, 1.22064, 1.36929, 1.69488, 2.3822, 3.79177, 6.63733", \
            "1.13242, 1.16688, 1.2389, 1.3926, 1.72166, 2.41038, 3.82001, 6.66387", \
            "1.11266, 1.15542, 1.23913, 1.40582, 1.74534, 2.44055, 3.85316, 6.69872", \
            "1.05253, 1.10478, 1.2035, 1.391, 1.75163, 2.46243, 3.88455, 6.73433", \
            "0.984491, 1.04054, 1.14864, 1.35323, 1.7387, 2.47431, 3.9131, 6.77304", \
            "0.965326, 1.01927, 1.12585, 1.33378, 1.73249, 2.49183, 3.95564, 6.83387", \
            "1.00894, 1.06105, 1.16438, 1.36826, 1.76566, 2.5319, 4.00936, 6.90037", \
            "1.08457, 1.1358, 1.23729, 1.43802, 1.83203, 2.59893, 4.0835, 6.9848", \
            "1.27696, 1.32762, 1.42791, 1.62507, 2.01355, 2.77562, 4.26506, 7.1788", \
            "1.48943, 1.54048, 1.6405, 1.83621, 2.22051, 2.97733, 4.46482, 7.38336");
        }
        rise_transition (delay_template) {
          values ("0.522779, 0.567779, 0.657417, 0.835311, 1.19145, 1.90235, 3.32821, 6.19387", \
            "0.523908, 0.568423, 0.657552, 0.835772, 1.19172, 1.90269, 3.32858, 6.18375", \
            "0.525039, 0.569818, 0.65943, 0.837446, 1.19309, 1.90192, 3.32881, 6.17638", \
            "0.526866, 0.571759, 0.661015, 0.83917, 1.19515, 1.90525, 3.32855, 6.18476", \
            "0.529221, 0.573984, 0.662849, 0.841181, 1.19646, 1.90613, 3.32818, 6.17949", \
            "0.53165, 0.575974, 0.66533, 0.842962, 1.19769, 1.90742, 3.32933, 6.18082", \
            "0.532962, 0.577426, 0.666457, 0.844009, 1.19816, 1.90938, 3.33082, 6.1844", \
            "0.533634, 0.578309, 0.666668, 0.844622, 1.19864, 1.90939, 3.33121, 6.1732", \
            "0.534748, 0.578749, 0.667803, 0.845524, 1.20055, 1.90898, 3.33191, 6.18215", \
            "0.535008, 0.579713, 0.668454, 0.845709, 1.20104, 1.91019, 3.33138, 6.18774");
        }
        cell_fall (delay_template) {
          values ("0.437982, 0.446639, 0.467745, 0.51805, 0.632068, 0.875567, 1.37545, 2.38652", \
            "0.443411, 0.452208, 0.473582, 0.524196, 0.638333, 0.881715, 1.38198, 2.39204", \
            "0.452857, 0.462277, 0.484257, 0.535312, 0.649817, 0.893247, 1.39313, 2.40358", \
            "0.468496, 0.478811, 0.502265, 0.554527, 0.669842, 0.913661, 1.41334, 2.42391", \
            "0.493059, 0.505285, 0.531103, 0.586598, 0.704619, 0.950486, 1.45129, 2.46219", \
            "0.562989, 0.57863, 0.610037, 0.672721, 0.798134, 1.04947, 1.55383, 2.56554", \
            "0.656428, 0.673352, 0.70669, 0.772267, 0.90122, 1.15581, 1.66248, 2.6765", \
            "0.754022, 0.771432, 0.805687, 0.872949, 1.00419, 1.2616, 1.77027, 2.7845", \
            "0.952249, 0.970086, 1.00543, 1.07505, 1.20984, 1.47136, 1.98452, 3.00093", \
            "1.1515, 1.16973, 1.20573, 1.27693, 1.41474, 1.6804, 2.19693, 3.21819");
        }
        fall_transition (delay_template) {
          values ("0.198565, 0.213233, 0.242157, 0.300854, 0.418246, 0.654291, 1.1266, 2.08008", \
            "0.198901, 0.213287, 0.24251, 0.300841, 0.41862, 0.653871, 1.12891, 2.07769", \
            "0.199322, 0.213702, 0.242881, 0.301472, 0.419111, 0.654961, 1.12741, 2.0816", \
            "0.199973, 0.214384, 0.243664, 0.302047, 0.419992, 0.655532, 1.13063, 2.07816", \
            "0.200597, 0.215213, 0.244622, 0.303052, 0.421073, 0.656466, 1.13137, 2.08399", \
            "0.201341, 0.215928, 0.245295, 0.303832, 0.421642, 0.657701, 1.12993, 2.08623", \
            "0.2019, 0.21641, 0.245604, 0.30438, 0.421973, 0.657623, 1.13251, 2.08384", \
            "0.202046, 0.216616, 0.24604, 0.304645, 0.42181, 0.658095, 1.13243, 2.08114", \
            "0.20252, 0.21708, 0.246047, 0.30495, 0.422093, 0.658366, 1.13155, 2.08425", \
            "0.203005, 0.217153, 0.246329, 0.30513, 0.422584, 0.65879, 1.13261, 2.08618");
        }
      }
      timing () {
        related_pin : "A2";
        when : "A1&!B";
        sdf_cond : "A1 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.972809, 1.01582, 1.10223, 1.27633, 1.62751, 2.33474, 3.75694, 6.60576", \
            "0.980741, 1.0246, 1.11205, 1.28756, 1.64009, 2.34823, 3.77146, 6.62122", \
            "0.986101, 1.03135, 1.12125, 1.29992, 1.65582, 2.36693, 3.79071, 6.64371", \
            "0.983173, 1.03052, 1.12389, 1.30778, 1.67017, 2.38727, 3.81529, 6.67037", \
            "0.980763, 1.02962, 1.12594, 1.31538, 1.68601, 2.41268, 3.84803, 6.7083", \
            "1.00937, 1.05819, 1.15491, 1.34624, 1.72225, 2.45881, 3.90524, 6.77436", \
            "1.06715, 1.11522, 1.21114, 1.40165, 1.77795, 2.51776, 3.971, 6.84831", \
            "1.1483, 1.19605, 1.29144, 1.48125, 1.85701, 2.59818, 4.05533, 6.93542", \
            "1.34496, 1.39304, 1.48862, 1.67787, 2.0523, 2.79303, 4.25455, 7.14196", \
            "1.5592, 1.60804, 1.70407, 1.89334, 2.26709, 3.00635, 4.46829, 7.35789");
        }
        rise_transition (delay_template) {
          values ("0.598339, 0.642613, 0.732312, 0.910747, 1.26622, 1.97745, 3.4016, 6.24406", \
            "0.599844, 0.644576, 0.733426, 0.911715, 1.26705, 1.97867, 3.4029, 6.25412", \
            "0.601797, 0.646441, 0.736037, 0.913478, 1.26935, 1.98026, 3.40263, 6.25592", \
            "0.603851, 0.648662, 0.737881, 0.91641, 1.27166, 1.98288, 3.40355, 6.25482", \
            "0.605937, 0.650238, 0.73998, 0.917801, 1.27335, 1.98535, 3.406, 6.25756", \
            "0.607441, 0.652079, 0.741289, 0.91972, 1.27477, 1.98663, 3.40862, 6.25035", \
            "0.608199, 0.652606, 0.741768, 0.920788, 1.2759, 1.98577, 3.40801, 6.26477", \
            "0.608943, 0.653653, 0.742929, 0.920887, 1.27658, 1.98652, 3.4071, 6.25778", \
            "0.608886, 0.654028, 0.743017, 0.921793, 1.27557, 1.98792, 3.41266, 6.26538", \
            "0.609444, 0.654151, 0.743451, 0.921655, 1.27604, 1.98745, 3.40999, 6.25794");
        }
        cell_fall (delay_template) {
          values ("0.350612, 0.364909, 0.39408, 0.454101, 0.577096, 0.827392, 1.33217, 2.34417", \
            "0.357133, 0.371491, 0.400804, 0.46091, 0.583954, 0.834314, 1.33884, 2.35109", \
            "0.367486, 0.382012, 0.411536, 0.471861, 0.595119, 0.845573, 1.34998, 2.36292", \
            "0.386183, 0.401133, 0.431312, 0.492392, 0.616209, 0.86687, 1.37122, 2.38434", \
            "0.435737, 0.451574, 0.483083, 0.545833, 0.671289, 0.922987, 1.4278, 2.4407", \
            "0.537198, 0.554218, 0.587582, 0.653067, 0.781463, 1.03553, 1.54164, 2.55464", \
            "0.63606, 0.653704, 0.688264, 0.755496, 0.88607, 1.1421, 1.64988, 2.66348", \
            "0.733634, 0.751766, 0.787174, 0.855762, 0.988219, 1.24631, 1.75558, 2.77045", \
            "0.926879, 0.945808, 0.982723, 1.05368, 1.1895, 1.45133, 1.96396, 2.98064", \
            "1.11796, 1.13767, 1.17573, 1.24908, 1.38838, 1.65399, 2.17013, 3.18903");
        }
        fall_transition (delay_template) {
          values ("0.197775, 0.212073, 0.241178, 0.299487, 0.41692, 0.653222, 1.12557, 2.07359", \
            "0.198058, 0.212576, 0.241717, 0.300076, 0.417375, 0.653013, 1.12732, 2.07749", \
            "0.198608, 0.213177, 0.242088, 0.300698, 0.418092, 0.653603, 1.12753, 2.08014", \
            "0.199205, 0.214013, 0.243038, 0.301669, 0.419118, 0.655519, 1.12769, 2.08225", \
            "0.200298, 0.214816, 0.244193, 0.302595, 0.420219, 0.656115, 1.13044, 2.08341", \
            "0.201117, 0.215732, 0.244936, 0.303442, 0.421317, 0.656873, 1.13176, 2.08099", \
            "0.201692, 0.216227, 0.245239, 0.30381, 0.421637, 0.657726, 1.13143, 2.08621", \
            "0.201838, 0.216323, 0.245563, 0.304229, 0.421916, 0.657387, 1.13169, 2.07986", \
            "0.202267, 0.216757, 0.246055, 0.304545, 0.421772, 0.658068, 1.13135, 2.08053", \
            "0.204339, 0.218336, 0.246701, 0.304709, 0.422124, 0.657614, 1.13196, 2.08004");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b0) || (A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.834074, 0.878877, 0.968309, 1.14705, 1.50319, 2.21575, 3.64192, 6.4913", \
            "0.829165, 0.874353, 0.96449, 1.14428, 1.50228, 2.21691, 3.64471, 6.49467", \
            "0.824444, 0.869933, 0.960718, 1.14183, 1.50214, 2.21929, 3.64965, 6.50009", \
            "0.826393, 0.871783, 0.962593, 1.14414, 1.50612, 2.22684, 3.66087, 6.51509", \
            "0.847817, 0.892565, 0.982468, 1.16287, 1.52424, 2.24644, 3.68538, 6.54585", \
            "0.904106, 0.948189, 1.03677, 1.2149, 1.57342, 2.29346, 3.73328, 6.59957", \
            "0.962459, 1.00619, 1.0941, 1.27098, 1.62758, 2.34487, 3.78306, 6.64856", \
            "1.0199, 1.0634, 1.15094, 1.32737, 1.6828, 2.39838, 3.83447, 6.69941", \
            "1.13049, 1.17388, 1.26121, 1.43742, 1.79245, 2.50667, 3.94053, 6.80255", \
            "1.23866, 1.28175, 1.3685, 1.54396, 1.8995, 2.61432, 4.04719, 6.90829");
        }
        rise_transition (delay_template) {
          values ("0.614155, 0.658889, 0.747974, 0.926523, 1.28167, 1.99195, 3.41698, 6.26596", \
            "0.614474, 0.658956, 0.747906, 0.925775, 1.28062, 1.99125, 3.41936, 6.26411", \
            "0.614306, 0.658876, 0.748307, 0.925999, 1.28168, 1.99307, 3.41701, 6.25435", \
            "0.614274, 0.658884, 0.748171, 0.925684, 1.28092, 1.9915, 3.41751, 6.26015", \
            "0.614162, 0.659008, 0.747641, 0.926318, 1.28209, 1.99262, 3.41853, 6.26568", \
            "0.614233, 0.658796, 0.748339, 0.926231, 1.28217, 1.9925, 3.41771, 6.26477", \
            "0.613974, 0.658849, 0.747554, 0.926112, 1.28121, 1.99336, 3.41783, 6.26416", \
            "0.613968, 0.658641, 0.747534, 0.925602, 1.28222, 1.99273, 3.41442, 6.26061", \
            "0.614245, 0.65851, 0.747162, 0.925016, 1.28138, 1.99108, 3.41971, 6.25514", \
            "0.623069, 0.665185, 0.751044, 0.925102, 1.28021, 1.99341, 3.41766, 6.25825");
        }
        cell_fall (delay_template) {
          values ("0.0592723, 0.0628506, 0.0699068, 0.0837168, 0.110426, 0.161704, 0.260419, 0.452825", \
            "0.0630998, 0.0666672, 0.0737005, 0.0874728, 0.114142, 0.165388, 0.264088, 0.456488", \
            "0.0709266, 0.0744446, 0.0814222, 0.0951121, 0.121688, 0.172849, 0.271512, 0.463913", \
            "0.0870592, 0.0904632, 0.0972339, 0.110683, 0.136968, 0.187939, 0.286519, 0.478892", \
            "0.119464, 0.123065, 0.129922, 0.142754, 0.168182, 0.218385, 0.316709, 0.50904", \
            "0.165158, 0.170228, 0.17996, 0.197748, 0.228908, 0.280672, 0.377812, 0.569715", \
            "0.196098, 0.202366, 0.21434, 0.236337, 0.274778, 0.338285, 0.439309, 0.630641", \
            "0.218806, 0.226138, 0.240014, 0.265704, 0.31051, 0.384473, 0.500028, 0.691619", \
            "0.249297, 0.258357, 0.275615, 0.307565, 0.363443, 0.455699, 0.599374, 0.814221", \
            "0.267105, 0.27771, 0.29791, 0.335228, 0.400742, 0.508885, 0.677316, 0.927855");
        }
        fall_transition (delay_template) {
          values ("0.0678908, 0.0721542, 0.0806604, 0.09745, 0.130351, 0.194995, 0.322425, 0.575775", \
            "0.0676503, 0.0719428, 0.0804279, 0.0971796, 0.130126, 0.194801, 0.322218, 0.575721", \
            "0.0671922, 0.0714632, 0.0799308, 0.096708, 0.12973, 0.194486, 0.322068, 0.575646", \
            "0.0694834, 0.0731842, 0.0808058, 0.096418, 0.128939, 0.193855, 0.32178, 0.575532", \
            "0.0844315, 0.0873287, 0.0932877, 0.106009, 0.133626, 0.193672, 0.321181, 0.575227", \
            "0.120474, 0.123739, 0.130075, 0.14194, 0.163995, 0.212787, 0.325465, 0.574821", \
            "0.150388, 0.154374, 0.161935, 0.176106, 0.201663, 0.246377, 0.34572, 0.577348", \
            "0.176958, 0.181463, 0.190128, 0.206427, 0.235369, 0.285226, 0.375892, 0.59133", \
            "0.223694, 0.229323, 0.240066, 0.25993, 0.295303, 0.354841, 0.451815, 0.640278", \
            "0.265051, 0.271758, 0.284396, 0.307383, 0.348255, 0.417019, 0.527017, 0.707329");
        }
      }
    }
  }
}
