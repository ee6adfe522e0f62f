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
    index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
  }
  cell ("sky130_fd_sc_hd__ebufn_4") {
    area : 16.2656;
    pin ("A") {
      direction : input;
      capacitance : 0.002762099628;
      rise_capacitance : 0.002761462764;
      fall_capacitance : 0.002762736491;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.007705097879;
      rise_capacitance : 0.007560317724;
      fall_capacitance : 0.007849878034;
    }
    pin ("Z") {
      direction : output;
      capacitance : 0.00963658978;
      rise_capacitance : 0.009944077758;
      fall_capacitance : 0.009329101802;
      function : "(A)";
      three_state : "(TE_B)";
      max_capacitance : 0.2293725898;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
          values ("0.09800296905, 0.1034336452, 0.1179486638, 0.1563873446, 0.2567444533, 0.5225661264, 1.246521928", \
                  "0.1027711777, 0.1082007695, 0.122709495, 0.1611387371, 0.2615243912, 0.5273762786, 1.251325508", \
                  "0.1139549086, 0.1193654051, 0.1338166675, 0.1720507096, 0.2723089026, 0.5383322512, 1.262426673", \
                  "0.1395274218, 0.1447944429, 0.1588911972, 0.1964143993, 0.2962301956, 0.5628329982, 1.287632217", \
                  "0.183507677, 0.1888157625, 0.2027288711, 0.2395734141, 0.3384935664, 0.6053530949, 1.33116243", \
                  "0.2400514417, 0.245887537, 0.2604382598, 0.2968710196, 0.3945182989, 0.6608867835, 1.387241652", \
                  "0.2934293768, 0.3009232487, 0.3186228252, 0.3578244949, 0.45408815, 0.7185039533, 1.444815086");
        }
        rise_transition ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
          values ("0.04172217723, 0.04805789245, 0.06549391459, 0.1134140918, 0.2440829923, 0.6015185637, 1.585164781", \
                  "0.04172332052, 0.04806112967, 0.06549554768, 0.1134151206, 0.2440843033, 0.6015189915, 1.585164926", \
                  "0.04173150053, 0.0480650735, 0.0655012621, 0.1134206902, 0.2440910151, 0.6015219249, 1.585166147", \
                  "0.04196532972, 0.04828143299, 0.06563977992, 0.1134305136, 0.2441218548, 0.6015376045, 1.585169241", \
                  "0.04463714773, 0.05063002818, 0.06740301471, 0.1143021188, 0.2443353939, 0.6015739847, 1.585191117", \
                  "0.05239847886, 0.05796934774, 0.07306296629, 0.1170515076, 0.2453430441, 0.6020057975, 1.585192599", \
                  "0.06888784488, 0.07446034556, 0.08890499773, 0.1274844682, 0.2481401159, 0.6032093997, 1.585853934");
        }
        cell_fall ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
          values ("0.1295353904, 0.1329013673, 0.1410915702, 0.1587485719, 0.1951235077, 0.2763020899, 0.4857757905", \
                  "0.1349712786, 0.1383680798, 0.1463623761, 0.164218099, 0.2006129563, 0.2818032948, 0.4912814459", \
                  "0.1482953276, 0.15169279, 0.1598134415, 0.1775187008, 0.2139249895, 0.2951329149, 0.5046224191", \
                  "0.1804531423, 0.1838306432, 0.1919713987, 0.2095766884, 0.245982695, 0.3272426653, 0.5367740796", \
                  "0.2558001366, 0.2591571748, 0.267217794, 0.2848106197, 0.3213214424, 0.4027930461, 0.6124568019", \
                  "0.3956241406, 0.399905848, 0.4098986962, 0.4307566267, 0.4709077536, 0.5547187045, 0.7643879326", \
                  "0.6183018495, 0.6238618907, 0.6370637437, 0.6645552553, 0.714844136, 0.8067237352, 1.018423966");
        }
        fall_transition ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
          values ("0.0286553905, 0.03074227559, 0.03608325164, 0.04972896698, 0.08564777254, 0.1850781367, 0.4689139976", \
                  "0.02867047795, 0.03075229431, 0.03609890903, 0.04973803914, 0.08565192675, 0.1850794637, 0.4689141946", \
                  "0.02875063339, 0.03085195568, 0.03619413766, 0.04981628373, 0.08568804564, 0.1850874551, 0.4689173226", \
                  "0.02884291095, 0.03094644149, 0.03640682239, 0.05013492067, 0.08589671105, 0.1851482083, 0.4689287791", \
                  "0.02971820133, 0.03188967898, 0.03722121526, 0.05084067139, 0.08652676519, 0.1854597958, 0.4689949012", \
                  "0.04285869982, 0.04509924009, 0.05049766521, 0.06315182896, 0.09554621025, 0.1896121687, 0.4695071664", \
                  "0.06508834361, 0.06787947591, 0.0747194015, 0.08919271451, 0.1198057769, 0.2050880194, 0.4748557708");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
          values ("0.06447064576, 0.06930084961, 0.08212810526, 0.1168333033, 0.2122442709, 0.4749786105, 1.199037599", \
                  "0.07057953198, 0.07540276684, 0.08823842303, 0.1229586823, 0.2183750027, 0.4811096111, 1.205168633", \
                  "0.08498871331, 0.08981522334, 0.1026645145, 0.1374026287, 0.2328269956, 0.4955638068, 1.219623124", \
                  "0.1148243987, 0.1198792705, 0.1329923591, 0.1678675402, 0.2633178444, 0.5260654158, 1.250126978", \
                  "0.1660172684, 0.1725721928, 0.1891354418, 0.2297382325, 0.3270825762, 0.5900408385, 1.31419111", \
                  "0.2519561502, 0.2621363792, 0.287045958, 0.3435134675, 0.464770781, 0.7351766147, 1.459988376", \
                  "0.3808981813, 0.3991814009, 0.4431561843, 0.537515129, 0.7169617743, 1.0557308, 1.794861087");
        }
        rise_transition ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
          values ("0.04299479555, 0.04910811854, 0.06612614075, 0.113813436, 0.2455555886, 0.6055275499, 1.595667461", \
                  "0.04299474055, 0.04910087101, 0.06611650326, 0.1138379336, 0.2455641177, 0.6055282823, 1.595667638", \
                  "0.04302003166, 0.04912025374, 0.06611875025, 0.1138754281, 0.2455756524, 0.6055317842, 1.595668746", \
                  "0.04538868759, 0.05118291242, 0.06755899865, 0.1142568048, 0.2456074055, 0.6055392266, 1.595673923", \
                  "0.05822216701, 0.0644339493, 0.08122672202, 0.1242308558, 0.248283005, 0.6055957987, 1.595690797", \
                  "0.09026875274, 0.09754768603, 0.116896774, 0.1647230799, 0.2798016231, 0.6118690809, 1.595694575", \
                  "0.1672091036, 0.1771781612, 0.2022735478, 0.2595530755, 0.3858540649, 0.6879472727, 1.604712251");
        }
        cell_fall ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
          values ("0.09109620999, 0.09344637658, 0.09936897954, 0.1135699653, 0.1467938725, 0.2268748078, 0.4365172029", \
                  "0.09600438179, 0.09835567411, 0.104278963, 0.1184788521, 0.1517005646, 0.2317802369, 0.4414228935", \
                  "0.1091822544, 0.111534947, 0.1174587911, 0.1316529582, 0.1648686934, 0.244942944, 0.4545834937", \
                  "0.1417532909, 0.1441158781, 0.1500676851, 0.164312596, 0.197519111, 0.2775857446, 0.4872283543", \
                  "0.2083293232, 0.2110013683, 0.2175236498, 0.2325160076, 0.2664099273, 0.346872314, 0.5565442888", \
                  "0.3155790916, 0.3190579216, 0.3274150666, 0.3452963514, 0.3822146408, 0.4650653924, 0.6757653312", \
                  "0.4871389601, 0.4919119508, 0.5031888048, 0.5267120449, 0.5711914645, 0.6598311981, 0.8727006245");
        }
        fall_transition ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
          values ("0.0194013313, 0.02166435834, 0.02767124215, 0.04305975902, 0.0818451955, 0.1842472918, 0.4697677849", \
                  "0.01942037616, 0.02168281488, 0.02768667787, 0.04306478187, 0.08184399855, 0.1842467074, 0.4697678688", \
                  "0.01951101056, 0.02178016625, 0.0277821791, 0.04311588644, 0.08185652468, 0.1842459667, 0.4697701465", \
                  "0.01957459845, 0.02184927116, 0.02789960008, 0.04338507917, 0.08203717873, 0.1842871567, 0.4697761727", \
                  "0.02279229715, 0.02492725877, 0.03062624101, 0.04532179811, 0.08321061939, 0.1848228084, 0.4698820541", \
                  "0.03200267862, 0.03400641412, 0.03935925874, 0.05305268325, 0.08891968964, 0.1877644514, 0.4706797539", \
                  "0.04831452484, 0.05034120956, 0.05576946064, 0.0692923761, 0.1029507636, 0.195521492, 0.473015644");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
          values ("0.05002508508, 0.05002597718, 0.05002844317, 0.05003525, 0.05005432148, 0.05010563768, 0.05024806965", \
                  "0.05454888637, 0.05454975176, 0.05455213914, 0.05455872408, 0.05457686996, 0.05462685652, 0.05476463653", \
                  "0.06548927465, 0.06549017403, 0.06549264991, 0.06549946188, 0.06551824538, 0.06557020808, 0.06571372761", \
                  "0.08517512783, 0.08517596038, 0.08517825593, 0.08518458483, 0.08520202968, 0.08525007757, 0.08538212988", \
                  "0.107094317, 0.1070953142, 0.107098064, 0.1071056459, 0.1071265529, 0.1071842144, 0.1073433259", \
                  "0.1299700903, 0.1299708773, 0.1299730474, 0.1299790315, 0.1299955355, 0.1300410723, 0.1301668561", \
                  "0.1329342098, 0.1329350797, 0.1329374783, 0.1329440923, 0.1329623296, 0.1330126196, 0.1331513133");
        }
        rise_transition ("scalar") {
          values ("0");
        }
        cell_fall ("del_1_7_7_6") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01013648978, 0.01101514978, 0.01343791978, 0.02011828978, 0.03853828978, 0.08932828978, 0.2293725898");
          values ("0.05050710096, 0.05050797967, 0.05051038798, 0.05051708224, 0.05053552172, 0.05058631027, 0.05072664261", \
                  "0.04143874252, 0.04143965628, 0.04144221334, 0.04144938887, 0.04146911096, 0.04152328134, 0.04167185031", \
                  "0.0424261425, 0.04242701851, 0.0424294362, 0.04243610156, 0.04245448152, 0.04250518556, 0.0426450997", \
                  "0.0356188056, 0.03561972038, 0.03562224281, 0.03562919852, 0.03564838013, 0.03570127325, 0.03584713891", \
                  "0.01495309244, 0.01495396232, 0.01495636082, 0.01496297393, 0.01498120655, 0.01503147123, 0.01517003636", \
                  "-0.02745534093, -0.02745446497, -0.02745204964, -0.02744538979, -0.02742702633, -0.0273763921, -0.02723677626", \
                  "-0.1243526531, -0.1243517729, -0.1243493458, -0.1243426535, -0.1243242007, -0.1242733202, -0.1241330265");
        }
        fall_transition ("scalar") {
          values ("0");
        }
      }
    }
  }
}
