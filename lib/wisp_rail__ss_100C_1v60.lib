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
      capacitance : 0.00335843;
      rise_capacitance : 0.00335843;
      fall_capacitance : 0.00331282;
      max_transition : 1.2;
      internal_power () {
        when : "!B&!Y";
        rise_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "-0.00368145, -0.00364953, -0.00363626, -0.00363359, -0.00363282" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00368298, 0.00363161, 0.00363134, 0.00363156, 0.00363143" \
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
            "-0.00313024, -0.0033297, -0.00343992, -0.00350351, -0.00353392" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00382605, 0.00382706, 0.00385715, 0.00386072, 0.00386706" \
          );
        }
      }
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0038342;
      rise_capacitance : 0.00381372;
      fall_capacitance : 0.0038342;
      max_transition : 1.2;
      internal_power () {
        when : "!A&!Y";
        rise_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "-0.00411512, -0.0041076, -0.00408265, -0.00407678, -0.00407276" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00473349, 0.00473901, 0.004748, 0.00475165, 0.00475735" \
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
            "-0.00309911, -0.00313014, -0.0031708, -0.00319603, -0.00320292" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00422302, 0.00421057, 0.00423501, 0.00423639, 0.00423692" \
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
            "0.132912, 0.151421, 0.197438, 0.328146, 0.669468", \
            "0.142488, 0.160799, 0.206654, 0.337419, 0.678791", \
            "0.165291, 0.183424, 0.229097, 0.36007, 0.701793", \
            "0.220939, 0.239315, 0.285022, 0.416224, 0.75877", \
            "0.293833, 0.313536, 0.360449, 0.491513, 0.834428" \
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
            "0.0682734, 0.0905176, 0.151885, 0.339162, 0.840689", \
            "0.0683744, 0.090646, 0.151794, 0.339016, 0.840526", \
            "0.0682433, 0.0905077, 0.151747, 0.338924, 0.840428", \
            "0.0724122, 0.0937954, 0.153628, 0.339412, 0.840426", \
            "0.0837656, 0.103439, 0.159732, 0.341649, 0.841558" \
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
            "0.0104963, 0.0107372, 0.0111182, 0.0115201, 0.0117907", \
            "0.010161, 0.01038, 0.010745, 0.011165, 0.0114556", \
            "0.00997792, 0.0101659, 0.0105048, 0.0109574, 0.011299", \
            "0.00968811, 0.0098255, 0.0100968, 0.0105668, 0.0110361", \
            "0.0101507, 0.0102336, 0.0104204, 0.0108042, 0.0113196" \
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
            "0.273044, 0.286954, 0.317047, 0.384769, 0.529656", \
            "0.282792, 0.296781, 0.326891, 0.394617, 0.539468", \
            "0.30743, 0.32132, 0.351359, 0.419085, 0.563957", \
            "0.391537, 0.405375, 0.435376, 0.503325, 0.648503", \
            "0.576884, 0.59251, 0.626229, 0.700557, 0.851465" \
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
            "0.0586675, 0.0681279, 0.090905, 0.153747, 0.320218", \
            "0.0587266, 0.0679069, 0.0908166, 0.153671, 0.32004", \
            "0.0584166, 0.0679021, 0.0906793, 0.153642, 0.320075", \
            "0.0590637, 0.0683799, 0.0912159, 0.153964, 0.320134", \
            "0.0730893, 0.0827027, 0.105544, 0.167067, 0.328538" \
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
            "0.0185665, 0.0187559, 0.0191254, 0.0196094, 0.019962", \
            "0.0183986, 0.0185806, 0.0189395, 0.019408, 0.0197392", \
            "0.018273, 0.0184477, 0.0187945, 0.0192584, 0.0195905", \
            "0.0181385, 0.0182817, 0.0185891, 0.0190628, 0.0194532", \
            "0.0187899, 0.0188628, 0.0190686, 0.0194962, 0.0199626" \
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
            "0.13433, 0.152855, 0.199009, 0.329634, 0.670705", \
            "0.144913, 0.163322, 0.209314, 0.34017, 0.681315", \
            "0.172899, 0.190942, 0.236502, 0.367613, 0.709387", \
            "0.236649, 0.254814, 0.300431, 0.431917, 0.774612", \
            "0.315418, 0.334539, 0.3805, 0.510967, 0.854332" \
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
            "0.0682114, 0.0906532, 0.151951, 0.339213, 0.840715", \
            "0.0684343, 0.0906572, 0.151785, 0.339084, 0.840607", \
            "0.0683265, 0.0905914, 0.151701, 0.338942, 0.840451", \
            "0.0725372, 0.0939707, 0.153937, 0.339802, 0.840372", \
            "0.0842822, 0.103395, 0.159279, 0.341811, 0.842528" \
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
            "0.010668, 0.0109224, 0.0113239, 0.0117182, 0.0119563", \
            "0.010584, 0.0108121, 0.0111979, 0.0116222, 0.011875", \
            "0.0102949, 0.0104756, 0.0108098, 0.0112836, 0.0116326", \
            "0.00981221, 0.00993285, 0.0101783, 0.0106328, 0.01112", \
            "0.010404, 0.0104699, 0.0106261, 0.0109675, 0.0114524" \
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
            "0.283248, 0.297338, 0.327675, 0.395585, 0.540647", \
            "0.287834, 0.301893, 0.332223, 0.400138, 0.54509", \
            "0.30945, 0.323377, 0.353437, 0.42118, 0.566073", \
            "0.410678, 0.424379, 0.454209, 0.522014, 0.667146", \
            "0.639147, 0.654694, 0.68772, 0.760806, 0.911177" \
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
            "0.0587411, 0.0682017, 0.0909769, 0.153901, 0.320505", \
            "0.0586867, 0.0681196, 0.0908713, 0.153722, 0.320203", \
            "0.0587312, 0.0679095, 0.0908283, 0.153696, 0.320057", \
            "0.0586942, 0.0682432, 0.0911291, 0.153878, 0.320141", \
            "0.0771578, 0.0858823, 0.107172, 0.166986, 0.329174" \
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
            "0.0194516, 0.0196489, 0.0200337, 0.0205143, 0.020835", \
            "0.0191046, 0.0192962, 0.0196731, 0.0201454, 0.0204551", \
            "0.0187015, 0.018877, 0.019227, 0.0196809, 0.0199796", \
            "0.0185911, 0.0187224, 0.0190074, 0.0194572, 0.0198199", \
            "0.0196135, 0.0196584, 0.0198232, 0.020214, 0.0206558" \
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
