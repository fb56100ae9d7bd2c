/* written by odspreadbench (lib --corner tt_025C_1v80 --out lib) from its own ngspice 45 runs */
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
  capacitance : 0.002142425;
  rise_capacitance : 0.002142739;
  fall_capacitance : 0.002142111;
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
    cell_rise ("nldm_10x11") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.013167690, 0.018411700, 0.031567910, 0.065009850, 0.152809500, 0.241514600, 0.386345800, 0.490272900, 0.623019300, 0.792893900, 1.010184000", \
        "0.018174080, 0.023240150, 0.036129620, 0.069705130, 0.157753400, 0.246584000, 0.391539600, 0.495443200, 0.628240500, 0.797961700, 1.014862000", \
        "0.024969310, 0.033147430, 0.047859440, 0.081089310, 0.169260400, 0.258211300, 0.403309000, 0.507299100, 0.640183500, 0.810004800, 1.027023000", \
        "0.033877090, 0.046556120, 0.069745940, 0.108726600, 0.196366300, 0.285291900, 0.430455100, 0.534498000, 0.667454400, 0.837366200, 1.054515000", \
        "0.039569580, 0.054882860, 0.083703010, 0.132419000, 0.221667400, 0.310397500, 0.455472900, 0.559504500, 0.692460800, 0.862388600, 1.079566000", \
        "0.046674850, 0.064780850, 0.099959070, 0.160859100, 0.260649100, 0.348943700, 0.493738700, 0.597685400, 0.730581200, 0.900479600, 1.117644000", \
        "0.055780340, 0.076943890, 0.119007900, 0.194445200, 0.317854500, 0.408181800, 0.552372200, 0.656092400, 0.788812900, 0.958583700, 1.175652000", \
        "0.067677730, 0.092286340, 0.141836300, 0.233720200, 0.387956400, 0.496770600, 0.642333400, 0.745587200, 0.877911200, 1.047359000, 1.264175000", \
        "0.083584230, 0.112026600, 0.169948200, 0.279815900, 0.471096600, 0.607301500, 0.778810800, 0.882856900, 1.014461000, 1.183238000, 1.399484000", \
        "0.105445900, 0.137961200, 0.205345900, 0.334932700, 0.568597100, 0.738692300, 0.953276700, 1.080459000, 1.223343000, 1.391475000, 1.606661000");
    }
    rise_transition ("nldm_10x11") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.008651254, 0.015491430, 0.033723190, 0.082368910, 0.212242700, 0.343892200, 0.559034200, 0.713342100, 0.910593900, 1.162739000, 1.485070000", \
        "0.010855500, 0.016195320, 0.033723530, 0.082369170, 0.212240800, 0.343897400, 0.559033200, 0.713332400, 0.910574600, 1.162732000, 1.485044000", \
        "0.017918940, 0.023880540, 0.036920180, 0.082368860, 0.212243000, 0.343897900, 0.559035700, 0.713332900, 0.910593600, 1.162727000, 1.485074000", \
        "0.028523740, 0.037798390, 0.054348890, 0.090168710, 0.212242200, 0.343892200, 0.559030600, 0.713329100, 0.910590800, 1.162749000, 1.485075000", \
        "0.036053190, 0.047729780, 0.068451320, 0.104272700, 0.214999500, 0.343897000, 0.559034200, 0.713335300, 0.910591700, 1.162736000, 1.485081000", \
        "0.045940580, 0.060169840, 0.086463640, 0.129583700, 0.227792500, 0.347085100, 0.559034000, 0.713339300, 0.910580300, 1.162751000, 1.485076000", \
        "0.059568600, 0.076224370, 0.108956400, 0.163342600, 0.258016400, 0.364844300, 0.562370400, 0.713382000, 0.910585900, 1.162742000, 1.485069000", \
        "0.079012310, 0.097903990, 0.137227100, 0.206245100, 0.315284600, 0.408584800, 0.586504200, 0.726188600, 0.913608700, 1.162736000, 1.485074000", \
        "0.107437300, 0.128316500, 0.173966700, 0.259793800, 0.397033500, 0.493496900, 0.649283300, 0.774424200, 0.945634300, 1.177220000, 1.487193000", \
        "0.149819300, 0.172148300, 0.223731900, 0.326950100, 0.501332100, 0.620969500, 0.774385000, 0.883602500, 1.034997000, 1.243765000, 1.528443000");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000166396, 0.000258493, 0.000480151, 0.001051523, 0.002555582, 0.004075178, 0.006555669, 0.008334932, 0.010609935, 0.013522984, 0.017240661", \
        "0.000251356, 0.000283252, 0.000511178, 0.001087075, 0.002595872, 0.004117696, 0.006601555, 0.008380555, 0.010656984, 0.013562330, 0.017278256", \
        "0.000518857, 0.000535253, 0.000588214, 0.001170894, 0.002687856, 0.004213290, 0.006700283, 0.008481783, 0.010759186, 0.013668751, 0.017384930", \
        "0.001336541, 0.001226900, 0.001216242, 0.001373567, 0.002897327, 0.004429768, 0.006922778, 0.008707758, 0.010987013, 0.013899296, 0.017621234", \
        "0.002316078, 0.002010929, 0.001840253, 0.001912200, 0.003088395, 0.004624911, 0.007123581, 0.008910608, 0.011192380, 0.014107378, 0.017830186", \
        "0.004008138, 0.003437338, 0.002911570, 0.002807959, 0.003386925, 0.004919761, 0.007424093, 0.009214958, 0.011500575, 0.014419050, 0.018145471", \
        "0.006762911, 0.005914607, 0.004827511, 0.004262666, 0.004442225, 0.005376128, 0.007876562, 0.009671248, 0.011962048, 0.014885172, 0.018617150", \
        "0.011109018, 0.009992422, 0.008233743, 0.006738316, 0.006504620, 0.006788937, 0.008571252, 0.010361265, 0.012654110, 0.015583277, 0.019321960", \
        "0.017869858, 0.016474276, 0.014031615, 0.011119207, 0.009819181, 0.009910096, 0.010389967, 0.011440116, 0.013711070, 0.016635758, 0.020379447", \
        "0.028319751, 0.026610298, 0.023478514, 0.018869257, 0.015382506, 0.014897644, 0.015109658, 0.015438166, 0.015919896, 0.018265661, 0.021984268");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000110898, 0.000222587, 0.000520712, 0.001316939, 0.003443146, 0.005598508, 0.009120782, 0.011647177, 0.014877042, 0.019004590, 0.024281799", \
        "0.000022232, 0.000151429, 0.000520686, 0.001316864, 0.003442985, 0.005598947, 0.009120398, 0.011646763, 0.014876312, 0.019004780, 0.024282269", \
        "0.000115720, 0.000060668, 0.000337015, 0.001316887, 0.003443216, 0.005598483, 0.009120486, 0.011647409, 0.014876083, 0.019005582, 0.024283379", \
        "0.000606254, 0.000528456, 0.000340050, 0.000898860, 0.003442833, 0.005598839, 0.009120892, 0.011647485, 0.014876177, 0.019004423, 0.024282356", \
        "0.000909126, 0.000999005, 0.000754603, 0.000646555, 0.003085251, 0.005598539, 0.009120797, 0.011647063, 0.014876456, 0.019004247, 0.024282264", \
        "0.001120847, 0.001523172, 0.001498420, 0.000932158, 0.002535454, 0.005116037, 0.009120729, 0.011647174, 0.014876424, 0.019005298, 0.024283198", \
        "0.001223263, 0.001952218, 0.002513169, 0.001922994, 0.001907608, 0.004279511, 0.008498492, 0.011537371, 0.014877258, 0.019004518, 0.024281441", \
        "0.001227963, 0.002217782, 0.003582249, 0.003635675, 0.002195711, 0.003262040, 0.007222168, 0.010243203, 0.014125376, 0.018997145, 0.024282816", \
        "0.001116351, 0.002322543, 0.004450141, 0.005989030, 0.004389452, 0.003303674, 0.005578879, 0.008373034, 0.012179126, 0.017123728, 0.023468855", \
        "0.000841385, 0.002233075, 0.004996719, 0.008556512, 0.008309259, 0.006501572, 0.005143622, 0.006474221, 0.009562781, 0.014243632, 0.020499907");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000181654, 0.000282758, 0.000527596, 0.001157301, 0.002814549, 0.004488846, 0.007222332, 0.009182318, 0.011689067, 0.014899297, 0.018995583", \
        "0.000272355, 0.000310613, 0.000560969, 0.001195416, 0.002857732, 0.004534562, 0.007271430, 0.009231559, 0.011740009, 0.014941815, 0.019035986", \
        "0.000555634, 0.000577676, 0.000644765, 0.001285996, 0.002956601, 0.004637212, 0.007377295, 0.009340283, 0.011849530, 0.015055804, 0.019150376", \
        "0.001373647, 0.001290050, 0.001305704, 0.001504140, 0.003182871, 0.004870567, 0.007616752, 0.009583190, 0.012094457, 0.015303224, 0.019403822", \
        "0.002331570, 0.002068665, 0.001951314, 0.002061122, 0.003389224, 0.005081389, 0.007833238, 0.009801795, 0.012315484, 0.015526834, 0.019628570", \
        "0.003961014, 0.003466959, 0.003029733, 0.003007356, 0.003708842, 0.005399615, 0.008157808, 0.010130196, 0.012647860, 0.015862704, 0.019968099", \
        "0.006576494, 0.005862598, 0.004923524, 0.004509902, 0.004786910, 0.005888519, 0.008646190, 0.010623105, 0.013145909, 0.016365683, 0.020476307", \
        "0.010667180, 0.009751218, 0.008251795, 0.007002313, 0.006969713, 0.007317403, 0.009391320, 0.011366204, 0.013892961, 0.017119400, 0.021237316", \
        "0.016994087, 0.015868806, 0.013840630, 0.011335947, 0.010407988, 0.010626684, 0.011202409, 0.012517039, 0.015027463, 0.018253555, 0.022378578", \
        "0.026748842, 0.025380672, 0.022832581, 0.018915721, 0.016037071, 0.015816436, 0.016215590, 0.016618489, 0.017177095, 0.019995392, 0.024103546");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000122875, 0.000246209, 0.000575415, 0.001454758, 0.003802815, 0.006183284, 0.010073072, 0.012863080, 0.016430084, 0.020988873, 0.026817014", \
        "0.000019157, 0.000170987, 0.000575425, 0.001454637, 0.003802730, 0.006183406, 0.010072737, 0.012863010, 0.016429738, 0.020989035, 0.026816969", \
        "0.000097660, 0.000046754, 0.000380680, 0.001454687, 0.003802905, 0.006183176, 0.010072786, 0.012863191, 0.016429293, 0.020988925, 0.026817016", \
        "0.000609303, 0.000489327, 0.000305071, 0.001009667, 0.003802647, 0.006183329, 0.010073023, 0.012862981, 0.016429384, 0.020988518, 0.026816198", \
        "0.001007771, 0.001003703, 0.000689206, 0.000696291, 0.003436785, 0.006182969, 0.010072935, 0.012863222, 0.016429606, 0.020988384, 0.026816953", \
        "0.001356384, 0.001661953, 0.001455785, 0.000848625, 0.002838674, 0.005694292, 0.010073059, 0.012863135, 0.016429747, 0.020988450, 0.026816869", \
        "0.001595617, 0.002306621, 0.002612778, 0.001788843, 0.002088053, 0.004785678, 0.009453181, 0.012800097, 0.016430031, 0.020988240, 0.026816357", \
        "0.001715256, 0.002813678, 0.004000972, 0.003564679, 0.002018324, 0.003598651, 0.008071054, 0.011412401, 0.015702295, 0.020986897, 0.026817260", \
        "0.001691699, 0.003137537, 0.005334571, 0.006236573, 0.004086748, 0.003099081, 0.006197853, 0.009366284, 0.013595324, 0.019064041, 0.026068687", \
        "0.001451361, 0.003242121, 0.006396533, 0.009518600, 0.008092748, 0.006038534, 0.004995052, 0.006974620, 0.010662476, 0.015926885, 0.022869633");
    }
    cell_fall ("nldm_10x11") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.010194710, 0.013289240, 0.020897410, 0.040287130, 0.091433970, 0.143147800, 0.227656800, 0.288184000, 0.365848500, 0.464978100, 0.591718600", \
        "0.013761490, 0.017776150, 0.025570600, 0.045096120, 0.096357630, 0.148148400, 0.232691700, 0.293294700, 0.370743300, 0.469762900, 0.596439900", \
        "0.017904640, 0.024226340, 0.035772840, 0.056362040, 0.107716500, 0.159559800, 0.244177300, 0.304837100, 0.382356700, 0.481416100, 0.608017800", \
        "0.021999560, 0.031742720, 0.049786700, 0.080399850, 0.134134200, 0.185959900, 0.270597000, 0.331279600, 0.408831200, 0.507957800, 0.634644400", \
        "0.023525730, 0.035523380, 0.057867230, 0.096107460, 0.158588200, 0.210286000, 0.294857900, 0.355524500, 0.433069600, 0.532198600, 0.658904600", \
        "0.024109120, 0.038841050, 0.066356500, 0.113909000, 0.191818900, 0.247496000, 0.331857200, 0.392459200, 0.469961600, 0.569057500, 0.695747800", \
        "0.022972860, 0.040986830, 0.074753260, 0.133537400, 0.230664900, 0.299646500, 0.388409700, 0.448829000, 0.526189800, 0.625181000, 0.751792100", \
        "0.018952450, 0.040812590, 0.082109390, 0.154414500, 0.275121100, 0.361100400, 0.469989800, 0.534958300, 0.612068100, 0.710787100, 0.837191500", \
        "0.010301040, 0.036538640, 0.086783850, 0.175422000, 0.324673700, 0.431742500, 0.567366700, 0.648125100, 0.739025700, 0.841638200, 0.967549200", \
        "-0.005552017, 0.025468160, 0.086139220, 0.194417900, 0.378101200, 0.510897900, 0.679783300, 0.780372800, 0.893481500, 1.020691000, 1.163867000");
    }
    fall_transition ("nldm_10x11") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.004368871, 0.007873091, 0.017295770, 0.042453730, 0.109633400, 0.177736200, 0.289023800, 0.368843000, 0.470880000, 0.601335000, 0.768074600", \
        "0.006770512, 0.009404749, 0.017517970, 0.042454870, 0.109637500, 0.177742700, 0.289022900, 0.368854700, 0.470895600, 0.601333400, 0.768065900", \
        "0.011309960, 0.015387370, 0.022941620, 0.043579620, 0.109633900, 0.177741800, 0.289027900, 0.368857000, 0.470873700, 0.601337000, 0.768049400", \
        "0.019520240, 0.025770460, 0.037132740, 0.056936650, 0.112139600, 0.177739200, 0.289032300, 0.368851500, 0.470886600, 0.601306000, 0.768054000", \
        "0.026060230, 0.033662970, 0.047641000, 0.071739950, 0.121203700, 0.180997200, 0.289034100, 0.368855600, 0.470889400, 0.601336700, 0.768030400", \
        "0.035250480, 0.044432160, 0.061452580, 0.091027650, 0.141723800, 0.193986600, 0.292967200, 0.369445600, 0.470875500, 0.601305900, 0.768056200", \
        "0.048316660, 0.059332270, 0.079917640, 0.116129000, 0.177196200, 0.224020100, 0.311203400, 0.380915000, 0.475248900, 0.601652000, 0.768052200", \
        "0.067114660, 0.080192320, 0.105039800, 0.149022900, 0.223848000, 0.278406700, 0.354826900, 0.415731900, 0.500417600, 0.616118200, 0.772379900", \
        "0.094608590, 0.109768700, 0.139650800, 0.192856400, 0.284447700, 0.351133300, 0.437438900, 0.490856400, 0.563227900, 0.665198700, 0.806319200", \
        "0.135650000, 0.152402400, 0.187920200, 0.252273100, 0.363595000, 0.445515600, 0.550847700, 0.614571500, 0.687307900, 0.774377400, 0.896151800");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000354907, 0.000491922, 0.000810339, 0.001602505, 0.003683846, 0.005780522, 0.009225573, 0.011685220, 0.014851825, 0.018886834, 0.024044820", \
        "0.000734068, 0.000764390, 0.000969867, 0.001777323, 0.003867893, 0.005976258, 0.009417791, 0.011884091, 0.015053920, 0.019079136, 0.024220710", \
        "0.001592622, 0.001649996, 0.001724378, 0.002173205, 0.004284429, 0.006399131, 0.009845593, 0.012315112, 0.015470622, 0.019496933, 0.024653672", \
        "0.003339405, 0.003519021, 0.003740921, 0.003946956, 0.005225834, 0.007359192, 0.010818926, 0.013293957, 0.016454095, 0.020491324, 0.025649169", \
        "0.004824068, 0.005089510, 0.005468224, 0.005825777, 0.006182794, 0.008223767, 0.011699585, 0.014180572, 0.017346291, 0.021387592, 0.026550292", \
        "0.006991735, 0.007363659, 0.007938806, 0.008576619, 0.009104778, 0.009567977, 0.013020073, 0.015513079, 0.018688270, 0.022738595, 0.027907771", \
        "0.010168880, 0.010686644, 0.011503084, 0.012548520, 0.013453564, 0.013855175, 0.015001058, 0.017508318, 0.020702576, 0.024769258, 0.029951961", \
        "0.014852120, 0.015566006, 0.016696493, 0.018251058, 0.019835323, 0.020480547, 0.021101255, 0.021358436, 0.023716275, 0.027812402, 0.033021973", \
        "0.021794905, 0.022761389, 0.024307719, 0.026494392, 0.029084270, 0.030217888, 0.031200190, 0.031672676, 0.032140530, 0.032849606, 0.037615061", \
        "0.032120324, 0.033409898, 0.035502220, 0.038512155, 0.042385080, 0.044357990, 0.046062727, 0.046821121, 0.047549308, 0.048273426, 0.048927535");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000101168, 0.000304249, 0.000688783, 0.001715864, 0.004458710, 0.007238674, 0.011781897, 0.015040601, 0.019206470, 0.024536867, 0.031344152", \
        "0.000028281, 0.000046695, 0.000547855, 0.001715873, 0.004458816, 0.007239448, 0.011782634, 0.015043297, 0.019210426, 0.024535820, 0.031344234", \
        "0.000058075, 0.000063567, 0.000056491, 0.001326659, 0.004458830, 0.007239422, 0.011783430, 0.015042359, 0.019208558, 0.024534596, 0.031340920", \
        "0.000084822, 0.000157914, 0.000197948, 0.000241375, 0.003592357, 0.007118827, 0.011783555, 0.015042167, 0.019207686, 0.024534421, 0.031340687", \
        "0.000055826, 0.000176737, 0.000309808, 0.000369956, 0.002509333, 0.006003176, 0.011700111, 0.015043476, 0.019209311, 0.024534104, 0.031342530", \
        "0.000025928, 0.000151991, 0.000410407, 0.000555525, 0.000996877, 0.004366914, 0.010065409, 0.014194390, 0.019178455, 0.024533115, 0.031341538", \
        "0.000080040, 0.000097200, 0.000440294, 0.000827506, 0.000973312, 0.002024222, 0.007587398, 0.011665871, 0.016894081, 0.023673736, 0.031340594", \
        "0.000248500, 0.000063450, 0.000390724, 0.001074799, 0.001415326, 0.001538354, 0.003988819, 0.007952741, 0.013131912, 0.019796992, 0.028352934", \
        "0.000597435, 0.000188113, 0.000278137, 0.001170570, 0.002080179, 0.002213796, 0.002386349, 0.003022329, 0.007610446, 0.014152165, 0.022624327", \
        "0.001234694, 0.000564658, 0.000167772, 0.001085011, 0.002755661, 0.003250674, 0.003436398, 0.003560915, 0.003589489, 0.006205648, 0.014186249");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000412277, 0.000576373, 0.000958782, 0.001911750, 0.004417380, 0.006944357, 0.011093174, 0.014036649, 0.017863657, 0.022720616, 0.028928485", \
        "0.000805829, 0.000832163, 0.001131027, 0.002101032, 0.004616463, 0.007154127, 0.011293732, 0.014258186, 0.018081491, 0.022922316, 0.029105969", \
        "0.001754431, 0.001811403, 0.001890017, 0.002530475, 0.005068457, 0.007613080, 0.011760672, 0.014733005, 0.018530928, 0.023380229, 0.029573458", \
        "0.003715616, 0.003899756, 0.004114631, 0.004324265, 0.006091505, 0.008655800, 0.012817810, 0.015795782, 0.019599072, 0.024457689, 0.030665248", \
        "0.005371368, 0.005660329, 0.006041989, 0.006391465, 0.007044294, 0.009596182, 0.013774807, 0.016759083, 0.020567901, 0.025431323, 0.031643995", \
        "0.007773727, 0.008196590, 0.008811313, 0.009436149, 0.009972607, 0.011015185, 0.015211284, 0.018207827, 0.022026671, 0.026899108, 0.033118707", \
        "0.011277508, 0.011880300, 0.012795612, 0.013865786, 0.014754723, 0.015173807, 0.017362131, 0.020379211, 0.024217793, 0.029106710, 0.035340765", \
        "0.016416732, 0.017263644, 0.018570878, 0.020250449, 0.021809299, 0.022455998, 0.023107385, 0.023988672, 0.027498025, 0.032417997, 0.038679364", \
        "0.024001799, 0.025166903, 0.026992102, 0.029459073, 0.032105756, 0.033211485, 0.034201153, 0.034693819, 0.035249586, 0.037511020, 0.043679252", \
        "0.035246717, 0.036821236, 0.039329192, 0.042821802, 0.046985878, 0.048937062, 0.050602520, 0.051364096, 0.052109330, 0.052868748, 0.053928740");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000153567, 0.000367451, 0.000831405, 0.002070531, 0.005379684, 0.008734573, 0.014216785, 0.018148831, 0.023175376, 0.029598404, 0.037810183", \
        "0.000028605, 0.000087517, 0.000712755, 0.002070643, 0.005379702, 0.008734124, 0.014216539, 0.018147527, 0.023172421, 0.029596789, 0.037810087", \
        "0.000059475, 0.000067784, 0.000114820, 0.001703057, 0.005379752, 0.008734344, 0.014215819, 0.018148081, 0.023173630, 0.029597449, 0.037815059", \
        "0.000113310, 0.000173479, 0.000204349, 0.000415671, 0.004564988, 0.008684552, 0.014216590, 0.018147405, 0.023173522, 0.029598528, 0.037811622", \
        "0.000096733, 0.000224295, 0.000325370, 0.000394946, 0.003360401, 0.007591270, 0.014186963, 0.018147485, 0.023174145, 0.029598980, 0.037812872", \
        "0.000058407, 0.000231796, 0.000472277, 0.000576369, 0.001588819, 0.005774657, 0.012674389, 0.017586274, 0.023166065, 0.029599650, 0.037812238", \
        "0.000131999, 0.000187619, 0.000577794, 0.000879276, 0.001039833, 0.003080819, 0.009927592, 0.014867304, 0.021189322, 0.029111530, 0.037812574", \
        "0.000350725, 0.000140120, 0.000600800, 0.001240579, 0.001476033, 0.001664210, 0.005831765, 0.010730938, 0.017025086, 0.025094043, 0.035424390", \
        "0.000753489, 0.000312183, 0.000522305, 0.001519532, 0.002203341, 0.002317166, 0.002710610, 0.004826768, 0.010800589, 0.018812812, 0.029100187", \
        "0.001442012, 0.000810374, 0.000380499, 0.001621603, 0.003126009, 0.003432734, 0.003606381, 0.003794548, 0.004549586, 0.009580156, 0.019639738");
    }
  }
}
}
