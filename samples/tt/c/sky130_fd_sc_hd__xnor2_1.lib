/* obtrace Liberty: cell sky130_fd_sc_hd__xnor2_1, view c, corner tt; written by obtrace.liberty.writer */
library ("obtrace_c_tt__sky130_fd_sc_hd__xnor2_1") {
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
  lu_table_template ("rcv_7_c16cb1da") {
    variable_1 : input_net_transition;
    index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
  }
  cell ("sky130_fd_sc_hd__xnor2_1") {
    /* filtering (obtrace specification, 4.2): view c: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; decoupled: each coupling capacitor between nets a and b written as a ground capacitor of the same value on a and one on b */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 10.1): receiver A fall, error 0.03548 against 0.02578 */
    /* left out (obtrace specification, 10.1): receiver A rise, error 0.002661 against 0.002498 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A->Y positive_unate, error 0.228 against 0.006401 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc B->Y negative_unate, error 0.008597 against 0.00231 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc B->Y positive_unate, error 0.1644 against 0.002747 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A->Y negative_unate, error 0.0004656 against 0.003378, timed from NLDM */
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
      capacitance : 0.00435237;
      rise_capacitance : 0.00444504;
      fall_capacitance : 0.00425969;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00453009;
      rise_capacitance : 0.00444197;
      fall_capacitance : 0.00461822;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00450851,0.00459768,0.00463169,0.00472029,0.00479863,0.00492499,0.00503949");
        }
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00421765,0.00426753,0.00430445,0.00432573,0.00433178,0.0043542,0.00438047");
        }
        receiver_capacitance2_rise ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00428381,0.00429387,0.00441042,0.00444811,0.00459956,0.00441065,0.00425657");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00464959,0.00469306,0.00479544,0.00496277,0.00523957,0.005529,0.00487539");
        }
      }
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
          values ("0.0946917,0.104868,0.127656,0.17868,0.293535,0.553508,1.14412", \
                "0.0997162,0.109978,0.132925,0.184166,0.29921,0.559338,1.15002", \
                "0.112026,0.122306,0.14533,0.196768,0.312104,0.572508,1.16336", \
                "0.139256,0.149484,0.172429,0.223833,0.339315,0.600012,1.19118", \
                "0.196921,0.208632,0.233617,0.285248,0.400465,0.661341,1.25283", \
                "0.30208,0.318202,0.35168,0.418052,0.546266,0.802284,1.39425", \
                "0.472545,0.497439,0.550359,0.648347,0.822687,1.1266,1.72008");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0363616,0.0402313,0.0487087,0.0672587,0.108332,0.20063,0.409795", \
                "0.0413022,0.0452002,0.0537232,0.0723202,0.113421,0.205728,0.414896", \
                "0.0508976,0.0548086,0.0633716,0.0820526,0.123226,0.215569,0.424764", \
                "0.067766,0.0725,0.082365,0.102363,0.143881,0.23643,0.44573", \
                "0.090932,0.097791,0.112595,0.139485,0.19059,0.284432,0.493964", \
                "0.114107,0.125523,0.148555,0.191644,0.266313,0.389606,0.604605", \
                "0.106375,0.124979,0.161532,0.232263,0.349227,0.542763,0.834755");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.077187,0.090563,0.120962,0.190017,0.346919,0.703526,1.51451", \
                "0.077183,0.090563,0.120961,0.190016,0.346911,0.703524,1.51451", \
                "0.077185,0.090562,0.120969,0.190021,0.346916,0.703529,1.51452", \
                "0.077712,0.090693,0.120964,0.190049,0.346933,0.703532,1.51452", \
                "0.0923126,0.103839,0.13051,0.192982,0.34385,0.703692,1.51453", \
                "0.133501,0.146712,0.175341,0.233766,0.366755,0.700615,1.51462", \
                "0.217877,0.235224,0.268811,0.342366,0.474376,0.769063,1.5149");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.024276,0.0289676,0.0395348,0.0633598,0.117339,0.240094,0.519403", \
                "0.0243592,0.029068,0.039643,0.063446,0.117376,0.240099,0.519403", \
                "0.024917,0.029467,0.039812,0.063497,0.117403,0.240101,0.519407", \
                "0.031455,0.035793,0.045316,0.066782,0.118272,0.240131,0.519416", \
                "0.0491111,0.0541988,0.065223,0.08718,0.133113,0.242387,0.517078", \
                "0.0849317,0.0924362,0.107385,0.135603,0.188123,0.287004,0.529528", \
                "0.151561,0.16217,0.18511,0.226693,0.297442,0.419841,0.64857");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0755427,0.0812757,0.0933667,0.118891,0.174759,0.30086,0.587796", \
                "0.0797732,0.0855052,0.0975992,0.123156,0.179078,0.305225,0.592231", \
                "0.0884746,0.0941706,0.106235,0.131829,0.187899,0.314175,0.601239", \
                "0.106922,0.112674,0.124794,0.150508,0.206848,0.333401,0.620608", \
                "0.135575,0.141659,0.154451,0.180515,0.237403,0.364324,0.651612", \
                "0.170871,0.177882,0.191811,0.219419,0.273813,0.400238,0.688991", \
                "0.18572,0.194866,0.210973,0.239932,0.297874,0.42501,0.713698");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0854887,0.0903107,0.100167,0.120036,0.161646,0.253848,0.462845", \
                "0.0910382,0.0958592,0.105718,0.125592,0.167208,0.259411,0.468407", \
                "0.104423,0.109231,0.119076,0.138947,0.180582,0.272805,0.481812", \
                "0.136242,0.141025,0.150849,0.170752,0.212484,0.304807,0.513873", \
                "0.203622,0.20887,0.219136,0.239577,0.280249,0.372708,0.581743", \
                "0.313402,0.319869,0.332241,0.355089,0.399252,0.491222,0.698074", \
                "0.490025,0.499009,0.515905,0.544032,0.589237,0.68129,0.891101");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.027856,0.034082,0.048432,0.081945,0.160079,0.339601,0.748768", \
                "0.02787,0.034109,0.04846,0.08199,0.160154,0.339735,0.748981", \
                "0.027915,0.034149,0.048508,0.082013,0.160171,0.33976,0.749018", \
                "0.028669,0.034805,0.048953,0.082209,0.160222,0.339774,0.749027", \
                "0.031248,0.0372374,0.0509922,0.083678,0.160951,0.340037,0.749069", \
                "0.0375808,0.043145,0.0558922,0.0864089,0.161482,0.340794,0.749687", \
                "0.0513201,0.0569711,0.06886,0.095917,0.165807,0.341363,0.75032");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.023237,0.027785,0.03782,0.060339,0.112482,0.234055,0.512996", \
                "0.023231,0.027787,0.037826,0.060337,0.112481,0.234054,0.512996", \
                "0.023258,0.027811,0.037852,0.060373,0.112491,0.234057,0.512998", \
                "0.023407,0.027956,0.037978,0.060451,0.112537,0.234081,0.513009", \
                "0.02644,0.03078,0.040443,0.0622085,0.113376,0.234246,0.512949", \
                "0.0350971,0.0393369,0.048083,0.0683114,0.116883,0.235829,0.51373", \
                "0.0495364,0.0544376,0.06408,0.08287,0.12715,0.239633,0.51504");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0814567,0.0916977,0.114578,0.165699,0.280611,0.540642,1.13128", \
                "0.0850332,0.0953982,0.118503,0.169936,0.285144,0.545378,1.13612", \
                "0.0959206,0.106292,0.129483,0.181168,0.296776,0.557392,1.14837", \
                "0.124476,0.134722,0.157685,0.209204,0.324917,0.585887,1.17727", \
                "0.188497,0.201317,0.226197,0.277186,0.392072,0.652812,1.2444", \
                "0.297321,0.316164,0.355736,0.429245,0.559018,0.809994,1.40052", \
                "0.46897,0.497943,0.55343,0.672536,0.86889,1.17717,1.76535");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0301915,0.0339342,0.0422067,0.0605017,0.101289,0.193292,0.402221", \
                "0.0350772,0.0389562,0.0474242,0.0659282,0.106862,0.198931,0.407888", \
                "0.0439856,0.0480736,0.0567736,0.0755776,0.11677,0.208984,0.41801", \
                "0.057355,0.06278,0.073666,0.094823,0.136967,0.229637,0.438874", \
                "0.0728519,0.081081,0.0985099,0.128337,0.182271,0.277134,0.486774", \
                "0.081983,0.0962706,0.123941,0.171065,0.248914,0.380464,0.596798", \
                "0.0495407,0.073094,0.116264,0.200323,0.324627,0.527266,0.82605");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.077118,0.090515,0.120943,0.190014,0.346911,0.703527,1.51452", \
                "0.077095,0.090503,0.120938,0.190014,0.346911,0.703527,1.51451", \
                "0.076997,0.090444,0.120924,0.190015,0.346915,0.703536,1.51452", \
                "0.078718,0.091253,0.120686,0.189997,0.346934,0.703536,1.51453", \
                "0.10413,0.114235,0.138217,0.194738,0.341943,0.703689,1.51454", \
                "0.157066,0.172873,0.20466,0.260152,0.377205,0.696821,1.51466", \
                "0.240638,0.26405,0.315404,0.402277,0.546232,0.80047,1.51514");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.017993,0.0227476,0.0334499,0.0574155,0.111361,0.233909,0.512994", \
                "0.0181758,0.0229427,0.033662,0.057592,0.111448,0.23393,0.512998", \
                "0.019419,0.023856,0.034136,0.057796,0.111591,0.233981,0.51301", \
                "0.026926,0.031257,0.04077,0.061795,0.11284,0.234176,0.513061", \
                "0.0449892,0.0503852,0.0614109,0.0835388,0.128915,0.237002,0.510934", \
                "0.0810825,0.088483,0.104343,0.132718,0.184901,0.283062,0.524091", \
                "0.151308,0.161775,0.183588,0.225151,0.295337,0.416645,0.64462");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0714977,0.0772097,0.0892217,0.114547,0.17015,0.296082,0.583004", \
                "0.0756172,0.0813202,0.0933332,0.118709,0.174386,0.300335,0.587237", \
                "0.0855536,0.0912046,0.103177,0.128635,0.184547,0.310676,0.597632", \
                "0.106552,0.112319,0.124419,0.150057,0.206317,0.332813,0.619955", \
                "0.13533,0.141296,0.154056,0.179884,0.2371,0.364043,0.651298", \
                "0.168257,0.175246,0.189014,0.216285,0.270431,0.39707,0.68647", \
                "0.178125,0.187362,0.203815,0.231587,0.289254,0.41629,0.705128");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0828417,0.0869257,0.0956297,0.114125,0.154547,0.245954,0.454512", \
                "0.0879632,0.0920612,0.100791,0.119315,0.159754,0.251163,0.459714", \
                "0.100734,0.104874,0.113678,0.132302,0.172815,0.264231,0.472766", \
                "0.131593,0.135854,0.144868,0.163774,0.204509,0.296,0.504513", \
                "0.19332,0.198264,0.207877,0.228076,0.268007,0.359613,0.568134", \
                "0.292258,0.298339,0.31026,0.332753,0.376646,0.468771,0.675084", \
                "0.452197,0.460644,0.47726,0.505314,0.551457,0.64351,0.85292");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.027884,0.034119,0.048491,0.082031,0.160184,0.339764,0.74903", \
                "0.027885,0.034132,0.048498,0.082028,0.160182,0.339765,0.74903", \
                "0.027961,0.034203,0.048559,0.082051,0.160184,0.339766,0.749028", \
                "0.029071,0.035194,0.049281,0.082351,0.160246,0.339775,0.749041", \
                "0.0316038,0.037525,0.0510897,0.083935,0.161366,0.34026,0.749066", \
                "0.038994,0.044065,0.0562101,0.086302,0.161735,0.341343,0.750155", \
                "0.0535448,0.0589744,0.07013,0.096027,0.165318,0.341288,0.75088");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.028576,0.03327,0.043531,0.066299,0.118592,0.240269,0.519405", \
                "0.028598,0.033281,0.043533,0.066294,0.11859,0.240268,0.519405", \
                "0.028694,0.033362,0.043592,0.066322,0.118595,0.240268,0.519409", \
                "0.029158,0.033757,0.043866,0.06646,0.118659,0.240295,0.519417", \
                "0.0299326,0.0345308,0.0447216,0.0672115,0.11918,0.240531,0.519482", \
                "0.0357714,0.0404422,0.05017,0.0712036,0.120063,0.239727,0.518773", \
                "0.048372,0.0539727,0.0648318,0.08507,0.129826,0.241774,0.51806");
        }
      }
    }
  }
}
