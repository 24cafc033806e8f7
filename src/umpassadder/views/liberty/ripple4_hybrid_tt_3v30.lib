library (ripple4_hybrid_tt_3v30) {
  comment : "ripple4_hybrid: extracted timing model (OpenSTA write_timing_model) from umpa_hv_tt_3v30 and the slice's structural netlist; input transition 0.15 ns at every input, tables over output load only; no wire parasitics inside the slice; area = LEF macro SIZE";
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

  cell ("ripple4_hybrid") {
    area : 1368.629;
    is_macro_cell : true;
    pin("A0") {
      direction : input;
      capacitance : 0.0149;
    }
    pin("B0") {
      direction : input;
      capacitance : 0.0178;
    }
    pin("A1") {
      direction : input;
      capacitance : 0.0150;
    }
    pin("B1") {
      direction : input;
      capacitance : 0.0178;
    }
    pin("A2") {
      direction : input;
      capacitance : 0.0149;
    }
    pin("B2") {
      direction : input;
      capacitance : 0.0224;
    }
    pin("A3") {
      direction : input;
      capacitance : 0.0150;
    }
    pin("B3") {
      direction : input;
      capacitance : 0.0178;
    }
    pin("C0") {
      direction : input;
      capacitance : 0.0151;
    }
    pin("S0") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.47331,0.50461,0.56471,0.71012,1.11018");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08359,0.11315,0.17859,0.37492,0.94588");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.35176,0.37129,0.41010,0.49136,0.71466");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05888,0.06848,0.09799,0.19101,0.48003");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.61601,0.64731,0.70741,0.85283,1.25288");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08359,0.11315,0.17859,0.37492,0.94588");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.72331,0.74285,0.78166,0.86292,1.08622");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05888,0.06848,0.09799,0.19101,0.48003");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.57862,0.60993,0.67002,0.81544,1.21549");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08359,0.11315,0.17859,0.37492,0.94588");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.64432,0.66385,0.70266,0.78392,1.00722");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05888,0.06848,0.09799,0.19101,0.48003");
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
          values("0.94046,0.97265,1.03425,1.17991,1.57962");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08660,0.11695,0.18208,0.37608,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.88580,0.90549,0.94449,1.02577,1.24907");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05968,0.06911,0.09825,0.19104,0.48003");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.02683,1.05901,1.12061,1.26627,1.66598");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08660,0.11695,0.18208,0.37608,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.97217,0.99186,1.03085,1.11214,1.33544");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05968,0.06911,0.09825,0.19104,0.48003");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.47792,0.51011,0.57171,0.71736,1.11707");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08660,0.11695,0.18208,0.37608,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.35197,0.37166,0.41065,0.49194,0.71524");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05968,0.06911,0.09825,0.19104,0.48003");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.62062,0.65281,0.71441,0.86006,1.25977");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08660,0.11695,0.18208,0.37608,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.75330,0.77299,0.81198,0.89327,1.11657");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05968,0.06911,0.09825,0.19104,0.48003");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.79123,0.82342,0.88502,1.03067,1.43038");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08660,0.11695,0.18208,0.37608,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.79934,0.81903,0.85802,0.93931,1.16261");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05968,0.06911,0.09825,0.19104,0.48003");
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
          values("1.54769,1.57934,1.64001,1.78552,2.18544");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08475,0.11461,0.17993,0.37536,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.60720,1.62793,1.66813,1.74960,1.97291");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06495,0.07326,0.09996,0.19119,0.48005");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.63406,1.66570,1.72638,1.87188,2.27180");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08475,0.11461,0.17993,0.37536,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.69356,1.71430,1.75450,1.83597,2.05928");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06495,0.07326,0.09996,0.19119,0.48005");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.34787,1.37951,1.44019,1.58569,1.98561");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08475,0.11461,0.17993,0.37536,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.40737,1.42811,1.46831,1.54977,1.77308");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06495,0.07326,0.09996,0.19119,0.48005");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.47481,1.50646,1.56713,1.71264,2.11256");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08475,0.11461,0.17993,0.37536,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.53432,1.55505,1.59525,1.67672,1.90003");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06495,0.07326,0.09996,0.19119,0.48005");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.47508,0.50672,0.56740,0.71291,1.11283");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08475,0.11461,0.17993,0.37536,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.35337,0.37411,0.41431,0.49577,0.71908");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06495,0.07326,0.09996,0.19119,0.48005");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.70751,0.73915,0.79983,0.94534,1.34526");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08475,0.11461,0.17993,0.37536,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.73933,0.76006,0.80027,0.88173,1.10504");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06495,0.07326,0.09996,0.19119,0.48005");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.39846,1.43011,1.49078,1.63629,2.03621");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08475,0.11461,0.17993,0.37536,0.94587");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.45796,1.47870,1.51890,1.60037,1.82368");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06495,0.07326,0.09996,0.19119,0.48005");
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
          values("1.95993,1.99195,2.05327,2.19888,2.59865");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08603,0.11623,0.18142,0.37586,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.90538,1.92504,1.96399,2.04527,2.26857");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05949,0.06896,0.09819,0.19103,0.48003");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("2.04629,2.07831,2.13963,2.28524,2.68501");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08603,0.11623,0.18142,0.37586,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.99175,2.01140,2.05035,2.13163,2.35493");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05949,0.06896,0.09819,0.19103,0.48003");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.76010,1.79212,1.85344,1.99905,2.39882");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08603,0.11623,0.18142,0.37586,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.70556,1.72521,1.76416,1.84544,2.06874");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05949,0.06896,0.09819,0.19103,0.48003");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.88705,1.91907,1.98039,2.12600,2.52577");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08603,0.11623,0.18142,0.37586,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.83250,1.85216,1.89111,1.97239,2.19569");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05949,0.06896,0.09819,0.19103,0.48003");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.94003,0.97205,1.03336,1.17897,1.57875");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08603,0.11623,0.18142,0.37586,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.88548,0.90513,0.94409,1.02536,1.24866");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05949,0.06896,0.09819,0.19103,0.48003");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.05105,1.08307,1.14439,1.29000,1.68977");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08603,0.11623,0.18142,0.37586,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.11421,1.13386,1.17281,1.25409,1.47739");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05949,0.06896,0.09819,0.19103,0.48003");
        }
      }
      timing() {
        related_pin : "A3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.47705,0.50907,0.57038,0.71599,1.11577");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08603,0.11623,0.18142,0.37586,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.35192,0.37157,0.41053,0.49180,0.71510");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05949,0.06896,0.09819,0.19103,0.48003");
        }
      }
      timing() {
        related_pin : "B3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.66405,0.69607,0.75738,0.90299,1.30277");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08603,0.11623,0.18142,0.37586,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.82025,0.83990,0.87886,0.96014,1.18343");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05949,0.06896,0.09819,0.19103,0.48003");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.81070,1.84272,1.90403,2.04964,2.44942");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08603,0.11623,0.18142,0.37586,0.94586");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.75615,1.77580,1.81476,1.89604,2.11933");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05949,0.06896,0.09819,0.19103,0.48003");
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
          values("1.79351,1.81329,1.85202,1.93518,2.13495");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08647,0.10624,0.14053,0.22661,0.49281");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.21890,1.23626,1.26160,1.31496,1.43211");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07134,0.07752,0.08933,0.12975,0.25716");
        }
      }
      timing() {
        related_pin : "B0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.87987,1.89965,1.93838,2.02155,2.22132");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08647,0.10624,0.14053,0.22661,0.49281");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.28518,1.30254,1.32788,1.38125,1.49840");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07134,0.07752,0.08933,0.12975,0.25716");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.59368,1.61346,1.65219,1.73536,1.93513");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08647,0.10624,0.14053,0.22661,0.49281");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.07692,1.09428,1.11962,1.17299,1.29013");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07134,0.07752,0.08933,0.12975,0.25716");
        }
      }
      timing() {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.72063,1.74041,1.77914,1.86230,2.06207");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08647,0.10624,0.14053,0.22661,0.49281");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.18054,1.19790,1.22324,1.27660,1.39375");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07134,0.07752,0.08933,0.12975,0.25716");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.77360,0.79339,0.83211,0.91528,1.11505");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08647,0.10624,0.14053,0.22661,0.49281");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.54172,0.55908,0.58442,0.63778,0.75493");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07134,0.07752,0.08933,0.12975,0.25716");
        }
      }
      timing() {
        related_pin : "B2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.88463,0.90441,0.94314,1.02631,1.22608");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08647,0.10624,0.14053,0.22661,0.49281");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.80537,0.82273,0.84807,0.90143,1.01858");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07134,0.07752,0.08933,0.12975,0.25716");
        }
      }
      timing() {
        related_pin : "A3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.57381,0.59359,0.63232,0.71548,0.91525");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08647,0.10624,0.14053,0.22661,0.49281");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.39793,0.41529,0.44063,0.49399,0.61114");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07134,0.07752,0.08933,0.12975,0.25716");
        }
      }
      timing() {
        related_pin : "B3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.69100,0.71078,0.74951,0.83268,1.03245");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08647,0.10624,0.14053,0.22661,0.49281");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.50183,0.51919,0.54453,0.59789,0.71504");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07134,0.07752,0.08933,0.12975,0.25716");
        }
      }
      timing() {
        related_pin : "C0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.64428,1.66406,1.70279,1.78595,1.98572");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.08647,0.10624,0.14053,0.22661,0.49281");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.16760,1.18496,1.21030,1.26367,1.38082");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07134,0.07752,0.08933,0.12975,0.25716");
        }
      }
    }
  }

}
