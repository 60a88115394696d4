/* obtrace Liberty: cell sky130_fd_sc_hd__mux2i_1, view cc, corner tt; written by obtrace.liberty.writer */
library ("obtrace_cc_tt__sky130_fd_sc_hd__mux2i_1") {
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
    /* filtering (obtrace specification, 4.2): view cc: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; coupling capacitors kept between nets */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A1->Y negative_unate when !A0&S, error 2.118e-05 against 0.003102 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc S->Y negative_unate, error 6.386e-05 against 0.002315 */
    /* left out (obtrace specification, 10.1): receiver A0 fall, error 0.1276 against 0.02949 */
    /* left out (obtrace specification, 10.1): receiver A0 rise, error 0.006476 against 0.004606 */
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.1316 against 0.02998 */
    /* left out (obtrace specification, 10.1): receiver A1 rise, error 0.008158 against 0.004719 */
    /* left out (obtrace specification, 10.1): receiver S fall, error 0.06328 against 0.02793 */
    /* left out (obtrace specification, 10.1): receiver S rise, error 0.007065 against 0.003748 */
    /* left out (obtrace specification, 9.2): arc A0->Y negative_unate when !A1&!S, error 0.04777 against 0.006695, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc A0->Y negative_unate when A1&!S, error 0.04777 against 0.006695, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc A1->Y negative_unate when !A0&S, error 0.03825 against 0.005571, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc A1->Y negative_unate when A0&S, error 0.03825 against 0.005571, timed from NLDM */
    /* left out (obtrace specification, 9.2): output_current vectors of arc S->Y positive_unate, error 0.1006 against 0.003572, timed from NLDM */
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
      capacitance : 0.00224508;
      rise_capacitance : 0.00240862;
      fall_capacitance : 0.00208154;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00242135;
      rise_capacitance : 0.0026121;
      fall_capacitance : 0.0022306;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00471397;
      rise_capacitance : 0.00492412;
      fall_capacitance : 0.00450382;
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
          values ("0.0803277,0.0907557,0.113874,0.165036,0.279152,0.5361,1.11805", \
                "0.0838762,0.0943862,0.117719,0.169295,0.28392,0.54129,1.12349", \
                "0.0941036,0.104575,0.127933,0.179783,0.295004,0.553081,1.13578", \
                "0.121933,0.132165,0.155156,0.206666,0.321998,0.58074,1.16424", \
                "0.185581,0.198345,0.223421,0.273728,0.387896,0.646324,1.23038", \
                "0.29302,0.311682,0.35169,0.425007,0.554209,0.802254,1.38516", \
                "0.46145,0.490779,0.54664,0.665965,0.86201,1.16847,1.74871");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0294244,0.033347,0.0418667,0.0603587,0.101092,0.192301,0.398418", \
                "0.0339442,0.0378872,0.0464562,0.0650352,0.10586,0.197136,0.40329", \
                "0.0448056,0.0485336,0.0569776,0.0755846,0.116526,0.207906,0.414131", \
                "0.06284,0.068394,0.079504,0.100214,0.14098,0.232438,0.438743", \
                "0.0832762,0.0917524,0.109472,0.141719,0.198418,0.289402,0.495466", \
                "0.10016,0.113638,0.14073,0.191207,0.277915,0.417961,0.630899", \
                "0.0841271,0.104748,0.145319,0.224557,0.357545,0.576255,0.908312");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.075753,0.089239,0.119683,0.188403,0.343822,0.695955,1.49486", \
                "0.075705,0.089207,0.119673,0.188404,0.343822,0.695955,1.49486", \
                "0.075505,0.089085,0.119633,0.188406,0.343819,0.695963,1.49486", \
                "0.076755,0.08946,0.119055,0.188348,0.343833,0.69596,1.49487", \
                "0.102779,0.112679,0.136514,0.192702,0.338678,0.69613,1.49489", \
                "0.154785,0.171052,0.202921,0.258274,0.374045,0.689295,1.49499", \
                "0.239004,0.26241,0.313012,0.400178,0.544662,0.793825,1.49534");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0246172,0.0291924,0.0395429,0.0630086,0.116314,0.237445,0.512566", \
                "0.0244131,0.0290729,0.0394964,0.062995,0.116311,0.237444,0.512566", \
                "0.025883,0.030001,0.039697,0.06284,0.116298,0.237447,0.512568", \
                "0.037147,0.04169,0.050936,0.069574,0.117614,0.237464,0.512581", \
                "0.059129,0.0659244,0.078068,0.103016,0.143786,0.241395,0.50415", \
                "0.0990701,0.108813,0.129151,0.163098,0.222813,0.316533,0.529666", \
                "0.169136,0.18459,0.216105,0.26932,0.358926,0.498127,0.71598");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02525,0.04755,0.08185,0.11625,0.14225,0.23325"); values ("0.00275,0.00209,0.00263,0.00208,0,0.000534"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0058598"); index_3 ("0.02805,0.08395,0.17325,0.27425,0.33725,0.53425"); values ("0.0386,0.0369,0.034,0.0287,0.00482,0.00482"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.02965,0.16925,0.39025,0.65325,0.81025,1.28825"); values ("0.0517,0.0517,0.0463,0.0361,0.00992,0.00368"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.03155,0.47125,1.17825,2.03825,2.54825,4.05825"); values ("0.059,0.059,0.0511,0.0394,0.0115,0.00401"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1339,0.1835,0.218,0.251,0.276,0.369"); values ("0.000492,0.00169,0.00301,0.0019,0.000261,0.000261"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0058598"); index_3 ("0.1434,0.224,0.309,0.405,0.465,0.669"); values ("0.0151,0.0372,0.0372,0.0287,0.00646,0.00284"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0200604"); index_3 ("0.1531,0.307,0.528,0.792,0.949,1.422"); values ("0.0448,0.049,0.049,0.033,0.0129,0.000792"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1624,0.615,1.322,2.182,2.692,4.192"); values ("0.0574,0.0574,0.0528,0.0378,0.0131,0.00243"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.3714,0.511,0.587,0.631,0.662,0.759"); values ("0.000483,0.000291,0.00184,0.00184,0,0.000469"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0058598"); index_3 ("0.387,0.585,0.704,0.807,0.871,1.054"); values ("0.0018,0.0195,0.0337,0.0278,0.00519,0.00519"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0200604"); index_3 ("0.4091,0.695,0.91,1.164,1.316,1.807"); values ("0.000135,0.0504,0.0504,0.0349,0.0126,0.000638"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0721082"); index_3 ("0.4429,0.99,1.697,2.557,3.067,4.577"); values ("0.0398,0.0551,0.0551,0.0355,0.0154,5.12e-05"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.136,1.557,1.709,1.79,1.825,1.95"); values ("0.000128,0.000128,0.000938,0.00106,0.000409,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0058598"); index_3 ("1.1581,1.686,1.927,2.095,2.175,2.4"); values ("0.000568,0.00742,0.0188,0.0188,0.00753,0.000904"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.1975,1.915,2.26,2.54,2.69,3.16"); values ("0,0.0201,0.0427,0.0347,0.0134,0.000392"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.2755,2.34,3.05,3.9,4.4,5.93"); values ("0,0.0488,0.0609,0.0307,0.0167,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01729,0.02475,0.03545,0.04685,0.05485,0.08505"); values ("-0.00724,-0.00724,-0.0079,-0.00631,-0.000441,-0.00117"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00257976"); index_3 ("0.01806,0.03115,0.05025,0.07065,0.08355,0.12625"); values ("-0.0704,-0.0715,-0.0744,-0.0622,-0.00979,-0.00979"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00883152"); index_3 ("0.01875,0.04515,0.08515,0.12925,0.15625,0.23825"); values ("-0.12,-0.12,-0.118,-0.0983,-0.0195,-0.0154"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0302337"); index_3 ("0.01935,0.09005,0.20025,0.32725,0.40125,0.62725"); values ("-0.154,-0.154,-0.142,-0.115,-0.0323,-0.011"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.01985,0.17725,0.42525,0.71425,0.88325,1.38825"); values ("-0.165,-0.165,-0.149,-0.12,-0.0332,-0.013"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0586,0.0743,0.087,0.0979,0.1057,0.1354"); values ("-0.00288,-0.004,-0.00876,-0.0061,-0.000818,-0.000818"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00257976"); index_3 ("0.0606,0.0822,0.1014,0.1216,0.1344,0.1773"); values ("-0.016,-0.07,-0.0751,-0.0628,-0.00974,-0.00974"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00883152"); index_3 ("0.0625,0.0967,0.1366,0.1813,0.2073,0.2893"); values ("-0.0664,-0.12,-0.12,-0.0939,-0.0284,-0.00647"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0302337"); index_3 ("0.0643,0.1421,0.2523,0.3793,0.4533,0.6783"); values ("-0.132,-0.148,-0.148,-0.109,-0.0381,-0.00541"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0721082"); index_3 ("0.0656,0.2293,0.4773,0.7663,0.9353,1.4443"); values ("-0.159,-0.159,-0.155,-0.114,-0.0396,-0.00632"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1126,0.1408,0.1617,0.1756,0.1843,0.217"); values ("-0.00191,-0.00191,-0.00584,-0.00582,-0.000389,-0.0011"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00257976"); index_3 ("0.1161,0.1542,0.1828,0.205,0.218,0.258"); values ("-0.0158,-0.0329,-0.0645,-0.061,-0.0104,-0.0104"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00883152"); index_3 ("0.1202,0.176,0.219,0.263,0.289,0.372"); values ("-0.00387,-0.11,-0.112,-0.105,-0.0172,-0.0172"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0302337"); index_3 ("0.1242,0.225,0.335,0.462,0.536,0.761"); values ("-0.0675,-0.148,-0.148,-0.109,-0.0384,-0.00514"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1269,0.311,0.559,0.848,1.017,1.522"); values ("-0.125,-0.157,-0.157,-0.112,-0.0411,-0.00512"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2214,0.2785,0.3139,0.3343,0.344,0.389"); values ("-0.000946,-0.000946,-0.00363,-0.00431,-0.00111,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00257976"); index_3 ("0.22781,0.2972,0.345,0.377,0.392,0.45"); values ("-0.012,-0.0148,-0.0435,-0.0435,-0.0152,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00883152"); index_3 ("0.23691,0.335,0.403,0.455,0.483,0.56"); values ("-0.0163,-0.0486,-0.0917,-0.0917,-0.0218,-0.0153"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0302337"); index_3 ("0.2468,0.408,0.524,0.648,0.721,0.95"); values ("0,-0.135,-0.146,-0.117,-0.0322,-0.0106"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0721082"); index_3 ("0.253,0.506,0.749,1.034,1.2,1.715"); values ("-0.045,-0.16,-0.16,-0.113,-0.0434,-0.002"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.4486,0.5738,0.635,0.668,0.681,0.717"); values ("-0.000431,-0.000431,-0.00222,-0.00269,-0.00138,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00257976"); index_3 ("0.4591,0.6043,0.684,0.734,0.754,0.805"); values ("-0.0057,-0.0071,-0.0279,-0.0279,-0.017,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00883152"); index_3 ("0.4766,0.661,0.773,0.852,0.886,0.975"); values ("-0.00969,-0.0248,-0.0604,-0.0604,-0.0324,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0302337"); index_3 ("0.5016,0.783,0.963,1.107,1.183,1.389"); values ("-0.00933,-0.068,-0.113,-0.113,-0.0298,-0.0177"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0721082"); index_3 ("0.5168,0.923,1.188,1.472,1.642,2.152"); values ("0,-0.128,-0.166,-0.108,-0.0445,-0.00126"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.935,1.2167,1.3222,1.378,1.397,1.444"); values ("-0.000192,-0.000192,-0.00134,-0.00156,-0.00111,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00257976"); index_3 ("0.95,1.2622,1.397,1.48,1.509,1.571"); values ("-0.00206,-0.00388,-0.0168,-0.0168,-0.014,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00883152"); index_3 ("0.979,1.351,1.536,1.662,1.708,1.809"); values ("-0.00339,-0.0137,-0.0378,-0.0378,-0.0292,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0302337"); index_3 ("1.032,1.545,1.832,2.045,2.136,2.36"); values ("-0.00531,-0.0371,-0.0766,-0.0766,-0.043,-0.000774"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.074,1.76,2.167,2.49,2.66,3.16"); values ("-0.00489,-0.0708,-0.121,-0.121,-0.0321,-0.0146"); }
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0838127,0.0942837,0.117469,0.168702,0.282852,0.539832,1.1218", \
                "0.0871722,0.0977332,0.121147,0.17283,0.287535,0.544969,1.12721", \
                "0.0971846,0.107701,0.131139,0.183117,0.298491,0.556676,1.13945", \
                "0.124751,0.135024,0.158086,0.209708,0.325214,0.584151,1.16778", \
                "0.187781,0.200732,0.225828,0.276509,0.3908,0.649436,1.23372", \
                "0.29439,0.313029,0.353555,0.427175,0.556825,0.805074,1.38822", \
                "0.46223,0.49173,0.54779,0.667469,0.863969,1.17096,1.75148");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0317129,0.0359382,0.0449687,0.0641507,0.105596,0.197399,0.403951", \
                "0.0361862,0.0404162,0.0494812,0.0687472,0.110293,0.20217,0.408762", \
                "0.0470756,0.0510566,0.0599276,0.0791716,0.120829,0.212814,0.419491", \
                "0.066915,0.072387,0.083342,0.103788,0.145161,0.237235,0.443999", \
                "0.090217,0.0987011,0.115531,0.14764,0.202584,0.294144,0.500643", \
                "0.112135,0.125044,0.151113,0.200057,0.284915,0.423122,0.63724", \
                "0.104042,0.12364,0.16281,0.239235,0.370846,0.584683,0.917498");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.075044,0.088449,0.118777,0.187374,0.342687,0.694761,1.49363", \
                "0.075036,0.088447,0.118778,0.187374,0.342687,0.694761,1.49363", \
                "0.075011,0.088437,0.11878,0.187382,0.342693,0.694758,1.49363", \
                "0.076595,0.08915,0.118531,0.1874,0.342712,0.694778,1.49364", \
                "0.102994,0.112752,0.136249,0.192078,0.337681,0.694942,1.49365", \
                "0.155453,0.170899,0.203254,0.258463,0.373413,0.68822,1.49378", \
                "0.239238,0.26261,0.31329,0.400497,0.544935,0.793172,1.49403");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0274289,0.0320749,0.0424956,0.0659652,0.119147,0.240152,0.515257", \
                "0.0271635,0.0319074,0.0424337,0.065951,0.119145,0.240152,0.515257", \
                "0.027817,0.032132,0.042154,0.065741,0.11913,0.24015,0.515261", \
                "0.038723,0.043243,0.052165,0.071277,0.120022,0.240167,0.515266", \
                "0.060613,0.0672917,0.079264,0.104113,0.144724,0.243375,0.506883", \
                "0.100892,0.110301,0.130299,0.163749,0.223246,0.317108,0.531523", \
                "0.1711,0.186243,0.217149,0.269852,0.359126,0.498261,0.71622");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02805,0.05105,0.08525,0.11825,0.14325,0.22725"); values ("0.00271,0.00199,0.00275,0.00216,0,0.000579"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0058598"); index_3 ("0.03135,0.08855,0.17725,0.27625,0.33825,0.52925"); values ("0.0373,0.0365,0.0349,0.0291,0.00497,0.00497"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.03305,0.17325,0.39425,0.65625,0.81225,1.28825"); values ("0.0515,0.0515,0.0465,0.0362,0.0101,0.00353"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.03515,0.47525,1.17825,2.03825,2.53825,4.05825"); values ("0.059,0.059,0.0518,0.0388,0.0132,0.00221"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1363,0.1861,0.221,0.253,0.276,0.362"); values ("0.000524,0.00164,0.003,0.00207,0.000283,0.000283"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0058598"); index_3 ("0.1464,0.227,0.312,0.407,0.466,0.664"); values ("0.0151,0.0372,0.0372,0.0294,0.00637,0.00322"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0200604"); index_3 ("0.1565,0.31,0.531,0.794,0.95,1.422"); values ("0.0451,0.049,0.049,0.0334,0.0129,0.000838"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1662,0.619,1.322,2.182,2.682,4.192"); values ("0.0573,0.0573,0.0534,0.0371,0.0148,0.000661"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.3744,0.513,0.588,0.633,0.662,0.755"); values ("0.000419,0.00036,0.0018,0.0018,6.21e-05,0.000461"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0058598"); index_3 ("0.3904,0.586,0.706,0.808,0.871,1.049"); values ("0.00273,0.0188,0.0339,0.0282,0.00533,0.00533"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0200604"); index_3 ("0.413,0.698,0.912,1.166,1.316,1.807"); values ("0,0.0507,0.0506,0.0347,0.0133,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0721082"); index_3 ("0.448,1,1.707,2.567,3.077,4.577"); values ("0.039,0.0551,0.0551,0.0355,0.0154,0.000154"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.141,1.558,1.71,1.791,1.826,1.947"); values ("0.000129,0.000129,0.000936,0.00106,0.000419,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0058598"); index_3 ("1.1636,1.686,1.928,2.096,2.175,2.4"); values ("0.00076,0.00732,0.0188,0.0188,0.00787,0.00057"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.2035,1.925,2.27,2.55,2.7,3.16"); values ("0,0.02,0.0428,0.0346,0.0135,0.000581"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.2824,2.34,3.05,3.9,4.4,5.92"); values ("0,0.0491,0.0606,0.031,0.0167,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01774,0.02585,0.03775,0.05075,0.06005,0.10165"); values ("-0.00666,-0.00666,-0.00695,-0.00551,-0.0003,-0.000868"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0058598"); index_3 ("0.01935,0.04135,0.07325,0.10745,0.12825,0.19425"); values ("-0.0926,-0.0992,-0.0992,-0.0859,-0.0156,-0.0132"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.02025,0.07155,0.15025,0.23825,0.29025,0.45025"); values ("-0.141,-0.141,-0.135,-0.112,-0.0272,-0.0134"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.02115,0.18025,0.43025,0.72025,0.88925,1.39825"); values ("-0.163,-0.163,-0.148,-0.12,-0.0334,-0.0125"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0595,0.076,0.0892,0.1013,0.1102,0.1513"); values ("-0.00218,-0.00436,-0.00791,-0.00548,-0.000591,-0.000591"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0058598"); index_3 ("0.0632,0.0925,0.124,0.1583,0.1783,0.2453"); values ("-0.0435,-0.1,-0.1,-0.0841,-0.0214,-0.00691"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0200604"); index_3 ("0.0655,0.1236,0.2023,0.2903,0.3423,0.5013"); values ("-0.111,-0.138,-0.138,-0.109,-0.0303,-0.0105"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0721082"); index_3 ("0.0675,0.2323,0.4823,0.7723,0.9413,1.4443"); values ("-0.158,-0.158,-0.154,-0.115,-0.0391,-0.0074"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1144,0.1447,0.1665,0.1813,0.1911,0.228"); values ("-0.00178,-0.00178,-0.00565,-0.0053,-0.000213,-0.0011"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0058598"); index_3 ("0.1208,0.1684,0.206,0.24,0.261,0.327"); values ("-0.0204,-0.0682,-0.1,-0.0861,-0.0144,-0.0144"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0200604"); index_3 ("0.1254,0.205,0.284,0.372,0.424,0.584"); values ("-0.0443,-0.137,-0.137,-0.109,-0.0298,-0.0108"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1295,0.314,0.564,0.854,1.023,1.532"); values ("-0.126,-0.156,-0.156,-0.113,-0.0408,-0.00508"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.22523,0.2859,0.3232,0.344,0.354,0.42"); values ("-0.00089,-0.00089,-0.00345,-0.00434,-0.00078,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0058598"); index_3 ("0.23702,0.325,0.386,0.43,0.453,0.514"); values ("-0.0161,-0.0318,-0.0719,-0.0719,-0.0198,-0.0113"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0200604"); index_3 ("0.2475,0.382,0.475,0.562,0.613,0.773"); values ("-0.00216,-0.105,-0.128,-0.121,-0.0203,-0.0203"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0721082"); index_3 ("0.2567,0.509,0.754,1.039,1.205,1.715"); values ("-0.0468,-0.159,-0.159,-0.114,-0.0421,-0.00375"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.4559,0.5841,0.648,0.682,0.694,0.737"); values ("-0.000421,-0.000421,-0.00211,-0.00265,-0.00129,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0058598"); index_3 ("0.4759,0.644,0.744,0.811,0.838,0.912"); values ("-0.00904,-0.0161,-0.0472,-0.0472,-0.0271,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0200604"); index_3 ("0.4993,0.742,0.891,1.004,1.059,1.208"); values ("-0.00997,-0.0495,-0.0959,-0.0959,-0.0354,-0.00818"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0721082"); index_3 ("0.523,0.923,1.194,1.483,1.652,2.162"); values ("0,-0.13,-0.158,-0.112,-0.0417,-0.0041"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.655,0.8442,0.927,0.969,0.984,1.03"); values ("-0.000285,-0.000285,-0.00167,-0.00219,-0.00114,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0058598"); index_3 ("0.68,0.9194,1.049,1.133,1.166,1.241"); values ("-0.00646,-0.0112,-0.0377,-0.0377,-0.0256,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0200604"); index_3 ("0.713,1.037,1.231,1.372,1.435,1.596"); values ("-0.00973,-0.0348,-0.0768,-0.0768,-0.0378,-0.00257"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0721082"); index_3 ("0.7518,1.272,1.599,1.893,2.063,2.563"); values ("0,-0.0998,-0.138,-0.127,-0.0262,-0.0206"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.947,1.2331,1.3425,1.397,1.416,1.466"); values ("-0.000189,-0.000189,-0.00129,-0.00168,-0.00102,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0058598"); index_3 ("0.978,1.3247,1.492,1.6,1.638,1.72"); values ("-0.00364,-0.00853,-0.0293,-0.0293,-0.0241,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.023,1.472,1.72,1.896,1.967,2.135"); values ("-0.00636,-0.0258,-0.0615,-0.0615,-0.0391,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.083,1.766,2.176,2.5,2.67,3.17"); values ("-0.00625,-0.0698,-0.12,-0.12,-0.0325,-0.0142"); }
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0957667,0.105702,0.128116,0.178561,0.292109,0.548691,1.13044", \
                "0.100751,0.110772,0.133342,0.184007,0.297765,0.554494,1.13632", \
                "0.113728,0.123765,0.146411,0.197271,0.311312,0.568337,1.15034", \
                "0.143079,0.153033,0.175558,0.22637,0.340557,0.597884,1.18022", \
                "0.202396,0.213654,0.23791,0.288853,0.402773,0.660338,1.24292", \
                "0.308717,0.323984,0.356405,0.421921,0.548856,0.801214,1.3844", \
                "0.476775,0.499736,0.551226,0.648962,0.823415,1.12515,1.70973");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0342832,0.0382232,0.0468707,0.0657167,0.106983,0.198712,0.405231", \
                "0.0388712,0.0428052,0.0514492,0.0702982,0.111574,0.203309,0.409833", \
                "0.0484736,0.0523086,0.0608316,0.0796396,0.120948,0.212712,0.419261", \
                "0.065629,0.070278,0.080059,0.100095,0.14157,0.233497,0.440136", \
                "0.0894169,0.096061,0.11054,0.137499,0.188565,0.281698,0.488434", \
                "0.114297,0.125108,0.147263,0.189956,0.264399,0.386938,0.599257", \
                "0.110956,0.128163,0.162144,0.231774,0.349103,0.537983,0.831586");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.073757,0.087452,0.118381,0.187851,0.343755,0.695941,1.49483", \
                "0.073771,0.087468,0.118397,0.187863,0.343757,0.695938,1.49484", \
                "0.073774,0.08747,0.118398,0.187873,0.343755,0.695951,1.49483", \
                "0.073969,0.087523,0.11833,0.187826,0.343772,0.695952,1.49486", \
                "0.086246,0.098253,0.126356,0.190083,0.342276,0.696131,1.49487", \
                "0.123317,0.137507,0.167913,0.229563,0.363415,0.693132,1.49499", \
                "0.20372,0.222375,0.260145,0.337753,0.472676,0.762513,1.49562");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0256757,0.0304932,0.0412668,0.0652969,0.118986,0.240149,0.515263", \
                "0.0255554,0.0303894,0.041197,0.065264,0.118978,0.240149,0.515262", \
                "0.026139,0.030739,0.041219,0.065101,0.118949,0.240147,0.515266", \
                "0.033404,0.037712,0.047243,0.068747,0.119971,0.240159,0.515271", \
                "0.0517331,0.0568499,0.0679692,0.0903523,0.135926,0.242599,0.513621", \
                "0.0878736,0.0953801,0.11106,0.140177,0.193121,0.290413,0.525788", \
                "0.15347,0.165017,0.188065,0.232465,0.305144,0.423572,0.64757");
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.119245,0.129368,0.151967,0.202437,0.315865,0.572346,1.15404", \
                "0.123725,0.133871,0.15652,0.207059,0.320534,0.577024,1.1587", \
                "0.133956,0.144139,0.166879,0.217598,0.331279,0.587902,1.16964", \
                "0.151537,0.161734,0.184553,0.235442,0.349357,0.606208,1.18808", \
                "0.173478,0.183715,0.206568,0.257698,0.372043,0.629049,1.21113", \
                "0.19631,0.206615,0.229674,0.281245,0.396996,0.657734,1.24003", \
                "0.195289,0.205238,0.22667,0.27704,0.391479,0.64904,1.233");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0901547,0.0941947,0.102913,0.121631,0.162467,0.253662,0.459763", \
                "0.0951222,0.0991642,0.107885,0.126603,0.167438,0.258632,0.46473", \
                "0.108243,0.112291,0.121024,0.139759,0.180606,0.271803,0.477906", \
                "0.139956,0.144027,0.152806,0.171612,0.212558,0.303818,0.509938", \
                "0.201937,0.206207,0.215037,0.234328,0.274255,0.365495,0.572146", \
                "0.301762,0.306464,0.316295,0.336555,0.379005,0.471329,0.674474", \
                "0.466661,0.472635,0.484112,0.507157,0.548074,0.64014,0.847405");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.075073,0.088472,0.118794,0.187388,0.342699,0.694776,1.49364", \
                "0.07507,0.088468,0.118789,0.187384,0.342696,0.694771,1.49364", \
                "0.075082,0.088475,0.118796,0.187387,0.342698,0.694764,1.49364", \
                "0.075143,0.088526,0.118836,0.187424,0.342714,0.694782,1.49364", \
                "0.075397,0.0887845,0.11911,0.18769,0.342997,0.694825,1.49366", \
                "0.0758403,0.0890477,0.119285,0.187785,0.343146,0.69526,1.49376", \
                "0.0791222,0.0918356,0.12119,0.188321,0.34326,0.695462,1.49438");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.026448,0.030927,0.041056,0.064055,0.116749,0.237508,0.512568", \
                "0.026446,0.030923,0.041052,0.064053,0.116749,0.237508,0.512567", \
                "0.026451,0.030929,0.041068,0.06407,0.116757,0.237511,0.512569", \
                "0.02652,0.030989,0.04111,0.064109,0.116789,0.237529,0.512578", \
                "0.0280548,0.0324721,0.042469,0.0651536,0.117365,0.237694,0.512521", \
                "0.0326012,0.0367434,0.046175,0.0678265,0.118859,0.238635,0.51308", \
                "0.0422676,0.0465225,0.05559,0.07607,0.123973,0.240184,0.51367");
        }
      }
    }
  }
}
