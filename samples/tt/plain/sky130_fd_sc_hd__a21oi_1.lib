/* obtrace Liberty: cell sky130_fd_sc_hd__a21oi_1, view plain, corner tt; written by obtrace.liberty.writer */
library ("obtrace_plain_tt__sky130_fd_sc_hd__a21oi_1") {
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
  output_current_template ("ccs_current") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell ("sky130_fd_sc_hd__a21oi_1") {
    /* filtering (obtrace specification, 4.2): view plain: the kit's spice netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice; no parasitics */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 10.1): receiver A1 fall, error 0.0468 against 0.0283 */
    /* left out (obtrace specification, 10.1): receiver A1 rise, error 0.02066 against 0.005156 */
    /* left out (obtrace specification, 10.1): receiver A2 fall, error 0.0569 against 0.02726 */
    /* left out (obtrace specification, 10.1): receiver A2 rise, error 0.003949 against 0.002 */
    /* left out (obtrace specification, 10.1): receiver B1 fall, error 0.006888 against 0.004347 */
    /* left out (obtrace specification, 10.1): receiver B1 rise, error 0.0071 against 0.002 */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&!A2, error 0.0005684 against 0.006145, timed from NLDM */
    /* left out (obtrace specification, 9.2): arc B1->Y negative_unate when !A1&A2, error 0.0005684 against 0.006145, timed from NLDM */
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
      capacitance : 0.00194559;
      rise_capacitance : 0.00200237;
      fall_capacitance : 0.0018888;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00190148;
      rise_capacitance : 0.00197599;
      fall_capacitance : 0.00182696;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00200405;
      rise_capacitance : 0.00205382;
      fall_capacitance : 0.00195428;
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
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0500147,0.0612687,0.0856077,0.139093,0.259765,0.535828,1.1702", \
                "0.0544672,0.0655172,0.0899902,0.144128,0.265504,0.542084,1.17644", \
                "0.0669256,0.0776423,0.101594,0.155724,0.277893,0.555046,1.18998", \
                "0.0927812,0.104874,0.128527,0.181899,0.303821,0.582013,1.21754", \
                "0.137616,0.152192,0.18525,0.242653,0.363921,0.641785,1.27822", \
                "0.204706,0.233043,0.281197,0.363886,0.508625,0.781594,1.41833", \
                "0.320574,0.359725,0.439974,0.567492,0.772278,1.1048,1.74301");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0225324,0.0267313,0.0356946,0.0551007,0.0982887,0.196372,0.421105", \
                "0.026733,0.0309362,0.0399422,0.0594052,0.102633,0.200739,0.425482", \
                "0.0369937,0.0414306,0.0504829,0.0697686,0.113066,0.211216,0.435981", \
                "0.050984,0.057631,0.0717576,0.0945737,0.137568,0.235697,0.460462", \
                "0.0674389,0.0759711,0.0966566,0.13335,0.194878,0.292848,0.51714", \
                "0.0735634,0.0899701,0.121863,0.178425,0.268804,0.424948,0.649414", \
                "0.0445814,0.0694172,0.115277,0.206945,0.349385,0.584204,0.942313");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0329239,0.046489,0.0776877,0.149319,0.313885,0.692339,1.56299", \
                "0.032956,0.0465066,0.077691,0.149317,0.313885,0.69234,1.56299", \
                "0.0325819,0.0460042,0.077709,0.149324,0.31389,0.692355,1.56299", \
                "0.0382799,0.0499242,0.0784029,0.149373,0.313925,0.692355,1.563", \
                "0.0565774,0.0696566,0.0969274,0.156543,0.313932,0.692396,1.56301", \
                "0.0968356,0.111206,0.143439,0.205484,0.33996,0.690791,1.56312", \
                "0.17111,0.193257,0.232915,0.312509,0.459594,0.762339,1.56352");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0171765,0.0219027,0.0326325,0.0571882,0.113796,0.244216,0.544308", \
                "0.0168291,0.0216294,0.0325648,0.0571897,0.113793,0.244216,0.544309", \
                "0.0205413,0.024368,0.0330951,0.0565986,0.113806,0.244221,0.544309", \
                "0.030317,0.0362087,0.046302,0.0657586,0.113821,0.243259,0.545813", \
                "0.0491,0.0576506,0.0723751,0.0997077,0.142478,0.248073,0.535083", \
                "0.0827191,0.0955558,0.119768,0.158655,0.22278,0.324752,0.557966", \
                "0.140226,0.161226,0.199341,0.261454,0.358101,0.507428,0.74065");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.03645,0.04315,0.05195,0.06745,0.08185,0.13325"); values ("0.00536,0.0108,0.00765,0.0028,0.000946,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00401472"); index_3 ("0.04155,0.07055,0.11525,0.17525,0.21525,0.34125"); values ("0.0491,0.0505,0.0465,0.0258,0.0103,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0140109"); index_3 ("0.04335,0.13025,0.26825,0.44425,0.55125,0.87325"); values ("0.058,0.058,0.0516,0.0344,0.0128,0.00133"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.04595,0.50625,1.23825,2.14825,2.67825,4.26825"); values ("0.0609,0.0609,0.054,0.0384,0.0145,0.0014"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1636,0.1785,0.1909,0.21,0.225,0.273"); values ("7.8e-05,0.00717,0.00589,0.00259,0.00101,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00401472"); index_3 ("0.1683,0.208,0.252,0.311,0.35,0.477"); values ("0.0209,0.0519,0.0467,0.0268,0.0102,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0140109"); index_3 ("0.1739,0.268,0.406,0.582,0.689,1.011"); values ("0.0505,0.0567,0.0529,0.033,0.0141,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1825,0.64,1.372,2.282,2.812,4.412"); values ("0.0613,0.0613,0.0536,0.0388,0.0141,0.00168"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.453,0.488,0.516,0.555,0.581,0.662"); values ("0,0.00309,0.0027,0.00145,0.000606,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00401472"); index_3 ("0.462,0.551,0.62,0.692,0.736,0.849"); values ("0.00277,0.0297,0.0331,0.0271,0.00576,0.00576"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0140109"); index_3 ("0.47,0.635,0.778,0.949,1.054,1.377"); values ("0.00823,0.0529,0.0529,0.0356,0.0125,0.0016"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0778761"); index_3 ("0.493,1.015,1.747,2.657,3.187,4.787"); values ("0.0478,0.0596,0.0553,0.0371,0.0158,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.352,1.486,1.555,1.65,1.695,1.797"); values ("0,0.000806,0.00154,0.000163,0.000648,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00401472"); index_3 ("1.368,1.614,1.758,1.885,1.949,2.101"); values ("0,0.0118,0.0184,0.0158,0.0068,0.00176"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0140109"); index_3 ("1.386,1.803,2.041,2.26,2.37,2.68"); values ("0,0.0242,0.0394,0.0297,0.015,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.433,2.33,3.05,3.94,4.46,6.08"); values ("0.00186,0.0607,0.0562,0.0383,0.0156,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01607,0.02185,0.02815,0.03535,0.04075,0.06725"); values ("-0.00639,-0.0123,-0.0134,-0.00908,-0.000917,-0.000917"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00174494"); index_3 ("0.01672,0.02595,0.03855,0.05185,0.06035,0.09105"); values ("-0.0635,-0.0726,-0.077,-0.0647,-0.00921,-0.00921"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00608965"); index_3 ("0.01719,0.03575,0.06335,0.09315,0.11125,0.16725"); values ("-0.117,-0.119,-0.119,-0.102,-0.0196,-0.0157"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0212522"); index_3 ("0.01762,0.06765,0.14525,0.23325,0.28525,0.44225"); values ("-0.153,-0.153,-0.143,-0.118,-0.0292,-0.0147"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.01835,0.18625,0.44925,0.75725,0.93625,1.46825"); values ("-0.167,-0.167,-0.153,-0.12,-0.0364,-0.0111"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.05293,0.0695,0.0797,0.0878,0.0935,0.116"); values ("-0.00224,-0.00428,-0.0116,-0.00839,-0.00108,-0.00108"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00174494"); index_3 ("0.0549,0.0755,0.0903,0.1034,0.1119,0.1413"); values ("-0.0132,-0.0478,-0.0796,-0.0643,-0.00961,-0.00961"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00608965"); index_3 ("0.0569,0.0876,0.1143,0.1433,0.1603,0.2183"); values ("-0.0197,-0.123,-0.123,-0.104,-0.0253,-0.00869"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0212522"); index_3 ("0.0585,0.121,0.1963,0.2823,0.3323,0.4933"); values ("-0.0924,-0.152,-0.152,-0.114,-0.0385,-0.00423"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0778761"); index_3 ("0.0606,0.2373,0.5003,0.8083,0.9873,1.5243"); values ("-0.157,-0.16,-0.16,-0.113,-0.0434,-0.00354"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00015"); index_3 ("0.1433,0.1872,0.21,0.2219,0.2281,0.286"); values ("-0.00123,-0.00123,-0.00588,-0.00774,-0.000852,0"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00174494"); index_3 ("0.14814,0.1997,0.2311,0.2511,0.261,0.311"); values ("-0.0115,-0.0129,-0.0471,-0.0471,-0.0121,0"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.00608965"); index_3 ("0.154532,0.227,0.271,0.304,0.322,0.375"); values ("-0.0107,-0.0498,-0.0996,-0.0996,-0.0221,-0.0151"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0212522"); index_3 ("0.16077,0.274,0.354,0.44,0.491,0.651"); values ("0,-0.135,-0.152,-0.115,-0.0349,-0.00814"); }
          vector ("ccs_current") { reference_time : 0.155; index_1 ("0.185946"); index_2 ("0.0778761"); index_3 ("0.1668,0.395,0.658,0.965,1.144,1.685"); values ("-0.0858,-0.16,-0.16,-0.114,-0.0426,-0.00408"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.2908,0.3822,0.4218,0.4404,0.4479,0.48"); values ("-0.000591,-0.000591,-0.0035,-0.00521,-0.0016,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00174494"); index_3 ("0.2983,0.4018,0.454,0.485,0.497,0.535"); values ("-0.00607,-0.00607,-0.03,-0.0308,-0.0165,0"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00608965"); index_3 ("0.3106,0.4402,0.515,0.566,0.589,0.652"); values ("-0.0104,-0.0234,-0.0645,-0.0645,-0.0308,-0.000481"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0212522"); index_3 ("0.3265,0.527,0.646,0.742,0.793,0.94"); values ("-0.00298,-0.0733,-0.12,-0.12,-0.0305,-0.0164"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0778761"); index_3 ("0.3405,0.688,0.946,1.246,1.417,1.967"); values ("0,-0.161,-0.165,-0.116,-0.0464,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.607,0.8083,0.8763,0.9066,0.9174,0.952"); values ("-0.000268,-0.000268,-0.00211,-0.00323,-0.00149,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00174494"); index_3 ("0.618,0.838,0.926,0.976,0.994,1.035"); values ("-0.00286,-0.00286,-0.0186,-0.0191,-0.0144,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00608965"); index_3 ("0.639,0.897,1.021,1.103,1.133,1.201"); values ("-0.00406,-0.0129,-0.0401,-0.0401,-0.0302,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0212522"); index_3 ("0.674,1.028,1.223,1.367,1.43,1.586"); values ("-0.00522,-0.038,-0.0797,-0.0797,-0.0417,-0.00239"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0778761"); index_3 ("0.711,1.282,1.619,1.923,2.103,2.633"); values ("0,-0.0982,-0.151,-0.125,-0.0305,-0.0171"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.885,1.19,1.2792,1.318,1.3318,1.372"); values ("-0.000177,-0.000177,-0.00164,-0.00254,-0.00125,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00174494"); index_3 ("0.898,1.2251,1.3404,1.405,1.427,1.474"); values ("-0.00192,-0.00192,-0.0144,-0.0147,-0.0126,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00608965"); index_3 ("0.924,1.2976,1.457,1.562,1.598,1.674"); values ("-0.00179,-0.00994,-0.0313,-0.0313,-0.0271,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0212522"); index_3 ("0.972,1.461,1.71,1.889,1.961,2.126"); values ("-0.00323,-0.0281,-0.0641,-0.0641,-0.0419,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.033,1.783,2.205,2.55,2.73,3.25"); values ("0,-0.0748,-0.125,-0.119,-0.0365,-0.012"); }
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0673947,0.0777867,0.101127,0.153874,0.274166,0.550089,1.18436", \
                "0.0724832,0.083004,0.106532,0.159631,0.28014,0.556204,1.19049", \
                "0.0851683,0.0955912,0.11919,0.17238,0.29331,0.569503,1.2042", \
                "0.112805,0.123154,0.146611,0.199615,0.32072,0.597257,1.23223", \
                "0.164365,0.17746,0.206601,0.261028,0.381781,0.65874,1.29379", \
                "0.251641,0.272038,0.312868,0.388216,0.527603,0.799594,1.43527", \
                "0.391148,0.42201,0.48925,0.604121,0.797897,1.12391,1.76108");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0257212,0.029995,0.0388926,0.0583119,0.10149,0.199537,0.424305", \
                "0.0298798,0.0340361,0.0430765,0.0624522,0.105646,0.203781,0.428458", \
                "0.0385065,0.0430421,0.0521518,0.0714554,0.114739,0.212901,0.437645", \
                "0.0525464,0.0583642,0.0700342,0.0920636,0.135739,0.233865,0.45873", \
                "0.0695462,0.0781005,0.0960745,0.126668,0.182388,0.281971,0.507293", \
                "0.0821403,0.0964634,0.124252,0.173881,0.252812,0.388184,0.617794", \
                "0.0602252,0.0831702,0.125813,0.206129,0.336856,0.541661,0.854274");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.046365,0.0600913,0.0914967,0.163384,0.328263,0.70706,1.57805", \
                "0.0463858,0.060093,0.091495,0.163384,0.328263,0.707062,1.57804", \
                "0.0459426,0.060113,0.0915151,0.163461,0.328268,0.707063,1.57805", \
                "0.0488537,0.0614622,0.0913777,0.163317,0.328355,0.707071,1.57805", \
                "0.065833,0.078608,0.105573,0.168794,0.325514,0.707158,1.57807", \
                "0.105394,0.120419,0.151733,0.213473,0.350858,0.703602,1.57817", \
                "0.180378,0.201075,0.241699,0.320465,0.46338,0.77257,1.57865");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0171285,0.0218715,0.0326147,0.0571851,0.113797,0.244215,0.544309", \
                "0.0169621,0.0217643,0.0325702,0.057183,0.113795,0.244216,0.544309", \
                "0.0188405,0.023133,0.0327613,0.0571393,0.113789,0.244219,0.544309", \
                "0.02651,0.0310982,0.040778,0.0617528,0.114146,0.244246,0.54432", \
                "0.043087,0.0491702,0.0611985,0.0845057,0.130999,0.246425,0.543678", \
                "0.075228,0.0843226,0.1015,0.132603,0.188429,0.294206,0.552387", \
                "0.132878,0.146248,0.174362,0.220836,0.29756,0.427253,0.671");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.03645,0.05075,0.06995,0.08945,0.10585,0.16325"); values ("0.00413,0.00342,0.00502,0.00329,0,0.000847"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00401472"); index_3 ("0.03785,0.07495,0.13125,0.19625,0.23725,0.36525"); values ("0.039,0.039,0.0381,0.0286,0.0066,0.00356"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0140109"); index_3 ("0.03865,0.13425,0.28325,0.46225,0.57025,0.89625"); values ("0.0528,0.0528,0.0488,0.0357,0.011,0.00296"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.04085,0.50325,1.24825,2.16825,2.69825,4.28825"); values ("0.0606,0.0606,0.0523,0.0392,0.0137,0.00213"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1646,0.188,0.21,0.229,0.245,0.302"); values ("0.0024,0.00221,0.00515,0.00338,0,0.000853"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00401472"); index_3 ("0.1671,0.215,0.27,0.332,0.373,0.505"); values ("0.0211,0.0392,0.0396,0.0303,0.00493,0.00493"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0140109"); index_3 ("0.1701,0.274,0.423,0.603,0.711,1.036"); values ("0.0463,0.0508,0.0508,0.0333,0.0134,0.000552"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1757,0.647,1.392,2.312,2.842,4.432"); values ("0.0595,0.0595,0.0534,0.038,0.0149,0.000983"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.4563,0.512,0.554,0.588,0.611,0.692"); values ("0.000799,0.00114,0.00272,0.00205,0.0003,0.0003"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00401472"); index_3 ("0.462,0.562,0.641,0.713,0.756,0.877"); values ("0.00601,0.0229,0.032,0.0282,0.00538,0.00538"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0140109"); index_3 ("0.467,0.643,0.795,0.97,1.075,1.407"); values ("0.00754,0.0498,0.0498,0.0367,0.0113,0.00233"); }
          vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0778761"); index_3 ("0.482,1.022,1.767,2.687,3.217,4.807"); values ("0.0453,0.0585,0.0544,0.037,0.0159,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.356,1.536,1.632,1.707,1.747,1.845"); values ("0,0.0006,0.00109,0.00107,0.000277,0.000218"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00401472"); index_3 ("1.368,1.639,1.797,1.919,1.981,2.136"); values ("0.000994,0.00967,0.0178,0.0178,0.00554,0.00285"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0140109"); index_3 ("1.383,1.815,2.06,2.27,2.39,2.71"); values ("0,0.0234,0.0384,0.0336,0.00839,0.0058"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.42,2.34,3.07,3.96,4.48,6.11"); values ("0.0018,0.0591,0.0561,0.0384,0.0155,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.01945,0.02565,0.03205,0.03945,0.04495,0.07045"); values ("-0.00513,-0.0123,-0.013,-0.00887,-0.000953,-0.000953"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00174494"); index_3 ("0.02005,0.02955,0.04195,0.05505,0.06345,0.09415"); values ("-0.0586,-0.0737,-0.0783,-0.0656,-0.00921,-0.00921"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00608965"); index_3 ("0.02055,0.03935,0.06675,0.09645,0.11425,0.17025"); values ("-0.113,-0.12,-0.12,-0.101,-0.0217,-0.0135"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0212522"); index_3 ("0.02095,0.07165,0.14925,0.23725,0.28925,0.44525"); values ("-0.151,-0.151,-0.145,-0.116,-0.0312,-0.013"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.02165,0.18925,0.45225,0.76025,0.93925,1.47825"); values ("-0.167,-0.167,-0.153,-0.121,-0.0361,-0.0107"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.00015"); index_3 ("0.085,0.1007,0.1107,0.1196,0.1256,0.149"); values ("-0.00092,-0.00596,-0.0102,-0.00796,-0.00104,-0.00104"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.00174494"); index_3 ("0.0866,0.1074,0.1229,0.1368,0.1452,0.1742"); values ("-0.00936,-0.051,-0.0705,-0.065,-0.00975,-0.00975"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.00608965"); index_3 ("0.0882,0.1189,0.1471,0.1762,0.1942,0.2512"); values ("-0.0311,-0.112,-0.122,-0.104,-0.0173,-0.0173"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.0212522"); index_3 ("0.0896,0.1525,0.2292,0.3162,0.3682,0.5262"); values ("-0.0936,-0.15,-0.15,-0.114,-0.0329,-0.0106"); }
          vector ("ccs_current") { reference_time : 0.0672; index_1 ("0.0806684"); index_2 ("0.0778761"); index_3 ("0.0915,0.2692,0.5332,0.8412,1.0212,1.5572"); values ("-0.156,-0.159,-0.159,-0.114,-0.042,-0.0051"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.23983,0.2784,0.3015,0.3188,0.3273,0.355"); values ("-0.000469,-0.00233,-0.00468,-0.00468,-0.00167,-8.37e-05"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00174494"); index_3 ("0.24251,0.2917,0.3235,0.347,0.358,0.392"); values ("-0.00599,-0.0195,-0.0397,-0.0405,-0.0166,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00608965"); index_3 ("0.2466,0.3186,0.365,0.402,0.422,0.479"); values ("-0.00803,-0.0529,-0.0889,-0.0889,-0.0207,-0.0139"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0212522"); index_3 ("0.2516,0.371,0.458,0.545,0.596,0.754"); values ("0,-0.128,-0.136,-0.128,-0.0219,-0.0217"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.257,0.504,0.762,1.064,1.235,1.785"); values ("-0.0614,-0.166,-0.16,-0.118,-0.0459,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.4977,0.5754,0.6161,0.645,0.657,0.689"); values ("-0.000212,-0.00118,-0.0028,-0.0028,-0.00157,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00174494"); index_3 ("0.5013,0.5969,0.651,0.689,0.704,0.744"); values ("-0.0031,-0.01,-0.0248,-0.0248,-0.0149,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00608965"); index_3 ("0.5076,0.6384,0.716,0.771,0.797,0.862"); values ("-0.00856,-0.025,-0.0598,-0.0598,-0.0245,-0.00583"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0212522"); index_3 ("0.5183,0.733,0.86,0.965,1.021,1.168"); values ("0,-0.0713,-0.109,-0.109,-0.0275,-0.0194"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.5312,0.91,1.181,1.484,1.662,2.202"); values ("0,-0.148,-0.162,-0.115,-0.0423,-0.00447"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.051,1.2229,1.2969,1.3479,1.367,1.412"); values ("-2.73e-05,-0.000601,-0.00159,-0.00159,-0.00113,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00174494"); index_3 ("1.056,1.25751,1.353,1.418,1.442,1.494"); values ("-0.000996,-0.00524,-0.0145,-0.0145,-0.0111,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00608965"); index_3 ("1.066,1.3274,1.459,1.549,1.585,1.663"); values ("-0.00334,-0.0134,-0.0365,-0.0365,-0.0244,-0.000937"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0212522"); index_3 ("1.085,1.479,1.684,1.835,1.904,2.071"); values ("-0.00287,-0.036,-0.076,-0.076,-0.0349,-0.00635"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.117,1.77,2.132,2.46,2.64,3.16"); values ("0,-0.0859,-0.146,-0.11,-0.0458,-0.00272"); }
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0530897,0.0638957,0.0879017,0.141417,0.262316,0.5386,1.17306", \
                "0.0566382,0.0673742,0.0914322,0.145281,0.266705,0.543428,1.17814", \
                "0.0679456,0.0784716,0.102263,0.156013,0.277782,0.555089,1.19028", \
                "0.097174,0.107497,0.13077,0.18392,0.305346,0.582925,1.21871", \
                "0.150753,0.166092,0.198708,0.252098,0.37237,0.649253,1.28514", \
                "0.234093,0.257477,0.30858,0.395492,0.540192,0.806344,1.44041", \
                "0.37893,0.415899,0.483227,0.620855,0.840599,1.17384,1.80535");
        }
        cell_fall ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0117245,0.0140677,0.0192028,0.0304692,0.0560372,0.114666,0.249467", \
                "0.0160552,0.0188617,0.0240988,0.0354022,0.0610843,0.119759,0.254571", \
                "0.0212663,0.026117,0.0347415,0.0468502,0.0724876,0.131223,0.266065", \
                "0.0280018,0.0343205,0.046312,0.0696155,0.098968,0.157671,0.292487", \
                "0.026864,0.0402034,0.060663,0.0929691,0.148796,0.219104,0.353677", \
                "0.0138863,0.0322473,0.0659614,0.120469,0.198274,0.330527,0.495789", \
                "-0.04876,-0.0179197,0.0332203,0.12026,0.251941,0.43942,0.746574");
        }
        rise_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0463298,0.0600722,0.0914931,0.163385,0.328263,0.70706,1.57805", \
                "0.046287,0.0601014,0.0914903,0.163384,0.328263,0.707063,1.57804", \
                "0.045105,0.058908,0.091477,0.163428,0.328269,0.707062,1.57805", \
                "0.0533051,0.0649239,0.0913243,0.163358,0.328358,0.707069,1.57804", \
                "0.0783416,0.0929895,0.118022,0.172291,0.327801,0.707166,1.57806", \
                "0.11872,0.139254,0.179488,0.243773,0.364391,0.70175,1.57812", \
                "0.183434,0.215337,0.274791,0.377652,0.537014,0.811565,1.57847");
        }
        fall_transition ("del_7x7_ae16d7c4") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00115039,0.00264678,0.00608965,0.0140109,0.032236,0.0741677");
          values ("0.0082893,0.0114711,0.0183398,0.0331824,0.0667088,0.143711,0.320838", \
                "0.0103029,0.0124588,0.0185055,0.0331836,0.066716,0.143711,0.320838", \
                "0.0181422,0.02013,0.024408,0.0349682,0.0655596,0.143719,0.320841", \
                "0.0316988,0.034337,0.0406516,0.051319,0.0740148,0.141774,0.320864", \
                "0.055784,0.0598318,0.068007,0.0855871,0.113549,0.164301,0.31741", \
                "0.099146,0.104857,0.118332,0.142496,0.187997,0.257866,0.372512", \
                "0.17863,0.18738,0.20671,0.246904,0.312784,0.422684,0.59164");
        }
        output_current_rise () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02275,0.03575,0.05505,0.07475,0.09135,0.14825"); values ("0.00488,0.00342,0.00497,0.00325,0,0.000854"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00401472"); index_3 ("0.02565,0.06135,0.11725,0.18125,0.22325,0.35225"); values ("0.0418,0.0392,0.0384,0.0294,0.00504,0.00504"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0140109"); index_3 ("0.02735,0.12225,0.27125,0.45025,0.55825,0.88425"); values ("0.0531,0.0531,0.0484,0.0361,0.0106,0.00335"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.02985,0.49325,1.23825,2.15825,2.68825,4.27825"); values ("0.0605,0.0605,0.0524,0.039,0.0139,0.002"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.067,0.0874,0.1062,0.1259,0.1424,0.1993"); values ("0.00205,0.00324,0.00538,0.00285,0.000427,0.000427"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00401472"); index_3 ("0.072,0.1124,0.1683,0.2323,0.2743,0.4033"); values ("0.0328,0.0388,0.0388,0.029,0.00545,0.00464"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0140109"); index_3 ("0.0768,0.1733,0.3223,0.5013,0.6093,0.9363"); values ("0.0523,0.0523,0.0493,0.0352,0.0115,0.00243"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0778761"); index_3 ("0.0828,0.5493,1.2943,2.2143,2.7443,4.3343"); values ("0.0601,0.0601,0.0528,0.0386,0.0143,0.00159"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1252,0.1671,0.1939,0.214,0.23,0.286"); values ("0.00129,0.00129,0.00476,0.0033,7.13e-05,0.000797"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00401472"); index_3 ("0.1327,0.1995,0.254,0.316,0.357,0.489"); values ("0.00349,0.0398,0.0398,0.0302,0.0051,0.00476"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0140109"); index_3 ("0.1417,0.259,0.408,0.588,0.696,1.021"); values ("0.0352,0.0508,0.0508,0.0333,0.0134,0.000552"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.156,0.627,1.372,2.292,2.822,4.422"); values ("0.0595,0.0595,0.0534,0.038,0.0148,0.000922"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.248,0.3324,0.378,0.403,0.424,0.498"); values ("0.000967,0.000313,0.00324,0.00324,0,0.000467"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00401472"); index_3 ("0.2582,0.385,0.46,0.525,0.566,0.69"); values ("0.00168,0.0211,0.0367,0.03,0.00525,0.00525"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0140109"); index_3 ("0.2724,0.458,0.607,0.786,0.893,1.221"); values ("0.00357,0.0508,0.0508,0.0338,0.0134,0.000458"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.3032,0.83,1.575,2.495,3.025,4.625"); values ("0.0478,0.0586,0.0543,0.0371,0.0158,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.5184,0.694,0.767,0.803,0.823,1.032"); values ("0.000312,0.000303,0.00192,0.00258,0.000116,0.000116"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00401472"); index_3 ("0.5303,0.768,0.891,0.981,1.03,1.158"); values ("0.000998,0.0112,0.0241,0.0241,0.00541,0.00475"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0140109"); index_3 ("0.551,0.896,1.079,1.252,1.356,1.692"); values ("0,0.0292,0.0534,0.034,0.0137,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.6057,1.311,2.042,2.942,3.472,5.082"); values ("0.0207,0.0588,0.0562,0.0372,0.0157,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.122,1.5,1.614,1.67,1.693,1.791"); values ("0.000143,0.000143,0.00128,0.00161,0.000541,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00401472"); index_3 ("1.135,1.608,1.801,1.935,1.994,2.158"); values ("0,0.00611,0.0164,0.016,0.00808,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0140109"); index_3 ("1.1625,1.799,2.097,2.33,2.45,2.76"); values ("0,0.0158,0.0349,0.03,0.012,0.00263"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.25062,2.41,3.14,4.02,4.54,6.15"); values ("0,0.0484,0.0669,0.0287,0.018,0"); }
        }
        output_current_fall () {
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.0151,0.016365,0.01763,0.01854,0.01945,0.0215,0.02355,0.02845,0.03965"); values ("-0.0136,-0.0136,-0.0445,-0.0445,-0.0445,-0.0128,-0.00885,-0.00217,-0.00217"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00115039"); index_3 ("0.01586,0.01895,0.02265,0.02975,0.03495,0.04945"); values ("-0.0533,-0.215,-0.121,-0.0539,-0.0257,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00264678"); index_3 ("0.01624,0.02085,0.02745,0.03845,0.04485,0.06415"); values ("-0.136,-0.278,-0.155,-0.104,-0.0444,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00608965"); index_3 ("0.01653,0.02525,0.03865,0.05785,0.06795,0.09835"); values ("-0.202,-0.3,-0.19,-0.152,-0.0649,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0140109"); index_3 ("0.01672,0.03485,0.06425,0.10165,0.12125,0.17725"); values ("-0.27,-0.286,-0.228,-0.176,-0.0811,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.032236"); index_3 ("0.01689,0.05785,0.12325,0.20225,0.24325,0.36025"); values ("-0.281,-0.285,-0.247,-0.194,-0.0893,0"); }
          vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0778761"); index_3 ("0.01719,0.11325,0.26925,0.45025,0.54525,0.81825"); values ("-0.292,-0.292,-0.247,-0.217,-0.0777,-0.0147"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00015"); index_3 ("0.051,0.0574,0.0636,0.0748,0.0799,0.092"); values ("0,-0.0169,-0.00925,-0.00521,-0.00442,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00115039"); index_3 ("0.05351,0.0632,0.0715,0.0827,0.0882,0.1014"); values ("0,-0.0855,-0.0642,-0.0467,-0.0283,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00264678"); index_3 ("0.0554,0.0686,0.0795,0.0922,0.0985,0.1164"); values ("-0.00386,-0.141,-0.122,-0.103,-0.0479,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.00608965"); index_3 ("0.0572,0.0753,0.0911,0.1102,0.1202,0.1503"); values ("-0.0166,-0.226,-0.191,-0.154,-0.0655,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0140109"); index_3 ("0.0585,0.0878,0.1168,0.1533,0.1733,0.2303"); values ("-0.0645,-0.28,-0.242,-0.173,-0.0796,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.032236"); index_3 ("0.0594,0.1099,0.1753,0.2543,0.2953,0.4133"); values ("-0.173,-0.286,-0.246,-0.195,-0.0885,0"); }
          vector ("ccs_current") { reference_time : 0.0443; index_1 ("0.0531329"); index_2 ("0.0778761"); index_3 ("0.0604,0.1663,0.3223,0.5033,0.5983,0.8713"); values ("-0.252,-0.277,-0.262,-0.203,-0.0924,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.09972,0.113,0.1241,0.1433,0.1497,0.1681"); values ("0,-0.00813,-0.00646,-0.00198,-0.00363,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00115039"); index_3 ("0.10365,0.121,0.136,0.1556,0.1627,0.183"); values ("0,-0.0477,-0.0351,-0.0283,-0.0214,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00264678"); index_3 ("0.10733,0.1295,0.1488,0.1701,0.1784,0.202"); values ("-0.00495,-0.081,-0.0671,-0.0671,-0.0393,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00608965"); index_3 ("0.11157,0.1451,0.1713,0.1966,0.207,0.235"); values ("-0.00525,-0.126,-0.126,-0.134,-0.0721,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0140109"); index_3 ("0.115,0.164,0.2011,0.238,0.257,0.314"); values ("-0.00305,-0.203,-0.205,-0.205,-0.0604,-0.0192"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.032236"); index_3 ("0.1173,0.1952,0.26,0.337,0.377,0.497"); values ("-0.00973,-0.288,-0.249,-0.203,-0.087,0"); }
          vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0778761"); index_3 ("0.1196,0.25,0.406,0.587,0.682,0.955"); values ("-0.153,-0.277,-0.262,-0.203,-0.0924,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00015"); index_3 ("0.2021,0.235421,0.2557,0.2892,0.2985,0.3206"); values ("0,-0.00324,-0.00475,-8.85e-05,-0.00324,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00115039"); index_3 ("0.2078,0.2482,0.2748,0.308,0.3183,0.343"); values ("0,-0.0205,-0.0262,-0.0112,-0.0192,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00264678"); index_3 ("0.2139,0.2628,0.2959,0.3308,0.343,0.37"); values ("0,-0.039,-0.0474,-0.0345,-0.0354,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.00608965"); index_3 ("0.2225,0.2841,0.3285,0.369,0.385,0.421"); values ("-0.00323,-0.0679,-0.0802,-0.0822,-0.0548,0"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0140109"); index_3 ("0.23136,0.3204,0.382,0.434,0.456,0.509"); values ("-0.0131,-0.1,-0.145,-0.145,-0.0838,-0.00188"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.032236"); index_3 ("0.23807,0.368,0.454,0.532,0.572,0.692"); values ("0,-0.179,-0.226,-0.22,-0.07,-0.0171"); }
          vector ("ccs_current") { reference_time : 0.235; index_1 ("0.282311"); index_2 ("0.0778761"); index_3 ("0.24328,0.447,0.601,0.779,0.872,1.149"); values ("0,-0.275,-0.271,-0.202,-0.0933,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.422,0.46365,0.5053,0.5242,0.54311,0.57236,0.6016,0.6165,0.647"); values ("-5.43e-05,-5.43e-05,-0.00243,-0.00243,-0.00128,-0.00128,-0.0017,-0.0017,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00115039"); index_3 ("0.43,0.5257,0.5734,0.6307,0.647,0.68"); values ("0,-0.00865,-0.0174,-0.00429,-0.0145,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00264678"); index_3 ("0.439,0.54708,0.6054,0.665,0.683,0.722"); values ("0,-0.0176,-0.0314,-0.0166,-0.0265,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00608965"); index_3 ("0.4533,0.5861,0.661,0.728,0.75,0.798"); values ("0,-0.033,-0.0548,-0.0434,-0.0459,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0140109"); index_3 ("0.4724,0.638,0.741,0.826,0.857,0.927"); values ("-0.00302,-0.0579,-0.089,-0.089,-0.0676,0"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.032236"); index_3 ("0.4909,0.727,0.869,0.982,1.029,1.139"); values ("-0.00718,-0.0911,-0.154,-0.154,-0.0929,-0.00208"); }
          vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0778761"); index_3 ("0.506,0.843,1.051,1.232,1.327,1.602"); values ("0,-0.166,-0.238,-0.227,-0.0684,-0.0233"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.614,0.6805,0.747,0.773,0.799,0.8375,0.876,0.8954,0.935"); values ("-4.21e-06,-4.21e-06,-0.00161,-0.00183,-0.000966,-0.000966,-0.00131,-0.00131,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00115039"); index_3 ("0.623,0.7729,0.8374,0.9129,0.934,0.975"); values ("0,-0.00553,-0.0137,-0.00272,-0.00708,-0.00708"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00264678"); index_3 ("0.634,0.7996,0.8769,0.955,0.978,1.026"); values ("0,-0.0115,-0.0255,-0.0111,-0.0131,-0.0131"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00608965"); index_3 ("0.652,0.8493,0.948,1.035,1.063,1.119"); values ("0,-0.0222,-0.0444,-0.0312,-0.0312,-0.012"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0140109"); index_3 ("0.678,0.914,1.045,1.152,1.189,1.276"); values ("0,-0.0427,-0.0728,-0.0687,-0.0568,0"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.032236"); index_3 ("0.707,1.025,1.21,1.355,1.412,1.532"); values ("-0.00485,-0.0681,-0.12,-0.12,-0.0835,-0.00349"); }
          vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0778761"); index_3 ("0.7327,1.174,1.438,1.647,1.742,2.013"); values ("-0.00889,-0.118,-0.2,-0.202,-0.0931,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("0.899,1.0055,1.112,1.148,1.184,1.23485,1.2857,1.3113,1.363"); values ("-2.91e-06,-2.91e-06,-0.00101,-0.00138,-0.00073,-0.00073,-0.000997,-0.000997,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00115039"); index_3 ("0.909,1.144,1.2312,1.3308,1.358,1.41"); values ("0,-0.00352,-0.0107,-0.00175,-0.00563,-0.00563"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00264678"); index_3 ("0.921,1.1768,1.2809,1.384,1.414,1.472"); values ("0,-0.00745,-0.02,-0.00772,-0.0108,-0.0108"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00608965"); index_3 ("0.943,1.2388,1.369,1.483,1.518,1.586"); values ("0,-0.0148,-0.0357,-0.022,-0.022,-0.0166"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0140109"); index_3 ("0.977,1.3296,1.501,1.64,1.686,1.78"); values ("0,-0.0286,-0.0597,-0.0492,-0.0492,-0.00462"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.032236"); index_3 ("1.019,1.462,1.7,1.885,1.953,2.091"); values ("-0.000206,-0.0522,-0.0941,-0.0941,-0.076,0"); }
          vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0778761"); index_3 ("1.062,1.653,1.988,2.248,2.36,2.63"); values ("-0.00555,-0.0893,-0.162,-0.162,-0.0886,-0.00488"); }
        }
      }
    }
  }
}
