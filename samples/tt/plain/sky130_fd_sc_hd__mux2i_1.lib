/* obtrace Liberty: cell sky130_fd_sc_hd__mux2i_1, view plain, corner tt; written by obtrace.liberty.writer */
library ("obtrace_plain_tt__sky130_fd_sc_hd__mux2i_1") {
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
    /* filtering (obtrace specification, 4.2): view plain: the kit's spice netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice; no parasitics */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 10.1): receiver A0 fall, error 0.08786 against 0.02894 */
    /* left out (obtrace specification, 10.1): receiver A0 rise, error 0.02143 against 0.005478 */
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.08785 against 0.02894 */
    /* left out (obtrace specification, 10.1): receiver A1 rise, error 0.02149 against 0.005479 */
    /* left out (obtrace specification, 10.1): receiver S fall, error 0.04385 against 0.02751 */
    /* left out (obtrace specification, 10.1): receiver S rise, error 0.005018 against 0.002378 */
    /* left out (obtrace specification, 9.2): arc A0->Y negative_unate when A1&!S, error 0.008245 against 0.002, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc A1->Y negative_unate when A0&S, error 0.008266 against 0.002, timed from NLDM */
    /* left out (obtrace specification, 9.2): output_current vectors of arc S->Y positive_unate, error 0.1037 against 0.002 */
    /* left out (obtrace specification, 9.2): arc A0->Y negative_unate when !A1&!S, error 0.01823 against 0.004703, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc A1->Y negative_unate when !A0&S, error 0.0182 against 0.004704, timed from NLDM */
    /* left out (obtrace specification, 9.2): output_current vectors of arc S->Y negative_unate, error 0.0004352 against 0.006892, timed from NLDM */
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
      capacitance : 0.00190019;
      rise_capacitance : 0.00204214;
      fall_capacitance : 0.00175823;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00190033;
      rise_capacitance : 0.00204227;
      fall_capacitance : 0.00175839;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00391283;
      rise_capacitance : 0.00403065;
      fall_capacitance : 0.00379501;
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
          values ("0.0598717,0.0704437,0.0936317,0.144633,0.258379,0.514967,1.09663", \
                "0.0628882,0.0735232,0.0969712,0.148515,0.262868,0.519902,1.10182", \
                "0.0733256,0.0837666,0.107067,0.158808,0.273825,0.531579,1.114", \
                "0.10207,0.111975,0.134683,0.185815,0.300793,0.55921,1.14239", \
                "0.157126,0.171525,0.202274,0.253221,0.36689,0.62486,1.20857", \
                "0.242741,0.26533,0.313577,0.395842,0.533364,0.781044,1.36328", \
                "0.39017,0.425287,0.48895,0.619978,0.828839,1.14764,1.72725");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0246695,0.0286925,0.0372751,0.0557311,0.0963215,0.187373,0.39337", \
                "0.0290617,0.0330972,0.0417322,0.0602762,0.100997,0.192135,0.398172", \
                "0.0395068,0.0436406,0.0521799,0.0706706,0.111505,0.202746,0.408851", \
                "0.0540975,0.060334,0.0735956,0.0952833,0.135868,0.227188,0.433371", \
                "0.0711788,0.078791,0.0989105,0.133029,0.192907,0.284104,0.490057", \
                "0.0779859,0.0934908,0.123752,0.178279,0.263553,0.413217,0.623683", \
                "0.0494516,0.0728157,0.116992,0.203508,0.34113,0.564442,0.903702");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.051364,0.0647393,0.094992,0.163439,0.318503,0.67025,1.46874", \
                "0.051357,0.0647643,0.094992,0.163439,0.318505,0.670251,1.46875", \
                "0.0503165,0.0646829,0.0950096,0.163505,0.318508,0.670254,1.46874", \
                "0.057435,0.0677801,0.0948478,0.163378,0.318581,0.670264,1.46875", \
                "0.0844241,0.0965483,0.120657,0.172256,0.318525,0.67037,1.46877", \
                "0.127907,0.145951,0.184092,0.243488,0.358201,0.665703,1.46889", \
                "0.19791,0.227544,0.281888,0.37873,0.529459,0.787972,1.46924");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0180199,0.0226148,0.0329918,0.056472,0.109801,0.230942,0.506049", \
                "0.0176564,0.0223727,0.032955,0.0564642,0.109798,0.230942,0.506047", \
                "0.0206733,0.024526,0.0331062,0.0554098,0.109798,0.230958,0.50605", \
                "0.030981,0.0366307,0.0456922,0.0645452,0.109783,0.229661,0.508051", \
                "0.050533,0.0584596,0.072117,0.0981737,0.138479,0.235779,0.497493", \
                "0.0857108,0.0973245,0.12006,0.156687,0.217936,0.313081,0.524127", \
                "0.148071,0.166922,0.202193,0.25985,0.351987,0.493391,0.71197");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02575,0.03965,0.06115,0.08365,0.10135,0.16225"); values ("0.00438,0.00339,0.00415,0.00305,0,0.000798"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00388804"); index_3 ("0.02885,0.06555,0.12225,0.18725,0.22925,0.36125"); values ("0.0383,0.038,0.036,0.0286,0.00477,0.00477"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.03095,0.16125,0.36925,0.62025,0.77025,1.21825"); values ("0.0554,0.0554,0.0487,0.0376,0.0106,0.00394"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.03295,0.46725,1.15825,2.00825,2.50825,3.98825"); values ("0.0598,0.0598,0.0529,0.0387,0.0132,0.00256"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.00015"); index_3 ("0.0943,0.1236,0.1458,0.1672,0.1852,0.2462"); values ("0.00136,0.00233,0.00497,0.0026,0.000398,0.000398"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.00388804"); index_3 ("0.1017,0.1475,0.2042,0.2692,0.3112,0.4442"); values ("0.0241,0.037,0.037,0.0276,0.00575,0.00372"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.0200604"); index_3 ("0.1114,0.2482,0.4562,0.7072,0.8572,1.3072"); values ("0.0528,0.0528,0.0514,0.0349,0.0132,0.00124"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.0721082"); index_3 ("0.1176,0.5562,1.2472,2.0972,2.5972,4.0772"); values ("0.0592,0.0592,0.0535,0.0381,0.0138,0.00197"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00015"); index_3 ("0.1798,0.2393,0.277,0.304,0.324,0.379"); values ("0.000908,0.000908,0.00339,0.00261,8.95e-05,0.000794"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00388804"); index_3 ("0.19,0.281,0.341,0.405,0.446,0.576"); values ("0,0.0308,0.0392,0.0264,0.00775,0.00194"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0200604"); index_3 ("0.2089,0.381,0.582,0.825,0.97,1.435"); values ("0.0295,0.0545,0.0533,0.0358,0.014,0"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0721082"); index_3 ("0.2245,0.684,1.375,2.225,2.725,4.205"); values ("0.0558,0.0572,0.0555,0.0361,0.0158,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.5253,0.701,0.778,0.82,0.842,1.042"); values ("0.000307,0.000307,0.0018,0.00206,0.000258,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00388804"); index_3 ("0.53924,0.774,0.897,0.988,1.037,1.163"); values ("0.000857,0.0111,0.0231,0.0231,0.00549,0.0045"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0200604"); index_3 ("0.5742,0.968,1.189,1.432,1.572,2.022"); values ("0,0.0367,0.0614,0.0278,0.0167,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0721082"); index_3 ("0.622,1.261,1.952,2.802,3.302,4.792"); values ("0.0239,0.0573,0.0554,0.0362,0.0157,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.125,1.502,1.623,1.687,1.714,1.82"); values ("0.000143,0.000143,0.0012,0.00134,0.0005,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00388804"); index_3 ("1.141,1.613,1.808,1.944,2.004,2.168"); values ("0,0.00593,0.0156,0.0153,0.00778,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.1896,1.892,2.242,2.53,2.68,3.1"); values ("0,0.0206,0.0413,0.0339,0.0143,0.00122"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.2697,2.33,3.03,3.87,4.36,5.86"); values ("0,0.049,0.0623,0.0304,0.0173,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01742,0.02335,0.03045,0.03805,0.04345,0.06665"); values ("-0.00776,-0.0105,-0.0124,-0.00895,-0.00105,-0.00105"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0017117"); index_3 ("0.01817,0.02735,0.04035,0.05395,0.06265,0.09245"); values ("-0.0665,-0.0678,-0.0744,-0.0615,-0.00931,-0.00931"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0058598"); index_3 ("0.01885,0.03695,0.06405,0.09365,0.11125,0.16625"); values ("-0.116,-0.117,-0.117,-0.097,-0.0228,-0.0117"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.01945,0.06695,0.14125,0.22625,0.27625,0.42425"); values ("-0.152,-0.152,-0.14,-0.115,-0.0291,-0.0148"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.02015,0.17525,0.42025,0.70625,0.87325,1.36825"); values ("-0.167,-0.167,-0.15,-0.122,-0.0336,-0.0136"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0578,0.0721,0.0824,0.0906,0.0959,0.1162"); values ("-0.00259,-0.00496,-0.0108,-0.00899,-0.0012,-0.0012"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0017117"); index_3 ("0.0597,0.0776,0.0922,0.1057,0.1144,0.143"); values ("-0.018,-0.0508,-0.0758,-0.0611,-0.0097,-0.0097"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0058598"); index_3 ("0.0618,0.089,0.1152,0.1439,0.1613,0.2173"); values ("-0.0343,-0.121,-0.121,-0.0997,-0.0215,-0.0124"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0200604"); index_3 ("0.0637,0.1204,0.1923,0.2743,0.3223,0.4753"); values ("-0.104,-0.151,-0.151,-0.114,-0.0369,-0.00558"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0721082"); index_3 ("0.0655,0.2263,0.4713,0.7573,0.9243,1.4243"); values ("-0.161,-0.161,-0.156,-0.116,-0.0396,-0.00715"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00015"); index_3 ("0.15332,0.1905,0.2138,0.2266,0.2331,0.284"); values ("-0.00145,-0.00145,-0.0055,-0.00716,-0.000977,0"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0017117"); index_3 ("0.1578,0.2024,0.2336,0.2539,0.264,0.311"); values ("-0.0102,-0.0174,-0.0419,-0.0492,-0.0118,0"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0058598"); index_3 ("0.16449,0.2281,0.271,0.304,0.322,0.374"); values ("-0.0147,-0.0516,-0.0959,-0.0959,-0.0213,-0.0152"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0200604"); index_3 ("0.1718,0.274,0.35,0.432,0.48,0.633"); values ("0,-0.141,-0.144,-0.12,-0.03,-0.0125"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0721082"); index_3 ("0.1778,0.384,0.629,0.915,1.082,1.575"); values ("-0.0929,-0.159,-0.159,-0.113,-0.0421,-0.00531"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.3066,0.3858,0.4262,0.4465,0.4545,0.484"); values ("-0.000682,-0.000682,-0.00333,-0.00465,-0.00174,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0017117"); index_3 ("0.3136,0.4045,0.4564,0.488,0.5,0.538"); values ("-0.00678,-0.00678,-0.0288,-0.0297,-0.0163,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0058598"); index_3 ("0.326,0.4412,0.515,0.566,0.589,0.651"); values ("-0.0129,-0.0237,-0.062,-0.062,-0.0297,-0.000949"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0200604"); index_3 ("0.3438,0.523,0.639,0.732,0.781,0.922"); values ("-0.0103,-0.0703,-0.116,-0.116,-0.0309,-0.0152"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0721082"); index_3 ("0.35859,0.678,0.918,1.197,1.357,1.867"); values ("-0.0003,-0.162,-0.162,-0.117,-0.0454,-0.000452"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.634,0.8112,0.8814,0.9152,0.927,0.962"); values ("-0.000305,-0.000305,-0.002,-0.00279,-0.00149,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0017117"); index_3 ("0.644,0.8397,0.928,0.98,0.998,1.042"); values ("-0.00314,-0.00316,-0.0178,-0.0178,-0.0137,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0058598"); index_3 ("0.664,0.8967,1.019,1.101,1.131,1.199"); values ("-0.00497,-0.0132,-0.0386,-0.0386,-0.0291,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0200604"); index_3 ("0.7,1.021,1.212,1.352,1.413,1.564"); values ("-0.00894,-0.0361,-0.0774,-0.0774,-0.041,-0.00203"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0721082"); index_3 ("0.741,1.271,1.595,1.883,2.053,2.533"); values ("0,-0.098,-0.142,-0.128,-0.0247,-0.024"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.921,1.1916,1.2844,1.3286,1.3441,1.389"); values ("-0.0002,-0.0002,-0.00155,-0.00212,-0.00115,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0017117"); index_3 ("0.932,1.2264,1.3428,1.41,1.434,1.483"); values ("-0.00206,-0.00213,-0.0138,-0.0138,-0.0115,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0058598"); index_3 ("0.956,1.2969,1.455,1.56,1.597,1.671"); values ("-0.00248,-0.00989,-0.0301,-0.0301,-0.0261,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.005,1.453,1.696,1.872,1.942,2.1"); values ("-0.00463,-0.0276,-0.0615,-0.0615,-0.0413,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.069,1.76,2.167,2.49,2.66,3.14"); values ("-0.00434,-0.0708,-0.121,-0.121,-0.0321,-0.0165"); }
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0597677,0.0703527,0.0935607,0.144579,0.258339,0.514928,1.0966", \
                "0.0628282,0.0734762,0.0969422,0.148501,0.262865,0.519899,1.10182", \
                "0.0732826,0.0837376,0.107056,0.158816,0.273844,0.531606,1.11402", \
                "0.102057,0.11195,0.134668,0.185825,0.300821,0.559247,1.14244", \
                "0.157132,0.171542,0.202287,0.253215,0.366919,0.624899,1.20862", \
                "0.242732,0.265331,0.313572,0.395852,0.533374,0.781074,1.36333", \
                "0.39018,0.425297,0.48896,0.619987,0.828858,1.14764,1.72728");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0248268,0.02884,0.0374185,0.0558606,0.0964362,0.187474,0.393462", \
                "0.0291573,0.0331982,0.0418342,0.0603692,0.101064,0.192188,0.398226", \
                "0.0395302,0.0436736,0.0522305,0.0707326,0.111551,0.202776,0.408869", \
                "0.0541048,0.060343,0.0735965,0.095322,0.135905,0.227205,0.433375", \
                "0.0711821,0.078788,0.098919,0.133011,0.192947,0.284124,0.49006", \
                "0.077982,0.0934862,0.123747,0.178273,0.263519,0.41323,0.623663", \
                "0.0494422,0.0728004,0.116973,0.203487,0.341137,0.564397,0.90377");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0514863,0.0648604,0.095112,0.163558,0.318623,0.67037,1.46886", \
                "0.051468,0.064881,0.095112,0.163556,0.318623,0.670369,1.46886", \
                "0.0503614,0.0647802,0.0951203,0.163623,0.318626,0.67037,1.46886", \
                "0.0574516,0.0677706,0.0949156,0.163494,0.3187,0.670381,1.46887", \
                "0.0844475,0.096598,0.120679,0.172302,0.31864,0.670478,1.46888", \
                "0.127927,0.145935,0.18414,0.243514,0.358224,0.665948,1.469", \
                "0.19794,0.227599,0.28188,0.37868,0.529584,0.787883,1.46938");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0180374,0.0226252,0.0329589,0.0563853,0.109687,0.230815,0.505919", \
                "0.0177141,0.0224155,0.0329357,0.0564034,0.109685,0.230815,0.505919", \
                "0.0207036,0.024558,0.0331187,0.0553795,0.109697,0.23082,0.505919", \
                "0.030979,0.0366021,0.0457279,0.0645381,0.109729,0.229555,0.507887", \
                "0.050519,0.0584456,0.0721055,0.0981709,0.138464,0.235709,0.497357", \
                "0.0856902,0.0973163,0.12004,0.156678,0.217928,0.313049,0.52402", \
                "0.148067,0.166903,0.202196,0.25982,0.351982,0.493377,0.71194");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02565,0.03965,0.06125,0.08375,0.10155,0.16325"); values ("0.00438,0.00333,0.00417,0.00303,0,0.000788"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00388804"); index_3 ("0.02875,0.06505,0.12225,0.18825,0.23025,0.36125"); values ("0.0388,0.0383,0.0351,0.0285,0.00481,0.00481"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.03095,0.16125,0.36925,0.62025,0.77025,1.21825"); values ("0.0554,0.0554,0.0487,0.0376,0.0106,0.00394"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.03285,0.46725,1.15825,2.00825,2.50825,3.98825"); values ("0.0598,0.0598,0.0529,0.0387,0.0132,0.00254"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.00015"); index_3 ("0.0944,0.1218,0.1441,0.1661,0.1832,0.2462"); values ("0.00127,0.00267,0.00459,0.00277,0.000386,0.000386"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.00388804"); index_3 ("0.1017,0.1485,0.2052,0.2702,0.3122,0.4442"); values ("0.0228,0.037,0.037,0.0276,0.00575,0.00379"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.0200604"); index_3 ("0.1114,0.2472,0.4552,0.7062,0.8562,1.3072"); values ("0.0532,0.0532,0.051,0.0353,0.0128,0.0016"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.0721082"); index_3 ("0.1176,0.5562,1.2472,2.0972,2.5972,4.0772"); values ("0.0592,0.0592,0.0535,0.0381,0.0138,0.00197"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1292,0.1698,0.1985,0.221,0.239,0.299"); values ("0.00133,0.00133,0.00431,0.00289,0.000115,0.000695"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00388804"); index_3 ("0.138,0.2017,0.257,0.321,0.362,0.496"); values ("0.00598,0.038,0.038,0.0276,0.00649,0.00291"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0200604"); index_3 ("0.1519,0.298,0.507,0.76,0.911,1.362"); values ("0.047,0.0518,0.0518,0.0338,0.014,0.000388"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0721082"); index_3 ("0.1618,0.601,1.292,2.142,2.642,4.132"); values ("0.0591,0.0591,0.0536,0.038,0.0139,0.00179"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2537,0.338,0.386,0.415,0.438,0.506"); values ("0.000699,0.000582,0.00279,0.00279,0,0.000564"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00388804"); index_3 ("0.2652,0.384,0.459,0.525,0.567,0.697"); values ("0.00272,0.0208,0.0351,0.0285,0.00485,0.00485"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0200604"); index_3 ("0.2891,0.502,0.704,0.949,1.095,1.555"); values ("0.0137,0.0542,0.0531,0.0353,0.0141,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0721082"); index_3 ("0.3132,0.804,1.495,2.345,2.845,4.325"); values ("0.0486,0.0572,0.0555,0.0361,0.0158,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.5253,0.698,0.775,0.817,0.839,1.042"); values ("0.000313,0.000313,0.00179,0.00207,0.000254,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00388804"); index_3 ("0.53923,0.774,0.897,0.988,1.037,1.164"); values ("0.000857,0.0111,0.0231,0.0231,0.00549,0.00443"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0200604"); index_3 ("0.5742,0.967,1.189,1.433,1.582,2.022"); values ("0,0.0368,0.0608,0.028,0.0162,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0721082"); index_3 ("0.622,1.261,1.952,2.802,3.302,4.792"); values ("0.0239,0.0573,0.0554,0.0362,0.0157,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.125,1.502,1.624,1.688,1.715,1.82"); values ("0.000143,0.000143,0.00118,0.00135,0.000502,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00388804"); index_3 ("1.141,1.613,1.808,1.944,2.004,2.168"); values ("0,0.00593,0.0156,0.0153,0.00778,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.1896,1.891,2.242,2.53,2.68,3.1"); values ("0,0.0206,0.0411,0.0341,0.0141,0.00142"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.2697,2.34,3.03,3.87,4.36,5.86"); values ("0,0.0485,0.0644,0.0284,0.0178,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01743,0.02345,0.03055,0.03815,0.04355,0.06635"); values ("-0.0075,-0.0104,-0.0124,-0.00893,-0.00107,-0.00107"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0017117"); index_3 ("0.01818,0.02765,0.04055,0.05415,0.06275,0.09215"); values ("-0.0605,-0.0696,-0.0737,-0.0622,-0.00943,-0.00943"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0058598"); index_3 ("0.01885,0.03715,0.06425,0.09375,0.11125,0.16625"); values ("-0.114,-0.117,-0.117,-0.0978,-0.0228,-0.0117"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0200604"); index_3 ("0.01945,0.06695,0.14125,0.22625,0.27625,0.42425"); values ("-0.152,-0.152,-0.14,-0.115,-0.0291,-0.0148"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0721082"); index_3 ("0.02015,0.17625,0.42025,0.70625,0.87225,1.36825"); values ("-0.166,-0.166,-0.153,-0.119,-0.037,-0.0101"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.0578,0.0721,0.0824,0.0906,0.0959,0.1158"); values ("-0.00261,-0.00494,-0.0108,-0.00897,-0.00122,-0.00122"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0017117"); index_3 ("0.0597,0.0775,0.0922,0.1057,0.1144,0.1427"); values ("-0.0194,-0.0499,-0.0759,-0.061,-0.0098,-0.0098"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0058598"); index_3 ("0.0618,0.0891,0.1153,0.1439,0.1613,0.2173"); values ("-0.0338,-0.121,-0.121,-0.101,-0.0207,-0.0132"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0200604"); index_3 ("0.0637,0.1204,0.1923,0.2743,0.3223,0.4753"); values ("-0.104,-0.151,-0.151,-0.114,-0.0369,-0.00558"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0721082"); index_3 ("0.0655,0.2263,0.4713,0.7573,0.9243,1.4243"); values ("-0.161,-0.161,-0.156,-0.116,-0.0396,-0.00715"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00015"); index_3 ("0.15331,0.1905,0.2138,0.2266,0.2331,0.283"); values ("-0.00145,-0.00145,-0.0055,-0.00716,-0.000994,0"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0017117"); index_3 ("0.1578,0.2026,0.2336,0.2539,0.264,0.311"); values ("-0.00973,-0.0178,-0.0419,-0.0492,-0.0118,0"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0058598"); index_3 ("0.16449,0.2281,0.271,0.304,0.322,0.374"); values ("-0.0147,-0.0516,-0.0959,-0.0959,-0.0213,-0.0152"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0200604"); index_3 ("0.1718,0.274,0.35,0.432,0.48,0.633"); values ("0,-0.141,-0.144,-0.12,-0.03,-0.0125"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0721082"); index_3 ("0.1778,0.384,0.629,0.915,1.082,1.575"); values ("-0.0929,-0.159,-0.159,-0.113,-0.0421,-0.00531"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.3066,0.3858,0.4262,0.4465,0.4545,0.484"); values ("-0.000682,-0.000682,-0.00333,-0.00465,-0.00174,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0017117"); index_3 ("0.3136,0.4045,0.4564,0.488,0.5,0.538"); values ("-0.00678,-0.00678,-0.0288,-0.0297,-0.0163,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0058598"); index_3 ("0.326,0.4412,0.515,0.566,0.589,0.651"); values ("-0.0129,-0.0237,-0.062,-0.062,-0.0297,-0.000949"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0200604"); index_3 ("0.3438,0.523,0.639,0.732,0.781,0.922"); values ("-0.0103,-0.0703,-0.116,-0.116,-0.0309,-0.0152"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0721082"); index_3 ("0.35858,0.678,0.918,1.197,1.357,1.867"); values ("-0.000295,-0.162,-0.162,-0.117,-0.0454,-0.000452"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.634,0.8112,0.8814,0.9152,0.927,0.962"); values ("-0.000305,-0.000305,-0.002,-0.00279,-0.00149,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0017117"); index_3 ("0.644,0.8397,0.928,0.98,0.998,1.042"); values ("-0.00314,-0.00316,-0.0178,-0.0178,-0.0137,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0058598"); index_3 ("0.664,0.8967,1.019,1.101,1.131,1.199"); values ("-0.00497,-0.0132,-0.0386,-0.0386,-0.0291,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0200604"); index_3 ("0.7,1.022,1.212,1.352,1.413,1.564"); values ("-0.0082,-0.0367,-0.0774,-0.0774,-0.041,-0.00203"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0721082"); index_3 ("0.741,1.271,1.595,1.883,2.053,2.533"); values ("0,-0.098,-0.142,-0.128,-0.0247,-0.024"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.921,1.1916,1.2844,1.3286,1.3441,1.389"); values ("-0.0002,-0.0002,-0.00155,-0.00212,-0.00115,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0017117"); index_3 ("0.932,1.2264,1.3428,1.41,1.434,1.483"); values ("-0.00206,-0.00213,-0.0138,-0.0138,-0.0115,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0058598"); index_3 ("0.956,1.2969,1.455,1.56,1.597,1.671"); values ("-0.00248,-0.00989,-0.0301,-0.0301,-0.0261,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0200604"); index_3 ("1.005,1.453,1.696,1.872,1.942,2.1"); values ("-0.00463,-0.0276,-0.0615,-0.0615,-0.0413,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0721082"); index_3 ("1.069,1.76,2.167,2.49,2.66,3.14"); values ("-0.00434,-0.0708,-0.121,-0.121,-0.0321,-0.0165"); }
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0689897,0.0790607,0.10148,0.151612,0.264608,0.520625,1.10186", \
                "0.0741362,0.0843318,0.106977,0.157381,0.270607,0.526734,1.10802", \
                "0.0864506,0.0966195,0.119229,0.169895,0.283373,0.539928,1.12129", \
                "0.113531,0.123565,0.146185,0.196571,0.310461,0.567222,1.1492", \
                "0.165006,0.17773,0.205672,0.257708,0.371304,0.628423,1.21071", \
                "0.253341,0.272775,0.312005,0.383908,0.516197,0.769274,1.35213", \
                "0.397769,0.42698,0.489856,0.599498,0.783532,1.09341,1.67796");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0271979,0.031122,0.0394833,0.0577537,0.0981526,0.189092,0.39495", \
                "0.0313265,0.0352193,0.0437032,0.061897,0.102384,0.193331,0.399228", \
                "0.0399495,0.0441517,0.0526882,0.0709461,0.111468,0.202522,0.408479", \
                "0.0541295,0.0596139,0.0705001,0.0914795,0.132425,0.223482,0.429572", \
                "0.0715496,0.079591,0.0966329,0.125485,0.178661,0.271553,0.478061", \
                "0.0847781,0.0983575,0.124724,0.171956,0.248167,0.375886,0.588561", \
                "0.0638328,0.0856741,0.126495,0.202971,0.327197,0.523387,0.817757");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.051483,0.064775,0.094895,0.163195,0.318157,0.669839,1.46831", \
                "0.0514919,0.06478,0.094898,0.163198,0.318161,0.669842,1.46831", \
                "0.0510165,0.064825,0.094947,0.163271,0.318215,0.669887,1.46834", \
                "0.0543418,0.066402,0.0951649,0.163404,0.318427,0.67005,1.46849", \
                "0.072033,0.084221,0.110081,0.169297,0.316774,0.670251,1.46863", \
                "0.113354,0.127596,0.156586,0.215654,0.34347,0.670387,1.46881", \
                "0.188945,0.208717,0.247391,0.322254,0.45851,0.741656,1.47099");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.01806,0.0226454,0.0329545,0.0563742,0.109647,0.230751,0.505824", \
                "0.0179781,0.0225813,0.0329449,0.05638,0.109657,0.230763,0.505844", \
                "0.0197233,0.023937,0.033196,0.0563691,0.109685,0.230799,0.505881", \
                "0.027564,0.0319791,0.041266,0.0610889,0.110253,0.230843,0.505916", \
                "0.044665,0.0504565,0.0619307,0.0839716,0.127898,0.234042,0.503868", \
                "0.0779541,0.0864612,0.102707,0.13217,0.184954,0.283243,0.517333", \
                "0.137174,0.149925,0.176311,0.220432,0.293211,0.415356,0.64036");
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0845879,0.0947413,0.117256,0.167358,0.280309,0.536216,1.1174", \
                "0.0893222,0.0995162,0.122116,0.172408,0.285406,0.541433,1.12263", \
                "0.0983556,0.108612,0.131273,0.181874,0.295065,0.551469,1.13273", \
                "0.110781,0.121048,0.143761,0.194631,0.308003,0.564774,1.14613", \
                "0.124486,0.13473,0.157459,0.208428,0.322525,0.579213,1.16094", \
                "0.133964,0.144307,0.167342,0.218842,0.334623,0.593047,1.1755", \
                "0.11268,0.122723,0.14457,0.195436,0.30922,0.566963,1.14989");
        }
        cell_fall ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0626017,0.0666797,0.0753317,0.0938157,0.134368,0.225358,0.431292", \
                "0.0679292,0.0720102,0.0806682,0.0991572,0.139719,0.230727,0.436691", \
                "0.0814566,0.085607,0.0943283,0.112907,0.153422,0.244463,0.450358", \
                "0.111711,0.115972,0.124711,0.143797,0.183966,0.274529,0.480663", \
                "0.162849,0.167241,0.176301,0.194961,0.235282,0.326617,0.532753", \
                "0.246713,0.251605,0.261501,0.281517,0.323467,0.412868,0.618984", \
                "0.388514,0.394365,0.406715,0.427464,0.469987,0.561755,0.76818");
        }
        rise_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.0512615,0.0646007,0.094789,0.163163,0.318159,0.669874,1.46838", \
                "0.051397,0.0647501,0.0949759,0.163366,0.31836,0.670013,1.46847", \
                "0.051486,0.064848,0.095079,0.16354,0.318569,0.67027,1.46865", \
                "0.051744,0.0650729,0.0952665,0.163635,0.318624,0.670345,1.46883", \
                "0.051911,0.065234,0.095465,0.163948,0.318927,0.67042,1.46886", \
                "0.052628,0.0656593,0.0957023,0.163983,0.319109,0.670911,1.46904", \
                "0.0570864,0.0695288,0.0979376,0.164633,0.3193,0.671085,1.46965");
        }
        fall_transition ("del_7x7_150afc85") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113573,0.00257976,0.0058598,0.0133103,0.0302337,0.0686745");
          values ("0.019199,0.0236931,0.033842,0.056943,0.109905,0.230899,0.505974", \
                "0.019204,0.023706,0.033847,0.056953,0.109928,0.230938,0.506031", \
                "0.019216,0.023714,0.033861,0.0569116,0.109939,0.230951,0.506043", \
                "0.01962,0.024066,0.034105,0.0570965,0.109919,0.230969,0.506057", \
                "0.021086,0.025452,0.0353777,0.0581256,0.110622,0.231178,0.506117", \
                "0.0252719,0.0293899,0.0385785,0.0601085,0.111444,0.231851,0.506643", \
                "0.0334289,0.0376573,0.04658,0.0666294,0.11476,0.232453,0.50699");
        }
      }
    }
  }
}
