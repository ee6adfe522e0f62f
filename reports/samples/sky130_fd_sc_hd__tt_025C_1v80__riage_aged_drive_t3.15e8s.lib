/* Written by riage 0.1.0 from its own ngspice runs. */
/* Kit sky130A library sky130_fd_sc_hd, corner tt_025C_1v80 (process tt, 1.8 V, 25 C). */
/* Models (kit sky130A): libs.tech/combined/continuous/models_fet.spice, libs.tech/combined/continuous/models_global.spice, libs.tech/combined/continuous/parameters_cap_nom.spice, libs.tech/combined/continuous/parameters_fet_tt.spice, libs.tech/combined/continuous/parameters_res_nom.spice. */
/* Extraction: Magic from the kit's .mag, ext2spice lvs, cthresh 0 (all parasitic C), BSIM4 sa/sb from diffusion geometry, sd=0; LVS-clean against the kit SPICE netlist with Netgen. */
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
      capacitance : 0.002416693772;
      rise_capacitance : 0.002417517031;
      fall_capacitance : 0.002415870514;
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
          values ("0.02382711156, 0.03025395284, 0.04681098485, 0.09038456884, 0.209524345, 0.5499960841, 1.597588106", \
                  "0.02910575289, 0.03542836837, 0.05203286475, 0.09590484726, 0.2153812463, 0.5561290974, 1.604027616", \
                  "0.04251357495, 0.04883576774, 0.06515132742, 0.1090741091, 0.2289911144, 0.5702889705, 1.618879195", \
                  "0.06553232912, 0.0758253166, 0.09676211943, 0.1406428385, 0.2607684145, 0.6030178424, 1.653130549", \
                  "0.1023135871, 0.1193356759, 0.1534641739, 0.2142916816, 0.3355252408, 0.6788983985, 1.732230844", \
                  "0.1614748182, 0.189486377, 0.2462786469, 0.3466488657, 0.5111806429, 0.8559172965, 1.91512877", \
                  "0.2606619056, 0.3054196, 0.3993277322, 0.5693695683, 0.8439189179, 1.277817827, 2.339677674");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01921027761, 0.02759034034, 0.05014462084, 0.1113759171, 0.2805062205, 0.7636449856, 2.242976937", \
                  "0.01922280585, 0.02760032256, 0.05014846986, 0.1113783211, 0.2805069081, 0.7636454354, 2.242977077", \
                  "0.02320974431, 0.02980430213, 0.05028929427, 0.1113842164, 0.2805101152, 0.763647093, 2.242977946", \
                  "0.03746593903, 0.04445740005, 0.05981182141, 0.1127359683, 0.2805327005, 0.7636544316, 2.242982532", \
                  "0.0627935311, 0.07309992748, 0.09387140829, 0.136535603, 0.282921262, 0.76368586, 2.242991584", \
                  "0.1056498375, 0.1228035744, 0.1558636953, 0.2143900439, 0.3327800837, 0.7652995296, 2.242991701", \
                  "0.1781220342, 0.2071618751, 0.2641041714, 0.3589496905, 0.5131789021, 0.858270944, 2.245276774");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01457008466, 0.01770063311, 0.0257435954, 0.04688949485, 0.1040301492, 0.2623008718, 0.7174286233", \
                  "0.01939760932, 0.02255179235, 0.03070046627, 0.05200092576, 0.1092825056, 0.2677092091, 0.7230767658", \
                  "0.02725243887, 0.03223496915, 0.04240490228, 0.06391305478, 0.1214258371, 0.2801872946, 0.7361003253", \
                  "0.03767308921, 0.04563977134, 0.06183810449, 0.09130256962, 0.1496438561, 0.3090081357, 0.7661395571", \
                  "0.04982220213, 0.06273533284, 0.08893875404, 0.1361390241, 0.2152610653, 0.3758951762, 0.8355350673", \
                  "0.05925458738, 0.08058866562, 0.1237566822, 0.2009974958, 0.3286154547, 0.5345625905, 0.9963136152", \
                  "0.05464442803, 0.09006422642, 0.162511569, 0.2925360227, 0.5048931455, 0.8394292868, 1.38079207");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.00863139914, 0.01242000328, 0.02260020557, 0.05007982724, 0.1249500952, 0.332798233, 0.9313330647", \
                  "0.0097015562, 0.01291505726, 0.02261664482, 0.05008729739, 0.1249529652, 0.3327990043, 0.931333347", \
                  "0.01567067401, 0.01888083357, 0.02622652192, 0.05047311718, 0.1249657816, 0.3328050098, 0.9313355162", \
                  "0.02658945714, 0.03132565659, 0.04123469004, 0.06107809043, 0.125991839, 0.3328310311, 0.9313460699", \
                  "0.04617752335, 0.05354957761, 0.06859729271, 0.09648076806, 0.1497918518, 0.3337642719, 0.9313879927", \
                  "0.08135426323, 0.09329266797, 0.1168504964, 0.1591745126, 0.232149716, 0.3793527167, 0.9315405744", \
                  "0.1469230063, 0.1664654474, 0.2049311598, 0.2716765394, 0.3822419902, 0.5683591765, 1.005019155");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_4") {
    area : 11.2608;
    pin ("A") {
      direction : input;
      capacitance : 0.009270390448;
      rise_capacitance : 0.009266549656;
      fall_capacitance : 0.009274231241;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.009287384642;
      rise_capacitance : 0.009350737167;
      fall_capacitance : 0.009224032117;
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
          values ("0.02451963741, 0.02720242071, 0.03539821779, 0.0600549965, 0.1377795035, 0.4005164753, 1.377243552", \
                  "0.02986147135, 0.03244224532, 0.04053292724, 0.0654662595, 0.1437889005, 0.4069939327, 1.384142205", \
                  "0.04398032345, 0.04642463218, 0.05413332702, 0.07878270644, 0.1576336373, 0.4216757904, 1.399711505", \
                  "0.06949190958, 0.0736800462, 0.08504492502, 0.1117811574, 0.1903411551, 0.4555462856, 1.435454273", \
                  "0.1132804782, 0.1201982184, 0.1387747325, 0.1814576411, 0.2685801604, 0.5342797033, 1.517937702", \
                  "0.1897429558, 0.2012014798, 0.2323067487, 0.3033837737, 0.4406265926, 0.7196529947, 1.708723695", \
                  "0.3298352434, 0.3483929204, 0.399801695, 0.5203783879, 0.7528314456, 1.15696145, 2.15331093");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.0183126728, 0.02149867177, 0.03171670992, 0.0647307531, 0.1732042212, 0.5430310953, 1.914842053", \
                  "0.01832722044, 0.02150829063, 0.03172234918, 0.06473488706, 0.1732054102, 0.5430315258, 1.914842418", \
                  "0.0215171128, 0.0240052615, 0.03263016785, 0.06475384594, 0.1732150974, 0.5430347586, 1.914843732", \
                  "0.03522989136, 0.03783326141, 0.0449906154, 0.06962661886, 0.173256652, 0.5430495433, 1.914848528", \
                  "0.05957376985, 0.0634413248, 0.07435107256, 0.1005812285, 0.1826271534, 0.5430796031, 1.914864774", \
                  "0.1018094703, 0.1083546333, 0.1260516217, 0.1657141424, 0.247965701, 0.5516524716, 1.914861394", \
                  "0.1755518135, 0.1868003515, 0.217149323, 0.2837686329, 0.4080486361, 0.6695382716, 1.918800913");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.0183381629, 0.020014982, 0.02520117041, 0.04120323782, 0.09225729988, 0.262316374, 0.8647239883", \
                  "0.02234165911, 0.02402784934, 0.02930100513, 0.04553865504, 0.09685033615, 0.2671312585, 0.8698382141", \
                  "0.03008505204, 0.03249882954, 0.03916566224, 0.05594175515, 0.1075996866, 0.278344574, 0.8817493887", \
                  "0.03917095036, 0.04295020444, 0.05336310345, 0.078140422, 0.1328353414, 0.3043061691, 0.9092664018", \
                  "0.04680197794, 0.05293283419, 0.06949972286, 0.1087525257, 0.1885193143, 0.3647686285, 0.972848382", \
                  "0.04366540143, 0.05363017354, 0.08085840939, 0.1446812925, 0.2720766343, 0.5084461492, 1.120111003", \
                  "0.006071655326, 0.02251212083, 0.06781306224, 0.1744440694, 0.3855624118, 0.7653791532, 1.474569425");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.0124816335, 0.01451143735, 0.02098741517, 0.04176348195, 0.1093111839, 0.3348324449, 1.130570774", \
                  "0.01281162581, 0.01466393571, 0.02095775167, 0.04177134634, 0.1093138674, 0.3348332878, 1.130570988", \
                  "0.01833548305, 0.02025430796, 0.02506129559, 0.04274228503, 0.109328624, 0.334839867, 1.130573106", \
                  "0.02883215119, 0.03127340008, 0.03823024087, 0.05599826784, 0.111891685, 0.334874032, 1.130581458", \
                  "0.04878274451, 0.05253093855, 0.06254692227, 0.08676817938, 0.1413029151, 0.3366510216, 1.130612661", \
                  "0.08500951502, 0.09072483586, 0.1066032618, 0.1426480825, 0.2177452076, 0.3883063811, 1.130673152", \
                  "0.1510140786, 0.1605661226, 0.186199694, 0.243811823, 0.356027231, 0.5756529817, 1.191064947");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.03719873935, 0.0397070843, 0.04753896826, 0.07191591105, 0.1499531764, 0.4138330807, 1.393413677", \
                  "0.04250897678, 0.04504902626, 0.05298405363, 0.07760110064, 0.1559510564, 0.4200941998, 1.39996641", \
                  "0.0562283616, 0.05874278502, 0.06665419943, 0.0913858977, 0.1701459434, 0.4348405429, 1.41543118", \
                  "0.08825642819, 0.0912933059, 0.1000749289, 0.1246000139, 0.2034548371, 0.4690589492, 1.451258909", \
                  "0.1448742316, 0.1497493521, 0.1637558871, 0.1993880118, 0.2821218471, 0.5484427208, 1.534053255", \
                  "0.243188837, 0.2512653069, 0.2745681303, 0.3333652093, 0.4588147223, 0.7344037069, 1.725451922", \
                  "0.417969651, 0.4316762839, 0.4711468897, 0.5714220365, 0.7831308332, 1.173691467, 2.170753621");
        }
        rise_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02782781202, 0.03106750046, 0.04141357475, 0.07469164368, 0.1837151691, 0.5546506343, 1.928961922", \
                  "0.02784012338, 0.03108352268, 0.0414196435, 0.07469552152, 0.1837168545, 0.5546512428, 1.92896161", \
                  "0.02824017973, 0.03127946869, 0.04145330529, 0.07472216243, 0.1837232315, 0.5546543794, 1.928962446", \
                  "0.03845586582, 0.04075906022, 0.0486400315, 0.07715870809, 0.1837744771, 0.5546716602, 1.928965811", \
                  "0.06286723597, 0.06646447405, 0.07689915403, 0.102662241, 0.190797181, 0.5547202641, 1.928980938", \
                  "0.107202985, 0.1130598908, 0.1292764927, 0.1678557741, 0.2506828461, 0.5618827401, 1.928977437", \
                  "0.1845952988, 0.194703334, 0.2223350644, 0.2858312098, 0.4095002823, 0.6747954141, 1.93267042");
        }
        cell_fall ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.02395144625, 0.02558715313, 0.03068114913, 0.04657705315, 0.09760069544, 0.2677339763, 0.8703697229", \
                  "0.02826443583, 0.02994347909, 0.0351514659, 0.05126741428, 0.1025325539, 0.2729222349, 0.875960278", \
                  "0.0364145967, 0.03839401886, 0.04425316986, 0.06074903537, 0.1124582654, 0.2834216887, 0.8874169556", \
                  "0.04819029125, 0.05103253958, 0.05917195818, 0.08017023404, 0.1343431624, 0.3065075515, 0.9125119631", \
                  "0.06142220207, 0.06607711647, 0.07914775611, 0.1111052395, 0.1813224023, 0.3592727307, 0.9699066155", \
                  "0.06801308107, 0.07603763674, 0.09836282816, 0.1516646913, 0.2604345989, 0.479699228, 1.101573467", \
                  "0.04522201117, 0.05953234388, 0.09912786555, 0.1924087288, 0.3763449487, 0.7091973564, 1.410818337");
        }
        fall_transition ("del_1_7_7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00159662, 0.00509839, 0.0162804, 0.0519871, 0.166007, 0.5301");
          values ("0.01252755691, 0.01454315925, 0.02099938763, 0.04176457361, 0.1093109327, 0.3348324608, 1.130570763", \
                  "0.01260951043, 0.01459401852, 0.02102076533, 0.04177352117, 0.1093147155, 0.334833375, 1.130571107", \
                  "0.01536363718, 0.01706160585, 0.02267410418, 0.04216398607, 0.1093283838, 0.3348399176, 1.130572922", \
                  "0.02319416411, 0.02522984672, 0.03133742261, 0.04935109444, 0.1108279838, 0.3348731737, 1.13058333", \
                  "0.03999657203, 0.04264619003, 0.0505143345, 0.07132690487, 0.1282399224, 0.33630431, 1.130613886", \
                  "0.07257966268, 0.07646350062, 0.08771401149, 0.1160101487, 0.182107905, 0.3674729542, 1.130743196", \
                  "0.1375567807, 0.1433223951, 0.159875957, 0.2012831145, 0.2911263517, 0.494381126, 1.169365523");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    pin ("A") {
      direction : input;
      capacitance : 0.007240973545;
      rise_capacitance : 0.007241918463;
      fall_capacitance : 0.007240028627;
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
          values ("0.05861799695, 0.06127649567, 0.07226177453, 0.117314746, 0.3270695174, 1.482212862, 11.12825014", \
                  "0.06543964407, 0.06809713731, 0.07906503916, 0.1240321248, 0.3338657223, 1.489032352, 11.13507092", \
                  "0.08518934428, 0.08782028508, 0.09864998564, 0.1432626712, 0.3532989041, 1.508803403, 11.15500985", \
                  "0.1258795482, 0.128769907, 0.1402807928, 0.1852183943, 0.3952795171, 1.551440376, 11.19875449", \
                  "0.1851728782, 0.1889086991, 0.2028439172, 0.2496024876, 0.4593758877, 1.616111326, 11.26542666", \
                  "0.2552346995, 0.2613243552, 0.2806057222, 0.3360953815, 0.5447332119, 1.70216053, 11.35479614", \
                  "0.3017573626, 0.3113885963, 0.3465704151, 0.4219329134, 0.6397599792, 1.793548083, 11.45465173");
        }
        rise_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01673641885, 0.01928576029, 0.03111956118, 0.08925509476, 0.3819336687, 2.002405047, 15.48853488", \
                  "0.01677914133, 0.0193240947, 0.03113990002, 0.08926080671, 0.3819351004, 2.002405305, 15.48853501", \
                  "0.01709137611, 0.01960270081, 0.03134260731, 0.08930348974, 0.3819488073, 2.002412046, 15.48854172", \
                  "0.02114541601, 0.02340583452, 0.03457769728, 0.09048131017, 0.3820086209, 2.002441933, 15.48856529", \
                  "0.03213454261, 0.03447873949, 0.04430416445, 0.09480137908, 0.3831574624, 2.002464057, 15.48859221", \
                  "0.05494344977, 0.0578457235, 0.06935451494, 0.1119657123, 0.3852684191, 2.003722386, 15.48863594", \
                  "0.1007842138, 0.10548099, 0.1224947107, 0.1706196573, 0.4000682857, 2.006632856, 15.49006222");
        }
        cell_fall ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.09383614494, 0.09627809185, 0.1051893226, 0.1312015464, 0.2149546301, 0.5939329679, 2.752595525", \
                  "0.1014593925, 0.1038938663, 0.1128249313, 0.1388131845, 0.2226062974, 0.6017469275, 2.760210244", \
                  "0.1251588732, 0.1275857075, 0.1364795585, 0.1623996003, 0.2462812465, 0.6258825607, 2.783876784", \
                  "0.1953039866, 0.1977717255, 0.2067324499, 0.2327728298, 0.31696465, 0.6975369317, 2.854918495", \
                  "0.3530482139, 0.3565029603, 0.3688914602, 0.4014797684, 0.4901560382, 0.8713539883, 3.027820052", \
                  "0.6714620606, 0.6765759753, 0.6952850348, 0.7443437791, 0.8474346039, 1.229646311, 3.384838486", \
                  "1.351134363, 1.358802982, 1.387182379, 1.465805674, 1.610157578, 2.001030087, 4.143393769");
        }
        fall_transition ("del_1_7_7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5");
          values ("0.01875971735, 0.02012700917, 0.0255004258, 0.04612313909, 0.1403627621, 0.6377008969, 3.482176496", \
                  "0.01878271849, 0.02014706197, 0.02552915118, 0.04614214385, 0.1403602976, 0.6377016281, 3.482176699", \
                  "0.01889459098, 0.02029662189, 0.02568410512, 0.04634864048, 0.1403935506, 0.6377095939, 3.482178871", \
                  "0.01991434833, 0.02122978354, 0.02655350089, 0.04707770836, 0.1407913136, 0.6377931406, 3.48221642", \
                  "0.03306810524, 0.03461746794, 0.0405593551, 0.05965022698, 0.1463900191, 0.6379604136, 3.482287778", \
                  "0.05952475077, 0.06167638334, 0.06941587948, 0.09185737145, 0.168343897, 0.6421935869, 3.482465073", \
                  "0.1137360696, 0.1164022515, 0.1268535664, 0.1571409843, 0.2377382781, 0.6560757252, 3.486937029");
        }
      }
    }
  }
}
