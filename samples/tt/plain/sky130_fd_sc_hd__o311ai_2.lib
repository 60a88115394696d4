/* obtrace Liberty: cell sky130_fd_sc_hd__o311ai_2, view plain, corner tt; written by obtrace.liberty.writer */
library ("obtrace_plain_tt__sky130_fd_sc_hd__o311ai_2") {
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
  output_current_template ("ccs_current") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell ("sky130_fd_sc_hd__o311ai_2") {
    /* filtering (obtrace specification, 4.2): view plain: the kit's spice netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice; no parasitics */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.1): arc A1->Y negative_unate, error 0.2543 against 0.25 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate, error 0.2685 against 0.25 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when !A1&!A2&A3&B1, error 0.2685 against 0.25 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when !A1&A2&!A3&B1, error 0.2685 against 0.25 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when !A1&A2&A3&B1, error 0.2685 against 0.25 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when A1&!A2&A3&B1, error 0.2685 against 0.25 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when A1&A2&!A3&B1, error 0.2685 against 0.25 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when A1&A2&A3&B1, error 0.2685 against 0.25 */
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.03737 against 0.02552 */
    /* left out (obtrace specification, 10.1): receiver A1 rise, error 0.004688 against 0.0023 */
    /* left out (obtrace specification, 10.1): receiver A2 fall, error 0.002128 against 0.002 */
    /* left out (obtrace specification, 10.1): receiver A2 rise, error 0.004838 against 0.002319 */
    /* left out (obtrace specification, 10.1): receiver A3 fall, error 0.02411 against 0.02181 */
    /* left out (obtrace specification, 10.1): receiver A3 rise, error 0.006917 against 0.003196 */
    /* left out (obtrace specification, 10.1): receiver B1 fall, error 0.002498 against 0.002 */
    /* left out (obtrace specification, 10.1): receiver B1 rise, error 0.007101 against 0.002475 */
    /* left out (obtrace specification, 10.1): receiver C1 fall, error 0.008332 against 0.003089 */
    /* left out (obtrace specification, 10.1): receiver C1 rise, error 0.0173 against 0.003552 */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&!A2&A3&C1, error 8.571e-05 against 0.002847, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&A2&!A3&C1, error 8.571e-05 against 0.002847, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&A2&A3&C1, error 8.571e-05 against 0.002847, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when A1&!A2&A3&C1, error 8.571e-05 against 0.002847, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when A1&A2&!A3&C1, error 8.571e-05 against 0.002847, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when A1&A2&A3&C1, error 8.571e-05 against 0.002847, timed from NLDM */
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
      capacitance : 0.00374416;
      rise_capacitance : 0.00388116;
      fall_capacitance : 0.00360715;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00363049;
      rise_capacitance : 0.00391856;
      fall_capacitance : 0.00334242;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A3") {
      direction : input;
      capacitance : 0.00357035;
      rise_capacitance : 0.00401678;
      fall_capacitance : 0.00312393;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00395238;
      rise_capacitance : 0.00403288;
      fall_capacitance : 0.00387189;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C1") {
      direction : input;
      capacitance : 0.0040749;
      rise_capacitance : 0.00408864;
      fall_capacitance : 0.00406117;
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
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.134287,0.14275,0.162166,0.206515,0.308144,0.543017,1.08995", \
                "0.137939,0.146464,0.166004,0.210532,0.31235,0.547362,1.09437", \
                "0.148799,0.157373,0.176995,0.221805,0.324019,0.559432,1.10671", \
                "0.174549,0.183089,0.202727,0.247406,0.349683,0.58537,1.13301", \
                "0.233315,0.242561,0.262079,0.30716,0.408996,0.644831,1.19283", \
                "0.344084,0.355969,0.382095,0.437469,0.551109,0.782684,1.33108", \
                "0.528025,0.545406,0.584658,0.664887,0.81775,1.10045,1.65091");
        }
        cell_fall ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0426851,0.045614,0.0521943,0.0670021,0.100415,0.177535,0.356835", \
                "0.0471051,0.0500606,0.0567368,0.07158,0.105128,0.182183,0.361662", \
                "0.0551946,0.0582157,0.0649686,0.080041,0.113709,0.190962,0.370373", \
                "0.06886,0.0723307,0.0798436,0.0962175,0.130409,0.207653,0.387502", \
                "0.0882078,0.092664,0.102914,0.1223,0.163995,0.244346,0.424152", \
                "0.106627,0.11388,0.12935,0.160189,0.216178,0.31722,0.507979", \
                "0.0890958,0.100641,0.125005,0.17483,0.265134,0.419745,0.664807");
        }
        rise_transition ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.10369,0.114425,0.139452,0.197667,0.333092,0.648732,1.38601", \
                "0.103693,0.114428,0.139452,0.197667,0.333092,0.64873,1.386", \
                "0.103714,0.114442,0.13955,0.197681,0.333087,0.648737,1.38601", \
                "0.102941,0.11355,0.139007,0.197732,0.333317,0.648738,1.38602", \
                "0.114467,0.124183,0.146208,0.200329,0.331728,0.649032,1.38602", \
                "0.156839,0.167388,0.189597,0.24023,0.355116,0.6484,1.38618", \
                "0.23952,0.253224,0.282665,0.34696,0.467628,0.725714,1.39228");
        }
        fall_transition ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0248164,0.0282668,0.0363177,0.0551167,0.099077,0.201988,0.442858", \
                "0.024818,0.028262,0.0363245,0.055115,0.099076,0.201988,0.442858", \
                "0.025047,0.0283684,0.0361905,0.0551226,0.099088,0.201997,0.442862", \
                "0.0291232,0.032631,0.0400662,0.0574641,0.0994593,0.202011,0.442875", \
                "0.04274,0.046214,0.054132,0.072012,0.112421,0.206368,0.441153", \
                "0.0746741,0.0792277,0.0891255,0.109954,0.152655,0.243077,0.458153", \
                "0.136998,0.143532,0.158879,0.187807,0.24203,0.341775,0.55339");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.04685,0.08665,0.13725,0.18325,0.22025,0.36025"); values ("0.00157,0.00114,0.00206,0.00146,0,0.000347"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0150303"); index_3 ("0.04955,0.15525,0.31625,0.49125,0.60025,0.94025"); values ("0.0518,0.0505,0.0503,0.0425,0.00716,0.00716"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.05225,0.48225,1.14825,1.92825,2.39825,3.78825"); values ("0.0724,0.0724,0.0679,0.0519,0.0143,0.00583"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.3283,0.411,0.471,0.518,0.554,0.686"); values ("0.000653,0.000653,0.00205,0.0014,0.0001,0.000268"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0150303"); index_3 ("0.3347,0.502,0.658,0.826,0.931,1.265"); values ("0.013,0.0517,0.0524,0.0442,0.00729,0.00729"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0865278"); index_3 ("0.346,0.827,1.475,2.235,2.685,4.125"); values ("0.0574,0.0721,0.0721,0.0509,0.0184,0.0011"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.3481,1.635,1.784,1.874,1.926,2.103"); values ("0.000188,0.000188,0.000899,0.000901,0.000137,0.000137"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0150303"); index_3 ("1.367,1.829,2.089,2.29,2.41,2.74"); values ("0.00404,0.0194,0.043,0.0377,0.00738,0.00738"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.401,2.28,2.95,3.71,4.17,5.59"); values ("0.00114,0.0697,0.0697,0.0532,0.0145,0.00525"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02945,0.04015,0.05055,0.06235,0.07145,0.10525"); values ("-0.00303,-0.00706,-0.00851,-0.00522,-0.000719,-0.000719"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00641901"); index_3 ("0.03035,0.05035,0.07615,0.10485,0.12325,0.18425"); values ("-0.0967,-0.134,-0.134,-0.107,-0.0184,-0.0157"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0229995"); index_3 ("0.03095,0.07515,0.14025,0.21525,0.26125,0.40225"); values ("-0.184,-0.191,-0.191,-0.14,-0.0396,-0.0133"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.03165,0.17025,0.38225,0.63425,0.78525,1.23825"); values ("-0.225,-0.225,-0.216,-0.155,-0.0515,-0.0104"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1398,0.1577,0.171,0.1847,0.1948,0.229"); values ("-0.00104,-0.00499,-0.00719,-0.00464,-0.000711,-0.000711"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00641901"); index_3 ("0.1428,0.1722,0.2007,0.23,0.249,0.307"); values ("-0.0469,-0.11,-0.133,-0.104,-0.0179,-0.0179"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0229995"); index_3 ("0.1449,0.1988,0.264,0.339,0.385,0.526"); values ("-0.117,-0.19,-0.19,-0.141,-0.0393,-0.0136"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0865278"); index_3 ("0.1468,0.293,0.505,0.757,0.908,1.372"); values ("-0.206,-0.22,-0.22,-0.15,-0.0559,-0.00456"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.3854,0.4265,0.4544,0.48,0.495,0.537"); values ("-0.000128,-0.0025,-0.00331,-0.00302,-0.000579,-0.000579"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00641901"); index_3 ("0.3907,0.4533,0.5,0.54,0.563,0.631"); values ("-0.0135,-0.0603,-0.0881,-0.0852,-0.0153,-0.0153"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0229995"); index_3 ("0.3973,0.501,0.583,0.663,0.71,0.85"); values ("-0.0177,-0.142,-0.161,-0.15,-0.0266,-0.0266"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0865278"); index_3 ("0.4039,0.616,0.83,1.079,1.229,1.687"); values ("-0.0754,-0.218,-0.218,-0.157,-0.0507,-0.0105"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.7935,0.8725,0.923,0.971,0.992,1.045"); values ("0,-0.00137,-0.00184,-0.00153,-0.000951,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00641901"); index_3 ("0.8,0.9169,0.997,1.061,1.091,1.168"); values ("-0.00715,-0.0324,-0.0542,-0.0542,-0.0229,-0.00414"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0229995"); index_3 ("0.8104,0.997,1.121,1.224,1.279,1.431"); values ("-0.00901,-0.0797,-0.121,-0.121,-0.03,-0.0191"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0865278"); index_3 ("0.82677,1.168,1.421,1.681,1.833,2.283"); values ("0,-0.183,-0.187,-0.173,-0.0323,-0.03"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.149,1.2625,1.3314,1.396,1.424,1.488"); values ("0,-0.000952,-0.0014,-0.00111,-0.000778,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00641901"); index_3 ("1.1561,1.3213,1.427,1.51,1.546,1.633"); values ("-0.00415,-0.0238,-0.0418,-0.0418,-0.0224,-0.00148"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0229995"); index_3 ("1.1683,1.425,1.586,1.711,1.773,1.933"); values ("-0.00959,-0.0549,-0.0994,-0.0994,-0.0342,-0.0124"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.1914,1.637,1.929,2.209,2.37,2.83"); values ("0,-0.14,-0.18,-0.154,-0.04,-0.021"); }
        }
      }
      timing () {
        related_pin : "A3";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.106866,0.115362,0.134841,0.179259,0.28095,0.515862,1.06282", \
                "0.109568,0.118172,0.137853,0.18257,0.284576,0.51972,1.06681", \
                "0.118807,0.127456,0.147266,0.192291,0.294764,0.530423,1.07785", \
                "0.144633,0.153183,0.172843,0.217751,0.320369,0.556483,1.10446", \
                "0.209242,0.218564,0.23716,0.281051,0.382854,0.618593,1.16678", \
                "0.328065,0.340975,0.369045,0.427239,0.53972,0.766174,1.31277", \
                "0.51191,0.530929,0.57063,0.663084,0.827682,1.11312,1.65633");
        }
        cell_fall ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0328426,0.03576,0.0421994,0.0566121,0.0895417,0.166118,0.345101", \
                "0.0368986,0.0398782,0.0466617,0.0612319,0.0946061,0.171154,0.350318", \
                "0.0444649,0.0476977,0.0546049,0.0696868,0.103191,0.180186,0.359316", \
                "0.055517,0.0595352,0.067553,0.085257,0.119759,0.196905,0.376612", \
                "0.0704287,0.0761055,0.085718,0.107764,0.151742,0.233366,0.413144", \
                "0.0712833,0.0808788,0.100505,0.137431,0.195723,0.304001,0.496654", \
                "0.0261838,0.0415552,0.07238,0.136622,0.234511,0.399841,0.652555");
        }
        rise_transition ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.103633,0.114384,0.139429,0.197662,0.333092,0.64873,1.38601", \
                "0.1036,0.114367,0.139418,0.19766,0.333091,0.64873,1.38601", \
                "0.103502,0.114271,0.139461,0.197719,0.333087,0.648737,1.38601", \
                "0.100893,0.111499,0.136612,0.197568,0.333513,0.648734,1.38602", \
                "0.117664,0.126897,0.149287,0.199385,0.328291,0.649024,1.38603", \
                "0.164031,0.177796,0.204911,0.256816,0.36587,0.646171,1.38429", \
                "0.24232,0.261266,0.29804,0.377718,0.517655,0.755955,1.39042");
        }
        fall_transition ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0166082,0.0200384,0.0280919,0.0469073,0.090867,0.193687,0.434364", \
                "0.0166368,0.0200573,0.0281,0.046908,0.090867,0.193687,0.434364", \
                "0.0176591,0.020847,0.0281764,0.0469402,0.090878,0.193692,0.434368", \
                "0.0232817,0.0264073,0.0336839,0.0505247,0.0916965,0.193718,0.434381", \
                "0.038187,0.0415825,0.049235,0.066539,0.105631,0.198759,0.432812", \
                "0.0705222,0.0749596,0.0855816,0.106321,0.148322,0.236871,0.450494", \
                "0.13738,0.14353,0.157194,0.186392,0.239731,0.338879,0.54775");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02275,0.05785,0.10925,0.15625,0.19325,0.33225"); values ("0.00191,0.00116,0.00199,0.00146,0,0.00035"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00982241"); index_3 ("0.02515,0.10525,0.22825,0.35725,0.44025,0.70625"); values ("0.0452,0.0431,0.0431,0.0391,0.00349,0.00847"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.02795,0.45225,1.11825,1.89825,2.36825,3.76825"); values ("0.0734,0.0734,0.0669,0.0529,0.0134,0.00666"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00015"); index_3 ("0.178,0.265,0.318,0.363,0.4,0.542"); values ("0.000496,0.000745,0.00231,0.00129,0.000171,0.000171"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00982241"); index_3 ("0.1891,0.316,0.438,0.567,0.65,0.917"); values ("0.0144,0.0414,0.0456,0.0366,0.00596,0.00596"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0865278"); index_3 ("0.2097,0.669,1.335,2.115,2.585,3.975"); values ("0.0655,0.0702,0.0702,0.0497,0.0166,0.00354"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.35585,0.531,0.618,0.667,0.713,0.844"); values ("0.000408,0.000209,0.00165,0.00165,0,0.000203"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00982241"); index_3 ("0.3717,0.612,0.749,0.878,0.96,1.216"); values ("0,0.0294,0.048,0.0342,0.00889,0.00354"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0865278"); index_3 ("0.4134,1.014,1.657,2.417,2.857,4.277"); values ("0.0303,0.0734,0.0719,0.0511,0.0197,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.094,1.596,1.766,1.836,1.875,2.107"); values ("0.000215,0,0.000953,0.00136,9.84e-05,9.84e-05"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00982241"); index_3 ("1.117,1.725,1.994,2.171,2.27,2.56"); values ("0.00216,0.00947,0.03,0.03,0.00575,0.00522"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.2108,2.34,3,3.76,4.2,5.6"); values ("0,0.0552,0.0864,0.0365,0.0234,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.03005,0.03565,0.04085,0.04955,0.05695,0.08205"); values ("-0.00139,-0.0179,-0.0133,-0.00536,-0.00194,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00179151"); index_3 ("0.03095,0.03895,0.04785,0.06125,0.07125,0.10385"); values ("-0.0415,-0.12,-0.0977,-0.0467,-0.0178,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00641901"); index_3 ("0.03165,0.04635,0.06595,0.09235,0.11025,0.16525"); values ("-0.132,-0.182,-0.171,-0.0913,-0.0378,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0229995"); index_3 ("0.03225,0.07075,0.12925,0.20225,0.24825,0.38425"); values ("-0.215,-0.215,-0.21,-0.131,-0.0493,-0.00552"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.03285,0.16525,0.37025,0.62025,0.77125,1.22825"); values ("-0.235,-0.235,-0.221,-0.153,-0.0531,-0.00827"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.139,0.1486,0.1572,0.1702,0.18,0.209"); values ("-0.00104,-0.0102,-0.00863,-0.00383,-0.00168,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00179151"); index_3 ("0.1411,0.1546,0.1668,0.183,0.1944,0.227"); values ("-0.0163,-0.0793,-0.0793,-0.0401,-0.0164,-0.00137"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00641901"); index_3 ("0.1444,0.1668,0.1894,0.217,0.235,0.288"); values ("-0.053,-0.153,-0.153,-0.0978,-0.0306,-0.00866"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0229995"); index_3 ("0.1478,0.1956,0.254,0.327,0.372,0.508"); values ("-0.132,-0.214,-0.211,-0.129,-0.0548,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0865278"); index_3 ("0.1502,0.289,0.494,0.744,0.895,1.352"); values ("-0.221,-0.228,-0.228,-0.146,-0.0604,-0.000928"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.3841,0.4068,0.4261,0.4568,0.473,0.512"); values ("0,-0.00476,-0.00364,-0.00164,-0.00138,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00179151"); index_3 ("0.3867,0.4174,0.4439,0.477,0.494,0.539"); values ("-0.00242,-0.0396,-0.0334,-0.025,-0.0129,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00641901"); index_3 ("0.3919,0.4413,0.482,0.523,0.547,0.61"); values ("-0.0125,-0.081,-0.0893,-0.0798,-0.0165,-0.0165"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0229995"); index_3 ("0.4016,0.494,0.57,0.65,0.697,0.832"); values ("-0.0158,-0.163,-0.163,-0.147,-0.0291,-0.0261"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0865278"); index_3 ("0.4108,0.613,0.82,1.067,1.216,1.677"); values ("-0.0824,-0.226,-0.226,-0.153,-0.0564,-0.00437"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.7919,0.8372,0.8727,0.932,0.957,1.012"); values ("0,-0.00238,-0.00218,-0.000553,-0.00111,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00179151"); index_3 ("0.7949,0.8548,0.9022,0.963,0.989,1.049"); values ("0,-0.0215,-0.0193,-0.0125,-0.0105,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00641901"); index_3 ("0.8011,0.8936,0.965,1.035,1.066,1.141"); values ("-0.00239,-0.0476,-0.0495,-0.0495,-0.025,-0.0027"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0229995"); index_3 ("0.81505,0.985,1.103,1.208,1.263,1.411"); values ("-0.00522,-0.0922,-0.118,-0.118,-0.0323,-0.0181"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0865278"); index_3 ("0.8368,1.163,1.409,1.669,1.819,2.263"); values ("-0.00105,-0.19,-0.19,-0.169,-0.0382,-0.025"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.147,1.2158,1.2659,1.3498,1.382,1.452"); values ("0,-0.00157,-0.00166,-0.000267,-0.00092,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00179151"); index_3 ("1.1502,1.24,1.3053,1.389,1.422,1.495"); values ("0,-0.0144,-0.0153,-0.00785,-0.00912,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00641901"); index_3 ("1.1571,1.2911,1.386,1.478,1.516,1.603"); values ("0,-0.0345,-0.0386,-0.0368,-0.0239,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0229995"); index_3 ("1.173,1.408,1.562,1.691,1.753,1.91"); values ("-0.00545,-0.065,-0.0963,-0.0963,-0.0373,-0.0102"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.2034,1.63,1.916,2.196,2.35,2.81"); values ("0,-0.146,-0.181,-0.153,-0.0492,-0.0117"); }
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0294682,0.0321989,0.0384067,0.0524707,0.0846571,0.159199,0.333128", \
                "0.0346912,0.0374602,0.0437672,0.0580262,0.0904362,0.165159,0.339214", \
                "0.0479996,0.0507056,0.0569881,0.0712276,0.103838,0.178836,0.353083", \
                "0.0754347,0.0790529,0.0879226,0.103072,0.135498,0.210599,0.385102", \
                "0.119803,0.126216,0.139972,0.165035,0.210821,0.284921,0.459313", \
                "0.192867,0.202864,0.223672,0.266079,0.33951,0.455364,0.642948", \
                "0.321028,0.33548,0.368669,0.429598,0.549585,0.735363,1.01953");
        }
        cell_fall ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0394538,0.0430001,0.0507127,0.0672109,0.102729,0.181699,0.362501", \
                "0.0434082,0.0469132,0.0546192,0.0711899,0.106876,0.185957,0.366844", \
                "0.0526736,0.0560066,0.0636099,0.0799496,0.115704,0.194968,0.375956", \
                "0.0710209,0.074814,0.0834833,0.100602,0.136693,0.215567,0.396897", \
                "0.0983216,0.103238,0.114948,0.137021,0.182046,0.263569,0.444797", \
                "0.12762,0.135686,0.152928,0.187479,0.251619,0.363875,0.554953", \
                "0.13282,0.144933,0.170761,0.224634,0.324405,0.495439,0.772979");
        }
        rise_transition ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0295786,0.0334844,0.0425654,0.0633634,0.110035,0.216405,0.464117", \
                "0.029581,0.0334753,0.0426121,0.0634037,0.110035,0.216403,0.464117", \
                "0.0307769,0.0342019,0.0424404,0.0632962,0.110149,0.216452,0.464119", \
                "0.0460983,0.0481747,0.0542958,0.0691122,0.109884,0.216359,0.464128", \
                "0.0788267,0.082655,0.0896065,0.104288,0.134377,0.219857,0.464153", \
                "0.134875,0.140157,0.151932,0.17472,0.216451,0.286722,0.476736", \
                "0.219933,0.2283,0.247538,0.285408,0.355459,0.466087,0.6373");
        }
        fall_transition ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0328406,0.036446,0.0447305,0.0638001,0.107762,0.210329,0.450908", \
                "0.0326236,0.0362555,0.0446779,0.0638419,0.10777,0.21033,0.450906", \
                "0.0325026,0.0357411,0.0438719,0.063404,0.107686,0.21033,0.450911", \
                "0.039411,0.0426115,0.0498341,0.066961,0.107506,0.210268,0.450921", \
                "0.056527,0.060447,0.0692268,0.0874498,0.125145,0.214572,0.445723", \
                "0.0922145,0.0977937,0.10968,0.133662,0.179739,0.266916,0.467911", \
                "0.15354,0.162143,0.18035,0.217259,0.282284,0.39615,0.6009");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01965,0.02615,0.03625,0.05365,0.07445,0.12625"); values ("0.00823,0.00839,0.00765,0.00166,0.000938,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00982241"); index_3 ("0.02095,0.04055,0.07375,0.12425,0.15725,0.25025"); values ("0.178,0.182,0.137,0.0729,0.0342,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0351939"); index_3 ("0.02145,0.07655,0.16725,0.29225,0.36625,0.58625"); values ("0.226,0.234,0.185,0.119,0.0518,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.02195,0.14725,0.35625,0.63325,0.79425,1.26825"); values ("0.249,0.249,0.199,0.139,0.0546,0.00451"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0637,0.0793,0.091,0.1076,0.1274,0.1803"); values ("0.000568,0.00636,0.00749,0.00227,0.000459,0.000459"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00982241"); index_3 ("0.0688,0.0973,0.1288,0.1763,0.2073,0.3053"); values ("0.0531,0.195,0.142,0.0816,0.0325,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0351939"); index_3 ("0.0718,0.1321,0.2233,0.3493,0.4233,0.6413"); values ("0.186,0.234,0.183,0.119,0.0523,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0865278"); index_3 ("0.0735,0.2033,0.4123,0.6893,0.8503,1.3243"); values ("0.236,0.244,0.203,0.134,0.0591,0"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00015"); index_3 ("0.172,0.2219,0.2503,0.282,0.304,0.352"); values ("0,0.00216,0.00354,0.00157,0.000884,0.000128"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00982241"); index_3 ("0.1837,0.26,0.305,0.354,0.386,0.477"); values ("0,0.0927,0.143,0.0734,0.0355,0"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0351939"); index_3 ("0.1952,0.306,0.395,0.518,0.59,0.813"); values ("0,0.229,0.198,0.111,0.0546,0"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0865278"); index_3 ("0.2028,0.376,0.585,0.862,1.023,1.495"); values ("0.116,0.244,0.203,0.134,0.0594,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.5091,0.673,0.737,0.808,0.838,0.911"); values ("0,0.000659,0.00187,0.000409,0.000877,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00982241"); index_3 ("0.5316,0.744,0.847,0.94,0.982,1.083"); values ("0,0.0333,0.0697,0.0444,0.034,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0351939"); index_3 ("0.5595,0.849,1,1.136,1.21,1.418"); values ("0,0.0875,0.164,0.115,0.0551,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0865278"); index_3 ("0.5862,0.969,1.189,1.457,1.612,2.102"); values ("0,0.163,0.262,0.0867,0.0709,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.098,1.462,1.565,1.68,1.72,1.823"); values ("0,0.000297,0.00128,0.000133,0.000396,0.000396"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00982241"); index_3 ("1.119,1.576,1.745,1.895,1.953,2.078"); values ("0,0.0155,0.0473,0.0234,0.0234,0.00858"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0351939"); index_3 ("1.1592,1.731,1.988,2.202,2.3,2.52"); values ("0,0.0443,0.104,0.074,0.0529,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.2178,1.931,2.28,2.58,2.74,3.21"); values ("0,0.0874,0.18,0.131,0.0607,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02175,0.03245,0.04595,0.06265,0.07585,0.14425"); values ("-0.00409,-0.006,-0.006,-0.0037,-0.00039,-0.00032"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00641901"); index_3 ("0.02385,0.04535,0.07635,0.10925,0.13125,0.20725"); values ("-0.107,-0.107,-0.116,-0.0946,-0.0105,-0.0169"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0229995"); index_3 ("0.02515,0.07295,0.14325,0.22125,0.26825,0.41925"); values ("-0.17,-0.177,-0.177,-0.142,-0.0344,-0.015"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.02625,0.16925,0.38725,0.64125,0.79325,1.25825"); values ("-0.218,-0.218,-0.211,-0.157,-0.0479,-0.0124"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.00015"); index_3 ("0.0896,0.1106,0.1267,0.1431,0.1556,0.2222"); values ("-0.001,-0.00414,-0.00592,-0.00396,-0.000365,-0.000365"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.00641901"); index_3 ("0.0928,0.1261,0.1568,0.1892,0.2102,0.2872"); values ("-0.0304,-0.108,-0.117,-0.0965,-0.0135,-0.0135"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.0229995"); index_3 ("0.0959,0.1534,0.2232,0.3002,0.3472,0.4992"); values ("-0.11,-0.178,-0.178,-0.145,-0.0315,-0.0175"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.0865278"); index_3 ("0.0987,0.2492,0.4672,0.7212,0.8732,1.3372"); values ("-0.2,-0.214,-0.214,-0.154,-0.0514,-0.00906"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2465,0.3007,0.3328,0.356,0.37,0.467"); values ("-0.000437,-0.00156,-0.00349,-0.00349,-0.000366,-0.000135"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00641901"); index_3 ("0.2517,0.3274,0.376,0.414,0.437,0.51"); values ("-0.0146,-0.0464,-0.0962,-0.0862,-0.0142,-0.0142"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0229995"); index_3 ("0.2585,0.37,0.451,0.528,0.575,0.726"); values ("-0.013,-0.136,-0.171,-0.151,-0.0247,-0.0247"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0865278"); index_3 ("0.267,0.478,0.696,0.949,1.101,1.565"); values ("-0.0809,-0.214,-0.214,-0.155,-0.0499,-0.0105"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.5058,0.6116,0.666,0.701,0.717,0.785"); values ("-0.000357,-0.000664,-0.00231,-0.00231,-0.000781,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00641901"); index_3 ("0.5123,0.65,0.731,0.785,0.812,0.894"); values ("-0.0122,-0.0214,-0.0642,-0.0642,-0.0214,-0.00397"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0229995"); index_3 ("0.5225,0.724,0.845,0.94,0.991,1.137"); values ("-0.00763,-0.0746,-0.131,-0.131,-0.0316,-0.0194"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0865278"); index_3 ("0.54017,0.886,1.121,1.37,1.52,1.982"); values ("0,-0.18,-0.218,-0.158,-0.0499,-0.0108"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.061,1.2836,1.378,1.436,1.457,1.523"); values ("-0.000166,-0.00032,-0.0014,-0.0014,-0.000842,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00641901"); index_3 ("1.07,1.3434,1.477,1.562,1.596,1.682"); values ("-0.00579,-0.0111,-0.0408,-0.0408,-0.025,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0229995"); index_3 ("1.085,1.455,1.652,1.788,1.85,2.011"); values ("-0.00999,-0.0348,-0.0913,-0.0913,-0.0422,-0.00406"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.117,1.719,2.053,2.34,2.49,2.93"); values ("0,-0.103,-0.176,-0.149,-0.0584,-0.00536"); }
        }
      }
    }
  }
}
