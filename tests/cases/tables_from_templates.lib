/* Test input of the Liberty reader: every table, the driver waveform too, takes its index from its template */
library (tables_from_templates) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25");
    index_2 ("0.001, 0.012, 0.05");
  }
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25");
    index_2 ("0.001, 0.012, 0.05");
  }
  lu_table_template (driver_waveform_2x5) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.02, 0.25");
    index_2 ("0, 0.2, 0.5, 0.8, 1");
  }
  normalized_driver_waveform (driver_waveform_2x5) {
    values ( \
      "0, 0.0052, 0.0131, 0.0218, 0.0301", \
      "0, 0.061, 0.154, 0.247, 0.338" \
    );
  }
  cell (case_inv_1) {
    area : 5.4432;
    cell_leakage_power : 0.2445;
    leakage_power () {
      when : "!A";
      value : 0.182;
    }
    leakage_power () {
      when : "A";
      value : 0.307;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00231;
      rise_capacitance : 0.00236;
      fall_capacitance : 0.00226;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ( \
            "0.033938, 0.10806, 0.3641", \
            "0.10568, 0.1846, 0.45725" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "0.026526, 0.080712, 0.2679", \
            "0.079725, 0.1372, 0.33575" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "0.024314, 0.12457, 0.4709", \
            "0.049775, 0.1518, 0.50425" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "0.01911, 0.08852, 0.3283", \
            "0.039925, 0.1106, 0.35475" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x3) {
          values ( \
            "0.0031451, 0.003267, 0.003688", \
            "0.003537, 0.003669, 0.004125" \
          );
        }
        fall_power (power_2x3) {
          values ( \
            "0.0027351, 0.0028347, 0.003179", \
            "0.0030347, 0.003142, 0.0035125" \
          );
        }
      }
    }
  }
}
