/* Written by `lucidrows characterise --corner tt_025C_1v80` from the netlists of `signoff extract`; do not edit. */
/* Every table is taken from a settled operating point. When the same input had its opposite edge less
   than 32 ns earlier, a delay can exceed its table by more than 5% or 2 ps. The worst case is
   lr_sc__staoi21_1 from A1 with Y rising, 9.9% slower 4.2 ns after that edge (20 ps, 0.5 fF). Every
   other arc stays within 5% once the edges are 4 ns plus 400 ns/pF of load apart. See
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
    cell_leakage_power : 0.0469611;
    leakage_power () { when : "!A1&!A2&!B"; value : 0.040818; }
    leakage_power () { when : "!A1&!A2&B"; value : 0.0477086; }
    leakage_power () { when : "!A1&A2&!B"; value : 0.0456557; }
    leakage_power () { when : "!A1&A2&B"; value : 0.0499164; }
    leakage_power () { when : "A1&!A2&!B"; value : 0.0506823; }
    leakage_power () { when : "A1&!A2&B"; value : 0.0499162; }
    leakage_power () { when : "A1&A2&!B"; value : 0.0456063; }
    leakage_power () { when : "A1&A2&B"; value : 0.0453851; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00518343;
      rise_capacitance : 0.00518136;
      fall_capacitance : 0.00518549;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00452869;
      rise_capacitance : 0.00454134;
      fall_capacitance : 0.00451603;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00222945;
      rise_capacitance : 0.00222587;
      fall_capacitance : 0.00223303;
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
          values ("0.0358929, 0.0361078, 0.0365995, 0.0377637, 0.0404476, 0.0463046, 0.0585446, 0.0834503", \
            "0.0357448, 0.0360466, 0.0366519, 0.0379314, 0.0407007, 0.0466048, 0.0588653, 0.0837177", \
            "0.0348407, 0.0352981, 0.0361439, 0.0377038, 0.040716, 0.0467832, 0.0591122, 0.0840474", \
            "0.0328481, 0.0334949, 0.034632, 0.0366274, 0.0401216, 0.0465737, 0.0591341, 0.0841881", \
            "0.0301963, 0.0309148, 0.0322336, 0.0345974, 0.0386594, 0.0457146, 0.0587465, 0.0840688", \
            "0.0277669, 0.0284224, 0.0296944, 0.0320957, 0.0364603, 0.0441023, 0.0577561, 0.0835915", \
            "0.0269672, 0.0275716, 0.0287597, 0.0310613, 0.0353744, 0.043186, 0.0572138, 0.0834157", \
            "0.0271119, 0.0276974, 0.0288441, 0.0310709, 0.0353101, 0.0431374, 0.0573635, 0.0838523", \
            "0.028647, 0.029245, 0.0303965, 0.0325781, 0.0367175, 0.0444688, 0.0588249, 0.0855779", \
            "0.0308214, 0.0314625, 0.0326555, 0.0348453, 0.0389356, 0.0465717, 0.0609006, 0.0878242");
        }
        fall_power (energy_template) {
          values ("0.0352029, 0.0355446, 0.0365152, 0.0390729, 0.0452042, 0.0587441, 0.0868619, 0.143575", \
            "0.0354916, 0.0358759, 0.0368483, 0.0394119, 0.0455325, 0.0590668, 0.0870877, 0.143916", \
            "0.0358895, 0.0362996, 0.0373418, 0.0399183, 0.046035, 0.0595497, 0.0875779, 0.144365", \
            "0.0362661, 0.0367511, 0.0378814, 0.0405652, 0.0467333, 0.0602029, 0.0882609, 0.145005", \
            "0.036318, 0.036984, 0.0383907, 0.0414004, 0.0479046, 0.0616126, 0.0897631, 0.146578", \
            "0.0399422, 0.0409307, 0.042852, 0.0465789, 0.0537937, 0.0680524, 0.0965375, 0.153476", \
            "0.0457962, 0.0469107, 0.0490254, 0.0530805, 0.0606992, 0.0753259, 0.103996, 0.161174", \
            "0.0519518, 0.0531252, 0.0553956, 0.059654, 0.067582, 0.0825203, 0.111462, 0.168788", \
            "0.0643935, 0.0656696, 0.0681132, 0.0727525, 0.0812206, 0.0967578, 0.126236, 0.183811", \
            "0.0767285, 0.0781195, 0.0807463, 0.0857148, 0.0947151, 0.110811, 0.140753, 0.198689");
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1&!B";
        rise_power (energy_template) {
          values ("0.0326925, 0.0330779, 0.0338471, 0.0353982, 0.0385026, 0.0447292, 0.0572402, 0.082057", \
            "0.0325779, 0.0329776, 0.033766, 0.0353399, 0.0384715, 0.0447131, 0.0571911, 0.0821581", \
            "0.0322642, 0.0326916, 0.0335268, 0.0351675, 0.0383721, 0.0446755, 0.0571735, 0.082177", \
            "0.0315389, 0.0320119, 0.0329298, 0.0346895, 0.0380471, 0.0444943, 0.057086, 0.0821636", \
            "0.0303862, 0.0308955, 0.0318879, 0.0337899, 0.0373493, 0.0440331, 0.0568476, 0.0820607", \
            "0.0291188, 0.0296253, 0.030632, 0.032583, 0.0362857, 0.043232, 0.05635, 0.0817293", \
            "0.0287935, 0.0292925, 0.0302753, 0.0322142, 0.0359355, 0.0429865, 0.0562923, 0.0818484", \
            "0.0291929, 0.0296932, 0.0306789, 0.0326103, 0.0363339, 0.0434288, 0.0568529, 0.0825627", \
            "0.0310147, 0.0315307, 0.0325431, 0.0344824, 0.0382197, 0.0453452, 0.0589005, 0.084819", \
            "0.033348, 0.0339023, 0.0349492, 0.0369293, 0.0406754, 0.0477974, 0.0613823, 0.0874279");
        }
        fall_power (energy_template) {
          values ("0.025389, 0.0262428, 0.0279632, 0.0314608, 0.0385105, 0.0528147, 0.0813757, 0.138498", \
            "0.0256152, 0.0264743, 0.0282033, 0.0317048, 0.03877, 0.0530464, 0.0816401, 0.138741", \
            "0.0259271, 0.0268066, 0.028562, 0.0320919, 0.0391798, 0.0534586, 0.081968, 0.139168", \
            "0.0266926, 0.0276157, 0.0294352, 0.0330346, 0.0401819, 0.0544756, 0.0830839, 0.140203", \
            "0.0303874, 0.0314077, 0.0333708, 0.0371557, 0.0444841, 0.0588628, 0.0875004, 0.144737", \
            "0.038684, 0.039842, 0.0420332, 0.0461347, 0.053798, 0.0684596, 0.0971904, 0.154347", \
            "0.0466401, 0.0479088, 0.0502829, 0.0546459, 0.0626198, 0.0775396, 0.106497, 0.163742", \
            "0.0543789, 0.0557485, 0.0582999, 0.062912, 0.0711791, 0.0863828, 0.115438, 0.173004", \
            "0.0694347, 0.0710092, 0.0739006, 0.0790048, 0.0878762, 0.103672, 0.133223, 0.190855", \
            "0.0840864, 0.0858471, 0.0890427, 0.0946473, 0.104174, 0.120647, 0.15072, 0.208772");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        rise_power (energy_template) {
          values ("0.0276008, 0.028015, 0.0288382, 0.0304653, 0.0336615, 0.0399846, 0.0525446, 0.0774161", \
            "0.0272832, 0.0277085, 0.0285538, 0.0302179, 0.0334727, 0.0398495, 0.0524347, 0.0773476", \
            "0.0268182, 0.0272546, 0.0281216, 0.029822, 0.0331436, 0.0396121, 0.0523217, 0.0773774", \
            "0.0262582, 0.0266873, 0.0275457, 0.0292644, 0.0326359, 0.0392099, 0.0520056, 0.0771476", \
            "0.0257459, 0.0261527, 0.0269786, 0.0286524, 0.031999, 0.038619, 0.0515549, 0.0768237", \
            "0.0253964, 0.0257791, 0.0265609, 0.0281595, 0.0314091, 0.0379567, 0.0509191, 0.0763482", \
            "0.0252611, 0.0256346, 0.0263974, 0.0279527, 0.0311416, 0.0375974, 0.0505519, 0.0760191", \
            "0.0251757, 0.0255438, 0.0262957, 0.0278353, 0.0309889, 0.0373837, 0.050266, 0.0756918", \
            "0.0250196, 0.0253803, 0.0261178, 0.0276456, 0.0307755, 0.0371357, 0.0499133, 0.0753167", \
            "0.0249247, 0.0252701, 0.0259761, 0.0274624, 0.0305867, 0.0369405, 0.0496787, 0.074951");
        }
        fall_power (energy_template) {
          values ("0.0119004, 0.0119235, 0.0119619, 0.0120283, 0.0121283, 0.0122697, 0.0124467, 0.0126493", \
            "0.0118607, 0.0118836, 0.0119242, 0.011989, 0.0120906, 0.0122333, 0.0124118, 0.0126144", \
            "0.0118092, 0.0118309, 0.0118726, 0.0119393, 0.0120413, 0.0121849, 0.0123652, 0.0125689", \
            "0.0117421, 0.0117662, 0.011806, 0.0118769, 0.0119797, 0.0121259, 0.012309, 0.0125164", \
            "0.0116592, 0.0116838, 0.0117252, 0.0117977, 0.0119064, 0.0120559, 0.0122448, 0.0124588", \
            "0.01157, 0.011596, 0.0116423, 0.0117152, 0.0118284, 0.0119895, 0.0121876, 0.0124042", \
            "0.0115129, 0.0115428, 0.0115879, 0.0116658, 0.011789, 0.0119512, 0.0121547, 0.0123796", \
            "0.011482, 0.0115113, 0.0115566, 0.0116354, 0.0117598, 0.0119334, 0.0121383, 0.0123627", \
            "0.0114826, 0.011507, 0.0115487, 0.0116265, 0.0117431, 0.0119138, 0.0121254, 0.0123508", \
            "0.0115308, 0.0115533, 0.0115921, 0.011663, 0.0117719, 0.0119311, 0.0121347, 0.0123531");
        }
      }
      timing () {
        related_pin : "A1";
        when : "A2&!B";
        sdf_cond : "A2 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.967499, 1.00688, 1.08704, 1.25246, 1.59416, 2.29329, 3.71091, 6.55752", \
            "0.97384, 1.01601, 1.10013, 1.26978, 1.61469, 2.31605, 3.73372, 6.58208", \
            "0.96341, 1.01035, 1.10191, 1.28058, 1.63388, 2.34099, 3.76108, 6.6113", \
            "0.929187, 0.981667, 1.08198, 1.27382, 1.64205, 2.36157, 3.78972, 6.6423", \
            "0.892933, 0.947223, 1.05248, 1.25488, 1.63957, 2.37751, 3.82024, 6.68176", \
            "0.898728, 0.950792, 1.05401, 1.25674, 1.64965, 2.40459, 3.8667, 6.74428", \
            "0.950038, 1.00049, 1.1009, 1.29998, 1.69087, 2.45029, 3.92316, 6.81278", \
            "1.02828, 1.078, 1.17693, 1.3735, 1.76157, 2.52091, 3.9994, 6.89778", \
            "1.22078, 1.27054, 1.36938, 1.56381, 1.94777, 2.70397, 4.1856, 7.09296", \
            "1.4316, 1.48245, 1.58195, 1.77608, 2.15764, 2.90944, 4.38968, 7.30187");
        }
        rise_transition (delay_template) {
          values ("0.509052, 0.553516, 0.64308, 0.820734, 1.17682, 1.88727, 3.31174, 6.16132", \
            "0.510299, 0.555103, 0.64437, 0.821846, 1.17798, 1.8881, 3.31341, 6.16922", \
            "0.512519, 0.557234, 0.646272, 0.824498, 1.17983, 1.89004, 3.31133, 6.16879", \
            "0.514827, 0.559377, 0.648372, 0.827038, 1.18216, 1.89178, 3.3127, 6.16473", \
            "0.516782, 0.561607, 0.650819, 0.828625, 1.18371, 1.89386, 3.31581, 6.16918", \
            "0.519358, 0.563902, 0.652882, 0.830058, 1.18538, 1.89531, 3.31641, 6.17522", \
            "0.52047, 0.564841, 0.653472, 0.831612, 1.18636, 1.89584, 3.31915, 6.1768", \
            "0.521083, 0.565643, 0.654632, 0.831607, 1.18676, 1.89638, 3.31951, 6.17495", \
            "0.522038, 0.566629, 0.655465, 0.832539, 1.18781, 1.89761, 3.31895, 6.17761", \
            "0.522767, 0.567115, 0.655542, 0.832702, 1.18697, 1.89638, 3.32029, 6.17543");
        }
        cell_fall (delay_template) {
          values ("0.379161, 0.391109, 0.417059, 0.473171, 0.592382, 0.839921, 1.34298, 2.35365", \
            "0.384991, 0.397313, 0.423328, 0.479593, 0.598856, 0.846466, 1.34882, 2.36059", \
            "0.395528, 0.408083, 0.434742, 0.491233, 0.61068, 0.858355, 1.36084, 2.37233", \
            "0.413084, 0.426227, 0.453586, 0.511061, 0.631132, 0.878684, 1.38164, 2.39291", \
            "0.441667, 0.456103, 0.485445, 0.545315, 0.668008, 0.917561, 1.42138, 2.43332", \
            "0.522718, 0.539391, 0.572432, 0.637488, 0.765429, 1.0193, 1.5259, 2.53892", \
            "0.619306, 0.636827, 0.671166, 0.738551, 0.869437, 1.12609, 1.63417, 2.64927", \
            "0.717854, 0.7358, 0.771174, 0.839941, 0.973027, 1.23202, 1.74223, 2.75846", \
            "0.915863, 0.934448, 0.970944, 1.04227, 1.17913, 1.44245, 1.95685, 2.97491", \
            "1.11308, 1.13242, 1.1701, 1.2436, 1.3841, 1.6514, 2.16918, 3.18999");
        }
        fall_transition (delay_template) {
          values ("0.193239, 0.207779, 0.236774, 0.295154, 0.412365, 0.648523, 1.12211, 2.07353", \
            "0.193402, 0.207984, 0.237081, 0.295331, 0.412936, 0.648901, 1.12156, 2.07125", \
            "0.194052, 0.208313, 0.237672, 0.296032, 0.413602, 0.649149, 1.12272, 2.07266", \
            "0.194807, 0.209364, 0.238639, 0.297081, 0.414612, 0.650835, 1.12402, 2.07665", \
            "0.195681, 0.210178, 0.23952, 0.297918, 0.415589, 0.651826, 1.12485, 2.07859", \
            "0.196412, 0.211146, 0.240233, 0.29876, 0.416518, 0.652168, 1.12556, 2.08106", \
            "0.197009, 0.211634, 0.2405, 0.29919, 0.417047, 0.653332, 1.1268, 2.07451", \
            "0.197246, 0.211735, 0.241022, 0.299467, 0.416761, 0.652843, 1.12539, 2.07603", \
            "0.19767, 0.212232, 0.24144, 0.29992, 0.417675, 0.653434, 1.12873, 2.08003", \
            "0.200075, 0.213899, 0.241816, 0.30012, 0.417934, 0.653827, 1.12787, 2.07717");
        }
      }
      timing () {
        related_pin : "A2";
        when : "A1&!B";
        sdf_cond : "A1 == 1'b1 && B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.888441, 0.932091, 1.01956, 1.19525, 1.54816, 2.25725, 3.68191, 6.52846", \
            "0.897999, 0.942213, 1.03047, 1.20716, 1.56114, 2.27085, 3.6949, 6.5463", \
            "0.906833, 0.952101, 1.04205, 1.22111, 1.57781, 2.28978, 3.71463, 6.56923", \
            "0.910479, 0.957247, 1.04983, 1.23292, 1.59466, 2.31153, 3.73952, 6.59707", \
            "0.917322, 0.965145, 1.06003, 1.24729, 1.61525, 2.33985, 3.7745, 6.63549", \
            "0.955514, 1.00316, 1.0983, 1.28691, 1.65916, 2.39158, 3.83563, 6.70153", \
            "1.01989, 1.06718, 1.16155, 1.34954, 1.72213, 2.45742, 3.90734, 6.77812", \
            "1.10505, 1.15239, 1.24663, 1.43426, 1.80652, 2.54305, 3.99621, 6.87171", \
            "1.30548, 1.35304, 1.44782, 1.6353, 2.00713, 2.74367, 4.20046, 7.0824", \
            "1.52068, 1.56931, 1.66471, 1.85283, 2.22415, 2.9599, 4.41699, 7.30249");
        }
        rise_transition (delay_template) {
          values ("0.582696, 0.627324, 0.716659, 0.894625, 1.24974, 1.9611, 3.3873, 6.23905", \
            "0.584431, 0.629054, 0.718393, 0.896384, 1.25111, 1.96131, 3.38718, 6.23749", \
            "0.586862, 0.631846, 0.72065, 0.898941, 1.25414, 1.96459, 3.38691, 6.23689", \
            "0.589589, 0.634191, 0.72326, 0.901764, 1.25695, 1.96692, 3.38818, 6.23705", \
            "0.591801, 0.636656, 0.725607, 0.90288, 1.2598, 1.9693, 3.39087, 6.24209", \
            "0.592925, 0.638246, 0.727193, 0.90501, 1.26034, 1.97062, 3.39554, 6.23613", \
            "0.593966, 0.638758, 0.728222, 0.90598, 1.26101, 1.97158, 3.39811, 6.24271", \
            "0.594636, 0.639094, 0.728352, 0.906178, 1.26124, 1.97214, 3.39386, 6.24365", \
            "0.595287, 0.639528, 0.728375, 0.907409, 1.26301, 1.97209, 3.39673, 6.24621", \
            "0.595215, 0.639853, 0.728947, 0.907156, 1.2617, 1.97252, 3.39689, 6.24711");
        }
        cell_fall (delay_template) {
          values ("0.307894, 0.323322, 0.354365, 0.416851, 0.542297, 0.795074, 1.30106, 2.31477", \
            "0.313635, 0.329137, 0.36029, 0.422889, 0.548524, 0.801183, 1.30745, 2.321", \
            "0.322794, 0.338488, 0.369899, 0.43282, 0.558789, 0.811581, 1.31723, 2.33158", \
            "0.34024, 0.356316, 0.388278, 0.451866, 0.578534, 0.831659, 1.3383, 2.3522", \
            "0.389052, 0.405869, 0.438979, 0.50412, 0.632382, 0.886513, 1.39374, 2.40886", \
            "0.490672, 0.508419, 0.543092, 0.610534, 0.741427, 0.998003, 1.50628, 2.52083", \
            "0.589028, 0.607479, 0.643309, 0.712439, 0.845464, 1.10398, 1.61427, 2.62955", \
            "0.685768, 0.704814, 0.74171, 0.812384, 0.947341, 1.20789, 1.71879, 2.73707", \
            "0.876312, 0.896536, 0.935483, 1.00916, 1.14793, 1.41249, 1.92718, 2.94582", \
            "1.06395, 1.08542, 1.12615, 1.20287, 1.34583, 1.61483, 2.1332, 3.15505");
        }
        fall_transition (delay_template) {
          values ("0.194257, 0.208747, 0.237732, 0.295922, 0.413573, 0.649139, 1.12176, 2.07418", \
            "0.194286, 0.209108, 0.237905, 0.296578, 0.414071, 0.649474, 1.12315, 2.07658", \
            "0.194818, 0.209584, 0.238551, 0.296926, 0.414521, 0.650564, 1.12493, 2.07741", \
            "0.195678, 0.210141, 0.239384, 0.297735, 0.415621, 0.6513, 1.1257, 2.07226", \
            "0.196454, 0.210881, 0.240113, 0.298613, 0.415898, 0.651992, 1.12677, 2.07603", \
            "0.19715, 0.211511, 0.240726, 0.299341, 0.417231, 0.653392, 1.12506, 2.08096", \
            "0.197573, 0.212063, 0.241342, 0.299827, 0.417437, 0.653466, 1.1276, 2.07573", \
            "0.197704, 0.21233, 0.241364, 0.30013, 0.417713, 0.65314, 1.12875, 2.07554", \
            "0.198732, 0.212813, 0.241696, 0.300334, 0.41805, 0.654255, 1.12854, 2.07929", \
            "0.203322, 0.216791, 0.244325, 0.300667, 0.417746, 0.654199, 1.12772, 2.07851");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A1&!A2 | !A1&A2 | A1&!A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b0) || (A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.81789, 0.862748, 0.952202, 1.1309, 1.48711, 2.19984, 3.62603, 6.4749", \
            "0.812715, 0.857907, 0.948114, 1.12795, 1.48615, 2.20047, 3.62812, 6.47765", \
            "0.807747, 0.853238, 0.944141, 1.12521, 1.48554, 2.20288, 3.63467, 6.48988", \
            "0.80956, 0.854932, 0.945676, 1.12728, 1.48934, 2.21009, 3.64449, 6.50143", \
            "0.830925, 0.875647, 0.96535, 1.14575, 1.50705, 2.22934, 3.66819, 6.52902", \
            "0.887236, 0.931225, 1.01963, 1.19767, 1.55598, 2.27605, 3.71577, 6.58177", \
            "0.9456, 0.989209, 1.07695, 1.25365, 1.61007, 2.32713, 3.76697, 6.63415", \
            "1.00288, 1.04641, 1.13385, 1.31, 1.66527, 2.38053, 3.81791, 6.68379", \
            "1.1134, 1.15673, 1.24389, 1.41983, 1.77462, 2.48888, 3.92235, 6.78898", \
            "1.22152, 1.26467, 1.35114, 1.52629, 1.88145, 2.59602, 4.02913, 6.89096");
        }
        rise_transition (delay_template) {
          values ("0.600685, 0.645404, 0.734373, 0.912706, 1.26694, 1.97779, 3.40471, 6.25172", \
            "0.600482, 0.645137, 0.733873, 0.912125, 1.26763, 1.97937, 3.4005, 6.24533", \
            "0.600839, 0.644952, 0.734501, 0.911577, 1.26671, 1.97907, 3.4061, 6.25294", \
            "0.600102, 0.64549, 0.734371, 0.912, 1.26656, 1.97862, 3.39883, 6.25369", \
            "0.600217, 0.644729, 0.734366, 0.91193, 1.26726, 1.97931, 3.40116, 6.25116", \
            "0.600436, 0.644585, 0.733994, 0.912695, 1.26697, 1.97837, 3.40011, 6.25184", \
            "0.600664, 0.645098, 0.734398, 0.911988, 1.26761, 1.97962, 3.40668, 6.25779", \
            "0.600193, 0.645087, 0.734478, 0.911837, 1.2684, 1.97924, 3.40606, 6.25338", \
            "0.600632, 0.644688, 0.733445, 0.911794, 1.26699, 1.97846, 3.40493, 6.25151", \
            "0.610097, 0.652785, 0.737817, 0.911623, 1.26665, 1.97884, 3.40247, 6.24739");
        }
        cell_fall (delay_template) {
          values ("0.058362, 0.0619396, 0.0689982, 0.0828085, 0.109508, 0.160758, 0.259433, 0.451786", \
            "0.0621904, 0.0657585, 0.0727946, 0.0865634, 0.113224, 0.164446, 0.263104, 0.455449", \
            "0.0700258, 0.0735427, 0.0805176, 0.0942041, 0.120769, 0.171906, 0.270529, 0.462869", \
            "0.0861822, 0.0895771, 0.0963511, 0.109785, 0.136058, 0.186995, 0.285534, 0.477857", \
            "0.118457, 0.122093, 0.129012, 0.141871, 0.167275, 0.217473, 0.315723, 0.508005", \
            "0.163597, 0.168744, 0.178557, 0.196467, 0.227813, 0.279744, 0.376834, 0.568683", \
            "0.194116, 0.200451, 0.212538, 0.234717, 0.273372, 0.337133, 0.438331, 0.629617", \
            "0.216444, 0.223829, 0.237826, 0.263724, 0.308809, 0.383103, 0.498964, 0.690588", \
            "0.246232, 0.255368, 0.272815, 0.305024, 0.361239, 0.453919, 0.598018, 0.813239", \
            "0.26346, 0.274137, 0.294571, 0.332158, 0.398114, 0.506743, 0.675669, 0.926663");
        }
        fall_transition (delay_template) {
          values ("0.0665719, 0.070848, 0.0793229, 0.0960698, 0.128985, 0.193617, 0.321027, 0.574394", \
            "0.0663615, 0.0706314, 0.0791061, 0.0958221, 0.128726, 0.193426, 0.320812, 0.574314", \
            "0.0658845, 0.0701525, 0.0786164, 0.0953951, 0.128379, 0.193111, 0.320705, 0.57426", \
            "0.0682809, 0.0720236, 0.0796012, 0.0951499, 0.127588, 0.192542, 0.320393, 0.574119", \
            "0.0835349, 0.0863729, 0.0923183, 0.104937, 0.132446, 0.192286, 0.319797, 0.574138", \
            "0.119351, 0.12269, 0.129052, 0.140949, 0.162945, 0.211721, 0.324041, 0.573438", \
            "0.149066, 0.153042, 0.160722, 0.174987, 0.20066, 0.245479, 0.344029, 0.576169", \
            "0.175427, 0.180002, 0.18876, 0.205165, 0.234356, 0.284218, 0.375039, 0.589684", \
            "0.221788, 0.227518, 0.238457, 0.258553, 0.293913, 0.353817, 0.450955, 0.63879", \
            "0.263112, 0.269656, 0.282426, 0.305712, 0.346732, 0.41575, 0.525817, 0.706186");
        }
      }
    }
  }
}
