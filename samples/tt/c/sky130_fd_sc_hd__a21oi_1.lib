/* obtrace Liberty: cell sky130_fd_sc_hd__a21oi_1, view c, corner tt; written by obtrace.liberty.writer */
library ("obtrace_c_tt__sky130_fd_sc_hd__a21oi_1") {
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
  lu_table_template ("del_7x7_ae16d7c4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
    index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
  }
  lu_table_template ("rcv_7_c16cb1da") {
    variable_1 : input_net_transition;
    index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
  }
  output_current_template ("ccs_current") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell ("sky130_fd_sc_hd__a21oi_1") {
    /* filtering (obtrace specification, 4.2): view c: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; decoupled: each coupling capacitor between nets a and b written as a ground capacitor of the same value on a and one on b */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.1): arc A1->Y negative_unate, error 0.1036 against 0.1 */
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.0728 against 0.02771 */
    /* left out (obtrace specification, 10.1): receiver A2 fall, error 0.03461 against 0.0251 */
    /* left out (obtrace specification, 10.1): receiver A2 rise, error 0.003813 against 0.002 */
    /* left out (obtrace specification, 10.1): receiver B1 fall, error 0.05321 against 0.02741 */
    /* left out (obtrace specification, 10.1): receiver B1 rise, error 0.003716 against 0.002 */
    /* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc B1->Y negative_unate when !A1&A2 */
    /* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc B1->Y negative_unate when !A1&A2 */
    area : 5.0048;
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
    pin ("A1") {
      direction : input;
      capacitance : 0.00236304;
      rise_capacitance : 0.00244613;
      fall_capacitance : 0.00227995;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00232602,0.00232512,0.00234856,0.00238887,0.00245257,0.00253711,0.00263524");
        }
        receiver_capacitance2_rise ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00207591,0.0020788,0.00213794,0.00230719,0.00284684,0.00281766,0.00272706");
        }
      }
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00222923;
      rise_capacitance : 0.00231551;
      fall_capacitance : 0.00214295;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00233758;
      rise_capacitance : 0.00245038;
      fall_capacitance : 0.00222478;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "(!A1&!B1) | (!A2&!B1)";
      max_capacitance : 0.0741677;
      max_transition : 1.5;
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0940857,0.104298,0.127489,0.180193,0.300535,0.576533,1.21087", \
                "0.0991812,0.109478,0.132826,0.185748,0.3063,0.582441,1.21685", \
                "0.112215,0.122518,0.145929,0.199037,0.319876,0.59628,1.23086", \
                "0.141377,0.151618,0.174932,0.227986,0.348961,0.625663,1.26054", \
                "0.200351,0.21215,0.237543,0.290689,0.411427,0.68846,1.32351", \
                "0.305333,0.321841,0.356304,0.424911,0.557898,0.829734,1.46548", \
                "0.468962,0.495219,0.551148,0.65372,0.836539,1.15432,1.79119");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0337842,0.0379791,0.0471217,0.0669657,0.110719,0.209306,0.434418", \
                "0.0381002,0.0422892,0.0514292,0.0712782,0.115038,0.213631,0.438747", \
                "0.0474096,0.0514916,0.0605386,0.0803876,0.124196,0.222822,0.447958", \
                "0.064629,0.069594,0.079963,0.101017,0.144992,0.243788,0.469014", \
                "0.088693,0.0958257,0.111096,0.13931,0.19233,0.292092,0.517414", \
                "0.114082,0.125626,0.1491,0.193286,0.270361,0.398903,0.62834", \
                "0.112605,0.130996,0.167851,0.239359,0.360015,0.556642,0.867062");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.069526,0.083229,0.114638,0.186589,0.351575,0.730496,1.6016", \
                "0.069536,0.083235,0.114639,0.18659,0.351575,0.730492,1.6016", \
                "0.069559,0.083253,0.114649,0.186596,0.351582,0.730497,1.6016", \
                "0.070016,0.083533,0.11475,0.18662,0.351594,0.730503,1.60161", \
                "0.083197,0.0951036,0.122938,0.188594,0.348795,0.730634,1.60162", \
                "0.121853,0.135427,0.16572,0.227379,0.368614,0.725789,1.60173", \
                "0.20467,0.223139,0.259208,0.335674,0.474211,0.789097,1.60213");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0270185,0.03177,0.0425452,0.0671159,0.123599,0.253896,0.553977", \
                "0.0268259,0.0316198,0.0424662,0.067086,0.123594,0.253896,0.553977", \
                "0.027438,0.031992,0.042517,0.066976,0.123592,0.253898,0.553982", \
                "0.034768,0.039029,0.048535,0.070471,0.124417,0.253926,0.553989", \
                "0.0530435,0.0581841,0.0690516,0.0915607,0.13915,0.25556,0.552524", \
                "0.0895623,0.0968606,0.111796,0.140546,0.194856,0.299427,0.561819", \
                "0.154347,0.165412,0.189236,0.231839,0.305196,0.433265,0.67746");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.04445,0.06645,0.09685,0.12925,0.15325,0.23625"); values ("0.00245,0.00245,0.00287,0.00213,0.000124,0.000461"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00923696"); index_3 ("0.04595,0.12125,0.23725,0.37425,0.45825,0.71525"); values ("0.0442,0.0442,0.0418,0.031,0.00861,0.00304"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.04855,0.52425,1.27825,2.20825,2.74825,4.36825"); values ("0.0589,0.0589,0.0526,0.0378,0.0141,0.00148"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1784,0.208,0.238,0.269,0.293,0.377"); values ("0.00151,0.00213,0.00327,0.00196,0.000289,0.000289"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00923696"); index_3 ("0.182,0.264,0.379,0.516,0.6,0.857"); values ("0.0377,0.0434,0.0434,0.0294,0.0101,0.0015"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1882,0.668,1.422,2.352,2.892,4.512"); values ("0.0584,0.0584,0.0531,0.0373,0.0146,0.000979"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.487,0.552,0.602,0.645,0.676,0.758"); values ("0.000743,0.000918,0.00232,0.00145,0.000296,0.000296"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00923696"); index_3 ("0.493,0.643,0.765,0.898,0.98,1.23"); values ("0.00345,0.0409,0.0409,0.0341,0.00643,0.00554"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0778761"); index_3 ("0.508,1.065,1.797,2.697,3.227,4.887"); values ("0.0415,0.0591,0.0558,0.0377,0.0152,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.431,1.605,1.716,1.805,1.854,1.972"); values ("8.53e-05,0.000535,0.000924,0.000896,0.000206,0.000206"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00923696"); index_3 ("1.447,1.786,1.999,2.179,2.28,2.53"); values ("0.00127,0.0184,0.0285,0.0269,0.00599,0.00599"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.48,2.36,3.1,4,4.53,6.19"); values ("0.00581,0.0579,0.0558,0.0377,0.0152,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01985,0.02945,0.04055,0.05265,0.06115,0.10175"); values ("-0.00429,-0.00696,-0.00763,-0.00575,-0.000599,-0.000599"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00401472"); index_3 ("0.02065,0.03875,0.06375,0.09025,0.10635,0.16225"); values ("-0.073,-0.0867,-0.0867,-0.0769,-0.0129,-0.0104"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0140109"); index_3 ("0.02115,0.06035,0.11925,0.18425,0.22325,0.34125"); values ("-0.129,-0.129,-0.128,-0.105,-0.0248,-0.0137"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.032236"); index_3 ("0.02145,0.09955,0.21825,0.35325,0.43325,0.67125"); values ("-0.149,-0.149,-0.145,-0.113,-0.0319,-0.012"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.02215,0.19525,0.46325,0.77625,0.95725,1.49825"); values ("-0.162,-0.162,-0.152,-0.117,-0.0381,-0.00859"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1224,0.1476,0.1646,0.1788,0.1877,0.226"); values ("-0.000732,-0.00355,-0.00598,-0.00543,-0.000634,-0.000634"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00401472"); index_3 ("0.1249,0.162,0.1915,0.218,0.234,0.289"); values ("-0.016,-0.0619,-0.0851,-0.0785,-0.0118,-0.0118"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0140109"); index_3 ("0.1269,0.1878,0.247,0.312,0.35,0.469"); values ("-0.0378,-0.128,-0.128,-0.105,-0.0277,-0.0104"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.032236"); index_3 ("0.1284,0.227,0.346,0.481,0.561,0.8"); values ("-0.0891,-0.146,-0.146,-0.112,-0.0335,-0.0102"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1302,0.323,0.591,0.904,1.085,1.632"); values ("-0.134,-0.157,-0.157,-0.112,-0.0431,-0.00303"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2461,0.291,0.3202,0.342,0.353,0.395"); values ("-0.000537,-0.00187,-0.00368,-0.00375,-0.00116,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00401472"); index_3 ("0.2501,0.3156,0.36,0.394,0.413,0.47"); values ("-0.0102,-0.0339,-0.0638,-0.0638,-0.0123,-0.0105"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0140109"); index_3 ("0.2543,0.355,0.427,0.494,0.532,0.649"); values ("-0.00294,-0.0972,-0.113,-0.113,-0.0198,-0.019"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.032236"); index_3 ("0.2572,0.406,0.527,0.66,0.738,0.981"); values ("-0.0121,-0.144,-0.144,-0.118,-0.0309,-0.0121"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.2608,0.504,0.772,1.085,1.265,1.815"); values ("-0.0736,-0.157,-0.157,-0.112,-0.044,-0.00192"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.5093,0.6003,0.651,0.686,0.701,0.743"); values ("-0.000306,-0.000881,-0.00231,-0.00231,-0.00119,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00401472"); index_3 ("0.5151,0.6385,0.712,0.763,0.787,0.848"); values ("-0.00694,-0.0165,-0.0425,-0.0425,-0.0177,-0.00361"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0140109"); index_3 ("0.523,0.702,0.811,0.896,0.94,1.062"); values ("-0.00654,-0.0498,-0.089,-0.089,-0.0256,-0.0116"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.032236"); index_3 ("0.5303,0.783,0.941,1.085,1.164,1.396"); values ("0,-0.0918,-0.128,-0.113,-0.0336,-0.0114"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.53802,0.915,1.19,1.497,1.672,2.232"); values ("0,-0.149,-0.157,-0.117,-0.0433,-0.00171"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.073,1.2637,1.353,1.413,1.436,1.489"); values ("-0.000102,-0.000464,-0.00135,-0.00135,-0.000941,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00401472"); index_3 ("1.082,1.3261,1.451,1.535,1.568,1.643"); values ("-0.00294,-0.00891,-0.0258,-0.0258,-0.0175,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0140109"); index_3 ("1.095,1.434,1.613,1.74,1.795,1.933"); values ("-0.0048,-0.025,-0.0596,-0.0596,-0.0321,-0.000761"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.032236"); index_3 ("1.11,1.557,1.801,1.989,2.082,2.34"); values ("-0.00183,-0.0501,-0.0926,-0.0926,-0.0322,-0.00829"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.13,1.763,2.129,2.46,2.64,3.19"); values ("0,-0.0886,-0.141,-0.113,-0.0429,-0.003"); }
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!A1&!A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b0";
        cell_rise ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0373843,0.0451447,0.0625117,0.101425,0.189617,0.39143,0.855096", \
                "0.0417992,0.0494912,0.0668942,0.106079,0.194675,0.396815,0.860672", \
                "0.0544296,0.0618826,0.0790106,0.11808,0.206918,0.409487,0.873686", \
                "0.082798,0.091938,0.10955,0.148049,0.236564,0.439303,0.903918", \
                "0.12932,0.143253,0.172897,0.220135,0.307446,0.509593,0.974241", \
                "0.205458,0.227595,0.273287,0.350795,0.475861,0.680996,1.13719", \
                "0.33747,0.371935,0.434239,0.559002,0.754081,1.05718,1.52086");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0147092,0.016924,0.0219179,0.0330785,0.0586057,0.117179,0.25185", \
                "0.0194769,0.0217189,0.0267888,0.0380222,0.0636152,0.122229,0.256921", \
                "0.0269166,0.0305036,0.0373276,0.0493966,0.0750306,0.13369,0.26841", \
                "0.035338,0.041072,0.051973,0.070893,0.101571,0.160129,0.294824", \
                "0.0417086,0.050599,0.0699683,0.098146,0.152487,0.221662,0.355988", \
                "0.0366271,0.0516541,0.0806741,0.130964,0.202961,0.334234,0.498055", \
                "-0.011244,0.0123201,0.0570008,0.134844,0.263015,0.446359,0.74818");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0372487,0.047399,0.070643,0.123912,0.246276,0.527674,1.17504", \
                "0.0371153,0.047324,0.070617,0.12391,0.246275,0.527675,1.17504", \
                "0.037749,0.047261,0.070475,0.123903,0.246279,0.527678,1.17503", \
                "0.050002,0.057127,0.075718,0.124393,0.246302,0.52769,1.17504", \
                "0.0770092,0.0869829,0.10775,0.143457,0.246747,0.519299,1.18214", \
                "0.1229,0.139547,0.169275,0.221504,0.310054,0.533816,1.16441", \
                "0.194173,0.217673,0.267817,0.349846,0.480736,0.672581,1.19467");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0094937,0.0122385,0.0185385,0.0330697,0.0665249,0.143504,0.320626", \
                "0.0105172,0.0128593,0.018545,0.0330706,0.066525,0.143504,0.320626", \
                "0.016535,0.018877,0.023489,0.035127,0.066543,0.143512,0.32063", \
                "0.027811,0.03125,0.037921,0.050054,0.074595,0.144119,0.320652", \
                "0.0481904,0.0535805,0.0641374,0.0822853,0.113174,0.16338,0.31702", \
                "0.0847538,0.0931076,0.110075,0.137695,0.184814,0.254782,0.373871", \
                "0.151506,0.165585,0.191294,0.236888,0.307364,0.419252,0.590011");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02075,0.02855,0.04135,0.06035,0.07525,0.12425"); values ("0.00692,0.00692,0.00573,0.00279,0.000831,0.000161"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00401472"); index_3 ("0.02285,0.04695,0.08645,0.13925,0.17325,0.27725"); values ("0.06,0.06,0.0498,0.0323,0.0102,0.00232"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0212522"); index_3 ("0.02435,0.12125,0.27825,0.47925,0.59925,0.96125"); values ("0.079,0.079,0.0672,0.047,0.0168,0.00222"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.02575,0.36125,0.90425,1.58825,1.99825,3.20825"); values ("0.0836,0.0836,0.0713,0.0516,0.0167,0.00411"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0644,0.081,0.0947,0.1131,0.1276,0.1773"); values ("0.000594,0.00591,0.00591,0.00289,0.000832,0.000146"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00401472"); index_3 ("0.069,0.0997,0.139,0.1913,0.2253,0.3303"); values ("0.0366,0.0575,0.0528,0.0301,0.0124,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0212522"); index_3 ("0.0747,0.1753,0.3323,0.5333,0.6533,1.0153"); values ("0.0754,0.0767,0.0695,0.0447,0.019,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0778761"); index_3 ("0.0786,0.4163,0.9593,1.6443,2.0543,3.2643"); values ("0.083,0.083,0.0719,0.0509,0.0175,0.00338"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1219,0.1575,0.1806,0.203,0.218,0.266"); values ("0.000159,0.00287,0.00414,0.00309,0.000506,0.000506"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00401472"); index_3 ("0.1293,0.1861,0.227,0.278,0.311,0.418"); values ("0,0.0509,0.0551,0.0299,0.0126,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0212522"); index_3 ("0.141,0.262,0.419,0.62,0.74,1.102"); values ("0.0497,0.0767,0.0695,0.0447,0.019,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1507,0.504,1.047,1.732,2.142,3.352"); values ("0.0791,0.0796,0.0753,0.0475,0.0209,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.24449,0.3179,0.358,0.391,0.411,0.484"); values ("0,0.00147,0.00257,0.00234,0.00036,0.000306"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00401472"); index_3 ("0.2547,0.368,0.432,0.49,0.524,0.623"); values ("0,0.0255,0.0422,0.0325,0.00999,0.00315"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0212522"); index_3 ("0.2743,0.471,0.623,0.817,0.934,1.305"); values ("0,0.0778,0.0732,0.0451,0.019,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.2968,0.703,1.255,1.955,2.365,3.555"); values ("0.0586,0.0794,0.073,0.0472,0.0212,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.5144,0.674,0.738,0.789,0.812,0.901"); values ("0,0.000677,0.00185,0.00132,0.000645,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00401472"); index_3 ("0.5264,0.747,0.855,0.942,0.985,1.103"); values ("0,0.0131,0.027,0.0228,0.0108,0.000206"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0212522"); index_3 ("0.5572,0.922,1.116,1.317,1.438,1.782"); values ("0,0.0419,0.0764,0.0378,0.0214,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.5993,1.197,1.722,2.382,2.782,4.022"); values ("0.0113,0.0825,0.0777,0.0497,0.0203,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.117,1.472,1.573,1.654,1.685,1.777"); values ("0,0.000304,0.0013,0.0007,0.000658,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00401472"); index_3 ("1.131,1.578,1.751,1.887,1.944,2.076"); values ("0,0.00647,0.0186,0.0133,0.0105,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0212522"); index_3 ("1.173,1.844,2.157,2.41,2.54,2.87"); values ("0,0.0228,0.0505,0.0402,0.0187,0.00221"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.24541,2.25,2.81,3.47,3.86,5.11"); values ("0,0.0558,0.0944,0.0331,0.0246,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01558,0.01814,0.02175,0.02615,0.02875,0.03635"); values ("-0.0197,-0.0224,-0.0224,-0.0144,-0.00639,-6.01e-06"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00174494"); index_3 ("0.01599,0.02075,0.02725,0.03485,0.03915,0.05265"); values ("-0.118,-0.146,-0.144,-0.104,-0.0419,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00608965"); index_3 ("0.01632,0.02595,0.04125,0.05905,0.06865,0.09645"); values ("-0.228,-0.228,-0.202,-0.167,-0.0611,-0.00989"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0212522"); index_3 ("0.01658,0.04495,0.09015,0.14225,0.16925,0.24925"); values ("-0.27,-0.27,-0.238,-0.202,-0.0809,-0.00514"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.01699,0.11525,0.27225,0.45125,0.54625,0.81725"); values ("-0.285,-0.285,-0.25,-0.219,-0.0756,-0.0175"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.05246,0.061,0.0692,0.0762,0.0797,0.0903"); values ("-0.00446,-0.00818,-0.0116,-0.0116,-0.00386,-0.000728"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00174494"); index_3 ("0.0545,0.0673,0.0785,0.0881,0.0927,0.1049"); values ("-0.028,-0.0701,-0.0982,-0.0982,-0.0384,-0.00793"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00608965"); index_3 ("0.0566,0.0768,0.0937,0.1109,0.1202,0.1483"); values ("-0.0225,-0.195,-0.195,-0.188,-0.0479,-0.0223"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0212522"); index_3 ("0.0582,0.0975,0.1427,0.1943,0.2223,0.3013"); values ("-0.135,-0.254,-0.254,-0.191,-0.0823,-0.00483"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0778761"); index_3 ("0.0597,0.1673,0.3243,0.5033,0.5983,0.8693"); values ("-0.253,-0.268,-0.268,-0.202,-0.0931,-9.92e-06"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.101746,0.1198,0.134,0.1456,0.1503,0.1645"); values ("-0.000472,-0.00551,-0.0059,-0.00807,-0.00342,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00174494"); index_3 ("0.10552,0.1293,0.1485,0.164,0.1705,0.1882"); values ("-0.0116,-0.0413,-0.0569,-0.0647,-0.0319,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00608965"); index_3 ("0.11041,0.1471,0.1748,0.1972,0.207,0.233"); values ("-0.0279,-0.0916,-0.146,-0.148,-0.0759,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0212522"); index_3 ("0.1148,0.1795,0.227,0.278,0.304,0.385"); values ("0,-0.237,-0.247,-0.203,-0.0864,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1183,0.252,0.409,0.588,0.683,0.954"); values ("-0.152,-0.268,-0.268,-0.202,-0.0931,-9.92e-06"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2048,0.2471,0.2724,0.2923,0.2996,0.3163"); values ("-0.00022,-0.00233,-0.00407,-0.00407,-0.00304,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00174494"); index_3 ("0.2109,0.2623,0.2951,0.3207,0.3301,0.351"); values ("-0.00379,-0.0206,-0.0368,-0.0368,-0.028,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00608965"); index_3 ("0.2205,0.2899,0.337,0.373,0.388,0.419"); values ("-0.0149,-0.0483,-0.0913,-0.0913,-0.0548,-0.00884"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0212522"); index_3 ("0.23217,0.347,0.421,0.48,0.507,0.58"); values ("-0.0176,-0.116,-0.195,-0.195,-0.0889,-0.00547"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.24072,0.449,0.603,0.778,0.87,1.148"); values ("0,-0.269,-0.277,-0.204,-0.0933,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.425,0.5241,0.569,0.6041,0.6161,0.6409"); values ("0,-0.00109,-0.00252,-0.0021,-0.0021,-1.04e-05"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00174494"); index_3 ("0.434,0.54832,0.6055,0.649,0.664,0.694"); values ("0,-0.011,-0.022,-0.0214,-0.0194,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00608965"); index_3 ("0.45,0.5924,0.672,0.732,0.754,0.795"); values ("-0.00297,-0.0278,-0.0548,-0.0548,-0.0448,-0.00328"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0212522"); index_3 ("0.4762,0.682,0.806,0.901,0.938,1.018"); values ("-0.0101,-0.0643,-0.121,-0.121,-0.086,-9.52e-05"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.5012,0.847,1.055,1.234,1.328,1.592"); values ("0,-0.162,-0.242,-0.228,-0.0706,-0.025"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.617,0.7714,0.8315,0.8784,0.8943,0.926"); values ("0,-0.000699,-0.002,-0.00146,-0.00146,-0.000316"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00174494"); index_3 ("0.628,0.8013,0.8773,0.935,0.955,0.991"); values ("0,-0.00725,-0.0175,-0.0151,-0.0151,-0.00125"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00608965"); index_3 ("0.648,0.8573,0.961,1.039,1.066,1.116"); values ("0,-0.0209,-0.0425,-0.0418,-0.0394,-0.000111"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0212522"); index_3 ("0.684,0.972,1.131,1.252,1.297,1.387"); values ("-0.00362,-0.0495,-0.0948,-0.0948,-0.0752,-0.00133"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0778761"); index_3 ("0.7252,1.178,1.444,1.651,1.746,2.013"); values ("-0.0108,-0.113,-0.203,-0.203,-0.092,-0.00255"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.902,1.143,1.2242,1.2874,1.3089,1.352"); values ("0,-0.000448,-0.00155,-0.00102,-0.00102,-0.00035"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00174494"); index_3 ("0.914,1.1797,1.2807,1.358,1.383,1.43"); values ("0,-0.00473,-0.0139,-0.0104,-0.0104,-0.00383"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00608965"); index_3 ("0.938,1.25024,1.386,1.488,1.523,1.583"); values ("0,-0.014,-0.0344,-0.0301,-0.0301,-0.00425"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0212522"); index_3 ("0.987,1.394,1.6,1.755,1.81,1.915"); values ("-0.000217,-0.0374,-0.074,-0.074,-0.0651,-0.000513"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.051,1.663,2,2.26,2.37,2.63"); values ("-0.00379,-0.0878,-0.162,-0.162,-0.0931,-0.00392"); }
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0469577,0.0575967,0.0813937,0.134671,0.255354,0.531476,1.16584", \
                "0.0505152,0.0610602,0.0849192,0.138583,0.259833,0.536412,1.17104", \
                "0.0620976,0.0723186,0.0958316,0.149363,0.270969,0.548151,1.18325", \
                "0.091371,0.102069,0.124519,0.177375,0.298602,0.576056,1.21176", \
                "0.141373,0.157287,0.192079,0.245756,0.365739,0.64244,1.27824", \
                "0.222726,0.247407,0.298879,0.387426,0.53363,0.799584,1.4335", \
                "0.36194,0.399993,0.469602,0.609483,0.831891,1.16716,1.79854");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0147673,0.0169822,0.0219734,0.0331366,0.0586657,0.117239,0.25191", \
                "0.0196,0.0218432,0.0269113,0.0381412,0.0637372,0.122351,0.257043", \
                "0.0272186,0.0307786,0.0375596,0.0495876,0.0752186,0.133878,0.268597", \
                "0.035778,0.041505,0.052377,0.071229,0.101813,0.160363,0.295055", \
                "0.0421007,0.051011,0.0704203,0.098598,0.152867,0.221924,0.356244", \
                "0.0366864,0.0518011,0.0809698,0.131454,0.203412,0.334638,0.498328", \
                "-0.0127584,0.0110354,0.0561415,0.134612,0.263015,0.446804,0.748462");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.052892,0.0666959,0.0981198,0.169879,0.334512,0.713011,1.58369", \
                "0.0525698,0.0665,0.09806,0.169875,0.334512,0.713013,1.58369", \
                "0.051829,0.065724,0.097797,0.169861,0.334519,0.713015,1.58368", \
                "0.060873,0.071958,0.099621,0.169423,0.334537,0.713027,1.58369", \
                "0.088102,0.10253,0.126108,0.179796,0.329781,0.713083,1.58371", \
                "0.135842,0.154897,0.190678,0.25377,0.370619,0.705866,1.58379", \
                "0.209119,0.2358,0.293427,0.38917,0.547152,0.811138,1.58414");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0094985,0.0122372,0.018541,0.033071,0.0665254,0.143504,0.320626", \
                "0.0104599,0.0128168,0.0185416,0.0330726,0.066525,0.143504,0.320627", \
                "0.016342,0.0187,0.023326,0.035046,0.066538,0.143512,0.320629", \
                "0.027449,0.030886,0.037581,0.049768,0.074445,0.144094,0.320651", \
                "0.0477819,0.0531808,0.063674,0.0818632,0.112787,0.163199,0.316988", \
                "0.0845903,0.0929027,0.109812,0.137302,0.184347,0.254237,0.373776", \
                "0.15212,0.166251,0.19182,0.237173,0.307183,0.418872,0.589574");
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0695777,0.0800757,0.103746,0.157049,0.277915,0.55425,1.18877", \
                "0.0732252,0.0837452,0.10753,0.161145,0.282469,0.559206,1.19397", \
                "0.0842936,0.0947086,0.118372,0.17201,0.293693,0.570982,1.20619", \
                "0.113206,0.123355,0.146663,0.199871,0.321332,0.598916,1.23472", \
                "0.174682,0.187765,0.215798,0.267859,0.38832,0.665285,1.3012", \
                "0.275779,0.296045,0.339294,0.418228,0.555829,0.82222,1.45667", \
                "0.43758,0.469174,0.52904,0.656602,0.865557,1.18968,1.82138");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0149484,0.0171671,0.0221594,0.0333352,0.0588897,0.117522,0.252323", \
                "0.0197754,0.0220274,0.0270977,0.0383392,0.0639612,0.122634,0.257456", \
                "0.0275336,0.0310586,0.0377916,0.0497836,0.0754446,0.134162,0.26901", \
                "0.036334,0.041993,0.052774,0.071534,0.102045,0.160653,0.295469", \
                "0.0431325,0.051925,0.071122,0.099162,0.15329,0.222211,0.35668", \
                "0.0387403,0.0536306,0.0823556,0.132358,0.204226,0.335235,0.498779", \
                "-0.00750269,0.0151473,0.0594624,0.13695,0.264881,0.448214,0.749318");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0693628,0.0831316,0.114607,0.186587,0.351574,0.730499,1.60161", \
                "0.06928,0.083082,0.114591,0.186586,0.351575,0.730497,1.6016", \
                "0.068919,0.082861,0.114526,0.186587,0.351582,0.730504,1.6016", \
                "0.071823,0.084384,0.114356,0.186471,0.351597,0.73051,1.60161", \
                "0.0981505,0.110225,0.134444,0.191976,0.346247,0.730613,1.60163", \
                "0.149572,0.166094,0.200167,0.25948,0.381512,0.722291,1.60173", \
                "0.22913,0.25387,0.308175,0.400002,0.551202,0.821822,1.60201");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.013078,0.0162156,0.0231925,0.0379786,0.0715439,0.148549,0.325678", \
                "0.0140377,0.0167944,0.0231632,0.0379793,0.071544,0.14855,0.325678", \
                "0.021609,0.023507,0.0275198,0.039956,0.071556,0.148556,0.325681", \
                "0.036803,0.039217,0.044481,0.05513,0.079467,0.149129,0.325696", \
                "0.063664,0.0672433,0.074554,0.0903989,0.117858,0.168225,0.322062", \
                "0.111492,0.116593,0.128622,0.150105,0.193922,0.2596,0.37842", \
                "0.19801,0.206012,0.22292,0.259454,0.321232,0.428896,0.595972");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02255,0.04065,0.07055,0.10215,0.12625,0.21125"); values ("0.00343,0.00253,0.00289,0.00224,0,0.000572"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00401472"); index_3 ("0.02445,0.06615,0.13325,0.21025,0.26025,0.41525"); values ("0.0363,0.033,0.0316,0.0247,0.0042,0.0042"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0212522"); index_3 ("0.02625,0.16825,0.39625,0.67225,0.83725,1.32825"); values ("0.0539,0.0539,0.0468,0.0364,0.01,0.00403"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.02815,0.49425,1.24825,2.17825,2.71825,4.33825"); values ("0.0601,0.0601,0.0514,0.039,0.0129,0.0027"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1276,0.1764,0.21,0.242,0.266,0.349"); values ("0.000497,0.00172,0.00311,0.00196,0.000293,0.000293"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00401472"); index_3 ("0.1336,0.206,0.27,0.344,0.392,0.551"); values ("0.00605,0.0339,0.0339,0.0247,0.00539,0.00279"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0212522"); index_3 ("0.1449,0.313,0.534,0.802,0.962,1.472"); values ("0.0385,0.0525,0.0513,0.0343,0.0135,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.155,0.638,1.392,2.322,2.862,4.482"); values ("0.058,0.058,0.0535,0.0369,0.015,0.000592"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.36066,0.502,0.573,0.617,0.646,0.745"); values ("0.000382,0.000382,0.0019,0.00178,7.99e-05,0.000411"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00401472"); index_3 ("0.3706,0.558,0.661,0.744,0.794,0.938"); values ("0.00118,0.0142,0.0279,0.0244,0.00452,0.00452"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0212522"); index_3 ("0.3941,0.717,0.937,1.202,1.357,1.857"); values ("0,0.0474,0.0569,0.0297,0.0152,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0778761"); index_3 ("0.4268,1.023,1.777,2.707,3.247,4.867"); values ("0.0366,0.0575,0.0541,0.0363,0.0156,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.126,1.531,1.672,1.752,1.786,1.912"); values ("0.00013,0.000136,0.00101,0.00101,0.000426,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00401472"); index_3 ("1.139,1.64,1.849,1.995,2.061,2.245"); values ("0,0.00577,0.015,0.0147,0.0071,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0212522"); index_3 ("1.1801,1.932,2.29,2.59,2.75,3.21"); values ("0,0.0204,0.0438,0.0327,0.015,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.25316,2.38,3.13,4.05,4.58,6.22"); values ("0,0.0498,0.0624,0.029,0.0175,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01566,0.01845,0.02195,0.02885,0.03505,0.05185"); values ("-0.0101,-0.0286,-0.0177,-0.00582,-0.00289,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00174494"); index_3 ("0.01607,0.02085,0.02745,0.03905,0.04625,0.06725"); values ("-0.0794,-0.183,-0.102,-0.0603,-0.0269,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00608965"); index_3 ("0.01639,0.02605,0.04155,0.06405,0.07585,0.11025"); values ("-0.193,-0.26,-0.164,-0.128,-0.0574,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0212522"); index_3 ("0.01665,0.04505,0.09045,0.14725,0.17625,0.26225"); values ("-0.254,-0.285,-0.22,-0.184,-0.0801,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.01705,0.11525,0.27225,0.45625,0.55225,0.83025"); values ("-0.285,-0.285,-0.25,-0.207,-0.0852,-0.00561"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.05333,0.0615,0.0698,0.0819,0.0883,0.1038"); values ("-0.00179,-0.0114,-0.00809,-0.0053,-0.00314,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00174494"); index_3 ("0.0553,0.0676,0.0789,0.0925,0.0999,0.1196"); values ("-0.0177,-0.0844,-0.0824,-0.0562,-0.0287,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00608965"); index_3 ("0.0573,0.077,0.0941,0.116,0.1276,0.1623"); values ("-0.00614,-0.216,-0.168,-0.132,-0.0569,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0212522"); index_3 ("0.0588,0.0978,0.1432,0.2003,0.2293,0.3143"); values ("-0.106,-0.286,-0.219,-0.183,-0.081,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0778761"); index_3 ("0.0603,0.1683,0.3253,0.5093,0.6053,0.8823"); values ("-0.24,-0.28,-0.256,-0.201,-0.0911,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.10374,0.1205,0.1351,0.156,0.1636,0.1858"); values ("0,-0.00644,-0.00465,-0.0031,-0.00265,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00174494"); index_3 ("0.10748,0.1301,0.1493,0.1716,0.1804,0.205"); values ("0,-0.0555,-0.0426,-0.0419,-0.0247,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00608965"); index_3 ("0.1121,0.1476,0.1754,0.203,0.215,0.247"); values ("-0.00522,-0.118,-0.118,-0.12,-0.0619,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0212522"); index_3 ("0.1162,0.1793,0.227,0.282,0.311,0.399"); values ("0,-0.242,-0.239,-0.179,-0.08,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1194,0.252,0.409,0.593,0.689,0.967"); values ("-0.143,-0.28,-0.256,-0.201,-0.0908,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2082,0.248,0.2739,0.3098,0.3205,0.346"); values ("0,-0.00271,-0.00354,-0.000971,-0.00255,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00174494"); index_3 ("0.2145,0.2632,0.2963,0.3335,0.346,0.375"); values ("0,-0.0258,-0.0311,-0.0195,-0.0229,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00608965"); index_3 ("0.2243,0.2908,0.338,0.382,0.399,0.436"); values ("-0.000435,-0.0655,-0.0738,-0.0756,-0.0533,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0212522"); index_3 ("0.235279,0.348,0.422,0.485,0.514,0.594"); values ("-0.00774,-0.128,-0.182,-0.182,-0.0817,-0.00441"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.24323,0.449,0.604,0.784,0.878,1.161"); values ("0,-0.272,-0.27,-0.197,-0.0921,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.43,0.5242,0.5711,0.6332,0.65,0.686"); values ("0,-0.00115,-0.00231,-0.000301,-0.00185,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00174494"); index_3 ("0.44,0.54923,0.6072,0.67,0.689,0.729"); values ("0,-0.0115,-0.021,-0.009,-0.0173,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00608965"); index_3 ("0.4568,0.5925,0.673,0.746,0.771,0.82"); values ("0,-0.0323,-0.0494,-0.0407,-0.0425,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0212522"); index_3 ("0.4831,0.684,0.808,0.909,0.948,1.034"); values ("-0.00469,-0.0715,-0.114,-0.114,-0.0808,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.5063,0.851,1.056,1.237,1.331,1.612"); values ("0,-0.163,-0.248,-0.217,-0.0812,-0.00861"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.624,0.7709,0.8343,0.9159,0.938,0.981"); values ("0,-0.000735,-0.00182,-0.000165,-0.000915,-0.000915"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00174494"); index_3 ("0.635,0.8022,0.8796,0.962,0.986,1.034"); values ("0,-0.00751,-0.0168,-0.00604,-0.00874,-0.00874"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00608965"); index_3 ("0.657,0.8589,0.963,1.057,1.087,1.146"); values ("0,-0.0217,-0.0415,-0.0285,-0.0285,-0.0131"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0212522"); index_3 ("0.694,0.972,1.132,1.261,1.308,1.405"); values ("-0.000552,-0.0545,-0.089,-0.089,-0.0719,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0778761"); index_3 ("0.7327,1.18,1.446,1.657,1.754,2.023"); values ("-0.00847,-0.117,-0.199,-0.199,-0.0897,-0.00408"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.909,1.141,1.2276,1.3355,1.364,1.418"); values ("0,-0.000466,-0.00141,-9.62e-05,-0.000732,-0.000732"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00174494"); index_3 ("0.922,1.1793,1.2833,1.392,1.423,1.482"); values ("0,-0.00488,-0.0132,-0.0041,-0.00716,-0.00716"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00608965"); index_3 ("0.949,1.25045,1.388,1.51,1.549,1.619"); values ("0,-0.0145,-0.0333,-0.0206,-0.0206,-0.0159"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0212522"); index_3 ("1,1.395,1.602,1.767,1.825,1.937"); values ("0,-0.0387,-0.0721,-0.067,-0.0627,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.062,1.665,2.002,2.26,2.37,2.64"); values ("-0.00641,-0.0866,-0.163,-0.163,-0.0919,-0.00158"); }
        }
      }
    }
  }
}
