library (csa4_nmos_tt_3v30) {
  comment : "csa4_nmos: extracted timing model (OpenSTA write_timing_model) from umpa_hv_tt_3v30 and the slice's structural netlist; input transition 0.15 ns at every input, tables over output load only; no wire parasitics inside the slice; area = LEF macro SIZE";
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

  cell ("csa4_nmos") {
    area : 1350.008;
    is_macro_cell : true;
    pin("A0") {
      direction : input;
      capacitance : 0.0190;
    }
    pin("B0") {
      direction : input;
      capacitance : 0.0282;
    }
    pin("A1") {
      direction : input;
      capacitance : 0.0151;
    }
    pin("B1") {
      direction : input;
      capacitance : 0.0178;
    }
    pin("A2") {
      direction : input;
      capacitance : 0.0276;
    }
    pin("B2") {
      direction : input;
      capacitance : 0.0375;
    }
    pin("A3") {
      direction : input;
      capacitance : 0.0151;
    }
    pin("B3") {
      direction : input;
      capacitance : 0.0178;
    }
    pin("C0") {
      direction : input;
      capacitance : 0.0225;
    }
    pin("S0") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.58212,0.61344,0.67355,0.81897,1.21902");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08362,0.11319,0.17863,0.37493,0.94588");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.64548,0.66511,0.70403,0.78530,1.00860");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05935,0.06886,0.09815,0.19103,0.48003");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.66725,0.69856,0.75868,0.90409,1.30414");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08362,0.11319,0.17863,0.37493,0.94588");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.79466,0.81429,0.85321,0.93448,1.15778");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05935,0.06886,0.09815,0.19103,0.48003");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.47336,0.50467,0.56478,0.71020,1.11025");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08362,0.11319,0.17863,0.37493,0.94588");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.35188,0.37151,0.41043,0.49170,0.71500");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05935,0.06886,0.09815,0.19103,0.48003");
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
          values("0.64449,0.67631,0.73729,0.88284,1.28269");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08535,0.11537,0.18063,0.37560,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.49565,0.51510,0.55382,0.63507,0.85836");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05848,0.06817,0.09786,0.19100,0.48003");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.59832,0.63014,0.69112,0.83667,1.23652");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08535,0.11537,0.18063,0.37560,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.45688,0.47633,0.51505,0.59630,0.81959");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05848,0.06817,0.09786,0.19100,0.48003");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.66582,0.69764,0.75862,0.90417,1.30402");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08535,0.11537,0.18063,0.37560,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.69569,0.71514,0.75387,0.83511,1.05841");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05848,0.06817,0.09786,0.19100,0.48003");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.76711,0.79893,0.85990,1.00546,1.40531");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08535,0.11537,0.18063,0.37560,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.84473,0.86418,0.90291,0.98415,1.20745");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05848,0.06817,0.09786,0.19100,0.48003");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.47600,0.50782,0.56880,0.71435,1.11420");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08535,0.11537,0.18063,0.37560,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.35165,0.37110,0.40983,0.49107,0.71436");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05848,0.06817,0.09786,0.19100,0.48003");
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
          values("1.13698,1.16224,1.22276,1.37246,1.78291");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.19383,1.23256,1.31649,1.51584,2.03077");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.08062,1.10588,1.16640,1.31610,1.72654");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.13747,1.17620,1.26013,1.45948,1.97441");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.95274,0.97800,1.03852,1.18823,1.59867");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.00959,1.04833,1.13225,1.33160,1.84653");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.18818,1.21344,1.27396,1.42367,1.83411");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.24503,1.28377,1.36770,1.56704,2.08197");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.70279,0.72804,0.78856,0.93827,1.34871");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.79692,0.83565,0.91958,1.11892,1.63385");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.74523,0.77049,0.83101,0.98071,1.39115");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.83936,0.87809,0.96202,1.16137,1.67630");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.96256,0.98782,1.04834,1.19805,1.60849");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.01942,1.05815,1.14208,1.34143,1.85636");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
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
          values("1.13698,1.16224,1.22276,1.37246,1.78291");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.19383,1.23256,1.31649,1.51584,2.03077");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.08062,1.10588,1.16640,1.31610,1.72654");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.13747,1.17620,1.26013,1.45948,1.97441");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.95274,0.97800,1.03852,1.18823,1.59867");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.00959,1.04833,1.13225,1.33160,1.84653");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.18818,1.21344,1.27396,1.42367,1.83411");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.24503,1.28377,1.36770,1.56704,2.08197");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.87786,0.90312,0.96364,1.11334,1.52378");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.62425,0.66298,0.74691,0.94625,1.46118");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.68258,0.70784,0.76836,0.91807,1.32851");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.46942,0.50815,0.59208,0.79143,1.30636");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "A3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.94272,0.96798,1.02850,1.17821,1.58865");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.93961,0.97834,1.06227,1.26162,1.77655");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "B3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.02281,1.04807,1.10859,1.25829,1.66874");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.08926,1.12799,1.21192,1.41127,1.92620");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.96256,0.98782,1.04834,1.19805,1.60849");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.09099,0.11916,0.19438,0.39902,0.97549");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.01942,1.05815,1.14208,1.34143,1.85636");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.13300,0.17288,0.26504,0.48583,1.03180");
        }
      }
    }
    pin("C4") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.10436,1.12266,1.15475,1.22975,1.43082");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07318,0.08720,0.11802,0.20895,0.49022");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.19160,1.21088,1.24512,1.31131,1.44513");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08748,0.09657,0.11699,0.16284,0.27735");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.04799,1.06630,1.09839,1.17339,1.37446");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07318,0.08720,0.11802,0.20895,0.49022");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.13524,1.15452,1.18876,1.25495,1.38877");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08748,0.09657,0.11699,0.16284,0.27735");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.92012,0.93842,0.97052,1.04551,1.24658");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07318,0.08720,0.11802,0.20895,0.49022");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.00736,1.02664,1.06088,1.12707,1.26089");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08748,0.09657,0.11699,0.16284,0.27735");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.15556,1.17386,1.20596,1.28095,1.48203");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07318,0.08720,0.11802,0.20895,0.49022");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.24280,1.26208,1.29632,1.36251,1.49633");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08748,0.09657,0.11699,0.16284,0.27735");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.70288,0.72119,0.75328,0.82828,1.02935");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07318,0.08720,0.11802,0.20895,0.49022");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.58955,0.60883,0.64308,0.70926,0.84308");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08748,0.09657,0.11699,0.16284,0.27735");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.50851,0.52681,0.55891,0.63390,0.83498");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07318,0.08720,0.11802,0.20895,0.49022");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.43718,0.45647,0.49071,0.55690,0.69071");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08748,0.09657,0.11699,0.16284,0.27735");
        }
      }
      timing() {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.52877,0.54708,0.57917,0.65417,0.85524");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07318,0.08720,0.11802,0.20895,0.49022");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.54440,0.56368,0.59792,0.66411,0.79793");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08748,0.09657,0.11699,0.16284,0.27735");
        }
      }
      timing() {
        related_pin : "B3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.77150,0.78981,0.82190,0.89690,1.09797");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07318,0.08720,0.11802,0.20895,0.49022");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.66670,0.68598,0.72022,0.78641,0.92023");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08748,0.09657,0.11699,0.16284,0.27735");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.92994,0.94825,0.98034,1.05533,1.25641");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07318,0.08720,0.11802,0.20895,0.49022");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.01718,1.03646,1.07071,1.13689,1.27071");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08748,0.09657,0.11699,0.16284,0.27735");
        }
      }
    }
  }

}
