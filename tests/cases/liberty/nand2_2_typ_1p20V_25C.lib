library (iptherm_sg13g2_typ_1p20V_25C) {
  comment : "iptherm 0.1.0; generated from ngspice runs by iptherm characterize at corner typ_1p20V_25C (process tt, 1.2 V, 25 C); cells sg13g2_nand2_2";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_12x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (delay_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.006725, 0.01245, 0.018175, 0.0239, 0.03535, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  power_lut_template (energy_12x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  power_lut_template (energy_12x12) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.006725, 0.01245, 0.018175, 0.0239, 0.03535, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (sg13g2_nand2_2) {
    area : 10.8864;
    cell_leakage_power : 152.7;
    leakage_power () {
      value : 92.9225;
      when : "!A&!B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 126.934;
      when : "!A&B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 74.8663;
      when : "A&!B";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 316.075;
      when : "A&B";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00664188;
      rise_capacitance : 0.00664186;
      rise_capacitance_range (0.00664186, 0.00664186);
      fall_capacitance : 0.0066419;
      fall_capacitance_range (0.0066419, 0.0066419);
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00647665;
      rise_capacitance : 0.00655397;
      rise_capacitance_range (0.00655397, 0.00655397);
      fall_capacitance : 0.00639933;
      fall_capacitance_range (0.00639933, 0.00639933);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!(A&B)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_12x12) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.018175, 0.0239, 0.03535, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0181954, 0.0268415, 0.0350939, 0.0431788, 0.0511852, 0.0670658, 0.0828803, 0.125786, 0.196558, 0.315096, 0.513384, 0.843647", \
            "0.029624, 0.0425381, 0.0514871, 0.0595979, 0.0676576, 0.0836563, 0.0995725, 0.142708, 0.213768, 0.332375, 0.530409, 0.860672", \
            "0.0363184, 0.0538405, 0.0661363, 0.0760141, 0.0844114, 0.100417, 0.116353, 0.159559, 0.230718, 0.349571, 0.547685, 0.877998", \
            "0.0450294, 0.0694989, 0.0869323, 0.100966, 0.112937, 0.133029, 0.149874, 0.193119, 0.264364, 0.38339, 0.581602, 0.911925", \
            "0.0509767, 0.0807985, 0.102351, 0.119811, 0.134727, 0.159765, 0.180714, 0.226932, 0.298205, 0.417287, 0.615537, 0.945893", \
            "0.0554407, 0.0897103, 0.114722, 0.135109, 0.152591, 0.181982, 0.206574, 0.260075, 0.332096, 0.451191, 0.649472, 0.979826", \
            "0.0618127, 0.103406, 0.134124, 0.1594, 0.181221, 0.218109, 0.249071, 0.316404, 0.399911, 0.51923, 0.717501, 1.04785", \
            "0.0660994, 0.113731, 0.149144, 0.178458, 0.20389, 0.247121, 0.283567, 0.363035, 0.461465, 0.587295, 0.785588, 1.11591", \
            "0.0711319, 0.128604, 0.171712, 0.207626, 0.238959, 0.292627, 0.338239, 0.438456, 0.563004, 0.718398, 0.921716, 1.25202", \
            "0.0733512, 0.138868, 0.188294, 0.229636, 0.265826, 0.328069, 0.381257, 0.498949, 0.646163, 0.829952, 1.05767, 1.38823", \
            "0.073111, 0.151603, 0.211324, 0.261523, 0.305631, 0.381898, 0.447444, 0.593892, 0.779357, 1.01247, 1.30087, 1.66053", \
            "0.0692303, 0.158146, 0.226285, 0.283721, 0.334332, 0.422102, 0.497802, 0.66783, 0.885119, 1.16049, 1.5022, 1.92405" \
          );
        }
        rise_transition (delay_12x12) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.018175, 0.0239, 0.03535, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00996876, 0.0209679, 0.0324074, 0.043842, 0.0552958, 0.0781776, 0.10106, 0.163411, 0.266569, 0.43919, 0.726961, 1.20645", \
            "0.0193511, 0.026986, 0.0355141, 0.0453017, 0.0558359, 0.0781774, 0.101057, 0.163413, 0.26649, 0.439226, 0.726968, 1.20646", \
            "0.0268201, 0.0370652, 0.0444899, 0.0523148, 0.0611603, 0.0807291, 0.10189, 0.163427, 0.266571, 0.439188, 0.726953, 1.20643", \
            "0.0387973, 0.053312, 0.0636096, 0.0721011, 0.0794669, 0.0948278, 0.112375, 0.166629, 0.266569, 0.439169, 0.726905, 1.20647", \
            "0.0488601, 0.0669831, 0.0797789, 0.0901324, 0.0990917, 0.11452, 0.129365, 0.177224, 0.269354, 0.439236, 0.726961, 1.20645", \
            "0.0578501, 0.0790409, 0.0940996, 0.106227, 0.116619, 0.13433, 0.149576, 0.192255, 0.277521, 0.439785, 0.726875, 1.20646", \
            "0.0739534, 0.100284, 0.119251, 0.134562, 0.14762, 0.169602, 0.188173, 0.230046, 0.303639, 0.450867, 0.726896, 1.20645", \
            "0.0884858, 0.119122, 0.141368, 0.159445, 0.174898, 0.20082, 0.222556, 0.270621, 0.338207, 0.472359, 0.732323, 1.20643", \
            "0.114769, 0.152571, 0.180278, 0.202958, 0.222475, 0.255365, 0.282876, 0.342795, 0.418724, 0.534005, 0.765784, 1.20966", \
            "0.138954, 0.182593, 0.214876, 0.241402, 0.264328, 0.303142, 0.335764, 0.40659, 0.494928, 0.610291, 0.818807, 1.23225", \
            "0.183726, 0.236816, 0.276637, 0.309575, 0.33815, 0.3868, 0.428001, 0.518067, 0.62949, 0.769974, 0.958699, 1.32068", \
            "0.225826, 0.286286, 0.332329, 0.370633, 0.403929, 0.460855, 0.509156, 0.615563, 0.747778, 0.912785, 1.12144, 1.44526" \
          );
        }
        cell_fall (delay_12x12) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.018175, 0.0239, 0.03535, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0235179, 0.0366543, 0.0491715, 0.0614463, 0.0736016, 0.0977347, 0.121752, 0.186966, 0.294778, 0.475139, 0.77645, 1.27859", \
            "0.0362818, 0.0512555, 0.06368, 0.0760083, 0.088252, 0.112582, 0.136765, 0.202353, 0.310356, 0.490988, 0.792362, 1.29454", \
            "0.0447677, 0.0645016, 0.0790475, 0.0913291, 0.103507, 0.127794, 0.151997, 0.217674, 0.325855, 0.506703, 0.808132, 1.31035", \
            "0.0569036, 0.0836957, 0.103429, 0.119727, 0.133941, 0.15874, 0.182813, 0.248402, 0.35666, 0.53764, 0.839138, 1.34141", \
            "0.0661907, 0.0984227, 0.122371, 0.142162, 0.159372, 0.188905, 0.214277, 0.279599, 0.387744, 0.568714, 0.870208, 1.37249", \
            "0.0739785, 0.110678, 0.13817, 0.160969, 0.180803, 0.214776, 0.24386, 0.311089, 0.419003, 0.599868, 0.901314, 1.40359", \
            "0.0869976, 0.13098, 0.164266, 0.192082, 0.21637, 0.258043, 0.293634, 0.373219, 0.482124, 0.662603, 0.963824, 1.46599", \
            "0.097932, 0.147881, 0.185881, 0.217801, 0.245792, 0.293991, 0.335222, 0.42721, 0.545726, 0.725679, 1.02655, 1.52851", \
            "0.116217, 0.175888, 0.221538, 0.260083, 0.29406, 0.352945, 0.403613, 0.516953, 0.662074, 0.852637, 1.15253, 1.65386", \
            "0.131666, 0.199287, 0.251209, 0.295146, 0.333992, 0.401558, 0.45998, 0.591322, 0.759753, 0.977434, 1.27924, 1.7797", \
            "0.157832, 0.238318, 0.300429, 0.353158, 0.39988, 0.481474, 0.552396, 0.713181, 0.921038, 1.18932, 1.53379, 2.03272", \
            "0.180312, 0.27115, 0.341597, 0.401526, 0.454707, 0.547726, 0.628782, 0.81345, 1.05401, 1.36587, 1.76489, 2.28724" \
          );
        }
        fall_transition (delay_12x12) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.018175, 0.0239, 0.03535, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0135763, 0.0296073, 0.0455886, 0.0615716, 0.0775324, 0.109481, 0.141429, 0.228453, 0.37235, 0.61328, 1.01473, 1.6839", \
            "0.0209526, 0.0324821, 0.0464239, 0.0615702, 0.0775419, 0.109477, 0.141428, 0.228437, 0.372379, 0.613292, 1.01474, 1.6839", \
            "0.0280231, 0.0410342, 0.0523345, 0.0653899, 0.0795153, 0.109679, 0.141428, 0.228461, 0.372392, 0.613314, 1.01476, 1.6839", \
            "0.0397108, 0.0569975, 0.0699055, 0.0808066, 0.0921728, 0.117659, 0.145634, 0.22849, 0.372374, 0.613285, 1.01475, 1.68386", \
            "0.0495163, 0.070532, 0.0858382, 0.0986696, 0.110143, 0.132117, 0.156852, 0.232837, 0.372299, 0.61323, 1.0147, 1.68389", \
            "0.0582536, 0.08249, 0.100091, 0.114623, 0.127434, 0.149946, 0.172066, 0.24194, 0.37424, 0.613311, 1.01475, 1.6839", \
            "0.073926, 0.103493, 0.125142, 0.142908, 0.158339, 0.184995, 0.208333, 0.269233, 0.388302, 0.614189, 1.01469, 1.68389", \
            "0.0880946, 0.122067, 0.147125, 0.167746, 0.185623, 0.216212, 0.242568, 0.303737, 0.411535, 0.623266, 1.01476, 1.68388", \
            "0.113845, 0.155047, 0.185654, 0.211062, 0.233146, 0.27087, 0.302995, 0.375308, 0.474798, 0.661731, 1.02348, 1.68388", \
            "0.137571, 0.184713, 0.219886, 0.249201, 0.274786, 0.31866, 0.356039, 0.439303, 0.548286, 0.717632, 1.05248, 1.68505", \
            "0.181575, 0.238412, 0.281115, 0.316784, 0.348081, 0.402045, 0.448278, 0.551259, 0.683011, 0.857928, 1.14888, 1.72412", \
            "0.223087, 0.287601, 0.33652, 0.377446, 0.413403, 0.475632, 0.529171, 0.649028, 0.801927, 1.00051, 1.27709, 1.8027" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (energy_12x12) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.018175, 0.0239, 0.03535, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00872292, 0.00917375, 0.00938717, 0.00950566, 0.00958068, 0.00966837, 0.00971842, 0.00978861, 0.00984487, 0.00987694, 0.00988472, 0.00989492", \
            "0.00855409, 0.00877989, 0.0089694, 0.00911322, 0.00922243, 0.00937298, 0.00947092, 0.00961865, 0.00972553, 0.00980153, 0.00984534, 0.00987148", \
            "0.00865764, 0.00873649, 0.00884958, 0.00895735, 0.00905173, 0.00920038, 0.00930865, 0.00948923, 0.00963198, 0.00973657, 0.00980302, 0.00984418", \
            "0.00903156, 0.00892971, 0.00892517, 0.00895322, 0.00899403, 0.0090836, 0.00916708, 0.00933975, 0.00950551, 0.00964223, 0.00973891, 0.00980261", \
            "0.0094952, 0.00926193, 0.00916993, 0.00913214, 0.00912176, 0.00913973, 0.00917871, 0.009297, 0.00944436, 0.00958546, 0.00969556, 0.00977273", \
            "0.0100034, 0.00965968, 0.00949417, 0.00940035, 0.00934485, 0.00929474, 0.00928602, 0.00933185, 0.00943653, 0.00956158, 0.00967129, 0.00975379", \
            "0.0110969, 0.0105665, 0.0102744, 0.0100842, 0.00995022, 0.00977752, 0.00967688, 0.00956333, 0.00954392, 0.00959767, 0.00967461, 0.00974674", \
            "0.012249, 0.0115633, 0.0111602, 0.0108847, 0.0106813, 0.0103991, 0.0102137, 0.00994137, 0.00978089, 0.00972658, 0.00973931, 0.00977788", \
            "0.0146445, 0.0137101, 0.0131167, 0.0126901, 0.0123623, 0.0118826, 0.0115428, 0.01097, 0.0105113, 0.0101982, 0.0100228, 0.0099422", \
            "0.0171094, 0.0159801, 0.0152275, 0.0146687, 0.0142294, 0.0135697, 0.0130881, 0.0122346, 0.0114808, 0.0108852, 0.0104755, 0.0102261", \
            "0.0221461, 0.0207199, 0.0197127, 0.0189329, 0.0183001, 0.0173184, 0.0165772, 0.0152014, 0.0138827, 0.0127087, 0.0117696, 0.0110921", \
            "0.0272604, 0.0256099, 0.0244034, 0.0234452, 0.0226507, 0.0213884, 0.020413, 0.0185537, 0.0166993, 0.0149545, 0.0134557, 0.012283" \
          );
        }
        fall_power (energy_12x12) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.018175, 0.0239, 0.03535, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00216893, -0.00176182, -0.00157048, -0.00146317, -0.00139511, -0.00131263, -0.0012681, -0.00120187, -0.00114681, -0.00114082, -0.00112303, -0.00111219", \
            "-0.00239805, -0.00217437, -0.00199591, -0.00186161, -0.0017595, -0.0016138, -0.00152501, -0.0013837, -0.00128125, -0.00121323, -0.00117195, -0.00114618", \
            "-0.00232309, -0.00223077, -0.00212015, -0.0020178, -0.00192888, -0.00178864, -0.00168607, -0.00151184, -0.00137593, -0.00127628, -0.00121308, -0.00117258", \
            "-0.00199131, -0.00206317, -0.00205935, -0.00202963, -0.00198999, -0.00190487, -0.00182601, -0.00166206, -0.00150274, -0.0013718, -0.00127892, -0.00121612", \
            "-0.00156378, -0.00175712, -0.00183355, -0.00186437, -0.00187195, -0.00185352, -0.00181667, -0.00170514, -0.00156441, -0.00142954, -0.0013234, -0.00124721", \
            "-0.00108701, -0.00138578, -0.00153014, -0.00161274, -0.00166209, -0.00170711, -0.00171513, -0.00167277, -0.00157379, -0.00145475, -0.00134887, -0.00126731", \
            "-4.45288e-05, -0.000530426, -0.000793846, -0.00096641, -0.00108886, -0.00124836, -0.00134275, -0.00145182, -0.00147098, -0.00142332, -0.00134933, -0.00127752", \
            "0.00106826, 0.000417931, 4.69039e-05, -0.000206102, -0.000393656, -0.000655984, -0.000830112, -0.00108971, -0.0012461, -0.00130162, -0.00129025, -0.00125085", \
            "0.00340665, 0.00248052, 0.00191467, 0.0015148, 0.00120896, 0.000760371, 0.000440763, -0.00010328, -0.000545012, -0.000850981, -0.00102248, -0.00109879", \
            "0.0058315, 0.00468184, 0.00394433, 0.00340961, 0.00299416, 0.00237351, 0.00191971, 0.00110984, 0.000386446, -0.0001919, -0.000590668, -0.000831026", \
            "0.0108148, 0.00931758, 0.00829437, 0.00752189, 0.00690638, 0.00596569, 0.00526202, 0.00395659, 0.00269567, 0.0015617, 0.000649731, -6.55103e-06", \
            "0.0158947, 0.0141317, 0.0128794, 0.0119065, 0.0111153, 0.00988195, 0.00894416, 0.00717309, 0.00540337, 0.00372367, 0.00227044, 0.00113295" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0215708, 0.03019, 0.038418, 0.0545084, 0.0862465, 0.129189, 0.199985, 0.31851, 0.516841, 0.847155", \
            "0.0358541, 0.0466627, 0.0550093, 0.0711876, 0.10308, 0.146208, 0.217265, 0.3359, 0.533912, 0.864208", \
            "0.0452279, 0.0598381, 0.0708318, 0.0880554, 0.119982, 0.163159, 0.234298, 0.353137, 0.551224, 0.881551", \
            "0.058012, 0.0785005, 0.0940567, 0.118164, 0.153659, 0.196879, 0.26807, 0.387027, 0.585213, 0.915505", \
            "0.0671289, 0.0922396, 0.111506, 0.141497, 0.185418, 0.230788, 0.302012, 0.420988, 0.61918, 0.949519", \
            "0.0742556, 0.10322, 0.125632, 0.160734, 0.212248, 0.264283, 0.335984, 0.454957, 0.653191, 0.983473", \
            "0.0850962, 0.120395, 0.148013, 0.191745, 0.256486, 0.321907, 0.403963, 0.523137, 0.721314, 1.05156", \
            "0.0931715, 0.133663, 0.165569, 0.216477, 0.29252, 0.369709, 0.466343, 0.591265, 0.789481, 1.11968", \
            "0.104662, 0.153598, 0.192479, 0.255081, 0.349903, 0.447207, 0.569448, 0.723074, 0.925725, 1.2559", \
            "0.112454, 0.168296, 0.212878, 0.285037, 0.395306, 0.50958, 0.654007, 0.835626, 1.06178, 1.3922", \
            "0.121929, 0.188954, 0.242766, 0.330443, 0.465795, 0.607917, 0.789754, 1.02, 1.30624, 1.66467", \
            "0.126495, 0.202755, 0.264072, 0.36438, 0.520161, 0.685023, 0.897915, 1.16975, 1.50878, 1.92874" \
          );
        }
        rise_transition (delay_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0129831, 0.0245418, 0.0360243, 0.0589726, 0.104809, 0.167224, 0.270414, 0.443162, 0.730974, 1.21054", \
            "0.0207554, 0.0288966, 0.0382792, 0.059301, 0.104802, 0.16725, 0.270455, 0.443133, 0.731008, 1.21056", \
            "0.028531, 0.0384115, 0.0461095, 0.0639063, 0.105426, 0.167224, 0.270397, 0.44317, 0.730949, 1.21056", \
            "0.041227, 0.0549765, 0.0650447, 0.0809105, 0.115148, 0.17007, 0.270404, 0.443213, 0.731006, 1.2106", \
            "0.0518229, 0.0690316, 0.0814563, 0.100525, 0.13141, 0.180217, 0.272995, 0.443226, 0.730969, 1.21055", \
            "0.0611306, 0.081426, 0.0960354, 0.118178, 0.150956, 0.194789, 0.28081, 0.443615, 0.730993, 1.21061", \
            "0.0774274, 0.103081, 0.121606, 0.149475, 0.189714, 0.231701, 0.306489, 0.4544, 0.73099, 1.2106", \
            "0.0917742, 0.121995, 0.14394, 0.17699, 0.224232, 0.272141, 0.34038, 0.475595, 0.736148, 1.21059", \
            "0.117089, 0.155001, 0.182726, 0.224769, 0.284772, 0.34444, 0.420211, 0.536557, 0.769087, 1.21368", \
            "0.139738, 0.184102, 0.216711, 0.266398, 0.337722, 0.408341, 0.496504, 0.612103, 0.821688, 1.23597", \
            "0.180706, 0.235741, 0.276452, 0.338941, 0.429524, 0.519694, 0.631088, 0.771535, 0.960886, 1.32386", \
            "0.21822, 0.282192, 0.32961, 0.402801, 0.509586, 0.616688, 0.749191, 0.914246, 1.12302, 1.44794" \
          );
        }
        cell_fall (delay_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0287611, 0.0416378, 0.0540068, 0.0782956, 0.126371, 0.191449, 0.29923, 0.479222, 0.780532, 1.28267", \
            "0.0423935, 0.0559141, 0.0683506, 0.0928638, 0.141288, 0.206846, 0.314986, 0.495986, 0.797338, 1.29951", \
            "0.0520726, 0.0687196, 0.082349, 0.106903, 0.155439, 0.221113, 0.329321, 0.510162, 0.811575, 1.31379", \
            "0.0657638, 0.0881977, 0.105529, 0.134247, 0.183495, 0.249306, 0.357693, 0.53876, 0.840267, 1.34254", \
            "0.0755719, 0.103364, 0.124272, 0.157786, 0.211698, 0.277641, 0.386152, 0.567332, 0.868921, 1.37126", \
            "0.0833135, 0.115877, 0.140116, 0.178278, 0.237938, 0.305999, 0.414616, 0.595908, 0.897568, 1.39996", \
            "0.0957356, 0.136276, 0.166373, 0.213117, 0.283846, 0.361025, 0.471693, 0.653162, 0.954958, 1.45746", \
            "0.106222, 0.153112, 0.188103, 0.242404, 0.323499, 0.40986, 0.52865, 0.710458, 1.01238, 1.51496", \
            "0.124682, 0.181325, 0.224111, 0.29097, 0.390471, 0.494107, 0.632013, 0.824811, 1.12712, 1.62989", \
            "0.14092, 0.205407, 0.254429, 0.331521, 0.446766, 0.566135, 0.722187, 0.934812, 1.24181, 1.74484", \
            "0.168574, 0.246132, 0.305383, 0.399141, 0.540407, 0.687051, 0.876397, 1.12704, 1.46863, 1.97468", \
            "0.192123, 0.280451, 0.348241, 0.455827, 0.618627, 0.788338, 1.00716, 1.29328, 1.67429, 2.20418" \
          );
        }
        fall_transition (delay_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0135913, 0.0296036, 0.045593, 0.0775439, 0.141419, 0.228432, 0.372337, 0.613311, 1.01476, 1.68388", \
            "0.0165932, 0.0306175, 0.0457271, 0.0775401, 0.141413, 0.228451, 0.372296, 0.613317, 1.01476, 1.68389", \
            "0.0217396, 0.0355467, 0.0490979, 0.0785295, 0.141391, 0.228432, 0.372362, 0.613313, 1.01476, 1.68388", \
            "0.0317635, 0.0473577, 0.0609277, 0.0866932, 0.144186, 0.228494, 0.372384, 0.613268, 1.01474, 1.68386", \
            "0.0414417, 0.0587602, 0.0732125, 0.0993356, 0.151847, 0.231707, 0.372326, 0.613201, 1.0147, 1.68389", \
            "0.050676, 0.0696375, 0.0851142, 0.112332, 0.162643, 0.238165, 0.374069, 0.613272, 1.01473, 1.6839", \
            "0.0679293, 0.0898675, 0.10747, 0.137295, 0.189271, 0.25777, 0.38439, 0.614516, 1.01476, 1.68388", \
            "0.0835585, 0.108255, 0.127981, 0.160689, 0.215645, 0.283327, 0.401413, 0.621607, 1.01471, 1.68389", \
            "0.110499, 0.140706, 0.164549, 0.203191, 0.265039, 0.337397, 0.448209, 0.650134, 1.02288, 1.68386", \
            "0.133866, 0.169077, 0.196796, 0.241187, 0.310427, 0.38833, 0.503184, 0.691439, 1.04491, 1.686", \
            "0.17548, 0.21876, 0.253201, 0.308099, 0.391717, 0.481836, 0.607807, 0.796821, 1.11644, 1.71749", \
            "0.213464, 0.263243, 0.303217, 0.367131, 0.463886, 0.566287, 0.704891, 0.904781, 1.21258, 1.77631" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VDD";
        rise_power (energy_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0117707, 0.0119872, 0.0120972, 0.0122115, 0.0123114, 0.0123733, 0.0124231, 0.0124406, 0.0124884, 0.0125315", \
            "0.0115285, 0.0116927, 0.0118168, 0.0119796, 0.0121469, 0.0122573, 0.0123484, 0.012424, 0.0124794, 0.0125307", \
            "0.0115792, 0.0116604, 0.0117449, 0.0118836, 0.0120568, 0.0121844, 0.0122946, 0.0123864, 0.0124579, 0.0125171", \
            "0.0118812, 0.0118396, 0.0118443, 0.0118943, 0.0120082, 0.0121225, 0.0122379, 0.0123422, 0.0124271, 0.0124962", \
            "0.0122874, 0.0121515, 0.0120886, 0.0120488, 0.0120733, 0.0121411, 0.0122331, 0.0123296, 0.0124148, 0.0124865", \
            "0.0127439, 0.012529, 0.012407, 0.0122836, 0.0122134, 0.0122199, 0.0122705, 0.0123444, 0.0124194, 0.0124871", \
            "0.0137413, 0.0133961, 0.0131723, 0.0128983, 0.0126413, 0.0125087, 0.0124453, 0.0124442, 0.0124739, 0.0125168", \
            "0.0148016, 0.014352, 0.0140417, 0.0136338, 0.0131996, 0.0129225, 0.0127294, 0.0126231, 0.0125824, 0.0125813", \
            "0.0170162, 0.016407, 0.0159571, 0.0153189, 0.0145598, 0.0139981, 0.0135233, 0.0131682, 0.0129368, 0.012804", \
            "0.019299, 0.0185702, 0.0180114, 0.0171832, 0.0161333, 0.0153002, 0.0145385, 0.0139086, 0.0134449, 0.0131372", \
            "0.0239648, 0.0230598, 0.0223378, 0.0212134, 0.0196724, 0.0183413, 0.0170191, 0.0158151, 0.0148251, 0.0140842", \
            "0.0287009, 0.027666, 0.0268223, 0.0254728, 0.0235366, 0.021768, 0.0199169, 0.0181364, 0.0165829, 0.0153423" \
          );
        }
        fall_power (energy_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00189494, -0.00158288, -0.00144414, -0.00131777, -0.00122627, -0.00117565, -0.00113151, -0.00111939, -0.00110607, -0.00109794", \
            "-0.00221742, -0.00197382, -0.00181335, -0.00161689, -0.00143091, -0.00132129, -0.0012427, -0.0011899, -0.00115753, -0.00113734", \
            "-0.00229806, -0.0021178, -0.00198471, -0.00179505, -0.00158056, -0.00143468, -0.00132467, -0.00124391, -0.00119258, -0.00115985", \
            "-0.00228252, -0.00218569, -0.00210144, -0.00196181, -0.00176342, -0.00159932, -0.00145214, -0.00133583, -0.00125454, -0.00120035", \
            "-0.00213968, -0.00211968, -0.00207838, -0.00199158, -0.00184061, -0.00169107, -0.00153795, -0.00140434, -0.00130364, -0.00123338", \
            "-0.00190467, -0.00196827, -0.00197191, -0.00193925, -0.00184452, -0.00172642, -0.00158636, -0.00145037, -0.00133995, -0.00125913", \
            "-0.00123014, -0.00147948, -0.00158457, -0.0016707, -0.00170178, -0.00166932, -0.00158882, -0.0014813, -0.0013758, -0.00128916", \
            "-0.000373318, -0.0008114, -0.00102846, -0.00124697, -0.00141747, -0.00148579, -0.00148998, -0.00144039, -0.00136556, -0.00129121", \
            "0.00161795, 0.000854271, 0.000414245, -8.67556e-05, -0.000562718, -0.000856728, -0.00106575, -0.00118367, -0.00122339, -0.00121648", \
            "0.00376977, 0.00276179, 0.00212838, 0.00135289, 0.000558367, 2.0665e-05, -0.000418764, -0.000741259, -0.00094202, -0.00104631", \
            "0.00825133, 0.00689224, 0.0059622, 0.00471675, 0.00330844, 0.00227089, 0.00133986, 0.000554147, -4.62519e-05, -0.000460116", \
            "0.0128522, 0.0112271, 0.0100697, 0.00844528, 0.00648716, 0.00496469, 0.00353294, 0.00225325, 0.00119832, 0.000401397" \
          );
        }
      }
    }
  }
}
