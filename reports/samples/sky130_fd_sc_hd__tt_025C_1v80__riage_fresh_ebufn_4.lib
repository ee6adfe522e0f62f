/* Sample: the cell ebufn_4 alone, cut from the library tests/cells.rs wrote (eight cells); its templates list every grid of that library. */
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
    index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
  }
  cell ("sky130_fd_sc_hd__ebufn_4") {
    area : 16.2656;
    pin ("A") {
      direction : input;
      capacitance : 0.002661001786;
      rise_capacitance : 0.002660695713;
      fall_capacitance : 0.002661307858;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.007223675188;
      rise_capacitance : 0.007078883265;
      fall_capacitance : 0.00736846711;
    }
    pin ("Z") {
      direction : output;
      capacitance : 0.009501770453;
      rise_capacitance : 0.009763688752;
      fall_capacitance : 0.009239852155;
      function : "(A)";
      three_state : "(TE_B)";
      max_capacitance : 0.2292377705;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
          values ("0.08758726556, 0.09177525731, 0.1028255093, 0.1317778957, 0.2077022209, 0.4092869995, 0.9579374738", \
                  "0.09249612652, 0.09668377899, 0.1077296827, 0.1366690141, 0.2126048324, 0.4142229584, 0.9628731841", \
                  "0.1040117472, 0.1081944814, 0.1192007231, 0.1479939456, 0.2237673929, 0.4255028205, 0.9742932652", \
                  "0.1305761768, 0.1346687726, 0.1454444183, 0.1737336219, 0.2490253822, 0.4510577364, 1.000422411", \
                  "0.1770712758, 0.1813323465, 0.1922469071, 0.2201614242, 0.2947401523, 0.4965974035, 1.046615462", \
                  "0.2384932149, 0.2435848713, 0.2558652783, 0.284515346, 0.3580462553, 0.5592066309, 1.109248925", \
                  "0.3046673253, 0.3113451422, 0.3271107824, 0.3605685856, 0.4347783129, 0.6337150393, 1.18321977");
        }
        rise_transition ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
          values ("0.0335811739, 0.03825647347, 0.05113036909, 0.08692994261, 0.1860895889, 0.4585977056, 1.208898952", \
                  "0.0335914348, 0.03826344803, 0.05113509186, 0.08693143719, 0.1860908891, 0.4585982011, 1.208899183", \
                  "0.03363431477, 0.03830856668, 0.05114751685, 0.08694887664, 0.1860993592, 0.4586016537, 1.208900355", \
                  "0.03391347636, 0.03858151055, 0.05140271685, 0.08707303192, 0.1861474271, 0.4586153029, 1.208905469", \
                  "0.03786927737, 0.04220531422, 0.05419752328, 0.08848131123, 0.1864698555, 0.4586646415, 1.20893547", \
                  "0.04734815208, 0.05163357039, 0.062460904, 0.09334950501, 0.1881196855, 0.4592737445, 1.208934365", \
                  "0.06473236693, 0.06930629914, 0.08046530519, 0.1083833865, 0.1938008243, 0.4607261058, 1.209814935");
        }
        cell_fall ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
          values ("0.117598142, 0.1206565207, 0.1279538651, 0.1438966676, 0.1767005657, 0.250130321, 0.4402979317", \
                  "0.1228352907, 0.1259008064, 0.1332259441, 0.149156461, 0.1819789287, 0.2554198212, 0.4455916464", \
                  "0.1356151202, 0.1386657571, 0.1459883391, 0.1618998926, 0.1947192589, 0.2681762654, 0.4583584273", \
                  "0.1663528586, 0.1693977572, 0.1767085838, 0.1925451638, 0.2253627859, 0.2988783152, 0.489115995", \
                  "0.2371808647, 0.2402695649, 0.2476124239, 0.2635344037, 0.2965696326, 0.370328682, 0.5607111842", \
                  "0.3602655566, 0.3642113418, 0.3735325837, 0.3930308084, 0.4302359636, 0.5066671745, 0.6971855302", \
                  "0.5511888578, 0.5562070805, 0.5682812158, 0.5937230958, 0.64058433, 0.7254690798, 0.9178241205");
        }
        fall_transition ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
          values ("0.02641347711, 0.02825790354, 0.03293593652, 0.04474730838, 0.07584946579, 0.1627432906, 0.4122354013", \
                  "0.02642587708, 0.02827290439, 0.03295281253, 0.04475923182, 0.07585509265, 0.162744127, 0.4122357377", \
                  "0.02649901104, 0.02835942075, 0.03304857085, 0.04483469581, 0.07590286798, 0.1627576511, 0.4122394068", \
                  "0.02659191422, 0.02846963372, 0.03325051855, 0.04507801288, 0.07611804513, 0.1628427112, 0.4122526642", \
                  "0.02877027664, 0.03051618775, 0.03501429925, 0.04641560752, 0.07691187367, 0.1632931722, 0.4123480074", \
                  "0.04170285632, 0.04381457435, 0.04878887975, 0.0599105796, 0.08757882663, 0.1685364197, 0.4132582892", \
                  "0.06313127752, 0.06576338365, 0.07196716915, 0.08519841467, 0.1124494331, 0.1850472818, 0.4188258526");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
          values ("0.04686836905, 0.0507273137, 0.06077449167, 0.08710803761, 0.1593320264, 0.3582846827, 0.9065158575", \
                  "0.05307674604, 0.05692947126, 0.06694365754, 0.09328935864, 0.1655244997, 0.3644783615, 0.9127097289", \
                  "0.06678342491, 0.07063490387, 0.0806387508, 0.1070044647, 0.1792569933, 0.3782156888, 0.9264484924", \
                  "0.09289957199, 0.09726278385, 0.1082232974, 0.1350648589, 0.2074114476, 0.4064215866, 0.9546720982", \
                  "0.1360803516, 0.1419910984, 0.1567870914, 0.1910487127, 0.2688343901, 0.4683295448, 1.01677147", \
                  "0.2022839257, 0.2119856417, 0.2358685512, 0.288036973, 0.3933465812, 0.6097233019, 1.159335732", \
                  "0.2883395576, 0.3056357311, 0.3478486732, 0.4373142978, 0.6042173621, 0.9006260765, 1.485646964");
        }
        rise_transition ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
          values ("0.03376095664, 0.0383362777, 0.05111998085, 0.08690754774, 0.1867578835, 0.460903721, 1.214994535", \
                  "0.03374887475, 0.03832642392, 0.05111931886, 0.08690131223, 0.1867733424, 0.4609052142, 1.214994754", \
                  "0.03383502163, 0.03839725375, 0.05116312803, 0.0869182681, 0.1867919876, 0.4609097627, 1.214996266", \
                  "0.03809088695, 0.04223881168, 0.05406049594, 0.08828735403, 0.1868643467, 0.4609212613, 1.215001997", \
                  "0.05303499564, 0.05771045353, 0.07049160704, 0.1034089269, 0.1932620111, 0.4609984158, 1.215020982", \
                  "0.08907438505, 0.09504742301, 0.1107916583, 0.1489123619, 0.236990863, 0.4766097911, 1.215028394", \
                  "0.168301279, 0.1767321429, 0.1982878571, 0.2473631233, 0.3507292594, 0.5823947627, 1.243238145");
        }
        cell_fall ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
          values ("0.08401803115, 0.08617771441, 0.09159747596, 0.1044862175, 0.1344234762, 0.2067433686, 0.3970968126", \
                  "0.08885919353, 0.09101979318, 0.09644083945, 0.1093300844, 0.1392671318, 0.2115867029, 0.4019400289", \
                  "0.1015808637, 0.1037444323, 0.1091680827, 0.1220569497, 0.1519932969, 0.2243080724, 0.4146591508", \
                  "0.1327303338, 0.134904516, 0.140357579, 0.153308262, 0.1832637044, 0.2555696234, 0.4459288285", \
                  "0.1932748778, 0.19580046, 0.2019450208, 0.215877893, 0.2468481179, 0.3197432432, 0.5101025478", \
                  "0.2875948258, 0.2908638233, 0.2987820062, 0.3157761223, 0.3501555586, 0.4256487734, 0.6171287856", \
                  "0.4327659956, 0.437259593, 0.4478873763, 0.4701634661, 0.5122881834, 0.5944027385, 0.7882353383");
        }
        fall_transition ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
          values ("0.01759301941, 0.01958969154, 0.02484056678, 0.03817478035, 0.07181307452, 0.1615543737, 0.4127951373", \
                  "0.01762346505, 0.01961078164, 0.02485777421, 0.03818475052, 0.07181808939, 0.1615551277, 0.4127954742", \
                  "0.01768248461, 0.01971135303, 0.02497337744, 0.03826136139, 0.07185025804, 0.1615640261, 0.412799192", \
                  "0.01781184103, 0.01983065227, 0.02505680016, 0.03853868952, 0.0720044821, 0.161617787, 0.412815242", \
                  "0.02133740005, 0.02324937647, 0.02826284666, 0.04091339589, 0.07361395798, 0.1622364553, 0.4129358612", \
                  "0.02987109683, 0.03175013075, 0.03674278503, 0.04909394359, 0.07982378554, 0.1655826785, 0.4137353274", \
                  "0.04452186713, 0.04650729844, 0.05169168835, 0.06415637442, 0.0942344211, 0.1742428495, 0.4161179711");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
          values ("0.04759612727, 0.04759701145, 0.04759944828, 0.04760616697, 0.04762469526, 0.04767578261, 0.04781665161", \
                  "0.05237824583, 0.05237914905, 0.05238163977, 0.05238850657, 0.05240742958, 0.05245964339, 0.05260368494", \
                  "0.06373823468, 0.06373908263, 0.06374140299, 0.06374781988, 0.06376543873, 0.0638130148, 0.0639436246", \
                  "0.08414925823, 0.0841501104, 0.08415246344, 0.08415891389, 0.08417655518, 0.08422512821, 0.08435895503", \
                  "0.1088214183, 0.1088223744, 0.1088250104, 0.1088322784, 0.1088523168, 0.1089075641, 0.1090598895", \
                  "0.1392822076, 0.1392830781, 0.1392854786, 0.1392920975, 0.1393103488, 0.1393606785, 0.1394994929", \
                  "0.1597626291, 0.1597635337, 0.1597660281, 0.1597729058, 0.1597918697, 0.1598441563, 0.1599883055");
        }
        rise_transition ("scalar") {
          values ("0");
        }
        cell_fall ("del_1_7_7_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.01000167045, 0.01088033045, 0.01330310045, 0.01998347045, 0.03840347045, 0.08919347045, 0.2292377705");
          values ("0.03580419104, 0.03580507545, 0.03580751402, 0.03581423802, 0.03583277852, 0.03588390117, 0.03602484933", \
                  "0.03473639505, 0.03473726687, 0.03473967042, 0.03474629674, 0.03476456562, 0.03481493133, 0.03495501724", \
                  "0.03373370922, 0.03373459389, 0.03373703285, 0.03374375734, 0.03376229539, 0.03381340358, 0.03395434412", \
                  "0.02602998956, 0.02603084884, 0.0260332223, 0.02603976844, 0.02605779991, 0.02610748982, 0.02624443718", \
                  "0.00975346669, 0.009754375341, 0.00975688314, 0.009763812583, 0.009782988153, 0.009836041453, 0.009982473609", \
                  "-0.02345246582, -0.02345154996, -0.02344902464, -0.0234420615, -0.02342286188, -0.02336992276, -0.02322395672", \
                  "-0.09926268248, -0.09926181811, -0.09925943475, -0.09925286304, -0.09923474263, -0.09918477851, -0.0990470101");
        }
        fall_transition ("scalar") {
          values ("0");
        }
      }
    }
  }

}
