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
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.0725 against 0.02769 */
    /* left out (obtrace specification, 10.1): receiver A2 fall, error 0.03461 against 0.0251 */
    /* left out (obtrace specification, 10.1): receiver A2 rise, error 0.003813 against 0.002 */
    /* left out (obtrace specification, 10.1): receiver B1 fall, error 0.05321 against 0.02741 */
    /* left out (obtrace specification, 10.1): receiver B1 rise, error 0.003716 against 0.002 */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&!A2, error 0.05221 against 0.004889 */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&A2, error 0.01227 against 0.004935 */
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
