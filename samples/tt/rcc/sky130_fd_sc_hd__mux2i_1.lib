/* obtrace Liberty: cell sky130_fd_sc_hd__mux2i_1, view rcc, corner tt; written by obtrace.liberty.writer */
library ("obtrace_rcc_tt__sky130_fd_sc_hd__mux2i_1") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  /* VDD: the supply OpenSTA's ccs_ceff looks up; the cell's supply is VPWR */
  voltage_map ("VDD", 1.8);
  lu_table_template ("del_7x7_150afc85") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
    index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
  }
  output_current_template ("ccs_current") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell ("sky130_fd_sc_hd__mux2i_1") {
    /* filtering (obtrace specification, 4.2): view rcc: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; extresist tolerance 1; coupling capacitors kept between nets; no resistance extracted on diffusion, licon_diffusion, well (the model file libs.tech/combined/sky130.lib.spice gives its devices source/drain resistance); resistance by layer in this cell: li1 711.5, licon_poly 608.0, mcon 19.3, met1 1.5, poly 3726.3 ohm */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.1): arc A0->Y negative_unate, error 0.1103 against 0.1 */
    /* left out (obtrace specification, 9.1): arc A0->Y negative_unate when !A1&!S, error 0.1103 against 0.1 */
    /* left out (obtrace specification, 9.1): arc A0->Y negative_unate when A1&!S, error 0.1103 against 0.1 */
    /* left out (obtrace specification, 9.1): arc S->Y negative_unate, error 0.1102 against 0.1 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc S->Y positive_unate, error 0.003164 against 0.02813 */
    /* left out (obtrace specification, 10.1): receiver A0 fall, error 0.1325 against 0.02981 */
    /* left out (obtrace specification, 10.1): receiver A0 rise, error 0.007731 against 0.004673 */
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.133 against 0.03012 */
    /* left out (obtrace specification, 10.1): receiver A1 rise, error 0.008909 against 0.004766 */
    /* left out (obtrace specification, 10.1): receiver S fall, error 0.06526 against 0.02804 */
    /* left out (obtrace specification, 10.1): receiver S rise, error 0.008426 against 0.003824 */
    /* left out (obtrace specification, 9.2): arc A1->Y negative_unate when !A0&S, error 0.03961 against 0.00561 */
    /* left out (obtrace specification, 9.2): arc A1->Y negative_unate when A0&S, error 0.03961 against 0.00561 */
    area : 10.0096;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A0") {
      direction : input;
      capacitance : 0.00222637;
      rise_capacitance : 0.00238485;
      fall_capacitance : 0.00206789;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.0024118;
      rise_capacitance : 0.0025976;
      fall_capacitance : 0.002226;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00468715;
      rise_capacitance : 0.00490324;
      fall_capacitance : 0.00447106;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "(!A0&!A1) | (!A0&!S) | (!A1&S)";
      max_capacitance : 0.0686745;
      max_transition : 1.5;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0845457,0.0950787,0.118376,0.169809,0.284362,0.542254,1.12629", \
                "0.0879542,0.0985642,0.122081,0.173961,0.289065,0.5474,1.1317", \
                "0.0979816,0.108545,0.13209,0.184274,0.300057,0.559129,1.14396", \
                "0.125486,0.135802,0.158977,0.210829,0.326787,0.586638,1.17231", \
                "0.188538,0.201526,0.2266,0.277525,0.392286,0.6519,1.23826", \
                "0.295177,0.314019,0.354403,0.42827,0.558141,0.807394,1.39268", \
                "0.46319,0.492667,0.54886,0.668691,0.865491,1.17293,1.75567");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0331958,0.0375355,0.0468157,0.0665417,0.109193,0.203706,0.416388", \
                "0.0376432,0.0419902,0.0513092,0.0711212,0.113874,0.208461,0.421185", \
                "0.0484306,0.0525576,0.0617136,0.0815266,0.124399,0.219099,0.43191", \
                "0.06869,0.074229,0.085335,0.106063,0.148706,0.243512,0.456417", \
                "0.092583,0.101293,0.118043,0.151059,0.206129,0.30025,0.513054", \
                "0.115356,0.128422,0.154813,0.204415,0.290504,0.430804,0.6487", \
                "0.108318,0.127798,0.167793,0.244911,0.378638,0.595619,0.933507");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.075972,0.089364,0.119706,0.188437,0.344194,0.697443,1.49908", \
                "0.075962,0.089358,0.119704,0.188436,0.344194,0.697443,1.49908", \
                "0.075929,0.089345,0.119704,0.188442,0.344204,0.697444,1.49907", \
                "0.077409,0.089981,0.119392,0.188468,0.344215,0.697461,1.49908", \
                "0.103674,0.113425,0.136998,0.19297,0.339117,0.697595,1.4991", \
                "0.156296,0.171587,0.203998,0.259155,0.374607,0.690751,1.49922", \
                "0.240311,0.26365,0.314214,0.401501,0.545626,0.795331,1.49957");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0286506,0.0334243,0.0441819,0.0684319,0.123456,0.248693,0.533448", \
                "0.0284056,0.0332812,0.0441244,0.06842,0.123454,0.248694,0.533447", \
                "0.028828,0.033327,0.043751,0.068233,0.123446,0.248694,0.533449", \
                "0.039666,0.044292,0.053336,0.07334,0.124123,0.248716,0.533457", \
                "0.061681,0.0684572,0.080664,0.106055,0.148023,0.251177,0.524945", \
                "0.10241,0.112067,0.132157,0.166428,0.226883,0.323746,0.547834", \
                "0.17308,0.188399,0.219666,0.273279,0.363864,0.505839,0.73006");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02805,0.05125,0.08605,0.12025,0.14425,0.22925"); values ("0.00249,0.00217,0.00249,0.00225,0,0.000572"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0058598"); index_3 ("0.03165,0.08905,0.17825,0.27825,0.34025,0.53225"); values ("0.0368,0.0367,0.0342,0.0291,0.00494,0.00494"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.03355,0.17425,0.39625,0.65925,0.81625,1.28825"); values ("0.0513,0.0513,0.0463,0.0361,0.00988,0.00389"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.03565,0.48125,1.18825,2.04825,2.55825,4.06825"); values ("0.0583,0.0583,0.0519,0.0387,0.0122,0.00323"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1368,0.1866,0.222,0.255,0.278,0.364"); values ("0.000436,0.00173,0.00284,0.00207,0.000283,0.000283"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0058598"); index_3 ("0.1472,0.228,0.313,0.409,0.468,0.667"); values ("0.015,0.0372,0.0372,0.0287,0.00706,0.00248"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0200604"); index_3 ("0.1574,0.311,0.533,0.797,0.954,1.432"); values ("0.0452,0.0488,0.0488,0.0333,0.0127,0.000869"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1668,0.615,1.322,2.182,2.692,4.212"); values ("0.0579,0.0579,0.0522,0.0383,0.0126,0.00279"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.375,0.513,0.589,0.634,0.664,0.756"); values ("0.000451,0.000332,0.0018,0.0018,0,0.000528"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0058598"); index_3 ("0.3916,0.588,0.707,0.81,0.873,1.051"); values ("0.00159,0.0199,0.0333,0.0282,0.00533,0.00533"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0200604"); index_3 ("0.4145,0.699,0.914,1.169,1.32,1.807"); values ("0.000384,0.0504,0.0504,0.0346,0.0132,9.75e-05"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0721082"); index_3 ("0.4495,1,1.707,2.567,3.077,4.587"); values ("0.0392,0.0551,0.0551,0.0355,0.0154,5.12e-05"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.141,1.558,1.711,1.792,1.828,1.949"); values ("0.000129,0.000129,0.000929,0.00107,0.000408,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0058598"); index_3 ("1.1643,1.687,1.929,2.098,2.177,2.4"); values ("0.000644,0.00743,0.0187,0.0187,0.00798,0.000535"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.205,1.925,2.27,2.55,2.7,3.16"); values ("0,0.0201,0.0427,0.0346,0.0135,0.000623"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.2849,2.35,3.06,3.92,4.42,5.94"); values ("0,0.0487,0.0609,0.0296,0.0171,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01825,0.02675,0.03915,0.05275,0.06245,0.10555"); values ("-0.00635,-0.00635,-0.00671,-0.0052,-0.000367,-0.000761"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0058598"); index_3 ("0.02005,0.04265,0.07565,0.11125,0.13325,0.20325"); values ("-0.0908,-0.0959,-0.0959,-0.0819,-0.014,-0.0131"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.02095,0.07415,0.15525,0.24725,0.30225,0.47125"); values ("-0.136,-0.136,-0.131,-0.104,-0.0272,-0.0113"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.02185,0.18625,0.44325,0.74525,0.92325,1.46825"); values ("-0.158,-0.158,-0.145,-0.113,-0.0331,-0.00978"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0603,0.0771,0.0905,0.1033,0.1127,0.1553"); values ("-0.00182,-0.00461,-0.00748,-0.00517,-0.00057,-0.00057"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0058598"); index_3 ("0.0641,0.0939,0.1265,0.1623,0.1833,0.2543"); values ("-0.0445,-0.0971,-0.0971,-0.0797,-0.0207,-0.006"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0200604"); index_3 ("0.0664,0.1262,0.2073,0.2993,0.3543,0.5233"); values ("-0.108,-0.134,-0.134,-0.102,-0.0294,-0.00908"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0721082"); index_3 ("0.0685,0.2383,0.4953,0.7973,0.9753,1.5143"); values ("-0.153,-0.153,-0.15,-0.108,-0.0381,-0.00524"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1153,0.1459,0.1682,0.1834,0.1938,0.232"); values ("-0.00176,-0.00176,-0.0055,-0.00516,-3.43e-05,-0.00124"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0058598"); index_3 ("0.1218,0.1708,0.209,0.244,0.266,0.336"); values ("-0.0189,-0.0672,-0.0985,-0.0823,-0.0136,-0.0136"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0200604"); index_3 ("0.1264,0.208,0.289,0.381,0.436,0.605"); values ("-0.0433,-0.134,-0.134,-0.102,-0.0295,-0.00891"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1306,0.32,0.577,0.879,1.057,1.602"); values ("-0.123,-0.152,-0.152,-0.106,-0.0395,-0.00339"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.22614,0.2877,0.3256,0.347,0.358,0.431"); values ("-0.000877,-0.000877,-0.0034,-0.00417,-0.000675,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0058598"); index_3 ("0.23809,0.3271,0.389,0.434,0.458,0.523"); values ("-0.0155,-0.0319,-0.0703,-0.0703,-0.0176,-0.0116"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0200604"); index_3 ("0.2487,0.384,0.479,0.569,0.623,0.794"); values ("-0.00469,-0.102,-0.126,-0.115,-0.019,-0.019"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0721082"); index_3 ("0.258,0.514,0.767,1.063,1.235,1.785"); values ("-0.0489,-0.154,-0.154,-0.109,-0.0417,-0.000745"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.4568,0.5861,0.651,0.685,0.698,0.743"); values ("-0.000418,-0.000418,-0.00208,-0.00269,-0.00117,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0058598"); index_3 ("0.477,0.646,0.748,0.815,0.844,0.923"); values ("-0.0101,-0.0148,-0.0472,-0.0472,-0.0244,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0200604"); index_3 ("0.5006,0.746,0.898,1.013,1.071,1.229"); values ("-0.0105,-0.0483,-0.0942,-0.0942,-0.0303,-0.0108"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0721082"); index_3 ("0.5248,0.931,1.207,1.508,1.682,2.222"); values ("0,-0.128,-0.154,-0.104,-0.0436,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.656,0.8468,0.931,0.974,0.989,1.036"); values ("-0.000283,-0.000283,-0.00164,-0.00213,-0.00114,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0058598"); index_3 ("0.681,0.923,1.054,1.139,1.172,1.252"); values ("-0.00635,-0.0111,-0.0372,-0.0372,-0.0246,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0200604"); index_3 ("0.714,1.042,1.239,1.382,1.448,1.619"); values ("-0.00981,-0.0342,-0.0758,-0.0758,-0.0337,-0.00434"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0721082"); index_3 ("0.7532,1.281,1.612,1.913,2.093,2.623"); values ("0,-0.0984,-0.137,-0.122,-0.0224,-0.0217"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.948,1.2358,1.3466,1.402,1.421,1.472"); values ("-0.000188,-0.000188,-0.00127,-0.00165,-0.00102,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0058598"); index_3 ("0.979,1.3282,1.498,1.607,1.646,1.731"); values ("-0.00384,-0.00824,-0.029,-0.029,-0.0232,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.024,1.478,1.729,1.908,1.981,2.158"); values ("-0.00602,-0.0258,-0.0605,-0.0605,-0.0372,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.085,1.778,2.193,2.53,2.71,3.24"); values ("-0.00281,-0.0721,-0.116,-0.116,-0.0287,-0.0154"); }
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.121569,0.131718,0.154381,0.205012,0.318832,0.57623,1.15999", \
                "0.126033,0.136206,0.158919,0.209615,0.323473,0.580874,1.16462", \
                "0.13631,0.146522,0.169332,0.220206,0.33426,0.591775,1.17558", \
                "0.154021,0.164259,0.187154,0.238211,0.352505,0.610239,1.19416", \
                "0.176151,0.18643,0.209365,0.260679,0.375434,0.633333,1.21746", \
                "0.199246,0.209587,0.232738,0.284488,0.400649,0.662411,1.24674", \
                "0.198569,0.208609,0.230118,0.28066,0.395547,0.65399,1.24003");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0932107,0.0973517,0.10629,0.12549,0.167395,0.260994,0.472525", \
                "0.0981812,0.102323,0.111264,0.130464,0.172368,0.265965,0.477494", \
                "0.111281,0.115431,0.124385,0.143602,0.185518,0.279116,0.490652", \
                "0.142944,0.147117,0.156117,0.175408,0.217423,0.311079,0.522632", \
                "0.20487,0.209241,0.218301,0.238093,0.279069,0.372721,0.584784", \
                "0.304661,0.309446,0.31948,0.340215,0.383733,0.478415,0.687064", \
                "0.469825,0.4757,0.487491,0.510752,0.552808,0.64714,0.85987");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.076008,0.089389,0.119723,0.188449,0.344206,0.697459,1.49909", \
                "0.076003,0.089387,0.119718,0.188446,0.344203,0.697457,1.49909", \
                "0.076014,0.089397,0.119721,0.188445,0.344208,0.697451,1.49908", \
                "0.076073,0.089433,0.119763,0.188481,0.344226,0.697461,1.49908", \
                "0.076341,0.0897126,0.120039,0.188792,0.344437,0.697514,1.4991", \
                "0.0768055,0.0900137,0.12024,0.18885,0.344716,0.697911,1.49924", \
                "0.0801014,0.0928764,0.122169,0.189441,0.34478,0.698236,1.49993");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.027565,0.032215,0.042692,0.066451,0.120833,0.245399,0.52909", \
                "0.027565,0.032212,0.042691,0.066452,0.120832,0.245399,0.52909", \
                "0.02757,0.032216,0.042698,0.066465,0.120841,0.245401,0.529093", \
                "0.027631,0.032275,0.042751,0.066504,0.120887,0.245415,0.529107", \
                "0.0290477,0.0336771,0.044044,0.067529,0.121406,0.245574,0.529114", \
                "0.0334017,0.0377103,0.047565,0.0700248,0.122928,0.246415,0.52961", \
                "0.0427962,0.0472403,0.05671,0.0779956,0.127717,0.248015,0.53021");
        }
      }
    }
  }
}
