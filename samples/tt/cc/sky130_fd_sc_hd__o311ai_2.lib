/* obtrace Liberty: cell sky130_fd_sc_hd__o311ai_2, view cc, corner tt; written by obtrace.liberty.writer */
library ("obtrace_cc_tt__sky130_fd_sc_hd__o311ai_2") {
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
  lu_table_template ("del_7x7_ff411b7d") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
    index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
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
  cell ("sky130_fd_sc_hd__o311ai_2") {
    /* filtering (obtrace specification, 4.2): view cc: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; coupling capacitors kept between nets */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.1): arc A1->Y negative_unate, error 0.148 against 0.1 */
    /* left out (obtrace specification, 9.1): arc A2->Y negative_unate, error 0.1278 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate, error 0.147 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when !A1&!A2&A3&C1, error 0.147 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when !A1&A2&!A3&C1, error 0.147 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when !A1&A2&A3&C1, error 0.147 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when A1&!A2&A3&C1, error 0.147 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when A1&A2&!A3&C1, error 0.147 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when A1&A2&A3&C1, error 0.147 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate, error 0.1461 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when !A1&!A2&A3&B1, error 0.1461 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when !A1&A2&!A3&B1, error 0.1461 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when !A1&A2&A3&B1, error 0.1461 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when A1&!A2&A3&B1, error 0.1461 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when A1&A2&!A3&B1, error 0.1461 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when A1&A2&A3&B1, error 0.1461 against 0.1 */
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.02737 against 0.02511 */
    /* left out (obtrace specification, 10.1): receiver A1 rise, error 0.003404 against 0.002494 */
    /* left out (obtrace specification, 10.1): receiver A2 rise, error 0.00351 against 0.002507 */
    /* left out (obtrace specification, 10.1): receiver A3 rise, error 0.003609 against 0.002536 */
    /* left out (obtrace specification, 10.1): receiver B1 fall, error 0.05509 against 0.02772 */
    /* left out (obtrace specification, 10.1): receiver B1 rise, error 0.004264 against 0.002614 */
    /* left out (obtrace specification, 10.1): receiver C1 fall, error 0.005976 against 0.003324 */
    /* left out (obtrace specification, 10.1): receiver C1 rise, error 0.009347 against 0.003457 */
    area : 16.2656;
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
      capacitance : 0.00436506;
      rise_capacitance : 0.00449592;
      fall_capacitance : 0.00423419;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00420895;
      rise_capacitance : 0.00450347;
      fall_capacitance : 0.00391443;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00374291,0.00381037,0.00386288,0.00389956,0.003924,0.00395613,0.00400857");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00386604,0.00391153,0.0039664,0.00407574,0.0041849,0.00442096,0.00497858");
        }
      }
    }
    pin ("A3") {
      direction : input;
      capacitance : 0.00423639;
      rise_capacitance : 0.00471713;
      fall_capacitance : 0.00375565;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00384711,0.0039014,0.00393944,0.00395566,0.0039845,0.00400191,0.0040162");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00393634,0.00389951,0.00381848,0.00381996,0.0039202,0.00427409,0.00523753");
        }
      }
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00462516;
      rise_capacitance : 0.00482033;
      fall_capacitance : 0.00443;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C1") {
      direction : input;
      capacitance : 0.00474268;
      rise_capacitance : 0.00486013;
      fall_capacitance : 0.00462524;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "(!A1&!A2&!A3) | !B1 | !C1";
      max_capacitance : 0.0824074;
      max_transition : 1.5;
      timing () {
        related_pin : "A3";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.165713,0.174072,0.193421,0.237952,0.340209,0.576109,1.12412", \
                "0.168481,0.176898,0.19636,0.241067,0.34354,0.579623,1.12775", \
                "0.177472,0.185944,0.205541,0.250535,0.353481,0.590054,1.13851", \
                "0.202425,0.210876,0.230464,0.275514,0.378723,0.615848,1.16497", \
                "0.265516,0.273872,0.29336,0.337903,0.4406,0.67757,1.22702", \
                "0.409245,0.419597,0.442735,0.49263,0.596113,0.82416,1.3726", \
                "0.635781,0.651305,0.684548,0.761207,0.908255,1.17105,1.71546");
        }
        cell_fall ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0509377,0.0535707,0.0596797,0.0738287,0.106668,0.183227,0.362237", \
                "0.0557972,0.0584842,0.0646922,0.0789912,0.111995,0.188679,0.36776", \
                "0.0652036,0.0679566,0.0742986,0.0888106,0.122067,0.198973,0.378189", \
                "0.081086,0.084164,0.091128,0.106498,0.140177,0.217435,0.396902", \
                "0.102935,0.106912,0.11619,0.134572,0.175155,0.254798,0.4345", \
                "0.125396,0.13186,0.145961,0.17487,0.22981,0.3283,0.518498", \
                "0.112395,0.122888,0.14545,0.192729,0.279326,0.432844,0.67457");
        }
        rise_transition ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.168147,0.178887,0.203943,0.26225,0.397907,0.714017,1.45201", \
                "0.168138,0.178881,0.203939,0.262248,0.397908,0.714017,1.45201", \
                "0.16813,0.178869,0.203921,0.262226,0.397914,0.714026,1.45201", \
                "0.167885,0.178692,0.203844,0.262232,0.397916,0.714024,1.45203", \
                "0.172139,0.181019,0.203268,0.258891,0.395161,0.714412,1.45204", \
                "0.223721,0.234031,0.254711,0.301891,0.415035,0.708223,1.45209", \
                "0.326024,0.33955,0.374399,0.438966,0.56047,0.80336,1.45461");
        }
        fall_transition ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0316443,0.0350881,0.0431347,0.061958,0.105948,0.208803,0.449504", \
                "0.031655,0.0350986,0.043139,0.061963,0.105951,0.208803,0.449504", \
                "0.031775,0.0351908,0.0432,0.061993,0.105959,0.208809,0.449507", \
                "0.035883,0.038999,0.046307,0.063996,0.106617,0.208831,0.44952", \
                "0.049363,0.0525991,0.06012,0.077554,0.11739,0.212377,0.446651", \
                "0.0840196,0.0877484,0.0963561,0.115736,0.156406,0.246703,0.463824", \
                "0.15444,0.160143,0.17304,0.198562,0.248983,0.34672,0.55721");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02385,0.08245,0.16525,0.23925,0.29325,0.50425"); values ("0.00108,0.000767,0.00119,0.001,0,0.00023"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0150303"); index_3 ("0.02675,0.15425,0.34725,0.54925,0.67525,1.08825"); values ("0.0428,0.0421,0.0421,0.0383,0.00464,0.00715"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.02955,0.50425,1.20825,2.02825,2.50825,3.93825"); values ("0.0649,0.0664,0.0664,0.0476,0.0173,0.0023"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.3681,0.578,0.684,0.758,0.812,1.013"); values ("0.000257,0.000257,0.00127,0.000918,8.18e-05,0.00016"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0150303"); index_3 ("0.3864,0.671,0.869,1.074,1.202,1.587"); values ("0,0.038,0.044,0.0352,0.00705,0.0056"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0865278"); index_3 ("0.4215,0.967,1.657,2.457,2.927,4.447"); values ("0.0465,0.0677,0.0677,0.0491,0.0172,0.00126"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.113,1.671,1.891,2,2.061,2.39"); values ("0.000132,6.15e-05,0.000675,0.000811,7.39e-05,7.39e-05"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0150303"); index_3 ("1.144,1.849,2.171,2.4,2.53,2.92"); values ("0.000444,0.0149,0.0355,0.0354,0.00624,0.00624"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.2241,2.37,3.06,3.85,4.31,5.77"); values ("0,0.0544,0.0811,0.0372,0.0219,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.03705,0.04655,0.05845,0.07565,0.08855,0.13125"); values ("-0.00413,-0.00724,-0.00637,-0.00305,-0.00114,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00641901"); index_3 ("0.03755,0.05505,0.08175,0.11725,0.14025,0.21325"); values ("-0.128,-0.136,-0.123,-0.072,-0.0285,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0229995"); index_3 ("0.03805,0.07705,0.14225,0.22425,0.27525,0.43225"); values ("-0.212,-0.212,-0.169,-0.134,-0.0281,-0.0194"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.03865,0.16925,0.38125,0.64025,0.79625,1.27825"); values ("-0.239,-0.239,-0.202,-0.159,-0.0412,-0.017"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1542,0.169,0.1834,0.202,0.216,0.257"); values ("-0.00167,-0.00563,-0.00563,-0.00308,-0.000772,-0.000413"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00641901"); index_3 ("0.157,0.1826,0.211,0.246,0.269,0.34"); values ("-0.0585,-0.122,-0.122,-0.076,-0.0245,-0.00484"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0229995"); index_3 ("0.1593,0.21,0.275,0.357,0.408,0.56"); values ("-0.134,-0.193,-0.19,-0.113,-0.049,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0865278"); index_3 ("0.1615,0.292,0.504,0.763,0.919,1.402"); values ("-0.239,-0.239,-0.202,-0.159,-0.041,-0.0171"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.4121,0.4435,0.471,0.505,0.525,0.58"); values ("-0.000494,-0.00295,-0.00295,-0.00182,-0.000881,-2.89e-06"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00641901"); index_3 ("0.4173,0.468,0.513,0.561,0.589,0.67"); values ("-0.0141,-0.077,-0.077,-0.0674,-0.0151,-0.0105"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0229995"); index_3 ("0.4245,0.516,0.596,0.683,0.734,0.885"); values ("-0.0257,-0.155,-0.155,-0.13,-0.0321,-0.0173"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0865278"); index_3 ("0.4318,0.617,0.83,1.086,1.24,1.727"); values ("-0.117,-0.219,-0.219,-0.146,-0.0566,-0.000967"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.8378,0.8966,0.945,1.008,1.037,1.106"); values ("0,-0.00184,-0.00151,-0.00106,-0.000733,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00641901"); index_3 ("0.844,0.937,1.013,1.088,1.125,1.217"); values ("-0.00469,-0.045,-0.0462,-0.0462,-0.0162,-0.00637"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0229995"); index_3 ("0.8549,1.013,1.134,1.245,1.306,1.472"); values ("-0.0113,-0.0934,-0.112,-0.112,-0.0238,-0.021"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0865278"); index_3 ("0.8722,1.189,1.439,1.706,1.863,2.323"); values ("-0.00975,-0.187,-0.187,-0.163,-0.0353,-0.0256"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.2078,1.2906,1.356,1.443,1.48,1.562"); values ("0,-0.0013,-0.00117,-0.000689,-0.000648,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00641901"); index_3 ("1.2147,1.3377,1.438,1.537,1.58,1.691"); values ("-0.00347,-0.0341,-0.035,-0.035,-0.0187,-8.8e-06"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0229995"); index_3 ("1.2271,1.442,1.598,1.733,1.801,1.978"); values ("-0.00983,-0.0672,-0.092,-0.092,-0.0298,-0.0123"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.25116,1.653,1.942,2.229,2.39,2.86"); values ("0,-0.155,-0.168,-0.157,-0.0362,-0.0235"); }
        }
      }
    }
  }
}
