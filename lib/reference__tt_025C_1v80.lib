/* Written by `lucidrows characterise --corner tt_025C_1v80` from the kit's cells as `signoff extract` gives them, for comparison only; do not edit. */
library (reference__tt_025C_1v80) {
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
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.7536;
    cell_footprint : sky130;
    cell_leakage_power : 0.0046963;
    leakage_power () { when : "!A"; value : 0.00344486; }
    leakage_power () { when : "A"; value : 0.00594774; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00242194;
      rise_capacitance : 0.00242269;
      fall_capacitance : 0.00242119;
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
          values ("0.00681115, 0.006897, 0.00701724, 0.0071424, 0.00724308, 0.00729775, 0.0072815, 0.00707142", \
            "0.00662475, 0.00669856, 0.00681154, 0.00695853, 0.00710532, 0.00720868, 0.00723732, 0.00702761", \
            "0.00649372, 0.00654385, 0.00662798, 0.00675662, 0.00691922, 0.00706919, 0.0071499, 0.0069846", \
            "0.00643659, 0.00646269, 0.00651049, 0.00659432, 0.00672507, 0.0068844, 0.00700146, 0.00690579", \
            "0.00646783, 0.00647745, 0.00649724, 0.00653, 0.00658997, 0.00670595, 0.00682445, 0.0067567", \
            "0.0066474, 0.00663449, 0.00662053, 0.00661353, 0.00661551, 0.00661514, 0.0066701, 0.00659149", \
            "0.00688453, 0.00685432, 0.00681303, 0.00676605, 0.00672727, 0.00668606, 0.00663606, 0.00651883", \
            "0.00715192, 0.00710348, 0.00703913, 0.00695716, 0.00687488, 0.00679852, 0.00666073, 0.0064834", \
            "0.00773631, 0.00765871, 0.00754722, 0.00740305, 0.00724347, 0.00709529, 0.00692041, 0.0065055", \
            "0.00836805, 0.00826222, 0.00810617, 0.00790371, 0.00766886, 0.00743751, 0.00718416, 0.00665787");
        }
        fall_power (energy_template) {
          values ("-0.000577718, -0.000515971, -0.000441821, -0.000375726, -0.000327977, -0.000297986, -0.000282156, -0.000274426", \
            "-0.000765146, -0.000687262, -0.0005827, -0.000474395, -0.000388549, -0.000332147, -0.000300385, -0.000284179", \
            "-0.000972508, -0.000893003, -0.000773479, -0.000627266, -0.000492577, -0.000393916, -0.000334292, -0.000301419", \
            "-0.00114078, -0.00108047, -0.000976356, -0.000824384, -0.000648695, -0.000497853, -0.000396277, -0.000335271", \
            "-0.00120222, -0.00117162, -0.00111302, -0.00100149, -0.000836525, -0.000648481, -0.00049389, -0.00039238", \
            "-0.00108747, -0.00109179, -0.00108474, -0.00105245, -0.000963013, -0.000806787, -0.000625333, -0.000477935", \
            "-0.000877147, -0.000906398, -0.000939415, -0.000962953, -0.000941719, -0.000850206, -0.000693651, -0.00053342", \
            "-0.000622942, -0.000672532, -0.00074132, -0.000812434, -0.000853144, -0.000828582, -0.000716928, -0.000567323", \
            "-0.0000351472, -0.000122529, -0.000253857, -0.000411004, -0.000563354, -0.000662971, -0.00066065, -0.000570994", \
            "0.000613867, 0.000493059, 0.000307565, 0.0000705294, -0.0001823, -0.000402836, -0.000519603, -0.000508779");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.024914, 0.0289825, 0.0368729, 0.052252, 0.0821948, 0.141459, 0.259598, 0.495593", \
            "0.0289089, 0.0329, 0.040761, 0.0561794, 0.0864241, 0.145958, 0.263916, 0.500248", \
            "0.0378905, 0.04176, 0.0494863, 0.0647449, 0.0949652, 0.154758, 0.272926, 0.509843", \
            "0.0543412, 0.0593956, 0.0679579, 0.0829974, 0.113039, 0.172772, 0.29149, 0.527398", \
            "0.0788187, 0.0862676, 0.0988593, 0.118944, 0.150088, 0.209334, 0.327915, 0.564444", \
            "0.115693, 0.126704, 0.145415, 0.175015, 0.219474, 0.284391, 0.402592, 0.639217", \
            "0.145656, 0.159454, 0.182918, 0.220234, 0.276036, 0.356495, 0.477891, 0.713701", \
            "0.172451, 0.1885, 0.215798, 0.259573, 0.325515, 0.419665, 0.553026, 0.788861", \
            "0.22056, 0.239994, 0.27365, 0.32814, 0.410749, 0.529109, 0.694963, 0.939284", \
            "0.264709, 0.286892, 0.325472, 0.388648, 0.485046, 0.624662, 0.819645, 1.09041");
        }
        rise_transition (delay_template) {
          values ("0.0202466, 0.0254902, 0.0360197, 0.0570667, 0.0990771, 0.183249, 0.351371, 0.687907", \
            "0.0202535, 0.0255013, 0.0360208, 0.0570405, 0.0991373, 0.183217, 0.351485, 0.68785", \
            "0.0214929, 0.0261202, 0.0360317, 0.0570658, 0.0991067, 0.18321, 0.351559, 0.68795", \
            "0.0295477, 0.0328856, 0.0406486, 0.0587417, 0.0991501, 0.183232, 0.351408, 0.687906", \
            "0.0440425, 0.0489679, 0.0573495, 0.0716901, 0.105214, 0.183507, 0.351361, 0.68779", \
            "0.067023, 0.0741055, 0.0858037, 0.104803, 0.134868, 0.198958, 0.35298, 0.687778", \
            "0.0855234, 0.094528, 0.109515, 0.132857, 0.168743, 0.226961, 0.365497, 0.68805", \
            "0.101354, 0.112034, 0.130095, 0.15778, 0.199567, 0.261554, 0.386396, 0.692077", \
            "0.128809, 0.142293, 0.165207, 0.201009, 0.253412, 0.328196, 0.445214, 0.717756", \
            "0.152956, 0.168566, 0.195168, 0.237887, 0.300154, 0.388279, 0.515543, 0.760972");
        }
        cell_fall (delay_template) {
          values ("0.0137116, 0.0154477, 0.0188221, 0.0254232, 0.0383678, 0.0641885, 0.115625, 0.218661", \
            "0.0172496, 0.0189992, 0.0224141, 0.0290696, 0.0420743, 0.067901, 0.119414, 0.222276", \
            "0.0224264, 0.0250264, 0.0294116, 0.0364943, 0.0495632, 0.0754022, 0.12695, 0.229831", \
            "0.0283872, 0.0321754, 0.038657, 0.0489858, 0.0646798, 0.0905812, 0.14214, 0.245071", \
            "0.0341125, 0.0396589, 0.0491489, 0.0642925, 0.0871632, 0.120573, 0.172699, 0.275455", \
            "0.0363934, 0.044658, 0.0586225, 0.0808689, 0.114358, 0.162941, 0.232025, 0.336947", \
            "0.0334388, 0.0437621, 0.0613248, 0.0892105, 0.131246, 0.192047, 0.27769, 0.398787", \
            "0.0278112, 0.0399303, 0.0605429, 0.0933154, 0.142742, 0.21383, 0.314357, 0.455083", \
            "0.0119597, 0.027017, 0.0526552, 0.0936227, 0.155425, 0.244952, 0.369987, 0.54459", \
            "-0.00747784, 0.0098821, 0.0399604, 0.0879782, 0.160308, 0.265202, 0.411964, 0.616331");
        }
        fall_transition (delay_template) {
          values ("0.00810339, 0.0102146, 0.014432, 0.0228989, 0.0398233, 0.0736957, 0.141443, 0.276864", \
            "0.00893147, 0.0107214, 0.0145684, 0.0229075, 0.0398341, 0.0737073, 0.141461, 0.276873", \
            "0.0130648, 0.0148189, 0.0177895, 0.0245555, 0.0400656, 0.0737027, 0.141481, 0.27687", \
            "0.0199182, 0.0222962, 0.0264693, 0.0332494, 0.0455394, 0.0750645, 0.141423, 0.276851", \
            "0.0312129, 0.0345274, 0.0403323, 0.0496747, 0.0641315, 0.088232, 0.145221, 0.276877", \
            "0.0493643, 0.0542973, 0.0626217, 0.075821, 0.0959378, 0.126111, 0.173699, 0.286244", \
            "0.0648306, 0.0709199, 0.0813148, 0.097694, 0.122564, 0.159372, 0.21291, 0.311144", \
            "0.0788901, 0.085996, 0.0982717, 0.117559, 0.146518, 0.188679, 0.250433, 0.345484", \
            "0.10439, 0.113449, 0.128621, 0.152772, 0.188621, 0.241015, 0.315487, 0.424544", \
            "0.127699, 0.138386, 0.156069, 0.184347, 0.226706, 0.287362, 0.373868, 0.499655");
        }
      }
    }
  }
}
