/* wisp_rail__tt_025C_1v80: written by `python -m wisp_rail liberty`; edit the characteriser, not this */
library (wisp_rail__tt_025C_1v80) {
  comment : "written by `python -m wisp_rail liberty` from ngspice-45 runs (gear, 10 ps maximum step, straight-ramp inputs) on the netlists of signoff extract; edit the characteriser, not this";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : "wisp_rail__tt_025C_1v80";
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
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  operating_conditions ("wisp_rail__tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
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
    cell_leakage_power : 0.218841;
    leakage_power () {
      when : "!A&!B&!Y";
      value : 0.240057;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 0.244746;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 0.249601;
    }
    leakage_power () {
      when : "A&B&Y";
      value : 0.0318939;
    }
    leakage_power () {
      when : "!A&B&Y";
      value : 0.30293;
    }
    leakage_power () {
      when : "A&!B&Y";
      value : 0.243819;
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
      capacitance : 0.00343833;
      rise_capacitance : 0.00343833;
      fall_capacitance : 0.00338335;
      max_transition : 1.2;
      internal_power () {
        when : "!B&!Y";
        rise_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "-0.00470147, -0.00464708, -0.00463067, -0.00462715, -0.00462607" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00466437, 0.0046241, 0.00463295, 0.004635, 0.00463517" \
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
            "-0.00409678, -0.00434872, -0.00444037, -0.00449053, -0.00451708" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.0048469, 0.00487412, 0.00491994, 0.00492378, 0.00493035" \
          );
        }
      }
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00391456;
      rise_capacitance : 0.00389763;
      fall_capacitance : 0.00391456;
      max_transition : 1.2;
      internal_power () {
        when : "!A&!Y";
        rise_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "-0.0052918, -0.00527093, -0.00523725, -0.00522989, -0.00522621" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00597571, 0.0060079, 0.00602642, 0.00603118, 0.00603525" \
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
            "-0.00401418, -0.00402547, -0.00405779, -0.00407905, -0.00408766" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00529191, 0.00528994, 0.00532919, 0.00533172, 0.00533405" \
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
            "0.0860876, 0.0996152, 0.13373, 0.231569, 0.486975", \
            "0.0935469, 0.106822, 0.140859, 0.238842, 0.494559", \
            "0.108541, 0.121754, 0.155457, 0.253519, 0.509666", \
            "0.126184, 0.139521, 0.172996, 0.270654, 0.527271", \
            "0.101279, 0.116, 0.150578, 0.247806, 0.504408" \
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
            "0.0490318, 0.0660755, 0.112491, 0.254506, 0.634204", \
            "0.0491464, 0.0658919, 0.112332, 0.254354, 0.634096", \
            "0.0498341, 0.0665577, 0.112693, 0.254411, 0.634077", \
            "0.054012, 0.0697697, 0.114273, 0.254893, 0.634295", \
            "0.0645211, 0.0786576, 0.119838, 0.256702, 0.635238" \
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
            "0.0124216, 0.0127495, 0.013282, 0.013859, 0.0142332", \
            "0.0119679, 0.0122513, 0.0127494, 0.0133824, 0.0138395", \
            "0.0117218, 0.0119337, 0.0123419, 0.0129851, 0.0135387", \
            "0.0117965, 0.0119201, 0.0122009, 0.0127548, 0.0134314", \
            "0.0138136, 0.0138745, 0.0140456, 0.014493, 0.0152534" \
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
            "0.18104, 0.190875, 0.212061, 0.258929, 0.356571", \
            "0.189964, 0.199776, 0.220905, 0.26782, 0.365447", \
            "0.21406, 0.223812, 0.2449, 0.291735, 0.3894", \
            "0.296111, 0.3061, 0.327738, 0.375536, 0.473898", \
            "0.480255, 0.491441, 0.515827, 0.56905, 0.6731" \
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
            "0.0413817, 0.0472436, 0.0625126, 0.103289, 0.210262", \
            "0.0408507, 0.0476816, 0.062404, 0.103137, 0.210275", \
            "0.0412223, 0.0473739, 0.0624564, 0.10329, 0.210256", \
            "0.0443892, 0.0505928, 0.065074, 0.104959, 0.210968", \
            "0.0551821, 0.0618796, 0.0772908, 0.117088, 0.219775" \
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
            "0.0232047, 0.0234102, 0.023838, 0.0244184, 0.0248477", \
            "0.02296, 0.0231456, 0.02355, 0.0241078, 0.024513", \
            "0.0228107, 0.0229831, 0.023364, 0.0239192, 0.0243388", \
            "0.0230274, 0.0230628, 0.0234334, 0.0239918, 0.0245074", \
            "0.0259399, 0.0259249, 0.0260392, 0.0264653, 0.0270109" \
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
            "0.0869933, 0.100554, 0.134819, 0.232596, 0.487803", \
            "0.0960161, 0.109348, 0.143452, 0.241473, 0.497031", \
            "0.115711, 0.128935, 0.162553, 0.260606, 0.516839", \
            "0.136858, 0.149976, 0.183259, 0.281018, 0.53792", \
            "0.11699, 0.131196, 0.16491, 0.261552, 0.518069" \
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
            "0.0491984, 0.0660853, 0.112502, 0.254522, 0.63423", \
            "0.0492058, 0.0657726, 0.112292, 0.254378, 0.634125", \
            "0.0498515, 0.0665852, 0.112692, 0.254398, 0.634044", \
            "0.0538181, 0.0695181, 0.114266, 0.25536, 0.63457", \
            "0.0642874, 0.0781325, 0.119249, 0.256592, 0.635569" \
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
            "0.0127544, 0.0130966, 0.0136567, 0.0142263, 0.0145522", \
            "0.0125484, 0.0128349, 0.0133436, 0.0139848, 0.014409", \
            "0.0121382, 0.0123228, 0.0127094, 0.0133562, 0.0139312", \
            "0.0120919, 0.0121981, 0.012448, 0.01296, 0.013628", \
            "0.0144717, 0.0145138, 0.0146456, 0.0150227, 0.015707" \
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
            "0.188858, 0.198847, 0.220259, 0.267342, 0.365166", \
            "0.192173, 0.202041, 0.223331, 0.270361, 0.368048", \
            "0.216914, 0.226645, 0.247663, 0.29452, 0.392156", \
            "0.320674, 0.330521, 0.351825, 0.39929, 0.497479", \
            "0.530271, 0.541971, 0.567055, 0.620354, 0.723702" \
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
            "0.0415933, 0.0473969, 0.0627181, 0.103449, 0.210498", \
            "0.0413486, 0.0475603, 0.0625729, 0.103211, 0.210263", \
            "0.0409059, 0.0477193, 0.0624605, 0.10318, 0.210294", \
            "0.0444419, 0.0508673, 0.0653695, 0.10474, 0.210803", \
            "0.0623502, 0.0687142, 0.0828528, 0.119496, 0.220386" \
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
            "0.0244264, 0.0246404, 0.0250909, 0.0256683, 0.0260561", \
            "0.023689, 0.0238833, 0.0243085, 0.0248654, 0.0252401", \
            "0.0232866, 0.0234528, 0.0238267, 0.02436, 0.0247327", \
            "0.0237679, 0.023906, 0.0241708, 0.0247035, 0.0251936", \
            "0.0275071, 0.0274323, 0.0274379, 0.0277609, 0.0282497" \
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
