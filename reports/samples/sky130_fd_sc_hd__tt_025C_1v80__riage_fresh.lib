/* Written by riage 0.1.0 from its own ngspice runs. */
/* Kit sky130A library sky130_fd_sc_hd, corner tt_025C_1v80 (process tt, 1.8 V, 25 C). */
/* Models (kit sky130A): libs.tech/combined/continuous/models_fet.spice, libs.tech/combined/continuous/models_global.spice, libs.tech/combined/continuous/parameters_cap_nom.spice, libs.tech/combined/continuous/parameters_fet_tt.spice, libs.tech/combined/continuous/parameters_res_nom.spice. */
/* Extraction: Magic from the kit's .mag, ext2spice lvs, cthresh 0 (all parasitic C), BSIM4 sa/sb from diffusion geometry, sd=0; LVS-clean against the kit SPICE netlist with Netgen. */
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
      capacitance : 0.002451175883;
      rise_capacitance : 0.002451296905;
      fall_capacitance : 0.00245105486;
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
          values ("0.02209201907, 0.02789298021, 0.04271436857, 0.08102755041, 0.1821150794, 0.4513354679, 1.169919331", \
                  "0.02723939829, 0.03292645227, 0.04776389068, 0.08631492415, 0.187653605, 0.457016105, 1.175662106", \
                  "0.03970672573, 0.0458941455, 0.06043425944, 0.09894145636, 0.2005343593, 0.4701365334, 1.188908895", \
                  "0.0594928057, 0.06950806342, 0.08974813725, 0.129187124, 0.2306569912, 0.5004887413, 1.219469683", \
                  "0.08901599154, 0.1051856641, 0.1377794792, 0.1960330312, 0.3013575489, 0.5709608984, 1.290098993", \
                  "0.1334539969, 0.1583685765, 0.2101307257, 0.3039175126, 0.4581519567, 0.7348820285, 1.453583349", \
                  "0.2063146767, 0.2424175901, 0.3197404709, 0.466674845, 0.7144147891, 1.105437119, 1.832129042");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01777110135, 0.02539951918, 0.04576414379, 0.1001309001, 0.245290602, 0.6329026195, 1.66794821", \
                  "0.01778837145, 0.02540734437, 0.04576875331, 0.1001330599, 0.2452913458, 0.6329031361, 1.667948417", \
                  "0.02285983795, 0.02851748841, 0.04634706207, 0.100146205, 0.2452962306, 0.6329053919, 1.667948992", \
                  "0.0373182542, 0.04395242072, 0.05796730142, 0.1029147949, 0.2453257307, 0.6329141128, 1.667952728", \
                  "0.06136003192, 0.07176690501, 0.09254473014, 0.1317970199, 0.2513262883, 0.6329582173, 1.667968167", \
                  "0.09941880184, 0.1167220666, 0.1508818496, 0.2099816514, 0.3148999094, 0.6422987728, 1.667969968", \
                  "0.1626607545, 0.1887211177, 0.2437756096, 0.3423671977, 0.4986545652, 0.7756925423, 1.678759789");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01453150242, 0.01763005529, 0.02554285711, 0.04611049392, 0.1005814304, 0.2458013593, 0.6334860491", \
                  "0.01930239601, 0.02241579475, 0.03042009604, 0.05111766394, 0.1056746386, 0.2509348577, 0.6386357959", \
                  "0.02692388042, 0.03184311532, 0.0419031148, 0.06280673299, 0.1174601654, 0.2627828468, 0.6505119114", \
                  "0.03676081413, 0.04448770653, 0.06033289896, 0.08927625119, 0.1448468427, 0.2901677104, 0.6779135383", \
                  "0.04745026102, 0.0595687357, 0.08464057577, 0.1301492347, 0.2069696964, 0.3537065474, 0.7412631267", \
                  "0.05378657306, 0.07282006288, 0.112033029, 0.1837933562, 0.3044941792, 0.5001882944, 0.8881382338", \
                  "0.04224587505, 0.07143821424, 0.1320271294, 0.243987239, 0.4337750634, 0.740327202, 1.229628291");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.008576251039, 0.01231818024, 0.02232645429, 0.0490702469, 0.1204974924, 0.3112365054, 0.8205743841", \
                  "0.009669631262, 0.01283704305, 0.02234269549, 0.04907820627, 0.1204994276, 0.3112377773, 0.8205747813", \
                  "0.01566495634, 0.01885863808, 0.0260562121, 0.04956095443, 0.1205172392, 0.3112442458, 0.8205768191", \
                  "0.02648264461, 0.03127935322, 0.04116181225, 0.06053369385, 0.121960358, 0.3112663253, 0.8205882308", \
                  "0.04549631938, 0.05299016103, 0.06813265691, 0.09600691609, 0.1476406567, 0.3134192223, 0.8206239048", \
                  "0.07909605345, 0.09091431441, 0.1144179014, 0.1572099086, 0.2304021652, 0.3668086167, 0.8221865405", \
                  "0.1415653796, 0.1595719527, 0.1962877258, 0.2629769777, 0.3754813222, 0.5614367347, 0.9274455426");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_4") {
    area : 11.2608;
    pin ("A") {
      direction : input;
      capacitance : 0.009398363749;
      rise_capacitance : 0.009395193795;
      fall_capacitance : 0.009401533704;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.009421223987;
      rise_capacitance : 0.009484765564;
      fall_capacitance : 0.00935768241;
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
          values ("0.02253727157, 0.02492745512, 0.03220422972, 0.05384117981, 0.1199995693, 0.3290347474, 0.9955309527", \
                  "0.02777387913, 0.03006175648, 0.03722015561, 0.05905929018, 0.1257071018, 0.3350531283, 1.001675472", \
                  "0.04094403765, 0.04351511812, 0.05040056628, 0.07191836003, 0.1388956085, 0.3487397655, 1.015614963", \
                  "0.06304695647, 0.06707748706, 0.0780486896, 0.103595444, 0.1700999658, 0.3803649419, 1.047671643", \
                  "0.09893244941, 0.1054173411, 0.1230977558, 0.1638222992, 0.2442506426, 0.4540169482, 1.121716091", \
                  "0.1588291915, 0.1689273111, 0.1968200879, 0.2621259413, 0.3902560618, 0.6260629305, 1.293222201", \
                  "0.2670552854, 0.2819383195, 0.3235379071, 0.4243259368, 0.6292485574, 0.9930903463, 1.690681599");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01673703969, 0.01959846042, 0.02873940255, 0.05792843547, 0.1511186089, 0.4486768922, 1.398842274", \
                  "0.01674689179, 0.01960759385, 0.0287477416, 0.05793360125, 0.1511204573, 0.4486772511, 1.398842694", \
                  "0.02107505356, 0.02311958588, 0.03040467244, 0.05795328367, 0.151130213, 0.4486810613, 1.398843393", \
                  "0.03480050635, 0.03739193206, 0.04473885127, 0.06515512223, 0.1511836799, 0.44869477, 1.398849702", \
                  "0.05806093656, 0.06207574712, 0.0729593902, 0.09872014231, 0.1663040277, 0.4487505313, 1.398862616", \
                  "0.09591344558, 0.1025159747, 0.1206265664, 0.1612050608, 0.2413314183, 0.4700937672, 1.398857796", \
                  "0.1596785112, 0.1697244882, 0.1980169118, 0.2651155098, 0.3933073359, 0.6254204134, 1.416895978");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.0182362131, 0.0198895665, 0.02498536029, 0.04054224147, 0.08906588471, 0.2432106244, 0.7350927759", \
                  "0.02216276893, 0.02382120348, 0.02898685834, 0.04475677094, 0.09350133079, 0.2477559444, 0.7396778516", \
                  "0.02965068876, 0.03200884472, 0.03857942701, 0.05492580741, 0.103900333, 0.2583389624, 0.7503381093", \
                  "0.03806293187, 0.04171151744, 0.05183755942, 0.07600869177, 0.1283118363, 0.2828677308, 0.7749693071", \
                  "0.04407061201, 0.04982275407, 0.06552731846, 0.1030681346, 0.1796934936, 0.3399579722, 0.8319430478", \
                  "0.03767619769, 0.04646755127, 0.07089375088, 0.1292103012, 0.2480799927, 0.4691305149, 0.9641457249", \
                  "-0.005556820381, 0.007759410292, 0.04481282409, 0.1341238606, 0.318345064, 0.6595631872, 1.272112777");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.0123814236, 0.01438025201, 0.02073912175, 0.04097054503, 0.1054481455, 0.3112520909, 0.9683947277", \
                  "0.01274806503, 0.01455763609, 0.020706789, 0.04097770619, 0.1054513436, 0.3112533285, 0.968395007", \
                  "0.01830677336, 0.02020117469, 0.02499816892, 0.04210808655, 0.1054709699, 0.3112587978, 0.9683970535", \
                  "0.02871438513, 0.03114061148, 0.03811148951, 0.0557976987, 0.108616355, 0.3112939742, 0.9684083411", \
                  "0.04807002138, 0.0518052885, 0.0620020599, 0.08616375856, 0.1396539173, 0.3147178256, 0.9684461777", \
                  "0.08209784879, 0.08792213566, 0.1035031135, 0.1400075075, 0.2147936046, 0.3743843412, 0.9688841997", \
                  "0.1433740975, 0.1520612082, 0.1761323579, 0.2325546582, 0.3460557432, 0.5616490292, 1.064301653");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.03376547845, 0.03599514257, 0.04291687981, 0.064181769, 0.1302863552, 0.3394517565, 1.006076567", \
                  "0.03892189505, 0.04117770703, 0.04818725819, 0.0696522129, 0.1359983865, 0.345309777, 1.011992363", \
                  "0.05219916182, 0.0544250494, 0.06139194947, 0.08290555865, 0.1495025181, 0.3590707071, 1.025879898", \
                  "0.08133025479, 0.08425392785, 0.09268361223, 0.1147571235, 0.181219865, 0.3910138087, 1.058026776", \
                  "0.1294753778, 0.134094349, 0.1473818764, 0.181271503, 0.2557542943, 0.465219075, 1.132366461", \
                  "0.2083032455, 0.2155890977, 0.2367773458, 0.291031969, 0.4078450359, 0.6377551362, 1.304339607", \
                  "0.3425843059, 0.3536383492, 0.3861043715, 0.4711074711, 0.658210342, 1.00902177, 1.702380529");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02534762377, 0.02824187395, 0.03745134396, 0.0667622223, 0.1601816334, 0.4580843533, 1.408637796", \
                  "0.02536711826, 0.02825487049, 0.03745746961, 0.06676696075, 0.1601836869, 0.4580850364, 1.408637441", \
                  "0.0263518776, 0.02901390874, 0.03765062908, 0.06678326829, 0.1601907696, 0.4580881374, 1.408638567", \
                  "0.03811885096, 0.04050199805, 0.04720861877, 0.07113880577, 0.1602381698, 0.4581042451, 1.408644359", \
                  "0.06224497076, 0.0658468602, 0.0759846234, 0.1010423674, 0.1725816009, 0.4581612983, 1.40866603", \
                  "0.1037874354, 0.1097459303, 0.1259107788, 0.1645475989, 0.2440995839, 0.4775294658, 1.408661932", \
                  "0.1703254243, 0.1800445555, 0.2070803935, 0.2712513126, 0.3966501757, 0.6285519258, 1.42572617");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02384362051, 0.02545507849, 0.03045145672, 0.045876325, 0.09431564205, 0.2484263338, 0.7402969503", \
                  "0.02805088725, 0.02969758995, 0.03479608095, 0.05041662651, 0.09903389811, 0.2532308058, 0.7451323706", \
                  "0.0359503944, 0.037888704, 0.04362153459, 0.05959100697, 0.1084839593, 0.2628599783, 0.7548343024", \
                  "0.04697000311, 0.04975412904, 0.05766962041, 0.07802107069, 0.1293431666, 0.2841241725, 0.7762913614", \
                  "0.05781947044, 0.0623131893, 0.07488361979, 0.1056718727, 0.1724339818, 0.3325661862, 0.8253590608", \
                  "0.05768057805, 0.06514804766, 0.08597102414, 0.1359027679, 0.2380611843, 0.4381554595, 0.9375973234", \
                  "0.01854312713, 0.03101942932, 0.06556477248, 0.1475408772, 0.3121335841, 0.6114280593, 1.192303411");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01242475477, 0.01441099645, 0.02075056841, 0.04097111632, 0.1054480404, 0.3112521396, 0.9683947318", \
                  "0.01250083604, 0.01446354896, 0.02077237228, 0.04097985088, 0.1054515697, 0.3112532465, 0.9683951373", \
                  "0.01534661364, 0.01699997319, 0.02250108007, 0.04145387392, 0.1054680017, 0.3112595138, 0.9683969871", \
                  "0.02329355982, 0.02528711139, 0.03131180004, 0.0489588649, 0.1072579508, 0.3112883516, 0.968407397", \
                  "0.04026707258, 0.0429367426, 0.05069325759, 0.07117475828, 0.1260620055, 0.3138318423, 0.9684316649", \
                  "0.07307425266, 0.07687702746, 0.08788181573, 0.1157695295, 0.1803059308, 0.3499076549, 0.9694349129", \
                  "0.1385547612, 0.1437267319, 0.1588935257, 0.1988583389, 0.287808238, 0.4807495026, 1.027885323");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    pin ("A") {
      direction : input;
      capacitance : 0.007344681053;
      rise_capacitance : 0.007345511196;
      fall_capacitance : 0.007343850911;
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
          values ("0.05623921825, 0.0586721514, 0.06860594376, 0.1080206686, 0.2798049448, 1.069923366, 4.735242024", \
                  "0.06293480589, 0.0653687403, 0.0752884538, 0.1146235688, 0.2864732674, 1.076613478, 4.741929507", \
                  "0.08220434522, 0.08461381649, 0.09440824009, 0.1334084997, 0.3054163905, 1.095812875, 4.7611912", \
                  "0.1194747146, 0.1222294355, 0.1329017365, 0.1723570806, 0.344357052, 1.135108337, 4.800633318", \
                  "0.1652803428, 0.1691490208, 0.1830136698, 0.2254121259, 0.3970164102, 1.187879009, 4.853505732", \
                  "0.1883423211, 0.193999136, 0.214418113, 0.2692480027, 0.4417460343, 1.231902599, 4.897400013", \
                  "0.07803772917, 0.08580664556, 0.1153811503, 0.1975692036, 0.3912903111, 1.179169826, 4.843976865");
        }
        rise_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01576446982, 0.01805631396, 0.02859076938, 0.07933846795, 0.3212991552, 1.445817143, 6.665304242", \
                  "0.01580836213, 0.01809694759, 0.02861303585, 0.07934507805, 0.3213006243, 1.44581747, 6.665304303", \
                  "0.01607826421, 0.01840771643, 0.02892302546, 0.07940364863, 0.3213100795, 1.445819768, 6.665304827", \
                  "0.02071884391, 0.02283272723, 0.03249123013, 0.08068581848, 0.3213969445, 1.445837217, 6.665309131", \
                  "0.03182340417, 0.03410818816, 0.04318469338, 0.08568809146, 0.3225670299, 1.445839498, 6.665309238", \
                  "0.05245536592, 0.05575292446, 0.06714738179, 0.1047399301, 0.325056445, 1.447054084, 6.665310133", \
                  "0.08960688282, 0.09387005512, 0.1109231987, 0.1579261883, 0.3438977075, 1.450162275, 6.666233331");
        }
        cell_fall ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.08511407937, 0.08740600555, 0.09582233687, 0.120947216, 0.2007545061, 0.5414159971, 2.119398626", \
                  "0.09247787662, 0.09475239167, 0.1031492347, 0.1282676085, 0.2080860097, 0.5487529746, 2.12673848", \
                  "0.1152530985, 0.117508149, 0.1258568395, 0.1509192153, 0.2307727949, 0.5714773183, 2.149479561", \
                  "0.1803690861, 0.18276326, 0.1914552867, 0.2168554939, 0.2970419228, 0.6377460081, 2.215760699", \
                  "0.3104557262, 0.3137693118, 0.3258292203, 0.3585286958, 0.4445890479, 0.7855697325, 2.363440676", \
                  "0.5472056912, 0.5518377187, 0.568788289, 0.6152869751, 0.7195152376, 1.063015018, 2.640303983", \
                  "1.01342956, 1.019487364, 1.042563755, 1.108200603, 1.251685602, 1.611615761, 3.186459661");
        }
        fall_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01726119683, 0.0185961091, 0.02383852699, 0.04402872138, 0.134458483, 0.5787334866, 2.654729527", \
                  "0.01727994644, 0.01862168837, 0.02386808746, 0.04405259209, 0.1344626804, 0.5787343512, 2.654729718", \
                  "0.01737355064, 0.01874361198, 0.02404670046, 0.04425057862, 0.1345005589, 0.5787421853, 2.654731529", \
                  "0.01967170994, 0.02094630961, 0.02587653235, 0.04540098936, 0.1348739543, 0.5787850429, 2.654746429", \
                  "0.03243033292, 0.0340531949, 0.0401990082, 0.05899064142, 0.1412195324, 0.5791640791, 2.654743865", \
                  "0.05574726936, 0.05795325272, 0.06601146327, 0.08897625274, 0.1621714657, 0.5830974677, 2.655036907", \
                  "0.09619542913, 0.09849840362, 0.108730729, 0.1400979298, 0.2181096481, 0.5956319918, 2.658651068");
        }
      }
    }
  }
}
