/* obtrace Liberty: cell sky130_fd_sc_hd__a21oi_1, view cc, corner tt; written by obtrace.liberty.writer */
library ("obtrace_cc_tt__sky130_fd_sc_hd__a21oi_1") {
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
    /* filtering (obtrace specification, 4.2): view cc: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; coupling capacitors kept between nets */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.1): arc A1->Y negative_unate, error 0.1023 against 0.1 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A2->Y negative_unate, error 0.04744 against 0.01343 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc B1->Y negative_unate, error 0.04812 against 0.009531 */
    /* left out (obtrace specification, 10.1): receiver A2 rise, error 0.003802 against 0.002 */
    /* left out (obtrace specification, 10.1): receiver B1 rise, error 0.005041 against 0.002 */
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
      capacitance : 0.00243659;
      rise_capacitance : 0.00254462;
      fall_capacitance : 0.00232856;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.0023111,0.00229235,0.00232596,0.00238285,0.0024658,0.00258133,0.00273667");
        }
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00212058,0.00213205,0.002138,0.0021413,0.0021494,0.00216197,0.00218595");
        }
        receiver_capacitance2_rise ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00207752,0.002101,0.00220924,0.00248692,0.00318355,0.00312642,0.00298173");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00229358,0.00230943,0.00235908,0.00245132,0.00268133,0.00327761,0.00361724");
        }
      }
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00225358;
      rise_capacitance : 0.00233687;
      fall_capacitance : 0.00217029;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00200978,0.00202049,0.00202584,0.00202993,0.00203374,0.00204603,0.00206943");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00217346,0.00218935,0.00223783,0.00232675,0.00244848,0.00268726,0.00300532");
        }
      }
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00243218;
      rise_capacitance : 0.00256198;
      fall_capacitance : 0.00230237;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00204163,0.00205698,0.00204221,0.0020669,0.00208435,0.0020969,0.00210575");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00210558,0.00210272,0.00217757,0.00236221,0.00278852,0.00350494,0.00359481");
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
          values ("0.0925657,0.102766,0.125936,0.178617,0.298953,0.57493,1.20926", \
                "0.0976292,0.107914,0.131247,0.184155,0.304709,0.580835,1.21524", \
                "0.110675,0.120965,0.144361,0.19746,0.318297,0.59471,1.22929", \
                "0.139947,0.150176,0.173472,0.226515,0.347494,0.624208,1.25909", \
                "0.198667,0.210453,0.236082,0.289245,0.410002,0.687066,1.32215", \
                "0.303029,0.319609,0.354224,0.423101,0.556233,0.828324,1.46411", \
                "0.46578,0.492148,0.548375,0.651339,0.834616,1.15289,1.78982");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0336918,0.0378679,0.0469737,0.0667607,0.110445,0.208977,0.434033", \
                "0.0379792,0.0421492,0.0512562,0.0710502,0.114744,0.213284,0.438344", \
                "0.0472186,0.0513016,0.0603296,0.0801356,0.123883,0.22245,0.447541", \
                "0.064163,0.069158,0.079572,0.100685,0.144659,0.243404,0.468584", \
                "0.0877,0.0949006,0.11032,0.13867,0.191906,0.291684,0.516976", \
                "0.112104,0.123797,0.147524,0.192063,0.269516,0.398372,0.627887", \
                "0.108974,0.127662,0.164893,0.237077,0.358374,0.555835,0.866172");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.068159,0.081868,0.113283,0.185245,0.350253,0.72917,1.60027", \
                "0.06817,0.081874,0.113287,0.185245,0.350253,0.72917,1.60028", \
                "0.0682,0.081893,0.113296,0.185253,0.350249,0.72918,1.60028", \
                "0.068717,0.082202,0.113407,0.185294,0.350269,0.729178,1.60028", \
                "0.0821,0.0940201,0.121984,0.187432,0.347327,0.729319,1.60029", \
                "0.119774,0.133798,0.164146,0.226537,0.367572,0.724601,1.60041", \
                "0.20092,0.219745,0.256578,0.333673,0.472996,0.788191,1.60084");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0262562,0.0309878,0.0417567,0.0663103,0.122794,0.253104,0.553182", \
                "0.0260736,0.030859,0.041678,0.066282,0.12279,0.253105,0.553182", \
                "0.026774,0.031308,0.041792,0.066196,0.122789,0.253103,0.553186", \
                "0.034113,0.038382,0.04791,0.069805,0.123692,0.253129,0.553191", \
                "0.052327,0.0574512,0.0684089,0.0909021,0.138552,0.254829,0.551711", \
                "0.0885973,0.0959673,0.111004,0.139877,0.194248,0.299137,0.561069", \
                "0.152912,0.164161,0.18818,0.230988,0.304536,0.432615,0.67686");
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0717947,0.0823737,0.106179,0.159646,0.280664,0.557077,1.19163", \
                "0.0751002,0.0856962,0.109624,0.163455,0.285021,0.561916,1.19677", \
                "0.0859046,0.0963616,0.120127,0.173961,0.295927,0.573495,1.20888", \
                "0.114699,0.124869,0.148213,0.201524,0.323209,0.601114,1.23721", \
                "0.175937,0.189117,0.21725,0.269366,0.389929,0.667129,1.30339", \
                "0.276657,0.296868,0.340343,0.419516,0.557346,0.823792,1.45854", \
                "0.43792,0.469638,0.52967,0.657487,0.86673,1.19117,1.82296");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0155268,0.0177621,0.0227961,0.0339872,0.0595597,0.118201,0.253006", \
                "0.0203023,0.0225767,0.0276987,0.0389742,0.0646232,0.123311,0.258139", \
                "0.0281066,0.0316496,0.0383956,0.0503866,0.0760896,0.134831,0.26969", \
                "0.036929,0.0426,0.053404,0.072176,0.102656,0.161299,0.29614", \
                "0.0437339,0.052538,0.0717674,0.099824,0.153962,0.222845,0.35733", \
                "0.039257,0.0542172,0.0829863,0.13302,0.204916,0.335912,0.499392", \
                "-0.00727699,0.015553,0.0596831,0.137873,0.264965,0.448922,0.750005");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.068012,0.081779,0.113256,0.185243,0.350254,0.729174,1.60028", \
                "0.067951,0.081743,0.113244,0.185243,0.350253,0.729168,1.60027", \
                "0.067682,0.081575,0.113197,0.185244,0.350251,0.729175,1.60028", \
                "0.070575,0.083116,0.113039,0.185185,0.350269,0.729182,1.60029", \
                "0.0974434,0.109347,0.13351,0.190717,0.344909,0.729304,1.60029", \
                "0.148568,0.165171,0.199328,0.258659,0.380293,0.720864,1.60041", \
                "0.227821,0.25276,0.306781,0.399151,0.550924,0.820517,1.60064");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0130266,0.0161718,0.0231539,0.0379521,0.0715222,0.148534,0.325663", \
                "0.0138763,0.0166493,0.0230719,0.0379564,0.071525,0.148534,0.325663", \
                "0.021429,0.023278,0.0273263,0.039814,0.07154,0.148542,0.325665", \
                "0.036568,0.038978,0.044234,0.054891,0.079284,0.149069,0.325682", \
                "0.063402,0.0669706,0.074278,0.090106,0.117537,0.168007,0.321992", \
                "0.111193,0.116307,0.128347,0.149804,0.19361,0.25926,0.378197", \
                "0.1976,0.205705,0.22258,0.259139,0.32093,0.42855,0.595629");
        }
      }
    }
  }
}
