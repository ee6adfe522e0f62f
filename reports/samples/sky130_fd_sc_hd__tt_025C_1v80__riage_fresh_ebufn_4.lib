/* Written by riage 0.1.0 from its own ngspice runs. */
/* Kit sky130A library sky130_fd_sc_hd, corner tt_025C_1v80 (process tt, 1.8 V, 25 C). */
/* Models (kit sky130A, binned cards): libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice, libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice, libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice, libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice, libs.tech/ngspice/all.spice. */
/* Extraction: Magic from the kit's .mag, ext2spice lvs, cthresh 0 (all parasitic C), resistance from Magic extresist (tolerance 10) with each net's C-only capacitance, body nets one node, BSIM4 sa/sb from diffusion geometry, sd=0; LVS-clean against the kit SPICE netlist with Netgen. */
/* Stimulus: linear ramp of slew*derate/(upper-lower) full swing, thresholds and units as in the kit header. */
/* Grid: the kit's own index_1/index_2 per cell. Offset: fresh: no threshold shift. */
/* Ageing: none (fresh silicon). */
library ("riage_sky130_fd_sc_hd__tt_025C_1v80__fresh") {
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
  lu_table_template ("del_1_7_7_4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195");
  }
  lu_table_template ("del_1_7_7_5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
  }
  lu_table_template ("del_1_7_7_6") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
  }
  lu_table_template ("del_1_7_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00144638, 0.004184, 0.0121033, 0.0350118, 0.10128, 0.292979");
  }
  lu_table_template ("del_1_7_7_8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00144258, 0.0041621, 0.0120084, 0.0346461, 0.0999599, 0.288401");
  }
  lu_table_template ("del_1_7_7_9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
  }
  cell ("sky130_fd_sc_hd__ebufn_4") {
    area : 16.2656;
    pin ("A") {
      direction : input;
      capacitance : 0.00278478324;
      rise_capacitance : 0.002783976447;
      fall_capacitance : 0.002785590034;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.007815114342;
      rise_capacitance : 0.007666855815;
      fall_capacitance : 0.007963372868;
    }
    pin ("Z") {
      direction : output;
      capacitance : 0.009882225236;
      rise_capacitance : 0.01019230173;
      fall_capacitance : 0.009572148743;
      function : "(A)";
      three_state : "(TE_B)";
      max_capacitance : 0.2296182252;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
          values ("0.09437227034, 0.09937439177, 0.1126952748, 0.1478812182, 0.2397668742, 0.4830640261, 1.145489973", \
                  "0.09912078836, 0.1041218837, 0.1174370192, 0.1526137343, 0.2445247911, 0.4878500184, 1.150270471", \
                  "0.1102835728, 0.1152671526, 0.1285276287, 0.163526584, 0.2553150763, 0.498793776, 1.161348294", \
                  "0.1358369727, 0.1407109459, 0.1536318343, 0.1879566728, 0.2793026508, 0.5232948809, 1.186496394", \
                  "0.1796176678, 0.1845672964, 0.1973989255, 0.2310752342, 0.3215720566, 0.5657254068, 1.229806144", \
                  "0.2357312597, 0.2413666698, 0.2551447738, 0.2888080136, 0.3779838533, 0.6216175148, 1.286112384", \
                  "0.2905800091, 0.2978859535, 0.3150945323, 0.3524553839, 0.4408193781, 0.6823566116, 1.346757829");
        }
        rise_transition ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
          values ("0.04000619824, 0.04586430964, 0.06196551969, 0.1062680166, 0.2272690053, 0.5581538411, 1.468605503", \
                  "0.04001001693, 0.04586685597, 0.06196504389, 0.1062691882, 0.2272702915, 0.5581543679, 1.468605736", \
                  "0.04004028021, 0.04589039402, 0.06198178968, 0.106276787, 0.2272737394, 0.5581570368, 1.468606892", \
                  "0.04026743497, 0.04605369915, 0.06215392696, 0.1063123859, 0.2272946424, 0.5581723115, 1.46861155", \
                  "0.04344842897, 0.04894420078, 0.06415178915, 0.1073137463, 0.2274989813, 0.5582132372, 1.468625053", \
                  "0.05195441089, 0.05695266528, 0.07079959692, 0.110793831, 0.2286404896, 0.5586923605, 1.468628546", \
                  "0.06754587773, 0.07324760837, 0.08710973815, 0.1227250492, 0.2321810988, 0.5598858064, 1.469358411");
        }
        cell_fall ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
          values ("0.1228465649, 0.1261264861, 0.1338396931, 0.1514521682, 0.1873801499, 0.2681499725, 0.4775211183", \
                  "0.1280709128, 0.1314237261, 0.1392724619, 0.1567567171, 0.1927046036, 0.2734861801, 0.4828625549", \
                  "0.1410304748, 0.1443325625, 0.1522669996, 0.1696422613, 0.2056018081, 0.2864027008, 0.4957936654", \
                  "0.1721601585, 0.1754528021, 0.1833835107, 0.2006758664, 0.2366431913, 0.3174907164, 0.5269438934", \
                  "0.2442567035, 0.2475570753, 0.2554659893, 0.2727834571, 0.3088962645, 0.3900137338, 0.599626947", \
                  "0.370384183, 0.3744814954, 0.3843864722, 0.4051637082, 0.4452508873, 0.5289667682, 0.7387147705", \
                  "0.5644840298, 0.5698251841, 0.58251343, 0.609450465, 0.6592915095, 0.7507747724, 0.9623582682");
        }
        fall_transition ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
          values ("0.02749373905, 0.02960839018, 0.03500432861, 0.04868020183, 0.08459832384, 0.1842829726, 0.4685431755", \
                  "0.02750808958, 0.02962204287, 0.03502060927, 0.04869191004, 0.08460164, 0.1842834384, 0.4685437944", \
                  "0.02758270507, 0.02972244197, 0.0351238383, 0.04877750575, 0.08464460686, 0.1842915889, 0.4685450611", \
                  "0.0276986824, 0.02974169575, 0.03528353555, 0.04915266451, 0.08487934685, 0.1843607618, 0.4685606706", \
                  "0.02937390725, 0.03145416115, 0.0366706607, 0.0502215871, 0.08562041927, 0.1846498773, 0.4686147692", \
                  "0.04233179, 0.04463871734, 0.05015075753, 0.06307250376, 0.09536051151, 0.1895113433, 0.4693381214", \
                  "0.06337965396, 0.06615521405, 0.07313290493, 0.08811513035, 0.1190478046, 0.2044636005, 0.4745734583");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
          values ("0.06058028884, 0.06506262838, 0.07690555093, 0.1087506505, 0.1960826092, 0.4364478076, 1.09878507", \
                  "0.06647475511, 0.07095092629, 0.08279896258, 0.1146586064, 0.2019955227, 0.4423610279, 1.104698397", \
                  "0.08022875011, 0.08470900957, 0.09657170983, 0.1284486771, 0.2157924528, 0.4561600345, 1.118498254", \
                  "0.1074628338, 0.1123337064, 0.124683653, 0.1568221712, 0.2441939582, 0.4845746745, 1.146917228", \
                  "0.1516942964, 0.1580576303, 0.1740221883, 0.2127590519, 0.3036568834, 0.5443211345, 1.20677865", \
                  "0.220842632, 0.2310151104, 0.2557613477, 0.3111308104, 0.4278320282, 0.680303524, 1.343567742", \
                  "0.309697242, 0.3278173849, 0.3720157366, 0.4661236926, 0.6435141537, 0.9705221095, 1.657462136");
        }
        rise_transition ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
          values ("0.04114269816, 0.04681263367, 0.06257453804, 0.1066725189, 0.2285563887, 0.5616419873, 1.477726705", \
                  "0.04114052467, 0.04680872069, 0.06256429601, 0.10669333, 0.2285642169, 0.5616429338, 1.477726889", \
                  "0.0411854348, 0.04682541976, 0.06258898387, 0.1067218864, 0.2285760335, 0.5616463228, 1.477727678", \
                  "0.04448274259, 0.04980940576, 0.0647938529, 0.1074494441, 0.2286076459, 0.5616609885, 1.477734017", \
                  "0.05846161667, 0.06428167324, 0.08000026089, 0.1198823903, 0.2330540364, 0.5616798859, 1.477755514", \
                  "0.09317842715, 0.1000705062, 0.1183363309, 0.1633430867, 0.2708892479, 0.5722487725, 1.477755668", \
                  "0.1740461582, 0.1835102421, 0.2073391072, 0.2625023236, 0.3819889719, 0.6630903383, 1.4951374");
        }
        cell_fall ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
          values ("0.08654443241, 0.08884935101, 0.09467734083, 0.1087104506, 0.141654047, 0.2213905427, 0.4308829674", \
                  "0.09133014698, 0.09363557523, 0.09946356205, 0.1134951314, 0.1464361534, 0.2261713985, 0.4356640545", \
                  "0.1041385669, 0.1064451664, 0.1122738062, 0.1262989352, 0.1592344709, 0.2389635237, 0.4484541531", \
                  "0.1355710103, 0.1378947651, 0.1437494324, 0.1578288556, 0.1907574361, 0.2704810493, 0.4799684079", \
                  "0.1961726886, 0.1988230032, 0.2053338633, 0.220263249, 0.2541194435, 0.3343332475, 0.5438693312", \
                  "0.2898369218, 0.2933003272, 0.3015839406, 0.319323926, 0.3560306875, 0.4386624067, 0.6493048189", \
                  "0.4354276315, 0.4400878959, 0.4511076161, 0.4740909274, 0.5178009651, 0.6058332827, 0.8184307937");
        }
        fall_transition ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
          values ("0.01895713598, 0.02122157386, 0.02722887703, 0.04259675707, 0.08129342634, 0.1837009036, 0.4694242837", \
                  "0.0189824823, 0.02124178848, 0.02724133783, 0.0426000703, 0.0812924692, 0.1837001352, 0.46942476", \
                  "0.01905117957, 0.02131135454, 0.02731880751, 0.04264709941, 0.08131162459, 0.1837050272, 0.4694272407", \
                  "0.01914347513, 0.02142535798, 0.02743432552, 0.04288348265, 0.08148474266, 0.1837550063, 0.4694428122", \
                  "0.02269116803, 0.02482305927, 0.03050077136, 0.04508099959, 0.08284903357, 0.1843646206, 0.4695593822", \
                  "0.03163878708, 0.03365216308, 0.03897695008, 0.05273468479, 0.0883575639, 0.1873489553, 0.4704535771", \
                  "0.04686263867, 0.04888400008, 0.05430428007, 0.0677163116, 0.1012647939, 0.1945737818, 0.4725549231");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
          values ("0.05016507689, 0.05016595829, 0.05016839013, 0.05017509644, 0.05019357981, 0.05024454242, 0.05038506857", \
                  "0.05465958439, 0.05466046753, 0.05466290099, 0.05466960973, 0.05468813693, 0.05473930705, 0.05488042605", \
                  "0.06556386179, 0.0655647106, 0.06556705749, 0.06557355947, 0.06559152825, 0.0656408469, 0.06577631732", \
                  "0.08526948328, 0.0852703161, 0.08527261235, 0.08527894302, 0.08529639215, 0.08534445321, 0.08547654976", \
                  "0.1074135161, 0.1074145149, 0.1074172686, 0.1074248604, 0.1074457895, 0.1075034944, 0.107662699", \
                  "0.1317298583, 0.1317306629, 0.1317328815, 0.1317389994, 0.1317558716, 0.1318024185, 0.1319309502", \
                  "0.1408769034, 0.1408778015, 0.1408802779, 0.1408871059, 0.1409059328, 0.1409578434, 0.1411009661");
        }
        rise_transition ("scalar") {
          values ("0");
        }
        cell_fall ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01038212524, 0.01126078524, 0.01368355524, 0.02036392524, 0.03878392524, 0.08957392524, 0.2296182252");
          values ("0.04871252532, 0.04871342709, 0.0487155604, 0.04872229975, 0.04874117495, 0.04879246936, 0.04893375778", \
                  "0.04139937838, 0.04140010757, 0.04140216964, 0.04140908931, 0.04143008331, 0.04148677438, 0.04164205985", \
                  "0.04291901822, 0.04291989396, 0.0429223082, 0.04292896552, 0.04294732304, 0.04299794505, 0.04313757831", \
                  "0.03785712605, 0.03785797599, 0.03786031943, 0.03786677972, 0.03788458743, 0.03793369271, 0.03806913294", \
                  "0.0228988274, 0.02289965289, 0.02290192926, 0.02290820732, 0.02292552601, 0.02297331531, 0.02310895473", \
                  "-0.005580043313, -0.005579142896, -0.005576660142, -0.005569814422, -0.005550938789, -0.005498894702, -0.005355409181", \
                  "-0.07052410286, -0.0705232342, -0.07052083901, -0.07051423468, -0.07049602429, -0.07044581201, -0.07030735855");
        }
        fall_transition ("scalar") {
          values ("0");
        }
      }
    }
  }
}
