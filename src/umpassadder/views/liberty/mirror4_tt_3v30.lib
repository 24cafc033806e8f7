library (mirror4_tt_3v30) {
  comment : "mirror4: extracted timing model (OpenSTA write_timing_model) from umpa_hv_tt_3v30 and the slice's structural netlist; input transition 0.15 ns at every input, tables over output load only; no wire parasitics inside the slice; area = LEF macro SIZE";
  delay_model                    : table_lookup;
  simulation                     : false;
  capacitive_load_unit (1,pF);
  leakage_power_unit             : 1pW;
  current_unit                   : "1mA";
  pulling_resistance_unit        : "1kohm";
  time_unit                      : "1ns";
  voltage_unit                   : "1v";
  library_features(report_delay_calculation);

  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;


  nom_process                    : 1.0;
  nom_temperature                : 27.0;
  nom_voltage                    : 3.30;

  lu_table_template(template_1) {
    variable_1 : total_output_net_capacitance;
    index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
  }

  cell ("mirror4") {
    area : 484.141;
    is_macro_cell : true;
    pin("A0") {
      direction : input;
      capacitance : 0.0201;
    }
    pin("B0") {
      direction : input;
      capacitance : 0.0205;
    }
    pin("A1") {
      direction : input;
      capacitance : 0.0201;
    }
    pin("B1") {
      direction : input;
      capacitance : 0.0205;
    }
    pin("A2") {
      direction : input;
      capacitance : 0.0201;
    }
    pin("B2") {
      direction : input;
      capacitance : 0.0205;
    }
    pin("A3") {
      direction : input;
      capacitance : 0.0201;
    }
    pin("B3") {
      direction : input;
      capacitance : 0.0205;
    }
    pin("C0") {
      direction : input;
      capacitance : 0.0156;
    }
    pin("S0") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.65915,0.68843,0.75060,0.89819,1.30080");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.50701,0.53328,0.58614,0.70576,0.96440");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.67509,0.70437,0.76654,0.91413,1.31674");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.53716,0.56343,0.61629,0.73591,0.99455");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.62567,0.65495,0.71712,0.86471,1.26732");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.51554,0.54181,0.59467,0.71429,0.97293");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
    }
    pin("S1") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.19048,1.21976,1.28193,1.42952,1.83213");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.07418,1.10045,1.15331,1.27293,1.53157");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.22055,1.24983,1.31200,1.45959,1.86220");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.10425,1.13052,1.18338,1.30300,1.56164");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.65915,0.68843,0.75060,0.89819,1.30080");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.50701,0.53328,0.58614,0.70576,0.96440");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.67509,0.70437,0.76654,0.91413,1.31674");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.53716,0.56343,0.61629,0.73591,0.99455");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.15611,1.18539,1.24756,1.39515,1.79776");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.03981,1.06608,1.11894,1.23856,1.49720");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
    }
    pin("S2") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.72189,1.75117,1.81334,1.96093,2.36354");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.60559,1.63186,1.68472,1.80434,2.06298");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.75196,1.78124,1.84341,1.99100,2.39361");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.63566,1.66193,1.71479,1.83441,2.09305");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.19048,1.21976,1.28193,1.42952,1.83213");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.07418,1.10045,1.15331,1.27293,1.53157");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.22055,1.24983,1.31200,1.45959,1.86220");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.10425,1.13052,1.18338,1.30300,1.56164");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.65915,0.68843,0.75060,0.89819,1.30080");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.50701,0.53328,0.58614,0.70576,0.96440");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.67509,0.70437,0.76654,0.91413,1.31674");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.53716,0.56343,0.61629,0.73591,0.99455");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.68752,1.71680,1.77897,1.92656,2.32917");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.57122,1.59749,1.65035,1.76997,2.02861");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
    }
    pin("S3") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("2.25330,2.28258,2.34475,2.49234,2.89495");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("2.13700,2.16327,2.21613,2.33575,2.59439");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("2.28336,2.31264,2.37481,2.52240,2.92501");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("2.16707,2.19334,2.24620,2.36582,2.62446");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.72189,1.75117,1.81334,1.96093,2.36354");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.60559,1.63186,1.68472,1.80434,2.06298");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.75196,1.78124,1.84341,1.99100,2.39361");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.63566,1.66193,1.71479,1.83441,2.09305");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.19048,1.21976,1.28193,1.42952,1.83213");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.07418,1.10045,1.15331,1.27293,1.53157");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.22055,1.24983,1.31200,1.45959,1.86220");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.10425,1.13052,1.18338,1.30300,1.56164");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "A3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.65915,0.68843,0.75060,0.89819,1.30080");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.50701,0.53328,0.58614,0.70576,0.96440");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "B3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.67509,0.70437,0.76654,0.91413,1.31674");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.53716,0.56343,0.61629,0.73591,0.99455");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("2.21893,2.24821,2.31038,2.45797,2.86058");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09180,0.12364,0.19280,0.38732,0.95330");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("2.10263,2.12890,2.18176,2.30138,2.56002");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.11201,0.13201,0.17758,0.27517,0.53652");
        }
      }
    }
    pin("C4") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.55501,1.58876,1.65512,1.80986,2.21870");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09284,0.12079,0.19564,0.39125,0.95865");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("2.02457,2.06068,2.12472,2.25078,2.51404");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.10929,0.13064,0.17576,0.27877,0.54001");
        }
      }
      timing() {
        related_pin : "B0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.58299,1.61674,1.68310,1.83784,2.24668");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09284,0.12079,0.19564,0.39125,0.95865");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("2.05463,2.09074,2.15478,2.28084,2.54410");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.10929,0.13064,0.17576,0.27877,0.54001");
        }
      }
      timing() {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.12980,1.16355,1.22991,1.38465,1.79349");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09284,0.12079,0.19564,0.39125,0.95865");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.49316,1.52927,1.59331,1.71937,1.98263");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.10929,0.13064,0.17576,0.27877,0.54001");
        }
      }
      timing() {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.15778,1.19153,1.25789,1.41263,1.82147");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09284,0.12079,0.19564,0.39125,0.95865");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.52322,1.55933,1.62337,1.74943,2.01269");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.10929,0.13064,0.17576,0.27877,0.54001");
        }
      }
      timing() {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.70433,0.73808,0.80444,0.95918,1.36802");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09284,0.12079,0.19564,0.39125,0.95865");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.96175,0.99786,1.06190,1.18796,1.45122");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.10929,0.13064,0.17576,0.27877,0.54001");
        }
      }
      timing() {
        related_pin : "B2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.73232,0.76607,0.83243,0.98717,1.39601");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09284,0.12079,0.19564,0.39125,0.95865");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.99181,1.02792,1.09196,1.21802,1.48128");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.10929,0.13064,0.17576,0.27877,0.54001");
        }
      }
      timing() {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.27753,0.31128,0.37764,0.53238,0.94122");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09284,0.12079,0.19564,0.39125,0.95865");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.42494,0.46105,0.52509,0.65115,0.91441");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.10929,0.13064,0.17576,0.27877,0.54001");
        }
      }
      timing() {
        related_pin : "B3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.30632,0.34007,0.40643,0.56117,0.97001");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09284,0.12079,0.19564,0.39125,0.95865");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.45726,0.49337,0.55741,0.68347,0.94673");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.10929,0.13064,0.17576,0.27877,0.54001");
        }
      }
      timing() {
        related_pin : "C0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.55200,1.58575,1.65211,1.80685,2.21569");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09284,0.12079,0.19564,0.39125,0.95865");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.99019,2.02630,2.09034,2.21640,2.47966");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.10929,0.13064,0.17576,0.27877,0.54001");
        }
      }
    }
  }

}
