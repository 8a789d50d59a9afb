/* The typical case cut off inside the inverter's cell_rise table, for the reader's tests. */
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
