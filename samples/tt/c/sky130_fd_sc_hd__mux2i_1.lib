/* obtrace Liberty: cell sky130_fd_sc_hd__mux2i_1, view c, corner tt; written by obtrace.liberty.writer */
library ("obtrace_c_tt__sky130_fd_sc_hd__mux2i_1") {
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
    /* filtering (obtrace specification, 4.2): view c: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; decoupled: each coupling capacitor between nets a and b written as a ground capacitor of the same value on a and one on b */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.1): arc S->Y negative_unate, error 0.1271 against 0.1 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A0->Y negative_unate when !A1&!S, error 0.0003152 against 0.003879 */
    /* left out (obtrace specification, 10.1): receiver A0 fall, error 0.1207 against 0.02896 */
    /* left out (obtrace specification, 10.1): receiver A0 rise, error 0.005304 against 0.004516 */
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.1189 against 0.02882 */
    /* left out (obtrace specification, 10.1): receiver A1 rise, error 0.005074 against 0.00453 */
    /* left out (obtrace specification, 10.1): receiver S fall, error 0.05137 against 0.02653 */
    /* left out (obtrace specification, 10.1): receiver S rise, error 0.00339 against 0.002585 */
    /* left out (obtrace specification, 9.2): arc A0->Y negative_unate when !A1&!S, error 0.04917 against 0.006713, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc A0->Y negative_unate when A1&!S, error 0.04917 against 0.006713, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc A1->Y negative_unate when !A0&S, error 0.03874 against 0.005631, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc A1->Y negative_unate when A0&S, error 0.03874 against 0.005631, timed from NLDM */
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
      capacitance : 0.00222099;
      rise_capacitance : 0.0023749;
      fall_capacitance : 0.00206707;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00233412;
      rise_capacitance : 0.00248513;
      fall_capacitance : 0.0021831;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00454717;
      rise_capacitance : 0.00472347;
      fall_capacitance : 0.00437086;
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
        related_pin : "A0";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0795857,0.0899757,0.11304,0.164145,0.278211,0.535153,1.1171", \
                "0.0834022,0.0938702,0.11713,0.168611,0.28314,0.540467,1.12265", \
                "0.0938626,0.104306,0.127606,0.179351,0.294445,0.552416,1.13505", \
                "0.121767,0.132002,0.154973,0.206436,0.321653,0.580249,1.16363", \
                "0.185753,0.198448,0.223236,0.273582,0.387709,0.64602,1.22992", \
                "0.293755,0.312575,0.352213,0.42522,0.554046,0.802084,1.38487", \
                "0.46334,0.492429,0.54799,0.666928,0.862435,1.16835,1.74856");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0290047,0.0329151,0.0414141,0.0598857,0.100604,0.191806,0.39792", \
                "0.0335312,0.0374602,0.0460102,0.0645652,0.105372,0.196638,0.402788", \
                "0.0444216,0.0481266,0.0565476,0.0751296,0.116047,0.207412,0.41363", \
                "0.062489,0.068022,0.079106,0.099778,0.140524,0.231957,0.438248", \
                "0.0830021,0.0914609,0.109141,0.141334,0.19799,0.288939,0.494985", \
                "0.100033,0.113477,0.140516,0.190923,0.277557,0.41753,0.630446", \
                "0.0842821,0.104825,0.145369,0.224344,0.357379,0.575753,0.908117");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0775031,0.090985,0.121425,0.19014,0.345551,0.697697,1.49662", \
                "0.077451,0.090953,0.121414,0.19014,0.345551,0.697698,1.49662", \
                "0.077221,0.090809,0.121366,0.190141,0.345553,0.697701,1.49661", \
                "0.078307,0.091042,0.120726,0.190065,0.345565,0.697703,1.49662", \
                "0.103808,0.113807,0.137841,0.194214,0.340376,0.697873,1.49664", \
                "0.156422,0.171843,0.20413,0.259409,0.375433,0.691008,1.49675", \
                "0.240824,0.26413,0.314586,0.401413,0.545261,0.795215,1.49708");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0248198,0.0293919,0.0397334,0.0631912,0.116502,0.237637,0.512759", \
                "0.0246071,0.0292625,0.0396866,0.063181,0.116499,0.237636,0.512759", \
                "0.026108,0.030227,0.039907,0.063021,0.116491,0.23764,0.51276", \
                "0.037354,0.041891,0.051133,0.069807,0.11784,0.237658,0.512775", \
                "0.059395,0.066188,0.07832,0.103251,0.144024,0.241628,0.504335", \
                "0.0993943,0.109072,0.129419,0.163349,0.223075,0.316837,0.529899", \
                "0.169599,0.18502,0.216434,0.269601,0.359204,0.498427,0.71622");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02365,0.04625,0.08135,0.11625,0.14325,0.23725"); values ("0.00281,0.00197,0.00264,0.002,0,0.000517"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0058598"); index_3 ("0.02625,0.08245,0.17225,0.27325,0.33725,0.53725"); values ("0.039,0.036,0.0344,0.0282,0.00475,0.00475"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.02765,0.16725,0.38925,0.65325,0.81125,1.28825"); values ("0.0517,0.0517,0.0459,0.0362,0.0095,0.00412"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.02955,0.47125,1.17825,2.03825,2.54825,4.05825"); values ("0.0588,0.0588,0.0514,0.0392,0.0117,0.00375"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1323,0.1829,0.218,0.252,0.277,0.373"); values ("0.000377,0.00176,0.00286,0.00191,0.000253,0.000253"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0058598"); index_3 ("0.1415,0.222,0.308,0.405,0.466,0.673"); values ("0.0156,0.0368,0.0368,0.0284,0.00613,0.00304"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0200604"); index_3 ("0.1508,0.305,0.527,0.792,0.95,1.432"); values ("0.0449,0.0488,0.0488,0.033,0.0127,0.000737"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.16,0.615,1.322,2.182,2.692,4.202"); values ("0.0571,0.0571,0.0531,0.0375,0.0134,0.00203"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.3692,0.511,0.587,0.632,0.663,0.762"); values ("0.00043,0.000332,0.0018,0.0018,0,0.000473"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0058598"); index_3 ("0.3844,0.585,0.704,0.808,0.873,1.058"); values ("0.00138,0.0197,0.0335,0.0273,0.00513,0.00513"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0200604"); index_3 ("0.4062,0.694,0.909,1.165,1.317,1.807"); values ("0,0.0502,0.0506,0.034,0.0133,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0721082"); index_3 ("0.4393,0.99,1.697,2.557,3.067,4.587"); values ("0.0392,0.0551,0.055,0.0355,0.0154,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.132,1.558,1.711,1.793,1.828,1.955"); values ("0.000127,0.000127,0.000932,0.00104,0.000408,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0058598"); index_3 ("1.1541,1.686,1.928,2.096,2.176,2.4"); values ("0.000616,0.00732,0.0188,0.0188,0.00753,0.000942"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.1932,1.915,2.26,2.54,2.69,3.17"); values ("0,0.02,0.0428,0.0346,0.0135,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.2707,2.34,3.05,3.9,4.4,5.93"); values ("0,0.0486,0.0611,0.0305,0.0168,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01684,0.02425,0.03505,0.04655,0.05475,0.08505"); values ("-0.00729,-0.00729,-0.00771,-0.00637,-0.000211,-0.00139"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00257976"); index_3 ("0.01754,0.03065,0.04985,0.07035,0.08335,0.12625"); values ("-0.0708,-0.0709,-0.0742,-0.0617,-0.00974,-0.00974"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00883152"); index_3 ("0.01816,0.04455,0.08465,0.12925,0.15625,0.23825"); values ("-0.12,-0.12,-0.117,-0.0965,-0.0213,-0.0136"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0302337"); index_3 ("0.01875,0.08965,0.20025,0.32725,0.40225,0.62725"); values ("-0.154,-0.154,-0.142,-0.115,-0.0297,-0.0138"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.01925,0.17625,0.42425,0.71325,0.88225,1.38825"); values ("-0.165,-0.165,-0.149,-0.121,-0.0328,-0.0134"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0579,0.0738,0.0866,0.0976,0.1055,0.1355"); values ("-0.00284,-0.00395,-0.0087,-0.00603,-0.00081,-0.00081"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00257976"); index_3 ("0.0598,0.0817,0.101,0.1213,0.1342,0.1773"); values ("-0.0154,-0.0694,-0.075,-0.0623,-0.0097,-0.0097"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00883152"); index_3 ("0.0616,0.0961,0.1361,0.1803,0.2073,0.2893"); values ("-0.0651,-0.119,-0.119,-0.0966,-0.0212,-0.0137"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0302337"); index_3 ("0.0634,0.1417,0.2523,0.3793,0.4543,0.6783"); values ("-0.13,-0.148,-0.148,-0.109,-0.0356,-0.0081"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0721082"); index_3 ("0.0648,0.2283,0.4763,0.7653,0.9343,1.4443"); values ("-0.159,-0.159,-0.155,-0.114,-0.0394,-0.00643"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.11161,0.1403,0.1613,0.1753,0.184,0.217"); values ("-0.00188,-0.00188,-0.00583,-0.00574,-0.000468,-0.00101"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00257976"); index_3 ("0.1151,0.1537,0.1824,0.205,0.218,0.258"); values ("-0.0133,-0.0348,-0.0623,-0.061,-0.0104,-0.0104"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00883152"); index_3 ("0.1191,0.1749,0.218,0.262,0.288,0.372"); values ("-0.00418,-0.11,-0.112,-0.105,-0.017,-0.017"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0302337"); index_3 ("0.123,0.223,0.334,0.461,0.536,0.761"); values ("-0.0706,-0.147,-0.147,-0.11,-0.0351,-0.00844"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1257,0.311,0.559,0.848,1.017,1.522"); values ("-0.123,-0.157,-0.157,-0.112,-0.0411,-0.00512"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2202,0.278,0.3136,0.3341,0.344,0.387"); values ("-0.000934,-0.000934,-0.00362,-0.00429,-0.00114,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00257976"); index_3 ("0.22649,0.2971,0.345,0.377,0.392,0.448"); values ("-0.0117,-0.0146,-0.0435,-0.0435,-0.0157,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00883152"); index_3 ("0.235361,0.335,0.403,0.455,0.483,0.56"); values ("-0.0153,-0.0486,-0.0917,-0.0917,-0.0218,-0.0153"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0302337"); index_3 ("0.2451,0.408,0.524,0.649,0.722,0.951"); values ("0,-0.134,-0.148,-0.113,-0.0357,-0.00704"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0721082"); index_3 ("0.2511,0.505,0.748,1.033,1.199,1.715"); values ("-0.0442,-0.16,-0.16,-0.113,-0.0434,-0.00191"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.4469,0.5734,0.6348,0.668,0.681,0.717"); values ("-0.000427,-0.000427,-0.00221,-0.00267,-0.00139,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00257976"); index_3 ("0.4572,0.6043,0.684,0.734,0.754,0.805"); values ("-0.00553,-0.0071,-0.0279,-0.0279,-0.017,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00883152"); index_3 ("0.4745,0.661,0.773,0.852,0.886,0.974"); values ("-0.0093,-0.0248,-0.0604,-0.0604,-0.0327,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0302337"); index_3 ("0.4992,0.783,0.963,1.107,1.183,1.389"); values ("-0.00868,-0.068,-0.113,-0.113,-0.0298,-0.0177"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0721082"); index_3 ("0.5143,0.922,1.187,1.471,1.632,2.152"); values ("0,-0.127,-0.167,-0.108,-0.047,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.932,1.2162,1.3223,1.378,1.398,1.445"); values ("-0.00019,-0.00019,-0.00134,-0.00157,-0.00106,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00257976"); index_3 ("0.947,1.2622,1.397,1.48,1.509,1.571"); values ("-0.00201,-0.00388,-0.0168,-0.0168,-0.014,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00883152"); index_3 ("0.976,1.351,1.536,1.663,1.709,1.809"); values ("-0.00295,-0.014,-0.0376,-0.0376,-0.0295,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0302337"); index_3 ("1.028,1.543,1.831,2.044,2.136,2.36"); values ("-0.00554,-0.0367,-0.0766,-0.0766,-0.0417,-0.00207"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.07,1.76,2.167,2.49,2.66,3.16"); values ("-0.00445,-0.0708,-0.121,-0.121,-0.0321,-0.0146"); }
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0822067,0.0925867,0.115633,0.166717,0.280758,0.537682,1.11963", \
                "0.0859232,0.0963812,0.119625,0.171084,0.285588,0.542898,1.12508", \
                "0.0963036,0.106737,0.130022,0.181745,0.29682,0.554763,1.1374", \
                "0.124091,0.134337,0.157302,0.208747,0.323948,0.582534,1.1659", \
                "0.187536,0.200356,0.225207,0.275824,0.389937,0.648239,1.23214", \
                "0.295144,0.313873,0.353824,0.426994,0.556176,0.804264,1.38705", \
                "0.46449,0.493616,0.54926,0.66833,0.864075,1.1705,1.75071");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0304179,0.0346328,0.0436557,0.0628497,0.104333,0.196176,0.402776", \
                "0.0349702,0.0391792,0.0482242,0.0674872,0.109055,0.20096,0.407596", \
                "0.0460686,0.0499836,0.0587886,0.0779876,0.119638,0.211638,0.418337", \
                "0.066186,0.071605,0.082467,0.10281,0.144061,0.236111,0.442874", \
                "0.090106,0.0984823,0.115156,0.146986,0.201734,0.293046,0.499573", \
                "0.113077,0.125817,0.151616,0.200155,0.284558,0.422374,0.636313", \
                "0.106568,0.126015,0.164689,0.240499,0.371302,0.584535,0.916809");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.076335,0.089741,0.120076,0.188685,0.344017,0.696119,1.49501", \
                "0.076326,0.089737,0.120074,0.188685,0.344017,0.69612,1.49501", \
                "0.076292,0.089725,0.120076,0.188691,0.344021,0.696122,1.49502", \
                "0.077882,0.090472,0.119898,0.188699,0.344038,0.696128,1.49502", \
                "0.103761,0.113657,0.137341,0.193351,0.33906,0.69629,1.49504", \
                "0.15669,0.172015,0.204222,0.259186,0.374581,0.689635,1.49515", \
                "0.241031,0.26427,0.314709,0.401556,0.545358,0.794311,1.49545");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0281207,0.0327925,0.0432609,0.0667798,0.119989,0.240988,0.516096", \
                "0.0277681,0.0325807,0.0431817,0.066765,0.119989,0.240987,0.516096", \
                "0.028569,0.032881,0.042909,0.066457,0.119968,0.240992,0.516098", \
                "0.039574,0.044053,0.052993,0.072145,0.120834,0.241006,0.516106", \
                "0.061747,0.0683912,0.080292,0.105065,0.145624,0.244236,0.507734", \
                "0.102365,0.11173,0.131529,0.164954,0.224289,0.318156,0.532475", \
                "0.173136,0.188089,0.218754,0.271194,0.360313,0.499329,0.71723");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02535,0.04895,0.08395,0.11825,0.14225,0.22925"); values ("0.00242,0.00216,0.00247,0.00225,0,0.000559"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0058598"); index_3 ("0.02815,0.08545,0.17525,0.27525,0.33725,0.53025"); values ("0.0373,0.0363,0.0342,0.0291,0.00492,0.00492"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.02965,0.17025,0.39225,0.65525,0.81225,1.28825"); values ("0.0514,0.0514,0.0462,0.0361,0.00985,0.00381"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.03175,0.47025,1.17825,2.03825,2.54825,4.05825"); values ("0.0592,0.0592,0.0508,0.0398,0.0111,0.00433"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1331,0.1854,0.221,0.254,0.277,0.365"); values ("0.000352,0.00171,0.00284,0.00207,0.000276,0.000276"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0058598"); index_3 ("0.1425,0.225,0.311,0.407,0.467,0.666"); values ("0.0143,0.0368,0.0368,0.0291,0.00603,0.00351"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0200604"); index_3 ("0.152,0.307,0.529,0.792,0.949,1.422"); values ("0.0444,0.0488,0.0488,0.0336,0.0124,0.00132"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1614,0.614,1.322,2.182,2.692,4.192"); values ("0.0574,0.0574,0.0526,0.0379,0.013,0.00259"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.3696,0.513,0.589,0.634,0.664,0.756"); values ("0.000422,0.000332,0.0018,0.0018,0,0.000528"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0058598"); index_3 ("0.3851,0.586,0.706,0.809,0.872,1.051"); values ("0.00152,0.0195,0.0333,0.0282,0.0053,0.0053"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0200604"); index_3 ("0.407,0.697,0.912,1.166,1.317,1.807"); values ("0,0.0498,0.051,0.0343,0.0133,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0721082"); index_3 ("0.4403,0.989,1.697,2.557,3.067,4.577"); values ("0.0396,0.055,0.055,0.0356,0.0153,0.000129"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.133,1.558,1.712,1.793,1.829,1.949"); values ("0.000127,0.000127,0.000925,0.00108,0.00041,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0058598"); index_3 ("1.1544,1.687,1.929,2.098,2.177,2.4"); values ("0.000494,0.00743,0.0187,0.0187,0.00798,0.000535"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.1935,1.924,2.27,2.55,2.7,3.16"); values ("0,0.0198,0.0428,0.0345,0.0136,0.000516"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.271,2.34,3.05,3.9,4.4,5.93"); values ("0,0.0486,0.0611,0.0305,0.0168,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01661,0.02435,0.03645,0.04985,0.05955,0.10385"); values ("-0.00726,-0.00669,-0.00669,-0.0054,-0.000172,-0.000925"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0058598"); index_3 ("0.01791,0.03965,0.07195,0.10665,0.12725,0.19525"); values ("-0.0961,-0.098,-0.098,-0.0844,-0.018,-0.00993"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.01865,0.07005,0.14925,0.23825,0.29025,0.45125"); values ("-0.141,-0.141,-0.133,-0.11,-0.0285,-0.0119"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.01945,0.17925,0.42925,0.72025,0.88925,1.39825"); values ("-0.162,-0.162,-0.149,-0.119,-0.035,-0.0109"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0572,0.0747,0.0883,0.1007,0.11,0.1533"); values ("-0.00208,-0.00409,-0.00782,-0.00525,-0.000561,-0.000561"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0058598"); index_3 ("0.0606,0.091,0.1228,0.1573,0.1783,0.2463"); values ("-0.0393,-0.0995,-0.0995,-0.0839,-0.0165,-0.0114"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0200604"); index_3 ("0.0628,0.1221,0.2013,0.2903,0.3423,0.5033"); values ("-0.107,-0.137,-0.137,-0.107,-0.0322,-0.00814"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0721082"); index_3 ("0.0649,0.2313,0.4813,0.7723,0.9413,1.4443"); values ("-0.156,-0.156,-0.156,-0.112,-0.0415,-0.00496"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.11134,0.1434,0.1658,0.1808,0.1908,0.23"); values ("-0.00168,-0.00168,-0.00555,-0.00525,-0.000148,-0.00109"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0058598"); index_3 ("0.1173,0.1668,0.205,0.239,0.26,0.328"); values ("-0.0192,-0.066,-0.0996,-0.0865,-0.014,-0.014"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0200604"); index_3 ("0.1216,0.204,0.283,0.372,0.424,0.585"); values ("-0.0382,-0.137,-0.137,-0.106,-0.0326,-0.0078"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1257,0.313,0.563,0.854,1.023,1.532"); values ("-0.121,-0.156,-0.156,-0.112,-0.0417,-0.00416"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2212,0.2852,0.3232,0.345,0.355,0.415"); values ("-0.000844,-0.000844,-0.00342,-0.00401,-0.000893,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0058598"); index_3 ("0.23222,0.3233,0.385,0.429,0.452,0.515"); values ("-0.0157,-0.0307,-0.0719,-0.0719,-0.0198,-0.0103"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0200604"); index_3 ("0.2421,0.38,0.474,0.561,0.613,0.775"); values ("-0.00446,-0.1,-0.13,-0.119,-0.0201,-0.0201"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0721082"); index_3 ("0.2512,0.507,0.753,1.038,1.205,1.725"); values ("-0.0447,-0.158,-0.158,-0.115,-0.0405,-0.00445"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.45,0.5841,0.649,0.683,0.696,0.741"); values ("-0.000403,-0.000403,-0.00209,-0.00267,-0.00117,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0058598"); index_3 ("0.4691,0.643,0.744,0.811,0.839,0.913"); values ("-0.00883,-0.0154,-0.0472,-0.0472,-0.0263,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0200604"); index_3 ("0.4915,0.741,0.891,1.004,1.059,1.208"); values ("-0.00932,-0.0486,-0.0959,-0.0959,-0.0354,-0.00818"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0721082"); index_3 ("0.5146,0.923,1.194,1.484,1.652,2.162"); values ("0,-0.127,-0.16,-0.108,-0.0459,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.647,0.8448,0.929,0.972,0.987,1.035"); values ("-0.000273,-0.000273,-0.00165,-0.00212,-0.00112,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0058598"); index_3 ("0.672,0.9186,1.049,1.134,1.166,1.243"); values ("-0.0058,-0.0113,-0.0372,-0.0372,-0.0258,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0200604"); index_3 ("0.703,1.036,1.231,1.372,1.435,1.595"); values ("-0.0091,-0.0343,-0.0768,-0.0768,-0.0378,-0.00282"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0721082"); index_3 ("0.7411,1.27,1.598,1.893,2.063,2.563"); values ("0,-0.0982,-0.139,-0.125,-0.028,-0.0187"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.937,1.2342,1.345,1.4,1.419,1.472"); values ("-0.000182,-0.000182,-0.00128,-0.00167,-0.000986,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0058598"); index_3 ("0.967,1.3242,1.493,1.601,1.64,1.722"); values ("-0.00362,-0.00819,-0.0293,-0.0293,-0.0237,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.011,1.471,1.72,1.896,1.968,2.135"); values ("-0.00594,-0.0255,-0.0615,-0.0615,-0.0388,-0.000167"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.071,1.766,2.176,2.5,2.67,3.17"); values ("-0.00494,-0.0698,-0.12,-0.12,-0.0325,-0.0142"); }
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.119233,0.129365,0.152001,0.202558,0.31611,0.572702,1.15446", \
                "0.123794,0.13394,0.156606,0.207206,0.32079,0.577394,1.15915", \
                "0.134162,0.144341,0.167075,0.217807,0.331546,0.588259,1.17007", \
                "0.151802,0.161999,0.184811,0.235685,0.34961,0.606504,1.18844", \
                "0.173877,0.184118,0.206928,0.258087,0.3723,0.629482,1.21136", \
                "0.196796,0.207095,0.230152,0.281709,0.397449,0.658009,1.24054", \
                "0.195766,0.2057,0.227134,0.2775,0.391968,0.64948,1.23339");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0887587,0.0927937,0.101507,0.120226,0.161067,0.25227,0.458373", \
                "0.0940062,0.0980422,0.106758,0.125476,0.166316,0.257518,0.463622", \
                "0.107325,0.111367,0.120092,0.138825,0.179676,0.270882,0.476992", \
                "0.13907,0.143131,0.151898,0.170695,0.211642,0.302908,0.509034", \
                "0.201057,0.20531,0.214103,0.233342,0.273237,0.364476,0.571119", \
                "0.300958,0.305635,0.315427,0.33564,0.378039,0.47032,0.673394", \
                "0.465887,0.471831,0.483158,0.50618,0.546964,0.639141,0.846177");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.076348,0.089747,0.120072,0.188679,0.344011,0.696114,1.49501", \
                "0.076348,0.08975,0.120075,0.188681,0.344013,0.696117,1.49501", \
                "0.076366,0.089765,0.120085,0.188689,0.344019,0.696116,1.49502", \
                "0.076415,0.089803,0.120131,0.188728,0.34404,0.696126,1.49502", \
                "0.076658,0.090049,0.120369,0.188967,0.344286,0.696165,1.49504", \
                "0.0770842,0.0903289,0.120552,0.189058,0.344434,0.696594,1.49515", \
                "0.0802606,0.0930719,0.12232,0.189611,0.3446,0.69676,1.4957");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.026652,0.031129,0.041248,0.064243,0.116938,0.237702,0.512759", \
                "0.026651,0.031123,0.041244,0.064242,0.116938,0.237701,0.512759", \
                "0.026655,0.031134,0.04126,0.064267,0.116948,0.237703,0.512761", \
                "0.026729,0.031199,0.04131,0.0643,0.116993,0.237725,0.512772", \
                "0.0282125,0.0326448,0.0426034,0.065292,0.117518,0.237887,0.512757", \
                "0.0327398,0.0368604,0.046299,0.0679462,0.118962,0.238706,0.51319", \
                "0.0423655,0.04659,0.05565,0.07614,0.124094,0.240227,0.51376");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.00273,0.08825,0.12325,0.15725,0.18225,0.26625"); values ("0,0.00126,0.00337,0.0014,0.00062,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.06595,0.51025,1.21825,2.07825,2.58825,4.08825"); values ("0.0584,0.0584,0.0516,0.039,0.0119,0.00366"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1872,0.217,0.252,0.286,0.311,0.393"); values ("0.00181,0.00181,0.00282,0.00195,0.000212,0.000381"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1934,0.634,1.342,2.202,2.712,4.212"); values ("0.0589,0.0589,0.0511,0.0395,0.0114,0.00415"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.473,0.506,0.541,0.575,0.6,0.681"); values ("0.00155,0.00172,0.0029,0.00186,0.0003,0.0003"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0721082"); index_3 ("0.479,0.959,1.667,2.527,3.037,4.507"); values ("0.0532,0.055,0.055,0.0356,0.0153,0.00055"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.36,1.404,1.442,1.477,1.501,1.584"); values ("0.000863,0.00159,0.00267,0.00196,0.000293,0.000293"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.355,1.867,2.57,3.43,3.93,5.41"); values ("0.045,0.0564,0.0544,0.0361,0.0158,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.00597,0.08605,0.09785,0.11025,0.11825,0.14625"); values ("0,-0.00135,-0.0124,-0.000684,-0.00152,-0.00152"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.07445,0.25525,0.50225,0.79125,0.95925,1.44825"); values ("-0.13,-0.158,-0.158,-0.112,-0.0427,-0.00508"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.565,0.592,0.606,0.619,0.628,0.651"); values ("0,-0.004,-0.00757,-0.00489,-0.00111,-0.001"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0721082"); index_3 ("0.568,0.772,1.015,1.3,1.467,1.957"); values ("-0.0943,-0.16,-0.16,-0.113,-0.0424,-0.00525"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.655,1.684,1.706,1.723,1.733,1.772"); values ("-0.00113,-0.0026,-0.00476,-0.00476,-0.000635,-0.000611"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.664,1.901,2.143,2.43,2.59,3.08"); values ("-0.054,-0.165,-0.157,-0.115,-0.0477,0"); }
        }
      }
    }
  }
}
