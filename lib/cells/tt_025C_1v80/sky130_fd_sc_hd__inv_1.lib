/* written by odspreadbench (lib) from its own ngspice 45 runs */
cell ("sky130_fd_sc_hd__inv_1") {
area : 3.7536;
pg_pin ("VGND") {
  pg_type : "primary_ground";
  voltage_name : "VGND";
  related_bias_pin : "VNB";
}
pg_pin ("VNB") {
  pg_type : "pwell";
  voltage_name : "VNB";
  physical_connection : "device_layer";
}
pg_pin ("VPB") {
  pg_type : "nwell";
  voltage_name : "VPB";
  physical_connection : "device_layer";
}
pg_pin ("VPWR") {
  pg_type : "primary_power";
  voltage_name : "VPWR";
  related_bias_pin : "VPB";
}
pin ("A") {
  direction : "input";
  capacitance : 0.002149014;
  rise_capacitance : 0.002157489;
  fall_capacitance : 0.002140539;
  max_transition : 1.500000000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
}
pin ("Y") {
  direction : "output";
  function : "(!A)";
  max_capacitance : 0.181284000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
  timing () {
    related_pin : "A";
    timing_sense : "negative_unate";
    timing_type : "combinational";
    cell_rise ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.013167720, 0.018411550, 0.031567620, 0.065013720, 0.152839000, 0.386517900, 1.010109000", \
        "0.018176070, 0.023243130, 0.036128350, 0.069704600, 0.157765900, 0.391635500, 1.015344000", \
        "0.024960710, 0.033139450, 0.047862260, 0.081086120, 0.169259000, 0.403346300, 1.027312000", \
        "0.033873400, 0.046524210, 0.069731520, 0.108732600, 0.196354300, 0.430458600, 1.054631000", \
        "0.039532000, 0.054836630, 0.083662480, 0.132392200, 0.221660700, 0.455463000, 1.079640000", \
        "0.046621920, 0.064813260, 0.099964440, 0.160823900, 0.260674700, 0.493724900, 1.117679000", \
        "0.055681850, 0.076899050, 0.118968400, 0.194334400, 0.317811200, 0.552370100, 1.175646000", \
        "0.067900200, 0.092305240, 0.141712500, 0.233653500, 0.387859800, 0.642349100, 1.264125000", \
        "0.083438640, 0.112019500, 0.169693100, 0.279620200, 0.471022100, 0.778711600, 1.399462000", \
        "0.105836200, 0.137710600, 0.205112500, 0.334830300, 0.568165800, 0.953039700, 1.606667000");
    }
    rise_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.008651164, 0.015492460, 0.033723060, 0.082368080, 0.212239600, 0.559025200, 1.485058000", \
        "0.010874220, 0.016215480, 0.033725620, 0.082367720, 0.212239600, 0.559028000, 1.485053000", \
        "0.018042720, 0.023917830, 0.036957190, 0.082375290, 0.212242800, 0.559028200, 1.485061000", \
        "0.028868700, 0.038041940, 0.054566360, 0.090272520, 0.212245300, 0.559028400, 1.485060000", \
        "0.036546640, 0.048362050, 0.068905570, 0.104450300, 0.215050000, 0.559028100, 1.485054000", \
        "0.047320850, 0.061203680, 0.087076270, 0.130067300, 0.227962600, 0.559035700, 1.485068000", \
        "0.061590590, 0.077707090, 0.109715700, 0.164312000, 0.258467000, 0.562490900, 1.485088000", \
        "0.083113830, 0.100227200, 0.138328400, 0.207601800, 0.316117300, 0.586915600, 1.485136000", \
        "0.110247300, 0.133063300, 0.177686200, 0.262127400, 0.399077300, 0.650389700, 1.487522000", \
        "0.158525700, 0.175585200, 0.230416300, 0.330324200, 0.504299200, 0.776192300, 1.529217000");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.000196121, 0.000306346, 0.000567038, 0.001235368, 0.002999717, 0.007700179, 0.020245538", \
        "0.000292643, 0.000332071, 0.000601806, 0.001278750, 0.003048784, 0.007752966, 0.020304666", \
        "0.000579956, 0.000609504, 0.000685424, 0.001373164, 0.003156590, 0.007869157, 0.020423328", \
        "0.001363913, 0.001311484, 0.001370817, 0.001592467, 0.003389847, 0.008127573, 0.020695334", \
        "0.003810438, 0.003447173, 0.003113977, 0.003151400, 0.003928164, 0.008700717, 0.021305709", \
        "0.010632872, 0.009555383, 0.008050424, 0.007105848, 0.007358594, 0.009952854, 0.022631466", \
        "0.026530933, 0.024652604, 0.022172328, 0.018617085, 0.016247854, 0.017146230, 0.025572697");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.000128324, 0.000261333, 0.000611371, 0.001547338, 0.004045164, 0.010714001, 0.028531882", \
        "0.000022617, 0.000183262, 0.000611248, 0.001545885, 0.004045172, 0.010716706, 0.028524334", \
        "0.000136363, 0.000058866, 0.000398025, 0.001546239, 0.004046351, 0.010716938, 0.028532473", \
        "0.000647412, 0.000573458, 0.000423388, 0.001078797, 0.004032846, 0.010713605, 0.028531289", \
        "0.001477529, 0.001792962, 0.001664809, 0.001149875, 0.002957175, 0.010694253, 0.028534480", \
        "0.002721890, 0.002558993, 0.003415168, 0.004083704, 0.002562191, 0.008521802, 0.028548310", \
        "0.002396220, 0.000251887, 0.006936781, 0.008886569, 0.009466708, 0.006185045, 0.024138165");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.000151739, 0.000234846, 0.000440693, 0.000973553, 0.002371106, 0.006084283, 0.015989380", \
        "0.000231065, 0.000260341, 0.000470072, 0.001003697, 0.002405054, 0.006122169, 0.016028624", \
        "0.000499235, 0.000502029, 0.000549965, 0.001083232, 0.002487958, 0.006209170, 0.016124604", \
        "0.001342513, 0.001213991, 0.001145755, 0.001283858, 0.002689632, 0.006412305, 0.016331740", \
        "0.004150383, 0.003466640, 0.002840507, 0.002649961, 0.003157984, 0.006878779, 0.016808723", \
        "0.011148342, 0.010206379, 0.008496784, 0.006611599, 0.006168790, 0.008012980, 0.017926906", \
        "0.028524955, 0.027407091, 0.024206852, 0.019303110, 0.015259469, 0.014284512, 0.020514522");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.000105094, 0.000207447, 0.000484761, 0.001224340, 0.003200813, 0.008480024, 0.022568663", \
        "0.000023444, 0.000140032, 0.000484925, 0.001225708, 0.003200932, 0.008477525, 0.022575122", \
        "0.000073674, 0.000047265, 0.000323168, 0.001224719, 0.003199692, 0.008477408, 0.022568333", \
        "0.000561781, 0.000457950, 0.000240901, 0.000831981, 0.003210076, 0.008480126, 0.022569288", \
        "0.000845804, 0.001244493, 0.001263230, 0.000683632, 0.002374621, 0.008495624, 0.022565752", \
        "0.000574229, 0.002494283, 0.004031772, 0.003094195, 0.001594875, 0.006789012, 0.022549833", \
        "0.000099676, 0.006773686, 0.004257376, 0.008587553, 0.006827883, 0.004201159, 0.019293504");
    }
    cell_fall ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.010194570, 0.013289320, 0.020897200, 0.040291020, 0.091461600, 0.227770700, 0.591749100", \
        "0.013756810, 0.017775350, 0.025569250, 0.045095990, 0.096369390, 0.232779100, 0.596679800", \
        "0.017879850, 0.024204990, 0.035758510, 0.056357470, 0.107715800, 0.244214400, 0.608279700", \
        "0.021943310, 0.031679400, 0.049742240, 0.080368910, 0.134126100, 0.270601700, 0.634755700", \
        "0.023408630, 0.035432890, 0.057813510, 0.096077730, 0.158574900, 0.294849400, 0.658972400", \
        "0.023942290, 0.038634350, 0.066295460, 0.113871900, 0.191731900, 0.331840900, 0.695773800", \
        "0.022886640, 0.040813680, 0.074649130, 0.133317500, 0.230540300, 0.388389200, 0.751781700", \
        "0.018841800, 0.040814020, 0.081600440, 0.154133400, 0.274837700, 0.469859100, 0.837150100", \
        "0.010218440, 0.036387870, 0.086456670, 0.174853500, 0.324405800, 0.567096200, 0.967464600", \
        "-0.005655444, 0.025674360, 0.085920830, 0.193572700, 0.377316900, 0.679126800, 1.163500000");
    }
    fall_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.004377734, 0.007877769, 0.017295020, 0.042452670, 0.109627600, 0.289014000, 0.768013800", \
        "0.006819352, 0.009438543, 0.017532830, 0.042455000, 0.109629800, 0.289010300, 0.768027900", \
        "0.011398320, 0.015522580, 0.022984620, 0.043618260, 0.109637900, 0.289010600, 0.768013500", \
        "0.019973710, 0.025924590, 0.037402150, 0.057009560, 0.112219800, 0.289023700, 0.768028500", \
        "0.026814210, 0.034209660, 0.048006920, 0.072021730, 0.121367200, 0.289061600, 0.768025500", \
        "0.036278750, 0.045608290, 0.061998030, 0.091681030, 0.141992900, 0.293082400, 0.768048400", \
        "0.050907740, 0.060722940, 0.080916060, 0.117115000, 0.177864600, 0.311459500, 0.768107900", \
        "0.071279600, 0.083694830, 0.107457100, 0.150176200, 0.224855900, 0.355686200, 0.772562600", \
        "0.099631390, 0.115253600, 0.142533500, 0.196112100, 0.285451000, 0.439230000, 0.806780900", \
        "0.144690500, 0.163099500, 0.195736800, 0.257313600, 0.367564700, 0.554104800, 0.897923100");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.000398664, 0.000554702, 0.000915351, 0.001814416, 0.004179826, 0.010482703, 0.027302515", \
        "0.000819663, 0.000853854, 0.001093572, 0.002010137, 0.004384189, 0.010690817, 0.027526782", \
        "0.001769214, 0.001837859, 0.001923506, 0.002450874, 0.004849112, 0.011167358, 0.027998124", \
        "0.003713932, 0.003909475, 0.004177506, 0.004411575, 0.005899831, 0.012253717, 0.029102683", \
        "0.007693991, 0.008105167, 0.008918631, 0.009643925, 0.010157468, 0.014710129, 0.031621985", \
        "0.016396450, 0.017530256, 0.018342155, 0.020358617, 0.022084560, 0.023599719, 0.037333080", \
        "0.034767215, 0.037218998, 0.039742955, 0.042762608, 0.047100896, 0.051282743, 0.054827663");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.000111828, 0.000346660, 0.000781563, 0.001950341, 0.005065194, 0.013392005, 0.035608018", \
        "0.000033449, 0.000060150, 0.000632637, 0.001949339, 0.005067424, 0.013388337, 0.035622456", \
        "0.000023482, 0.000108535, 0.000056435, 0.001528246, 0.005069042, 0.013388437, 0.035607223", \
        "0.000265075, 0.000042886, 0.000259022, 0.000230764, 0.004120673, 0.013391166, 0.035623570", \
        "0.000254531, 0.000741367, 0.000380371, 0.000788733, 0.001176652, 0.011523368, 0.035625983", \
        "0.001810647, 0.001867191, 0.001453436, 0.000994856, 0.001431171, 0.004840692, 0.032343105", \
        "0.001701128, 0.004635236, 0.003791505, 0.002707797, 0.004287476, 0.004661999, 0.016699320");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.000368286, 0.000513488, 0.000853758, 0.001700295, 0.003925326, 0.009853322, 0.025665589", \
        "0.000719786, 0.000743377, 0.001007012, 0.001868242, 0.004101503, 0.010030940, 0.025854800", \
        "0.001576685, 0.001624888, 0.001689811, 0.002251966, 0.004503867, 0.010443402, 0.026268080", \
        "0.003338356, 0.003503169, 0.003683449, 0.003863989, 0.005415249, 0.011384458, 0.027225460", \
        "0.007061768, 0.007435519, 0.007830524, 0.008366821, 0.008914216, 0.013516942, 0.029409396", \
        "0.014837928, 0.015304315, 0.016881959, 0.018156414, 0.019530248, 0.020593034, 0.034362696", \
        "0.032545595, 0.032985880, 0.035068962, 0.038584073, 0.042184448, 0.045337068, 0.048121792");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.067888300, 0.181284000");
      values ("0.000139653, 0.000324897, 0.000738736, 0.001836544, 0.004774042, 0.012610068, 0.033553190", \
        "0.000022617, 0.000078419, 0.000626846, 0.001837468, 0.004771978, 0.012613678, 0.033539212", \
        "0.000119174, 0.000045498, 0.000119105, 0.001499213, 0.004769875, 0.012613100, 0.033554169", \
        "0.000074259, 0.000304368, 0.000145596, 0.000410165, 0.004020578, 0.012609033, 0.033539308", \
        "0.000413873, -0.000027995, 0.000480840, 0.000372305, 0.001467852, 0.011222787, 0.033533029", \
        "0.000104964, -0.000092947, 0.000212128, 0.001348711, 0.001406583, 0.005043081, 0.031399756", \
        "0.002018474, -0.000659477, -0.000127559, 0.000897847, 0.001783235, 0.002518522, 0.017027680");
    }
  }
}
}
