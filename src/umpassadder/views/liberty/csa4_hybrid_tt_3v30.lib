library (csa4_hybrid_tt_3v30) {
  comment : "csa4_hybrid: extracted timing model (OpenSTA write_timing_model) from umpa_hv_tt_3v30 and the slice's structural netlist; input transition 0.15 ns at every input, tables over output load only; no wire parasitics inside the slice; area = LEF macro SIZE";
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

  cell ("csa4_hybrid") {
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
      capacitance : 0.0268;
    }
    pin("S0") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.50748,0.53655,0.59300,0.73798,1.13890");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07340,0.10208,0.16984,0.37216,0.94593");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.57888,0.59815,0.63668,0.71789,0.94118");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05761,0.06748,0.09758,0.19098,0.48002");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.61541,0.64448,0.70093,0.84591,1.24684");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07340,0.10208,0.16984,0.37216,0.94593");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.72797,0.74725,0.78577,0.86698,1.09028");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05761,0.06748,0.09758,0.19098,0.48002");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.35398,0.38306,0.43951,0.58448,0.98541");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07340,0.10208,0.16984,0.37216,0.94593");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.38151,0.40079,0.43931,0.52052,0.74382");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05761,0.06748,0.09758,0.19098,0.48002");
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
          values("0.60392,0.63345,0.69054,0.83547,1.23621");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07757,0.10555,0.17160,0.37261,0.94594");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.46016,0.47931,0.51768,0.59887,0.82216");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05695,0.06696,0.09737,0.19096,0.48002");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.55570,0.58523,0.64232,0.78726,1.18799");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07757,0.10555,0.17160,0.37261,0.94594");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.41684,0.43599,0.47436,0.55555,0.77885");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05695,0.06696,0.09737,0.19096,0.48002");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.62525,0.65478,0.71187,0.85680,1.25754");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07757,0.10555,0.17160,0.37261,0.94594");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.66020,0.67935,0.71772,0.79891,1.02221");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05695,0.06696,0.09737,0.19096,0.48002");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.72654,0.75607,0.81316,0.95809,1.35883");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07757,0.10555,0.17160,0.37261,0.94594");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.80924,0.82839,0.86677,0.94796,1.17125");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05695,0.06696,0.09737,0.19096,0.48002");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.35922,0.38875,0.44584,0.59077,0.99151");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07757,0.10555,0.17160,0.37261,0.94594");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.37517,0.39432,0.43270,0.51389,0.73718");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05695,0.06696,0.09737,0.19096,0.48002");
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
          values("1.13324,1.15885,1.21679,1.36142,1.76214");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.06214,1.08307,1.12606,1.21452,1.43984");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.07420,1.09981,1.15775,1.30238,1.70310");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.00310,1.02402,1.06702,1.15547,1.38080");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.94900,0.97461,1.03256,1.17718,1.57790");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.87790,0.89883,0.94182,1.03028,1.25560");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.18444,1.21005,1.26800,1.41262,1.81334");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.11334,1.13427,1.17726,1.26572,1.49105");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.68445,0.71006,0.76800,0.91263,1.31335");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.79466,0.81559,0.85858,0.94704,1.17237");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.68101,0.70662,0.76456,0.90919,1.30991");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.83712,0.85805,0.90104,0.98950,1.21482");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.88769,0.91330,0.97125,1.11587,1.51659");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.81659,0.83752,0.88051,0.96897,1.19430");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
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
          values("1.13324,1.15885,1.21679,1.36142,1.76214");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.06214,1.08307,1.12606,1.21452,1.43984");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.07420,1.09981,1.15775,1.30238,1.70310");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.00310,1.02402,1.06702,1.15547,1.38080");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.94900,0.97461,1.03256,1.17718,1.57790");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.87790,0.89883,0.94182,1.03028,1.25560");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.18444,1.21005,1.26800,1.41262,1.81334");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.11334,1.13427,1.17726,1.26572,1.49105");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.80410,0.82971,0.88765,1.03228,1.43300");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.61064,0.63157,0.67457,0.76302,0.98835");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.61055,0.63617,0.69411,0.83874,1.23945");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.45633,0.47726,0.52025,0.60871,0.83404");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "A3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.86896,0.89458,0.95252,1.09715,1.49786");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.92601,0.94694,0.98993,1.07839,1.30371");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.94905,0.97466,1.03260,1.17723,1.57795");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.07566,1.09658,1.13958,1.22803,1.45336");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.88769,0.91330,0.97125,1.11587,1.51659");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07478,0.09880,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.81659,0.83752,0.88051,0.96897,1.19430");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07809,0.11453,0.20627,0.48665");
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
          values("1.18818,1.20665,1.23948,1.31538,1.51631");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07465,0.08931,0.12052,0.21091,0.49051");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.11522,1.13351,1.16313,1.22265,1.34781");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07909,0.08667,0.10262,0.14565,0.26686");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.12914,1.14761,1.18044,1.25634,1.45727");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07465,0.08931,0.12052,0.21091,0.49051");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.05618,1.07447,1.10408,1.16361,1.28877");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07909,0.08667,0.10262,0.14565,0.26686");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.00394,1.02241,1.05524,1.13114,1.33207");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07465,0.08931,0.12052,0.21091,0.49051");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.93098,0.94927,0.97889,1.03841,1.16357");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07909,0.08667,0.10262,0.14565,0.26686");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.23939,1.25785,1.29068,1.36659,1.56751");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07465,0.08931,0.12052,0.21091,0.49051");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.16643,1.18471,1.21433,1.27385,1.39901");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07909,0.08667,0.10262,0.14565,0.26686");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.77437,0.79284,0.82567,0.90157,1.10250");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07465,0.08931,0.12052,0.21091,0.49051");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.58736,0.60564,0.63526,0.69478,0.81994");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07909,0.08667,0.10262,0.14565,0.26686");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.57786,0.59633,0.62916,0.70506,0.90599");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07465,0.08931,0.12052,0.21091,0.49051");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.43246,0.45074,0.48036,0.53988,0.66504");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07909,0.08667,0.10262,0.14565,0.26686");
        }
      }
      timing() {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.60026,0.61873,0.65156,0.72746,0.92839");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07465,0.08931,0.12052,0.21091,0.49051");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.54220,0.56049,0.59010,0.64963,0.77479");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07909,0.08667,0.10262,0.14565,0.26686");
        }
      }
      timing() {
        related_pin : "B3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.84299,0.86146,0.89429,0.97019,1.17112");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07465,0.08931,0.12052,0.21091,0.49051");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.66450,0.68279,0.71241,0.77193,0.89709");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07909,0.08667,0.10262,0.14565,0.26686");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.94264,0.96110,0.99393,1.06984,1.27076");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07465,0.08931,0.12052,0.21091,0.49051");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.86968,0.88796,0.91758,0.97710,1.10226");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07909,0.08667,0.10262,0.14565,0.26686");
        }
      }
    }
  }

}
