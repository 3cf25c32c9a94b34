/* ulv_netdelay_tt_025C_1v80.lib as ulv-netdelay characterise --corner tt_025C_1v80 wrote it at commit d2f0fcc, cut to the inv_2 cell by keeping the header and that cell's group; a stand-in for the library in tests that fit drivers */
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
      internal_power () {
        related_pin : "A";
        rise_power (energy_13x18) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 0.8223396, 1.004765, 1.227659, 1.5");
          index_2 ("0.0005, 0.001438503, 0.001873466, 0.002439951, 0.003177725, 0.004138581, 0.005389973, 0.007019753, 0.009142332, 0.01190672, 0.01550698, 0.02019587, 0.02630254, 0.0342557, 0.05810363, 0.09855385, 0.1671645, 0.28354");
          values ( \
            "0.01159849, 0.01182694, 0.01191412, 0.01201804, 0.01213306, 0.01225644, 0.0123831, 0.01249933, 0.01261491, 0.01273735, 0.0128118, 0.01288749, 0.01295815, 0.01299999, 0.01302814, 0.01300079, 0.01288544, 0.01292552", \
            "0.01132576, 0.01147578, 0.01153977, 0.01161318, 0.011699, 0.01179653, 0.01190487, 0.01202506, 0.01216143, 0.01229946, 0.01244967, 0.01256712, 0.01267237, 0.01275962, 0.01287182, 0.01289297, 0.01281174, 0.01259645", \
            "0.01125677, 0.01132821, 0.01135972, 0.01139865, 0.01144472, 0.01149998, 0.01156413, 0.0116394, 0.01173375, 0.01183457, 0.0119349, 0.01206368, 0.01220095, 0.01233136, 0.0125771, 0.01268449, 0.01267149, 0.01250289", \
            "0.01126725, 0.01131386, 0.01133492, 0.01136154, 0.01139278, 0.01143247, 0.01148103, 0.01153805, 0.0116017, 0.01167034, 0.01175917, 0.01184834, 0.01193111, 0.01206384, 0.01234886, 0.01250113, 0.01253123, 0.01239854", \
            "0.01133305, 0.01135311, 0.01136375, 0.0113784, 0.01139741, 0.01142214, 0.01145169, 0.01148645, 0.01153394, 0.01157201, 0.01164254, 0.01169807, 0.01176947, 0.01182933, 0.01202818, 0.01231237, 0.01238916, 0.01248452", \
            "0.01148119, 0.01147388, 0.01147321, 0.01147424, 0.01147784, 0.01148366, 0.01149844, 0.01151617, 0.01153646, 0.0115633, 0.01160036, 0.01164042, 0.01167588, 0.0117121, 0.01173769, 0.01193189, 0.01215895, 0.01211418", \
            "0.01175741, 0.01171993, 0.01170601, 0.01169187, 0.01167748, 0.01166445, 0.01165363, 0.01164712, 0.01164656, 0.01164984, 0.01165088, 0.01165909, 0.01168061, 0.01169047, 0.01167105, 0.01158837, 0.01173317, 0.01190894", \
            "0.0122385, 0.01215913, 0.01213048, 0.01209813, 0.01206268, 0.01202481, 0.01198538, 0.01194649, 0.01191005, 0.01187924, 0.01185554, 0.01183041, 0.01179828, 0.01177935, 0.01171232, 0.01154081, 0.01136357, 0.01171432", \
            "0.01304707, 0.01290979, 0.01285929, 0.01280192, 0.01273804, 0.01266812, 0.01259287, 0.01251367, 0.01243223, 0.01235105, 0.01227459, 0.01220472, 0.01214097, 0.01206546, 0.01191362, 0.01164901, 0.0112358, 0.01118504", \
            "0.01363081, 0.01345533, 0.01338975, 0.01331672, 0.01323501, 0.01314404, 0.01304629, 0.01294242, 0.01283399, 0.01272275, 0.01261209, 0.01250716, 0.01241094, 0.01231836, 0.01208694, 0.01181558, 0.01136127, 0.01102109", \
            "0.01437573, 0.01415463, 0.01407267, 0.01397894, 0.01387437, 0.01375928, 0.0136347, 0.01350168, 0.01336156, 0.0132163, 0.01306767, 0.01292152, 0.01278271, 0.0126537, 0.01235664, 0.01203684, 0.01151192, 0.01104387", \
            "0.01532213, 0.01504725, 0.01494458, 0.01482727, 0.01469553, 0.01455055, 0.0143934, 0.01422528, 0.01404808, 0.01386304, 0.01367174, 0.01347826, 0.01328726, 0.01310545, 0.01275331, 0.01232756, 0.01172733, 0.01100345", \
            "0.01651929, 0.01618232, 0.016055, 0.01590907, 0.0157451, 0.01556413, 0.01536719, 0.01515677, 0.01493439, 0.01470183, 0.01446068, 0.01421301, 0.01396441, 0.01371872, 0.01326619, 0.01271502, 0.01208697, 0.0115737");
        }
        fall_power (energy_13x18) {
          index_1 ("0.0122397, 0.02727873, 0.06079636, 0.09076205, 0.1354974, 0.2022822, 0.3019843, 0.4508283, 0.6730353, 0.8223396, 1.004765, 1.227659, 1.5");
          index_2 ("0.0005, 0.001438503, 0.001873466, 0.002439951, 0.003177725, 0.004138581, 0.005389973, 0.007019753, 0.009142332, 0.01190672, 0.01550698, 0.02019587, 0.02630254, 0.0342557, 0.05810363, 0.09855385, 0.1671645, 0.28354");
          values ( \
            "-0.002815641, -0.002535122, -0.002459559, -0.002379712, -0.002293207, -0.002209369, -0.002129547, -0.002057325, -0.001993212, -0.00193929, -0.001894838, -0.001849454, -0.001818036, -0.001823826, -0.00176602, -0.001746942, -0.001735562, -0.001766999", \
            "-0.003219401, -0.003004898, -0.002922509, -0.002825333, -0.002717333, -0.002602961, -0.00248546, -0.002370717, -0.002262987, -0.00216662, -0.002081294, -0.002009368, -0.001950338, -0.001902469, -0.00184029, -0.001797514, -0.00177, -0.001750276", \
            "-0.003586537, -0.003434546, -0.003368036, -0.003287918, -0.003190952, -0.003079029, -0.002953391, -0.002818199, -0.002675348, -0.002538128, -0.002405343, -0.002286519, -0.002178742, -0.002092409, -0.001955841, -0.001875055, -0.001820964, -0.001787694", \
            "-0.003682316, -0.003570554, -0.003521738, -0.003460358, -0.00338276, -0.003287738, -0.003176247, -0.003048897, -0.002908769, -0.002759805, -0.002616233, -0.002473955, -0.002344554, -0.002231547, -0.002050389, -0.001926719, -0.001859583, -0.001811134", \
            "-0.003699345, -0.003631989, -0.003599877, -0.003559035, -0.003503991, -0.003435861, -0.003349695, -0.003244414, -0.003122464, -0.002977679, -0.00283578, -0.002687087, -0.002540852, -0.002405364, -0.002171805, -0.002007936, -0.001900206, -0.001878943", \
            "-0.003618292, -0.003595378, -0.003579683, -0.003559073, -0.003529445, -0.003490097, -0.003434369, -0.003363125, -0.003273719, -0.003162389, -0.003033582, -0.002891545, -0.002743569, -0.00259855, -0.002328176, -0.002118914, -0.001969771, -0.001875674", \
            "-0.003391332, -0.003416407, -0.003421411, -0.003423697, -0.003420475, -0.003411043, -0.003392719, -0.003359401, -0.003310729, -0.003243608, -0.003154526, -0.003043826, -0.002915721, -0.002776402, -0.002494409, -0.002247592, -0.002061348, -0.001932921", \
            "-0.00293923, -0.003022768, -0.00305128, -0.003081052, -0.003110698, -0.003138706, -0.003161188, -0.003174976, -0.003176938, -0.003162467, -0.003128861, -0.003072143, -0.002991054, -0.002888293, -0.00263878, -0.002382677, -0.002162999, -0.002000516", \
            "-0.002132852, -0.002290568, -0.002348564, -0.00241367, -0.002484572, -0.00255992, -0.002635737, -0.002708187, -0.002774283, -0.002828247, -0.002866408, -0.002883274, -0.002874995, -0.002839607, -0.002691056, -0.002476465, -0.002255578, -0.002071986", \
            "-0.001538555, -0.001740839, -0.001816595, -0.001903157, -0.001999439, -0.00210312, -0.002211282, -0.002320542, -0.002425626, -0.00252243, -0.002604259, -0.002666539, -0.002705744, -0.002716184, -0.002648867, -0.002483235, -0.00228327, -0.00209892", \
            "-0.0007757489, -0.001026685, -0.001122602, -0.001233086, -0.001357866, -0.001494459, -0.001640628, -0.001791891, -0.00194323, -0.002089012, -0.00222358, -0.002339879, -0.002433515, -0.002498856, -0.002533383, -0.002444395, -0.002283934, -0.002111835", \
            "0.0001951377, -0.0001087181, -0.0002270615, -0.0003642666, -0.0005207388, -0.0006952039, -0.0008845623, -0.001084332, -0.001289669, -0.001493793, -0.001689426, -0.001870264, -0.00202933, -0.002160335, -0.002320483, -0.002335374, -0.002239477, -0.002100467", \
            "0.001422918, 0.001060811, 0.0009186275, 0.0007517728, 0.0005592394, 0.0003427622, 0.0001044637, -0.0001516801, -0.0004192395, -0.0006915402, -0.0009601924, -0.001217215, -0.001454011, -0.001664167, -0.001979083, -0.002129549, -0.002132563, -0.001989525");
        }
      }
    }
  }
}
