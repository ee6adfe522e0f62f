/* Sample: the cell ebufn_4 alone, cut from the library tests/cells.rs wrote (eight cells); its templates list every grid of that library. */
/* Written by riage 0.1.0 from its own ngspice runs. */
/* Kit sky130A library sky130_fd_sc_hd, corner tt_025C_1v80 (process tt, 1.8 V, 25 C). */
/* Models (kit sky130A): libs.tech/combined/continuous/models_fet.spice, libs.tech/combined/continuous/models_global.spice, libs.tech/combined/continuous/parameters_cap_nom.spice, libs.tech/combined/continuous/parameters_fet_tt.spice, libs.tech/combined/continuous/parameters_res_nom.spice. */
/* Extraction: Magic from the kit's .mag, ext2spice lvs, cthresh 0 (all parasitic C), BSIM4 sa/sb from diffusion geometry, sd=0; LVS-clean against the kit SPICE netlist with Netgen. */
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
    index_2 ("0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195");
  }
  lu_table_template ("del_1_7_7_3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
  }
  lu_table_template ("del_1_7_7_4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
  }
  lu_table_template ("del_1_7_7_5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00144258, 0.0041621, 0.0120084, 0.0346461, 0.0999599, 0.288401");
  }
  lu_table_template ("del_1_7_7_6") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
  }
  cell ("sky130_fd_sc_hd__ebufn_4") {
    area : 16.2656;
    pin ("A") {
      direction : input;
      capacitance : 0.002639391951;
      rise_capacitance : 0.002639004433;
      fall_capacitance : 0.002639779469;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.007118706576;
      rise_capacitance : 0.006978077702;
      fall_capacitance : 0.007259335451;
    }
    pin ("Z") {
      direction : output;
      capacitance : 0.009273961572;
      rise_capacitance : 0.009532913274;
      fall_capacitance : 0.009015009869;
      function : "(A)";
      three_state : "(TE_B)";
      max_capacitance : 0.2290099616;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
          values ("0.09084432497, 0.09541031931, 0.1075190683, 0.1394159388, 0.2231730764, 0.4456179192, 1.051186948", \
                  "0.0957740976, 0.1003391413, 0.1124429047, 0.1443257271, 0.2280966598, 0.4505783679, 1.05614647", \
                  "0.1073184544, 0.1118730002, 0.1239358253, 0.15565402, 0.239250667, 0.4618669725, 1.067589117", \
                  "0.1338950277, 0.1383567015, 0.1501736538, 0.1813420119, 0.2644343482, 0.4874049882, 1.093766186", \
                  "0.1806713006, 0.185223388, 0.1970732102, 0.2277982504, 0.3101455964, 0.5330138926, 1.1401127", \
                  "0.2427539032, 0.2479873282, 0.2608584133, 0.2918751108, 0.3730910661, 0.595271808, 1.202528003", \
                  "0.3079816538, 0.3148286623, 0.3310445451, 0.365991845, 0.446992805, 0.6670404376, 1.273861284");
        }
        rise_transition ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
          values ("0.03544058885, 0.04057771728, 0.05475062336, 0.0941054848, 0.2027325504, 0.5010866651, 1.322637642", \
                  "0.03544531916, 0.04058348421, 0.05475345291, 0.0941079825, 0.2027335602, 0.5010873209, 1.322637842", \
                  "0.03550172325, 0.04062178656, 0.05477085639, 0.09412150855, 0.202742274, 0.5010903951, 1.32263927", \
                  "0.03574654089, 0.04090803837, 0.05498580647, 0.09420729203, 0.2027824992, 0.501110278, 1.32264477", \
                  "0.03906756931, 0.04394521996, 0.0573214263, 0.0953214669, 0.2031136303, 0.5011526303, 1.322667693", \
                  "0.0480942002, 0.05246061024, 0.06466671978, 0.09949652749, 0.204491977, 0.5016843196, 1.322671499", \
                  "0.06593431878, 0.07049179591, 0.08214093334, 0.112708762, 0.2089806273, 0.5031102536, 1.323472202");
        }
        cell_fall ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
          values ("0.1245756764, 0.1277359757, 0.1352293073, 0.1515773866, 0.1849059873, 0.2588199647, 0.4490946589", \
                  "0.1299463764, 0.1331195925, 0.1406558497, 0.1569763987, 0.1903251829, 0.2642504339, 0.4545288815", \
                  "0.143086802, 0.1462455933, 0.1537886635, 0.1700749298, 0.2034303241, 0.2773696649, 0.4676574197", \
                  "0.174760439, 0.1778976908, 0.1854170552, 0.2016507467, 0.2349995004, 0.3089794904, 0.4993140537", \
                  "0.2486665758, 0.2518187508, 0.2593018782, 0.2755386368, 0.3090453847, 0.383259332, 0.5736910737", \
                  "0.3846658459, 0.3886154405, 0.3981506409, 0.4176852359, 0.4549445329, 0.5316988749, 0.7221794146", \
                  "0.6031231676, 0.6083695679, 0.6208691087, 0.6466408132, 0.6938124431, 0.7790583733, 0.9715590837");
        }
        fall_transition ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
          values ("0.02769567055, 0.02953946448, 0.03421905613, 0.04604513196, 0.07714977297, 0.1637293089, 0.4126998613", \
                  "0.02770731756, 0.02955431678, 0.03423058098, 0.04605774279, 0.07715501098, 0.1637298437, 0.4127001956", \
                  "0.02777328979, 0.02961393582, 0.03430331274, 0.04614452028, 0.07719883738, 0.1637453857, 0.412702787", \
                  "0.02788484573, 0.02969686768, 0.0344800608, 0.04635435358, 0.07743252069, 0.1638248445, 0.412715852", \
                  "0.02908693427, 0.0308973916, 0.03548296707, 0.04730679625, 0.07799825366, 0.1641830913, 0.4127753705", \
                  "0.04220707243, 0.04422836902, 0.04894402263, 0.06021090363, 0.08780146878, 0.1690056326, 0.4135249963", \
                  "0.06453796244, 0.06700018686, 0.07298978194, 0.08583471004, 0.1129518692, 0.1856532439, 0.4191862329");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
          values ("0.05037526963, 0.05457242111, 0.06553087329, 0.09447938837, 0.1741607095, 0.3937878921, 0.9990502158", \
                  "0.05679550042, 0.06098567099, 0.07190739473, 0.100871989, 0.1805652354, 0.4001934128, 1.005455605", \
                  "0.07119927349, 0.07537600384, 0.08627977186, 0.1152675498, 0.1949763382, 0.4146083516, 1.019871928", \
                  "0.09992472662, 0.1045181313, 0.1159793809, 0.1452263243, 0.2249954079, 0.4446609725, 1.049939573", \
                  "0.149630513, 0.1557254991, 0.1709996708, 0.2068399112, 0.290114424, 0.5101544694, 1.115591457", \
                  "0.2320747845, 0.2418948284, 0.2659971978, 0.3190837401, 0.4281396924, 0.6597237669, 1.266110059", \
                  "0.3564407475, 0.3738931347, 0.4162971121, 0.5061095068, 0.6751288881, 0.9812083567, 1.611061024");
        }
        rise_transition ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
          values ("0.03588092935, 0.0408699987, 0.05485574402, 0.09409724457, 0.2035407016, 0.5038231522, 1.32987579", \
                  "0.03587237508, 0.04086728578, 0.05486292413, 0.09409370623, 0.2035576891, 0.5038248988, 1.329875995", \
                  "0.03590080966, 0.04088372546, 0.05487115753, 0.09410409709, 0.2035768413, 0.5038276507, 1.329877409", \
                  "0.03923110939, 0.04383219875, 0.05705586799, 0.0948615133, 0.2036105505, 0.5038462832, 1.329884465", \
                  "0.05295427687, 0.05803531682, 0.07186298617, 0.1072974749, 0.2079055013, 0.5038899879, 1.329903542", \
                  "0.08669485805, 0.0930599845, 0.1098818471, 0.150410312, 0.2455251215, 0.5141324146, 1.329906061", \
                  "0.162324255, 0.1713023348, 0.1940621583, 0.245478254, 0.3546908992, 0.6046809727, 1.346940287");
        }
        cell_fall ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
          values ("0.08899242686, 0.09121455622, 0.09676817163, 0.1098943139, 0.1402028122, 0.2129329815, 0.4034572758", \
                  "0.09393155707, 0.09615523099, 0.1017105017, 0.1148376193, 0.1451460101, 0.2178758163, 0.4083999628", \
                  "0.1069756576, 0.1091995945, 0.1147606976, 0.127886828, 0.158193779, 0.2309200901, 0.4214418878", \
                  "0.1391228304, 0.1413552607, 0.1469474165, 0.1601322152, 0.1904499733, 0.2631695955, 0.4536975059", \
                  "0.2051112646, 0.2076632683, 0.2138560382, 0.2279040635, 0.2590015677, 0.3321616814, 0.5227470417", \
                  "0.3123704039, 0.315748379, 0.3236706048, 0.3407797508, 0.3754326428, 0.4512114795, 0.6427818532", \
                  "0.4835742757, 0.4881580295, 0.4990333896, 0.5217552544, 0.5644291606, 0.6471640671, 0.8412671875");
        }
        fall_transition ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
          values ("0.01817180195, 0.02017573229, 0.02544549413, 0.03882650243, 0.07254640505, 0.1622194612, 0.4132088688", \
                  "0.01819524198, 0.0201940579, 0.02546612164, 0.03883699013, 0.07255081892, 0.1622205377, 0.4132093651", \
                  "0.01827678942, 0.02026081581, 0.02555289882, 0.03890400687, 0.07258467102, 0.1622265423, 0.4132110305", \
                  "0.01834744592, 0.0203771585, 0.02569962153, 0.0391749148, 0.07280749819, 0.1622711213, 0.413232843", \
                  "0.0215261103, 0.02346319287, 0.02850422089, 0.04125623723, 0.07408673568, 0.1628565921, 0.4133462305", \
                  "0.03015974781, 0.03209835991, 0.03708309692, 0.04940157861, 0.08048169421, 0.1660234535, 0.4140881061", \
                  "0.0455891727, 0.04760650189, 0.05281337766, 0.06539056803, 0.09540872292, 0.1751900419, 0.4166449385");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
          values ("0.04747707952, 0.04747794558, 0.04748033671, 0.04748693159, 0.04750522792, 0.04755689921, 0.047699369", \
                  "0.05229187042, 0.05229272485, 0.05229508053, 0.05230157763, 0.05231951184, 0.05236892418, 0.05251231836", \
                  "0.06371280755, 0.06371366315, 0.06371602227, 0.06372252622, 0.06374045854, 0.06378990505, 0.06392621164", \
                  "0.08410463612, 0.08410549492, 0.084107863, 0.08411439233, 0.0841323959, 0.08418205278, 0.08431909863", \
                  "0.1086227214, 0.1086236026, 0.1086260324, 0.1086327322, 0.1086512072, 0.1087021618, 0.1088427609", \
                  "0.1379588202, 0.1379597019, 0.1379621331, 0.1379688368, 0.1379873212, 0.1380382911, 0.1381788478", \
                  "0.1530730448, 0.1530738817, 0.1530761893, 0.1530825521, 0.1531000978, 0.1531484865, 0.1532819802");
        }
        rise_transition ("scalar") {
          values ("0");
        }
        cell_fall ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.009773861572, 0.01065252157, 0.01307529157, 0.01975566157, 0.03817566157, 0.08896566157, 0.2290099616");
          values ("0.03677346435, 0.03677431835, 0.03677667311, 0.03678316612, 0.03680107163, 0.0368504631, 0.03699981257", \
                  "0.0353589275, 0.03535980025, 0.03536220677, 0.03536884229, 0.03538713768, 0.03543757709, 0.03557793729", \
                  "0.03381252699, 0.03381337302, 0.03381570787, 0.03382214832, 0.0338399267, 0.03388900335, 0.03402430829", \
                  "0.02416541101, 0.02416627143, 0.02416863235, 0.02417513612, 0.02419311152, 0.02424271004, 0.02438191349", \
                  "0.002141083732, 0.002141962479, 0.002144385364, 0.002151065274, 0.002169479998, 0.00222024044, 0.002360148251", \
                  "-0.04424204528, -0.04424114044, -0.04423864549, -0.04423176612, -0.04421279759, -0.0441604965, -0.04401629432", \
                  "-0.1501080461, -0.1501071804, -0.1501047936, -0.1500982122, -0.1500800651, -0.1500300273, -0.1498920558");
        }
        fall_transition ("scalar") {
          values ("0");
        }
      }
    }
  }

}
