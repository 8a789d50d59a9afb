/* Liberty case for the reader, Verilog and datasheet tests. The tables follow
   a + b*slew + R*load + k*slew*load with made-up coefficients, not a characterisation. */
library (culvert_slow_1p08V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : -40;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (culvert_inv_2) {
    area : 9.6768;
    cell_leakage_power : 2.21;
    leakage_power () {
      when : "!A";
      value : 1.605;
    }
    leakage_power () {
      when : "A";
      value : 2.815;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0054417;
      rise_capacitance : 0.00555053;
      fall_capacitance : 0.00533287;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0707228, 0.272305, 0.409628, 0.636739, 1.01702, 1.65081, 2.70714", \
            "0.101897, 0.305855, 0.444796, 0.674583, 1.05934, 1.70061, 2.76939", \
            "0.132831, 0.339146, 0.479693, 0.712136, 1.10134, 1.75002, 2.83115", \
            "0.194939, 0.405987, 0.549759, 0.787534, 1.18567, 1.84923, 2.95516", \
            "0.319394, 0.539927, 0.690159, 0.93862, 1.35465, 2.04803, 3.20366", \
            "0.568066, 0.807549, 0.970691, 1.2405, 1.69228, 2.44524, 3.70017", \
            "1.06541, 1.34279, 1.53175, 1.84426, 2.36754, 3.23966, 4.69321" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0282188, 0.430251, 0.704125, 1.15707, 1.91549, 3.17952, 5.28624", \
            "0.0460028, 0.448035, 0.721909, 1.17485, 1.93327, 3.1973, 5.30402", \
            "0.06365, 0.465682, 0.739556, 1.1925, 1.95092, 3.21495, 5.32167", \
            "0.0990812, 0.501114, 0.774987, 1.22793, 1.98635, 3.25038, 5.3571", \
            "0.17008, 0.572113, 0.845986, 1.29893, 2.05735, 3.32138, 5.4281", \
            "0.311942, 0.713974, 0.987848, 1.44079, 2.19921, 3.46324, 5.56996", \
            "0.595665, 0.997698, 1.27157, 1.72452, 2.48294, 3.74697, 5.85369" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0626901, 0.23412, 0.350903, 0.544042, 0.867439, 1.40643, 2.30476", \
            "0.0876396, 0.261446, 0.379846, 0.575662, 0.903541, 1.45, 2.36078", \
            "0.112397, 0.28856, 0.408567, 0.607039, 0.939365, 1.49324, 2.41637", \
            "0.162104, 0.343, 0.466231, 0.670036, 1.01129, 1.58005, 2.52798", \
            "0.26171, 0.452091, 0.581782, 0.796272, 1.15542, 1.75399, 2.75162", \
            "0.46073, 0.670061, 0.812662, 1.0485, 1.4434, 2.10156, 3.19849", \
            "0.85877, 1.106, 1.27442, 1.55296, 2.01936, 2.79668, 4.09221" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0238564, 0.345482, 0.564581, 0.926937, 1.53367, 2.5449, 4.23027", \
            "0.0386764, 0.360302, 0.579401, 0.941757, 1.54849, 2.55972, 4.24509", \
            "0.0533824, 0.375008, 0.594107, 0.956463, 1.5632, 2.57442, 4.2598", \
            "0.0829084, 0.404534, 0.623633, 0.985989, 1.59272, 2.60395, 4.28933", \
            "0.142074, 0.4637, 0.682799, 1.04516, 1.65189, 2.66312, 4.34849", \
            "0.260292, 0.581918, 0.801017, 1.16337, 1.77011, 2.78133, 4.46671", \
            "0.496728, 0.818354, 1.03745, 1.39981, 2.00654, 3.01777, 4.70315" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0059625, 0.00588419, 0.00583083, 0.0057426, 0.00559485, 0.00534861, 0.00493821", \
            "0.00627372, 0.00619541, 0.00614205, 0.00605382, 0.00590607, 0.00565983, 0.00524943", \
            "0.00658255, 0.00650423, 0.00645088, 0.00636264, 0.0062149, 0.00596866, 0.00555826", \
            "0.0072026, 0.00712428, 0.00707093, 0.00698269, 0.00683495, 0.00658871, 0.00617831", \
            "0.00844508, 0.00836676, 0.00831341, 0.00822518, 0.00807743, 0.00783119, 0.00742079", \
            "0.0109277, 0.0108493, 0.010796, 0.0107078, 0.01056, 0.0103138, 0.00990337", \
            "0.0158928, 0.0158145, 0.0157611, 0.0156729, 0.0155252, 0.0152789, 0.0148685" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0053735, 0.00529519, 0.00524183, 0.0051536, 0.00500585, 0.00475961, 0.00434921", \
            "0.00568472, 0.00560641, 0.00555305, 0.00546482, 0.00531707, 0.00507083, 0.00466043", \
            "0.00599355, 0.00591523, 0.00586188, 0.00577364, 0.0056259, 0.00537966, 0.00496926", \
            "0.0066136, 0.00653528, 0.00648193, 0.00639369, 0.00624595, 0.00599971, 0.00558931", \
            "0.00785608, 0.00777776, 0.00772441, 0.00763618, 0.00748843, 0.00724219, 0.00683179", \
            "0.0103387, 0.0102603, 0.010207, 0.0101188, 0.00997101, 0.00972477, 0.00931437", \
            "0.0153038, 0.0152255, 0.0151721, 0.0150839, 0.0149362, 0.0146899, 0.0142795" \
          );
        }
      }
    }
  }
  cell (culvert_mux2_1) {
    area : 24.192;
    cell_leakage_power : 4.635;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 4.21;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 5.06;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0029294;
      rise_capacitance : 0.00298799;
      fall_capacitance : 0.00287081;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0028809;
      rise_capacitance : 0.00293852;
      fall_capacitance : 0.00282328;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0059267;
      rise_capacitance : 0.00604523;
      fall_capacitance : 0.00580817;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.226624, 0.393783, 0.510198, 0.702731, 1.02511, 1.56241, 2.45791", \
            "0.25336, 0.421881, 0.539244, 0.733344, 1.05835, 1.60002, 2.50281", \
            "0.279892, 0.449763, 0.568066, 0.763722, 1.09133, 1.63735, 2.54737", \
            "0.333159, 0.505743, 0.625934, 0.824713, 1.15755, 1.71228, 2.63684", \
            "0.439901, 0.617918, 0.741894, 0.946931, 1.29025, 1.86245, 2.81611", \
            "0.653178, 0.842052, 0.973589, 1.19113, 1.55539, 2.16248, 3.17431", \
            "1.07973, 1.29032, 1.43698, 1.67953, 2.08567, 2.76256, 3.89071" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0343368, 0.368007, 0.600385, 0.984702, 1.62821, 2.70072, 4.48824", \
            "0.0521208, 0.385791, 0.618169, 1.00249, 1.64599, 2.7185, 4.50602", \
            "0.069768, 0.403438, 0.635816, 1.02013, 1.66364, 2.73615, 4.52367", \
            "0.105199, 0.43887, 0.671247, 1.05556, 1.69907, 2.77158, 4.5591", \
            "0.176198, 0.509869, 0.742246, 1.12656, 1.77007, 2.84258, 4.6301", \
            "0.31806, 0.65173, 0.884108, 1.26842, 1.91193, 2.98444, 4.77196", \
            "0.601783, 0.935454, 1.16783, 1.55215, 2.19566, 3.26817, 5.05569" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.202954, 0.345089, 0.444075, 0.607784, 0.8819, 1.33876, 2.1002", \
            "0.224356, 0.367851, 0.467786, 0.633062, 0.909803, 1.37104, 2.13977", \
            "0.245593, 0.390439, 0.491314, 0.658146, 0.937492, 1.40307, 2.17903", \
            "0.288231, 0.435789, 0.538553, 0.708508, 0.993083, 1.46738, 2.25786", \
            "0.373673, 0.526664, 0.633212, 0.809426, 1.10448, 1.59624, 2.41584", \
            "0.544391, 0.70824, 0.822349, 1.01107, 1.32706, 1.85372, 2.73148", \
            "0.885829, 1.07139, 1.20062, 1.41435, 1.77222, 2.36868, 3.36276" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287508, 0.295687, 0.481589, 0.789043, 1.30385, 2.16186, 3.59187", \
            "0.0435708, 0.310507, 0.496409, 0.803863, 1.31867, 2.17668, 3.60669", \
            "0.0582768, 0.325213, 0.511115, 0.818569, 1.33337, 2.19138, 3.6214", \
            "0.0878028, 0.354739, 0.540641, 0.848095, 1.3629, 2.22091, 3.65093", \
            "0.146969, 0.413905, 0.599807, 0.907261, 1.42207, 2.28008, 3.71009", \
            "0.265187, 0.532123, 0.718025, 1.02548, 1.54028, 2.39829, 3.82831", \
            "0.501623, 0.768559, 0.954461, 1.26191, 1.77672, 2.63473, 4.06475" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.220924, 0.388083, 0.504498, 0.697031, 1.01941, 1.55671, 2.45221", \
            "0.24766, 0.416181, 0.533544, 0.727644, 1.05265, 1.59432, 2.49711", \
            "0.274192, 0.444063, 0.562366, 0.758022, 1.08563, 1.63165, 2.54167", \
            "0.327459, 0.500043, 0.620234, 0.819013, 1.15185, 1.70658, 2.63114", \
            "0.434201, 0.612218, 0.736194, 0.941231, 1.28455, 1.85675, 2.81041", \
            "0.647478, 0.836352, 0.967889, 1.18543, 1.54969, 2.15678, 3.16861", \
            "1.07403, 1.28462, 1.43128, 1.67383, 2.07997, 2.75686, 3.88501" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0343368, 0.368007, 0.600385, 0.984702, 1.62821, 2.70072, 4.48824", \
            "0.0521208, 0.385791, 0.618169, 1.00249, 1.64599, 2.7185, 4.50602", \
            "0.069768, 0.403438, 0.635816, 1.02013, 1.66364, 2.73615, 4.52367", \
            "0.105199, 0.43887, 0.671247, 1.05556, 1.69907, 2.77158, 4.5591", \
            "0.176198, 0.509869, 0.742246, 1.12656, 1.77007, 2.84258, 4.6301", \
            "0.31806, 0.65173, 0.884108, 1.26842, 1.91193, 2.98444, 4.77196", \
            "0.601783, 0.935454, 1.16783, 1.55215, 2.19566, 3.26817, 5.05569" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.197824, 0.339959, 0.438945, 0.602654, 0.87677, 1.33363, 2.09507", \
            "0.219226, 0.362721, 0.462656, 0.627932, 0.904673, 1.36591, 2.13464", \
            "0.240463, 0.385309, 0.486184, 0.653016, 0.932362, 1.39794, 2.1739", \
            "0.283101, 0.430659, 0.533423, 0.703378, 0.987953, 1.46225, 2.25273", \
            "0.368543, 0.521534, 0.628082, 0.804296, 1.09935, 1.59111, 2.41071", \
            "0.539261, 0.70311, 0.817219, 1.00594, 1.32193, 1.84859, 2.72635", \
            "0.880699, 1.06626, 1.19549, 1.40922, 1.76709, 2.36355, 3.35763" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287508, 0.295687, 0.481589, 0.789043, 1.30385, 2.16186, 3.59187", \
            "0.0435708, 0.310507, 0.496409, 0.803863, 1.31867, 2.17668, 3.60669", \
            "0.0582768, 0.325213, 0.511115, 0.818569, 1.33337, 2.19138, 3.6214", \
            "0.0878028, 0.354739, 0.540641, 0.848095, 1.3629, 2.22091, 3.65093", \
            "0.146969, 0.413905, 0.599807, 0.907261, 1.42207, 2.28008, 3.71009", \
            "0.265187, 0.532123, 0.718025, 1.02548, 1.54028, 2.39829, 3.82831", \
            "0.501623, 0.768559, 0.954461, 1.26191, 1.77672, 2.63473, 4.06475" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.283195, 0.451656, 0.568976, 0.763006, 1.08789, 1.62937, 2.53184", \
            "0.315865, 0.485786, 0.604123, 0.799836, 1.12754, 1.67372, 2.58401", \
            "0.348282, 0.519653, 0.639, 0.836382, 1.16688, 1.71772, 2.63577", \
            "0.41337, 0.58765, 0.709024, 0.909758, 1.24587, 1.80606, 2.7397", \
            "0.543795, 0.723907, 0.849342, 1.05679, 1.40415, 1.98308, 2.94797", \
            "0.804395, 0.996158, 1.12971, 1.35058, 1.72041, 2.33679, 3.36409", \
            "1.32559, 1.54066, 1.69044, 1.93815, 2.35292, 3.04421, 4.19635" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0344508, 0.370675, 0.604831, 0.992089, 1.64052, 2.72124, 4.52244", \
            "0.0522348, 0.388459, 0.622615, 1.00987, 1.6583, 2.73902, 4.54022", \
            "0.069882, 0.406106, 0.640262, 1.02752, 1.67595, 2.75667, 4.55787", \
            "0.105313, 0.441537, 0.675693, 1.06295, 1.71138, 2.7921, 4.5933", \
            "0.176312, 0.512536, 0.746692, 1.13395, 1.78238, 2.8631, 4.6643", \
            "0.318174, 0.654398, 0.888554, 1.27581, 1.92424, 3.00496, 4.80616", \
            "0.601897, 0.938121, 1.17228, 1.55954, 2.20797, 3.28869, 5.08989" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.253725, 0.396968, 0.496727, 0.661713, 0.937968, 1.39839, 2.16577", \
            "0.279873, 0.424577, 0.525353, 0.692022, 0.971094, 1.43621, 2.21142", \
            "0.30582, 0.451974, 0.553759, 0.722097, 1.00396, 1.47374, 2.25671", \
            "0.357916, 0.50698, 0.610792, 0.782481, 1.06996, 1.54909, 2.34765", \
            "0.462308, 0.617204, 0.725077, 0.903483, 1.20221, 1.70009, 2.52988", \
            "0.670892, 0.837439, 0.953427, 1.14525, 1.46645, 2.00178, 2.89399", \
            "1.08806, 1.27791, 1.41013, 1.62879, 1.99493, 2.60516, 3.62222" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028842, 0.297821, 0.485146, 0.794952, 1.3137, 2.17827, 3.61923", \
            "0.043662, 0.312641, 0.499966, 0.809772, 1.32852, 2.19309, 3.63405", \
            "0.058368, 0.327347, 0.514672, 0.824478, 1.34322, 2.2078, 3.64876", \
            "0.087894, 0.356873, 0.544198, 0.854004, 1.37275, 2.23733, 3.67829", \
            "0.14706, 0.416039, 0.603364, 0.91317, 1.43192, 2.29649, 3.73745", \
            "0.265278, 0.534257, 0.721582, 1.03139, 1.55013, 2.41471, 3.85567", \
            "0.501714, 0.770693, 0.958018, 1.26782, 1.78657, 2.65115, 4.09211" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.312441, 0.48176, 0.599679, 0.794699, 1.12124, 1.66548, 2.57255", \
            "0.348075, 0.518888, 0.637848, 0.834588, 1.16401, 1.71306, 2.62813", \
            "0.383436, 0.555731, 0.675723, 0.874171, 1.20646, 1.76026, 2.68328", \
            "0.454431, 0.629703, 0.751767, 0.953643, 1.29167, 1.85504, 2.794", \
            "0.596696, 0.777931, 0.904149, 1.11289, 1.46242, 2.04496, 3.01587", \
            "0.880951, 1.0741, 1.20862, 1.43109, 1.8036, 2.42444, 3.45919", \
            "1.44946, 1.66645, 1.81756, 2.06748, 2.48595, 3.1834, 4.34582" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0345268, 0.372453, 0.607795, 0.997014, 1.64873, 2.73492, 4.54524", \
            "0.0523108, 0.390237, 0.625579, 1.0148, 1.66651, 2.7527, 4.56302", \
            "0.069958, 0.407884, 0.643226, 1.03244, 1.68416, 2.77035, 4.58067", \
            "0.105389, 0.443316, 0.678657, 1.06788, 1.71959, 2.80578, 4.6161", \
            "0.176388, 0.514315, 0.749656, 1.13888, 1.79059, 2.87678, 4.6871", \
            "0.31825, 0.656176, 0.891518, 1.28074, 1.93245, 3.01864, 4.82896", \
            "0.601973, 0.9399, 1.17524, 1.56446, 2.21618, 3.30237, 5.11269" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.279973, 0.423948, 0.524216, 0.690044, 0.96771, 1.43049, 2.20178", \
            "0.308494, 0.453963, 0.555271, 0.72282, 1.00337, 1.47095, 2.25024", \
            "0.336796, 0.483747, 0.586088, 0.755344, 1.03875, 1.51109, 2.29833", \
            "0.393618, 0.543546, 0.647959, 0.820644, 1.10979, 1.5917, 2.39488", \
            "0.507483, 0.663375, 0.771942, 0.951495, 1.25214, 1.75322, 2.58835", \
            "0.734994, 0.902802, 1.01967, 1.21295, 1.53658, 2.07596, 2.97493", \
            "1.19001, 1.38166, 1.51512, 1.73585, 2.10544, 2.72143, 3.74807" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0289028, 0.299244, 0.487517, 0.798892, 1.32026, 2.18922, 3.63747", \
            "0.0437228, 0.314064, 0.502337, 0.813712, 1.33508, 2.20404, 3.65229", \
            "0.0584288, 0.32877, 0.517043, 0.828418, 1.34979, 2.21874, 3.667", \
            "0.0879548, 0.358296, 0.546569, 0.857944, 1.37932, 2.24827, 3.69653", \
            "0.147121, 0.417462, 0.605735, 0.91711, 1.43848, 2.30744, 3.75569", \
            "0.265339, 0.53568, 0.723953, 1.03533, 1.5567, 2.42565, 3.87391", \
            "0.501775, 0.772116, 0.960389, 1.27176, 1.79314, 2.66209, 4.11035" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00996273, 0.00991591, 0.00988331, 0.00982938, 0.0097391, 0.00958862, 0.00933782", \
            "0.0103184, 0.0102716, 0.010239, 0.0101851, 0.0100948, 0.0099443, 0.0096935", \
            "0.0106713, 0.0106245, 0.0105919, 0.010538, 0.0104477, 0.0102972, 0.0100464", \
            "0.01138, 0.0113332, 0.0113006, 0.0112466, 0.0111563, 0.0110059, 0.0107551", \
            "0.0128, 0.0127531, 0.0127205, 0.0126666, 0.0125763, 0.0124258, 0.012175", \
            "0.0156372, 0.0155904, 0.0155578, 0.0155038, 0.0154136, 0.0152631, 0.0150123", \
            "0.0213117, 0.0212648, 0.0212322, 0.0211783, 0.021088, 0.0209375, 0.0206867" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00897473, 0.00892791, 0.00889531, 0.00884138, 0.0087511, 0.00860062, 0.00834982", \
            "0.00933041, 0.00928359, 0.00925099, 0.00919706, 0.00910678, 0.0089563, 0.0087055", \
            "0.00968335, 0.00963653, 0.00960393, 0.00955001, 0.00945972, 0.00930924, 0.00905844", \
            "0.010392, 0.0103452, 0.0103126, 0.0102586, 0.0101683, 0.0100179, 0.00976706", \
            "0.011812, 0.0117651, 0.0117325, 0.0116786, 0.0115883, 0.0114378, 0.011187", \
            "0.0146492, 0.0146024, 0.0145698, 0.0145158, 0.0144256, 0.0142751, 0.0140243", \
            "0.0203237, 0.0202768, 0.0202442, 0.0201903, 0.0201, 0.0199495, 0.0196987" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00977273, 0.00972591, 0.00969331, 0.00963938, 0.0095491, 0.00939862, 0.00914782", \
            "0.0101284, 0.0100816, 0.010049, 0.00999506, 0.00990478, 0.0097543, 0.0095035", \
            "0.0104813, 0.0104345, 0.0104019, 0.010348, 0.0102577, 0.0101072, 0.00985644", \
            "0.01119, 0.0111432, 0.0111106, 0.0110566, 0.0109663, 0.0108159, 0.0105651", \
            "0.01261, 0.0125631, 0.0125305, 0.0124766, 0.0123863, 0.0122358, 0.011985", \
            "0.0154472, 0.0154004, 0.0153678, 0.0153138, 0.0152236, 0.0150731, 0.0148223", \
            "0.0211217, 0.0210748, 0.0210422, 0.0209883, 0.020898, 0.0207475, 0.0204967" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00880373, 0.00875691, 0.00872431, 0.00867038, 0.0085801, 0.00842962, 0.00817882", \
            "0.00915941, 0.00911259, 0.00907999, 0.00902606, 0.00893578, 0.0087853, 0.0085345", \
            "0.00951235, 0.00946553, 0.00943293, 0.00937901, 0.00928872, 0.00913824, 0.00888744", \
            "0.010221, 0.0101742, 0.0101416, 0.0100876, 0.00999734, 0.00984686, 0.00959606", \
            "0.011641, 0.0115941, 0.0115615, 0.0115076, 0.0114173, 0.0112668, 0.011016", \
            "0.0144782, 0.0144314, 0.0143988, 0.0143448, 0.0142546, 0.0141041, 0.0138533", \
            "0.0201527, 0.0201058, 0.0200732, 0.0200193, 0.019929, 0.0197785, 0.0195277" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128231, 0.0127721, 0.0127365, 0.0126777, 0.0125792, 0.012415, 0.0121414", \
            "0.0132233, 0.0131722, 0.0131366, 0.0130778, 0.0129793, 0.0128152, 0.0125416", \
            "0.0136203, 0.0135693, 0.0135337, 0.0134749, 0.0133764, 0.0132122, 0.0129386", \
            "0.0144175, 0.0143665, 0.0143309, 0.0142721, 0.0141736, 0.0140094, 0.0137358", \
            "0.016015, 0.015964, 0.0159284, 0.0158696, 0.0157711, 0.0156069, 0.0153333", \
            "0.0192069, 0.0191558, 0.0191203, 0.0190614, 0.0189629, 0.0187988, 0.0185252", \
            "0.0255907, 0.0255396, 0.025504, 0.0254452, 0.0253467, 0.0251826, 0.024909" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115501, 0.0114991, 0.0114635, 0.0114047, 0.0113062, 0.011142, 0.0108684", \
            "0.0119503, 0.0118992, 0.0118636, 0.0118048, 0.0117063, 0.0115422, 0.0112686", \
            "0.0123473, 0.0122963, 0.0122607, 0.0122019, 0.0121034, 0.0119392, 0.0116656", \
            "0.0131445, 0.0130935, 0.0130579, 0.0129991, 0.0129006, 0.0127364, 0.0124628", \
            "0.014742, 0.014691, 0.0146554, 0.0145966, 0.0144981, 0.0143339, 0.0140603", \
            "0.0179339, 0.0178828, 0.0178473, 0.0177884, 0.0176899, 0.0175258, 0.0172522", \
            "0.0243177, 0.0242666, 0.024231, 0.0241722, 0.0240737, 0.0239096, 0.023636" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0132031, 0.0131521, 0.0131165, 0.0130577, 0.0129592, 0.012795, 0.0125214", \
            "0.0136033, 0.0135522, 0.0135166, 0.0134578, 0.0133593, 0.0131952, 0.0129216", \
            "0.0140003, 0.0139493, 0.0139137, 0.0138549, 0.0137564, 0.0135922, 0.0133186", \
            "0.0147975, 0.0147465, 0.0147109, 0.0146521, 0.0145536, 0.0143894, 0.0141158", \
            "0.016395, 0.016344, 0.0163084, 0.0162496, 0.0161511, 0.0159869, 0.0157133", \
            "0.0195869, 0.0195358, 0.0195003, 0.0194414, 0.0193429, 0.0191788, 0.0189052", \
            "0.0259707, 0.0259196, 0.025884, 0.0258252, 0.0257267, 0.0255626, 0.025289" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118921, 0.0118411, 0.0118055, 0.0117467, 0.0116482, 0.011484, 0.0112104", \
            "0.0122923, 0.0122412, 0.0122056, 0.0121468, 0.0120483, 0.0118842, 0.0116106", \
            "0.0126893, 0.0126383, 0.0126027, 0.0125439, 0.0124454, 0.0122812, 0.0120076", \
            "0.0134865, 0.0134355, 0.0133999, 0.0133411, 0.0132426, 0.0130784, 0.0128048", \
            "0.015084, 0.015033, 0.0149974, 0.0149386, 0.0148401, 0.0146759, 0.0144023", \
            "0.0182759, 0.0182248, 0.0181893, 0.0181304, 0.0180319, 0.0178678, 0.0175942", \
            "0.0246597, 0.0246086, 0.024573, 0.0245142, 0.0244157, 0.0242516, 0.023978" \
          );
        }
      }
    }
  }
  cell (culvert_tiehi) {
    area : 9.6768;
    cell_leakage_power : 1.23;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (culvert_tielo) {
    area : 9.6768;
    cell_leakage_power : 1.23;
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
  cell (culvert_tap) {
    area : 7.2576;
    cell_leakage_power : 0.005;
  }
  cell (culvert_fill_1) {
    area : 2.4192;
    cell_leakage_power : 0;
  }
  cell (culvert_fill_4) {
    area : 9.6768;
    cell_leakage_power : 0;
  }
  cell (culvert_ebufn_4) {
    area : 31.4496;
    cell_leakage_power : 541.05;
    leakage_power () {
      when : "!A&!TE_B";
      value : 736.5;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 330;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 643.05;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 454.65;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00464;
      rise_capacitance : 0.00464;
      fall_capacitance : 0.00464;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00931;
      rise_capacitance : 0.00911;
      fall_capacitance : 0.00951;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00744;
      rise_capacitance : 0.00758;
      fall_capacitance : 0.0073;
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0814219, 0.331614, 0.50021, 0.779042, 1.24592, 2.02406, 3.32095", \
            "0.0970297, 0.347944, 0.517027, 0.796664, 1.26489, 2.04528, 3.34591", \
            "0.112517, 0.364149, 0.533714, 0.81415, 1.28372, 2.06633, 3.37068", \
            "0.143613, 0.396683, 0.567219, 0.849258, 1.32151, 2.1086, 3.42041", \
            "0.205924, 0.461878, 0.634356, 0.91961, 1.39724, 2.1933, 3.52006", \
            "0.330426, 0.592142, 0.768503, 1.06018, 1.54856, 2.36254, 3.71916", \
            "0.579431, 0.852669, 1.0368, 1.34131, 1.8512, 2.70101, 4.11737" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.02253, 0.547572, 0.90138, 1.48652, 2.4663, 4.09926, 6.82086", \
            "0.03033, 0.555372, 0.90918, 1.49432, 2.4741, 4.10706, 6.82866", \
            "0.03807, 0.563112, 0.91692, 1.50206, 2.48184, 4.1148, 6.8364", \
            "0.05361, 0.578652, 0.93246, 1.5176, 2.49738, 4.13034, 6.85194", \
            "0.08475, 0.609792, 0.9636, 1.54874, 2.52852, 4.16148, 6.88308", \
            "0.14697, 0.672012, 1.02582, 1.61096, 2.59074, 4.2237, 6.9453", \
            "0.27141, 0.796452, 1.15026, 1.7354, 2.71518, 4.34814, 7.06974" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0692086, 0.281872, 0.425179, 0.662186, 1.05903, 1.72045, 2.82281", \
            "0.0824752, 0.295753, 0.439473, 0.677164, 1.07516, 1.73848, 2.84403", \
            "0.0956398, 0.309526, 0.453657, 0.692028, 1.09116, 1.75638, 2.86508", \
            "0.122071, 0.337181, 0.482136, 0.721869, 1.12328, 1.79231, 2.90735", \
            "0.175035, 0.392596, 0.539203, 0.781668, 1.18766, 1.8643, 2.99205", \
            "0.280862, 0.50332, 0.653227, 0.90115, 1.31628, 2.00816, 3.16129", \
            "0.492516, 0.724769, 0.881276, 1.14012, 1.57352, 2.29586, 3.49976" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0191505, 0.465436, 0.766173, 1.26355, 2.09636, 3.48437, 5.79773", \
            "0.0257805, 0.472066, 0.772803, 1.27018, 2.10299, 3.491, 5.80436", \
            "0.0323595, 0.478645, 0.779382, 1.27675, 2.10956, 3.49758, 5.81094", \
            "0.0455685, 0.491854, 0.792591, 1.28996, 2.12277, 3.51079, 5.82415", \
            "0.0720375, 0.518323, 0.81906, 1.31643, 2.14924, 3.53726, 5.85062", \
            "0.124924, 0.57121, 0.871947, 1.36932, 2.20213, 3.59015, 5.90351", \
            "0.230699, 0.676984, 0.977721, 1.47509, 2.3079, 3.69592, 6.00928" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0964219, 0.346614, 0.51521, 0.794042, 1.26092, 2.03906, 3.33595", \
            "0.11203, 0.362944, 0.532027, 0.811664, 1.27989, 2.06028, 3.36091", \
            "0.127517, 0.379149, 0.548714, 0.82915, 1.29872, 2.08133, 3.38568", \
            "0.158613, 0.411683, 0.582219, 0.864258, 1.33651, 2.1236, 3.43541", \
            "0.220924, 0.476878, 0.649356, 0.93461, 1.41224, 2.2083, 3.53506", \
            "0.345426, 0.607142, 0.783503, 1.07518, 1.56356, 2.37754, 3.73416", \
            "0.594431, 0.867669, 1.0518, 1.35631, 1.8662, 2.71601, 4.13237" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.02253, 0.547572, 0.90138, 1.48652, 2.4663, 4.09926, 6.82086", \
            "0.03033, 0.555372, 0.90918, 1.49432, 2.4741, 4.10706, 6.82866", \
            "0.03807, 0.563112, 0.91692, 1.50206, 2.48184, 4.1148, 6.8364", \
            "0.05361, 0.578652, 0.93246, 1.5176, 2.49738, 4.13034, 6.85194", \
            "0.08475, 0.609792, 0.9636, 1.54874, 2.52852, 4.16148, 6.88308", \
            "0.14697, 0.672012, 1.02582, 1.61096, 2.59074, 4.2237, 6.9453", \
            "0.27141, 0.796452, 1.15026, 1.7354, 2.71518, 4.34814, 7.06974" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0819586, 0.294622, 0.437929, 0.674936, 1.07178, 1.7332, 2.83556", \
            "0.0952252, 0.308503, 0.452223, 0.689914, 1.08791, 1.75123, 2.85678", \
            "0.10839, 0.322276, 0.466407, 0.704778, 1.10391, 1.76913, 2.87783", \
            "0.134821, 0.349931, 0.494886, 0.734619, 1.13603, 1.80506, 2.9201", \
            "0.187785, 0.405346, 0.551953, 0.794418, 1.20041, 1.87705, 3.0048", \
            "0.293612, 0.51607, 0.665977, 0.9139, 1.32903, 2.02091, 3.17404", \
            "0.505266, 0.737519, 0.894026, 1.15287, 1.58627, 2.30861, 3.51251" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0191505, 0.465436, 0.766173, 1.26355, 2.09636, 3.48437, 5.79773", \
            "0.0257805, 0.472066, 0.772803, 1.27018, 2.10299, 3.491, 5.80436", \
            "0.0323595, 0.478645, 0.779382, 1.27675, 2.10956, 3.49758, 5.81094", \
            "0.0455685, 0.491854, 0.792591, 1.28996, 2.12277, 3.51079, 5.82415", \
            "0.0720375, 0.518323, 0.81906, 1.31643, 2.14924, 3.53726, 5.85062", \
            "0.124924, 0.57121, 0.871947, 1.36932, 2.20213, 3.59015, 5.90351", \
            "0.230699, 0.676984, 0.977721, 1.47509, 2.3079, 3.69592, 6.00928" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.04686, 0.04686, 0.04686, 0.04686, 0.04686, 0.04686, 0.04686", \
            "0.05466, 0.05466, 0.05466, 0.05466, 0.05466, 0.05466, 0.05466", \
            "0.0624, 0.0624, 0.0624, 0.0624, 0.0624, 0.0624, 0.0624", \
            "0.07794, 0.07794, 0.07794, 0.07794, 0.07794, 0.07794, 0.07794", \
            "0.10908, 0.10908, 0.10908, 0.10908, 0.10908, 0.10908, 0.10908", \
            "0.1713, 0.1713, 0.1713, 0.1713, 0.1713, 0.1713, 0.1713", \
            "0.29574, 0.29574, 0.29574, 0.29574, 0.29574, 0.29574, 0.29574" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.022232, 0.022232, 0.022232, 0.022232, 0.022232, 0.022232, 0.022232", \
            "0.031592, 0.031592, 0.031592, 0.031592, 0.031592, 0.031592, 0.031592", \
            "0.04088, 0.04088, 0.04088, 0.04088, 0.04088, 0.04088, 0.04088", \
            "0.059528, 0.059528, 0.059528, 0.059528, 0.059528, 0.059528, 0.059528", \
            "0.096896, 0.096896, 0.096896, 0.096896, 0.096896, 0.096896, 0.096896", \
            "0.17156, 0.17156, 0.17156, 0.17156, 0.17156, 0.17156, 0.17156", \
            "0.320888, 0.320888, 0.320888, 0.320888, 0.320888, 0.320888, 0.320888" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.039831, 0.039831, 0.039831, 0.039831, 0.039831, 0.039831, 0.039831", \
            "0.046461, 0.046461, 0.046461, 0.046461, 0.046461, 0.046461, 0.046461", \
            "0.05304, 0.05304, 0.05304, 0.05304, 0.05304, 0.05304, 0.05304", \
            "0.066249, 0.066249, 0.066249, 0.066249, 0.066249, 0.066249, 0.066249", \
            "0.092718, 0.092718, 0.092718, 0.092718, 0.092718, 0.092718, 0.092718", \
            "0.145605, 0.145605, 0.145605, 0.145605, 0.145605, 0.145605, 0.145605", \
            "0.251379, 0.251379, 0.251379, 0.251379, 0.251379, 0.251379, 0.251379" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0188972, 0.0188972, 0.0188972, 0.0188972, 0.0188972, 0.0188972, 0.0188972", \
            "0.0268532, 0.0268532, 0.0268532, 0.0268532, 0.0268532, 0.0268532, 0.0268532", \
            "0.034748, 0.034748, 0.034748, 0.034748, 0.034748, 0.034748, 0.034748", \
            "0.0505988, 0.0505988, 0.0505988, 0.0505988, 0.0505988, 0.0505988, 0.0505988", \
            "0.0823616, 0.0823616, 0.0823616, 0.0823616, 0.0823616, 0.0823616, 0.0823616", \
            "0.145826, 0.145826, 0.145826, 0.145826, 0.145826, 0.145826, 0.145826", \
            "0.272755, 0.272755, 0.272755, 0.272755, 0.272755, 0.272755, 0.272755" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0120558, 0.0120558, 0.0120558, 0.0120558, 0.0120558, 0.0120558, 0.0120558", \
            "0.0122898, 0.0122898, 0.0122898, 0.0122898, 0.0122898, 0.0122898, 0.0122898", \
            "0.012522, 0.012522, 0.012522, 0.012522, 0.012522, 0.012522, 0.012522", \
            "0.0129882, 0.0129882, 0.0129882, 0.0129882, 0.0129882, 0.0129882, 0.0129882", \
            "0.0139224, 0.0139224, 0.0139224, 0.0139224, 0.0139224, 0.0139224, 0.0139224", \
            "0.015789, 0.015789, 0.015789, 0.015789, 0.015789, 0.015789, 0.015789", \
            "0.0195222, 0.0195222, 0.0195222, 0.0195222, 0.0195222, 0.0195222, 0.0195222" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0190558, 0.0190558, 0.0190558, 0.0190558, 0.0190558, 0.0190558, 0.0190558", \
            "0.0192898, 0.0192898, 0.0192898, 0.0192898, 0.0192898, 0.0192898, 0.0192898", \
            "0.019522, 0.019522, 0.019522, 0.019522, 0.019522, 0.019522, 0.019522", \
            "0.0199882, 0.0199882, 0.0199882, 0.0199882, 0.0199882, 0.0199882, 0.0199882", \
            "0.0209224, 0.0209224, 0.0209224, 0.0209224, 0.0209224, 0.0209224, 0.0209224", \
            "0.022789, 0.022789, 0.022789, 0.022789, 0.022789, 0.022789, 0.022789", \
            "0.0265222, 0.0265222, 0.0265222, 0.0265222, 0.0265222, 0.0265222, 0.0265222" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0120558, 0.0120558, 0.0120558, 0.0120558, 0.0120558, 0.0120558, 0.0120558", \
            "0.0122898, 0.0122898, 0.0122898, 0.0122898, 0.0122898, 0.0122898, 0.0122898", \
            "0.012522, 0.012522, 0.012522, 0.012522, 0.012522, 0.012522, 0.012522", \
            "0.0129882, 0.0129882, 0.0129882, 0.0129882, 0.0129882, 0.0129882, 0.0129882", \
            "0.0139224, 0.0139224, 0.0139224, 0.0139224, 0.0139224, 0.0139224, 0.0139224", \
            "0.015789, 0.015789, 0.015789, 0.015789, 0.015789, 0.015789, 0.015789", \
            "0.0195222, 0.0195222, 0.0195222, 0.0195222, 0.0195222, 0.0195222, 0.0195222" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0190558, 0.0190558, 0.0190558, 0.0190558, 0.0190558, 0.0190558, 0.0190558", \
            "0.0192898, 0.0192898, 0.0192898, 0.0192898, 0.0192898, 0.0192898, 0.0192898", \
            "0.019522, 0.019522, 0.019522, 0.019522, 0.019522, 0.019522, 0.019522", \
            "0.0199882, 0.0199882, 0.0199882, 0.0199882, 0.0199882, 0.0199882, 0.0199882", \
            "0.0209224, 0.0209224, 0.0209224, 0.0209224, 0.0209224, 0.0209224, 0.0209224", \
            "0.022789, 0.022789, 0.022789, 0.022789, 0.022789, 0.022789, 0.022789", \
            "0.0265222, 0.0265222, 0.0265222, 0.0265222, 0.0265222, 0.0265222, 0.0265222" \
          );
        }
      }
    }
  }
}
