/* Written by riage 0.1.0 from its own ngspice runs. */
/* Kit sky130A library sky130_fd_sc_hd, corner tt_025C_1v80 (process tt, 1.8 V, 25 C). */
/* Models (kit sky130A, binned cards): libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice, libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice, libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice, libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice, libs.tech/ngspice/all.spice. */
/* Extraction: Magic from the kit's .mag, ext2spice lvs, cthresh 0 (all parasitic C), resistance from Magic extresist (tolerance 10) with each net's C-only capacitance, body nets one node, BSIM4 sa/sb from diffusion geometry, sd=0; LVS-clean against the kit SPICE netlist with Netgen. */
/* Stimulus: linear ramp of slew*derate/(upper-lower) full swing, thresholds and units as in the kit header. */
/* Grid: the kit's own index_1/index_2 per cell. Offset: t3.15e8s-drive: stress 315000000 s, per device: BTI dVth 0.05216930943 V on every PMOS plus HCI on the devices that conduct during their stage's output transition, each point stressed at its own slew and load. */
/* Ageing mechanism: BTI + HCI (drive case), stress time t = 315000000 s. */
/* BTI: dVth = A_bti*t^n_bti on every PMOS delvto, A_bti = 0.002 V/s^n (EXAMPLE value, not kit data), n_bti = 0.1666666667, dVth_BTI = 0.05216930943 V. */
/* HCI: dVth = A_hci*(t*s_stage/s_ref)^n_hci on each transistor that conducts during its stage's output transition (NMOS of a falling stage output, PMOS of a rising one); s_stage = that stage's own output slew (slew thresholds of the header, / slew derate) in the fresh cell at the stress condition; A_hci NMOS = 1e-7 V/s^n, PMOS = 1e-7 V/s^n (EXAMPLE value, not kit data), n_hci = 0.63, s_ref = 1e-10 s. */
/* Use condition: the aged value at grid point (slew, load) is the delay of a cell stressed switching at that same slew and load for time t. */
/* HCI part of a value = this library's value minus the BTI-only library's value at the same t. */
library ("riage_sky130_fd_sc_hd__tt_025C_1v80__t3.15e8s_drive") {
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
      capacitance : 0.002538923779;
      rise_capacitance : 0.002539132312;
      fall_capacitance : 0.002538715246;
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
          values ("0.02426402745, 0.03056393051, 0.04673820273, 0.0891289892, 0.2046035945, 0.5328786034, 1.531687979", \
                  "0.0296015828, 0.0357806105, 0.05198201971, 0.0946803742, 0.2105218011, 0.5390975872, 1.53822877", \
                  "0.04326695793, 0.04940782646, 0.06530067568, 0.1080262921, 0.2243265119, 0.5534943577, 1.553349914", \
                  "0.06646921132, 0.07681059481, 0.09749353644, 0.1401551047, 0.2566412339, 0.5868021468, 1.588242062", \
                  "0.1031592538, 0.1203475717, 0.1546553302, 0.2151593671, 0.3327875014, 0.6640983323, 1.668848819", \
                  "0.1624000769, 0.1903462088, 0.2474507822, 0.3486750451, 0.511893514, 0.8445861334, 1.855318065", \
                  "0.2641917758, 0.3075793678, 0.4002049615, 0.5712164446, 0.8482686471, 1.275090599, 2.288265797");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01872865332, 0.0268043438, 0.04851292251, 0.1073468567, 0.269352312, 0.7292734156, 2.118888985", \
                  "0.01874247282, 0.02681356333, 0.04851574525, 0.1073485059, 0.2693531748, 0.7292739302, 2.118889669", \
                  "0.02269829308, 0.02900209986, 0.04861988112, 0.1073648257, 0.269359691, 0.7292761196, 2.118890432", \
                  "0.03762153644, 0.04428051864, 0.05849043708, 0.1086978061, 0.2693769303, 0.729284161, 2.118895483", \
                  "0.0628344588, 0.07307079515, 0.09367134345, 0.1335418829, 0.2718157897, 0.7293334808, 2.118912964", \
                  "0.1049363802, 0.1223716601, 0.1560275942, 0.213742323, 0.3240909109, 0.7309234547, 2.118913019", \
                  "0.1758739102, 0.2049079688, 0.2631142987, 0.3597713194, 0.51022879, 0.8279631212, 2.121065387");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01456519858, 0.01752417712, 0.02510653003, 0.04498327963, 0.09855577856, 0.2463820515, 0.6684199841", \
                  "0.01920541099, 0.02222192813, 0.02990518336, 0.04993566951, 0.103649398, 0.2516290665, 0.6739010242", \
                  "0.02635080468, 0.03119147182, 0.04112659226, 0.06151722825, 0.1154524862, 0.2637574758, 0.6865600156", \
                  "0.03529261171, 0.0430144798, 0.05877436787, 0.08764017983, 0.142916594, 0.2917882926, 0.7157685042", \
                  "0.04426029639, 0.05680792195, 0.08215610724, 0.1282092605, 0.2057678172, 0.3569352545, 0.783260575", \
                  "0.04756161176, 0.06794725475, 0.1094785024, 0.1844814351, 0.3091326902, 0.5107490854, 0.9398658377", \
                  "0.03038127032, 0.06383559086, 0.1327871261, 0.2579750721, 0.4644788695, 0.7914660098, 1.315398056");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.008230820537, 0.01179804022, 0.02137386275, 0.04718190825, 0.1173560956, 0.3114340756, 0.8662248859", \
                  "0.009421757264, 0.0124071745, 0.02139219535, 0.04718956768, 0.1173595079, 0.311435233, 0.8662253605", \
                  "0.01533748648, 0.01848928336, 0.02544069472, 0.04779904807, 0.1173745442, 0.3114405204, 0.8662276616", \
                  "0.02593484215, 0.03066902316, 0.0403545611, 0.05937118293, 0.1190318545, 0.3114759827, 0.8662405721", \
                  "0.04490028656, 0.05215331721, 0.06704458425, 0.09434900327, 0.145300315, 0.3134080261, 0.8662778955", \
                  "0.07899491755, 0.09061963732, 0.1139075031, 0.1555843092, 0.2274328452, 0.3652645906, 0.8667059178", \
                  "0.1422634123, 0.1611735267, 0.1988074753, 0.2647561062, 0.3737906612, 0.5568752096, 0.9557943142");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_4") {
    area : 11.2608;
    pin ("A") {
      direction : input;
      capacitance : 0.00975372443;
      rise_capacitance : 0.009750487972;
      fall_capacitance : 0.009756960889;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.009775097437;
      rise_capacitance : 0.009836514998;
      fall_capacitance : 0.009713679877;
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
          values ("0.02689682204, 0.02971473782, 0.03824597759, 0.06368575955, 0.1436073269, 0.4127573699, 1.403494072", \
                  "0.03214374407, 0.03486324888, 0.04332732523, 0.06912636388, 0.1496925886, 0.4193153255, 1.410488989", \
                  "0.04630382147, 0.04885202138, 0.05692854019, 0.08253938083, 0.1637493236, 0.4342465521, 1.42635255", \
                  "0.07275266959, 0.07704026423, 0.08864350393, 0.1157920667, 0.1968903698, 0.4686845395, 1.462771349", \
                  "0.117224218, 0.1243919623, 0.1435839651, 0.1873930901, 0.2760635341, 0.5486814487, 1.546751506", \
                  "0.1948763008, 0.2065511966, 0.2384054285, 0.3117690006, 0.4525216888, 0.7366527562, 1.740905098", \
                  "0.3387795702, 0.3571747442, 0.4086704386, 0.5315558849, 0.7713131602, 1.182401204, 2.192177422");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01920657326, 0.02247219704, 0.03294587239, 0.06674270429, 0.177424367, 0.5523781555, 1.92423311", \
                  "0.01921241392, 0.02248374636, 0.03295497417, 0.06674527407, 0.1774260991, 0.5523797452, 1.924233758", \
                  "0.02193409977, 0.02451609559, 0.03351138339, 0.06676878699, 0.1774336109, 0.552381755, 1.924235206", \
                  "0.03614353016, 0.03877568811, 0.04558399418, 0.07095270484, 0.1774800861, 0.5524003462, 1.924239925", \
                  "0.06089557808, 0.0649660902, 0.0759877541, 0.1023666488, 0.1856763119, 0.5524351904, 1.924253105", \
                  "0.1036717226, 0.1104433903, 0.1289826001, 0.1697189563, 0.2512228644, 0.558978256, 1.924253028", \
                  "0.1773976948, 0.1890109815, 0.2204187017, 0.2899895788, 0.4167550011, 0.674788013, 1.92692883");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02042429162, 0.02223690858, 0.02781852936, 0.04495827113, 0.09949409972, 0.2807370219, 0.9202487612", \
                  "0.02415147777, 0.02598118223, 0.0316687888, 0.04907602671, 0.1038935056, 0.285373185, 0.9252053624", \
                  "0.03183119246, 0.03432410349, 0.04125300821, 0.05904084379, 0.1142728055, 0.2962606795, 0.9368429526", \
                  "0.04035982683, 0.04421506719, 0.05501484758, 0.08076910336, 0.1386673296, 0.3215073414, 0.96376795", \
                  "0.04608957565, 0.05233633693, 0.06940783916, 0.1100329577, 0.1931182003, 0.3802544586, 1.025983961", \
                  "0.03825486111, 0.04832666932, 0.07601488123, 0.1414557058, 0.2734540486, 0.5201346994, 1.170016832", \
                  "-0.009846398596, 0.006430087525, 0.05167996343, 0.159565487, 0.3764647407, 0.7705318623, 1.515474662");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01422554428, 0.01646764975, 0.02361741096, 0.04647624159, 0.1205389516, 0.3666174318, 1.227149789", \
                  "0.01432784562, 0.01643311493, 0.02357546261, 0.04647952144, 0.1205420027, 0.3666191357, 1.227149937", \
                  "0.01983294455, 0.02182433146, 0.02715975831, 0.04717822171, 0.1205582073, 0.3666229919, 1.227151968", \
                  "0.02996403485, 0.03259946342, 0.04025763297, 0.0598417438, 0.122631285, 0.3666483149, 1.227160103", \
                  "0.05005492093, 0.05398337061, 0.06458466762, 0.0905859518, 0.1509645667, 0.3678256371, 1.227190186", \
                  "0.08597468002, 0.09208669992, 0.1085861182, 0.1468674122, 0.2274149202, 0.4171725177, 1.22720428", \
                  "0.1508756748, 0.1607227031, 0.1873742071, 0.2480492148, 0.3668247181, 0.6027088637, 1.281505088");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.03952546954, 0.04211007145, 0.05015728596, 0.07512603968, 0.1548218059, 0.4231507631, 1.409115845", \
                  "0.04475932543, 0.04738877923, 0.05556746233, 0.08081347742, 0.1608382384, 0.4294356705, 1.415709563", \
                  "0.05849002554, 0.06108892021, 0.06926085925, 0.0946906292, 0.1751998027, 0.4443878769, 1.431428401", \
                  "0.09129467697, 0.09436070985, 0.1031373692, 0.1282252926, 0.2089361195, 0.4791436624, 1.467908172", \
                  "0.1493007688, 0.1542750397, 0.1686174589, 0.2048257073, 0.2886429585, 0.5597978237, 1.552178514", \
                  "0.2491598326, 0.2574581682, 0.2812984134, 0.341751298, 0.4695407315, 0.7485048885, 1.746956251", \
                  "0.4269351736, 0.4405854385, 0.4806226446, 0.5831260627, 0.8007698424, 1.196003923, 2.199161504");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02964783575, 0.03289213611, 0.04329586713, 0.07692621288, 0.1872634655, 0.5608085831, 1.925752481", \
                  "0.02966486164, 0.03290634432, 0.04330623793, 0.0769312185, 0.1872651889, 0.5608084221, 1.925753366", \
                  "0.02978470275, 0.0328524217, 0.04331065058, 0.07695765628, 0.1872703888, 0.5608103636, 1.925753145", \
                  "0.03976215615, 0.04205494224, 0.0498963382, 0.07886636894, 0.1873121957, 0.5608246532, 1.925758756", \
                  "0.0655112049, 0.06909964395, 0.079255157, 0.1044048016, 0.1932878279, 0.5608844429, 1.925771986", \
                  "0.1108879474, 0.1168754451, 0.1333342541, 0.1721121386, 0.2534782419, 0.5663885461, 1.925775918", \
                  "0.1891015006, 0.1993966544, 0.2277266007, 0.2928872529, 0.4175392899, 0.677713827, 1.928336894");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02625781718, 0.02802592073, 0.03350699233, 0.05052969645, 0.1050313499, 0.2863554048, 0.9261168913", \
                  "0.0302225922, 0.03204298384, 0.03766296847, 0.05494026819, 0.1097119954, 0.2913155698, 0.9315138225", \
                  "0.03761307445, 0.03973521594, 0.04597828617, 0.06366729968, 0.1189446165, 0.3011814938, 0.9424317245", \
                  "0.04806108136, 0.05101766746, 0.05946226975, 0.08149692156, 0.1391952787, 0.3227701602, 0.9662330432", \
                  "0.0584735133, 0.06323653494, 0.07663733744, 0.1095928463, 0.1827480721, 0.3720866766, 1.020672622", \
                  "0.05867148294, 0.06678841836, 0.08941904901, 0.143748389, 0.2554398332, 0.4846522759, 1.145510998", \
                  "0.02215882735, 0.03634598908, 0.07583199825, 0.1696771119, 0.3567104928, 0.6992276872, 1.437996327");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01427663462, 0.01650422979, 0.0236303843, 0.046476751, 0.1205387639, 0.3666173785, 1.227149786", \
                  "0.01434741377, 0.01655501345, 0.02364710553, 0.04648440255, 0.1205413447, 0.3666195777, 1.227149902", \
                  "0.01698027945, 0.01885909228, 0.02520200981, 0.04682928621, 0.120553968, 0.3666234163, 1.227152261", \
                  "0.02472493629, 0.02690127531, 0.03366819497, 0.05361599182, 0.1218982504, 0.3666422787, 1.227161316", \
                  "0.04166511229, 0.04447713724, 0.05281865347, 0.07507983563, 0.1382873684, 0.3679006354, 1.227190357", \
                  "0.07463128137, 0.07866939647, 0.09032242628, 0.1199053542, 0.1910181105, 0.3966120613, 1.227266622", \
                  "0.1398608798, 0.1456408515, 0.1625185383, 0.205353801, 0.2995094362, 0.519204212, 1.261460291");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    pin ("A") {
      direction : input;
      capacitance : 0.007603439894;
      rise_capacitance : 0.007602809489;
      fall_capacitance : 0.007604070299;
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
          values ("0.06575492696, 0.06882736237, 0.08123071678, 0.1294842642, 0.3492926529, 1.549253619, 11.29609833", \
                  "0.07230480237, 0.07537534501, 0.08776098117, 0.1359815435, 0.3558522681, 1.555813393, 11.30265945", \
                  "0.09130182011, 0.09433479551, 0.1065849871, 0.1545431843, 0.3747118462, 1.574895777, 11.32184832", \
                  "0.1298450476, 0.1331023297, 0.145964578, 0.1946315873, 0.4151317813, 1.615983818, 11.36397173", \
                  "0.1837813483, 0.1877619358, 0.2028328563, 0.2533702126, 0.47444189, 1.676176861, 11.42616426", \
                  "0.2380120145, 0.2442762901, 0.2643212063, 0.3234341299, 0.544154932, 1.747626344, 11.50117945", \
                  "0.2386638579, 0.2485116998, 0.2846488581, 0.3623674729, 0.5929902338, 1.794980235, 11.55859071");
        }
        rise_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01904857499, 0.02188142988, 0.03472986685, 0.0959716433, 0.4030478531, 2.075091182, 15.46743767", \
                  "0.01908872011, 0.02191601548, 0.03474465686, 0.09597441993, 0.4030488295, 2.075091469, 15.46743765", \
                  "0.01931729562, 0.02215641457, 0.0349667212, 0.09601943232, 0.4030597021, 2.07509731, 15.46744318", \
                  "0.02266251219, 0.02535889092, 0.03774481543, 0.09740488427, 0.4031489894, 2.075125067, 15.4674634", \
                  "0.03277158335, 0.03525950266, 0.046516093, 0.1012941257, 0.4044924614, 2.075143333, 15.46748835", \
                  "0.05471254742, 0.05793607743, 0.07004178583, 0.1167489393, 0.4064301501, 2.076660557, 15.46752776", \
                  "0.09782624783, 0.1028134818, 0.1213626658, 0.1722662061, 0.4190787607, 2.079461901, 15.46904099");
        }
        cell_fall ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.1009545146, 0.1035735989, 0.1131823557, 0.1410834746, 0.2299377448, 0.6304739049, 2.883123796", \
                  "0.1087275749, 0.1113406216, 0.1209408481, 0.1489391612, 0.2378592318, 0.6382553559, 2.890934498", \
                  "0.132684938, 0.1352901271, 0.1448555404, 0.1728039571, 0.2619158138, 0.658096677, 2.914874374", \
                  "0.2039364053, 0.2065304493, 0.2160940997, 0.2440495471, 0.3335226498, 0.7314717994, 2.986838936", \
                  "0.3674367509, 0.3711140456, 0.3841061084, 0.4183944534, 0.5123709401, 0.9119894811, 3.165709777", \
                  "0.6938351573, 0.699213398, 0.7188730786, 0.7704398522, 0.8793182296, 1.281096474, 3.533507851", \
                  "1.388734809, 1.396487053, 1.425532455, 1.507766684, 1.659776998, 2.070971118, 4.320370176");
        }
        fall_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01962561952, 0.02114489247, 0.02713896325, 0.05037410248, 0.15515032, 0.6992674562, 3.757434082", \
                  "0.01965187522, 0.02116832767, 0.0271678788, 0.0503841515, 0.1551339764, 0.6992678843, 3.757434252", \
                  "0.0197406496, 0.02129794754, 0.02735440682, 0.05057717502, 0.1551423818, 0.6992764536, 3.757435822", \
                  "0.02031805086, 0.02187947057, 0.02795455298, 0.05118614638, 0.1554243939, 0.6993346661, 3.75746405", \
                  "0.03353962614, 0.0353252466, 0.04182383943, 0.0630182872, 0.1607577837, 0.6994642711, 3.757521219", \
                  "0.06005932565, 0.06239231978, 0.0710720278, 0.09598373647, 0.1820603431, 0.7036675726, 3.757638871", \
                  "0.1128490566, 0.1157977599, 0.1276289373, 0.1618348674, 0.2509916758, 0.7168321904, 3.761991671");
        }
      }
    }
  }
}
