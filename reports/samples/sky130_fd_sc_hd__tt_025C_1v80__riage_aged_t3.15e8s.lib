/* Written by riage 0.1.0 from its own ngspice runs. */
/* Kit sky130A library sky130_fd_sc_hd, corner tt_025C_1v80 (process tt, 1.8 V, 25 C). */
/* Models (kit sky130A, binned cards): libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice, libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice, libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice, libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice, libs.tech/ngspice/all.spice. */
/* Extraction: Magic from the kit's .mag, ext2spice lvs, cthresh 0 (all parasitic C), resistance from Magic extresist (tolerance 10) with each net's C-only capacitance, body nets one node, BSIM4 sa/sb from diffusion geometry, sd=0; LVS-clean against the kit SPICE netlist with Netgen. */
/* Stimulus: linear ramp of slew*derate/(upper-lower) full swing, thresholds and units as in the kit header. */
/* Grid: the kit's own index_1/index_2 per cell. Offset: t3.15e8s: stress 315000000 s, dVth 0.05216930943 V on every PMOS. */
/* Ageing: BTI dVth = A*t^n with A = 0.002 V/s^n (EXAMPLE value, not kit data), n = 0.1666666667, stress time t = 315000000 s, dVth = 0.05216930943 V on every PMOS delvto. */
library ("riage_sky130_fd_sc_hd__tt_025C_1v80__t3.15e8s") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_max_transition : 1.5;
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("del_1_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
  }
  lu_table_template ("del_1_7_7_2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
  }
  lu_table_template ("del_1_7_7_3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pin ("A") {
      direction : input;
      capacitance : 0.002552400773;
      rise_capacitance : 0.002552385153;
      fall_capacitance : 0.002552416393;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.181284;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.02402768944, 0.03018305372, 0.04586799164, 0.08630519921, 0.1928573951, 0.4765345583, 1.233658577", \
                  "0.02934481594, 0.03537072542, 0.05106094811, 0.09176445749, 0.1986121231, 0.4824602279, 1.239659602", \
                  "0.04282865596, 0.04889225179, 0.06426834641, 0.1049150329, 0.2120509759, 0.4961838099, 1.253536228", \
                  "0.06529091438, 0.07541656338, 0.09578394682, 0.1365550492, 0.2435541677, 0.5279615738, 1.285566968", \
                  "0.09999755015, 0.1165357175, 0.1498493031, 0.2087839794, 0.3176459242, 0.6018019411, 1.3596106", \
                  "0.1552531427, 0.1810165416, 0.2344096794, 0.3304113106, 0.4864044516, 0.7737278711, 1.531083342", \
                  "0.2514629153, 0.288897783, 0.3691676852, 0.5208781793, 0.7745478879, 1.169425863, 1.928179666");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01855199328, 0.02648007809, 0.04763462681, 0.1040930053, 0.2548216863, 0.6572944011, 1.732018052", \
                  "0.01856199903, 0.02648913158, 0.04763974278, 0.1040957199, 0.2548226922, 0.6572948668, 1.732018649", \
                  "0.02270218072, 0.02880036339, 0.04782682587, 0.1041102154, 0.254828663, 0.6572973943, 1.732019817", \
                  "0.03744551674, 0.04407335311, 0.05817382863, 0.1058535096, 0.2548472855, 0.657306848, 1.732023833", \
                  "0.06231028266, 0.07262522147, 0.09317568195, 0.132034144, 0.2586092717, 0.6573519472, 1.732040002", \
                  "0.1017438182, 0.1189849985, 0.1530908214, 0.2117958661, 0.3166168516, 0.6624133244, 1.732037698", \
                  "0.1663119636, 0.1930059315, 0.248945888, 0.3477080351, 0.5025210537, 0.7825142987, 1.735991099");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01449369262, 0.01741350444, 0.02486707808, 0.04423554226, 0.09552782393, 0.2322725955, 0.5973315926", \
                  "0.01908570084, 0.02207244319, 0.02961357083, 0.04910271311, 0.1004740131, 0.2372555184, 0.6023292552", \
                  "0.02600342439, 0.03079188238, 0.04061747822, 0.0604849302, 0.1119420552, 0.2487782225, 0.6138768817", \
                  "0.03422711981, 0.04177484754, 0.05727557579, 0.08562910029, 0.1386067188, 0.2754257684, 0.6405320523", \
                  "0.04123282585, 0.0531127094, 0.07768095655, 0.1223185939, 0.1977084338, 0.337281096, 0.7021682923", \
                  "0.0388950715, 0.05774712259, 0.09640607296, 0.1669742543, 0.2854064168, 0.4776338575, 0.8451255378", \
                  "0.006467536299, 0.03570371856, 0.09612206019, 0.206983268, 0.393766105, 0.6946788646, 1.175595193");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.008183835454, 0.0117108615, 0.02113820818, 0.04632077571, 0.1135677971, 0.293140275, 0.7726570337", \
                  "0.009405989507, 0.01234755226, 0.02116038369, 0.04632896708, 0.1135706246, 0.2931414753, 0.7726573957", \
                  "0.01534222902, 0.01847530012, 0.02534833515, 0.0470600229, 0.1135886519, 0.2931479314, 0.7726599031", \
                  "0.02591149035, 0.03057431568, 0.04032773248, 0.0591104253, 0.1156696055, 0.2931739463, 0.772670955", \
                  "0.0446320922, 0.05198561844, 0.06688975938, 0.094056609, 0.1438232837, 0.2966968128, 0.7727222801", \
                  "0.07794357724, 0.0892549624, 0.1124263439, 0.1543050279, 0.2261657236, 0.3560337618, 0.7764139856", \
                  "0.1391914655, 0.1571542611, 0.1933555742, 0.2587484075, 0.368754408, 0.5513388438, 0.8958773755");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_4") {
    area : 11.2608;
    pin ("A") {
      direction : input;
      capacitance : 0.009798779386;
      rise_capacitance : 0.009796086972;
      fall_capacitance : 0.009801471801;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.009827141588;
      rise_capacitance : 0.009888765162;
      fall_capacitance : 0.009765518013;
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      max_capacitance : 0.5301;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02661457357, 0.02936649546, 0.037666464, 0.06213125391, 0.1368573094, 0.3730694308, 1.126308851", \
                  "0.03184187172, 0.0344935563, 0.04271083186, 0.06750035083, 0.1427968412, 0.3793407742, 1.13270922", \
                  "0.04589632604, 0.0483892024, 0.056220931, 0.08076576164, 0.1565507659, 0.3936567251, 1.147291343", \
                  "0.07148254528, 0.07572487184, 0.08713005117, 0.1135712748, 0.189036525, 0.4267293629, 1.180838417", \
                  "0.1138172438, 0.120697205, 0.139272964, 0.1818698056, 0.2663108847, 0.5036935291, 1.258323623", \
                  "0.1865811602, 0.1973435992, 0.2270179335, 0.296046529, 0.4301786332, 0.6834445335, 1.437759205", \
                  "0.3215324236, 0.3374399689, 0.3819817921, 0.4895781502, 0.7063356856, 1.086256533, 1.853418614");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01901135483, 0.02221430208, 0.03245066066, 0.06512791956, 0.1694054523, 0.5023111103, 1.565321544", \
                  "0.01902446716, 0.02222299965, 0.03245563778, 0.06513117594, 0.169406846, 0.5023126234, 1.56532255", \
                  "0.02190811431, 0.02437646495, 0.03311626304, 0.06514582054, 0.1694148463, 0.5023143358, 1.565323795", \
                  "0.03597177089, 0.0387441508, 0.04564098827, 0.06991216498, 0.1694620333, 0.5023334803, 1.565329152", \
                  "0.0604625491, 0.06444077843, 0.07549781284, 0.1021977144, 0.1795134481, 0.5023607979, 1.565337801", \
                  "0.1007952441, 0.1075813751, 0.1260341007, 0.167565339, 0.2496209844, 0.5142789833, 1.565349006", \
                  "0.1679643544, 0.178586408, 0.2082916846, 0.2778090901, 0.4087224442, 0.6503362176, 1.570326428");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02026039537, 0.02203933107, 0.02750357275, 0.04414836245, 0.09607078579, 0.2610409975, 0.7874829028", \
                  "0.02395729619, 0.02574667122, 0.03130255582, 0.04818275124, 0.1003239443, 0.2653974259, 0.7918753547", \
                  "0.03136751828, 0.03382864441, 0.04066158916, 0.05795873385, 0.1103657578, 0.2756254926, 0.8021776347", \
                  "0.03909113464, 0.04287966017, 0.05340262362, 0.07862587791, 0.1339451833, 0.2993630652, 0.8260228045", \
                  "0.04258613505, 0.04850812613, 0.06494319289, 0.1040619336, 0.1841663228, 0.354577329, 0.8811722795", \
                  "0.02878594245, 0.03799490689, 0.06364735279, 0.1246969344, 0.2489322749, 0.4803299775, 1.009081958", \
                  "-0.03423116463, -0.02011942585, 0.01903548369, 0.113215263, 0.3065832583, 0.6636011024, 1.306616121");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01412516509, 0.01633949252, 0.02337326971, 0.04569571203, 0.1167460795, 0.3434554685, 1.067323054", \
                  "0.01426493283, 0.01632367502, 0.02332615671, 0.04569917021, 0.1167489642, 0.3434574601, 1.067323321", \
                  "0.01974644521, 0.02182319683, 0.02707845823, 0.04654321336, 0.1167650504, 0.3434625965, 1.067325617", \
                  "0.02993079192, 0.03251715435, 0.04018330806, 0.05957924363, 0.1193986861, 0.3434910613, 1.067334403", \
                  "0.04975772934, 0.05364867379, 0.06421651797, 0.09009597811, 0.1494683147, 0.3462320425, 1.067363564", \
                  "0.08443653755, 0.09055890452, 0.1069765551, 0.1451401187, 0.2249835381, 0.4038989511, 1.06745646", \
                  "0.1463557269, 0.155586288, 0.1810227814, 0.2404375291, 0.3594182133, 0.5907107119, 1.157641622");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.03897017429, 0.04147644674, 0.04925037385, 0.07310719696, 0.1472637315, 0.3819663196, 1.130064175", \
                  "0.04416799816, 0.04671410987, 0.05460690341, 0.0787194413, 0.1531527416, 0.3880096491, 1.13616781", \
                  "0.05780973335, 0.06033062654, 0.06819788927, 0.09243459772, 0.1672101444, 0.4023677266, 1.150664298", \
                  "0.08995480961, 0.09295731102, 0.1015953021, 0.1255141229, 0.2002712624, 0.4357594991, 1.184303755", \
                  "0.1454432687, 0.1502640285, 0.164124481, 0.1992111264, 0.27805086, 0.5133270882, 1.26211275", \
                  "0.2386427156, 0.2463041352, 0.2685696009, 0.3254748748, 0.4470309411, 0.6938159591, 1.442161005", \
                  "0.4019025665, 0.413601215, 0.448060324, 0.5381088093, 0.7349734907, 1.099706815, 1.858758166");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02932830605, 0.03250003024, 0.04263274934, 0.07506074668, 0.1788084142, 0.5100541934, 1.567236465", \
                  "0.0293403339, 0.03251478059, 0.04264019225, 0.0750648236, 0.1788097583, 0.5100542143, 1.567236894", \
                  "0.02952439644, 0.03254596013, 0.04263098984, 0.07508245672, 0.1788192924, 0.5100566204, 1.56723737", \
                  "0.03993376563, 0.04219738175, 0.04981831428, 0.07738926296, 0.1788711513, 0.5100670095, 1.567242417", \
                  "0.06549162847, 0.06921851827, 0.07931096478, 0.1043595957, 0.1865069727, 0.5101338309, 1.567254444", \
                  "0.1097049215, 0.1156520716, 0.1321482464, 0.1711536173, 0.2517615327, 0.5207380044, 1.567258435", \
                  "0.1812837578, 0.1911298656, 0.2188909205, 0.28424467, 0.4115710963, 0.6528040111, 1.572016302");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02606689907, 0.02780040533, 0.03315764348, 0.04966485696, 0.1015008565, 0.2664364641, 0.7928663874", \
                  "0.02996818667, 0.0317490404, 0.03723087685, 0.05395330599, 0.1059675054, 0.270985339, 0.7974440117", \
                  "0.03713472349, 0.03920579785, 0.04531479572, 0.06240116505, 0.1147140906, 0.2799114208, 0.8064374573", \
                  "0.04682866666, 0.04971183328, 0.05793347099, 0.07925140503, 0.1338926791, 0.2995151082, 0.8262325362", \
                  "0.05474735175, 0.05934922323, 0.07228532821, 0.103981866, 0.1735235112, 0.3441433415, 0.8714984927", \
                  "0.04727127323, 0.05491948737, 0.07624167904, 0.1274530495, 0.23254733, 0.4414377614, 0.9749527533", \
                  "-0.01106631933, 0.001753180493, 0.03728601275, 0.1216350186, 0.2908230587, 0.5993296966, 1.209521495");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01417733675, 0.01637639044, 0.02338676113, 0.04569715555, 0.1167461026, 0.3434555213, 1.067323045", \
                  "0.01425425373, 0.01642130561, 0.02341030963, 0.04570238442, 0.1167479115, 0.3434574972, 1.067323267", \
                  "0.01696368321, 0.01884647173, 0.02499219153, 0.04610601295, 0.116761665, 0.3434626855, 1.067325648", \
                  "0.02478464913, 0.02702413368, 0.03365345003, 0.05323268973, 0.1184199082, 0.3434898731, 1.067333916", \
                  "0.04194339123, 0.04473311908, 0.05291125211, 0.07510732721, 0.1360233568, 0.3457257841, 1.067364243", \
                  "0.07518890535, 0.07918883158, 0.09053120946, 0.1198843307, 0.1894374562, 0.3793200958, 1.068101029", \
                  "0.141267067, 0.1466195135, 0.162555047, 0.2041731071, 0.2973054708, 0.5066922611, 1.121548889");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    pin ("A") {
      direction : input;
      capacitance : 0.007645365732;
      rise_capacitance : 0.007644642553;
      fall_capacitance : 0.00764608891;
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.06490899713, 0.06791696244, 0.08000421214, 0.1261456245, 0.3242857364, 1.236533968, 5.468894678", \
                  "0.07136254554, 0.07436833608, 0.08643827082, 0.1325471878, 0.3307470773, 1.242994792, 5.475350312", \
                  "0.08991253084, 0.09288239796, 0.1048116563, 0.1506630402, 0.34913971, 1.261571346, 5.49396476", \
                  "0.125441244, 0.1286694819, 0.1412443351, 0.1877975405, 0.3865878615, 1.29936141, 5.531897514", \
                  "0.1667799776, 0.1708990047, 0.1860407875, 0.2347812792, 0.4339102873, 1.347066275, 5.579671578", \
                  "0.1717662995, 0.1778878731, 0.1997547024, 0.2591987338, 0.4585872705, 1.371865156, 5.604319014", \
                  "-0.004634160645, 0.004014220972, 0.03634153644, 0.1242572372, 0.3395331661, 1.250490628, 5.482835408");
        }
        rise_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01886979214, 0.02166124298, 0.0342419044, 0.09315509991, 0.3734956773, 1.677165164, 7.728006954", \
                  "0.01890378958, 0.02168853155, 0.03426234375, 0.09315978405, 0.3734968647, 1.677165414, 7.728007047", \
                  "0.01919156087, 0.02199997166, 0.03449314664, 0.09321595043, 0.3735039784, 1.677166763, 7.728007455", \
                  "0.02257594652, 0.02518946226, 0.03734679149, 0.09461230886, 0.3735919711, 1.677180919, 7.72801103", \
                  "0.03268124167, 0.03519452346, 0.04607902927, 0.0986503544, 0.3748990775, 1.677188151, 7.728010844", \
                  "0.05313286223, 0.05656561982, 0.06882344658, 0.1139775322, 0.3768535917, 1.678594254, 7.728009916", \
                  "0.09017214062, 0.09500451231, 0.1133194709, 0.1639006703, 0.3906040459, 1.681026662, 7.729083968");
        }
        cell_fall ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.09767502978, 0.1002213453, 0.1095846881, 0.1372875018, 0.2229800313, 0.5811250124, 2.23804011", \
                  "0.1053382301, 0.1078768268, 0.1172298373, 0.144948547, 0.2306601572, 0.5888150902, 2.245734582", \
                  "0.1289861543, 0.1315047664, 0.1408138006, 0.1684816452, 0.2542215856, 0.6124181275, 2.269353151", \
                  "0.198434092, 0.2009822118, 0.2102922821, 0.2380222582, 0.3239974239, 0.6821963841, 2.3392275", \
                  "0.3482778859, 0.3518770566, 0.3646278552, 0.3993244693, 0.4908650544, 0.8493619424, 2.506391905", \
                  "0.6288795498, 0.6339250311, 0.6523237762, 0.7020567565, 0.8126888016, 1.174675346, 2.831185407", \
                  "1.198482637, 1.20522939, 1.230560938, 1.3012436, 1.45423633, 1.833296521, 3.48758302");
        }
        fall_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01911953213, 0.02062583891, 0.02656865853, 0.04947439242, 0.150223985, 0.6424842892, 2.947485972", \
                  "0.0191455427, 0.02065077593, 0.02660171289, 0.04949006018, 0.1502269194, 0.6424848095, 2.947486183", \
                  "0.019239214, 0.02076942607, 0.02677002203, 0.04970695537, 0.1502553791, 0.6424895787, 2.947487005", \
                  "0.02009162758, 0.02156269275, 0.02752234825, 0.05032107994, 0.150591409, 0.6425368135, 2.947499101", \
                  "0.03336230377, 0.03517117783, 0.04173206685, 0.06276352974, 0.1562425456, 0.6426993159, 2.94749598", \
                  "0.05780680428, 0.06016963272, 0.06908399403, 0.09413670745, 0.1774432195, 0.646880274, 2.947526771", \
                  "0.09949394936, 0.1022608684, 0.1135935888, 0.147745646, 0.235103117, 0.659014323, 2.951140986");
        }
      }
    }
  }
}
