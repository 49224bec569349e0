/* wisp_rail__ss_100C_1v60: written by `python -m wisp_rail liberty`; edit the characteriser, not this */
library (wisp_rail__ss_100C_1v60) {
  comment : "written by `python -m wisp_rail liberty` from ngspice-45 runs (gear, 10 ps maximum step, straight-ramp inputs) on the netlists of signoff extract; edit the characteriser, not this";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : 100;
  default_operating_conditions : "wisp_rail__ss_100C_1v60";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.2;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWR, 1.6);
  operating_conditions ("wisp_rail__ss_100C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 100;
  }
  lu_table_template (delay_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.04, 0.12, 0.4, 1.2" \
    );
    index_2 ( \
      "0.0005, 0.002, 0.006, 0.018, 0.05" \
    );
  }
  power_lut_template (energy_x1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.04, 0.12, 0.4, 1.2" \
    );
    index_2 ( \
      "0.0005, 0.002, 0.006, 0.018, 0.05" \
    );
  }
  power_lut_template (pin_energy_x1) {
    variable_1 : input_transition_time;
    index_1 ( \
      "0.01, 0.04, 0.12, 0.4, 1.2" \
    );
  }
  cell ("c2_x1") {
    area : 10.0096;
    cell_leakage_power : 1.61612;
    leakage_power () {
      when : "!A&!B&!Y";
      value : 1.60288;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 1.63013;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 1.6322;
    }
    leakage_power () {
      when : "A&B&Y";
      value : 0.498648;
    }
    leakage_power () {
      when : "!A&B&Y";
      value : 2.33361;
    }
    leakage_power () {
      when : "A&!B&Y";
      value : 1.99924;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00336335;
      rise_capacitance : 0.00336335;
      fall_capacitance : 0.00331768;
      max_transition : 1.2;
      internal_power () {
        when : "!B&!Y";
        rise_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "-0.00368576, -0.00365388, -0.00364061, -0.00363793, -0.00363716" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00368748, 0.00363604, 0.00363579, 0.00363601, 0.00363587" \
          );
        }
      }
      internal_power () {
        when : "B&Y";
        rise_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "-0.00313003, -0.0033298, -0.00344039, -0.00350422, -0.00353478" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00382849, 0.00382947, 0.00385958, 0.00386315, 0.00386948" \
          );
        }
      }
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00383963;
      rise_capacitance : 0.00381884;
      fall_capacitance : 0.00383963;
      max_transition : 1.2;
      internal_power () {
        when : "!A&!Y";
        rise_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "-0.00411525, -0.00410785, -0.00408292, -0.00407703, -0.00407302" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00473356, 0.00473929, 0.00474831, 0.00475196, 0.00475766" \
          );
        }
      }
      internal_power () {
        when : "A&Y";
        rise_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "-0.00309241, -0.00312336, -0.00316412, -0.00318944, -0.00319639" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.0042178, 0.00420543, 0.00422991, 0.00423129, 0.00423182" \
          );
        }
      }
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.05;
      max_transition : 1.2;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.13222, 0.150703, 0.196663, 0.327322, 0.668616", \
            "0.141778, 0.160061, 0.205894, 0.336605, 0.677941", \
            "0.164578, 0.182706, 0.228327, 0.359252, 0.700943", \
            "0.220161, 0.23853, 0.284201, 0.415368, 0.757871", \
            "0.292824, 0.312551, 0.359464, 0.490502, 0.833391" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.0678492, 0.0900902, 0.151347, 0.338648, 0.84019", \
            "0.0678379, 0.0901351, 0.151299, 0.338516, 0.840033", \
            "0.0678326, 0.0900442, 0.151212, 0.338408, 0.83993", \
            "0.0720354, 0.093344, 0.153131, 0.338912, 0.839936", \
            "0.0832128, 0.102894, 0.159194, 0.341116, 0.841064" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.0103806, 0.0106197, 0.0109972, 0.0113951, 0.0116634", \
            "0.010045, 0.0102623, 0.010624, 0.0110399, 0.0113281", \
            "0.00986213, 0.0100486, 0.0103845, 0.0108329, 0.0111715", \
            "0.00957518, 0.00971145, 0.00998029, 0.0104456, 0.0109106", \
            "0.0100408, 0.0101228, 0.0103077, 0.0106878, 0.0111984" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "!B";
        cell_fall (delay_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.271984, 0.285935, 0.316017, 0.383681, 0.528487", \
            "0.281753, 0.295737, 0.325842, 0.393521, 0.538289", \
            "0.306397, 0.32028, 0.350313, 0.417986, 0.562779", \
            "0.390477, 0.404313, 0.434315, 0.50222, 0.647321", \
            "0.575501, 0.591121, 0.624901, 0.699203, 0.850058" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.0582317, 0.0676411, 0.0904396, 0.15326, 0.3197", \
            "0.0580024, 0.0673507, 0.090195, 0.153133, 0.319562", \
            "0.0579468, 0.0674281, 0.0902753, 0.153132, 0.319579", \
            "0.0584079, 0.0679103, 0.0907194, 0.1534, 0.319649", \
            "0.0723523, 0.0820224, 0.105029, 0.166537, 0.328021" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.0185126, 0.0187007, 0.019067, 0.0195461, 0.0198952", \
            "0.0183441, 0.018525, 0.0188807, 0.0193443, 0.0196721", \
            "0.0182182, 0.0183916, 0.0187353, 0.0191943, 0.0195231", \
            "0.018084, 0.0182262, 0.0185306, 0.0190002, 0.0193869", \
            "0.0187374, 0.0188099, 0.019014, 0.0194373, 0.0198991" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.133602, 0.152148, 0.198244, 0.328815, 0.669854", \
            "0.144218, 0.162599, 0.208536, 0.339344, 0.680459", \
            "0.172206, 0.190222, 0.235729, 0.366793, 0.708532", \
            "0.235835, 0.25399, 0.2996, 0.431037, 0.773691", \
            "0.314318, 0.333474, 0.379439, 0.509889, 0.853235" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.0678092, 0.090086, 0.151429, 0.338701, 0.840218", \
            "0.0679623, 0.0901919, 0.151317, 0.338596, 0.840119", \
            "0.0678912, 0.0901445, 0.151239, 0.338458, 0.839958", \
            "0.0720321, 0.0934756, 0.153458, 0.339332, 0.839874", \
            "0.083759, 0.102802, 0.158727, 0.341272, 0.842035" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.0105586, 0.010811, 0.0112087, 0.0115985, 0.011834", \
            "0.0104738, 0.0106999, 0.0110819, 0.0115017, 0.0117519", \
            "0.0101846, 0.0103636, 0.0106947, 0.0111637, 0.0115093", \
            "0.00970467, 0.00982436, 0.0100674, 0.0105173, 0.0109994", \
            "0.0102989, 0.010364, 0.0105185, 0.0108563, 0.0113364" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "!A";
        cell_fall (delay_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.282276, 0.296402, 0.326725, 0.394575, 0.539557", \
            "0.286844, 0.300937, 0.331252, 0.399103, 0.543974", \
            "0.30846, 0.322384, 0.352438, 0.420131, 0.564941", \
            "0.4097, 0.423397, 0.453222, 0.520977, 0.66603", \
            "0.637666, 0.653215, 0.686337, 0.759414, 0.909747" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.0583043, 0.0677243, 0.0905235, 0.153426, 0.319998", \
            "0.0582373, 0.0676291, 0.0904088, 0.153241, 0.31969", \
            "0.0580153, 0.0673639, 0.0902084, 0.153158, 0.319579", \
            "0.0582212, 0.0678249, 0.0907102, 0.153395, 0.319644", \
            "0.0764818, 0.0852323, 0.106456, 0.166442, 0.328662" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          index_2 ( \
            "0.0005, 0.002, 0.006, 0.018, 0.05" \
          );
          values ( \
            "0.0193941, 0.0195899, 0.0199716, 0.0204469, 0.0207638", \
            "0.0190459, 0.019236, 0.0196096, 0.0200765, 0.0203824", \
            "0.0186414, 0.0188158, 0.0191624, 0.0196111, 0.019906", \
            "0.0185319, 0.0186621, 0.0189444, 0.0193892, 0.0197476", \
            "0.0195555, 0.0196001, 0.0197636, 0.0201502, 0.0205868" \
          );
        }
      }
    }
    pin ("IQ") {
      direction : internal;
      internal_node : "IQ";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, L H : - : N, H L : - : N, H H : - : H";
    }
  }
}
