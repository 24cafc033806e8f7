library (csa4_tg_tt_3v30) {
  comment : "csa4_tg: extracted timing model (OpenSTA write_timing_model) from umpa_hv_tt_3v30 and the slice's structural netlist; input transition 0.15 ns at every input, tables over output load only; no wire parasitics inside the slice; area = LEF macro SIZE";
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

  cell ("csa4_tg") {
    area : 1219.662;
    is_macro_cell : true;
    pin("A0") {
      direction : input;
      capacitance : 0.0300;
    }
    pin("B0") {
      direction : input;
      capacitance : 0.0446;
    }
    pin("A1") {
      direction : input;
      capacitance : 0.0252;
    }
    pin("B1") {
      direction : input;
      capacitance : 0.0268;
    }
    pin("A2") {
      direction : input;
      capacitance : 0.0355;
    }
    pin("B2") {
      direction : input;
      capacitance : 0.0455;
    }
    pin("A3") {
      direction : input;
      capacitance : 0.0252;
    }
    pin("B3") {
      direction : input;
      capacitance : 0.0268;
    }
    pin("C0") {
      direction : input;
      capacitance : 0.0273;
    }
    pin("S0") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.58140,0.61044,0.66688,0.81189,1.21284");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07248,0.10147,0.16971,0.37216,0.94593");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.57962,0.59778,0.63501,0.71603,0.93931");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05197,0.06304,0.09575,0.19081,0.48000");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.63070,0.65974,0.71617,0.86119,1.26214");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07248,0.10147,0.16971,0.37216,0.94593");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.57971,0.59787,0.63511,0.71612,0.93940");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05197,0.06304,0.09575,0.19081,0.48000");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.31819,0.34722,0.40366,0.54868,0.94962");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07248,0.10147,0.16971,0.37216,0.94593");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.34044,0.35860,0.39584,0.47686,0.70014");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05197,0.06304,0.09575,0.19081,0.48000");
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
          values("0.51702,0.54708,0.60507,0.75015,1.15068");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07938,0.10784,0.17370,0.37330,0.94592");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.52275,0.54084,0.57799,0.65899,0.88227");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05161,0.06275,0.09563,0.19080,0.48000");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.43599,0.46605,0.52404,0.66912,1.06965");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07938,0.10784,0.17370,0.37330,0.94592");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.42803,0.44612,0.48327,0.56427,0.78755");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05161,0.06275,0.09563,0.19080,0.48000");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.76861,0.79867,0.85666,1.00174,1.40227");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07938,0.10784,0.17370,0.37330,0.94592");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.78058,0.79867,0.83582,0.91682,1.14010");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05161,0.06275,0.09563,0.19080,0.48000");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.81786,0.84792,0.90591,1.05099,1.45152");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07938,0.10784,0.17370,0.37330,0.94592");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.78169,0.79978,0.83693,0.91793,1.14121");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05161,0.06275,0.09563,0.19080,0.48000");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.32876,0.35882,0.41682,0.56189,0.96243");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07938,0.10784,0.17370,0.37330,0.94592");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.34035,0.35843,0.39559,0.47659,0.69987");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.05161,0.06275,0.09563,0.19080,0.48000");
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
          values("1.04916,1.07478,1.13273,1.27735,1.67807");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.97800,0.99892,1.04192,1.13037,1.35570");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.96874,0.99435,1.05230,1.19693,1.59764");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.89758,0.91849,0.96149,1.04995,1.27527");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.00871,1.03433,1.09228,1.23690,1.63762");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.93755,0.95847,1.00147,1.08992,1.31525");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.13875,1.16436,1.22231,1.36694,1.76766");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.06759,1.08851,1.13150,1.21996,1.44529");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.62716,0.65278,0.71073,0.85535,1.25607");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.64701,0.66793,0.71092,0.79938,1.02471");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.64598,0.67159,0.72954,0.87417,1.27489");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.56452,0.58544,0.62843,0.71689,0.94222");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.85903,0.88464,0.94259,1.08722,1.48793");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.78787,0.80878,0.85178,0.94023,1.16556");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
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
          values("1.04916,1.07478,1.13273,1.27735,1.67807");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.97800,0.99892,1.04192,1.13037,1.35570");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.96874,0.99435,1.05230,1.19693,1.59764");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.89758,0.91849,0.96149,1.04995,1.27527");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.00871,1.03433,1.09228,1.23690,1.63762");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.93755,0.95847,1.00147,1.08992,1.31525");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.13875,1.16436,1.22231,1.36694,1.76766");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.06759,1.08851,1.13150,1.21996,1.44529");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.61890,0.64452,0.70247,0.84709,1.24781");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.60145,0.62237,0.66536,0.75382,0.97915");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.41996,0.44557,0.50352,0.64815,1.04886");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.44425,0.46517,0.50817,0.59662,0.82195");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "A3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.93714,0.96275,1.02070,1.16533,1.56604");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.92951,0.95043,0.99343,1.08188,1.30721");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "B3";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.98617,1.01178,1.06974,1.21436,1.61508");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.93536,0.95628,0.99928,1.08773,1.31306");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.85903,0.88464,0.94259,1.08722,1.48793");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07480,0.09882,0.17059,0.37423,0.94712");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.78787,0.80878,0.85178,0.94023,1.16556");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.06415,0.07808,0.11453,0.20627,0.48665");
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
          values("1.09717,1.11525,1.14630,1.22002,1.42129");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07109,0.08422,0.11449,0.20618,0.48981");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.03150,1.04963,1.07852,1.13699,1.26078");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07777,0.08511,0.10035,0.14293,0.26521");
        }
      }
      timing() {
        related_pin : "B0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.01675,1.03482,1.06588,1.13959,1.34087");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07109,0.08422,0.11449,0.20618,0.48981");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.95108,0.96920,0.99809,1.05656,1.18035");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07777,0.08511,0.10035,0.14293,0.26521");
        }
      }
      timing() {
        related_pin : "A1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.05672,1.07480,1.10585,1.17956,1.38084");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07109,0.08422,0.11449,0.20618,0.48981");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.99105,1.00918,1.03807,1.09654,1.22033");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07777,0.08511,0.10035,0.14293,0.26521");
        }
      }
      timing() {
        related_pin : "B1";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.18676,1.20484,1.23589,1.30960,1.51088");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07109,0.08422,0.11449,0.20618,0.48981");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("1.12109,1.13922,1.16810,1.22657,1.35037");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07777,0.08511,0.10035,0.14293,0.26521");
        }
      }
      timing() {
        related_pin : "A2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.59760,0.61567,0.64673,0.72044,0.92172");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07109,0.08422,0.11449,0.20618,0.48981");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.57018,0.58831,0.61719,0.67567,0.79946");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07777,0.08511,0.10035,0.14293,0.26521");
        }
      }
      timing() {
        related_pin : "B2";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.42419,0.44226,0.47332,0.54703,0.74831");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07109,0.08422,0.11449,0.20618,0.48981");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.42157,0.43970,0.46859,0.52706,0.65085");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07777,0.08511,0.10035,0.14293,0.26521");
        }
      }
      timing() {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.57804,0.59612,0.62717,0.70088,0.90216");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07109,0.08422,0.11449,0.20618,0.48981");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.56822,0.58634,0.61523,0.67370,0.79749");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07777,0.08511,0.10035,0.14293,0.26521");
        }
      }
      timing() {
        related_pin : "B3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.71370,0.73178,0.76283,0.83655,1.03782");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07109,0.08422,0.11449,0.20618,0.48981");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.68977,0.70789,0.73678,0.79525,0.91904");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07777,0.08511,0.10035,0.14293,0.26521");
        }
      }
      timing() {
        related_pin : "C0";
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.90704,0.92511,0.95616,1.02988,1.23116");
        }
        rise_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07109,0.08422,0.11449,0.20618,0.48981");
        }
        cell_fall(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.84137,0.85949,0.88838,0.94685,1.07064");
        }
        fall_transition(template_1) {
          index_1("0.00200,  0.00500,  0.01200,  0.03000,  0.08000");
          values("0.07777,0.08511,0.10035,0.14293,0.26521");
        }
      }
    }
  }

}
