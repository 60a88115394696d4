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
  cell ("sky130_fd_sc_hd__a21oi_1") {
    /* filtering (obtrace specification, 4.2): view c: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; decoupled: each coupling capacitor between nets a and b written as a ground capacitor of the same value on a and one on b */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.1): arc A1->Y negative_unate, error 0.1036 against 0.1 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A2->Y negative_unate, error 0.04719 against 0.01351 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc B1->Y negative_unate, error 0.04795 against 0.009499 */
    /* left out (obtrace specification, 10.1): receiver A2 rise, error 0.003813 against 0.002 */
    /* left out (obtrace specification, 10.1): receiver B1 rise, error 0.003716 against 0.002 */
    /* left out for size (obtrace specification, 6.3): state B1->Y negative_unate when !A1&A2 */
    /* left out for size (obtrace specification, 6.3): state B1->Y negative_unate when !A1&!A2 */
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
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00213201,0.00213224,0.00214104,0.00215107,0.00215702,0.00216397,0.00217748");
        }
        receiver_capacitance2_rise ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00207591,0.0020788,0.00213794,0.00230719,0.00284684,0.00281766,0.00272706");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00230118,0.00231816,0.00234324,0.00238617,0.00253154,0.00293294,0.00323048");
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
      receiver_capacitance () {
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00201891,0.0020296,0.00203464,0.00203789,0.00203976,0.00204747,0.00206133");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00218103,0.00218662,0.00221294,0.00226405,0.00235885,0.00258859,0.00288894");
        }
      }
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00233758;
      rise_capacitance : 0.00245038;
      fall_capacitance : 0.00222478;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00204493,0.00205962,0.00205306,0.00207251,0.00208595,0.00209594,0.00210287");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00210796,0.00210413,0.002161,0.00227824,0.0025651,0.00314355,0.00322465");
        }
      }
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
      }
    }
  }
}
