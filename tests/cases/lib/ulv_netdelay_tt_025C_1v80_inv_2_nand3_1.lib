/* ulv_netdelay_tt_025C_1v80.lib as ulv-netdelay characterise --corner tt_025C_1v80 wrote it with the code of commit c9ae187 (whose characterisation is that of 34595b0), cut to the inv_2 and nand3_1 cells by keeping the header and those two cells' groups without their internal_power groups; a stand-in for the library in tests that map and time the adder */
library (ulv_netdelay_tt_025C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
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
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1.5;
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  lu_table_template (delay_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  power_lut_template (energy_9x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template (delay_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  power_lut_template (energy_10x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template (delay_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  power_lut_template (energy_11x11) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template (delay_13x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  power_lut_template (energy_13x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template (delay_13x18) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
  }
  power_lut_template (energy_13x18) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
  }
  lu_table_template (delay_14x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  power_lut_template (energy_14x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template (disable_9) {
    variable_1 : input_net_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  cell (sky130_fd_sc_hd__inv_2) {
    area : 3.7536;
    cell_footprint : "sky130_fd_sc_hd__inv";
    cell_leakage_power : 0.002917448;
    leakage_power () {
      when : "!A";
      value : 0.0004147722;
    }
    leakage_power () {
      when : "A";
      value : 0.005420124;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004214433;
      rise_capacitance : 0.004646756;
      fall_capacitance : 0.003782111;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.28354;
      max_transition : 1.5;
      power_down_function : "(!VPWR + VGND)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_13x18) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 0.8223396, 1.004765, 1.227659, 1.5");
          index_2 ("0.0005, 0.001438503, 0.001873466, 0.002439951, 0.003177725, 0.004138581, 0.005389973, 0.007019753, 0.009142332, 0.01190672, 0.01550698, 0.02019587, 0.02630254, 0.0342557, 0.05810363, 0.09855385, 0.1671645, 0.28354");
          values ( \
            "0.0200322, 0.0240452, 0.0258294, 0.0281325, 0.031092, 0.0348942, 0.0397748, 0.0460537, 0.0541334, 0.0645545, 0.0780156, 0.0954661, 0.118094, 0.147506, 0.235444, 0.384481, 0.637074, 1.06525", \
            "0.0267466, 0.0304837, 0.0322046, 0.034433, 0.0373233, 0.0410605, 0.0458869, 0.0521433, 0.0602365, 0.0707089, 0.084271, 0.101806, 0.124529, 0.154027, 0.242133, 0.39122, 0.643908, 1.07235", \
            "0.0401525, 0.0451724, 0.0472429, 0.0497635, 0.0526619, 0.0562895, 0.0610129, 0.067157, 0.0751504, 0.0855269, 0.0989877, 0.116507, 0.13926, 0.168819, 0.257186, 0.406482, 0.659293, 1.08779", \
            "0.0494438, 0.0557058, 0.058279, 0.0614018, 0.0651552, 0.0696299, 0.0749369, 0.0810778, 0.0889944, 0.0993053, 0.112706, 0.130153, 0.1528, 0.182342, 0.270724, 0.420122, 0.673016, 1.10159", \
            "0.0611772, 0.0690578, 0.0722876, 0.0761972, 0.0808859, 0.0864608, 0.0930372, 0.10075, 0.109753, 0.120166, 0.133524, 0.150893, 0.173486, 0.202885, 0.291063, 0.440615, 0.6936, 1.12195", \
            "0.0759981, 0.0859271, 0.0899971, 0.0949215, 0.100821, 0.107823, 0.116057, 0.125684, 0.136856, 0.149792, 0.164711, 0.182181, 0.204681, 0.234013, 0.321848, 0.471131, 0.724349, 1.15312", \
            "0.0948895, 0.107313, 0.112424, 0.118615, 0.126042, 0.134851, 0.145219, 0.15731, 0.171311, 0.187449, 0.205981, 0.227229, 0.251602, 0.28084, 0.368554, 0.517219, 0.770089, 1.1993", \
            "0.119416, 0.134745, 0.141094, 0.14881, 0.158088, 0.169136, 0.182154, 0.197359, 0.214977, 0.23524, 0.258449, 0.28495, 0.315149, 0.349599, 0.43854, 0.587038, 0.839163, 1.26857", \
            "0.151974, 0.170594, 0.178352, 0.187833, 0.199281, 0.212981, 0.229205, 0.248225, 0.270327, 0.295802, 0.324959, 0.358211, 0.395995, 0.438872, 0.542896, 0.691731, 0.943317, 1.37127", \
            "0.172319, 0.192722, 0.20126, 0.211706, 0.224358, 0.239527, 0.257556, 0.278739, 0.303422, 0.331941, 0.364616, 0.401892, 0.44423, 0.492212, 0.608184, 0.762191, 1.01372, 1.44116", \
            "0.19611, 0.21841, 0.227763, 0.239232, 0.253156, 0.269906, 0.289863, 0.313386, 0.340884, 0.372717, 0.409309, 0.451086, 0.49854, 0.552285, 0.681859, 0.848352, 1.09969, 1.52679", \
            "0.224056, 0.248369, 0.258591, 0.271142, 0.286417, 0.30484, 0.326849, 0.352879, 0.383406, 0.418868, 0.459736, 0.506486, 0.559669, 0.619945, 0.764894, 0.950219, 1.20497, 1.63152", \
            "0.256995, 0.283442, 0.294595, 0.308303, 0.325014, 0.34521, 0.369402, 0.398099, 0.431871, 0.471266, 0.516799, 0.569016, 0.628561, 0.696079, 0.858462, 1.06525, 1.33366, 1.75972");
        }
        rise_transition (delay_13x18) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 0.8223396, 1.004765, 1.227659, 1.5");
          index_2 ("0.0005, 0.001438503, 0.001873466, 0.002439951, 0.003177725, 0.004138581, 0.005389973, 0.007019753, 0.009142332, 0.01190672, 0.01550698, 0.02019587, 0.02630254, 0.0342557, 0.05810363, 0.09855385, 0.1671645, 0.28354");
          values ( \
            "0.0133149, 0.0181606, 0.0204484, 0.0234192, 0.02729, 0.0323273, 0.0388942, 0.0474784, 0.0586165, 0.0731198, 0.0920257, 0.116651, 0.148693, 0.190455, 0.315622, 0.527889, 0.887989, 1.50012", \
            "0.0137458, 0.0181742, 0.0204417, 0.0234211, 0.0273014, 0.03235, 0.0389059, 0.0474727, 0.0586013, 0.0730883, 0.0920177, 0.116656, 0.148645, 0.190459, 0.315632, 0.527872, 0.887789, 1.49875", \
            "0.0207528, 0.0237218, 0.0253018, 0.0274879, 0.0305106, 0.0346719, 0.0403848, 0.0481713, 0.0587298, 0.0731386, 0.0920442, 0.116624, 0.148634, 0.190307, 0.315636, 0.527972, 0.888075, 1.49893", \
            "0.0257951, 0.0301181, 0.0319573, 0.0339538, 0.036383, 0.0398648, 0.0447835, 0.0517061, 0.0612718, 0.0744011, 0.0923689, 0.116642, 0.148688, 0.190367, 0.315509, 0.52798, 0.888016, 1.49871", \
            "0.0327426, 0.0378759, 0.0400029, 0.0425876, 0.0457806, 0.049638, 0.0539557, 0.0597123, 0.0679787, 0.0798407, 0.0959576, 0.118381, 0.149079, 0.190483, 0.315438, 0.527935, 0.887898, 1.50003", \
            "0.0418771, 0.0481795, 0.0507729, 0.0538993, 0.0577011, 0.0622407, 0.0676697, 0.0741891, 0.081701, 0.091506, 0.105737, 0.125843, 0.153838, 0.192407, 0.315664, 0.527612, 0.887777, 1.49897", \
            "0.0534802, 0.0615007, 0.0647581, 0.0686699, 0.0733645, 0.0788973, 0.0854624, 0.0931994, 0.102308, 0.113089, 0.125715, 0.142819, 0.167493, 0.202345, 0.317248, 0.527821, 0.887429, 1.49898", \
            "0.0680007, 0.078244, 0.0824203, 0.0874259, 0.0933882, 0.100377, 0.108581, 0.118105, 0.129145, 0.142063, 0.157081, 0.174802, 0.196008, 0.226073, 0.32994, 0.528946, 0.887733, 1.49892", \
            "0.0863499, 0.0992358, 0.10453, 0.110911, 0.118525, 0.127505, 0.137949, 0.150063, 0.163933, 0.179866, 0.198151, 0.219187, 0.24379, 0.272508, 0.362411, 0.543409, 0.88839, 1.49799", \
            "0.0974317, 0.111707, 0.117632, 0.124772, 0.133366, 0.143505, 0.155326, 0.169022, 0.184688, 0.202596, 0.222948, 0.246376, 0.273215, 0.30455, 0.390095, 0.560846, 0.892532, 1.49856", \
            "0.110149, 0.125874, 0.132432, 0.140384, 0.150005, 0.1614, 0.174777, 0.190232, 0.20799, 0.228235, 0.251178, 0.277234, 0.306922, 0.341139, 0.428172, 0.586627, 0.903782, 1.4988", \
            "0.124874, 0.142041, 0.149228, 0.158059, 0.16874, 0.181488, 0.196518, 0.213996, 0.234043, 0.256967, 0.28287, 0.312136, 0.345242, 0.382949, 0.477206, 0.625163, 0.924681, 1.50085", \
            "0.142032, 0.160675, 0.168556, 0.178229, 0.189995, 0.204161, 0.220907, 0.240554, 0.263216, 0.289127, 0.318427, 0.351458, 0.388611, 0.430711, 0.533795, 0.678721, 0.959609, 1.51407");
        }
        cell_fall (delay_13x18) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 0.8223396, 1.004765, 1.227659, 1.5");
          index_2 ("0.0005, 0.001438503, 0.001873466, 0.002439951, 0.003177725, 0.004138581, 0.005389973, 0.007019753, 0.009142332, 0.01190672, 0.01550698, 0.02019587, 0.02630254, 0.0342557, 0.05810363, 0.09855385, 0.1671645, 0.28354");
          values ( \
            "0.0119686, 0.0137283, 0.0145034, 0.0154962, 0.0167672, 0.0183961, 0.0204868, 0.0231742, 0.0266495, 0.0311466, 0.0369774, 0.0445491, 0.054387, 0.0671853, 0.105514, 0.170481, 0.280666, 0.467445", \
            "0.0160847, 0.0185098, 0.019509, 0.0207203, 0.0221759, 0.0238629, 0.0259702, 0.0286844, 0.0321826, 0.0367027, 0.042546, 0.0501241, 0.0599813, 0.0727961, 0.111154, 0.176147, 0.286355, 0.473253", \
            "0.0207253, 0.0244999, 0.0260566, 0.0279472, 0.0302196, 0.0329252, 0.0361211, 0.039868, 0.0442283, 0.049291, 0.05521, 0.0627995, 0.0726534, 0.0854456, 0.123774, 0.188802, 0.299009, 0.485893", \
            "0.0229621, 0.0276741, 0.0296179, 0.0319775, 0.0348133, 0.0381913, 0.0421817, 0.0468537, 0.0522942, 0.0585882, 0.0658559, 0.0742194, 0.0840996, 0.096896, 0.135165, 0.200111, 0.310355, 0.497227", \
            "0.0246877, 0.030585, 0.0330131, 0.035961, 0.0395046, 0.0437248, 0.0487069, 0.0545407, 0.0613274, 0.0690682, 0.0782117, 0.0885832, 0.100478, 0.114095, 0.152328, 0.217098, 0.32726, 0.508858", \
            "0.0252582, 0.0326452, 0.0356851, 0.0393758, 0.0438085, 0.0490864, 0.0553131, 0.0626028, 0.0710773, 0.0808686, 0.092133, 0.105045, 0.119809, 0.136665, 0.178073, 0.242783, 0.352644, 0.539441", \
            "0.02364, 0.0328852, 0.0366936, 0.0413131, 0.0468636, 0.0534713, 0.0612611, 0.0703795, 0.0809717, 0.0932044, 0.107264, 0.123358, 0.141732, 0.162678, 0.213674, 0.281267, 0.390949, 0.577351", \
            "0.0182129, 0.0297648, 0.0345239, 0.040301, 0.0472449, 0.0555072, 0.065255, 0.0766636, 0.0899182, 0.105217, 0.122786, 0.142881, 0.165807, 0.191878, 0.255179, 0.336882, 0.448418, 0.634373", \
            "0.00650109, 0.0208761, 0.0268034, 0.0340048, 0.0426656, 0.052978, 0.0651542, 0.0794152, 0.0959884, 0.11513, 0.137099, 0.162228, 0.190851, 0.223398, 0.302194, 0.403455, 0.533899, 0.720186", \
            "-0.00282348, 0.0131781, 0.0197832, 0.0278055, 0.0374633, 0.0489698, 0.0625663, 0.0784965, 0.0970226, 0.118417, 0.142991, 0.171089, 0.2031, 0.23947, 0.327469, 0.440352, 0.585397, 0.778013", \
            "-0.0152503, 0.00251794, 0.00987101, 0.0188041, 0.0295622, 0.0423839, 0.0575528, 0.0753254, 0.0960181, 0.119919, 0.147398, 0.17881, 0.21461, 0.255285, 0.353591, 0.479495, 0.6409, 0.848856", \
            "-0.0315864, -0.0118653, -0.00369937, 0.00621987, 0.0181853, 0.0324667, 0.0493643, 0.0692002, 0.0922706, 0.118968, 0.149665, 0.184792, 0.224815, 0.270303, 0.380182, 0.520711, 0.700502, 0.931334", \
            "-0.0527413, -0.0309238, -0.0218795, -0.0108644, 0.0024392, 0.0183131, 0.0371141, 0.0591964, 0.0849389, 0.114725, 0.148998, 0.188238, 0.232995, 0.283824, 0.406674, 0.563632, 0.764133, 1.01824");
        }
        fall_transition (delay_13x18) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 0.8223396, 1.004765, 1.227659, 1.5");
          index_2 ("0.0005, 0.001438503, 0.001873466, 0.002439951, 0.003177725, 0.004138581, 0.005389973, 0.007019753, 0.009142332, 0.01190672, 0.01550698, 0.02019587, 0.02630254, 0.0342557, 0.05810363, 0.09855385, 0.1671645, 0.28354");
          values ( \
            "0.00557093, 0.00724286, 0.00815964, 0.00935608, 0.0109184, 0.0129502, 0.015591, 0.0190429, 0.0235165, 0.0293581, 0.0369567, 0.0468932, 0.0598148, 0.0766272, 0.127039, 0.212606, 0.357707, 0.607369", \
            "0.00823207, 0.00983825, 0.0104439, 0.0113068, 0.0124954, 0.0141469, 0.016407, 0.0195062, 0.0236981, 0.0293802, 0.0369772, 0.0469026, 0.059775, 0.0765777, 0.127043, 0.212619, 0.357675, 0.603669", \
            "0.0135244, 0.0158855, 0.0168663, 0.0180671, 0.0195241, 0.0212888, 0.023415, 0.0259052, 0.0290306, 0.0334793, 0.0397585, 0.048464, 0.0604205, 0.0766701, 0.12701, 0.212627, 0.357693, 0.603817", \
            "0.0176113, 0.0204985, 0.0216879, 0.0231352, 0.0248925, 0.0269995, 0.0295148, 0.0325201, 0.0360873, 0.0402624, 0.0455563, 0.0531456, 0.0638689, 0.0787757, 0.127093, 0.212442, 0.357634, 0.603852", \
            "0.0230286, 0.026612, 0.028079, 0.029856, 0.031996, 0.0345534, 0.0375818, 0.0411813, 0.0454161, 0.0509497, 0.0562977, 0.0631416, 0.0722703, 0.0853511, 0.129539, 0.212606, 0.357436, 0.608907", \
            "0.0301924, 0.0346728, 0.0365006, 0.0387034, 0.0413438, 0.0444878, 0.0481969, 0.05257, 0.057681, 0.0636704, 0.0706791, 0.0788484, 0.0884368, 0.0997399, 0.138553, 0.215111, 0.35762, 0.603289", \
            "0.0397116, 0.0453148, 0.0475975, 0.0503428, 0.0536301, 0.0575293, 0.062117, 0.067483, 0.0737408, 0.081029, 0.0894822, 0.0992977, 0.110699, 0.123997, 0.158826, 0.226851, 0.359739, 0.603534", \
            "0.0524227, 0.0594257, 0.0622728, 0.0657076, 0.0697993, 0.0746674, 0.0803707, 0.0870236, 0.0947554, 0.103699, 0.11404, 0.125967, 0.139738, 0.155667, 0.195543, 0.25487, 0.374198, 0.604939", \
            "0.0695399, 0.0782449, 0.0818023, 0.0860867, 0.0911949, 0.0972698, 0.104377, 0.112676, 0.122273, 0.133353, 0.146109, 0.160739, 0.177534, 0.196861, 0.244796, 0.30902, 0.412042, 0.621498", \
            "0.0802506, 0.0899482, 0.0939122, 0.0986984, 0.104415, 0.11119, 0.119133, 0.12839, 0.13912, 0.151469, 0.16567, 0.181916, 0.200576, 0.221921, 0.274655, 0.344923, 0.44424, 0.640937", \
            "0.092741, 0.103516, 0.107935, 0.113285, 0.11966, 0.127234, 0.136119, 0.146464, 0.158442, 0.172244, 0.188047, 0.206163, 0.226864, 0.250548, 0.308744, 0.38571, 0.488987, 0.671499", \
            "0.107363, 0.119347, 0.12426, 0.130205, 0.137336, 0.145783, 0.155689, 0.16726, 0.180656, 0.196059, 0.213719, 0.233904, 0.256948, 0.283218, 0.347579, 0.432234, 0.545052, 0.715742", \
            "0.124584, 0.137789, 0.143224, 0.14987, 0.157808, 0.167214, 0.178298, 0.191238, 0.206201, 0.223411, 0.243147, 0.265674, 0.291317, 0.320584, 0.39193, 0.485237, 0.608837, 0.784269");
        }
      }
    }
  }
  cell (sky130_fd_sc_hd__nand3_1) {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.001094401;
    leakage_power () {
      when : "!A&!B&!C";
      value : 1.358289e-05;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 2.11581e-05;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 2.202462e-05;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.0002081358;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 2.705652e-05;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.0001657456;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.000166345;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.008131158;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002115044;
      rise_capacitance : 0.002262856;
      fall_capacitance : 0.001967233;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00219485;
      rise_capacitance : 0.002327856;
      fall_capacitance : 0.002061844;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (C) {
      direction : input;
      capacitance : 0.002183361;
      rise_capacitance : 0.002330822;
      fall_capacitance : 0.0020359;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "(!A) | (!B) | (!C)";
      max_capacitance : 0.13867;
      max_transition : 1.5;
      power_down_function : "(!VPWR + VGND)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.0367604, 0.0430178, 0.0582836, 0.0729809, 0.0962334, 0.13315, 0.191899, 0.285646, 0.435251, 0.674398, 1.05569", \
            "0.0428938, 0.0490909, 0.0645248, 0.0793781, 0.102817, 0.139883, 0.198772, 0.292635, 0.442357, 0.68147, 1.0636", \
            "0.0576721, 0.063747, 0.0790941, 0.0939683, 0.117483, 0.154727, 0.2139, 0.307915, 0.45781, 0.697059, 1.07913", \
            "0.0709603, 0.0774433, 0.0926209, 0.107448, 0.130934, 0.16816, 0.227338, 0.321563, 0.471539, 0.710867, 1.09306", \
            "0.0877507, 0.0958707, 0.113247, 0.127952, 0.151392, 0.188541, 0.247656, 0.34183, 0.492071, 0.731479, 1.11246", \
            "0.109067, 0.1192, 0.140757, 0.158309, 0.182295, 0.219367, 0.278417, 0.372447, 0.52255, 0.762236, 1.14441", \
            "0.136037, 0.148769, 0.175746, 0.197571, 0.226927, 0.265853, 0.324781, 0.418694, 0.568501, 0.808001, 1.19076", \
            "0.170169, 0.186156, 0.220072, 0.247436, 0.284043, 0.332031, 0.394481, 0.488249, 0.637834, 0.8769, 1.25917", \
            "0.213646, 0.233609, 0.276164, 0.310563, 0.356527, 0.416481, 0.493454, 0.592593, 0.742042, 0.980618, 1.36236", \
            "0.269758, 0.294401, 0.347383, 0.390484, 0.448252, 0.523564, 0.619822, 0.741683, 0.898203, 1.13666, 1.51748", \
            "0.34337, 0.373444, 0.438658, 0.492246, 0.564492, 0.659083, 0.779981, 0.932387, 1.12347, 1.36993, 1.75117");
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.033266, 0.041418, 0.0622522, 0.082728, 0.115446, 0.167703, 0.25122, 0.384758, 0.598062, 0.938686, 1.48289", \
            "0.0332591, 0.0414304, 0.062232, 0.0826726, 0.115439, 0.167729, 0.251209, 0.384707, 0.598103, 0.938837, 1.48356", \
            "0.0350775, 0.042302, 0.0622686, 0.082701, 0.115422, 0.167618, 0.251276, 0.384715, 0.598065, 0.938972, 1.48381", \
            "0.0401093, 0.0463141, 0.0641338, 0.0831836, 0.115418, 0.167691, 0.251117, 0.384799, 0.59804, 0.93889, 1.48363", \
            "0.0500293, 0.0551428, 0.0703259, 0.0873611, 0.116926, 0.167756, 0.251136, 0.38448, 0.59814, 0.938879, 1.48303", \
            "0.0629249, 0.0694397, 0.0836049, 0.098073, 0.12425, 0.17079, 0.251249, 0.384686, 0.597734, 0.938853, 1.4837", \
            "0.0800927, 0.087894, 0.10493, 0.119321, 0.141431, 0.182555, 0.256371, 0.384806, 0.597948, 0.938386, 1.48347", \
            "0.10233, 0.112004, 0.132742, 0.149832, 0.17363, 0.20886, 0.274111, 0.391932, 0.598222, 0.938546, 1.48275", \
            "0.130596, 0.142946, 0.168915, 0.189955, 0.218428, 0.257183, 0.31353, 0.41806, 0.608087, 0.938754, 1.48318", \
            "0.166258, 0.18205, 0.21522, 0.241669, 0.276933, 0.323528, 0.385432, 0.475897, 0.644759, 0.951, 1.48365", \
            "0.211535, 0.231477, 0.273591, 0.307551, 0.352212, 0.410082, 0.484999, 0.583019, 0.729064, 1.00255, 1.49668");
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.0364596, 0.0426333, 0.0580129, 0.072969, 0.096747, 0.134617, 0.195038, 0.291487, 0.445561, 0.691787, 1.08449", \
            "0.0405929, 0.0468024, 0.0623642, 0.0774379, 0.101329, 0.139305, 0.199797, 0.29631, 0.450453, 0.696683, 1.09011", \
            "0.0510398, 0.0570951, 0.0726964, 0.0878469, 0.111847, 0.14995, 0.210586, 0.307209, 0.461404, 0.707672, 1.10115", \
            "0.0591051, 0.0663541, 0.0823733, 0.0974978, 0.121503, 0.159616, 0.220288, 0.316986, 0.471246, 0.717542, 1.11101", \
            "0.0680142, 0.0768185, 0.096109, 0.112327, 0.136229, 0.174304, 0.234918, 0.331624, 0.485958, 0.732308, 1.12074", \
            "0.0773771, 0.0881421, 0.111643, 0.131235, 0.158292, 0.196554, 0.257096, 0.353671, 0.507958, 0.754392, 1.14788", \
            "0.0864661, 0.0996795, 0.128439, 0.152332, 0.185122, 0.229392, 0.290623, 0.387018, 0.541028, 0.787357, 1.18097", \
            "0.094023, 0.11025, 0.145566, 0.174809, 0.214861, 0.268553, 0.339783, 0.437355, 0.591059, 0.836933, 1.23031", \
            "0.0980833, 0.117962, 0.161278, 0.197158, 0.246217, 0.311843, 0.398265, 0.51136, 0.666438, 0.911713, 1.30448", \
            "0.0956205, 0.119828, 0.17276, 0.216745, 0.276905, 0.357288, 0.462863, 0.600087, 0.778181, 1.02454, 1.41624", \
            "0.0819816, 0.111318, 0.175643, 0.22931, 0.302921, 0.401495, 0.530809, 0.698294, 0.914166, 1.19303, 1.58515");
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.0355362, 0.0434956, 0.0638201, 0.0837348, 0.115592, 0.166376, 0.24768, 0.377428, 0.584741, 0.916391, 1.44516", \
            "0.0353497, 0.0434269, 0.0637715, 0.0836852, 0.1156, 0.166445, 0.247652, 0.377394, 0.584818, 0.916408, 1.44609", \
            "0.0378751, 0.0449167, 0.0639439, 0.0835867, 0.115547, 0.166314, 0.247654, 0.377513, 0.584904, 0.916312, 1.44609", \
            "0.0436801, 0.049896, 0.0670292, 0.0851593, 0.115661, 0.16638, 0.247491, 0.377375, 0.584953, 0.916333, 1.4459", \
            "0.0516447, 0.059025, 0.0750392, 0.0912198, 0.119111, 0.167102, 0.247632, 0.377184, 0.584777, 0.916409, 1.44496", \
            "0.0625603, 0.0705817, 0.0890019, 0.104772, 0.129712, 0.173357, 0.249085, 0.377358, 0.58444, 0.916347, 1.44586", \
            "0.077619, 0.086735, 0.107305, 0.125169, 0.151096, 0.190105, 0.259002, 0.379839, 0.584695, 0.915579, 1.44614", \
            "0.097565, 0.108404, 0.132247, 0.152446, 0.181351, 0.222683, 0.284671, 0.394696, 0.587772, 0.915897, 1.44477", \
            "0.123375, 0.136587, 0.165132, 0.18886, 0.221999, 0.268297, 0.333669, 0.432531, 0.608802, 0.919792, 1.44517", \
            "0.156714, 0.172858, 0.207722, 0.236315, 0.275696, 0.329203, 0.402632, 0.505582, 0.664234, 0.949118, 1.44903", \
            "0.199931, 0.219755, 0.262437, 0.297461, 0.345131, 0.40894, 0.494263, 0.61047, 0.772334, 1.02815, 1.48696");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.0476091, 0.0537105, 0.0687943, 0.083425, 0.106629, 0.14352, 0.202302, 0.296072, 0.445742, 0.684884, 1.06602", \
            "0.0537379, 0.0598306, 0.0750835, 0.0898478, 0.113175, 0.150184, 0.209059, 0.302885, 0.452656, 0.691729, 1.0739", \
            "0.068334, 0.0744259, 0.0897168, 0.104505, 0.127954, 0.165114, 0.224185, 0.318149, 0.468031, 0.70728, 1.08938", \
            "0.0819789, 0.0880094, 0.10325, 0.118054, 0.141467, 0.178625, 0.237715, 0.331862, 0.481775, 0.721081, 1.10327", \
            "0.101626, 0.108432, 0.123854, 0.138589, 0.162044, 0.199106, 0.258134, 0.352224, 0.502382, 0.741715, 1.12273", \
            "0.126562, 0.135003, 0.153798, 0.169681, 0.192976, 0.230048, 0.288987, 0.382938, 0.532941, 0.772533, 1.15473", \
            "0.158224, 0.168769, 0.19214, 0.211828, 0.238983, 0.27662, 0.335496, 0.429262, 0.579054, 0.818387, 1.20102", \
            "0.198335, 0.211541, 0.240833, 0.26541, 0.299173, 0.344537, 0.405316, 0.499007, 0.648443, 0.887426, 1.26963", \
            "0.249122, 0.265683, 0.302445, 0.333291, 0.37562, 0.432139, 0.506141, 0.603518, 0.75288, 0.991317, 1.37284", \
            "0.314, 0.334598, 0.3806, 0.419292, 0.472428, 0.543337, 0.635749, 0.754373, 0.909128, 1.14746, 1.5281", \
            "0.398053, 0.423291, 0.48029, 0.528515, 0.595127, 0.684159, 0.800118, 0.94823, 1.13599, 1.38086, 1.76201");
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.04134, 0.0495197, 0.0703941, 0.0909254, 0.12369, 0.176052, 0.259742, 0.39333, 0.606798, 0.947568, 1.49199", \
            "0.0413419, 0.0495176, 0.0703664, 0.0909481, 0.123718, 0.176082, 0.259733, 0.393234, 0.606822, 0.947722, 1.49249", \
            "0.0416462, 0.049541, 0.0704337, 0.0909379, 0.123664, 0.17597, 0.259674, 0.393207, 0.60674, 0.947786, 1.49278", \
            "0.0447859, 0.0519048, 0.0710746, 0.0909548, 0.123754, 0.176004, 0.259537, 0.393378, 0.606665, 0.947678, 1.49257", \
            "0.0524311, 0.0585743, 0.0756349, 0.0937889, 0.124367, 0.176087, 0.259638, 0.393067, 0.606851, 0.94761, 1.4918", \
            "0.0657124, 0.0721169, 0.0867765, 0.102673, 0.130311, 0.178218, 0.259807, 0.393235, 0.606396, 0.947607, 1.49269", \
            "0.0830583, 0.0906172, 0.107472, 0.121717, 0.145657, 0.18845, 0.263736, 0.393446, 0.606471, 0.947145, 1.49258", \
            "0.105836, 0.115172, 0.135373, 0.152392, 0.176106, 0.212894, 0.279863, 0.399773, 0.60691, 0.947508, 1.49174", \
            "0.135247, 0.1469, 0.172016, 0.192686, 0.220939, 0.259558, 0.317537, 0.423975, 0.615592, 0.947752, 1.49191", \
            "0.172404, 0.187365, 0.219234, 0.245022, 0.279811, 0.326173, 0.388107, 0.480307, 0.651283, 0.959249, 1.4925", \
            "0.218873, 0.23811, 0.278987, 0.311849, 0.355805, 0.413099, 0.487635, 0.585768, 0.733078, 1.0094, 1.5048");
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.0458722, 0.0520164, 0.0673609, 0.0823044, 0.106067, 0.143928, 0.204323, 0.300781, 0.454873, 0.701028, 1.09385", \
            "0.050252, 0.0564351, 0.0719327, 0.0869671, 0.110807, 0.148759, 0.209219, 0.305721, 0.459853, 0.706071, 1.09943", \
            "0.0595855, 0.0658528, 0.0815119, 0.0966686, 0.120662, 0.158736, 0.219284, 0.315887, 0.470077, 0.716337, 1.10976", \
            "0.0669517, 0.0739597, 0.0900638, 0.105287, 0.129376, 0.167533, 0.228208, 0.324851, 0.479075, 0.725361, 1.11883", \
            "0.0759426, 0.0837614, 0.101893, 0.118126, 0.14238, 0.18068, 0.24145, 0.338229, 0.492507, 0.738912, 1.12912", \
            "0.0864417, 0.0957408, 0.116573, 0.134722, 0.161292, 0.20025, 0.261263, 0.358143, 0.512584, 0.759025, 1.15268", \
            "0.0973109, 0.108778, 0.134004, 0.155298, 0.185353, 0.228258, 0.29066, 0.387873, 0.542437, 0.789046, 1.18286", \
            "0.107117, 0.121427, 0.15268, 0.178709, 0.214612, 0.263798, 0.332556, 0.43199, 0.587054, 0.833815, 1.22766", \
            "0.113699, 0.131628, 0.17065, 0.202954, 0.247098, 0.306327, 0.385678, 0.495106, 0.653182, 0.900551, 1.29462", \
            "0.113826, 0.136261, 0.18501, 0.225291, 0.280103, 0.353101, 0.448947, 0.575394, 0.748563, 0.999609, 1.39447", \
            "0.102909, 0.130772, 0.191391, 0.241495, 0.309678, 0.400218, 0.518255, 0.670964, 0.870732, 1.1438, 1.54287");
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.0355641, 0.0435151, 0.0638098, 0.0837539, 0.115592, 0.166439, 0.247644, 0.377454, 0.58493, 0.916052, 1.44516", \
            "0.0355563, 0.0435259, 0.0637757, 0.083688, 0.115552, 0.166448, 0.247608, 0.377428, 0.584935, 0.916371, 1.44553", \
            "0.0369688, 0.0444102, 0.0639789, 0.0837851, 0.115516, 0.16629, 0.247602, 0.37744, 0.584892, 0.916289, 1.44576", \
            "0.0404466, 0.0473585, 0.0659492, 0.0848207, 0.115719, 0.166366, 0.247486, 0.377521, 0.584839, 0.916098, 1.4455", \
            "0.0468384, 0.0539255, 0.0707615, 0.0885227, 0.118061, 0.1671, 0.247532, 0.377168, 0.584887, 0.91634, 1.44512", \
            "0.0558495, 0.063103, 0.0808439, 0.0973251, 0.124539, 0.171041, 0.248979, 0.377294, 0.584372, 0.916138, 1.44611", \
            "0.0689894, 0.0768902, 0.0954599, 0.112684, 0.13929, 0.181662, 0.255366, 0.379511, 0.58466, 0.915559, 1.44587", \
            "0.0872023, 0.0961083, 0.116616, 0.135005, 0.162467, 0.20463, 0.271799, 0.38893, 0.587507, 0.915811, 1.44474", \
            "0.111746, 0.122111, 0.145646, 0.166154, 0.196079, 0.239952, 0.306781, 0.413586, 0.601112, 0.919581, 1.44535", \
            "0.144498, 0.156805, 0.184463, 0.208283, 0.242044, 0.290274, 0.360284, 0.465992, 0.637471, 0.938368, 1.4491", \
            "0.187784, 0.202463, 0.235608, 0.263867, 0.303541, 0.35866, 0.435949, 0.547075, 0.7147, 0.990137, 1.47274");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.0533181, 0.0595867, 0.0749796, 0.0898176, 0.113269, 0.150422, 0.209451, 0.303437, 0.453359, 0.69266, 1.07388", \
            "0.0597782, 0.0659905, 0.0814553, 0.0963623, 0.119866, 0.157067, 0.216137, 0.310142, 0.460097, 0.699393, 1.08149", \
            "0.0747479, 0.0809824, 0.0964664, 0.111367, 0.134947, 0.172219, 0.231413, 0.325487, 0.475466, 0.714832, 1.09705", \
            "0.0885108, 0.0947158, 0.110215, 0.125143, 0.148656, 0.185919, 0.245082, 0.339286, 0.489272, 0.728659, 1.11093", \
            "0.109425, 0.115658, 0.13097, 0.145881, 0.169497, 0.206601, 0.265686, 0.359817, 0.509993, 0.749351, 1.13046", \
            "0.13706, 0.144724, 0.162094, 0.177152, 0.200599, 0.23779, 0.296772, 0.390733, 0.540734, 0.780288, 1.16253", \
            "0.172199, 0.181679, 0.203176, 0.221562, 0.247357, 0.284561, 0.34352, 0.437305, 0.587016, 0.826345, 1.20898", \
            "0.216719, 0.228568, 0.255349, 0.278228, 0.310174, 0.353661, 0.413534, 0.507285, 0.656696, 0.895588, 1.27819", \
            "0.273197, 0.288035, 0.321476, 0.350137, 0.390061, 0.444102, 0.515847, 0.611995, 0.761345, 0.999674, 1.38112", \
            "0.345133, 0.363538, 0.405309, 0.441172, 0.491218, 0.558905, 0.648335, 0.76433, 0.917799, 1.15604, 1.53653", \
            "0.43764, 0.460226, 0.512058, 0.556792, 0.619415, 0.704378, 0.816475, 0.961263, 1.14605, 1.38979, 1.77081");
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.0489677, 0.0572009, 0.0780587, 0.0985679, 0.131312, 0.183623, 0.267355, 0.400941, 0.614551, 0.955745, 1.49988", \
            "0.0489974, 0.0571538, 0.077983, 0.09856, 0.13131, 0.183676, 0.267351, 0.40091, 0.614586, 0.955747, 1.50053", \
            "0.0487819, 0.0570757, 0.078031, 0.0985749, 0.131246, 0.183528, 0.267275, 0.400881, 0.614497, 0.955665, 1.5008", \
            "0.0506659, 0.0582268, 0.0782374, 0.0985449, 0.131308, 0.18361, 0.26716, 0.401044, 0.614409, 0.955543, 1.50057", \
            "0.0565249, 0.063334, 0.081538, 0.100364, 0.131515, 0.183666, 0.267207, 0.400713, 0.614617, 0.955413, 1.49973", \
            "0.0691296, 0.0750909, 0.0909674, 0.107831, 0.136425, 0.185055, 0.26733, 0.400891, 0.614131, 0.955472, 1.50071", \
            "0.086471, 0.093867, 0.110396, 0.124918, 0.150164, 0.194221, 0.270673, 0.401115, 0.614412, 0.955075, 1.50038", \
            "0.109621, 0.118558, 0.138331, 0.155065, 0.178717, 0.216993, 0.285633, 0.406598, 0.614441, 0.955422, 1.50055", \
            "0.139731, 0.150866, 0.17522, 0.195446, 0.223568, 0.262105, 0.321501, 0.429849, 0.622549, 0.955709, 1.49993", \
            "0.178049, 0.192236, 0.222955, 0.248147, 0.282567, 0.328545, 0.390563, 0.484136, 0.656982, 0.966581, 1.50043", \
            "0.225966, 0.244214, 0.283603, 0.315705, 0.358939, 0.415669, 0.489907, 0.588171, 0.737537, 1.01548, 1.51201");
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.048602, 0.054738, 0.0700684, 0.0849957, 0.108753, 0.146591, 0.206982, 0.303411, 0.457513, 0.703712, 1.09654", \
            "0.0529588, 0.0591148, 0.0745631, 0.0895685, 0.11339, 0.151312, 0.211774, 0.30826, 0.462354, 0.708575, 1.10201", \
            "0.0612344, 0.0674558, 0.083062, 0.0982094, 0.122176, 0.160216, 0.220705, 0.317284, 0.471452, 0.717691, 1.11112", \
            "0.0675251, 0.0741412, 0.0899889, 0.105164, 0.129224, 0.167368, 0.227996, 0.3245, 0.478732, 0.725019, 1.1185", \
            "0.0751556, 0.0822499, 0.0993212, 0.115168, 0.139311, 0.17758, 0.238338, 0.335041, 0.48918, 0.735547, 1.12726", \
            "0.084431, 0.0923457, 0.110965, 0.127987, 0.153715, 0.192554, 0.253429, 0.350291, 0.504647, 0.751001, 1.14451", \
            "0.0946643, 0.104034, 0.125321, 0.144164, 0.172063, 0.213593, 0.27583, 0.372873, 0.527383, 0.773854, 1.16728", \
            "0.104208, 0.11582, 0.141583, 0.163559, 0.194968, 0.240378, 0.307057, 0.406375, 0.561207, 0.807816, 1.20154", \
            "0.110603, 0.125277, 0.157489, 0.184435, 0.221779, 0.273515, 0.346768, 0.453257, 0.611394, 0.858442, 1.2523", \
            "0.110127, 0.128831, 0.169613, 0.203417, 0.249627, 0.311766, 0.395682, 0.512847, 0.68219, 0.933657, 1.32803", \
            "0.097237, 0.121093, 0.172901, 0.215623, 0.273661, 0.35077, 0.451928, 0.586262, 0.772411, 1.04089, 1.44053");
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 1.004765, 1.5");
          index_2 ("0.0005, 0.001276847, 0.003260675, 0.00521065, 0.008326764, 0.0133064, 0.021264, 0.03398047, 0.05430174, 0.0867757, 0.13867");
          values ( \
            "0.0355636, 0.0435202, 0.0638191, 0.0837505, 0.115592, 0.166424, 0.247665, 0.377337, 0.584907, 0.916404, 1.44496", \
            "0.0355589, 0.0435101, 0.0637825, 0.0836877, 0.115595, 0.166419, 0.247689, 0.37744, 0.584718, 0.916297, 1.44612", \
            "0.0362445, 0.0439047, 0.0638981, 0.0837351, 0.115551, 0.166312, 0.247628, 0.377421, 0.584779, 0.916091, 1.4458", \
            "0.0383642, 0.0457307, 0.0650609, 0.0843958, 0.115664, 0.166373, 0.247489, 0.377397, 0.584943, 0.916396, 1.44611", \
            "0.0424508, 0.0498371, 0.0681767, 0.0868275, 0.117268, 0.166971, 0.247616, 0.377199, 0.584906, 0.91632, 1.44512", \
            "0.048707, 0.0560735, 0.0746948, 0.0927096, 0.121717, 0.169965, 0.248895, 0.377406, 0.584447, 0.916431, 1.44558", \
            "0.0588676, 0.0663129, 0.0849567, 0.102969, 0.131608, 0.177344, 0.25373, 0.379387, 0.584691, 0.915563, 1.4457", \
            "0.0741668, 0.0820637, 0.10122, 0.119297, 0.147747, 0.192989, 0.265426, 0.386873, 0.587764, 0.916032, 1.4448", \
            "0.095928, 0.104744, 0.12544, 0.144284, 0.173201, 0.218138, 0.289635, 0.404911, 0.598926, 0.920395, 1.44509", \
            "0.126296, 0.136409, 0.159666, 0.180347, 0.210906, 0.256967, 0.328389, 0.441638, 0.625388, 0.935789, 1.45044", \
            "0.168356, 0.180069, 0.206923, 0.230506, 0.264532, 0.313788, 0.387115, 0.500366, 0.680699, 0.974649, 1.47129");
        }
      }
    }
  }
}
