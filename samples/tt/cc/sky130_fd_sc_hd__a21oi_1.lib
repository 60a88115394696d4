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
  output_current_template ("ccs_current") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell ("sky130_fd_sc_hd__a21oi_1") {
    /* filtering (obtrace specification, 4.2): view cc: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; coupling capacitors kept between nets */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.1): arc A1->Y negative_unate, error 0.1023 against 0.1 */
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.08827 against 0.02925 */
    /* left out (obtrace specification, 10.1): receiver A2 fall, error 0.04183 against 0.02586 */
    /* left out (obtrace specification, 10.1): receiver A2 rise, error 0.003803 against 0.002 */
    /* left out (obtrace specification, 10.1): receiver B1 fall, error 0.05172 against 0.0283 */
    /* left out (obtrace specification, 10.1): receiver B1 rise, error 0.006937 against 0.0021 */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&!A2, error 0.008786 against 0.00237 */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&A2, error 0.009222 against 0.002348 */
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
        receiver_capacitance2_rise ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00207752,0.002101,0.00220924,0.00248692,0.00318355,0.00312642,0.00298173");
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
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00243218;
      rise_capacitance : 0.00256198;
      fall_capacitance : 0.00230237;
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
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.04355,0.06545,0.09525,0.12625,0.15025,0.23125"); values ("0.00247,0.00246,0.00298,0.00225,0,0.0006"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00923696"); index_3 ("0.04505,0.12025,0.23525,0.37125,0.45525,0.71025"); values ("0.0442,0.0442,0.0425,0.0308,0.00876,0.00297"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.04775,0.52425,1.27825,2.20825,2.74825,4.35825"); values ("0.0588,0.0588,0.0527,0.0377,0.0142,0.00148"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1768,0.207,0.237,0.268,0.291,0.372"); values ("0.00135,0.00222,0.00318,0.00205,0.0003,0.0003"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00923696"); index_3 ("0.1806,0.262,0.377,0.513,0.597,0.852"); values ("0.0383,0.0434,0.0434,0.03,0.00961,0.00213"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1873,0.668,1.422,2.352,2.892,4.502"); values ("0.0583,0.0583,0.0532,0.0372,0.0147,0.000967"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.484,0.55,0.6,0.643,0.672,0.753"); values ("0.000602,0.00103,0.00221,0.00156,0.0003,0.0003"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00923696"); index_3 ("0.49,0.642,0.764,0.897,0.978,1.225"); values ("0.00287,0.0409,0.0409,0.0341,0.00693,0.00519"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0778761"); index_3 ("0.506,1.055,1.787,2.687,3.217,4.877"); values ("0.043,0.0591,0.0558,0.0377,0.0152,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.429,1.604,1.713,1.8,1.848,1.964"); values ("7.75e-05,0.00054,0.000947,0.000916,0.000209,0.000209"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00923696"); index_3 ("1.443,1.784,1.997,2.176,2.27,2.53"); values ("0.000534,0.019,0.0279,0.0279,0.00751,0.004"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.477,2.36,3.1,4,4.53,6.18"); values ("0.00569,0.0578,0.0558,0.0376,0.0153,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02025,0.02855,0.03995,0.05225,0.06085,0.09785"); values ("-0.00635,-0.00666,-0.00755,-0.00562,-0.000657,-0.000657"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00608965"); index_3 ("0.02115,0.04365,0.07565,0.11025,0.13025,0.19525"); values ("-0.0921,-0.103,-0.103,-0.0873,-0.0223,-0.00806"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0212522"); index_3 ("0.02175,0.07645,0.15825,0.25025,0.30425,0.46925"); values ("-0.139,-0.14,-0.14,-0.109,-0.0325,-0.00924"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.02255,0.19425,0.46225,0.77425,0.95625,1.49825"); values ("-0.163,-0.163,-0.151,-0.119,-0.035,-0.0115"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0637,0.0772,0.0895,0.1015,0.1098,0.1463"); values ("-0.00249,-0.00551,-0.00766,-0.00584,-0.000666,-0.000666"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00608965"); index_3 ("0.0657,0.0932,0.125,0.1593,0.1793,0.2453"); values ("-0.056,-0.103,-0.103,-0.0883,-0.0213,-0.00862"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0212522"); index_3 ("0.0668,0.125,0.2073,0.3003,0.3543,0.5193"); values ("-0.123,-0.139,-0.139,-0.107,-0.0343,-0.00741"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0778761"); index_3 ("0.0682,0.2433,0.5113,0.8233,1.0053,1.5443"); values ("-0.16,-0.16,-0.154,-0.116,-0.0382,-0.00862"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1229,0.1468,0.1642,0.1787,0.1877,0.222"); values ("-0.00109,-0.00343,-0.00588,-0.00529,-0.000708,-0.000708"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00608965"); index_3 ("0.1262,0.1685,0.204,0.238,0.259,0.323"); values ("-0.0228,-0.0808,-0.104,-0.089,-0.0154,-0.0154"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0212522"); index_3 ("0.1283,0.204,0.286,0.379,0.433,0.598"); values ("-0.0622,-0.14,-0.14,-0.107,-0.0348,-0.0069"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1309,0.323,0.591,0.903,1.085,1.632"); values ("-0.135,-0.157,-0.157,-0.113,-0.0414,-0.00474"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2465,0.2921,0.3211,0.342,0.353,0.391"); values ("-0.000658,-0.00171,-0.00388,-0.00388,-0.00103,-0.000245"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00608965"); index_3 ("0.2521,0.3261,0.377,0.418,0.441,0.503"); values ("-0.011,-0.0482,-0.081,-0.0794,-0.0159,-0.0159"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0212522"); index_3 ("0.2568,0.378,0.468,0.559,0.612,0.778"); values ("0,-0.126,-0.129,-0.123,-0.0209,-0.0206"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.2619,0.505,0.772,1.082,1.265,1.805"); values ("-0.0731,-0.158,-0.158,-0.114,-0.0394,-0.00733"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.5097,0.598,0.648,0.683,0.698,0.737"); values ("-0.000297,-0.000926,-0.00231,-0.00231,-0.00126,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00608965"); index_3 ("0.5181,0.654,0.736,0.795,0.823,0.894"); values ("-0.00779,-0.0245,-0.0557,-0.0557,-0.0226,-0.00523"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0212522"); index_3 ("0.5277,0.74,0.869,0.976,1.034,1.192"); values ("-0.0014,-0.0707,-0.107,-0.107,-0.0247,-0.0189"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.53938,0.914,1.19,1.498,1.672,2.222"); values ("0,-0.15,-0.155,-0.118,-0.0431,-0.00277"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.7383,0.8635,0.93,0.976,0.994,1.039"); values ("-0.000187,-0.000675,-0.00176,-0.00176,-0.00113,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00608965"); index_3 ("0.7484,0.936,1.042,1.116,1.148,1.226"); values ("-0.00576,-0.0176,-0.0444,-0.0444,-0.0241,-0.00122"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0212522"); index_3 ("0.7615,1.048,1.21,1.336,1.399,1.565"); values ("-0.00281,-0.0506,-0.0911,-0.0911,-0.0304,-0.0111"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0778761"); index_3 ("0.7804,1.262,1.572,1.883,2.063,2.603"); values ("0,-0.116,-0.155,-0.116,-0.0402,-0.00653"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.074,1.25902,1.3481,1.408,1.431,1.482"); values ("-0.000117,-0.000466,-0.00135,-0.00135,-0.000966,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00608965"); index_3 ("1.086,1.351,1.489,1.584,1.621,1.707"); values ("-0.0035,-0.013,-0.0346,-0.0346,-0.0235,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0212522"); index_3 ("1.103,1.492,1.701,1.854,1.926,2.101"); values ("-0.00452,-0.0348,-0.075,-0.075,-0.0313,-0.00809"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.132,1.764,2.13,2.46,2.65,3.18"); values ("0,-0.0887,-0.141,-0.114,-0.0338,-0.0138"); }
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
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02505,0.04305,0.07245,0.10325,0.12725,0.21025"); values ("0.0035,0.0025,0.00301,0.00225,0,0.000586"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00401472"); index_3 ("0.02735,0.06855,0.13525,0.21125,0.26125,0.41425"); values ("0.0376,0.0326,0.0324,0.0247,0.00425,0.00425"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0212522"); index_3 ("0.02955,0.17125,0.39925,0.67425,0.83925,1.32825"); values ("0.054,0.054,0.0467,0.0368,0.00958,0.0045"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.03155,0.50425,1.25825,2.18825,2.72825,4.33825"); values ("0.0593,0.0593,0.0522,0.0382,0.0137,0.00195"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1312,0.1778,0.211,0.242,0.266,0.347"); values ("0.000714,0.0016,0.00328,0.00195,0.0003,0.0003"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00401472"); index_3 ("0.1375,0.208,0.271,0.344,0.391,0.549"); values ("0.00659,0.0344,0.0344,0.025,0.00577,0.00247"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0212522"); index_3 ("0.1494,0.316,0.536,0.802,0.961,1.472"); values ("0.0392,0.0527,0.0516,0.0346,0.0135,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1599,0.638,1.392,2.322,2.862,4.482"); values ("0.0586,0.0586,0.0529,0.0375,0.0144,0.00119"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.36583,0.503,0.574,0.617,0.646,0.746"); values ("0.000394,0.000394,0.00189,0.00188,0,0.000481"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00401472"); index_3 ("0.3761,0.56,0.663,0.745,0.795,0.936"); values ("0.00221,0.0135,0.0286,0.0243,0.00461,0.00461"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0212522"); index_3 ("0.4002,0.719,0.939,1.203,1.357,1.847"); values ("0,0.048,0.0563,0.0306,0.0153,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0778761"); index_3 ("0.4345,1.023,1.777,2.707,3.247,4.867"); values ("0.0378,0.0575,0.0541,0.0363,0.0156,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.135,1.532,1.672,1.752,1.785,1.914"); values ("0.000127,0.000145,0.00101,0.00101,0.000427,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00401472"); index_3 ("1.148,1.641,1.85,1.995,2.061,2.248"); values ("6.87e-05,0.00579,0.015,0.015,0.00695,8.88e-06"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0212522"); index_3 ("1.1894,1.932,2.29,2.59,2.75,3.21"); values ("0,0.0206,0.0435,0.033,0.0148,0.000152"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.2619,2.38,3.13,4.05,4.58,6.21"); values ("0,0.0501,0.062,0.0294,0.0174,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01641,0.01905,0.02255,0.02945,0.03575,0.05235"); values ("-0.0125,-0.0285,-0.0178,-0.00564,-0.00293,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00174494"); index_3 ("0.01683,0.02145,0.02805,0.03955,0.04675,0.06785"); values ("-0.0898,-0.182,-0.103,-0.0605,-0.0268,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00608965"); index_3 ("0.01713,0.02675,0.04225,0.06465,0.07645,0.11125"); values ("-0.196,-0.26,-0.165,-0.129,-0.0567,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0212522"); index_3 ("0.01737,0.04575,0.09115,0.14825,0.17725,0.26225"); values ("-0.253,-0.286,-0.219,-0.183,-0.081,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.01777,0.11625,0.27325,0.45725,0.55325,0.83025"); values ("-0.285,-0.285,-0.251,-0.206,-0.086,-0.00513"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0543,0.0623,0.0704,0.0823,0.0886,0.1042"); values ("-0.00166,-0.0118,-0.00816,-0.00546,-0.00312,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00174494"); index_3 ("0.0564,0.0683,0.0795,0.093,0.1004,0.1201"); values ("-0.0207,-0.0849,-0.0834,-0.0562,-0.0287,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00608965"); index_3 ("0.0585,0.0777,0.0947,0.1166,0.1282,0.1633"); values ("-0.00902,-0.219,-0.168,-0.133,-0.0562,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0212522"); index_3 ("0.0601,0.0984,0.1438,0.2003,0.2303,0.3153"); values ("-0.126,-0.273,-0.232,-0.174,-0.081,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0778761"); index_3 ("0.0616,0.1693,0.3263,0.5103,0.6063,0.8833"); values ("-0.241,-0.28,-0.256,-0.201,-0.0911,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.10497,0.1211,0.1356,0.1564,0.1641,0.1874"); values ("0,-0.0067,-0.00448,-0.00331,-0.00249,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00174494"); index_3 ("0.1089,0.1309,0.1499,0.1721,0.1809,0.206"); values ("-0.000366,-0.0567,-0.0424,-0.0424,-0.0242,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00608965"); index_3 ("0.1138,0.1485,0.1761,0.203,0.215,0.247"); values ("-0.0103,-0.116,-0.122,-0.122,-0.0604,-0.00121"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0212522"); index_3 ("0.1181,0.1803,0.228,0.283,0.312,0.399"); values ("0,-0.246,-0.235,-0.182,-0.0798,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1213,0.253,0.41,0.594,0.69,0.967"); values ("-0.146,-0.28,-0.256,-0.201,-0.0911,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2101,0.2487,0.2745,0.3103,0.321,0.347"); values ("0,-0.0028,-0.00348,-0.00104,-0.00249,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00174494"); index_3 ("0.2166,0.264,0.2969,0.334,0.346,0.376"); values ("0,-0.0265,-0.0308,-0.02,-0.0227,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00608965"); index_3 ("0.22662,0.291,0.338,0.382,0.399,0.438"); values ("0,-0.0681,-0.0718,-0.0776,-0.0508,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0212522"); index_3 ("0.23808,0.349,0.423,0.486,0.515,0.594"); values ("-0.00995,-0.128,-0.182,-0.182,-0.0817,-0.0055"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.246,0.449,0.604,0.784,0.878,1.161"); values ("0,-0.276,-0.266,-0.201,-0.0912,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.433,0.5253,0.5717,0.6333,0.65,0.687"); values ("0,-0.00117,-0.00232,-0.000309,-0.00181,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00174494"); index_3 ("0.4431,0.54987,0.6078,0.671,0.69,0.73"); values ("0,-0.0118,-0.0208,-0.00905,-0.0173,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00608965"); index_3 ("0.4606,0.594,0.674,0.747,0.771,0.821"); values ("0,-0.0329,-0.0493,-0.0408,-0.0431,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0212522"); index_3 ("0.4874,0.684,0.808,0.909,0.949,1.035"); values ("-0.00636,-0.0715,-0.114,-0.114,-0.0776,-0.00242"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.5106,0.851,1.056,1.237,1.331,1.612"); values ("0,-0.165,-0.246,-0.219,-0.0791,-0.0107"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.628,0.7715,0.8347,0.9165,0.938,0.982"); values ("0,-0.000753,-0.00181,-0.00017,-0.000904,-0.000904"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00174494"); index_3 ("0.639,0.8028,0.8801,0.963,0.987,1.035"); values ("0,-0.00767,-0.0167,-0.00602,-0.00874,-0.00874"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00608965"); index_3 ("0.661,0.8599,0.964,1.058,1.088,1.146"); values ("0,-0.022,-0.0411,-0.0288,-0.0288,-0.0132"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0212522"); index_3 ("0.7,0.974,1.133,1.262,1.309,1.406"); values ("-0.000453,-0.0554,-0.089,-0.089,-0.0719,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0778761"); index_3 ("0.7387,1.18,1.446,1.657,1.754,2.023"); values ("-0.0102,-0.117,-0.199,-0.199,-0.0897,-0.00408"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.915,1.142,1.228,1.3354,1.364,1.419"); values ("0,-0.000476,-0.00141,-0.0001,-0.00072,-0.00072"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00174494"); index_3 ("0.928,1.1799,1.2838,1.393,1.424,1.483"); values ("0,-0.00499,-0.0132,-0.00411,-0.00716,-0.00716"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00608965"); index_3 ("0.955,1.25199,1.389,1.511,1.549,1.62"); values ("0,-0.0148,-0.0332,-0.0207,-0.0207,-0.0159"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0212522"); index_3 ("1.007,1.396,1.603,1.768,1.826,1.938"); values ("0,-0.0393,-0.0715,-0.0676,-0.0625,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.07,1.666,2.003,2.27,2.37,2.64"); values ("-0.00201,-0.0921,-0.158,-0.158,-0.101,0"); }
        }
      }
    }
  }
}
