/* Written by `lucidrows characterise --corner ss_100C_1v60` from the kit's cells as `signoff extract` gives them, for comparison only; do not edit. */
library (reference__ss_100C_1v60) {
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
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.7536;
    cell_footprint : sky130;
    cell_leakage_power : 0.00773006;
    leakage_power () { when : "!A"; value : 0.00911172; }
    leakage_power () { when : "A"; value : 0.00634839; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00237096;
      rise_capacitance : 0.00237188;
      fall_capacitance : 0.00237003;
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
          values ("0.00561761, 0.00567291, 0.00574043, 0.00580317, 0.00584877, 0.0058648, 0.00583055, 0.00563496", \
            "0.00547058, 0.00552952, 0.00561256, 0.00570667, 0.00578225, 0.00582445, 0.00581203, 0.00562553", \
            "0.0053344, 0.0053844, 0.00546335, 0.00556923, 0.00567821, 0.00575967, 0.0057759, 0.00560409", \
            "0.00523943, 0.00527401, 0.0053322, 0.00542174, 0.00554055, 0.00565047, 0.00570234, 0.00556278", \
            "0.00519827, 0.00521691, 0.00525162, 0.00530493, 0.00539711, 0.00551001, 0.00559567, 0.00550038", \
            "0.00521821, 0.00522361, 0.00523967, 0.00526625, 0.00529702, 0.00537192, 0.00544908, 0.00537725", \
            "0.00527329, 0.00527036, 0.00527235, 0.00528341, 0.00530162, 0.00531282, 0.00538223, 0.00529868", \
            "0.00534813, 0.00533699, 0.0053268, 0.0053205, 0.00532277, 0.00531162, 0.00532058, 0.00523354", \
            "0.00552038, 0.00549751, 0.00546791, 0.00543235, 0.00540279, 0.00537519, 0.00528885, 0.0051616", \
            "0.00571536, 0.00568024, 0.00563363, 0.00557191, 0.0055137, 0.00546216, 0.00534334, 0.00510347");
        }
        fall_power (energy_template) {
          values ("-0.000255503, -0.00021697, -0.000174195, -0.000137073, -0.000110902, -0.000096036, -0.0000880299, -0.0000840896", \
            "-0.000380565, -0.000325507, -0.000258152, -0.000193324, -0.000144451, -0.000114944, -0.0000982038, -0.0000882386", \
            "-0.000539178, -0.000475718, -0.000386377, -0.000287557, -0.000205812, -0.000148859, -0.000116878, -0.0000984551", \
            "-0.000699175, -0.000640556, -0.000548564, -0.000427116, -0.000305198, -0.000211141, -0.00015188, -0.000117643", \
            "-0.000813249, -0.000772284, -0.000701021, -0.000587737, -0.000445263, -0.000310098, -0.000211705, -0.000150073", \
            "-0.000838097, -0.000820133, -0.000782706, -0.000711874, -0.000593393, -0.000444198, -0.000304829, -0.000207559", \
            "-0.000796296, -0.000790873, -0.000774676, -0.000733939, -0.000652835, -0.000520113, -0.000372882, -0.000253029", \
            "-0.000728461, -0.000731503, -0.000731652, -0.000717225, -0.000666265, -0.000562045, -0.000420325, -0.000288737", \
            "-0.000552704, -0.000571542, -0.00059852, -0.000621531, -0.000622158, -0.000572805, -0.000467937, -0.00033589", \
            "-0.000351275, -0.000381347, -0.000427859, -0.000483471, -0.000526737, -0.000527578, -0.000470987, -0.000359272");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.0350062, 0.0405465, 0.0513132, 0.0723004, 0.113549, 0.195317, 0.359064, 0.685946", \
            "0.039007, 0.0445642, 0.0554525, 0.0765916, 0.118026, 0.200322, 0.363952, 0.690894", \
            "0.0481895, 0.0536632, 0.0644913, 0.0857268, 0.127319, 0.20959, 0.373181, 0.700525", \
            "0.067852, 0.073179, 0.0837929, 0.104875, 0.146646, 0.229257, 0.393353, 0.719712", \
            "0.100435, 0.108583, 0.122417, 0.144431, 0.185758, 0.268484, 0.43255, 0.760107", \
            "0.149318, 0.161927, 0.183226, 0.216533, 0.265918, 0.348172, 0.512359, 0.840057", \
            "0.188332, 0.204635, 0.232252, 0.275166, 0.33823, 0.428332, 0.592082, 0.918764", \
            "0.221904, 0.241614, 0.274912, 0.326237, 0.401964, 0.507714, 0.672828, 1.00012", \
            "0.280079, 0.305597, 0.347952, 0.414976, 0.511698, 0.647609, 0.833529, 1.16092", \
            "0.331126, 0.360916, 0.411748, 0.491048, 0.607609, 0.770026, 0.989954, 1.32121");
        }
        rise_transition (delay_template) {
          values ("0.0290431, 0.036236, 0.050606, 0.0793349, 0.136848, 0.251721, 0.481561, 0.941293", \
            "0.0290379, 0.0362269, 0.0505906, 0.0793543, 0.136779, 0.251762, 0.48142, 0.941514", \
            "0.0290453, 0.0362334, 0.0506025, 0.0793016, 0.136778, 0.251733, 0.481617, 0.94139", \
            "0.0331273, 0.0389032, 0.0515186, 0.0793336, 0.136763, 0.25176, 0.481473, 0.941489", \
            "0.0496014, 0.0546979, 0.063653, 0.0857812, 0.13761, 0.251732, 0.481552, 0.941618", \
            "0.077382, 0.0846533, 0.0971458, 0.117027, 0.156501, 0.25602, 0.481575, 0.941487", \
            "0.101138, 0.110472, 0.125667, 0.150388, 0.188145, 0.273225, 0.483522, 0.941532", \
            "0.122815, 0.133566, 0.151647, 0.180257, 0.223618, 0.300103, 0.49315, 0.941563", \
            "0.160287, 0.174511, 0.198019, 0.233807, 0.288065, 0.367338, 0.531687, 0.946959", \
            "0.192923, 0.210474, 0.238913, 0.282564, 0.345838, 0.437345, 0.587032, 0.968765");
        }
        cell_fall (delay_template) {
          values ("0.0198878, 0.0225144, 0.0275754, 0.0375705, 0.0571987, 0.0964009, 0.174719, 0.331385", \
            "0.0237866, 0.0264359, 0.0316149, 0.0416464, 0.0614114, 0.100671, 0.179008, 0.335304", \
            "0.0317988, 0.0346094, 0.0398172, 0.0499585, 0.0697556, 0.109044, 0.187542, 0.344077", \
            "0.0434767, 0.0477883, 0.0551127, 0.0668275, 0.0867689, 0.126078, 0.20457, 0.361223", \
            "0.0589336, 0.0653244, 0.076275, 0.0936821, 0.119895, 0.160316, 0.238684, 0.395278", \
            "0.0777668, 0.0875264, 0.104081, 0.130105, 0.169332, 0.225537, 0.307648, 0.464195", \
            "0.0894374, 0.101814, 0.122929, 0.156153, 0.20571, 0.276722, 0.376076, 0.533141", \
            "0.0968987, 0.111954, 0.136992, 0.176574, 0.235449, 0.319235, 0.43589, 0.60214", \
            "0.104959, 0.124257, 0.156529, 0.207513, 0.282402, 0.388639, 0.534925, 0.738148", \
            "0.106974, 0.12986, 0.168866, 0.228997, 0.318191, 0.444578, 0.617436, 0.856071");
        }
        fall_transition (delay_template) {
          values ("0.0130449, 0.0163252, 0.0228385, 0.0359276, 0.0620608, 0.114363, 0.218846, 0.427912", \
            "0.0130577, 0.0163144, 0.0228526, 0.0359233, 0.0620405, 0.11436, 0.218973, 0.428064", \
            "0.0152641, 0.0178687, 0.0235378, 0.0359385, 0.0620624, 0.114361, 0.21876, 0.428192", \
            "0.0230711, 0.0258187, 0.0306219, 0.040321, 0.0632592, 0.114328, 0.21881, 0.427721", \
            "0.0359969, 0.0398631, 0.0465102, 0.0573759, 0.0756044, 0.118543, 0.21893, 0.428159", \
            "0.0576679, 0.0631608, 0.0723689, 0.0875842, 0.110911, 0.147447, 0.230354, 0.427961", \
            "0.0766715, 0.0834245, 0.095019, 0.113438, 0.141825, 0.184497, 0.257019, 0.43598", \
            "0.0940967, 0.102121, 0.11548, 0.136928, 0.169583, 0.218341, 0.291954, 0.45466", \
            "0.125791, 0.135948, 0.152904, 0.179625, 0.219365, 0.278984, 0.366417, 0.510099", \
            "0.154357, 0.166712, 0.187247, 0.218432, 0.265294, 0.333566, 0.432825, 0.581205");
        }
      }
    }
  }
}
