/* obtrace Liberty: cell sky130_fd_sc_hd__xnor2_1, view plain, corner tt; written by obtrace.liberty.writer */
library ("obtrace_plain_tt__sky130_fd_sc_hd__xnor2_1") {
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
    /* filtering (obtrace specification, 4.2): view plain: the kit's spice netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice; no parasitics */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A->Y positive_unate, error 0.00042 against 0.003015 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc B->Y positive_unate, error 0.0002858 against 0.002897 */
    /* left out (obtrace specification, 10.1): receiver A fall, error 0.03014 against 0.02645 */
    /* left out (obtrace specification, 10.1): receiver A rise, error 0.003422 against 0.00223 */
    /* left out (obtrace specification, 10.1): receiver B fall, error 0.006133 against 0.00468 */
    /* left out (obtrace specification, 10.1): receiver B rise, error 0.002929 against 0.00209 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A->Y negative_unate, error 6.63e-05 against 0.0029, timed from NLDM */
    /* left out (obtrace specification, 9.2): output_current vectors of arc B->Y negative_unate, error 0.004619 against 0.002, timed from NLDM */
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
      capacitance : 0.00374087;
      rise_capacitance : 0.00381536;
      fall_capacitance : 0.00366638;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0036187;
      rise_capacitance : 0.00347241;
      fall_capacitance : 0.003765;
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
          values ("0.0672467,0.0775997,0.100489,0.151412,0.265974,0.525647,1.116", \
                "0.0722752,0.0827507,0.10589,0.157108,0.272006,0.531672,1.12227", \
                "0.0846426,0.0950768,0.118112,0.169594,0.284701,0.544835,1.13535", \
                "0.111924,0.122147,0.145213,0.196277,0.311674,0.572078,1.16298", \
                "0.163484,0.17652,0.204866,0.257546,0.372545,0.633129,1.22441", \
                "0.251259,0.271256,0.311092,0.383903,0.517643,0.774044,1.36576", \
                "0.395782,0.42533,0.489001,0.599767,0.785616,1.09826,1.69166");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0276502,0.031757,0.0404341,0.0590609,0.099999,0.192222,0.401225", \
                "0.0320042,0.0362275,0.0448419,0.0635883,0.104577,0.196753,0.405867", \
                "0.0404019,0.0447414,0.0537184,0.0722966,0.113475,0.205795,0.414845", \
                "0.0540404,0.0597192,0.0709957,0.0924041,0.134083,0.22641,0.435685", \
                "0.0708767,0.079174,0.0966706,0.126025,0.180028,0.274212,0.484119", \
                "0.0829322,0.0970032,0.124101,0.172277,0.247965,0.378721,0.594133", \
                "0.0589503,0.0816872,0.123543,0.202186,0.328439,0.526561,0.824503");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.049712,0.0630161,0.093307,0.162209,0.318877,0.675183,1.48582", \
                "0.049713,0.063016,0.093307,0.162209,0.318882,0.675185,1.48581", \
                "0.0491551,0.063023,0.093317,0.162234,0.318884,0.675191,1.48581", \
                "0.0520162,0.0644664,0.0932771,0.162217,0.318956,0.675193,1.48582", \
                "0.069834,0.082087,0.108141,0.16795,0.317314,0.675316,1.48583", \
                "0.110339,0.124827,0.154354,0.214182,0.343683,0.675322,1.48593", \
                "0.184273,0.204524,0.243905,0.320268,0.45842,0.745407,1.48732");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0168293,0.0216564,0.0322779,0.056057,0.109994,0.232739,0.512038", \
                "0.0168391,0.0216579,0.0323024,0.0560867,0.109999,0.232741,0.512038", \
                "0.0182921,0.02275,0.032379,0.0560824,0.110015,0.232743,0.512038", \
                "0.025251,0.0300428,0.03986,0.0606984,0.110498,0.232784,0.512048", \
                "0.04133,0.0475518,0.0595368,0.0826015,0.127627,0.235679,0.510448", \
                "0.0730971,0.0823382,0.0994726,0.129989,0.184005,0.28463,0.52262", \
                "0.131857,0.14496,0.172266,0.217631,0.291836,0.415957,0.64452");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0524548,0.0585258,0.0709435,0.0963025,0.151988,0.27773,0.564578", \
                "0.0564442,0.0625781,0.0748002,0.100456,0.156067,0.281999,0.568863", \
                "0.0649111,0.0710088,0.083324,0.108996,0.164829,0.291051,0.577962", \
                "0.0806116,0.0868093,0.0994679,0.125279,0.181615,0.308016,0.59513", \
                "0.101577,0.10821,0.121419,0.147252,0.204501,0.331334,0.618592", \
                "0.121815,0.130048,0.144813,0.172506,0.230662,0.360817,0.648989", \
                "0.112505,0.123787,0.142374,0.17116,0.229531,0.3567,0.645463");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0612947,0.0662887,0.0760567,0.0954137,0.136538,0.22861,0.437558", \
                "0.0667622,0.0717482,0.0815112,0.100876,0.14201,0.234087,0.443035", \
                "0.0801846,0.0851326,0.0948536,0.114229,0.155522,0.247509,0.456477", \
                "0.112236,0.117054,0.126933,0.145868,0.187053,0.279121,0.48829", \
                "0.170428,0.175977,0.186461,0.206788,0.247181,0.339088,0.548523", \
                "0.264094,0.271243,0.283716,0.305621,0.348592,0.439151,0.647794", \
                "0.417259,0.427176,0.444953,0.469825,0.512527,0.604983,0.81451");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.017067,0.0233189,0.037809,0.071787,0.150432,0.330148,0.739403", \
                "0.01709,0.0233493,0.037865,0.071862,0.150523,0.330236,0.739468", \
                "0.017184,0.0234384,0.0377949,0.0718722,0.150603,0.330344,0.739587", \
                "0.018403,0.0245772,0.0387991,0.0721588,0.150661,0.330331,0.739654", \
                "0.021135,0.0269464,0.0406308,0.073485,0.151468,0.330752,0.739679", \
                "0.0281838,0.0337268,0.0454738,0.0756877,0.152206,0.331452,0.740459", \
                "0.0406333,0.0472326,0.05905,0.0854074,0.154886,0.331976,0.74115");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0141597,0.018752,0.028831,0.0516627,0.104715,0.227066,0.506164", \
                "0.0141554,0.018753,0.02883,0.051661,0.104711,0.227066,0.506164", \
                "0.014177,0.018781,0.0288343,0.0516435,0.104726,0.227067,0.506166", \
                "0.0145374,0.019161,0.029131,0.051821,0.104575,0.227095,0.506166", \
                "0.017886,0.022168,0.031696,0.0536069,0.105615,0.22727,0.506246", \
                "0.0254732,0.0297192,0.0383695,0.058208,0.107973,0.228784,0.50719", \
                "0.0373602,0.0423879,0.051618,0.06951,0.114286,0.230285,0.50823");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0556567,0.0661987,0.0893197,0.140442,0.255131,0.51487,1.10526", \
                "0.0591662,0.0698002,0.0931722,0.144702,0.259775,0.519762,1.11028", \
                "0.0705616,0.0810246,0.1043,0.155988,0.271469,0.531853,1.12263", \
                "0.100016,0.110103,0.133003,0.184218,0.299678,0.560405,1.15156", \
                "0.155259,0.169943,0.201054,0.252469,0.367,0.627382,1.21872", \
                "0.240948,0.263392,0.312641,0.395554,0.534264,0.784714,1.37473", \
                "0.38893,0.424487,0.48862,0.62056,0.831013,1.15224,1.73986");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0216899,0.0258289,0.0344008,0.0527901,0.0934517,0.185379,0.394231", \
                "0.025735,0.0301762,0.0388365,0.0576587,0.0983252,0.190466,0.399248", \
                "0.0325647,0.0377049,0.0473554,0.0661066,0.10744,0.199469,0.408469", \
                "0.041637,0.0490013,0.0618556,0.0854845,0.127506,0.219991,0.429268", \
                "0.0513467,0.062544,0.0815891,0.115054,0.172034,0.267524,0.477205", \
                "0.0446219,0.0638712,0.0982095,0.15333,0.234878,0.370017,0.587272", \
                "-0.00606459,0.0244854,0.0786117,0.171257,0.30546,0.510943,0.818389");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0496329,0.062977,0.0933,0.16221,0.31888,0.675185,1.48582", \
                "0.0495745,0.062959,0.0933054,0.16221,0.318881,0.675187,1.4858", \
                "0.0481441,0.0624636,0.093254,0.162299,0.318886,0.675188,1.48581", \
                "0.0558083,0.0658975,0.0927942,0.16208,0.318951,0.675201,1.48582", \
                "0.081569,0.095395,0.119118,0.171306,0.318642,0.675306,1.48583", \
                "0.123605,0.143122,0.181146,0.242258,0.357717,0.670622,1.48595", \
                "0.190038,0.220174,0.277991,0.376348,0.528863,0.791501,1.48648");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0110995,0.0160081,0.0267598,0.0506126,0.104474,0.227057,0.506165", \
                "0.0112315,0.01608,0.0268419,0.0507261,0.104517,0.227065,0.506168", \
                "0.013858,0.018103,0.0273199,0.0507889,0.104608,0.2271,0.506174", \
                "0.021366,0.026208,0.035879,0.0560609,0.105409,0.227186,0.506214", \
                "0.0378358,0.0442162,0.0565966,0.07937,0.123713,0.230684,0.504488", \
                "0.070091,0.0793436,0.0971832,0.127618,0.181112,0.280354,0.517533", \
                "0.134803,0.146788,0.172007,0.216783,0.290012,0.413013,0.6408");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0490757,0.0551687,0.0674117,0.0926027,0.14797,0.273708,0.560633", \
                "0.0530552,0.0590952,0.0712862,0.0965672,0.152084,0.277906,0.564761", \
                "0.0628254,0.0688571,0.0809834,0.106528,0.162227,0.288344,0.575301", \
                "0.0787786,0.0848685,0.0974915,0.123491,0.179577,0.306304,0.593183", \
                "0.0981706,0.104592,0.117438,0.143081,0.200422,0.327989,0.614846", \
                "0.114947,0.122943,0.13714,0.164135,0.222,0.351778,0.640636", \
                "0.100802,0.11174,0.129608,0.15721,0.214311,0.34143,0.630343");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0584947,0.0625817,0.0710717,0.0891007,0.129195,0.220512,0.42924", \
                "0.0634582,0.0675552,0.0760762,0.0941532,0.134272,0.225631,0.434333", \
                "0.0762846,0.0805098,0.0892525,0.107426,0.147573,0.239026,0.447628", \
                "0.105921,0.110466,0.119472,0.138531,0.178444,0.269448,0.478032", \
                "0.15693,0.162046,0.172012,0.191209,0.231513,0.323754,0.531927", \
                "0.23892,0.245626,0.257768,0.279514,0.322237,0.412012,0.621034", \
                "0.374983,0.383996,0.402127,0.427028,0.471352,0.56347,0.77257");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0171093,0.023383,0.0379084,0.0719453,0.150631,0.33039,0.739664", \
                "0.017125,0.0233685,0.03793,0.071947,0.15063,0.33039,0.739665", \
                "0.017298,0.023546,0.0379199,0.0718341,0.15061,0.330393,0.739657", \
                "0.018515,0.02474,0.0391411,0.0725781,0.150708,0.330323,0.73967", \
                "0.0213156,0.0269664,0.0404226,0.073601,0.151985,0.331167,0.739678", \
                "0.0288668,0.0339648,0.0451956,0.0752566,0.152141,0.331994,0.741317", \
                "0.0416398,0.0477049,0.05862,0.0838269,0.154585,0.332264,0.74164");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.018946,0.0237445,0.0340997,0.057162,0.110296,0.232755,0.512038", \
                "0.018993,0.023771,0.034113,0.057166,0.110296,0.232755,0.512038", \
                "0.019192,0.023896,0.034182,0.0571877,0.110273,0.232758,0.512038", \
                "0.0194511,0.0243468,0.034795,0.057548,0.110409,0.232783,0.512049", \
                "0.0195686,0.0244373,0.0344933,0.057462,0.110114,0.232632,0.512123", \
                "0.0254882,0.0304947,0.0401397,0.0603852,0.110034,0.231712,0.511235", \
                "0.0356798,0.0419774,0.0527992,0.0722,0.117302,0.231707,0.51035");
        }
      }
    }
  }
}
