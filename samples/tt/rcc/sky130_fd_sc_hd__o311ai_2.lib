/* obtrace Liberty: cell sky130_fd_sc_hd__o311ai_2, view rcc, corner tt; written by obtrace.liberty.writer */
library ("obtrace_rcc_tt__sky130_fd_sc_hd__o311ai_2") {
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
  output_current_template ("ccs_current") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
cell ("sky130_fd_sc_hd__o311ai_2") {
/* filtering (obtrace specification, 4.2): view rcc: Magic 8.3.629 extraction style ngspice(); ext2spice cthresh 0 fF rthresh 0 ohm; extresist tolerance 1; coupling capacitors kept between nets; no resistance extracted on diffusion, licon_diffusion, well (the model file libs.tech/combined/sky130.lib.spice gives its devices source/drain resistance); resistance by layer in this cell: li1 1155.3, licon_poly 1520.1, mcon 104.4, met1 1.8, poly 4293.3 ohm */
/* models: libs.tech/combined/sky130.lib.spice section tt */
/* left out (obtrace specification, 10.2): output_current vectors of arc B1->Y negative_unate, error 0.04769 against 0.02 */
/* left out (obtrace specification, 9.2): output_current vectors of arc C1->Y negative_unate, error 2.257e-05 against 0.002622 */
/* left out (obtrace specification, 10.1): receiver A1 fall, error 0.02762 against 0.02512 */
/* left out (obtrace specification, 10.1): receiver A1 rise, error 0.003347 against 0.002486 */
/* left out (obtrace specification, 10.1): receiver A2 rise, error 0.003458 against 0.002499 */
/* left out (obtrace specification, 10.1): receiver A3 rise, error 0.005555 against 0.003558 */
/* left out (obtrace specification, 10.1): receiver B1 fall, error 0.05641 against 0.02785 */
/* left out (obtrace specification, 10.1): receiver B1 rise, error 0.004149 against 0.002598 */
/* left out (obtrace specification, 10.1): receiver C1 fall, error 0.006698 against 0.003346 */
/* left out (obtrace specification, 10.1): receiver C1 rise, error 0.008356 against 0.003383 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc B1->Y negative_unate when A1&A2&A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc B1->Y negative_unate when !A1&A2&A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc B1->Y negative_unate when A1&!A2&A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc B1->Y negative_unate when !A1&A2&A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc B1->Y negative_unate when A1&A2&A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc B1->Y negative_unate when A1&A2&!A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc B1->Y negative_unate when !A1&A2&!A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc B1->Y negative_unate when !A1&!A2&A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc B1->Y negative_unate when !A1&A2&!A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc C1->Y negative_unate when !A1&A2&A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc B1->Y negative_unate when A1&A2&!A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc C1->Y negative_unate when A1&A2&A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc C1->Y negative_unate when !A1&!A2&A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc C1->Y negative_unate when A1&A2&!A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc C1->Y negative_unate when !A1&A2&!A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc C1->Y negative_unate when A1&!A2&A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc C1->Y negative_unate when A1&!A2&A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc C1->Y negative_unate when A1&A2&A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc C1->Y negative_unate when !A1&A2&A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc C1->Y negative_unate when A1&A2&!A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_fall vectors of arc C1->Y negative_unate when !A1&A2&!A3&B1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc B1->Y negative_unate when A1&!A2&A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc B1->Y negative_unate when !A1&!A2&A3&C1 */
/* left out for size (obtrace specification, 6.3): output_current_rise vectors of arc C1->Y negative_unate when !A1&!A2&A3&B1 */
/* left out for size (obtrace specification, 6.3): state B1->Y negative_unate when !A1&A2&!A3&C1 */
/* left out for size (obtrace specification, 6.3): state C1->Y negative_unate when !A1&A2&!A3&B1 */
/* left out for size (obtrace specification, 6.3): state B1->Y negative_unate when A1&A2&!A3&C1 */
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
capacitance : 0.00435744;
rise_capacitance : 0.00449024;
fall_capacitance : 0.00422464;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
}
pin ("A2") {
direction : input;
capacitance : 0.00420285;
rise_capacitance : 0.00449606;
fall_capacitance : 0.00390964;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
receiver_capacitance () {
receiver_capacitance1_fall ("rcv_7_c16cb1da") {
values ("0.003683,0.003776,0.003845,0.003891,0.00392,0.003953,0.004007");
}
receiver_capacitance2_fall ("rcv_7_c16cb1da") {
values ("0.003896,0.003935,0.003975,0.004077,0.004183,0.004415,0.004962");
}
}
}
pin ("A3") {
direction : input;
capacitance : 0.00422621;
rise_capacitance : 0.00470179;
fall_capacitance : 0.00375062;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
receiver_capacitance () {
receiver_capacitance1_fall ("rcv_7_c16cb1da") {
values ("0.00377,0.003859,0.003918,0.003945,0.003979,0.003999,0.004014");
}
receiver_capacitance2_fall ("rcv_7_c16cb1da") {
values ("0.003973,0.003937,0.003841,0.003823,0.003913,0.004257,0.005179");
}
}
}
pin ("B1") {
direction : input;
capacitance : 0.00460464;
rise_capacitance : 0.00479514;
fall_capacitance : 0.00441414;
related_power_pin : "VPWR";
related_ground_pin : "VGND";
}
pin ("C1") {
direction : input;
capacitance : 0.00470865;
rise_capacitance : 0.00482579;
fall_capacitance : 0.0045915;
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
related_pin : "A1";
timing_type : combinational;
timing_sense : negative_unate;
cell_rise ("del_7x7_ff411b7d") {
values ("0.22,0.2285,0.2481,0.2932,0.397,0.6364,1.193", \
"0.2244,0.2329,0.2526,0.2978,0.4017,0.6412,1.197", \
"0.2366,0.2451,0.2648,0.3102,0.4144,0.6541,1.211", \
"0.2636,0.2721,0.2919,0.3374,0.4418,0.6819,1.239", \
"0.3198,0.3283,0.348,0.3937,0.4977,0.7391,1.295", \
"0.4343,0.4437,0.4653,0.5138,0.6198,0.8572,1.415", \
"0.6337,0.6457,0.6718,0.7325,0.8579,1.122,1.681");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.07108,0.07447,0.08219,0.09946,0.1377,0.2232,0.4184", \
"0.07562,0.079,0.08672,0.104,0.1422,0.2277,0.4229", \
"0.08497,0.08835,0.09606,0.1133,0.1516,0.237,0.4322", \
"0.1026,0.106,0.1137,0.1308,0.1691,0.2546,0.4498", \
"0.1315,0.1353,0.1442,0.1632,0.2045,0.2908,0.4855", \
"0.1742,0.1795,0.1913,0.2162,0.2666,0.3651,0.5653", \
"0.2012,0.2095,0.2266,0.2657,0.338,0.4781,0.7206");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.1714,0.1823,0.2077,0.2669,0.4046,0.7257,1.475", \
"0.1714,0.1823,0.2077,0.2669,0.4046,0.7257,1.475", \
"0.1714,0.1823,0.2077,0.2668,0.4046,0.7257,1.475", \
"0.1714,0.1823,0.2077,0.2669,0.4046,0.7257,1.475", \
"0.1717,0.1822,0.207,0.266,0.4047,0.726,1.475", \
"0.1948,0.2051,0.2288,0.2837,0.4126,0.7233,1.476", \
"0.2618,0.2729,0.2986,0.3561,0.4833,0.7714,1.484");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.05658,0.06043,0.06936,0.08995,0.1375,0.2482,0.508", \
"0.05644,0.0603,0.06924,0.08986,0.1374,0.2482,0.508", \
"0.05623,0.06011,0.06908,0.08976,0.1374,0.2482,0.508", \
"0.0577,0.06143,0.07013,0.09033,0.1374,0.2482,0.508", \
"0.06826,0.07192,0.08027,0.09965,0.1442,0.2498,0.5054", \
"0.09939,0.1032,0.112,0.1319,0.1767,0.2773,0.5184", \
"0.1691,0.1743,0.1858,0.2108,0.2608,0.3662,0.5978");
}
output_current_rise () {
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.07085,0.13825,0.22525,0.30225,0.35825,0.56625"); values ("0.00088,0.000722,0.00114,0.000964,0,0.000234"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.07745,0.54125,1.25825,2.08825,2.58825,4.05825"); values ("0.0672,0.0672,0.0632,0.0494,0.0129,0.00619"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.529,0.635,0.729,0.807,0.862,1.062"); values ("0.000509,0.000509,0.00121,0.000863,0.000119,0.000124"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0865278"); index_3 ("0.543,1.074,1.777,2.597,3.077,4.557"); values ("0.0509,0.0665,0.0665,0.0475,0.0174,0.00154"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.522,1.74,1.889,1.999,2.07,2.3"); values ("0.000226,0.000269,0.000818,0.000655,0.000106,0.000106"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.543,2.31,3.02,3.84,4.32,5.79"); values ("0.0154,0.0658,0.0658,0.0482,0.0167,0.00233"); }
}
output_current_fall () {
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.03345,0.05265,0.07835,0.10725,0.12825,0.22425"); values ("-0.00261,-0.00302,-0.00329,-0.00232,-0.000253,-0.000253"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0150303"); index_3 ("0.03485,0.08125,0.14725,0.21925,0.26425,0.41325"); values ("-0.11,-0.123,-0.123,-0.102,-0.0178,-0.0149"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.03615,0.19925,0.44425,0.73025,0.90425,1.43825"); values ("-0.191,-0.191,-0.19,-0.136,-0.0427,-0.00978"); }
vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1504,0.1792,0.206,0.234,0.255,0.348"); values ("-0.00118,-0.00257,-0.00348,-0.00231,-0.000261,-0.000261"); }
vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0150303"); index_3 ("0.1527,0.212,0.277,0.347,0.392,0.539"); values ("-0.061,-0.122,-0.128,-0.104,-0.0166,-0.0166"); }
vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0865278"); index_3 ("0.1552,0.327,0.569,0.851,1.023,1.572"); values ("-0.17,-0.193,-0.193,-0.138,-0.0428,-0.00827"); }
vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.00015"); index_3 ("0.5829,0.663,0.716,0.76,0.786,0.879"); values ("-0.000158,-0.00119,-0.00187,-0.00182,-0.000261,-0.000261"); }
vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0150303"); index_3 ("0.5887,0.721,0.813,0.895,0.944,1.095"); values ("-0.00901,-0.0728,-0.104,-0.0943,-0.0161,-0.0161"); }
vector ("ccs_current") { reference_time : 0.542; index_1 ("0.650743"); index_2 ("0.0865278"); index_3 ("0.5957,0.872,1.127,1.411,1.582,2.122"); values ("-0.0422,-0.183,-0.183,-0.146,-0.0363,-0.0156"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.2064,1.353,1.446,1.52,1.555,1.654"); values ("-8.94e-05,-0.000647,-0.00109,-0.00109,-0.000448,-4.26e-05"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0150303"); index_3 ("1.2146,1.447,1.597,1.712,1.771,1.932"); values ("-0.00892,-0.0376,-0.0706,-0.0706,-0.0211,-0.00911"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.2306,1.685,1.997,2.31,2.48,3.01"); values ("0,-0.137,-0.162,-0.136,-0.0471,-0.00581"); }
}
}
timing () {
related_pin : "A2";
timing_type : combinational;
timing_sense : negative_unate;
cell_rise ("del_7x7_ff411b7d") {
values ("0.203,0.2114,0.2311,0.2762,0.38,0.6194,1.176", \
"0.2064,0.2149,0.2346,0.2798,0.3837,0.6232,1.18", \
"0.2172,0.2257,0.2455,0.2909,0.395,0.6348,1.191", \
"0.2432,0.2517,0.2715,0.317,0.4214,0.6616,1.218", \
"0.3025,0.311,0.3309,0.3763,0.4806,0.721,1.278", \
"0.4315,0.4415,0.4643,0.5147,0.6196,0.8581,1.416", \
"0.6542,0.6682,0.6983,0.7674,0.9062,1.174,1.734");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.0653,0.06823,0.075,0.0905,0.126,0.2079,0.3983", \
"0.07026,0.0732,0.07998,0.09551,0.131,0.213,0.4034", \
"0.0798,0.08277,0.08961,0.1052,0.1409,0.2229,0.4134", \
"0.09671,0.09983,0.1069,0.1227,0.1586,0.2408,0.4315", \
"0.1227,0.1263,0.1349,0.153,0.1935,0.2769,0.4676", \
"0.157,0.1625,0.1747,0.2005,0.252,0.3503,0.5482", \
"0.1669,0.1759,0.1944,0.2365,0.3137,0.4588,0.7029");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.1714,0.1823,0.2077,0.2669,0.4046,0.7257,1.475", \
"0.1714,0.1823,0.2077,0.2669,0.4046,0.7257,1.475", \
"0.1714,0.1823,0.2077,0.2668,0.4046,0.7257,1.475", \
"0.1714,0.1823,0.2077,0.2669,0.4046,0.7257,1.475", \
"0.1736,0.184,0.2081,0.2657,0.4047,0.7261,1.475", \
"0.2101,0.2197,0.2425,0.2949,0.4167,0.7219,1.476", \
"0.3048,0.3162,0.3427,0.3995,0.5167,0.7863,1.481");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.04429,0.04795,0.05649,0.07648,0.1233,0.2328,0.4893", \
"0.04429,0.04795,0.05649,0.07649,0.1233,0.2328,0.4893", \
"0.04429,0.04794,0.05651,0.0765,0.1233,0.2328,0.4893", \
"0.04647,0.04995,0.05817,0.07757,0.1236,0.2329,0.4894", \
"0.05791,0.06144,0.06941,0.08834,0.1321,0.2352,0.4866", \
"0.09018,0.09408,0.1032,0.1229,0.1669,0.2651,0.5009", \
"0.1602,0.1657,0.1778,0.2037,0.2549,0.3581,0.5859");
}
output_current_rise () {
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.05395,0.11925,0.20625,0.28425,0.34025,0.54925"); values ("0.000904,0.000749,0.00111,0.000964,0,0.000233"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.06055,0.52125,1.23825,2.06825,2.56825,4.04825"); values ("0.0676,0.0676,0.0627,0.0499,0.0124,0.00651"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.483,0.617,0.717,0.794,0.849,1.051"); values ("0.000403,0.000403,0.00122,0.000887,9.49e-05,0.000146"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0865278"); index_3 ("0.503,1.068,1.767,2.577,3.057,4.547"); values ("0.0434,0.0668,0.0668,0.0485,0.0164,0.00244"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.403,1.727,1.914,2.03,2.1,2.35"); values ("0.000167,0.000167,0.0007,0.000697,7.45e-05,0.00012"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.443,2.39,3.1,3.91,4.39,5.84"); values ("0,0.0658,0.0658,0.0495,0.0154,0.00398"); }
}
output_current_fall () {
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.03615,0.05325,0.07335,0.09545,0.11125,0.16525"); values ("-0.00262,-0.0037,-0.00436,-0.00297,-0.00045,-0.00045"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0150303"); index_3 ("0.03735,0.07895,0.13625,0.20225,0.24325,0.37325"); values ("-0.118,-0.142,-0.142,-0.104,-0.0277,-0.00979"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.03845,0.19025,0.42425,0.70325,0.87325,1.38825"); values ("-0.205,-0.205,-0.194,-0.141,-0.0424,-0.012"); }
vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.154,0.1764,0.1981,0.22,0.236,0.291"); values ("-0.00182,-0.003,-0.00446,-0.00293,-0.000442,-0.000442"); }
vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0150303"); index_3 ("0.1568,0.204,0.261,0.326,0.367,0.499"); values ("-0.0869,-0.142,-0.142,-0.107,-0.0246,-0.0123"); }
vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0865278"); index_3 ("0.1592,0.32,0.55,0.825,0.992,1.522"); values ("-0.184,-0.203,-0.203,-0.137,-0.0499,-0.00304"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.4128,0.461,0.497,0.53,0.55,0.613"); values ("-0.000335,-0.00191,-0.00259,-0.00231,-0.000386,-0.000386"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0150303"); index_3 ("0.4195,0.508,0.58,0.652,0.695,0.822"); values ("-0.0156,-0.107,-0.119,-0.107,-0.0192,-0.0192"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0865278"); index_3 ("0.4262,0.642,0.875,1.15,1.318,1.837"); values ("-0.0882,-0.201,-0.201,-0.139,-0.0461,-0.00788"); }
vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.8389,0.925,0.987,1.043,1.071,1.144"); values ("-8.79e-05,-0.00117,-0.00145,-0.00145,-0.000482,-0.000184"); }
vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0150303"); index_3 ("0.8483,1,1.111,1.204,1.256,1.397"); values ("-0.0129,-0.0585,-0.0878,-0.0868,-0.0173,-0.0173"); }
vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0865278"); index_3 ("0.8643,1.194,1.462,1.746,1.913,2.423"); values ("-0.0146,-0.174,-0.174,-0.155,-0.0318,-0.0231"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.209,1.3274,1.41,1.485,1.52,1.605"); values ("-3.09e-05,-0.000881,-0.00108,-0.00108,-0.000463,-0.000109"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0150303"); index_3 ("1.2197,1.427,1.57,1.684,1.742,1.892"); values ("-0.00988,-0.0423,-0.0712,-0.0712,-0.0221,-0.0104"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.24201,1.684,1.987,2.29,2.46,2.96"); values ("0,-0.141,-0.167,-0.141,-0.0423,-0.0138"); }
}
}
timing () {
related_pin : "A3";
timing_type : combinational;
timing_sense : negative_unate;
cell_rise ("del_7x7_ff411b7d") {
values ("0.1686,0.1771,0.1968,0.242,0.3458,0.5853,1.142", \
"0.1714,0.18,0.1997,0.2451,0.3491,0.5888,1.145", \
"0.1804,0.189,0.2089,0.2546,0.3591,0.5992,1.156", \
"0.2053,0.2139,0.2338,0.2795,0.3843,0.625,1.182", \
"0.2684,0.2769,0.2966,0.3419,0.4462,0.6867,1.244", \
"0.4128,0.4232,0.4466,0.4969,0.6017,0.8334,1.39", \
"0.6409,0.6566,0.6904,0.7672,0.9156,1.181,1.733");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.05284,0.05555,0.06185,0.07644,0.1103,0.1893,0.3739", \
"0.05766,0.06043,0.06683,0.08157,0.1156,0.1947,0.3794", \
"0.06698,0.06982,0.07636,0.09132,0.1256,0.2049,0.3898", \
"0.08271,0.08586,0.093,0.1088,0.1435,0.2231,0.4082", \
"0.1044,0.1084,0.1178,0.1365,0.1777,0.2599,0.445", \
"0.1269,0.1334,0.1476,0.1766,0.2319,0.3319,0.5268", \
"0.1141,0.1245,0.1473,0.1944,0.2816,0.4353,0.6802");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.1714,0.1822,0.2077,0.2669,0.4046,0.7257,1.475", \
"0.1713,0.1822,0.2077,0.2668,0.4046,0.7257,1.475", \
"0.1713,0.1822,0.2076,0.2668,0.4046,0.7257,1.475", \
"0.1711,0.1821,0.2076,0.2669,0.4046,0.7257,1.475", \
"0.1748,0.1836,0.2067,0.2633,0.4025,0.7261,1.475", \
"0.2266,0.237,0.2581,0.305,0.4209,0.7189,1.475", \
"0.3293,0.343,0.3781,0.4433,0.5655,0.8126,1.478");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.03282,0.03638,0.04471,0.06419,0.1097,0.2161,0.4651", \
"0.03283,0.03639,0.04472,0.0642,0.1097,0.2161,0.4651", \
"0.03294,0.03649,0.04478,0.06422,0.1097,0.2161,0.4651", \
"0.03684,0.04007,0.04768,0.06608,0.1103,0.2161,0.4651", \
"0.04991,0.05325,0.06103,0.07912,0.1205,0.2193,0.4622", \
"0.08405,0.08783,0.09688,0.1163,0.1584,0.2523,0.4784", \
"0.155,0.1607,0.1733,0.1991,0.2501,0.3495,0.5684");
}
output_current_rise () {
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.02425,0.08385,0.16825,0.24425,0.29825,0.51425"); values ("0.00102,0.000788,0.00113,0.001,0,0.000225"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0150303"); index_3 ("0.02725,0.16025,0.35325,0.55525,0.68125,1.10825"); values ("0.0404,0.041,0.0431,0.0372,0.0057,0.0057"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.03015,0.45125,1.16825,1.99825,2.49825,4.00825"); values ("0.0772,0.0708,0.0596,0.053,0.00928,0.00928"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.3685,0.58,0.687,0.763,0.818,1.023"); values ("0.000255,0.000255,0.00126,0.000873,0.000109,0.000128"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0150303"); index_3 ("0.3874,0.675,0.875,1.084,1.213,1.607"); values ("0,0.0376,0.0435,0.0341,0.00781,0.00455"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0865278"); index_3 ("0.4222,0.978,1.677,2.487,2.967,4.517"); values ("0.0452,0.0668,0.0668,0.0485,0.0164,0.00172"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.112,1.673,1.895,2.005,2.067,2.42"); values ("0.000133,5.91e-05,0.000671,0.000802,6.88e-05,6.88e-05"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0150303"); index_3 ("1.143,1.854,2.179,2.41,2.54,2.94"); values ("0.000409,0.0148,0.0351,0.0351,0.00649,0.00569"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.2232,2.38,3.08,3.88,4.35,5.84"); values ("0,0.0539,0.0796,0.0372,0.0213,0"); }
}
output_current_fall () {
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00015"); index_3 ("0.03815,0.04775,0.06015,0.07795,0.09145,0.13625"); values ("-0.00437,-0.00688,-0.00619,-0.00292,-0.00108,0"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.00641901"); index_3 ("0.03875,0.05725,0.08485,0.12125,0.14625,0.22125"); values ("-0.124,-0.126,-0.126,-0.0649,-0.0276,-0.000161"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0229995"); index_3 ("0.03915,0.08005,0.14725,0.23225,0.28525,0.45025"); values ("-0.202,-0.202,-0.167,-0.125,-0.0312,-0.014"); }
vector ("ccs_current") { reference_time : 0.00825; index_1 ("0.0099"); index_2 ("0.0865278"); index_3 ("0.03985,0.17425,0.39325,0.66125,0.82525,1.32825"); values ("-0.232,-0.232,-0.195,-0.154,-0.0362,-0.0195"); }
vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00015"); index_3 ("0.1552,0.1703,0.185,0.205,0.218,0.261"); values ("-0.00121,-0.00594,-0.00508,-0.00302,-0.00113,0"); }
vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.00641901"); index_3 ("0.1581,0.1839,0.213,0.249,0.274,0.348"); values ("-0.06,-0.119,-0.119,-0.0735,-0.019,-0.00913"); }
vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0229995"); index_3 ("0.1605,0.212,0.279,0.364,0.417,0.577"); values ("-0.133,-0.188,-0.183,-0.11,-0.0466,0"); }
vector ("ccs_current") { reference_time : 0.102; index_1 ("0.122474"); index_2 ("0.0865278"); index_3 ("0.1626,0.297,0.516,0.784,0.948,1.452"); values ("-0.232,-0.232,-0.195,-0.154,-0.0362,-0.0194"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00015"); index_3 ("0.4133,0.4453,0.473,0.507,0.527,0.584"); values ("-0.000444,-0.00293,-0.00292,-0.00185,-0.000853,0"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.00641901"); index_3 ("0.4186,0.47,0.515,0.563,0.593,0.677"); values ("-0.0156,-0.0743,-0.0798,-0.0646,-0.0124,-0.0124"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0229995"); index_3 ("0.4258,0.518,0.599,0.689,0.742,0.9"); values ("-0.0263,-0.153,-0.153,-0.123,-0.0336,-0.0136"); }
vector ("ccs_current") { reference_time : 0.357; index_1 ("0.428616"); index_2 ("0.0865278"); index_3 ("0.4333,0.621,0.84,1.106,1.267,1.777"); values ("-0.118,-0.214,-0.213,-0.139,-0.055,0"); }
vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00015"); index_3 ("0.839,0.8975,0.946,1.009,1.038,1.109"); values ("0,-0.00185,-0.00149,-0.00108,-0.000714,0"); }
vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.00641901"); index_3 ("0.8453,0.939,1.015,1.09,1.127,1.223"); values ("-0.00432,-0.045,-0.0462,-0.0462,-0.0162,-0.00543"); }
vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0229995"); index_3 ("0.8563,1.015,1.136,1.249,1.311,1.486"); values ("-0.00897,-0.0954,-0.11,-0.11,-0.0236,-0.0189"); }
vector ("ccs_current") { reference_time : 0.823; index_1 ("0.987985"); index_2 ("0.0865278"); index_3 ("0.8737,1.192,1.447,1.723,1.883,2.363"); values ("-0.0125,-0.183,-0.183,-0.155,-0.0393,-0.0191"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00015"); index_3 ("1.209,1.2915,1.357,1.443,1.481,1.565"); values ("0,-0.00131,-0.00116,-0.00072,-0.000617,0"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.00641901"); index_3 ("1.2159,1.3392,1.44,1.539,1.583,1.697"); values ("-0.00372,-0.0338,-0.035,-0.035,-0.0175,-0.000737"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0229995"); index_3 ("1.2285,1.445,1.601,1.737,1.806,1.99"); values ("-0.00858,-0.0679,-0.0913,-0.0913,-0.0287,-0.0118"); }
vector ("ccs_current") { reference_time : 1.25; index_1 ("1.5"); index_2 ("0.0865278"); index_3 ("1.25267,1.655,1.947,2.242,2.41,2.9"); values ("0,-0.155,-0.165,-0.152,-0.0338,-0.0234"); }
}
}
timing () {
related_pin : "B1";
timing_type : combinational;
timing_sense : negative_unate;
when : "!A1&!A2&A3&C1";
sdf_cond : "A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1 && C1 == 1'b1";
cell_rise ("del_7x7_ff411b7d") {
values ("0.0439,0.04652,0.0526,0.0666,0.09886,0.1737,0.3483", \
"0.04927,0.05194,0.0581,0.07225,0.1047,0.1797,0.3544", \
"0.0623,0.06498,0.07118,0.08543,0.1181,0.1934,0.3683", \
"0.09331,0.09632,0.1029,0.117,0.1496,0.2251,0.4003", \
"0.1478,0.1527,0.1628,0.1855,0.2242,0.2992,0.4744", \
"0.2388,0.2468,0.2631,0.2984,0.3634,0.4723,0.6571", \
"0.3868,0.3983,0.4257,0.4771,0.5865,0.7614,1.037");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.04281,0.04553,0.05184,0.06645,0.1003,0.1793,0.3639", \
"0.04665,0.04942,0.05583,0.07059,0.1046,0.1837,0.3684", \
"0.05495,0.05777,0.06427,0.0792,0.1135,0.1928,0.3777", \
"0.07025,0.07373,0.08147,0.0982,0.1333,0.213,0.3982", \
"0.09086,0.096,0.108,0.1303,0.1768,0.2597,0.4453", \
"0.1082,0.1167,0.1351,0.172,0.2398,0.3567,0.5534", \
"0.09164,0.1052,0.1336,0.1934,0.3005,0.4805,0.7687");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.03779,0.04132,0.04962,0.06903,0.1145,0.2208,0.4696", \
"0.03778,0.04133,0.04962,0.06903,0.1145,0.2208,0.4696", \
"0.03784,0.04132,0.04962,0.06905,0.1145,0.2208,0.4696", \
"0.04724,0.04988,0.05639,0.07279,0.115,0.2208,0.4696", \
"0.07617,0.07957,0.08725,0.1027,0.1332,0.2223,0.4621", \
"0.1284,0.1338,0.1461,0.1695,0.2124,0.2841,0.4798", \
"0.2093,0.2183,0.2386,0.2772,0.3494,0.4617,0.6358");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.03283,0.03639,0.04472,0.0642,0.1097,0.2161,0.4651", \
"0.03284,0.03639,0.04473,0.0642,0.1097,0.2161,0.4651", \
"0.03373,0.0371,0.04509,0.0643,0.1097,0.2161,0.4651", \
"0.04198,0.04524,0.05238,0.06924,0.1116,0.2161,0.4651", \
"0.06235,0.06606,0.07407,0.09219,0.1306,0.2215,0.4601", \
"0.1047,0.1096,0.1204,0.1428,0.1876,0.2739,0.4827", \
"0.18,0.1868,0.2027,0.2349,0.2967,0.408,0.6154");
}
}
timing () {
related_pin : "B1";
timing_type : combinational;
timing_sense : negative_unate;
when : "!A1&A2&A3&C1";
sdf_cond : "A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1 && C1 == 1'b1";
cell_rise ("del_7x7_ff411b7d") {
values ("0.04362,0.04624,0.05231,0.06631,0.09857,0.1734,0.348", \
"0.0489,0.05156,0.05772,0.07185,0.1043,0.1793,0.354", \
"0.06197,0.06464,0.07081,0.08502,0.1177,0.1929,0.3678", \
"0.09308,0.09608,0.1026,0.1167,0.1492,0.2246,0.3998", \
"0.1476,0.1525,0.1626,0.1852,0.224,0.2989,0.4739", \
"0.2388,0.2467,0.263,0.2983,0.3633,0.4721,0.6568", \
"0.3873,0.3988,0.4261,0.4774,0.5866,0.7614,1.037");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.03766,0.04,0.04543,0.05801,0.08721,0.1553,0.3144", \
"0.04172,0.04411,0.04962,0.06233,0.09167,0.1598,0.319", \
"0.05023,0.05267,0.05827,0.07113,0.1007,0.1691,0.3284", \
"0.06487,0.06802,0.07498,0.08985,0.1207,0.1894,0.3491", \
"0.08374,0.0885,0.09951,0.1202,0.1624,0.2363,0.3964", \
"0.09853,0.1065,0.1237,0.158,0.2208,0.328,0.5043", \
"0.07883,0.09151,0.1185,0.1742,0.2745,0.4407,0.7076");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.03775,0.04129,0.04958,0.06899,0.1144,0.2208,0.4695", \
"0.03775,0.04129,0.04958,0.06899,0.1144,0.2208,0.4695", \
"0.03786,0.04129,0.04958,0.06901,0.1144,0.2208,0.4695", \
"0.04738,0.05002,0.05652,0.07288,0.115,0.2208,0.4696", \
"0.07625,0.07966,0.08742,0.1028,0.1334,0.2224,0.4621", \
"0.1283,0.1338,0.146,0.1695,0.2125,0.2843,0.4799", \
"0.2086,0.2176,0.2382,0.2767,0.349,0.4616,0.6359");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.02732,0.03038,0.03753,0.05428,0.09344,0.185,0.3995", \
"0.02733,0.03039,0.03754,0.05428,0.09344,0.185,0.3995", \
"0.02855,0.03139,0.03818,0.05443,0.09345,0.185,0.3995", \
"0.03702,0.03979,0.04614,0.06031,0.09605,0.1851,0.3995", \
"0.05717,0.06046,0.06753,0.08336,0.1165,0.1929,0.3956", \
"0.09766,0.1021,0.1121,0.1323,0.1722,0.2479,0.4233", \
"0.1706,0.1769,0.1911,0.2204,0.277,0.3767,0.5585");
}
}
timing () {
related_pin : "B1";
timing_type : combinational;
timing_sense : negative_unate;
when : "A1&!A2&A3&C1";
sdf_cond : "A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1 && C1 == 1'b1";
cell_rise ("del_7x7_ff411b7d") {
values ("0.04364,0.04627,0.05234,0.06633,0.09859,0.1734,0.348", \
"0.04892,0.05159,0.05774,0.07187,0.1043,0.1793,0.354", \
"0.06199,0.06466,0.07083,0.08505,0.1177,0.1929,0.3678", \
"0.0931,0.0961,0.1027,0.1167,0.1493,0.2247,0.3998", \
"0.1477,0.1526,0.1627,0.1852,0.224,0.2989,0.4739", \
"0.2388,0.2467,0.263,0.2983,0.3633,0.4722,0.6568", \
"0.3873,0.3988,0.4261,0.4774,0.5866,0.7614,1.037");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.0378,0.04015,0.0456,0.05823,0.08752,0.1558,0.3155", \
"0.04186,0.04426,0.04979,0.06255,0.09199,0.1604,0.3202", \
"0.05037,0.05282,0.05844,0.07134,0.101,0.1696,0.3295", \
"0.06504,0.0682,0.07518,0.09008,0.121,0.19,0.3502", \
"0.08397,0.08873,0.09977,0.1205,0.1628,0.2369,0.3975", \
"0.09885,0.1068,0.124,0.1584,0.2213,0.3288,0.5056", \
"0.07926,0.09194,0.119,0.1748,0.2752,0.4419,0.709");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.03777,0.04131,0.0496,0.06901,0.1144,0.2208,0.4696", \
"0.03777,0.04131,0.0496,0.06901,0.1144,0.2208,0.4696", \
"0.03787,0.04131,0.04959,0.06902,0.1144,0.2208,0.4696", \
"0.04739,0.05003,0.05653,0.07289,0.115,0.2208,0.4696", \
"0.07626,0.07968,0.08743,0.1028,0.1334,0.2224,0.4621", \
"0.1283,0.1339,0.146,0.1695,0.2125,0.2843,0.4799", \
"0.2087,0.2177,0.2382,0.2767,0.3491,0.4616,0.6359");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.02745,0.03053,0.03771,0.05452,0.09382,0.1858,0.401", \
"0.02746,0.03053,0.03771,0.05452,0.09382,0.1858,0.401", \
"0.02868,0.03152,0.03834,0.05466,0.09383,0.1858,0.401", \
"0.03715,0.03992,0.04631,0.06052,0.09641,0.1858,0.401", \
"0.05732,0.06062,0.06769,0.08361,0.1168,0.1935,0.3971", \
"0.09789,0.1023,0.1124,0.1326,0.1726,0.2486,0.4247", \
"0.1709,0.1772,0.1914,0.2209,0.2775,0.3776,0.5599");
}
}
timing () {
related_pin : "B1";
timing_type : combinational;
timing_sense : negative_unate;
when : "A1&A2&A3&C1";
sdf_cond : "A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b1 && C1 == 1'b1";
cell_rise ("del_7x7_ff411b7d") {
values ("0.04349,0.04612,0.05219,0.06618,0.09844,0.1733,0.3479", \
"0.04876,0.05142,0.05757,0.07169,0.1041,0.1791,0.3538", \
"0.06186,0.06452,0.07069,0.08488,0.1175,0.1927,0.3676", \
"0.09301,0.09601,0.1026,0.1166,0.1491,0.2245,0.3996", \
"0.1476,0.1525,0.1626,0.1852,0.2239,0.2987,0.4737", \
"0.2387,0.2467,0.263,0.2983,0.3632,0.4721,0.6567", \
"0.3874,0.399,0.4262,0.4775,0.5866,0.7614,1.037");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.03608,0.03831,0.04349,0.05547,0.08329,0.1481,0.2998", \
"0.0402,0.04247,0.04772,0.05983,0.08779,0.1527,0.3044", \
"0.04873,0.05106,0.0564,0.06865,0.09681,0.162,0.3138", \
"0.06312,0.06617,0.0729,0.08721,0.1168,0.1824,0.3345", \
"0.08141,0.08605,0.09675,0.1169,0.1578,0.2291,0.3817", \
"0.09543,0.1032,0.12,0.1535,0.2148,0.319,0.4889", \
"0.07457,0.08695,0.1134,0.1678,0.2656,0.4279,0.6882");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.03774,0.04129,0.04958,0.06899,0.1144,0.2207,0.4695", \
"0.03775,0.04128,0.04958,0.06899,0.1144,0.2207,0.4695", \
"0.03787,0.0413,0.04957,0.069,0.1144,0.2208,0.4695", \
"0.04742,0.05007,0.05657,0.07292,0.115,0.2208,0.4696", \
"0.0763,0.0797,0.08746,0.1029,0.1335,0.2224,0.462", \
"0.1284,0.1338,0.146,0.1695,0.2125,0.2844,0.4799", \
"0.2084,0.2174,0.238,0.2766,0.3489,0.4616,0.6359");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.02575,0.02867,0.03549,0.05143,0.0887,0.1759,0.3801", \
"0.02577,0.02868,0.03549,0.05142,0.0887,0.1759,0.3801", \
"0.02709,0.02979,0.03621,0.05159,0.0887,0.1759,0.3801", \
"0.0356,0.03822,0.04426,0.05777,0.09154,0.176,0.3801", \
"0.05557,0.05875,0.06552,0.08074,0.1123,0.1846,0.3768", \
"0.0954,0.09975,0.1095,0.129,0.1674,0.2402,0.406", \
"0.1677,0.1737,0.1874,0.216,0.2707,0.3669,0.5427");
}
}
timing () {
related_pin : "B1";
timing_type : combinational;
timing_sense : negative_unate;
cell_rise ("del_7x7_ff411b7d") {
values ("0.04445,0.04707,0.05314,0.06713,0.0994,0.1743,0.3489", \
"0.04984,0.0525,0.05866,0.07281,0.1053,0.1803,0.355", \
"0.06285,0.06553,0.07173,0.08599,0.1187,0.194,0.3689", \
"0.0939,0.09688,0.1034,0.1175,0.1502,0.2257,0.4009", \
"0.1487,0.1535,0.1636,0.1861,0.2247,0.2997,0.4749", \
"0.2403,0.2482,0.2643,0.2995,0.3642,0.4729,0.6576", \
"0.3895,0.401,0.428,0.4791,0.5878,0.7623,1.038");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.06223,0.06567,0.07348,0.09087,0.1292,0.2148,0.41", \
"0.06634,0.06979,0.07764,0.0951,0.1336,0.2193,0.4146", \
"0.07526,0.07869,0.0865,0.104,0.1426,0.2284,0.4239", \
"0.09587,0.09941,0.1072,0.1243,0.1627,0.2488,0.4445", \
"0.1313,0.1355,0.1455,0.166,0.2097,0.2961,0.4921", \
"0.1787,0.1853,0.1998,0.2304,0.2902,0.4009,0.6001", \
"0.2104,0.2204,0.2422,0.2897,0.3824,0.5478,0.8251");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.04824,0.05221,0.06145,0.08286,0.1318,0.2442,0.5021", \
"0.04825,0.05221,0.06145,0.08285,0.1318,0.2442,0.5021", \
"0.04829,0.05219,0.06143,0.08285,0.1318,0.2442,0.5021", \
"0.05761,0.06068,0.06814,0.08655,0.1323,0.2443,0.5021", \
"0.0949,0.09866,0.1033,0.1171,0.1522,0.2451,0.5021", \
"0.1616,0.1658,0.1732,0.194,0.2285,0.3048,0.5133", \
"0.2643,0.2709,0.2861,0.3174,0.3784,0.4817,0.6523");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.05632,0.06016,0.06909,0.0897,0.1373,0.2482,0.508", \
"0.05629,0.06015,0.06909,0.08972,0.1373,0.2482,0.508", \
"0.05571,0.05961,0.06868,0.08949,0.1373,0.2482,0.508", \
"0.05927,0.06277,0.07107,0.0907,0.1371,0.2481,0.508", \
"0.0776,0.08121,0.08964,0.108,0.1491,0.2498,0.5033", \
"0.1194,0.124,0.1344,0.156,0.2025,0.2932,0.52", \
"0.1946,0.2013,0.2167,0.249,0.3105,0.4254,0.6436");
}
}
timing () {
related_pin : "C1";
timing_type : combinational;
timing_sense : negative_unate;
when : "!A1&!A2&A3&B1";
sdf_cond : "A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1 && B1 == 1'b1";
cell_rise ("del_7x7_ff411b7d") {
values ("0.03402,0.0368,0.04309,0.05738,0.08996,0.1652,0.3408", \
"0.03913,0.0419,0.04828,0.06278,0.09568,0.1713,0.347", \
"0.05225,0.05494,0.06122,0.07569,0.1088,0.1848,0.3608", \
"0.0801,0.08381,0.09168,0.1071,0.14,0.2162,0.3926", \
"0.1256,0.1316,0.1444,0.1697,0.2146,0.2899,0.4663", \
"0.2008,0.2105,0.2313,0.2723,0.3447,0.4604,0.6486", \
"0.3284,0.3426,0.3754,0.4355,0.5555,0.7412,1.026");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.03382,0.03659,0.04296,0.05765,0.09162,0.1706,0.3553", \
"0.03724,0.04004,0.04652,0.06141,0.0956,0.1748,0.3596", \
"0.04653,0.04921,0.0556,0.07056,0.105,0.1845,0.3694", \
"0.06275,0.06676,0.0754,0.09288,0.1275,0.2071,0.3923", \
"0.08037,0.08643,0.1006,0.1261,0.1794,0.2613,0.4456", \
"0.09268,0.1023,0.123,0.1646,0.241,0.3712,0.5799", \
"0.07183,0.08578,0.1163,0.1794,0.2968,0.4954,0.8154");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.0296,0.03315,0.04146,0.06092,0.1065,0.2132,0.463", \
"0.0296,0.03315,0.04146,0.06092,0.1065,0.2132,0.463", \
"0.03085,0.03395,0.04164,0.06092,0.1065,0.2132,0.463", \
"0.04467,0.04682,0.05221,0.067,0.1076,0.2132,0.463", \
"0.07305,0.0766,0.08465,0.1001,0.1309,0.2158,0.4551", \
"0.1227,0.1285,0.1417,0.1663,0.2103,0.2809,0.4742", \
"0.2017,0.211,0.2324,0.2719,0.3464,0.4602,0.6342");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.03258,0.0362,0.0446,0.06416,0.1097,0.2161,0.4651", \
"0.03234,0.03602,0.04449,0.06413,0.1097,0.2161,0.4651", \
"0.03389,0.0371,0.04484,0.06375,0.1097,0.2161,0.4651", \
"0.04634,0.04979,0.0573,0.07244,0.1121,0.2161,0.4651", \
"0.07069,0.07514,0.08426,0.105,0.142,0.2247,0.4579", \
"0.1155,0.1219,0.1362,0.1635,0.2151,0.3033,0.4931", \
"0.1908,0.2003,0.2219,0.2626,0.3411,0.4696,0.6814");
}
}
timing () {
related_pin : "C1";
timing_type : combinational;
timing_sense : negative_unate;
when : "!A1&A2&A3&B1";
sdf_cond : "A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b1";
cell_rise ("del_7x7_ff411b7d") {
values ("0.03394,0.03672,0.04302,0.05731,0.08989,0.1652,0.3407", \
"0.03897,0.04174,0.04812,0.06262,0.09552,0.1711,0.3468", \
"0.05206,0.05474,0.06099,0.07543,0.1086,0.1846,0.3606", \
"0.07991,0.0836,0.09147,0.1069,0.1397,0.2158,0.3923", \
"0.1254,0.1315,0.1442,0.1695,0.2144,0.2896,0.466", \
"0.2008,0.2105,0.2312,0.2722,0.3446,0.4602,0.6484", \
"0.3291,0.3432,0.3759,0.4358,0.5557,0.7412,1.026");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.03092,0.0333,0.03879,0.05145,0.08072,0.1488,0.308", \
"0.03457,0.037,0.04258,0.05541,0.08486,0.1531,0.3124", \
"0.0442,0.04657,0.0521,0.065,0.09466,0.1632,0.3226", \
"0.05921,0.06296,0.07104,0.08726,0.118,0.1866,0.3462", \
"0.07519,0.08091,0.09431,0.1182,0.168,0.2433,0.4012", \
"0.08509,0.09423,0.1139,0.1532,0.2252,0.3468,0.539", \
"0.06092,0.07434,0.1032,0.1634,0.2739,0.4614,0.761");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.02957,0.03311,0.04142,0.06089,0.1065,0.2131,0.463", \
"0.02957,0.03311,0.04143,0.06088,0.1065,0.2131,0.463", \
"0.0309,0.03399,0.04165,0.06089,0.1065,0.2132,0.463", \
"0.0448,0.04697,0.05234,0.0671,0.1076,0.2132,0.463", \
"0.07314,0.07669,0.08474,0.1002,0.131,0.2158,0.455", \
"0.1225,0.1284,0.1417,0.1664,0.2103,0.2811,0.4742", \
"0.2009,0.2102,0.2316,0.2713,0.346,0.46,0.6342");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.02726,0.03034,0.03752,0.05428,0.09344,0.185,0.3995", \
"0.02716,0.03027,0.03748,0.05427,0.09344,0.185,0.3995", \
"0.02965,0.03226,0.03861,0.05435,0.09344,0.185,0.3995", \
"0.04255,0.04549,0.05201,0.06495,0.09762,0.185,0.3995", \
"0.06684,0.07091,0.07916,0.09754,0.1303,0.1984,0.3938", \
"0.1105,0.1164,0.1296,0.1553,0.2022,0.2821,0.4387", \
"0.1844,0.1934,0.2136,0.2517,0.3249,0.443,0.6398");
}
}
timing () {
related_pin : "C1";
timing_type : combinational;
timing_sense : negative_unate;
when : "A1&!A2&A3&B1";
sdf_cond : "A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1 && B1 == 1'b1";
cell_rise ("del_7x7_ff411b7d") {
values ("0.03396,0.03674,0.04303,0.05732,0.0899,0.1652,0.3407", \
"0.03899,0.04176,0.04814,0.06263,0.09554,0.1711,0.3469", \
"0.05207,0.05476,0.06101,0.07545,0.1086,0.1846,0.3606", \
"0.07993,0.08363,0.09149,0.1069,0.1397,0.2159,0.3924", \
"0.1255,0.1315,0.1442,0.1696,0.2144,0.2897,0.466", \
"0.2008,0.2105,0.2313,0.2722,0.3446,0.4602,0.6484", \
"0.3291,0.3432,0.3759,0.4358,0.5557,0.7413,1.026");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.03102,0.03341,0.03892,0.05162,0.081,0.1493,0.3091", \
"0.03466,0.0371,0.0427,0.05557,0.08514,0.1536,0.3135", \
"0.04429,0.04666,0.05221,0.06516,0.09493,0.1637,0.3236", \
"0.05933,0.06309,0.07118,0.08743,0.1182,0.1871,0.3473", \
"0.07537,0.0811,0.09451,0.1184,0.1683,0.2438,0.4022", \
"0.08535,0.09449,0.1141,0.1535,0.2256,0.3475,0.5403", \
"0.06131,0.07479,0.1037,0.164,0.2747,0.4625,0.7623");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.02958,0.03313,0.04144,0.0609,0.1065,0.2132,0.463", \
"0.02959,0.03313,0.04144,0.0609,0.1065,0.2132,0.463", \
"0.03091,0.034,0.04166,0.06091,0.1065,0.2132,0.463", \
"0.04481,0.04697,0.05235,0.06711,0.1076,0.2132,0.463", \
"0.07314,0.0767,0.08476,0.1002,0.131,0.2158,0.4551", \
"0.1226,0.1284,0.1417,0.1664,0.2104,0.2811,0.4743", \
"0.201,0.2103,0.2317,0.2714,0.3461,0.4601,0.6342");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.02739,0.03048,0.03769,0.05451,0.09382,0.1858,0.401", \
"0.02729,0.03041,0.03765,0.0545,0.09382,0.1858,0.401", \
"0.02976,0.03237,0.03876,0.05458,0.09382,0.1858,0.401", \
"0.04266,0.04561,0.05215,0.06513,0.09795,0.1857,0.401", \
"0.06696,0.07104,0.07931,0.09774,0.1306,0.199,0.3952", \
"0.1107,0.1166,0.1297,0.1555,0.2025,0.2826,0.4399", \
"0.1847,0.1936,0.2139,0.252,0.3253,0.4437,0.6409");
}
}
timing () {
related_pin : "C1";
timing_type : combinational;
timing_sense : negative_unate;
when : "A1&A2&!A3&B1";
sdf_cond : "A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b0 && B1 == 1'b1";
cell_rise ("del_7x7_ff411b7d") {
values ("0.03436,0.03714,0.04344,0.05774,0.09033,0.1656,0.3412", \
"0.03941,0.04218,0.04856,0.06307,0.09599,0.1716,0.3473", \
"0.05249,0.05518,0.06144,0.0759,0.109,0.185,0.3611", \
"0.08054,0.08421,0.09201,0.1074,0.1402,0.2163,0.3929", \
"0.1265,0.1325,0.1451,0.1702,0.2149,0.2901,0.4665", \
"0.2026,0.2122,0.2327,0.2734,0.3454,0.4608,0.6489", \
"0.3319,0.3458,0.3782,0.4376,0.5571,0.7422,1.027");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.04183,0.04443,0.0504,0.06394,0.0947,0.1653,0.3292", \
"0.0457,0.04832,0.05434,0.06798,0.09887,0.1696,0.3335", \
"0.05536,0.05796,0.06397,0.07766,0.1087,0.1796,0.3437", \
"0.07654,0.07971,0.0867,0.1012,0.132,0.203,0.3673", \
"0.1031,0.1079,0.1191,0.1403,0.1862,0.2581,0.4221", \
"0.1304,0.1378,0.1543,0.1885,0.254,0.3699,0.5631", \
"0.1292,0.1399,0.1647,0.2163,0.3188,0.4972,0.7902");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.03913,0.04311,0.05237,0.07364,0.1216,0.2296,0.4794", \
"0.03913,0.04311,0.05237,0.07364,0.1216,0.2296,0.4794", \
"0.04044,0.04399,0.05257,0.07362,0.1216,0.2296,0.4794", \
"0.05467,0.05698,0.06323,0.07978,0.1227,0.2296,0.4795", \
"0.09337,0.09593,0.1021,0.1152,0.1447,0.2324,0.4722", \
"0.1614,0.1653,0.1741,0.193,0.2306,0.2952,0.4913", \
"0.2646,0.2707,0.286,0.3148,0.3791,0.4826,0.6506");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.03714,0.04027,0.04759,0.06471,0.1048,0.1989,0.4191", \
"0.03708,0.04023,0.04757,0.0647,0.1048,0.1989,0.4191", \
"0.03706,0.04007,0.04723,0.06451,0.1048,0.1989,0.4191", \
"0.04802,0.05094,0.05669,0.07078,0.1068,0.1989,0.4192", \
"0.07166,0.07557,0.08375,0.1024,0.1351,0.2082,0.4128", \
"0.1163,0.1219,0.1347,0.1594,0.2071,0.2876,0.4525", \
"0.191,0.1997,0.2196,0.257,0.3306,0.4501,0.6463");
}
}
timing () {
related_pin : "C1";
timing_type : combinational;
timing_sense : negative_unate;
when : "A1&A2&A3&B1";
sdf_cond : "A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b1";
cell_rise ("del_7x7_ff411b7d") {
values ("0.03391,0.03669,0.04299,0.05728,0.08986,0.1651,0.3407", \
"0.03891,0.04168,0.04805,0.06255,0.09546,0.1711,0.3468", \
"0.05199,0.05467,0.06091,0.07535,0.1085,0.1845,0.3605", \
"0.07985,0.08355,0.09141,0.1068,0.1396,0.2157,0.3922", \
"0.1254,0.1314,0.1442,0.1695,0.2143,0.2895,0.4659", \
"0.2008,0.2105,0.2312,0.2722,0.3446,0.4602,0.6483", \
"0.3293,0.3434,0.3761,0.4359,0.5558,0.7413,1.026");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.02997,0.03224,0.03747,0.04954,0.07743,0.1423,0.294", \
"0.0337,0.03601,0.04133,0.05355,0.08162,0.1467,0.2984", \
"0.04337,0.04571,0.05099,0.06327,0.09154,0.1568,0.3087", \
"0.05803,0.0617,0.0696,0.08544,0.1151,0.1805,0.3325", \
"0.0735,0.07911,0.09225,0.1156,0.1645,0.2376,0.388", \
"0.08268,0.09166,0.111,0.1496,0.2202,0.3393,0.5259", \
"0.05732,0.07054,0.09889,0.1579,0.2663,0.45,0.7437");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.02956,0.03311,0.04142,0.06088,0.1064,0.2131,0.463", \
"0.02956,0.03311,0.04142,0.06088,0.1064,0.2131,0.463", \
"0.03092,0.034,0.04166,0.06089,0.1065,0.2131,0.463", \
"0.04484,0.04702,0.05239,0.06714,0.1076,0.2132,0.463", \
"0.07317,0.07672,0.08477,0.1003,0.1311,0.2158,0.455", \
"0.1225,0.1283,0.1416,0.1664,0.2104,0.2812,0.4743", \
"0.2006,0.21,0.2314,0.2712,0.346,0.46,0.6343");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.02573,0.02866,0.03548,0.05142,0.0887,0.1759,0.3801", \
"0.02566,0.02861,0.03546,0.05142,0.0887,0.1759,0.3801", \
"0.02847,0.03086,0.03685,0.05166,0.08869,0.1759,0.3801", \
"0.04145,0.04425,0.05045,0.06284,0.09346,0.1759,0.3801", \
"0.06565,0.0696,0.07761,0.09511,0.1272,0.1909,0.3751", \
"0.109,0.1147,0.1275,0.1528,0.1982,0.276,0.423", \
"0.1824,0.1912,0.211,0.2483,0.3197,0.4347,0.6258");
}
}
timing () {
related_pin : "C1";
timing_type : combinational;
timing_sense : negative_unate;
cell_rise ("del_7x7_ff411b7d") {
values ("0.03442,0.0372,0.0435,0.05779,0.09038,0.1657,0.3412", \
"0.03956,0.04234,0.04872,0.06323,0.09613,0.1717,0.3475", \
"0.05268,0.05539,0.06167,0.07617,0.1093,0.1853,0.3613", \
"0.08074,0.08441,0.09223,0.1076,0.1405,0.2167,0.3931", \
"0.1266,0.1326,0.1452,0.1704,0.2151,0.2904,0.4669", \
"0.2026,0.2122,0.2327,0.2734,0.3455,0.461,0.6494", \
"0.3319,0.3458,0.3782,0.4376,0.557,0.7421,1.027");
}
cell_fall ("del_7x7_ff411b7d") {
values ("0.05266,0.05614,0.06402,0.08149,0.1199,0.2056,0.4008", \
"0.05635,0.05985,0.06777,0.08534,0.1239,0.2097,0.4051", \
"0.06589,0.06933,0.07718,0.09473,0.1334,0.2194,0.4149", \
"0.09059,0.09397,0.1014,0.1178,0.156,0.242,0.4377", \
"0.1278,0.1328,0.1433,0.1669,0.2108,0.2952,0.4908", \
"0.1724,0.1797,0.1959,0.2299,0.2964,0.417,0.6269", \
"0.1964,0.2067,0.2311,0.2812,0.3848,0.5669,0.8752");
}
rise_transition ("del_7x7_ff411b7d") {
values ("0.03925,0.04328,0.05266,0.07428,0.1236,0.2365,0.4795", \
"0.03925,0.04328,0.05265,0.07428,0.1236,0.2365,0.4956", \
"0.04048,0.04409,0.05282,0.07428,0.1236,0.2365,0.4956", \
"0.05462,0.05697,0.06334,0.0803,0.1246,0.2365,0.4956", \
"0.09354,0.09708,0.1029,0.1173,0.1475,0.2393,0.4925", \
"0.1614,0.1653,0.174,0.1929,0.2304,0.3015,0.5072", \
"0.2648,0.2713,0.2852,0.3177,0.3754,0.4824,0.6505");
}
fall_transition ("del_7x7_ff411b7d") {
values ("0.05645,0.06028,0.06918,0.08975,0.1373,0.2482,0.508", \
"0.05635,0.06023,0.06919,0.08979,0.1373,0.2482,0.508", \
"0.05454,0.0585,0.06785,0.08931,0.1373,0.2482,0.508", \
"0.06078,0.06408,0.07189,0.09065,0.1365,0.2481,0.508", \
"0.08444,0.08874,0.09778,0.1183,0.1563,0.25,0.5007", \
"0.1313,0.1371,0.1504,0.1757,0.2281,0.3177,0.5264", \
"0.2097,0.2185,0.2388,0.2775,0.3549,0.4851,0.7048");
}
}
}
}
}
