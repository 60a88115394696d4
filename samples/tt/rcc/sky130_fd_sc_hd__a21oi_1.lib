/* obtrace Liberty: cell sky130_fd_sc_hd__a21oi_1, view rcc, corner tt; written by obtrace.liberty.writer */
library ("obtrace_rcc_tt__sky130_fd_sc_hd__a21oi_1") {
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
    /* filtering (obtrace specification, 4.2): view rcc: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; extresist tolerance 1; coupling capacitors kept between nets; no resistance extracted on diffusion, licon_diffusion, well (the model file libs.tech/combined/sky130.lib.spice gives its devices source/drain resistance); resistance by layer in this cell: li1 196.3, licon_poly 456.1, mcon 15.4, met1 0.5, poly 1187.0 ohm */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.1): arc A1->Y negative_unate, error 0.1062 against 0.1 */
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.09 against 0.02932 */
    /* left out (obtrace specification, 10.1): receiver A2 fall, error 0.04188 against 0.02587 */
    /* left out (obtrace specification, 10.1): receiver A2 rise, error 0.003824 against 0.002 */
    /* left out (obtrace specification, 10.1): receiver B1 fall, error 0.05328 against 0.02835 */
    /* left out (obtrace specification, 10.1): receiver B1 rise, error 0.007341 against 0.002115 */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&!A2, error 0.008777 against 0.002384 */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&A2, error 0.01806 against 0.003311 */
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
      capacitance : 0.00242891;
      rise_capacitance : 0.00253859;
      fall_capacitance : 0.00231924;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.0022999,0.00236275,0.00232781,0.00238193,0.00246339,0.00257958,0.00273393");
        }
        receiver_capacitance2_rise ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00217082,0.00207036,0.00222125,0.00248153,0.00318263,0.00312951,0.00298506");
        }
      }
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00224823;
      rise_capacitance : 0.0023325;
      fall_capacitance : 0.00216397;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00242505;
      rise_capacitance : 0.00255941;
      fall_capacitance : 0.00229069;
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
          values ("0.0939097,0.104182,0.127511,0.180534,0.301638,0.579349,1.21767", \
                "0.0989402,0.109301,0.132794,0.186044,0.307362,0.585218,1.22361", \
                "0.111941,0.122312,0.145874,0.199321,0.320923,0.599072,1.23763", \
                "0.141156,0.151465,0.174928,0.228325,0.350081,0.628537,1.26741", \
                "0.19981,0.211702,0.237426,0.290946,0.412481,0.691285,1.3304", \
                "0.304208,0.320835,0.35557,0.424743,0.558499,0.832344,1.47212", \
                "0.467081,0.493585,0.549828,0.653068,0.83691,1.15643,1.79737");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0347164,0.0389261,0.0481097,0.0680757,0.112171,0.211647,0.438871", \
                "0.0389802,0.0431852,0.0523722,0.0723472,0.116453,0.215936,0.443165", \
                "0.0481796,0.0523036,0.0614196,0.0814116,0.125573,0.225084,0.452344", \
                "0.065147,0.070172,0.080658,0.101935,0.146318,0.24601,0.473359", \
                "0.0888141,0.0960523,0.111507,0.140047,0.193544,0.294254,0.521712", \
                "0.113429,0.125164,0.148968,0.193687,0.271483,0.401019,0.632555", \
                "0.110567,0.12933,0.166818,0.239082,0.361161,0.558931,0.871871");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.068918,0.082691,0.114274,0.186651,0.35266,0.733921,1.61045", \
                "0.068929,0.082698,0.114276,0.186652,0.352661,0.733926,1.61045", \
                "0.068959,0.082714,0.114282,0.186659,0.352658,0.733928,1.61044", \
                "0.069466,0.083028,0.1144,0.186683,0.352676,0.733929,1.61045", \
                "0.082739,0.0947265,0.122861,0.1888,0.34992,0.734047,1.61047", \
                "0.120336,0.134455,0.16491,0.227569,0.369779,0.729219,1.61057", \
                "0.20153,0.220332,0.257426,0.334729,0.474809,0.792266,1.6108");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0267983,0.0315902,0.0424874,0.0673743,0.12465,0.256815,0.561184", \
                "0.0266198,0.0314607,0.042417,0.067348,0.124647,0.256815,0.561183", \
                "0.027287,0.031888,0.042518,0.067262,0.124648,0.256812,0.561185", \
                "0.034545,0.038882,0.048546,0.070812,0.125498,0.256844,0.561193", \
                "0.0527127,0.0579158,0.0690004,0.0917993,0.140187,0.258443,0.560265", \
                "0.0891023,0.0965228,0.111667,0.140801,0.19582,0.301892,0.568808", \
                "0.153689,0.164984,0.189198,0.232148,0.306282,0.435945,0.68375");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.04425,0.06645,0.09655,0.12825,0.15225,0.23425"); values ("0.00243,0.00243,0.00295,0.00216,8.92e-05,0.000503"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00923696"); index_3 ("0.04595,0.12125,0.23725,0.37425,0.45825,0.71625"); values ("0.0442,0.0442,0.0418,0.031,0.00861,0.00299"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.04865,0.51925,1.27825,2.20825,2.75825,4.38825"); values ("0.0596,0.0596,0.0512,0.0392,0.0118,0.0037"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1775,0.207,0.238,0.269,0.293,0.375"); values ("0.00171,0.00195,0.00327,0.00195,0.000296,0.000296"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00923696"); index_3 ("0.1816,0.263,0.379,0.516,0.6,0.858"); values ("0.0387,0.043,0.043,0.0298,0.00977,0.00183"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1882,0.663,1.422,2.352,2.902,4.532"); values ("0.059,0.059,0.0518,0.0387,0.0123,0.00318"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.485,0.551,0.601,0.644,0.674,0.756"); values ("0.00066,0.000976,0.00226,0.0015,0.000296,0.000296"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00923696"); index_3 ("0.491,0.643,0.766,0.899,0.981,1.231"); values ("0.0032,0.0406,0.0406,0.0345,0.0061,0.00587"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0778761"); index_3 ("0.507,1.061,1.797,2.697,3.227,4.907"); values ("0.0425,0.0587,0.0556,0.0379,0.015,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.43,1.605,1.714,1.802,1.85,1.966"); values ("5.63e-05,0.000561,0.000925,0.000916,0.000209,0.000209"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00923696"); index_3 ("1.444,1.786,1.999,2.179,2.28,2.53"); values ("0.00109,0.0184,0.0285,0.0269,0.00599,0.00599"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.477,2.37,3.11,4.02,4.55,6.21"); values ("0.00386,0.0589,0.0547,0.0377,0.0152,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02085,0.03045,0.04145,0.05345,0.06165,0.09985"); values ("-0.00407,-0.00718,-0.00755,-0.00595,-0.000636,-0.000636"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00401472"); index_3 ("0.02165,0.03985,0.06475,0.09125,0.10745,0.16325"); values ("-0.0718,-0.0871,-0.0871,-0.0766,-0.0127,-0.0106"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0140109"); index_3 ("0.02225,0.06125,0.12025,0.18625,0.22525,0.34625"); values ("-0.129,-0.129,-0.127,-0.102,-0.0272,-0.0103"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.032236"); index_3 ("0.02255,0.10075,0.22025,0.35825,0.43925,0.68525"); values ("-0.148,-0.148,-0.143,-0.109,-0.0339,-0.00853"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.02325,0.19725,0.46725,0.78525,0.97225,1.53825"); values ("-0.161,-0.161,-0.15,-0.114,-0.0358,-0.00876"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1236,0.1482,0.1651,0.1792,0.1881,0.224"); values ("-0.000903,-0.00349,-0.0061,-0.00539,-0.000677,-0.000677"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00401472"); index_3 ("0.1263,0.1628,0.1923,0.219,0.236,0.29"); values ("-0.0216,-0.0576,-0.0894,-0.073,-0.012,-0.012"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0140109"); index_3 ("0.1284,0.1896,0.249,0.315,0.354,0.474"); values ("-0.0375,-0.127,-0.127,-0.102,-0.0274,-0.0104"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.032236"); index_3 ("0.1298,0.229,0.348,0.486,0.567,0.814"); values ("-0.0877,-0.146,-0.146,-0.106,-0.0373,-0.00501"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1317,0.325,0.595,0.913,1.1,1.662"); values ("-0.134,-0.156,-0.156,-0.109,-0.0412,-0.00371"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2473,0.2913,0.3203,0.342,0.353,0.393"); values ("-0.000601,-0.00185,-0.00373,-0.00373,-0.00118,-3.86e-05"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00401472"); index_3 ("0.2516,0.3167,0.361,0.396,0.414,0.471"); values ("-0.00847,-0.0359,-0.0619,-0.0619,-0.0184,-0.00447"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0140109"); index_3 ("0.256,0.357,0.429,0.497,0.536,0.654"); values ("-0.00215,-0.0977,-0.112,-0.11,-0.0192,-0.0192"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.032236"); index_3 ("0.2589,0.407,0.529,0.664,0.744,0.994"); values ("-0.014,-0.143,-0.143,-0.115,-0.0299,-0.0119"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.2629,0.507,0.777,1.095,1.285,1.845"); values ("-0.074,-0.156,-0.156,-0.109,-0.0388,-0.00623"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.5105,0.5997,0.65,0.685,0.7,0.74"); values ("-0.000304,-0.000906,-0.00231,-0.00231,-0.00123,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00401472"); index_3 ("0.5166,0.6387,0.712,0.764,0.787,0.848"); values ("-0.00621,-0.0175,-0.0417,-0.0417,-0.0211,-0.000176"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0140109"); index_3 ("0.525,0.703,0.812,0.898,0.943,1.067"); values ("-0.00583,-0.0508,-0.088,-0.088,-0.0241,-0.0125"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.032236"); index_3 ("0.53236,0.784,0.943,1.088,1.17,1.409"); values ("0,-0.0922,-0.127,-0.113,-0.0281,-0.0156"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.5406,0.917,1.194,1.506,1.692,2.262"); values ("0,-0.149,-0.155,-0.115,-0.0358,-0.00844"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.074,1.2619,1.351,1.411,1.434,1.485"); values ("-0.000107,-0.000468,-0.00135,-0.00135,-0.000967,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00401472"); index_3 ("1.083,1.3254,1.45,1.534,1.567,1.642"); values ("-0.00294,-0.00899,-0.0258,-0.0258,-0.0175,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0140109"); index_3 ("1.097,1.436,1.615,1.743,1.799,1.938"); values ("-0.00433,-0.0254,-0.0591,-0.0591,-0.031,-0.0017"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.032236"); index_3 ("1.112,1.559,1.804,1.994,2.09,2.35"); values ("-0.00144,-0.0505,-0.0916,-0.0916,-0.0293,-0.0109"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.134,1.767,2.134,2.47,2.66,3.22"); values ("0,-0.0886,-0.141,-0.11,-0.0378,-0.00723"); }
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0726147,0.0832727,0.107232,0.161016,0.28276,0.560872,1.1994", \
                "0.0759182,0.0865942,0.110688,0.164852,0.287146,0.565726,1.20453", \
                "0.0866916,0.0972326,0.121173,0.175365,0.298083,0.577343,1.21666", \
                "0.115448,0.1257,0.149217,0.20289,0.325364,0.604996,1.24503", \
                "0.176787,0.190113,0.218183,0.270672,0.392024,0.670989,1.31122", \
                "0.277815,0.298046,0.341657,0.421055,0.559352,0.827426,1.46644", \
                "0.43934,0.471075,0.53134,0.659501,0.869352,1.19487,1.83052");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0161707,0.018447,0.0235514,0.034887,0.0607787,0.120139,0.256582", \
                "0.0209272,0.0232407,0.0284377,0.0398542,0.0658222,0.125228,0.261694", \
                "0.0288276,0.0323806,0.0391566,0.0512426,0.0772666,0.136728,0.273226", \
                "0.037754,0.043444,0.054289,0.073147,0.10379,0.16317,0.299645", \
                "0.044686,0.053515,0.0728133,0.100996,0.155426,0.224646,0.360746", \
                "0.0403616,0.0554023,0.0842731,0.134514,0.206661,0.338423,0.50285", \
                "-0.00590636,0.0169036,0.0607414,0.14032,0.266262,0.452036,0.754846");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0687707,0.082603,0.114245,0.18665,0.35266,0.733918,1.61045", \
                "0.068707,0.082563,0.114234,0.186649,0.35266,0.733917,1.61044", \
                "0.068436,0.082399,0.114184,0.186652,0.352658,0.733927,1.61044", \
                "0.071192,0.083825,0.113965,0.186588,0.352675,0.733929,1.61045", \
                "0.0981361,0.109907,0.134027,0.19195,0.34725,0.734048,1.61047", \
                "0.149301,0.165829,0.200164,0.259626,0.382275,0.725422,1.61052", \
                "0.228821,0.25366,0.307954,0.400476,0.55226,0.82443,1.6111");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0132113,0.0164448,0.0235985,0.0386628,0.0728226,0.151151,0.331291", \
                "0.0140088,0.0168764,0.0234896,0.0386673,0.072824,0.151151,0.331291", \
                "0.021504,0.023378,0.0276481,0.040451,0.072839,0.151158,0.331295", \
                "0.036696,0.039157,0.044518,0.055398,0.080412,0.151635,0.331312", \
                "0.063621,0.0672476,0.074638,0.0907331,0.11836,0.170247,0.327375", \
                "0.111521,0.116693,0.128847,0.150517,0.194661,0.261245,0.382288", \
                "0.1981,0.206246,0.22327,0.260019,0.322414,0.430747,0.59987");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02525,0.04355,0.07325,0.10435,0.12825,0.21225"); values ("0.0034,0.0025,0.00295,0.00226,0,0.000579"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00264678"); index_3 ("0.02715,0.06015,0.11425,0.17525,0.21525,0.34425"); values ("0.0313,0.0265,0.0264,0.0205,0.00332,0.00332"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00923696"); index_3 ("0.02885,0.10085,0.21725,0.35525,0.43925,0.69725"); values ("0.0462,0.0462,0.0395,0.0328,0.00682,0.00478"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.032236"); index_3 ("0.03035,0.23825,0.56925,0.97125,1.20825,1.92825"); values ("0.0558,0.0558,0.0494,0.0372,0.0117,0.00278"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.03195,0.50925,1.26825,2.19825,2.74825,4.36825"); values ("0.0587,0.0587,0.0521,0.0384,0.0126,0.00296"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1316,0.1786,0.212,0.243,0.267,0.349"); values ("0.00072,0.00158,0.00327,0.00195,0.000296,0.000296"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00264678"); index_3 ("0.1362,0.1989,0.251,0.31,0.349,0.48"); values ("0.00296,0.0274,0.0274,0.021,0.00342,0.00313"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00923696"); index_3 ("0.1433,0.242,0.354,0.487,0.568,0.833"); values ("0.0228,0.0445,0.0445,0.0305,0.0106,0.000712"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.032236"); index_3 ("0.1535,0.373,0.707,1.112,1.352,2.062"); values ("0.0529,0.0529,0.0514,0.0346,0.0138,0.000953"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1604,0.643,1.402,2.332,2.882,4.512"); values ("0.0581,0.0581,0.0527,0.0377,0.0133,0.00222"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.36602,0.502,0.573,0.616,0.645,0.747"); values ("0.000397,0.000397,0.00188,0.00188,0,0.000471"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00264678"); index_3 ("0.3732,0.542,0.634,0.704,0.746,0.867"); values ("0.00191,0.00938,0.0217,0.0191,0.00354,0.00354"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00923696"); index_3 ("0.3865,0.619,0.749,0.882,0.963,1.218"); values ("0,0.0286,0.0481,0.0269,0.0123,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.032236"); index_3 ("0.411,0.761,1.088,1.487,1.717,2.447"); values ("0.011,0.0554,0.0511,0.0361,0.0143,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0778761"); index_3 ("0.4353,1.028,1.787,2.717,3.267,4.897"); values ("0.0387,0.0559,0.0549,0.0355,0.0155,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.134,1.533,1.673,1.753,1.786,1.917"); values ("0.000126,0.000145,0.00101,0.00101,0.000422,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00264678"); index_3 ("1.143,1.609,1.796,1.922,1.977,2.145"); values ("0.000147,0.00394,0.0113,0.0113,0.00532,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00923696"); index_3 ("1.1621,1.738,2.009,2.213,2.31,2.57"); values ("0,0.0115,0.0253,0.0236,0.0106,0.000867"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.032236"); index_3 ("1.2092,2.05,2.47,2.86,3.09,3.8"); values ("0,0.0276,0.0553,0.034,0.0151,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.2634,2.37,3.13,4.06,4.6,6.24"); values ("0,0.0507,0.06,0.0304,0.0169,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01692,0.01955,0.02315,0.03015,0.03665,0.05385"); values ("-0.0137,-0.0273,-0.0177,-0.00548,-0.00283,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00174494"); index_3 ("0.01734,0.02205,0.02875,0.04055,0.04795,0.06975"); values ("-0.0862,-0.181,-0.101,-0.059,-0.0259,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00608965"); index_3 ("0.01765,0.02745,0.04315,0.06615,0.07835,0.11425"); values ("-0.19,-0.258,-0.161,-0.125,-0.055,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0212522"); index_3 ("0.01791,0.04655,0.09265,0.15025,0.18125,0.27125"); values ("-0.265,-0.27,-0.228,-0.17,-0.0765,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.01835,0.11825,0.27725,0.46525,0.56625,0.86125"); values ("-0.281,-0.281,-0.248,-0.199,-0.0785,-0.00699"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0549,0.0631,0.0711,0.083,0.0893,0.1056"); values ("-0.000944,-0.0122,-0.00802,-0.00559,-0.00298,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00174494"); index_3 ("0.0571,0.0691,0.0803,0.094,0.1016,0.1219"); values ("-0.0192,-0.0855,-0.0828,-0.0548,-0.0279,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00608965"); index_3 ("0.0592,0.0785,0.0956,0.118,0.13,0.1663"); values ("-0.00784,-0.219,-0.165,-0.128,-0.0544,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0212522"); index_3 ("0.0607,0.0992,0.1453,0.2033,0.2343,0.3243"); values ("-0.125,-0.272,-0.225,-0.17,-0.0765,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0778761"); index_3 ("0.0622,0.1703,0.3293,0.5173,0.6183,0.9143"); values ("-0.245,-0.274,-0.255,-0.192,-0.0852,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.10563,0.122,0.1365,0.1573,0.1651,0.1892"); values ("0,-0.0066,-0.00457,-0.00321,-0.00243,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00174494"); index_3 ("0.10957,0.1317,0.1508,0.1732,0.1822,0.207"); values ("-0.00017,-0.0566,-0.0421,-0.0421,-0.0241,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00608965"); index_3 ("0.1145,0.1493,0.1771,0.205,0.217,0.251"); values ("-0.00728,-0.119,-0.118,-0.118,-0.0598,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0212522"); index_3 ("0.1187,0.1807,0.229,0.286,0.316,0.408"); values ("0,-0.247,-0.228,-0.174,-0.0763,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.122,0.255,0.414,0.602,0.703,0.998"); values ("-0.148,-0.274,-0.255,-0.192,-0.0855,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2107,0.2495,0.2754,0.3112,0.322,0.349"); values ("0,-0.00278,-0.00347,-0.00105,-0.00241,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00174494"); index_3 ("0.2172,0.2648,0.2979,0.335,0.348,0.378"); values ("0,-0.0264,-0.0305,-0.0203,-0.0216,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00608965"); index_3 ("0.22733,0.2927,0.34,0.385,0.401,0.441"); values ("-0.0011,-0.066,-0.0731,-0.0731,-0.0535,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0212522"); index_3 ("0.23875,0.35,0.424,0.488,0.518,0.603"); values ("-0.00669,-0.131,-0.179,-0.179,-0.0757,-0.0053"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.2467,0.451,0.608,0.792,0.891,1.192"); values ("0,-0.274,-0.261,-0.196,-0.0847,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.434,0.5258,0.5727,0.6348,0.652,0.688"); values ("0,-0.00118,-0.00228,-0.000331,-0.00182,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00174494"); index_3 ("0.4438,0.55104,0.609,0.672,0.691,0.732"); values ("0,-0.0117,-0.0208,-0.00911,-0.017,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00608965"); index_3 ("0.4613,0.5945,0.675,0.749,0.773,0.824"); values ("0,-0.0329,-0.0488,-0.0401,-0.0427,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0212522"); index_3 ("0.4882,0.686,0.81,0.912,0.952,1.043"); values ("-0.00477,-0.0726,-0.113,-0.113,-0.0766,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.5116,0.854,1.06,1.245,1.343,1.642"); values ("0,-0.164,-0.245,-0.21,-0.076,-0.00842"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.629,0.7726,0.8359,0.9176,0.939,0.984"); values ("0,-0.000752,-0.00181,-0.000176,-0.000887,-0.000887"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00174494"); index_3 ("0.64,0.8037,0.8815,0.965,0.989,1.037"); values ("0,-0.00767,-0.0165,-0.00602,-0.00874,-0.00874"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00608965"); index_3 ("0.662,0.8609,0.965,1.059,1.089,1.15"); values ("0,-0.022,-0.0411,-0.0288,-0.0288,-0.0111"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0212522"); index_3 ("0.7,0.975,1.135,1.265,1.313,1.415"); values ("-0.000468,-0.0552,-0.0883,-0.0883,-0.0687,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0778761"); index_3 ("0.7394,1.184,1.451,1.665,1.766,2.053"); values ("-0.00762,-0.118,-0.197,-0.197,-0.0811,-0.00685"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.916,1.143,1.2292,1.3372,1.366,1.421"); values ("0,-0.000476,-0.0014,-9.64e-05,-0.000719,-0.000719"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00174494"); index_3 ("0.929,1.1812,1.2852,1.394,1.425,1.485"); values ("0,-0.00498,-0.0131,-0.00418,-0.00705,-0.00705"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00608965"); index_3 ("0.956,1.25242,1.39,1.512,1.551,1.624"); values ("0,-0.0148,-0.033,-0.0209,-0.0209,-0.0138"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0212522"); index_3 ("1.008,1.397,1.605,1.771,1.83,1.947"); values ("0,-0.0393,-0.071,-0.0673,-0.06,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.071,1.669,2.008,2.27,2.39,2.67"); values ("-0.00617,-0.0876,-0.161,-0.161,-0.0731,-0.017"); }
        }
      }
    }
  }
}
