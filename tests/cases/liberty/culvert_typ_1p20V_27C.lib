/* Liberty case for the reader, Verilog and datasheet tests. The tables follow
   a + b*slew + R*load + k*slew*load with made-up coefficients, not a characterisation. */
library (culvert_typ_1p20V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 27;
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
    cell_leakage_power : 110.5;
    leakage_power () {
      when : "!A";
      value : 80.25;
    }
    leakage_power () {
      when : "A";
      value : 140.75;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00561;
      rise_capacitance : 0.0057222;
      fall_capacitance : 0.0054978;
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
            "0.0372225, 0.143319, 0.215594, 0.335126, 0.535272, 0.86885, 1.42481", \
            "0.0536298, 0.160976, 0.234103, 0.355044, 0.557549, 0.895058, 1.45757", \
            "0.0699109, 0.178498, 0.25247, 0.374809, 0.579654, 0.921064, 1.49008", \
            "0.102599, 0.213678, 0.289347, 0.414492, 0.624037, 0.973278, 1.55535", \
            "0.168102, 0.284172, 0.363242, 0.494011, 0.712972, 1.07791, 1.68614", \
            "0.298982, 0.425026, 0.51089, 0.652896, 0.890673, 1.28697, 1.94746", \
            "0.560742, 0.706733, 0.806186, 0.970666, 1.24607, 1.70509, 2.47011" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.014852, 0.226448, 0.370592, 0.608984, 1.00815, 1.67343, 2.78223", \
            "0.024212, 0.235808, 0.379952, 0.618344, 1.01751, 1.68279, 2.79159", \
            "0.0335, 0.245096, 0.38924, 0.627632, 1.0268, 1.69208, 2.80088", \
            "0.052148, 0.263744, 0.407888, 0.64628, 1.04545, 1.71073, 2.81953", \
            "0.089516, 0.301112, 0.445256, 0.683648, 1.08282, 1.7481, 2.8569", \
            "0.16418, 0.375776, 0.51992, 0.758312, 1.15748, 1.82276, 2.93156", \
            "0.313508, 0.525104, 0.669248, 0.90764, 1.30681, 1.97209, 3.08089" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0329948, 0.123221, 0.184686, 0.286338, 0.456547, 0.740228, 1.21303", \
            "0.0461261, 0.137603, 0.199919, 0.30298, 0.475548, 0.76316, 1.24251", \
            "0.0591564, 0.151874, 0.215035, 0.319494, 0.494402, 0.785916, 1.27177", \
            "0.085318, 0.180527, 0.245385, 0.35265, 0.532258, 0.831604, 1.33051", \
            "0.137742, 0.237943, 0.306201, 0.419091, 0.608115, 0.923155, 1.44822", \
            "0.24249, 0.352664, 0.427717, 0.551843, 0.759683, 1.10608, 1.68341", \
            "0.451984, 0.582106, 0.670748, 0.817348, 1.06282, 1.47194, 2.1538" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.012556, 0.181833, 0.297148, 0.487862, 0.807196, 1.33942, 2.22646", \
            "0.020356, 0.189633, 0.304948, 0.495662, 0.814996, 1.34722, 2.23426", \
            "0.028096, 0.197373, 0.312688, 0.503402, 0.822736, 1.35496, 2.242", \
            "0.043636, 0.212913, 0.328228, 0.518942, 0.838276, 1.3705, 2.25754", \
            "0.074776, 0.244053, 0.359368, 0.550082, 0.869416, 1.40164, 2.28868", \
            "0.136996, 0.306273, 0.421588, 0.612302, 0.931636, 1.46386, 2.3509", \
            "0.261436, 0.430713, 0.546028, 0.736742, 1.05608, 1.5883, 2.47534" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00313816, 0.00309694, 0.00306886, 0.00302242, 0.00294466, 0.00281506, 0.00259906", \
            "0.00330196, 0.00326074, 0.00323266, 0.00318622, 0.00310846, 0.00297886, 0.00276286", \
            "0.0034645, 0.00342328, 0.0033952, 0.00334876, 0.003271, 0.0031414, 0.0029254", \
            "0.00379084, 0.00374962, 0.00372154, 0.0036751, 0.00359734, 0.00346774, 0.00325174", \
            "0.00444478, 0.00440356, 0.00437548, 0.00432904, 0.00425128, 0.00412168, 0.00390568", \
            "0.0057514, 0.00571018, 0.0056821, 0.00563566, 0.0055579, 0.0054283, 0.0052123", \
            "0.00836464, 0.00832342, 0.00829534, 0.0082489, 0.00817114, 0.00804154, 0.00782554" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00282816, 0.00278694, 0.00275886, 0.00271242, 0.00263466, 0.00250506, 0.00228906", \
            "0.00299196, 0.00295074, 0.00292266, 0.00287622, 0.00279846, 0.00266886, 0.00245286", \
            "0.0031545, 0.00311328, 0.0030852, 0.00303876, 0.002961, 0.0028314, 0.0026154", \
            "0.00348084, 0.00343962, 0.00341154, 0.0033651, 0.00328734, 0.00315774, 0.00294174", \
            "0.00413478, 0.00409356, 0.00406548, 0.00401904, 0.00394128, 0.00381168, 0.00359568", \
            "0.0054414, 0.00540018, 0.0053721, 0.00532566, 0.0052479, 0.0051183, 0.0049023", \
            "0.00805464, 0.00801342, 0.00798534, 0.0079389, 0.00786114, 0.00773154, 0.00751554" \
          );
        }
      }
    }
  }
  cell (culvert_mux2_1) {
    area : 24.192;
    cell_leakage_power : 231.75;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 210.5;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 253;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00302;
      rise_capacitance : 0.0030804;
      fall_capacitance : 0.0029596;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00297;
      rise_capacitance : 0.0030294;
      fall_capacitance : 0.0029106;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00611;
      rise_capacitance : 0.0062322;
      fall_capacitance : 0.0059878;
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
            "0.119276, 0.207254, 0.268525, 0.369858, 0.539532, 0.822321, 1.29364", \
            "0.133348, 0.222043, 0.283813, 0.38597, 0.557025, 0.842117, 1.31727", \
            "0.147311, 0.236717, 0.298982, 0.401959, 0.574385, 0.861761, 1.34072", \
            "0.175347, 0.26618, 0.329439, 0.434059, 0.609238, 0.901202, 1.38781", \
            "0.231527, 0.32522, 0.39047, 0.498385, 0.679079, 0.980235, 1.48216", \
            "0.343778, 0.443185, 0.512415, 0.626911, 0.818626, 1.13815, 1.67069", \
            "0.56828, 0.679116, 0.756305, 0.883965, 1.09772, 1.45398, 2.04774" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018072, 0.193688, 0.315992, 0.518264, 0.856952, 1.42143, 2.36223", \
            "0.027432, 0.203048, 0.325352, 0.527624, 0.866312, 1.43079, 2.37159", \
            "0.03672, 0.212336, 0.33464, 0.536912, 0.8756, 1.44008, 2.38088", \
            "0.055368, 0.230984, 0.353288, 0.55556, 0.894248, 1.45873, 2.39953", \
            "0.092736, 0.268352, 0.390656, 0.592928, 0.931616, 1.4961, 2.4369", \
            "0.1674, 0.343016, 0.46532, 0.667592, 1.00628, 1.57076, 2.51156", \
            "0.316728, 0.492344, 0.614648, 0.81692, 1.15561, 1.72009, 2.66089" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.106818, 0.181626, 0.233724, 0.319886, 0.464158, 0.704611, 1.10537", \
            "0.118082, 0.193606, 0.246203, 0.33319, 0.478844, 0.721599, 1.12619", \
            "0.129259, 0.205494, 0.258586, 0.346392, 0.493417, 0.738457, 1.14686", \
            "0.151701, 0.229363, 0.283449, 0.372899, 0.522675, 0.772303, 1.18835", \
            "0.19667, 0.277192, 0.33327, 0.426014, 0.581306, 0.840126, 1.27149", \
            "0.286522, 0.372758, 0.432815, 0.532141, 0.698454, 0.975641, 1.43762", \
            "0.466226, 0.56389, 0.631907, 0.744396, 0.932749, 1.24667, 1.76988" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015132, 0.155625, 0.253468, 0.415286, 0.686236, 1.13782, 1.89046", \
            "0.022932, 0.163425, 0.261268, 0.423086, 0.694036, 1.14562, 1.89826", \
            "0.030672, 0.171165, 0.269008, 0.430826, 0.701776, 1.15336, 1.906", \
            "0.046212, 0.186705, 0.284548, 0.446366, 0.717316, 1.1689, 1.92154", \
            "0.077352, 0.217845, 0.315688, 0.477506, 0.748456, 1.20004, 1.95268", \
            "0.139572, 0.280065, 0.377908, 0.539726, 0.810676, 1.26226, 2.0149", \
            "0.264012, 0.404505, 0.502348, 0.664166, 0.935116, 1.3867, 2.13934" \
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
            "0.116276, 0.204254, 0.265525, 0.366858, 0.536532, 0.819321, 1.29064", \
            "0.130348, 0.219043, 0.280813, 0.38297, 0.554025, 0.839117, 1.31427", \
            "0.144311, 0.233717, 0.295982, 0.398959, 0.571385, 0.858761, 1.33772", \
            "0.172347, 0.26318, 0.326439, 0.431059, 0.606238, 0.898202, 1.38481", \
            "0.228527, 0.32222, 0.38747, 0.495385, 0.676079, 0.977235, 1.47916", \
            "0.340778, 0.440185, 0.509415, 0.623911, 0.815626, 1.13515, 1.66769", \
            "0.56528, 0.676116, 0.753305, 0.880965, 1.09472, 1.45098, 2.04474" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018072, 0.193688, 0.315992, 0.518264, 0.856952, 1.42143, 2.36223", \
            "0.027432, 0.203048, 0.325352, 0.527624, 0.866312, 1.43079, 2.37159", \
            "0.03672, 0.212336, 0.33464, 0.536912, 0.8756, 1.44008, 2.38088", \
            "0.055368, 0.230984, 0.353288, 0.55556, 0.894248, 1.45873, 2.39953", \
            "0.092736, 0.268352, 0.390656, 0.592928, 0.931616, 1.4961, 2.4369", \
            "0.1674, 0.343016, 0.46532, 0.667592, 1.00628, 1.57076, 2.51156", \
            "0.316728, 0.492344, 0.614648, 0.81692, 1.15561, 1.72009, 2.66089" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104118, 0.178926, 0.231024, 0.317186, 0.461458, 0.701911, 1.10267", \
            "0.115382, 0.190906, 0.243503, 0.33049, 0.476144, 0.718899, 1.12349", \
            "0.126559, 0.202794, 0.255886, 0.343692, 0.490717, 0.735757, 1.14416", \
            "0.149001, 0.226663, 0.280749, 0.370199, 0.519975, 0.769603, 1.18565", \
            "0.19397, 0.274492, 0.33057, 0.423314, 0.578606, 0.837426, 1.26879", \
            "0.283822, 0.370058, 0.430115, 0.529441, 0.695754, 0.972941, 1.43492", \
            "0.463526, 0.56119, 0.629207, 0.741696, 0.930049, 1.24397, 1.76718" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015132, 0.155625, 0.253468, 0.415286, 0.686236, 1.13782, 1.89046", \
            "0.022932, 0.163425, 0.261268, 0.423086, 0.694036, 1.14562, 1.89826", \
            "0.030672, 0.171165, 0.269008, 0.430826, 0.701776, 1.15336, 1.906", \
            "0.046212, 0.186705, 0.284548, 0.446366, 0.717316, 1.1689, 1.92154", \
            "0.077352, 0.217845, 0.315688, 0.477506, 0.748456, 1.20004, 1.95268", \
            "0.139572, 0.280065, 0.377908, 0.539726, 0.810676, 1.26226, 2.0149", \
            "0.264012, 0.404505, 0.502348, 0.664166, 0.935116, 1.3867, 2.13934" \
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
            "0.14905, 0.237714, 0.299461, 0.401582, 0.572576, 0.857565, 1.33255", \
            "0.166245, 0.255677, 0.31796, 0.420966, 0.593442, 0.880903, 1.36", \
            "0.183307, 0.273502, 0.336316, 0.440201, 0.614148, 0.904061, 1.38725", \
            "0.217563, 0.30929, 0.373171, 0.47882, 0.655721, 0.950556, 1.44195", \
            "0.286208, 0.381004, 0.447022, 0.556206, 0.739027, 1.04373, 1.55156", \
            "0.423366, 0.524294, 0.594583, 0.710831, 0.905478, 1.22989, 1.77058", \
            "0.697681, 0.810874, 0.889705, 1.02008, 1.23838, 1.60221, 2.2086" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018132, 0.195092, 0.318332, 0.522152, 0.863432, 1.43223, 2.38023", \
            "0.027492, 0.204452, 0.327692, 0.531512, 0.872792, 1.44159, 2.38959", \
            "0.03678, 0.21374, 0.33698, 0.5408, 0.88208, 1.45088, 2.39888", \
            "0.055428, 0.232388, 0.355628, 0.559448, 0.900728, 1.46953, 2.41753", \
            "0.092796, 0.269756, 0.392996, 0.596816, 0.938096, 1.5069, 2.4549", \
            "0.16746, 0.34442, 0.46766, 0.67148, 1.01276, 1.58156, 2.52956", \
            "0.316788, 0.493748, 0.616988, 0.820808, 1.16209, 1.73089, 2.67889" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133539, 0.208931, 0.261435, 0.34827, 0.493667, 0.735997, 1.13988", \
            "0.147302, 0.223462, 0.276502, 0.364222, 0.511102, 0.755902, 1.1639", \
            "0.160958, 0.237881, 0.291452, 0.380051, 0.528402, 0.775655, 1.18774", \
            "0.188377, 0.266831, 0.321469, 0.411832, 0.563137, 0.815313, 1.23561", \
            "0.24332, 0.324844, 0.381619, 0.475517, 0.632742, 0.894782, 1.33152", \
            "0.353101, 0.440757, 0.501804, 0.602765, 0.771816, 1.05357, 1.52315", \
            "0.572663, 0.672584, 0.742172, 0.857259, 1.04996, 1.37114, 1.90643" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01518, 0.156748, 0.25534, 0.418396, 0.69142, 1.14646, 1.90486", \
            "0.02298, 0.164548, 0.26314, 0.426196, 0.69922, 1.15426, 1.91266", \
            "0.03072, 0.172288, 0.27088, 0.433936, 0.70696, 1.162, 1.9204", \
            "0.04626, 0.187828, 0.28642, 0.449476, 0.7225, 1.17754, 1.93594", \
            "0.0774, 0.218968, 0.31756, 0.480616, 0.75364, 1.20868, 1.96708", \
            "0.13962, 0.281188, 0.37978, 0.542836, 0.81586, 1.2709, 2.0293", \
            "0.26406, 0.405628, 0.50422, 0.667276, 0.9403, 1.39534, 2.15374" \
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
            "0.164442, 0.253558, 0.31562, 0.418262, 0.590128, 0.876571, 1.35397", \
            "0.183197, 0.273099, 0.335709, 0.439257, 0.612639, 0.901609, 1.38323", \
            "0.201808, 0.29249, 0.355644, 0.46009, 0.634976, 0.926454, 1.41225", \
            "0.239174, 0.331423, 0.395667, 0.501917, 0.679825, 0.976337, 1.47053", \
            "0.31405, 0.409438, 0.475868, 0.585734, 0.769695, 1.0763, 1.5873", \
            "0.463658, 0.565317, 0.636116, 0.753205, 0.949262, 1.27602, 1.82062", \
            "0.762874, 0.877077, 0.956611, 1.08815, 1.3084, 1.67548, 2.28728" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018172, 0.196028, 0.319892, 0.524744, 0.867752, 1.43943, 2.39223", \
            "0.027532, 0.205388, 0.329252, 0.534104, 0.877112, 1.44879, 2.40159", \
            "0.03682, 0.214676, 0.33854, 0.543392, 0.8864, 1.45808, 2.41088", \
            "0.055468, 0.233324, 0.357188, 0.56204, 0.905048, 1.47673, 2.42953", \
            "0.092836, 0.270692, 0.394556, 0.599408, 0.942416, 1.5141, 2.4669", \
            "0.1675, 0.345356, 0.46922, 0.674072, 1.01708, 1.58876, 2.54156", \
            "0.316828, 0.494684, 0.618548, 0.8234, 1.16641, 1.73809, 2.69089" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.147354, 0.22313, 0.275903, 0.363181, 0.509321, 0.752888, 1.15883", \
            "0.162365, 0.238928, 0.292248, 0.380432, 0.528088, 0.774182, 1.18434", \
            "0.177261, 0.254604, 0.308467, 0.397549, 0.54671, 0.795312, 1.20965", \
            "0.207168, 0.286077, 0.341031, 0.431918, 0.5841, 0.837736, 1.26046", \
            "0.267096, 0.349145, 0.406285, 0.500787, 0.659022, 0.922748, 1.36229", \
            "0.386839, 0.475159, 0.536667, 0.638393, 0.808724, 1.09261, 1.56575", \
            "0.626324, 0.727187, 0.797431, 0.913604, 1.10813, 1.43233, 1.97267" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015212, 0.157497, 0.256588, 0.42047, 0.694876, 1.15222, 1.91446", \
            "0.023012, 0.165297, 0.264388, 0.42827, 0.702676, 1.16002, 1.92226", \
            "0.030752, 0.173037, 0.272128, 0.43601, 0.710416, 1.16776, 1.93", \
            "0.046292, 0.188577, 0.287668, 0.45155, 0.725956, 1.1833, 1.94554", \
            "0.077432, 0.219717, 0.318808, 0.48269, 0.757096, 1.21444, 1.97668", \
            "0.139652, 0.281937, 0.381028, 0.54491, 0.819316, 1.27666, 2.0389", \
            "0.264092, 0.406377, 0.505468, 0.66935, 0.943756, 1.4011, 2.16334" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00524354, 0.0052189, 0.00520174, 0.00517336, 0.00512584, 0.00504664, 0.00491464", \
            "0.00543074, 0.0054061, 0.00538894, 0.00536056, 0.00531304, 0.00523384, 0.00510184", \
            "0.0056165, 0.00559186, 0.0055747, 0.00554632, 0.0054988, 0.0054196, 0.0052876", \
            "0.00598946, 0.00596482, 0.00594766, 0.00591928, 0.00587176, 0.00579256, 0.00566056", \
            "0.00673682, 0.00671218, 0.00669502, 0.00666664, 0.00661912, 0.00653992, 0.00640792", \
            "0.0082301, 0.00820546, 0.0081883, 0.00815992, 0.0081124, 0.0080332, 0.0079012", \
            "0.0112167, 0.011192, 0.0111749, 0.0111465, 0.011099, 0.0110198, 0.0108878" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00472354, 0.0046989, 0.00468174, 0.00465336, 0.00460584, 0.00452664, 0.00439464", \
            "0.00491074, 0.0048861, 0.00486894, 0.00484056, 0.00479304, 0.00471384, 0.00458184", \
            "0.0050965, 0.00507186, 0.0050547, 0.00502632, 0.0049788, 0.0048996, 0.0047676", \
            "0.00546946, 0.00544482, 0.00542766, 0.00539928, 0.00535176, 0.00527256, 0.00514056", \
            "0.00621682, 0.00619218, 0.00617502, 0.00614664, 0.00609912, 0.00601992, 0.00588792", \
            "0.0077101, 0.00768546, 0.0076683, 0.00763992, 0.0075924, 0.0075132, 0.0073812", \
            "0.0106967, 0.010672, 0.0106549, 0.0106265, 0.010579, 0.0104998, 0.0103678" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00514354, 0.0051189, 0.00510174, 0.00507336, 0.00502584, 0.00494664, 0.00481464", \
            "0.00533074, 0.0053061, 0.00528894, 0.00526056, 0.00521304, 0.00513384, 0.00500184", \
            "0.0055165, 0.00549186, 0.0054747, 0.00544632, 0.0053988, 0.0053196, 0.0051876", \
            "0.00588946, 0.00586482, 0.00584766, 0.00581928, 0.00577176, 0.00569256, 0.00556056", \
            "0.00663682, 0.00661218, 0.00659502, 0.00656664, 0.00651912, 0.00643992, 0.00630792", \
            "0.0081301, 0.00810546, 0.0080883, 0.00805992, 0.0080124, 0.0079332, 0.0078012", \
            "0.0111167, 0.011092, 0.0110749, 0.0110465, 0.010999, 0.0109198, 0.0107878" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00463354, 0.0046089, 0.00459174, 0.00456336, 0.00451584, 0.00443664, 0.00430464", \
            "0.00482074, 0.0047961, 0.00477894, 0.00475056, 0.00470304, 0.00462384, 0.00449184", \
            "0.0050065, 0.00498186, 0.0049647, 0.00493632, 0.0048888, 0.0048096, 0.0046776", \
            "0.00537946, 0.00535482, 0.00533766, 0.00530928, 0.00526176, 0.00518256, 0.00505056", \
            "0.00612682, 0.00610218, 0.00608502, 0.00605664, 0.00600912, 0.00592992, 0.00579792", \
            "0.0076201, 0.00759546, 0.0075783, 0.00754992, 0.0075024, 0.0074232, 0.0072912", \
            "0.0106067, 0.010582, 0.0105649, 0.0105365, 0.010489, 0.0104098, 0.0102778" \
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
            "0.00674902, 0.00672214, 0.00670342, 0.00667246, 0.00662062, 0.00653422, 0.00639022", \
            "0.00695962, 0.00693274, 0.00691402, 0.00688306, 0.00683122, 0.00674482, 0.00660082", \
            "0.0071686, 0.00714172, 0.007123, 0.00709204, 0.0070402, 0.0069538, 0.0068098", \
            "0.00758818, 0.0075613, 0.00754258, 0.00751162, 0.00745978, 0.00737338, 0.00722938", \
            "0.00842896, 0.00840208, 0.00838336, 0.0083524, 0.00830056, 0.00821416, 0.00807016", \
            "0.0101089, 0.010082, 0.0100633, 0.0100323, 0.0099805, 0.0098941, 0.0097501", \
            "0.0134688, 0.0134419, 0.0134232, 0.0133922, 0.0133404, 0.013254, 0.01311" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00607902, 0.00605214, 0.00603342, 0.00600246, 0.00595062, 0.00586422, 0.00572022", \
            "0.00628962, 0.00626274, 0.00624402, 0.00621306, 0.00616122, 0.00607482, 0.00593082", \
            "0.0064986, 0.00647172, 0.006453, 0.00642204, 0.0063702, 0.0062838, 0.0061398", \
            "0.00691818, 0.0068913, 0.00687258, 0.00684162, 0.00678978, 0.00670338, 0.00655938", \
            "0.00775896, 0.00773208, 0.00771336, 0.0076824, 0.00763056, 0.00754416, 0.00740016", \
            "0.0094389, 0.00941202, 0.0093933, 0.00936234, 0.0093105, 0.0092241, 0.0090801", \
            "0.0127988, 0.0127719, 0.0127532, 0.0127222, 0.0126704, 0.012584, 0.01244" \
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
            "0.00694902, 0.00692214, 0.00690342, 0.00687246, 0.00682062, 0.00673422, 0.00659022", \
            "0.00715962, 0.00713274, 0.00711402, 0.00708306, 0.00703122, 0.00694482, 0.00680082", \
            "0.0073686, 0.00734172, 0.007323, 0.00729204, 0.0072402, 0.0071538, 0.0070098", \
            "0.00778818, 0.0077613, 0.00774258, 0.00771162, 0.00765978, 0.00757338, 0.00742938", \
            "0.00862896, 0.00860208, 0.00858336, 0.0085524, 0.00850056, 0.00841416, 0.00827016", \
            "0.0103089, 0.010282, 0.0102633, 0.0102323, 0.0101805, 0.0100941, 0.0099501", \
            "0.0136688, 0.0136419, 0.0136232, 0.0135922, 0.0135404, 0.013454, 0.01331" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00625902, 0.00623214, 0.00621342, 0.00618246, 0.00613062, 0.00604422, 0.00590022", \
            "0.00646962, 0.00644274, 0.00642402, 0.00639306, 0.00634122, 0.00625482, 0.00611082", \
            "0.0066786, 0.00665172, 0.006633, 0.00660204, 0.0065502, 0.0064638, 0.0063198", \
            "0.00709818, 0.0070713, 0.00705258, 0.00702162, 0.00696978, 0.00688338, 0.00673938", \
            "0.00793896, 0.00791208, 0.00789336, 0.0078624, 0.00781056, 0.00772416, 0.00758016", \
            "0.0096189, 0.00959202, 0.0095733, 0.00954234, 0.0094905, 0.0094041, 0.0092601", \
            "0.0129788, 0.0129519, 0.0129332, 0.0129022, 0.0128504, 0.012764, 0.01262" \
          );
        }
      }
    }
  }
  cell (culvert_tiehi) {
    area : 9.6768;
    cell_leakage_power : 61.5;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (culvert_tielo) {
    area : 9.6768;
    cell_leakage_power : 61.5;
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
  cell (culvert_tap) {
    area : 7.2576;
    cell_leakage_power : 0.25;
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
    cell_leakage_power : 360.7;
    leakage_power () {
      when : "!A&!TE_B";
      value : 491;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 220;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 428.7;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 303.1;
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
            "0.0555219, 0.222374, 0.33481, 0.520762, 0.832124, 1.35106, 2.21595", \
            "0.0711297, 0.238704, 0.351627, 0.538384, 0.851093, 1.37228, 2.24091", \
            "0.0866174, 0.254909, 0.368314, 0.55587, 0.869917, 1.39333, 2.26568", \
            "0.117713, 0.287443, 0.401819, 0.590978, 0.90771, 1.4356, 2.31541", \
            "0.180024, 0.352638, 0.468956, 0.66133, 0.983443, 1.5203, 2.41506", \
            "0.304526, 0.482902, 0.603103, 0.801897, 1.13476, 1.68954, 2.61416", \
            "0.553531, 0.743429, 0.871395, 1.08303, 1.4374, 2.02801, 3.01237" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.02064, 0.370668, 0.60654, 0.996636, 1.64982, 2.73846, 4.55286", \
            "0.02844, 0.378468, 0.61434, 1.00444, 1.65762, 2.74626, 4.56066", \
            "0.03618, 0.386208, 0.62208, 1.01218, 1.66536, 2.754, 4.5684", \
            "0.05172, 0.401748, 0.63762, 1.02772, 1.6809, 2.76954, 4.58394", \
            "0.08286, 0.432888, 0.66876, 1.05886, 1.71204, 2.80068, 4.61508", \
            "0.14508, 0.495108, 0.73098, 1.12108, 1.77426, 2.8629, 4.6773", \
            "0.26952, 0.619548, 0.85542, 1.24552, 1.8987, 2.98734, 4.80174" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0471936, 0.189018, 0.284589, 0.442648, 0.707305, 1.1484, 1.88356", \
            "0.0604602, 0.202899, 0.298883, 0.457626, 0.723429, 1.16643, 1.90478", \
            "0.0736248, 0.216672, 0.313067, 0.47249, 0.739429, 1.18433, 1.92583", \
            "0.100056, 0.244327, 0.341546, 0.502331, 0.771554, 1.22026, 1.9681", \
            "0.15302, 0.299742, 0.398613, 0.56213, 0.835926, 1.29225, 2.0528", \
            "0.258847, 0.410466, 0.512637, 0.681612, 0.964547, 1.43611, 2.22204", \
            "0.470501, 0.631915, 0.740686, 0.920577, 1.22179, 1.72381, 2.56051" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.017544, 0.315068, 0.515559, 0.847141, 1.40235, 2.32769, 3.86993", \
            "0.024174, 0.321698, 0.522189, 0.853771, 1.40898, 2.33432, 3.87656", \
            "0.030753, 0.328277, 0.528768, 0.86035, 1.41556, 2.3409, 3.88314", \
            "0.043962, 0.341486, 0.541977, 0.873559, 1.42877, 2.35411, 3.89635", \
            "0.070431, 0.367955, 0.568446, 0.900028, 1.45523, 2.38058, 3.92282", \
            "0.123318, 0.420842, 0.621333, 0.952915, 1.50812, 2.43346, 3.97571", \
            "0.229092, 0.526616, 0.727107, 1.05869, 1.6139, 2.53924, 4.08148" \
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
            "0.0655219, 0.232374, 0.34481, 0.530762, 0.842124, 1.36106, 2.22595", \
            "0.0811297, 0.248704, 0.361627, 0.548384, 0.861093, 1.38228, 2.25091", \
            "0.0966174, 0.264909, 0.378314, 0.56587, 0.879917, 1.40333, 2.27568", \
            "0.127713, 0.297443, 0.411819, 0.600978, 0.91771, 1.4456, 2.32541", \
            "0.190024, 0.362638, 0.478956, 0.67133, 0.993443, 1.5303, 2.42506", \
            "0.314526, 0.492902, 0.613103, 0.811897, 1.14476, 1.69954, 2.62416", \
            "0.563531, 0.753429, 0.881395, 1.09303, 1.4474, 2.03801, 3.02237" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.02064, 0.370668, 0.60654, 0.996636, 1.64982, 2.73846, 4.55286", \
            "0.02844, 0.378468, 0.61434, 1.00444, 1.65762, 2.74626, 4.56066", \
            "0.03618, 0.386208, 0.62208, 1.01218, 1.66536, 2.754, 4.5684", \
            "0.05172, 0.401748, 0.63762, 1.02772, 1.6809, 2.76954, 4.58394", \
            "0.08286, 0.432888, 0.66876, 1.05886, 1.71204, 2.80068, 4.61508", \
            "0.14508, 0.495108, 0.73098, 1.12108, 1.77426, 2.8629, 4.6773", \
            "0.26952, 0.619548, 0.85542, 1.24552, 1.8987, 2.98734, 4.80174" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0556936, 0.197518, 0.293089, 0.451148, 0.715805, 1.1569, 1.89206", \
            "0.0689602, 0.211399, 0.307383, 0.466126, 0.731929, 1.17493, 1.91328", \
            "0.0821248, 0.225172, 0.321567, 0.48099, 0.747929, 1.19283, 1.93433", \
            "0.108556, 0.252827, 0.350046, 0.510831, 0.780054, 1.22876, 1.9766", \
            "0.16152, 0.308242, 0.407113, 0.57063, 0.844426, 1.30075, 2.0613", \
            "0.267347, 0.418966, 0.521137, 0.690112, 0.973047, 1.44461, 2.23054", \
            "0.479001, 0.640415, 0.749186, 0.929077, 1.23029, 1.73231, 2.56901" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.017544, 0.315068, 0.515559, 0.847141, 1.40235, 2.32769, 3.86993", \
            "0.024174, 0.321698, 0.522189, 0.853771, 1.40898, 2.33432, 3.87656", \
            "0.030753, 0.328277, 0.528768, 0.86035, 1.41556, 2.3409, 3.88314", \
            "0.043962, 0.341486, 0.541977, 0.873559, 1.42877, 2.35411, 3.89635", \
            "0.070431, 0.367955, 0.568446, 0.900028, 1.45523, 2.38058, 3.92282", \
            "0.123318, 0.420842, 0.621333, 0.952915, 1.50812, 2.43346, 3.97571", \
            "0.229092, 0.526616, 0.727107, 1.05869, 1.6139, 2.53924, 4.08148" \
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
            "0.03186, 0.03186, 0.03186, 0.03186, 0.03186, 0.03186, 0.03186", \
            "0.03966, 0.03966, 0.03966, 0.03966, 0.03966, 0.03966, 0.03966", \
            "0.0474, 0.0474, 0.0474, 0.0474, 0.0474, 0.0474, 0.0474", \
            "0.06294, 0.06294, 0.06294, 0.06294, 0.06294, 0.06294, 0.06294", \
            "0.09408, 0.09408, 0.09408, 0.09408, 0.09408, 0.09408, 0.09408", \
            "0.1563, 0.1563, 0.1563, 0.1563, 0.1563, 0.1563, 0.1563", \
            "0.28074, 0.28074, 0.28074, 0.28074, 0.28074, 0.28074, 0.28074" \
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
            "0.027081, 0.027081, 0.027081, 0.027081, 0.027081, 0.027081, 0.027081", \
            "0.033711, 0.033711, 0.033711, 0.033711, 0.033711, 0.033711, 0.033711", \
            "0.04029, 0.04029, 0.04029, 0.04029, 0.04029, 0.04029, 0.04029", \
            "0.053499, 0.053499, 0.053499, 0.053499, 0.053499, 0.053499, 0.053499", \
            "0.079968, 0.079968, 0.079968, 0.079968, 0.079968, 0.079968, 0.079968", \
            "0.132855, 0.132855, 0.132855, 0.132855, 0.132855, 0.132855, 0.132855", \
            "0.238629, 0.238629, 0.238629, 0.238629, 0.238629, 0.238629, 0.238629" \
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
