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
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pin ("A") {
      direction : input;
      capacitance : 0.002575196425;
      rise_capacitance : 0.002575252437;
      fall_capacitance : 0.002575140414;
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
          values ("0.02258335462, 0.02829042388, 0.04283109192, 0.08029907255, 0.1790041052, 0.4417760958, 1.143099316", \
                  "0.02776385431, 0.03334059442, 0.04787550307, 0.08558817093, 0.1845694885, 0.4475016006, 1.14889549", \
                  "0.04041858039, 0.04647885774, 0.06068780407, 0.09832712393, 0.1975671967, 0.4607630652, 1.162299085", \
                  "0.0601410333, 0.07019387466, 0.09037302618, 0.1289712601, 0.2280461954, 0.4914763325, 1.193240514", \
                  "0.08930402681, 0.1054464588, 0.1382428628, 0.1965609501, 0.2997537263, 0.5628733206, 1.264785481", \
                  "0.1343471662, 0.1586782844, 0.2099725973, 0.3040216381, 0.4583486193, 0.7291930877, 1.430515092", \
                  "0.2114519952, 0.245900034, 0.3206523305, 0.4654494163, 0.7137299785, 1.104468576, 1.814580444");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01744385192, 0.02483912776, 0.04457659997, 0.09724954929, 0.2378670664, 0.6133399882, 1.615964927", \
                  "0.01746902789, 0.0248487241, 0.04457944356, 0.09725239822, 0.2378682321, 0.6133405113, 1.615965607", \
                  "0.02261028219, 0.02798504925, 0.04515167432, 0.09726555441, 0.2378741273, 0.6133430342, 1.615966595", \
                  "0.03735644773, 0.04402489797, 0.05731730097, 0.1001167579, 0.2379101342, 0.6133562704, 1.615971692", \
                  "0.06105636741, 0.07158255307, 0.09246862428, 0.1304500251, 0.2442715766, 0.6133884391, 1.61598337", \
                  "0.0977457763, 0.1150505067, 0.1497492277, 0.2095552956, 0.3110685105, 0.6233924213, 1.615989335", \
                  "0.159479973, 0.1847299481, 0.2390818341, 0.339066692, 0.497215107, 0.7639989553, 1.627620481");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.0145429433, 0.01747569153, 0.02495147871, 0.04433992802, 0.09564318074, 0.2323927105, 0.5974535637", \
                  "0.01911851777, 0.02210760234, 0.02967038219, 0.04918882478, 0.1005806978, 0.2373718675, 0.6024495769", \
                  "0.02605893217, 0.03083640173, 0.04065901474, 0.0605441608, 0.1120330791, 0.24888735, 0.6139941992", \
                  "0.0344575504, 0.0419551425, 0.05737249854, 0.08570815539, 0.1386834511, 0.2755231644, 0.6406446852", \
                  "0.04220486179, 0.05398452114, 0.0781653732, 0.1225692399, 0.1978575706, 0.3373781803, 0.7022784121", \
                  "0.04335297641, 0.06147962453, 0.09894855112, 0.1682597182, 0.2859053936, 0.4778319249, 0.8452654922", \
                  "0.02137510751, 0.04896295946, 0.1064152446, 0.2133529051, 0.3966155448, 0.6957180754, 1.175960312");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.008180685475, 0.01170974187, 0.02113832089, 0.04632053914, 0.1135676668, 0.2931400233, 0.7726567511", \
                  "0.009393676646, 0.01233825597, 0.02116393609, 0.0463285709, 0.1135711603, 0.2931409153, 0.7726571259", \
                  "0.01531354591, 0.01846047135, 0.02532202854, 0.04705211671, 0.1135880846, 0.2931481843, 0.7726593932", \
                  "0.02581180577, 0.03057092394, 0.04028243516, 0.05907098004, 0.1156640296, 0.2931864576, 0.7726728808", \
                  "0.04411699348, 0.05152920213, 0.06662029149, 0.09399525944, 0.1436962063, 0.2966818879, 0.772722437", \
                  "0.07690855275, 0.08820621492, 0.1113254841, 0.1534544463, 0.2257770297, 0.3558995108, 0.7763957788", \
                  "0.1379607692, 0.1551703858, 0.1907138652, 0.2556451853, 0.3665590507, 0.5504252555, 0.8956224979");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_4") {
    area : 11.2608;
    pin ("A") {
      direction : input;
      capacitance : 0.009888158156;
      rise_capacitance : 0.009885161993;
      fall_capacitance : 0.009891154319;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.009916487853;
      rise_capacitance : 0.009978190994;
      fall_capacitance : 0.009854784712;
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
          values ("0.02492564757, 0.0274571668, 0.03509874485, 0.05762066478, 0.1263725916, 0.3436649298, 1.036556067", \
                  "0.03005309577, 0.03248572243, 0.04003624792, 0.06284233796, 0.1321194821, 0.3497195035, 1.042730522", \
                  "0.04349566955, 0.04599119062, 0.05318978202, 0.0757362849, 0.1454418, 0.3635554915, 1.056812734", \
                  "0.06614374939, 0.07029729677, 0.08161871975, 0.1075699671, 0.1769166358, 0.3955313007, 1.08921804", \
                  "0.1024762643, 0.109180352, 0.1274120797, 0.1694736322, 0.2517336225, 0.4699651103, 1.164102041", \
                  "0.1638320796, 0.1739748296, 0.2022467957, 0.2692839076, 0.4015745385, 0.6438684523, 1.337488921", \
                  "0.2769785377, 0.2916708533, 0.3329382928, 0.4343021752, 0.6444318514, 1.019620061, 1.739406375");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01779690528, 0.02076666921, 0.0302563772, 0.06055163161, 0.1572184347, 0.4658178367, 1.451211444", \
                  "0.0178110199, 0.02077954041, 0.03026321662, 0.06055570693, 0.157220143, 0.465819329, 1.451212638", \
                  "0.02164502087, 0.02379391337, 0.03152998065, 0.06057329719, 0.1572291196, 0.4658220029, 1.45121381", \
                  "0.03586495184, 0.03863037414, 0.04590619811, 0.06708202453, 0.1572835613, 0.4658399091, 1.45121705", \
                  "0.05916019044, 0.06340298786, 0.07483336739, 0.1014033162, 0.171202882, 0.465905912, 1.451233516", \
                  "0.09712865024, 0.1039114473, 0.1226663756, 0.1650269684, 0.24776694, 0.4849682359, 1.451234439", \
                  "0.1613015972, 0.1712962694, 0.1998752184, 0.2688504747, 0.4027275575, 0.6408702122, 1.465189078");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02034519618, 0.02213416692, 0.02762651118, 0.04431698312, 0.09627281983, 0.2612574169, 0.7877040351", \
                  "0.02399082253, 0.02578932307, 0.03136663262, 0.0483023081, 0.1005017483, 0.2656046329, 0.7920931823", \
                  "0.0314163764, 0.03387406633, 0.04069817985, 0.05801787534, 0.1105019392, 0.2758143015, 0.8023889368", \
                  "0.03929246655, 0.04310497688, 0.05353368606, 0.07868521894, 0.1340344447, 0.2995220356, 0.8262220506", \
                  "0.04361608533, 0.04947728282, 0.06567289988, 0.1043743297, 0.1843129188, 0.3547083507, 0.8813556786", \
                  "0.03347359284, 0.04236566622, 0.0670320225, 0.1266390099, 0.249665987, 0.480576603, 1.009279565", \
                  "-0.01750491473, -0.004313216505, 0.03261563425, 0.1224285018, 0.3108116467, 0.6649633912, 1.307040643");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01412650614, 0.01633821474, 0.02337218741, 0.04569581598, 0.1167455924, 0.3434549838, 1.067322493", \
                  "0.01425233527, 0.01632175469, 0.02333068417, 0.04570089691, 0.1167477761, 0.3434565514, 1.067322736", \
                  "0.0197734636, 0.02183114262, 0.02708228539, 0.04653229483, 0.1167635945, 0.3434620857, 1.067324998", \
                  "0.02987056567, 0.03260464218, 0.04015054324, 0.05958017345, 0.1193624343, 0.3434901368, 1.06733346", \
                  "0.04925104623, 0.05312350964, 0.06396500589, 0.09012490974, 0.1494388026, 0.3462291828, 1.067363519", \
                  "0.08302131032, 0.08895627896, 0.1053406895, 0.1439073738, 0.2244787886, 0.4037422009, 1.067451842", \
                  "0.1438825888, 0.1528415667, 0.1773885691, 0.2361074252, 0.3563012012, 0.5896032573, 1.157412991");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.03613579169, 0.03845261829, 0.04562895257, 0.0676099646, 0.1358483871, 0.3517322036, 1.039788685", \
                  "0.04119527731, 0.04354654486, 0.05083426921, 0.07305450598, 0.1415514551, 0.3575799798, 1.045692481", \
                  "0.05444095946, 0.0567642947, 0.0640250445, 0.08633930711, 0.1551514519, 0.3714570424, 1.059698003", \
                  "0.08431873665, 0.08729989215, 0.09586644889, 0.1184003619, 0.1871479369, 0.4037309171, 1.092192319", \
                  "0.1333620287, 0.138095478, 0.1517768439, 0.1865519658, 0.2624268602, 0.4787423879, 1.167357235", \
                  "0.2134005869, 0.2208139846, 0.2423970406, 0.2981160669, 0.4182281276, 0.6532960275, 1.341343824", \
                  "0.3518628527, 0.3627713537, 0.3951791618, 0.4809680067, 0.6726036964, 1.032903413, 1.744156972");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02740572619, 0.03033574095, 0.03970425973, 0.06972706823, 0.1658608282, 0.4728823241, 1.452799859", \
                  "0.02742131967, 0.03034376032, 0.0397156969, 0.06973243662, 0.1658624544, 0.4728830343, 1.452800113", \
                  "0.02808239584, 0.03077767258, 0.03969051601, 0.06975619227, 0.1658692708, 0.4728859294, 1.452800468", \
                  "0.04010772265, 0.04233824324, 0.0489375269, 0.07349210832, 0.1658955418, 0.472905023, 1.452806569", \
                  "0.06501668608, 0.06850518476, 0.07872307037, 0.1041038634, 0.177357944, 0.4729481887, 1.452820918", \
                  "0.1068667619, 0.1128079075, 0.1295377905, 0.1691187349, 0.2499684851, 0.4905397139, 1.452817773", \
                  "0.1730832271, 0.1828020245, 0.2101231919, 0.2759685127, 0.4059060118, 0.6426375074, 1.466420648");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02616456075, 0.02790923156, 0.03329348963, 0.04983728131, 0.1016984391, 0.2666447928, 0.7930785238", \
                  "0.030003148, 0.03179180896, 0.03730472522, 0.05408248362, 0.1061460413, 0.2711872912, 0.7976543832", \
                  "0.03713829144, 0.0392049345, 0.04533183576, 0.06246363062, 0.114851086, 0.2800968373, 0.8066432846", \
                  "0.04681727799, 0.04970307788, 0.05792574938, 0.07927192588, 0.1339765252, 0.2996693399, 0.8264272397", \
                  "0.05488291928, 0.05947838104, 0.07237880478, 0.1040382766, 0.1735774327, 0.3442532474, 0.8716727562", \
                  "0.04885710263, 0.05638145952, 0.07740640547, 0.1281287813, 0.2328371206, 0.4415843058, 0.9751195071", \
                  "-0.001147600129, 0.01113705891, 0.04526443576, 0.1269280623, 0.2931958681, 0.6001238421, 1.209846088");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01417533248, 0.01637324652, 0.02338528964, 0.04569606673, 0.1167455057, 0.3434549744, 1.067322496", \
                  "0.01425202243, 0.01641952802, 0.02340574157, 0.04570186561, 0.1167481052, 0.3434565416, 1.067322748", \
                  "0.01695423302, 0.01882056071, 0.02501469386, 0.04611357108, 0.1167568301, 0.3434618912, 1.067325053", \
                  "0.02487749059, 0.0270528494, 0.0336602669, 0.05327108734, 0.1183923125, 0.3434887505, 1.067333152", \
                  "0.041995194, 0.04472002983, 0.05287365045, 0.07516719589, 0.1360302996, 0.3457246726, 1.067364546", \
                  "0.07510848026, 0.0790217066, 0.09033403902, 0.1196617795, 0.1892132014, 0.3792715067, 1.068096378", \
                  "0.1410117489, 0.1459645404, 0.161291237, 0.2023186772, 0.2958186314, 0.5062049434, 1.121457207");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    pin ("A") {
      direction : input;
      capacitance : 0.007712324514;
      rise_capacitance : 0.007712069892;
      fall_capacitance : 0.007712579135;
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
          values ("0.06297436342, 0.06580997738, 0.07715211631, 0.1199265684, 0.3022908443, 1.141466448, 5.034708665", \
                  "0.06939533979, 0.07222917786, 0.0835561412, 0.1262992124, 0.3087174359, 1.147893581, 5.041131292", \
                  "0.08789575005, 0.09070511073, 0.10189173, 0.1443957745, 0.3270610385, 1.166408473, 5.059682185", \
                  "0.1231198527, 0.1262271834, 0.1381446195, 0.181398972, 0.3643746044, 1.204054002, 5.097430141", \
                  "0.1640249926, 0.1681513712, 0.1828964924, 0.2288819693, 0.4121547641, 1.25218138, 5.145646865", \
                  "0.1733152051, 0.1793256323, 0.2006972641, 0.2583816977, 0.4427400639, 1.282688977, 5.176020591", \
                  "0.02767128028, 0.03552791764, 0.06591176971, 0.1512744371, 0.3553308087, 1.194214091, 5.087370735");
        }
        rise_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01808736835, 0.02069503366, 0.03239544299, 0.08695190455, 0.3472440434, 1.558431565, 7.180013813", \
                  "0.01812145106, 0.02072543914, 0.03241259733, 0.0869564454, 0.3472446614, 1.558431844, 7.18001388", \
                  "0.01834204259, 0.02099321864, 0.03270984851, 0.08700964757, 0.3472544656, 1.558432892, 7.180014279", \
                  "0.02217668319, 0.02461192035, 0.03579052047, 0.08850678457, 0.3473188063, 1.558445798, 7.180017146", \
                  "0.03258796237, 0.03503197825, 0.04537500577, 0.09308692899, 0.3486713672, 1.558445742, 7.180018194", \
                  "0.05201267038, 0.05534201451, 0.06794098948, 0.1102196171, 0.3509126565, 1.559881561, 7.18001825", \
                  "0.08653957411, 0.09124420091, 0.1096942273, 0.1606506009, 0.3678947933, 1.563015358, 7.181135792");
        }
        cell_fall ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.09223323062, 0.09469629234, 0.1038114753, 0.1310245791, 0.2160811558, 0.5740913169, 2.230847175", \
                  "0.09967823073, 0.1021352505, 0.111239565, 0.1384654834, 0.2235413831, 0.5815641888, 2.238325906", \
                  "0.1226046706, 0.1250477561, 0.1341027059, 0.1612750421, 0.2463813579, 0.6044574669, 2.261240949", \
                  "0.1890379085, 0.1915445496, 0.2007076072, 0.2281053499, 0.3135074054, 0.6716158404, 2.328492564", \
                  "0.3234067042, 0.326891146, 0.3396106215, 0.3741449978, 0.4654942501, 0.8240903331, 2.480983088", \
                  "0.5672524541, 0.5719827873, 0.5895664781, 0.6382385121, 0.7477944211, 1.109530194, 2.766188507", \
                  "1.056798037, 1.062906803, 1.086187704, 1.153405369, 1.302246047, 1.678950916, 3.333762849");
        }
        fall_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01822866807, 0.01974070804, 0.02569348559, 0.04855668774, 0.1495182088, 0.6422740428, 2.947293629", \
                  "0.01825882331, 0.01977215792, 0.02572777796, 0.04857749749, 0.1495195868, 0.642274627, 2.947293767", \
                  "0.0183365174, 0.01988162709, 0.02591759309, 0.04877562608, 0.1495487746, 0.6422809968, 2.947294993", \
                  "0.01999971, 0.02145601856, 0.0271820416, 0.04964871227, 0.1499450395, 0.6423161392, 2.947301245", \
                  "0.03291614442, 0.03477515139, 0.04155224728, 0.06267587241, 0.1562397983, 0.6425860938, 2.947303701", \
                  "0.05579176735, 0.05807374788, 0.06701083623, 0.09271223194, 0.176219342, 0.6466942008, 2.94746428", \
                  "0.094079696, 0.0966569133, 0.1077265218, 0.1420043296, 0.2289168897, 0.6576590267, 2.951089879");
        }
      }
    }
  }
}
