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
      value : 0.244747;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 0.249601;
    }
    leakage_power () {
      when : "A&B&Y";
      value : 0.031894;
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
      capacitance : 0.00343338;
      rise_capacitance : 0.00343338;
      fall_capacitance : 0.00337844;
      max_transition : 1.2;
      internal_power () {
        when : "!B&!Y";
        rise_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "-0.00469602, -0.00464156, -0.00462517, -0.00462166, -0.00462058" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.0046588, 0.00461857, 0.00462737, 0.00462942, 0.00462959" \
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
            "-0.00409723, -0.00434845, -0.0044397, -0.00448962, -0.00451602" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00484368, 0.00487094, 0.00491669, 0.00492054, 0.00492715" \
          );
        }
      }
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00390908;
      rise_capacitance : 0.00389233;
      fall_capacitance : 0.00390908;
      max_transition : 1.2;
      internal_power () {
        when : "!A&!Y";
        rise_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "-0.00529167, -0.00527054, -0.0052369, -0.00522955, -0.00522588" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00597544, 0.00600759, 0.00602603, 0.00603079, 0.00603487" \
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
            "-0.00402289, -0.00403413, -0.00406629, -0.00408743, -0.00409597" \
          );
        }
        fall_power (pin_energy_x1) {
          index_1 ( \
            "0.01, 0.04, 0.12, 0.4, 1.2" \
          );
          values ( \
            "0.00529883, 0.00529657, 0.00533578, 0.00533833, 0.00534066" \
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
            "0.0865722, 0.100099, 0.134266, 0.23213, 0.487567", \
            "0.0940134, 0.107293, 0.141382, 0.239404, 0.495145", \
            "0.109039, 0.122244, 0.155992, 0.254077, 0.51026", \
            "0.126761, 0.140087, 0.173593, 0.271265, 0.527916", \
            "0.102066, 0.116763, 0.151316, 0.248554, 0.505166" \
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
            "0.0494577, 0.0664172, 0.112835, 0.254854, 0.634562", \
            "0.0495137, 0.0662116, 0.112659, 0.254692, 0.634449", \
            "0.0502418, 0.0668774, 0.113034, 0.254755, 0.634433", \
            "0.0543843, 0.0700618, 0.114608, 0.255267, 0.634638", \
            "0.0648184, 0.0791046, 0.120259, 0.257093, 0.635586" \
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
            "0.0125647, 0.0128951, 0.0134323, 0.0140156, 0.0143937", \
            "0.0121103, 0.0123958, 0.0128981, 0.0135374, 0.0139993", \
            "0.0118639, 0.0120764, 0.0124884, 0.0131379, 0.0136972", \
            "0.0119336, 0.0120586, 0.0123423, 0.0129019, 0.0135854", \
            "0.0139485, 0.0140102, 0.0141831, 0.0146344, 0.0154008" \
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
            "0.181771, 0.191589, 0.212772, 0.259663, 0.357362", \
            "0.190664, 0.200461, 0.221602, 0.268562, 0.366244", \
            "0.21481, 0.224539, 0.245595, 0.292476, 0.390197", \
            "0.296905, 0.306868, 0.328499, 0.37631, 0.474718", \
            "0.48132, 0.492478, 0.516784, 0.570023, 0.674109" \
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
            "0.0416634, 0.0476096, 0.0627997, 0.103631, 0.210635", \
            "0.0414065, 0.0480574, 0.0627907, 0.103516, 0.210614", \
            "0.0414854, 0.047912, 0.0627284, 0.103616, 0.210619", \
            "0.0447904, 0.050856, 0.0654595, 0.105253, 0.211317", \
            "0.0557231, 0.0624022, 0.0776658, 0.117473, 0.220119" \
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
            "0.0232774, 0.0234837, 0.0239141, 0.0244999, 0.0249331", \
            "0.0230338, 0.0232195, 0.0236269, 0.02419, 0.0245991", \
            "0.0228847, 0.0230574, 0.023441, 0.0240012, 0.0244247", \
            "0.0230944, 0.0231328, 0.0235085, 0.0240712, 0.0245915", \
            "0.0260124, 0.0259966, 0.0261105, 0.0265401, 0.0270909" \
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
            "0.0874705, 0.101032, 0.13535, 0.233156, 0.488396", \
            "0.0964691, 0.109847, 0.143967, 0.242033, 0.497617", \
            "0.116224, 0.129435, 0.163071, 0.26117, 0.51744", \
            "0.137461, 0.150568, 0.183881, 0.281652, 0.538587", \
            "0.11784, 0.132021, 0.165725, 0.262349, 0.518878" \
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
            "0.0496012, 0.0664087, 0.112838, 0.254866, 0.634587", \
            "0.0495124, 0.0660596, 0.112689, 0.25475, 0.634473", \
            "0.0500679, 0.0669676, 0.113059, 0.254759, 0.634405", \
            "0.054186, 0.0698031, 0.114601, 0.255733, 0.634911", \
            "0.0647617, 0.0784399, 0.119601, 0.256962, 0.635934" \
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
            "0.0128902, 0.0132348, 0.0137999, 0.0143762, 0.0147063", \
            "0.0126841, 0.0129731, 0.0134865, 0.0141345, 0.0145633", \
            "0.0122718, 0.0124582, 0.0128489, 0.0135025, 0.014084", \
            "0.0122228, 0.0123302, 0.0125829, 0.0131004, 0.0137756", \
            "0.0146013, 0.0146441, 0.0147775, 0.0151582, 0.0158482" \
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
            "0.189511, 0.199491, 0.220907, 0.268021, 0.365905", \
            "0.192842, 0.202699, 0.223997, 0.271063, 0.368813", \
            "0.217583, 0.227298, 0.248326, 0.295227, 0.392918", \
            "0.321468, 0.331287, 0.352532, 0.400013, 0.498255", \
            "0.53148, 0.543146, 0.568131, 0.621424, 0.724781" \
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
            "0.0419545, 0.0477264, 0.0630394, 0.103814, 0.210877", \
            "0.0418105, 0.0478368, 0.0629394, 0.10357, 0.210583", \
            "0.0414909, 0.0480849, 0.0628468, 0.103561, 0.210633", \
            "0.0449983, 0.0512325, 0.0657145, 0.105115, 0.211123", \
            "0.0629805, 0.0691668, 0.0833031, 0.120066, 0.220766" \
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
            "0.0245033, 0.0247187, 0.025172, 0.0257554, 0.0261474", \
            "0.0237686, 0.0239638, 0.0243922, 0.024955, 0.025334", \
            "0.0233676, 0.0235339, 0.0239106, 0.0244495, 0.0248266", \
            "0.0238542, 0.0239864, 0.0242514, 0.0247895, 0.025285", \
            "0.0275897, 0.0275133, 0.0275175, 0.0278428, 0.028337" \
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
