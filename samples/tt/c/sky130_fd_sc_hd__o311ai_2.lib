/* obtrace Liberty: cell sky130_fd_sc_hd__o311ai_2, view c, corner tt; written by obtrace.liberty.writer */
library ("obtrace_c_tt__sky130_fd_sc_hd__o311ai_2") {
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
  lu_table_template ("rcv_7_c16cb1da") {
    variable_1 : input_net_transition;
    index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
  }
  cell ("sky130_fd_sc_hd__o311ai_2") {
    /* filtering (obtrace specification, 4.2): view c: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; decoupled: each coupling capacitor between nets a and b written as a ground capacitor of the same value on a and one on b */
    /* models: libs.tech/combined/sky130.lib.spice section tt */
    /* left out (obtrace specification, 9.1): arc A1->Y negative_unate, error 0.1247 against 0.1 */
    /* left out (obtrace specification, 9.1): arc A2->Y negative_unate, error 0.1014 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate, error 0.1223 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when !A1&!A2&A3&C1, error 0.1223 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when !A1&A2&!A3&C1, error 0.1223 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when !A1&A2&A3&C1, error 0.1223 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when A1&!A2&A3&C1, error 0.1223 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when A1&A2&!A3&C1, error 0.1223 against 0.1 */
    /* left out (obtrace specification, 9.1): arc B1->Y negative_unate when A1&A2&A3&C1, error 0.1223 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate, error 0.1248 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when !A1&!A2&A3&B1, error 0.1248 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when !A1&A2&!A3&B1, error 0.1248 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when !A1&A2&A3&B1, error 0.1248 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when A1&!A2&A3&B1, error 0.1248 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when A1&A2&!A3&B1, error 0.1248 against 0.1 */
    /* left out (obtrace specification, 9.1): arc C1->Y negative_unate when A1&A2&A3&B1, error 0.1248 against 0.1 */
    /* left out (obtrace specification, 9.2): output_current vectors of arc A3->Y negative_unate, error 0.004653 against 0.02017 */
    /* left out (obtrace specification, 10.1): receiver A1 rise, error 0.002463 against 0.002429 */
    /* left out (obtrace specification, 10.1): receiver A2 rise, error 0.002629 against 0.002444 */
    /* left out (obtrace specification, 10.1): receiver A3 rise, error 0.00276 against 0.002475 */
    /* left out (obtrace specification, 10.1): receiver B1 fall, error 0.05012 against 0.02684 */
    /* left out (obtrace specification, 10.1): receiver B1 rise, error 0.004002 against 0.002594 */
    /* left out (obtrace specification, 10.1): receiver C1 fall, error 0.03866 against 0.0277 */
    /* left out (obtrace specification, 10.1): receiver C1 rise, error 0.00336 against 0.003062 */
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
      capacitance : 0.00428446;
      rise_capacitance : 0.0044017;
      fall_capacitance : 0.00416723;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00390415,0.00393787,0.00395203,0.00396042,0.00397043,0.00398716,0.00402209");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00423678,0.0042676,0.00434109,0.00445095,0.00452433,0.00476698,0.00522379");
        }
      }
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00417139;
      rise_capacitance : 0.00442801;
      fall_capacitance : 0.00391476;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00379572,0.00384662,0.00388535,0.00391339,0.00393292,0.00395914,0.0040038");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00391873,0.00393572,0.00396723,0.00405906,0.00415357,0.00432641,0.00473972");
        }
      }
    }
    pin ("A3") {
      direction : input;
      capacitance : 0.00415613;
      rise_capacitance : 0.00457449;
      fall_capacitance : 0.00373778;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00386649,0.00391455,0.00394851,0.00396535,0.00398873,0.00400244,0.00401364");
        }
        receiver_capacitance2_fall ("rcv_7_c16cb1da") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          values ("0.00395261,0.00391159,0.00382766,0.00380209,0.00385094,0.00409032,0.00476119");
        }
      }
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.0044958;
      rise_capacitance : 0.00466795;
      fall_capacitance : 0.00432366;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C1") {
      direction : input;
      capacitance : 0.00454073;
      rise_capacitance : 0.00463816;
      fall_capacitance : 0.00444329;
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
        related_pin : "A3";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.166338,0.174689,0.194035,0.238594,0.340949,0.577005,1.12517", \
                "0.169526,0.177919,0.197348,0.242039,0.344553,0.580742,1.12899", \
                "0.179053,0.187505,0.207062,0.251996,0.354868,0.591434,1.13995", \
                "0.204421,0.21287,0.232434,0.277444,0.380579,0.617606,1.16665", \
                "0.267632,0.276012,0.295533,0.340112,0.442828,0.679729,1.22903", \
                "0.413285,0.423407,0.446199,0.495454,0.598413,0.826826,1.37498", \
                "0.643691,0.658815,0.692285,0.767307,0.912887,1.17395,1.71808");
        }
        cell_fall ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0512227,0.0538557,0.0599687,0.0741217,0.106964,0.183525,0.362534", \
                "0.0561072,0.0587882,0.0649912,0.0792822,0.112278,0.188956,0.368033", \
                "0.0655786,0.0683236,0.0746476,0.0891346,0.122368,0.199255,0.378461", \
                "0.08176,0.084807,0.091707,0.106966,0.140588,0.217802,0.397244", \
                "0.10419,0.108129,0.117317,0.135558,0.175868,0.255269,0.434929", \
                "0.127538,0.133935,0.147889,0.176535,0.231092,0.329185,0.519048", \
                "0.116094,0.126466,0.148769,0.195691,0.281654,0.433987,0.676034");
        }
        rise_transition ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.174967,0.185696,0.210742,0.269068,0.40478,0.720984,1.4591", \
                "0.174955,0.185685,0.210738,0.269067,0.40478,0.72099,1.45909", \
                "0.174939,0.185682,0.210738,0.269069,0.404785,0.720992,1.45909", \
                "0.174589,0.185452,0.210635,0.269064,0.404813,0.721006,1.45911", \
                "0.177318,0.186097,0.209185,0.265149,0.402481,0.721389,1.45912", \
                "0.228589,0.238769,0.259384,0.305891,0.420625,0.714103,1.45921", \
                "0.331954,0.34548,0.379864,0.443961,0.564236,0.808068,1.4618");
        }
        fall_transition ("del_7x7_ff411b7d") {
          index_1 ("0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
          index_2 ("0.0005,0.00117076,0.00274138,0.00641901,0.0150303,0.0351939,0.0824074");
          values ("0.0322808,0.0357096,0.0437527,0.062556,0.106532,0.209378,0.450076", \
                "0.032286,0.0357144,0.043754,0.062558,0.106533,0.209379,0.450075", \
                "0.032404,0.0358071,0.04381,0.062578,0.106542,0.209383,0.450076", \
                "0.036313,0.039431,0.046749,0.06447,0.107158,0.209412,0.450093", \
                "0.0500069,0.0532103,0.060666,0.077989,0.117731,0.212768,0.44719", \
                "0.0849457,0.0887066,0.0970565,0.116345,0.156726,0.246987,0.464143", \
                "0.15612,0.161713,0.174401,0.199563,0.249645,0.34717,0.55749");
        }
      }
    }
  }
}
