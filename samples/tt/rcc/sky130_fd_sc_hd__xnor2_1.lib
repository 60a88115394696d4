/* obtrace Liberty: cell sky130_fd_sc_hd__xnor2_1, view rcc, corner tt; written by obtrace.liberty.writer */
library ("obtrace_rcc_tt__sky130_fd_sc_hd__xnor2_1") {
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
    /* filtering (obtrace specification, 4.2): view rcc: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; extresist tolerance 1; coupling capacitors kept between nets; no resistance extracted on diffusion, licon_diffusion, well (the model file libs.tech/combined/sky130.lib.spice gives its devices source/drain resistance); resistance by layer in this cell: li1 785.2, licon_poly 760.0, mcon 35.9, met1 1.0, poly 2064.6 ohm */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 10.1): receiver A fall, error 0.04191 against 0.0262 */
    /* left out (obtrace specification, 10.1): receiver A rise, error 0.002654 against 0.002493 */
    /* left out (obtrace specification, 10.1): receiver B fall, error 0.005048 against 0.003486 */
    /* left out (obtrace specification, 10.1): receiver B rise, error 0.003215 against 0.00226 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A->Y positive_unate, error 0.2256 against 0.006504 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc B->Y negative_unate, error 0.009833 against 0.002341 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc B->Y positive_unate, error 0.1786 against 0.003185 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A->Y negative_unate, error 0.0004933 against 0.003477, timed from NLDM */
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
      capacitance : 0.00436672;
      rise_capacitance : 0.00446893;
      fall_capacitance : 0.00426452;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00467616;
      rise_capacitance : 0.00455058;
      fall_capacitance : 0.00480174;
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
          values ("0.0952147,0.105433,0.128285,0.179396,0.294376,0.554578,1.1457", \
                "0.100075,0.110391,0.133421,0.18477,0.299972,0.560323,1.15152", \
                "0.112226,0.122557,0.145671,0.19724,0.312746,0.573417,1.16479", \
                "0.139337,0.149604,0.172632,0.224158,0.339832,0.600824,1.19254", \
                "0.196691,0.208504,0.233707,0.285456,0.40085,0.66203,1.25411", \
                "0.301054,0.317356,0.351099,0.417838,0.54652,0.802854,1.39541", \
                "0.470054,0.495279,0.548632,0.64736,0.82233,1.12699,1.72107");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0377195,0.0417047,0.0504227,0.0694597,0.111517,0.205899,0.419682", \
                "0.0426612,0.0466792,0.0554462,0.0745352,0.116621,0.211011,0.424797", \
                "0.0521516,0.0561886,0.0650136,0.0842006,0.12637,0.220802,0.434622", \
                "0.068728,0.073569,0.083669,0.104147,0.146688,0.241367,0.455315", \
                "0.0917755,0.098706,0.113648,0.140906,0.192738,0.288748,0.502952", \
                "0.114907,0.126419,0.149637,0.19305,0.26833,0.392932,0.612281", \
                "0.107029,0.125773,0.162599,0.233757,0.351665,0.546159,0.841272");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.076666,0.090015,0.120375,0.189434,0.346486,0.703589,1.51584", \
                "0.076663,0.090013,0.120376,0.189436,0.346487,0.703594,1.51585", \
                "0.07666,0.09001,0.120381,0.189438,0.346484,0.703597,1.51584", \
                "0.07716,0.090106,0.120339,0.189462,0.346504,0.703605,1.51586", \
                "0.092055,0.103533,0.130432,0.192518,0.343433,0.703733,1.51587", \
                "0.133052,0.146373,0.175004,0.233456,0.366568,0.700772,1.51597", \
                "0.217058,0.234496,0.268196,0.341915,0.474233,0.769421,1.51627");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0253043,0.0301613,0.0410876,0.0656429,0.121171,0.247367,0.53451", \
                "0.0254065,0.030279,0.041206,0.065738,0.121214,0.247373,0.53451", \
                "0.025899,0.030629,0.041336,0.065778,0.121238,0.247376,0.534513", \
                "0.032054,0.036609,0.046516,0.068827,0.122026,0.247403,0.534517", \
                "0.0491539,0.054395,0.0659191,0.0884027,0.136182,0.249326,0.532295", \
                "0.0846392,0.0922838,0.107562,0.136416,0.190289,0.293472,0.543763", \
                "0.150805,0.16163,0.185189,0.227247,0.299126,0.42415,0.66004");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0792907,0.0852177,0.0976457,0.123641,0.180085,0.307133,0.596086", \
                "0.0834682,0.0893932,0.101826,0.127857,0.184359,0.311445,0.600456", \
                "0.0921186,0.0980016,0.11039,0.136454,0.193121,0.320353,0.609421", \
                "0.110504,0.116421,0.128842,0.15502,0.212006,0.339564,0.628802", \
                "0.13918,0.14542,0.158466,0.185036,0.242608,0.37058,0.65991", \
                "0.174882,0.18197,0.19607,0.224038,0.279062,0.406627,0.69764", \
                "0.190669,0.199863,0.215981,0.245088,0.303603,0.43172,0.722615");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0884987,0.0934397,0.103504,0.123687,0.165752,0.258717,0.469259", \
                "0.0939792,0.0989202,0.108987,0.129178,0.17125,0.264216,0.474757", \
                "0.10729,0.112216,0.122266,0.142452,0.184547,0.277536,0.48809", \
                "0.13902,0.143912,0.153927,0.174138,0.216338,0.309443,0.520066", \
                "0.206472,0.211769,0.222177,0.242807,0.28403,0.377293,0.587862", \
                "0.31677,0.323283,0.335731,0.358711,0.403194,0.495906,0.704224", \
                "0.494311,0.503376,0.520246,0.548422,0.593529,0.68627,0.897461");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.028711,0.035038,0.049557,0.083398,0.162166,0.343128,0.755608", \
                "0.02873,0.035051,0.049581,0.083431,0.16223,0.343242,0.755792", \
                "0.028763,0.035094,0.049628,0.083452,0.162243,0.343263,0.755826", \
                "0.029519,0.035742,0.050061,0.083628,0.162282,0.343276,0.755833", \
                "0.032113,0.0382206,0.0521379,0.085209,0.163094,0.343555,0.755718", \
                "0.0386185,0.044224,0.0571343,0.0879953,0.16373,0.344454,0.756536", \
                "0.0531422,0.058741,0.07058,0.0977803,0.168296,0.345199,0.75739");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.023744,0.028346,0.03854,0.061403,0.114273,0.237355,0.519649", \
                "0.023746,0.028354,0.038542,0.061401,0.114274,0.237355,0.519649", \
                "0.023769,0.028375,0.038572,0.06144,0.114284,0.237358,0.519652", \
                "0.023922,0.028527,0.038708,0.061521,0.114337,0.237372,0.519665", \
                "0.027068,0.031435,0.041219,0.063269,0.115164,0.237575,0.519493", \
                "0.0363074,0.040523,0.049236,0.069615,0.118729,0.239197,0.52042", \
                "0.0519497,0.0567301,0.0662197,0.08497,0.12951,0.243208,0.52189");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0820197,0.0923587,0.115384,0.166673,0.281787,0.542067,1.13323", \
                "0.0852722,0.0957552,0.119044,0.170708,0.28618,0.546703,1.13799", \
                "0.0960536,0.106508,0.129854,0.181776,0.297679,0.558659,1.15022", \
                "0.124724,0.135015,0.158072,0.209755,0.325735,0.587094,1.1791", \
                "0.188573,0.201506,0.22666,0.277747,0.392826,0.653935,1.24617", \
                "0.296562,0.315503,0.355621,0.429474,0.55975,0.810994,1.40219", \
                "0.4671,0.496351,0.55222,0.671912,0.869045,1.17802,1.76682");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0307336,0.0344872,0.0427857,0.0611957,0.102319,0.19504,0.405497", \
                "0.0356892,0.0395912,0.0481092,0.0667482,0.108027,0.200812,0.411295", \
                "0.0448616,0.0489346,0.0576556,0.0765826,0.118122,0.211062,0.421619", \
                "0.058388,0.063838,0.07478,0.096015,0.138354,0.231787,0.442586", \
                "0.0739949,0.0822517,0.0996686,0.129695,0.183732,0.279214,0.490447", \
                "0.0832379,0.0975359,0.125252,0.17248,0.250652,0.382667,0.600247", \
                "0.0506147,0.0741996,0.117588,0.201838,0.326656,0.529938,0.829869");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.076515,0.089911,0.120331,0.189428,0.346487,0.70359,1.51584", \
                "0.07648,0.089887,0.120324,0.189428,0.346486,0.70359,1.51585", \
                "0.076326,0.089789,0.120295,0.189429,0.346485,0.703595,1.51584", \
                "0.07805,0.09054,0.119905,0.18938,0.346498,0.703605,1.51586", \
                "0.103812,0.113852,0.137774,0.194121,0.341417,0.703736,1.51587", \
                "0.156472,0.172293,0.204203,0.25995,0.376843,0.696819,1.51599", \
                "0.239568,0.26308,0.314255,0.401687,0.546345,0.800617,1.51642");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0179814,0.0228415,0.0337644,0.0582133,0.113049,0.2372,0.51965", \
                "0.0182165,0.0230897,0.034037,0.058443,0.113164,0.237223,0.519653", \
                "0.019397,0.023903,0.034388,0.05857,0.113277,0.237271,0.519667", \
                "0.02678,0.031253,0.040991,0.062283,0.114232,0.237417,0.519717", \
                "0.0443775,0.0498956,0.0613417,0.0838339,0.129943,0.239779,0.517611", \
                "0.0797595,0.0874922,0.10377,0.132726,0.185759,0.285174,0.529922", \
                "0.14929,0.160102,0.182625,0.224811,0.295916,0.418707,0.64994");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0779407,0.0838677,0.0962697,0.122117,0.178241,0.304965,0.59376", \
                "0.0818282,0.0877452,0.100139,0.126031,0.18224,0.308993,0.59777", \
                "0.0915106,0.0973546,0.109655,0.135577,0.19204,0.319015,0.607861", \
                "0.11264,0.118548,0.130918,0.157001,0.21388,0.341325,0.630416", \
                "0.141366,0.147467,0.160543,0.186926,0.245146,0.373073,0.662308", \
                "0.174905,0.181945,0.19584,0.22345,0.278313,0.406313,0.698515", \
                "0.18599,0.195253,0.211704,0.239487,0.297646,0.42573,0.716926");
        }
        cell_fall ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.0907187,0.0949527,0.103916,0.122845,0.164119,0.257463,0.47053", \
                "0.0954122,0.0996532,0.108633,0.127597,0.168905,0.262265,0.475335", \
                "0.107745,0.112006,0.121045,0.140111,0.181518,0.274911,0.48798", \
                "0.138233,0.142602,0.151845,0.171214,0.212909,0.306445,0.519526", \
                "0.200068,0.2051,0.214934,0.235646,0.276722,0.37038,0.583502", \
                "0.299784,0.305944,0.318028,0.340906,0.385761,0.480728,0.691124", \
                "0.460824,0.469472,0.486179,0.514531,0.560977,0.65526,0.869361");
        }
        rise_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.028732,0.035056,0.049592,0.083458,0.162252,0.343265,0.755833", \
                "0.028736,0.035062,0.049598,0.083458,0.162251,0.343264,0.755837", \
                "0.028793,0.035127,0.049668,0.083489,0.162255,0.343266,0.755838", \
                "0.030012,0.036205,0.050353,0.083772,0.162317,0.343282,0.755839", \
                "0.0325675,0.03863,0.0524346,0.085833,0.163888,0.343872,0.755874", \
                "0.0402434,0.04533,0.0576005,0.088114,0.16429,0.345653,0.757376", \
                "0.0559288,0.0612088,0.07231,0.0982038,0.168051,0.345616,0.75855");
        }
        fall_transition ("del_7x7_209e80e6") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00113824,0.00259117,0.00589873,0.0134283,0.0305692,0.0695901");
          values ("0.029432,0.034251,0.044853,0.068401,0.122352,0.247534,0.534512", \
                "0.029459,0.034278,0.044872,0.068408,0.122352,0.247534,0.534512", \
                "0.029578,0.034381,0.044949,0.06845,0.122362,0.247532,0.534515", \
                "0.030047,0.034799,0.045253,0.068602,0.122431,0.247553,0.534523", \
                "0.0311203,0.035897,0.046506,0.0696941,0.123199,0.24785,0.534586", \
                "0.0371507,0.041888,0.0517635,0.0734972,0.12427,0.247585,0.53431", \
                "0.0509461,0.0566285,0.0676016,0.08811,0.133663,0.249311,0.53385");
        }
      }
    }
  }
}
