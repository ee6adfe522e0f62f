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
      capacitance : 0.002429900438;
      rise_capacitance : 0.002430297644;
      fall_capacitance : 0.002429503232;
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
          values ("0.02357935714, 0.02985151365, 0.04588021687, 0.08733058995, 0.1967145703, 0.4880402601, 1.265630159", \
                  "0.02883976971, 0.0350004845, 0.05105591235, 0.09276589908, 0.2024202371, 0.4938984835, 1.271555097", \
                  "0.04207924685, 0.04830437201, 0.06406579361, 0.1057537299, 0.2156900419, 0.5074286051, 1.285221516", \
                  "0.06435950649, 0.07448189284, 0.09504991018, 0.1368675399, 0.2467143557, 0.5387222261, 1.31674815", \
                  "0.09916872186, 0.1156553615, 0.1487776664, 0.2078975598, 0.3195434509, 0.6113692073, 1.389596903", \
                  "0.1539390959, 0.1800652167, 0.2334807158, 0.3289290056, 0.485448767, 0.780282385, 1.558183546", \
                  "0.2461278727, 0.2849893442, 0.3671493422, 0.5197150598, 0.7720680978, 1.169015481, 1.948341377");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01901105729, 0.02722195115, 0.04914786817, 0.1076816789, 0.2639699038, 0.6812990874, 1.795699661", \
                  "0.01901693329, 0.0272271238, 0.04915341752, 0.1076843497, 0.2639706977, 0.6812996148, 1.795699812", \
                  "0.02314465228, 0.02955208928, 0.04936123334, 0.1076947478, 0.2639762346, 0.6813005574, 1.795700388", \
                  "0.03752940498, 0.04429151566, 0.05924204379, 0.1094040694, 0.2639967589, 0.6813143141, 1.795705037", \
                  "0.06233377616, 0.07263195974, 0.09349493916, 0.1345898899, 0.2676880983, 0.6813349777, 1.795712001", \
                  "0.1028141994, 0.1200104784, 0.1534980199, 0.2121944235, 0.3227742898, 0.6861840858, 1.795721841", \
                  "0.1687875598, 0.1960435196, 0.2519586506, 0.3490888542, 0.5041363933, 0.8000230547, 1.7995076");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01448878601, 0.01757421776, 0.02546635128, 0.04601609238, 0.1004772463, 0.2456930094, 0.6333760596", \
                  "0.01928149328, 0.02238621271, 0.03036978864, 0.05103997403, 0.1055783343, 0.2508296989, 0.6385270262", \
                  "0.02688146539, 0.03180724464, 0.04187355644, 0.06275158955, 0.1173774083, 0.2626835258, 0.6504056904", \
                  "0.03656769992, 0.04437605433, 0.06027301432, 0.08924608782, 0.144781675, 0.2900791568, 0.6778117724", \
                  "0.04648552741, 0.05889531025, 0.0842380715, 0.1299852574, 0.2069146008, 0.353626157, 0.7411654989", \
                  "0.04989835189, 0.06965587092, 0.1100168811, 0.1827872439, 0.3041095847, 0.5000381822, 0.8880211883", \
                  "0.0287941073, 0.05967178307, 0.1231891272, 0.238802377, 0.4315181677, 0.7395312965, 1.229351892");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.00857668494, 0.01231835761, 0.02232541141, 0.04907054841, 0.1204973996, 0.3112365753, 0.820574407", \
                  "0.009677559957, 0.01283797505, 0.02234296324, 0.04907808413, 0.1205005769, 0.3112378397, 0.8205748751", \
                  "0.01566106454, 0.01888249459, 0.02608154733, 0.0495775914, 0.1205137568, 0.3112425309, 0.8205770325", \
                  "0.02654835598, 0.03130475127, 0.04117568448, 0.06067080853, 0.1219763356, 0.3112657955, 0.8205900368", \
                  "0.04586772172, 0.05337890323, 0.06837471725, 0.09610646305, 0.1476280131, 0.3134227784, 0.820633614", \
                  "0.08018516402, 0.09202499266, 0.1155480388, 0.1579625619, 0.2307083751, 0.3669088438, 0.8221963743", \
                  "0.1431983848, 0.1617951659, 0.1991875012, 0.2658959314, 0.3773035702, 0.5621568266, 0.9276305519");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_4") {
    area : 11.2608;
    pin ("A") {
      direction : input;
      capacitance : 0.009313837269;
      rise_capacitance : 0.009311179984;
      fall_capacitance : 0.009316494554;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.009336700065;
      rise_capacitance : 0.009400599138;
      fall_capacitance : 0.009272800993;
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
          values ("0.02424261927, 0.02685883379, 0.03481843953, 0.05848138452, 0.1308647468, 0.3595940284, 1.088894009", \
                  "0.02956770573, 0.03208056366, 0.03992345612, 0.0638216328, 0.1367409425, 0.3658089637, 1.095246537", \
                  "0.04352332031, 0.04596831303, 0.05342718742, 0.07700995376, 0.1503120189, 0.3799284066, 1.109642793", \
                  "0.06828634908, 0.07240724511, 0.08354911893, 0.1095748619, 0.1824359769, 0.4125550051, 1.142738752", \
                  "0.1099606045, 0.1166324158, 0.1346270073, 0.1760066632, 0.2588410448, 0.4885162119, 1.219182644", \
                  "0.1813238938, 0.191925334, 0.2209935168, 0.288069616, 0.418418542, 0.6659140282, 1.396204613", \
                  "0.3114139294, 0.327480881, 0.3721549325, 0.4784850797, 0.6893045752, 1.059458871, 1.806276554");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01809968926, 0.02121821303, 0.03117987049, 0.0629847063, 0.164530729, 0.488774002, 1.524151475", \
                  "0.01810921785, 0.02122677289, 0.03118445889, 0.06298904592, 0.1645321375, 0.4887745716, 1.524151817", \
                  "0.02147966662, 0.02385882887, 0.03220939848, 0.06300763716, 0.1645419394, 0.4887761359, 1.524152351", \
                  "0.03516396787, 0.03771601611, 0.04496873457, 0.06836973912, 0.1645856064, 0.4887860137, 1.524156272", \
                  "0.05889560753, 0.06301270151, 0.07369242299, 0.100080511, 0.1757466846, 0.4888507798, 1.524170987", \
                  "0.09928688898, 0.1057802086, 0.123580334, 0.1636949318, 0.2449943786, 0.5027885083, 1.524175887", \
                  "0.166200431, 0.1767812222, 0.2059427115, 0.2729967442, 0.3994998568, 0.6385190711, 1.532022853");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01818176397, 0.01982580308, 0.02489709143, 0.04041376683, 0.08890758218, 0.2430394916, 0.7349172199", \
                  "0.02215121241, 0.02380457033, 0.02894986608, 0.04467234709, 0.09336454169, 0.2475927471, 0.7395048614", \
                  "0.02962506382, 0.03200680436, 0.03857826232, 0.05489265449, 0.1038017339, 0.2581920007, 0.7501707673", \
                  "0.03790081055, 0.04161450178, 0.05175272193, 0.07598841773, 0.1282574973, 0.2827476285, 0.7748130122", \
                  "0.04327381398, 0.04899259, 0.06508871025, 0.1027741561, 0.1796128605, 0.3398699235, 0.8318023284", \
                  "0.03369884393, 0.04284749816, 0.06808915116, 0.1276537171, 0.2475100103, 0.4689532531, 0.9640010387", \
                  "-0.02028011841, -0.006104238018, 0.03314177422, 0.1264390657, 0.314922676, 0.6584931113, 1.271800227");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.0123825447, 0.01437943718, 0.02073878547, 0.04097016167, 0.1054480608, 0.3112522478, 0.9683948266", \
                  "0.01275004073, 0.01456329838, 0.02070771925, 0.04097407984, 0.1054504624, 0.3112532105, 0.9683951947", \
                  "0.01827217768, 0.02017993613, 0.02497560306, 0.04211486094, 0.1054703457, 0.31125803, 0.9683969813", \
                  "0.02874525002, 0.03121541044, 0.03818348163, 0.05580417242, 0.1086426131, 0.3112877786, 0.9684084253", \
                  "0.04859504916, 0.0522635195, 0.0623295652, 0.08621124701, 0.1397316095, 0.3147708873, 0.9684464751", \
                  "0.0835184945, 0.08933453275, 0.1049489647, 0.1410356099, 0.2152275332, 0.3745002423, 0.9688889666", \
                  "0.1461936105, 0.1552415665, 0.1797810712, 0.2365570352, 0.3487501627, 0.5625346455, 1.064481228");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.0366591812, 0.03908667171, 0.04663562784, 0.06986647296, 0.1421661606, 0.3710190895, 1.100447349", \
                  "0.04193595403, 0.04439362022, 0.05203751802, 0.07548613514, 0.1480476711, 0.3770586873, 1.106549553", \
                  "0.05556989641, 0.05800208853, 0.06561621646, 0.08912346434, 0.1619666587, 0.3912598579, 1.120889177", \
                  "0.08695654921, 0.08992693847, 0.09850480914, 0.1219109378, 0.1946581757, 0.4242201374, 1.154087628", \
                  "0.1412188361, 0.1459119155, 0.1594273774, 0.1938318556, 0.2714847351, 0.5007763859, 1.230840741", \
                  "0.2329735645, 0.2404245145, 0.2622225618, 0.317585897, 0.4363672189, 0.6787573287, 1.408385046", \
                  "0.3923550453, 0.4040963767, 0.4383108593, 0.5270019241, 0.7188058707, 1.075695773, 1.819108342");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02747265991, 0.03063272394, 0.04068121004, 0.0726428026, 0.1744596026, 0.4990879338, 1.534891103", \
                  "0.02748549868, 0.03064275777, 0.0406924123, 0.07264788992, 0.1744606055, 0.4990885254, 1.534890765", \
                  "0.02795326554, 0.03093657688, 0.0407192064, 0.07267078536, 0.1744707564, 0.49909109, 1.534891698", \
                  "0.0385829211, 0.04075153026, 0.04836021747, 0.07553378574, 0.1745108966, 0.499104326, 1.534897381", \
                  "0.06296433715, 0.06648885909, 0.07671947971, 0.1022506587, 0.1831758753, 0.4991514048, 1.534909949", \
                  "0.1062169301, 0.1120268574, 0.1282685938, 0.166761011, 0.247554858, 0.5114876732, 1.534909773", \
                  "0.1778205479, 0.1875121897, 0.2147456421, 0.278430276, 0.4026169478, 0.6426836897, 1.542107761");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02376964669, 0.02537094358, 0.03034462855, 0.04573677916, 0.09415295869, 0.2482537588, 0.7401209317", \
                  "0.02802949365, 0.02966639171, 0.0347409597, 0.0503147537, 0.09888891223, 0.253064653, 0.7449585119", \
                  "0.03595829952, 0.03789610736, 0.04361241973, 0.05954367692, 0.1083752417, 0.2627107453, 0.754664988", \
                  "0.04698703138, 0.04976354009, 0.05766798258, 0.07801466263, 0.1292806818, 0.2840031959, 0.776131925", \
                  "0.05774584499, 0.06223441479, 0.07483469243, 0.1056070519, 0.1723994699, 0.3324836262, 0.8252183083", \
                  "0.05649921008, 0.06406274795, 0.08511111395, 0.1354162017, 0.2378698634, 0.438055827, 0.9374709452", \
                  "0.01045185683, 0.02341113267, 0.05918373883, 0.1434225905, 0.3103184016, 0.6108432458, 1.192073353");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01242793938, 0.01441127705, 0.02075032185, 0.04097055157, 0.105448271, 0.3112522442, 0.9683948132", \
                  "0.01250540705, 0.01447222838, 0.02077861854, 0.04098020124, 0.1054512731, 0.3112534494, 0.9683952312", \
                  "0.01534209784, 0.01699734763, 0.02250571791, 0.04144101538, 0.105470264, 0.3112592346, 0.9683971968", \
                  "0.02330876403, 0.02523203955, 0.03132240909, 0.04895904076, 0.1072848361, 0.31128976, 0.9684078315", \
                  "0.04021756521, 0.0428538072, 0.0505423589, 0.07119780971, 0.1260530916, 0.3138445303, 0.9684326035", \
                  "0.07313579196, 0.07693862062, 0.08794366287, 0.1160049514, 0.1804258521, 0.3499681526, 0.9694397966", \
                  "0.1389604339, 0.144206948, 0.15999867, 0.2003817582, 0.2889016257, 0.4811349134, 1.027960689");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    pin ("A") {
      direction : input;
      capacitance : 0.007280921033;
      rise_capacitance : 0.007281274245;
      fall_capacitance : 0.007280567821;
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
          values ("0.05785289478, 0.06045560405, 0.07115457816, 0.114154815, 0.3023778656, 1.168336062, 5.185538759", \
                  "0.06458433651, 0.06718570444, 0.07786769317, 0.120783398, 0.3090805801, 1.175061591, 5.192260905", \
                  "0.08389746643, 0.08647302974, 0.0970005582, 0.1395743047, 0.328054712, 1.194318316, 5.211587749", \
                  "0.1215377721, 0.1244050478, 0.1356882762, 0.1786291122, 0.3670937769, 1.233766838, 5.251191604", \
                  "0.167960343, 0.1718505046, 0.1859970345, 0.2311641108, 0.4193128407, 1.286067116, 5.303673861", \
                  "0.1874849789, 0.1933935234, 0.2142042185, 0.2707373256, 0.4587645059, 1.325036343, 5.342462661", \
                  "0.04920205046, 0.05762946747, 0.08895029872, 0.1736507871, 0.3788975402, 1.241849362, 5.258619209");
        }
        rise_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01655588601, 0.01905647726, 0.03061558638, 0.08627595146, 0.3504937236, 1.57799927, 7.275523058", \
                  "0.01660468694, 0.01909729389, 0.03063680825, 0.08628096341, 0.3504950062, 1.577999435, 7.275523107", \
                  "0.01687470172, 0.01936926023, 0.0308574806, 0.08632332593, 0.3505043904, 1.578001528, 7.275523519", \
                  "0.02096757493, 0.02334281104, 0.03411771963, 0.08746035032, 0.3505915996, 1.578019201, 7.275526045", \
                  "0.03197751397, 0.03433092623, 0.04403175809, 0.09180441493, 0.351711674, 1.578016612, 7.275528585", \
                  "0.05360163165, 0.05646218056, 0.06807476463, 0.1088882415, 0.3538183408, 1.579186167, 7.27552795", \
                  "0.09293051171, 0.09744402378, 0.1144328604, 0.1617321495, 0.3692450792, 1.581677981, 7.276394964");
        }
        cell_fall ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.09067986933, 0.09306341676, 0.1017685581, 0.1274908263, 0.208005813, 0.5487646997, 2.126806046", \
                  "0.09822594128, 0.10058925, 0.1092730527, 0.1349909502, 0.2155167058, 0.5562794058, 2.134322789", \
                  "0.1216385883, 0.1240019617, 0.132644061, 0.1582981169, 0.2388574145, 0.5796429114, 2.157697072", \
                  "0.1899221071, 0.1923111122, 0.2010503429, 0.2269229162, 0.3077084843, 0.6484846685, 2.226548181", \
                  "0.334655429, 0.338024305, 0.3502162761, 0.3830381889, 0.4694233927, 0.810389144, 2.388324157", \
                  "0.6078465511, 0.6127245752, 0.6303793751, 0.6774949041, 0.7827170856, 1.126429646, 2.703603357", \
                  "1.155639392, 1.162304571, 1.187179183, 1.255554902, 1.402101743, 1.763785548, 3.338048045");
        }
        fall_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01823628774, 0.01958689083, 0.02488527762, 0.04516801147, 0.1352760501, 0.5790007527, 2.654985296", \
                  "0.01825532208, 0.01960528244, 0.0249124371, 0.04519003721, 0.1352806376, 0.5790017702, 2.654985536", \
                  "0.01837534832, 0.01971218412, 0.02508253381, 0.0453898346, 0.1353261568, 0.5790092221, 2.654987452", \
                  "0.01980444516, 0.0211130004, 0.02617162208, 0.04613173849, 0.1357175288, 0.5790524979, 2.655000899", \
                  "0.03286909218, 0.03440488883, 0.0404061352, 0.0590318598, 0.1416698505, 0.5792560969, 2.655004373", \
                  "0.05750667127, 0.05965202616, 0.06753771617, 0.09037487432, 0.1634134638, 0.5833534413, 2.655127709", \
                  "0.1012319099, 0.1037208921, 0.1140683909, 0.1447903083, 0.223234954, 0.5966560146, 2.658741478");
        }
      }
    }
  }
}
