/* obtrace Liberty: cell sky130_fd_sc_hd__xnor2_1, view cc, corner tt; written by obtrace.liberty.writer */
library ("obtrace_cc_tt__sky130_fd_sc_hd__xnor2_1") {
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
  lu_table_template ("del_7x7_209e80e6") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
    index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
  }
  cell ("sky130_fd_sc_hd__xnor2_1") {
    /* filtering (obtrace specification, 4.2): view cc: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; coupling capacitors kept between nets */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 10.1): receiver A fall, error 0.04127 against 0.02617 */
    /* left out (obtrace specification, 10.1): receiver A rise, error 0.002665 against 0.002497 */
    /* left out (obtrace specification, 10.1): receiver B fall, error 0.00415 against 0.003456 */
    /* left out (obtrace specification, 10.1): receiver B rise, error 0.00322 against 0.002263 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A->Y positive_unate, error 0.2268 against 0.00644 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc B->Y negative_unate, error 0.00823 against 0.002307 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc B->Y positive_unate, error 0.1626 against 0.002808 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A->Y negative_unate, error 0.0004552 against 0.003387, timed from NLDM */
    area : 8.7584;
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
    pin ("A") {
      direction : input;
      capacitance : 0.00437493;
      rise_capacitance : 0.0044741;
      fall_capacitance : 0.00427576;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00468978;
      rise_capacitance : 0.00456273;
      fall_capacitance : 0.00481682;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "(!A&!B) | (A&B)";
      max_capacitance : 0.0695901;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0941197,0.104321,0.127144,0.178197,0.293068,0.553038,1.14364", \
                "0.0990142,0.109312,0.13231,0.183606,0.298705,0.558831,1.14952", \
                "0.111238,0.121548,0.144618,0.196119,0.311517,0.571966,1.16284", \
                "0.138433,0.148683,0.171658,0.223109,0.338652,0.599411,1.19062", \
                "0.195859,0.20765,0.232813,0.284479,0.399735,0.660658,1.25222", \
                "0.300296,0.316551,0.35026,0.416951,0.545475,0.801544,1.39357", \
                "0.469415,0.494567,0.54787,0.6465,0.821385,1.12581,1.71933");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0363757,0.0402748,0.0488037,0.0674267,0.108576,0.200926,0.410116", \
                "0.0413292,0.0452602,0.0538382,0.0725132,0.11369,0.206048,0.415241", \
                "0.0508946,0.0548416,0.0634696,0.0822396,0.1235,0.215903,0.425127", \
                "0.067571,0.072348,0.082294,0.102414,0.14406,0.236711,0.446066", \
                "0.0905348,0.097417,0.112297,0.139277,0.190565,0.284613,0.494234", \
                "0.113451,0.124915,0.148022,0.191221,0.266051,0.389545,0.604722", \
                "0.105302,0.123969,0.160648,0.231498,0.348592,0.542619,0.834369");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.076173,0.08952,0.119869,0.18886,0.345702,0.702257,1.5132", \
                "0.076169,0.089518,0.119868,0.18886,0.345703,0.702253,1.5132", \
                "0.076172,0.089523,0.119874,0.188867,0.345698,0.702265,1.5132", \
                "0.076664,0.089606,0.119855,0.188897,0.345712,0.702265,1.51321", \
                "0.091606,0.103086,0.129921,0.191968,0.342676,0.702423,1.51321", \
                "0.132757,0.145899,0.174736,0.23296,0.365784,0.699482,1.5133", \
                "0.216712,0.234119,0.267831,0.341436,0.473525,0.768142,1.5136");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0243206,0.0290683,0.0397256,0.06365,0.117694,0.240466,0.519776", \
                "0.024421,0.029186,0.039847,0.063743,0.117736,0.240471,0.519776", \
                "0.024959,0.029565,0.039995,0.063786,0.117761,0.240473,0.519779", \
                "0.031301,0.035728,0.045389,0.066984,0.118594,0.240496,0.519789", \
                "0.0485631,0.053721,0.0649883,0.0870625,0.133281,0.242683,0.517503", \
                "0.083896,0.0915443,0.106729,0.13519,0.187987,0.287476,0.529782", \
                "0.149939,0.16073,0.183981,0.225884,0.297014,0.419709,0.64867");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0770777,0.0829257,0.0952247,0.121024,0.177106,0.303303,0.590276", \
                "0.0812772,0.0871242,0.0994242,0.125258,0.181397,0.307634,0.594663", \
                "0.0899516,0.0957546,0.108007,0.133865,0.190169,0.316557,0.603646", \
                "0.108363,0.1142,0.126476,0.152431,0.209036,0.33575,0.623012", \
                "0.137021,0.14317,0.156071,0.182354,0.239527,0.366648,0.654004", \
                "0.172573,0.179594,0.193552,0.221251,0.275836,0.402487,0.691468", \
                "0.18806,0.197194,0.213263,0.241973,0.300087,0.42729,0.716153");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0870367,0.0919347,0.101914,0.121933,0.163678,0.255971,0.465014", \
                "0.0925422,0.0974392,0.107421,0.127447,0.1692,0.261495,0.470536", \
                "0.105877,0.110759,0.120722,0.140743,0.182517,0.274836,0.48389", \
                "0.137646,0.142494,0.152423,0.172468,0.214348,0.306781,0.515903", \
                "0.205126,0.210389,0.220719,0.241183,0.282065,0.374655,0.583731", \
                "0.315358,0.321846,0.334231,0.357068,0.401225,0.493222,0.700064", \
                "0.492796,0.501783,0.518671,0.546738,0.591573,0.6836,0.89326");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.028209,0.034457,0.048858,0.082455,0.160648,0.340185,0.749351", \
                "0.028216,0.034476,0.04888,0.082488,0.160712,0.340299,0.749539", \
                "0.02826,0.034522,0.048927,0.082515,0.160724,0.340319,0.749574", \
                "0.029026,0.03518,0.04937,0.082696,0.160762,0.340333,0.749585", \
                "0.03166,0.037683,0.0514488,0.084245,0.161553,0.340566,0.749599", \
                "0.0382536,0.043763,0.0564732,0.0870313,0.162165,0.34144,0.75026", \
                "0.0527631,0.0583207,0.07001,0.0968795,0.166725,0.34217,0.75105");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.023443,0.027992,0.038032,0.060584,0.112797,0.234415,0.513362", \
                "0.023453,0.027986,0.038036,0.060582,0.112797,0.234415,0.513362", \
                "0.023469,0.028016,0.038063,0.060614,0.112806,0.234418,0.513365", \
                "0.023624,0.028169,0.0382,0.060701,0.112858,0.234432,0.513377", \
                "0.026816,0.031129,0.040758,0.0624881,0.113694,0.234621,0.513339", \
                "0.0361066,0.0402746,0.048859,0.0688817,0.117332,0.236289,0.51409", \
                "0.0517547,0.0565166,0.0658243,0.08437,0.12818,0.240346,0.51561");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0812957,0.0916157,0.114606,0.165833,0.280833,0.54088,1.13152", \
                "0.0845272,0.0949892,0.118246,0.169857,0.285228,0.54553,1.13631", \
                "0.0953146,0.105748,0.129053,0.180915,0.296717,0.557483,1.14854", \
                "0.124009,0.134277,0.157292,0.208903,0.324766,0.585905,1.17741", \
                "0.187797,0.200731,0.225906,0.276917,0.391875,0.652742,1.24448", \
                "0.29584,0.314661,0.354781,0.428623,0.558828,0.809834,1.40051", \
                "0.46617,0.495464,0.5513,0.671,0.868032,1.17696,1.76521");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0295636,0.0332778,0.0415017,0.0597617,0.100581,0.192639,0.401598", \
                "0.0345612,0.0384242,0.0468682,0.0653642,0.106342,0.198465,0.407452", \
                "0.0437496,0.0477966,0.0564386,0.0752146,0.116456,0.208735,0.417796", \
                "0.057223,0.062662,0.073567,0.094694,0.136743,0.229516,0.438819", \
                "0.0727116,0.0809515,0.0983663,0.128305,0.182171,0.277009,0.486752", \
                "0.0818045,0.0960968,0.123794,0.170908,0.248848,0.380427,0.596678", \
                "0.0489814,0.0725085,0.115765,0.200092,0.324348,0.52717,0.826043");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.076038,0.089431,0.119831,0.188856,0.345704,0.702258,1.5132", \
                "0.076005,0.089407,0.119824,0.188855,0.345703,0.702257,1.5132", \
                "0.075863,0.089323,0.119793,0.188858,0.345698,0.702269,1.51321", \
                "0.077631,0.090109,0.119433,0.188802,0.345719,0.702261,1.51321", \
                "0.10346,0.113475,0.137346,0.193631,0.340628,0.702426,1.51322", \
                "0.155971,0.171696,0.20375,0.259482,0.376179,0.695558,1.51334", \
                "0.239065,0.26256,0.313983,0.401241,0.545794,0.799403,1.51384");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0176724,0.0224571,0.033247,0.0573993,0.111585,0.234264,0.513363", \
                "0.0178991,0.0227193,0.033523,0.057634,0.111701,0.234287,0.513366", \
                "0.019144,0.023573,0.033897,0.057748,0.111814,0.234337,0.513379", \
                "0.026623,0.031015,0.040589,0.061554,0.112787,0.234478,0.513431", \
                "0.0442433,0.0497343,0.0610031,0.0832459,0.128694,0.236916,0.511188", \
                "0.0796136,0.0871839,0.103407,0.132108,0.184569,0.282891,0.523985", \
                "0.148895,0.15972,0.181998,0.224037,0.294665,0.416355,0.64442");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0760257,0.0818767,0.0941547,0.119824,0.175606,0.301488,0.588303", \
                "0.0799222,0.0857612,0.0980272,0.123735,0.179606,0.305524,0.592322", \
                "0.0896166,0.0953796,0.107546,0.133271,0.189395,0.31555,0.602432", \
                "0.110742,0.116574,0.128803,0.154661,0.211181,0.337816,0.624959", \
                "0.139433,0.14545,0.15836,0.184471,0.242284,0.3694,0.656708", \
                "0.172812,0.17979,0.193545,0.220875,0.275237,0.402408,0.692566", \
                "0.183579,0.192792,0.209166,0.236736,0.294334,0.42152,0.71076");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0887407,0.0928877,0.101663,0.120185,0.160557,0.251869,0.460338", \
                "0.0933662,0.0975172,0.106307,0.124862,0.165269,0.2566,0.465073", \
                "0.10567,0.109844,0.118692,0.137348,0.177853,0.269219,0.477694", \
                "0.136208,0.140488,0.149539,0.168495,0.209283,0.300791,0.50928", \
                "0.198003,0.202957,0.212601,0.232902,0.273081,0.364713,0.573242", \
                "0.297536,0.303626,0.315553,0.33805,0.382012,0.474838,0.680754", \
                "0.45829,0.466794,0.483424,0.511445,0.557225,0.64941,0.85887");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.028224,0.034479,0.048893,0.082513,0.160734,0.340321,0.749574", \
                "0.028228,0.034485,0.048899,0.082513,0.160733,0.340321,0.749578", \
                "0.028281,0.03455,0.048966,0.08254,0.160737,0.340323,0.749581", \
                "0.029535,0.035653,0.049683,0.082823,0.1608,0.340337,0.74958", \
                "0.032134,0.03811,0.0517494,0.0848617,0.162359,0.34095,0.749619", \
                "0.0399315,0.044929,0.0569913,0.0871743,0.162556,0.342641,0.751126", \
                "0.0556416,0.0609932,0.0718,0.0973508,0.166496,0.342515,0.75234");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.028445,0.033161,0.04349,0.066404,0.118871,0.240632,0.519777", \
                "0.028484,0.033188,0.043511,0.066412,0.118872,0.240632,0.519777", \
                "0.0286,0.033296,0.043594,0.066455,0.11888,0.240631,0.519781", \
                "0.029091,0.033718,0.0439,0.066601,0.118942,0.240656,0.519787", \
                "0.0303039,0.0349586,0.0451774,0.0677818,0.119737,0.240943,0.519861", \
                "0.0366105,0.041198,0.0509229,0.071865,0.120912,0.240732,0.51965", \
                "0.0505163,0.0560285,0.0667605,0.08671,0.130854,0.242767,0.51925");
        }
      }
    }
  }
}
