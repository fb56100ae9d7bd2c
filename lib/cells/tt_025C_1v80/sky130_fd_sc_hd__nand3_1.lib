/* written by odspreadbench (lib) from its own ngspice 45 runs */
cell ("sky130_fd_sc_hd__nand3_1") {
area : 5.0048;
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
  capacitance : 0.002140817;
  rise_capacitance : 0.002142494;
  fall_capacitance : 0.002139139;
  max_transition : 1.500000000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
}
pin ("B") {
  direction : "input";
  capacitance : 0.002092919;
  rise_capacitance : 0.002108828;
  fall_capacitance : 0.002077011;
  max_transition : 1.500000000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
}
pin ("C") {
  direction : "input";
  capacitance : 0.002084358;
  rise_capacitance : 0.002088756;
  fall_capacitance : 0.002079961;
  max_transition : 1.500000000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
}
pin ("Y") {
  direction : "output";
  function : "(!((A&B)&C))";
  max_capacitance : 0.146494000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
  timing () {
    related_pin : "A";
    timing_sense : "negative_unate";
    timing_type : "combinational";
    cell_rise ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.016361700, 0.021426240, 0.033510910, 0.062992090, 0.137590300, 0.329061200, 0.822067900", \
        "0.021284580, 0.026103280, 0.038148660, 0.067857700, 0.142682400, 0.334309700, 0.827469900", \
        "0.029807330, 0.036665840, 0.049593230, 0.079225070, 0.154266300, 0.346102900, 0.839463000", \
        "0.040588180, 0.051276050, 0.071616170, 0.106505100, 0.181294100, 0.373252300, 0.866794500", \
        "0.047019430, 0.060139490, 0.085496520, 0.129270200, 0.206454500, 0.398237300, 0.891805800", \
        "0.054422970, 0.070199750, 0.101456000, 0.156242500, 0.245190800, 0.436441800, 0.929841700", \
        "0.062915110, 0.081881950, 0.119683100, 0.187758100, 0.299046300, 0.494908700, 0.987801000", \
        "0.073114470, 0.095196510, 0.140468400, 0.223753400, 0.363219800, 0.584635700, 1.076258000", \
        "0.084519730, 0.111060700, 0.164795200, 0.265331200, 0.438186300, 0.713810200, 1.211468000", \
        "0.097503910, 0.129265100, 0.193043700, 0.313171500, 0.524676100, 0.870057200, 1.418600000");
    }
    rise_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.012380520, 0.018826990, 0.035433140, 0.078213110, 0.188448300, 0.472531200, 1.204653000", \
        "0.013366170, 0.018973490, 0.035434130, 0.078214400, 0.188448600, 0.472530900, 1.204654000", \
        "0.021218250, 0.025415590, 0.037961220, 0.078219890, 0.188449200, 0.472532900, 1.204653000", \
        "0.034519150, 0.041712190, 0.055445590, 0.086341030, 0.188481300, 0.472535300, 1.204650000", \
        "0.044170210, 0.053539520, 0.070469040, 0.101168800, 0.192724600, 0.472534400, 1.204648000", \
        "0.057606680, 0.068726700, 0.089981130, 0.127167900, 0.207724700, 0.472570200, 1.204663000", \
        "0.074935300, 0.088622110, 0.114974300, 0.161410900, 0.241138700, 0.480634500, 1.204689000", \
        "0.098462950, 0.115354500, 0.147665200, 0.206075200, 0.301042500, 0.512264800, 1.204688000", \
        "0.134759500, 0.151508100, 0.191273900, 0.263249800, 0.382176400, 0.585253800, 1.216804000", \
        "0.180915300, 0.205441900, 0.248465900, 0.336499300, 0.486629600, 0.721806900, 1.281108000");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000218565, 0.000312446, 0.000533491, 0.001061914, 0.002389901, 0.005796909, 0.014567264", \
        "0.000244411, 0.000337417, 0.000560471, 0.001097421, 0.002432770, 0.005843440, 0.014623404", \
        "0.000537728, 0.000558965, 0.000632589, 0.001179150, 0.002527240, 0.005946005, 0.014729921", \
        "0.001228577, 0.001214324, 0.001248647, 0.001388437, 0.002734899, 0.006176207, 0.014969287", \
        "0.003378193, 0.003072927, 0.002847915, 0.002864484, 0.003254353, 0.006699356, 0.015512805", \
        "0.009548145, 0.008547784, 0.007475237, 0.006549949, 0.006638787, 0.007901417, 0.016729001", \
        "0.024188318, 0.023494081, 0.021124085, 0.017625845, 0.015165923, 0.015455584, 0.019529208");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000178077, 0.000288034, 0.000570062, 0.001297326, 0.003172979, 0.008005823, 0.020465087", \
        "0.000103864, 0.000240981, 0.000568507, 0.001297403, 0.003173414, 0.008005426, 0.020464477", \
        "0.000098804, 0.000073875, 0.000414319, 0.001296072, 0.003171442, 0.008007587, 0.020463763", \
        "0.000446509, 0.000415052, 0.000266739, 0.000865455, 0.003127563, 0.008004368, 0.020460744", \
        "0.001210461, 0.001303301, 0.001010905, 0.000785272, 0.002183121, 0.007960210, 0.020465026", \
        "0.000607587, 0.002001346, 0.002559424, 0.002540736, 0.001830251, 0.005642009, 0.020417386", \
        "-0.000709346, 0.002180014, 0.003770512, 0.005454191, 0.006015327, 0.004066798, 0.015331249");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000268407, 0.000378825, 0.000635522, 0.001263868, 0.002860856, 0.006969369, 0.017551047", \
        "0.000296914, 0.000410425, 0.000675749, 0.001312421, 0.002914387, 0.007025258, 0.017607821", \
        "0.000632016, 0.000662820, 0.000771937, 0.001418723, 0.003030612, 0.007147051, 0.017734468", \
        "0.001408491, 0.001422143, 0.001481301, 0.001663484, 0.003296482, 0.007420973, 0.018017326", \
        "0.003443849, 0.003344822, 0.003215630, 0.003376090, 0.003889108, 0.008030871, 0.018656595", \
        "0.008725239, 0.008540087, 0.007915464, 0.007490834, 0.007805758, 0.009444045, 0.020098599", \
        "0.022404713, 0.021165258, 0.020083243, 0.018230332, 0.017160030, 0.017885440, 0.023356362");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000215291, 0.000347361, 0.000689065, 0.001569290, 0.003836555, 0.009681280, 0.024738175", \
        "0.000119752, 0.000286503, 0.000690520, 0.001569214, 0.003836279, 0.009681509, 0.024739145", \
        "0.000123992, 0.000089980, 0.000483860, 0.001569898, 0.003838087, 0.009679505, 0.024740051", \
        "0.000528181, 0.000377065, 0.000267296, 0.001053012, 0.003817136, 0.009682000, 0.024743351", \
        "0.001116251, 0.001315221, 0.001329055, 0.000732158, 0.002584876, 0.009669679, 0.024738644", \
        "0.002420165, 0.002099278, 0.003249265, 0.003225573, 0.001800752, 0.007224387, 0.024777580", \
        "0.006431597, 0.002035667, 0.004410589, 0.007835883, 0.007773917, 0.004437438, 0.019191530");
    }
    cell_fall ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.021540060, 0.028230220, 0.044472150, 0.084750260, 0.187331700, 0.451056400, 1.130334000", \
        "0.024753030, 0.031432970, 0.047918580, 0.088569480, 0.191413200, 0.455293100, 1.134718000", \
        "0.032876940, 0.040558650, 0.056942380, 0.097825490, 0.201029300, 0.465152000, 1.144781000", \
        "0.043065380, 0.054459130, 0.077252690, 0.120305400, 0.223608000, 0.488000200, 1.167850000", \
        "0.048510320, 0.062327870, 0.090157760, 0.141119100, 0.244629200, 0.509032600, 1.188973000", \
        "0.054069810, 0.070801390, 0.104369600, 0.166382800, 0.277058200, 0.541163500, 1.221088000", \
        "0.059777720, 0.079580730, 0.119711900, 0.194921000, 0.325968700, 0.590354500, 1.270000000", \
        "0.064437610, 0.088035380, 0.136214100, 0.226540800, 0.385675900, 0.665842300, 1.344586000", \
        "0.068069010, 0.096431950, 0.153065900, 0.260985700, 0.453798600, 0.781027500, 1.458562000", \
        "0.069979720, 0.101780500, 0.169227900, 0.297645800, 0.529247000, 0.926278200, 1.633177000");
    }
    fall_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.018027780, 0.026184320, 0.047009740, 0.100468200, 0.238109200, 0.592760100, 1.506713000", \
        "0.017831810, 0.026014980, 0.046996930, 0.100470700, 0.238109900, 0.592759700, 1.506713000", \
        "0.022926630, 0.029172670, 0.047574220, 0.100466900, 0.238114000, 0.592758500, 1.506712000", \
        "0.032245680, 0.041063130, 0.059913280, 0.104139500, 0.238121100, 0.592764000, 1.506712000", \
        "0.040057340, 0.050620390, 0.071812490, 0.114591500, 0.238979900, 0.592767300, 1.506715000", \
        "0.051736560, 0.063478940, 0.087850380, 0.135466500, 0.248009300, 0.592816200, 1.506714000", \
        "0.067610920, 0.080661780, 0.109002300, 0.164144400, 0.272484500, 0.594393900, 1.506754000", \
        "0.089296050, 0.104595400, 0.138848800, 0.202127200, 0.320720100, 0.612907500, 1.506768000", \
        "0.121911700, 0.139232200, 0.177772500, 0.251903100, 0.389558900, 0.667133500, 1.508140000", \
        "0.171446200, 0.189046900, 0.234933700, 0.319169200, 0.477997800, 0.775383600, 1.543090000");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000694389, 0.000894435, 0.001371991, 0.002553463, 0.005569326, 0.013330171, 0.033318006", \
        "0.000812694, 0.001029294, 0.001519850, 0.002712627, 0.005733962, 0.013497806, 0.033499493", \
        "0.001522925, 0.001560416, 0.001903366, 0.003107583, 0.006134318, 0.013899402, 0.033899751", \
        "0.003270147, 0.003370070, 0.003501292, 0.004060350, 0.007089077, 0.014842990, 0.034837338", \
        "0.006507766, 0.006999435, 0.007477299, 0.007998488, 0.009345478, 0.017075930, 0.037025361", \
        "0.013205010, 0.013928076, 0.015281922, 0.016827980, 0.018302737, 0.022325907, 0.042177740", \
        "0.028758780, 0.028887458, 0.030793034, 0.034216878, 0.038851548, 0.042285851, 0.054362627");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000339056, 0.000524163, 0.001045448, 0.002434254, 0.006034879, 0.015324674, 0.039268373", \
        "0.000288065, 0.000546908, 0.001051071, 0.002434100, 0.006035537, 0.015324127, 0.039268373", \
        "0.000380703, 0.000323877, 0.000848075, 0.002436011, 0.006036462, 0.015322777, 0.039268154", \
        "0.000267114, 0.000239950, 0.000565875, 0.001783409, 0.006029099, 0.015322122, 0.039266882", \
        "0.000467843, 0.000513665, 0.000715590, 0.001201260, 0.004484849, 0.015337707, 0.039257847", \
        "-0.000039389, -0.000247447, 0.001463934, 0.001804326, 0.002766287, 0.011610754, 0.039230160", \
        "0.004509528, 0.001506455, 0.002766281, 0.002430439, 0.002892492, 0.006243231, 0.031934949");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.001000713, 0.001306086, 0.002039666, 0.003859698, 0.008507294, 0.020466082, 0.051276630", \
        "0.001120584, 0.001447071, 0.002199968, 0.004037686, 0.008694053, 0.020657989, 0.051478183", \
        "0.001941141, 0.002009409, 0.002624208, 0.004481598, 0.009149781, 0.021118153, 0.051938871", \
        "0.004074690, 0.004246004, 0.004484403, 0.005562684, 0.010234151, 0.022199140, 0.053015598", \
        "0.008311042, 0.008651367, 0.009430209, 0.010145298, 0.012813353, 0.024744145, 0.055525302", \
        "0.016707775, 0.017530316, 0.019017429, 0.021445631, 0.023403981, 0.030760059, 0.061430798", \
        "0.033575093, 0.035983368, 0.038910763, 0.043535608, 0.049293953, 0.054204108, 0.075287771");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000556475, 0.000857875, 0.001680070, 0.003842254, 0.009435632, 0.023854969, 0.061020391", \
        "0.000506439, 0.000881753, 0.001683618, 0.003842802, 0.009434971, 0.023855571, 0.061020303", \
        "0.000335714, 0.000533428, 0.001443806, 0.003851716, 0.009433982, 0.023856785, 0.061021446", \
        "0.000340114, 0.000585309, 0.000746324, 0.003041285, 0.009445049, 0.023857080, 0.061021387", \
        "0.000332117, 0.000710324, 0.000989718, 0.001596387, 0.007398736, 0.023840591, 0.061029843", \
        "0.001226533, 0.002240198, 0.001239409, 0.002329419, 0.003916105, 0.019601048, 0.061051579", \
        "0.001530692, 0.003923720, 0.001200405, 0.004190861, 0.006770339, 0.010848269, 0.051866688");
    }
  }
  timing () {
    related_pin : "B";
    timing_sense : "negative_unate";
    timing_type : "combinational";
    cell_rise ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.022999020, 0.027783850, 0.039530590, 0.068834750, 0.143401800, 0.334891500, 0.827957800", \
        "0.027542550, 0.032357750, 0.044224200, 0.073711150, 0.148427800, 0.340031800, 0.833186100", \
        "0.038552420, 0.043916800, 0.055666310, 0.085193850, 0.160065600, 0.351813000, 0.845140700", \
        "0.054833830, 0.063199410, 0.080377150, 0.112590800, 0.187260300, 0.379044100, 0.872493400", \
        "0.064805260, 0.075236450, 0.096826800, 0.136695900, 0.212512600, 0.404113100, 0.897541000", \
        "0.076675920, 0.088958650, 0.115721700, 0.165801200, 0.251342600, 0.442405600, 0.935629100", \
        "0.089946040, 0.104796200, 0.137838800, 0.199952200, 0.306567600, 0.501005700, 0.993671900", \
        "0.105311400, 0.123265200, 0.162769400, 0.239776500, 0.373095900, 0.590848200, 1.082251000", \
        "0.124588500, 0.145533300, 0.192928300, 0.285046400, 0.451050200, 0.721193200, 1.217558000", \
        "0.143901200, 0.170561800, 0.228181400, 0.338588300, 0.541102900, 0.879627700, 1.424914000");
    }
    rise_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.017550320, 0.023997570, 0.040622130, 0.083470120, 0.193824600, 0.478054400, 1.210325000", \
        "0.017530680, 0.024001930, 0.040624150, 0.083471840, 0.193823700, 0.478054500, 1.210325000", \
        "0.023005670, 0.027827730, 0.042014980, 0.083475460, 0.193825800, 0.478052900, 1.210325000", \
        "0.037393300, 0.044052940, 0.057079620, 0.090128360, 0.193841100, 0.478062500, 1.210321000", \
        "0.047757970, 0.056191860, 0.072443100, 0.103667900, 0.197463600, 0.478059200, 1.210319000", \
        "0.061134150, 0.072003380, 0.092626810, 0.128937400, 0.211502100, 0.478114900, 1.210336000", \
        "0.079345080, 0.092547180, 0.118075100, 0.163835000, 0.243775200, 0.485630800, 1.210329000", \
        "0.101898200, 0.118326100, 0.150495500, 0.208888000, 0.302389600, 0.516649300, 1.210393000", \
        "0.134696300, 0.154489700, 0.192049200, 0.265754200, 0.383008000, 0.588639300, 1.222174000", \
        "0.180206800, 0.199473100, 0.246547700, 0.338234700, 0.487558600, 0.723288300, 1.285772000");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000450619, 0.000538258, 0.000764741, 0.001345508, 0.002838860, 0.006687282, 0.016605751", \
        "0.000478057, 0.000568015, 0.000800054, 0.001388608, 0.002887550, 0.006738462, 0.016661151", \
        "0.000714749, 0.000711885, 0.000889652, 0.001487747, 0.002996964, 0.006855216, 0.016780788", \
        "0.001417009, 0.001504515, 0.001485393, 0.001728774, 0.003246627, 0.007118857, 0.017053715", \
        "0.003766761, 0.003254335, 0.003209150, 0.003306986, 0.003829463, 0.007710839, 0.017669514", \
        "0.009397092, 0.008922059, 0.008137560, 0.007768470, 0.007726632, 0.009092842, 0.019082720", \
        "0.023760910, 0.023779762, 0.022681998, 0.019389287, 0.017319637, 0.017523156, 0.022338235");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000384491, 0.000495559, 0.000796713, 0.001604886, 0.003717716, 0.009180754, 0.023265607", \
        "0.000361631, 0.000499497, 0.000795967, 0.001605249, 0.003716832, 0.009180829, 0.023265790", \
        "0.000256572, 0.000318704, 0.000645262, 0.001600819, 0.003716440, 0.009179329, 0.023265115", \
        "0.000471582, 0.000463062, 0.000288147, 0.001144487, 0.003698864, 0.009183638, 0.023261853", \
        "0.000855254, 0.001158190, 0.001057172, 0.000807470, 0.002547539, 0.009179022, 0.023267182", \
        "0.002062280, 0.002329934, 0.002566428, 0.002926051, 0.001532579, 0.006795599, 0.023245409", \
        "0.005693620, 0.002696867, 0.003517905, 0.006370378, 0.005766896, 0.004069197, 0.017669955");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000323241, 0.000387361, 0.000559914, 0.001014173, 0.002193608, 0.005235426, 0.013065247", \
        "0.000349628, 0.000417634, 0.000594655, 0.001051980, 0.002232775, 0.005275566, 0.013108442", \
        "0.000500869, 0.000515334, 0.000669467, 0.001135535, 0.002321731, 0.005366019, 0.013202765", \
        "0.001033585, 0.001054715, 0.001099325, 0.001317496, 0.002518522, 0.005571848, 0.013412369", \
        "0.002269299, 0.002454477, 0.002405281, 0.002489548, 0.002962136, 0.006035555, 0.013891921", \
        "0.006580082, 0.006789193, 0.006123281, 0.005421139, 0.005709135, 0.007085123, 0.014940762", \
        "0.019361736, 0.018639125, 0.016718717, 0.014220667, 0.013048792, 0.013296663, 0.017319693");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000287212, 0.000367786, 0.000599768, 0.001233217, 0.002900915, 0.007219923, 0.018360494", \
        "0.000287870, 0.000366553, 0.000600873, 0.001232709, 0.002901890, 0.007219854, 0.018360507", \
        "0.000193053, 0.000237477, 0.000487512, 0.001235965, 0.002902434, 0.007221385, 0.018360161", \
        "0.000446715, 0.000333287, 0.000315313, 0.000872808, 0.002902768, 0.007216598, 0.018363783", \
        "0.001688312, 0.001292895, 0.000978858, 0.000684305, 0.002089650, 0.007195037, 0.018357584", \
        "0.003099094, 0.002730378, 0.003344815, 0.002616032, 0.001920539, 0.005260230, 0.018362005", \
        "0.002750845, 0.005973639, 0.006282715, 0.007565224, 0.007798770, 0.004061395, 0.014108371");
    }
    cell_fall ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.028454940, 0.035017980, 0.051061870, 0.091194280, 0.193712200, 0.457432000, 1.136725000", \
        "0.031832200, 0.038500010, 0.054812470, 0.095260020, 0.197982000, 0.461832200, 1.141299000", \
        "0.039223450, 0.046605380, 0.063123140, 0.103905000, 0.206965500, 0.471007500, 1.150647000", \
        "0.050476320, 0.060279660, 0.080851070, 0.123907300, 0.227458200, 0.491886700, 1.171741000", \
        "0.056673940, 0.068847600, 0.093447540, 0.141598400, 0.246233500, 0.510974300, 1.191016000", \
        "0.062958950, 0.077735110, 0.108023800, 0.164432800, 0.274712500, 0.539931800, 1.220257000", \
        "0.068624210, 0.086730750, 0.123684500, 0.192237000, 0.316379000, 0.583823700, 1.264611000", \
        "0.072702740, 0.095144420, 0.140323200, 0.223870600, 0.370319800, 0.650240100, 1.331861000", \
        "0.076685510, 0.103230100, 0.157085700, 0.258675900, 0.435823000, 0.748815000, 1.433769000", \
        "0.077090770, 0.109441000, 0.173616400, 0.295533200, 0.511455400, 0.878451900, 1.587796000");
    }
    fall_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.018149880, 0.026228940, 0.047014520, 0.100468300, 0.238110000, 0.592758500, 1.506710000", \
        "0.018231300, 0.026261120, 0.047020870, 0.100470600, 0.238110000, 0.592759300, 1.506711000", \
        "0.021155040, 0.028170910, 0.047553580, 0.100480200, 0.238113800, 0.592759000, 1.506714000", \
        "0.030281810, 0.037714650, 0.055475290, 0.103134200, 0.238128900, 0.592768000, 1.506713000", \
        "0.038291470, 0.046460140, 0.065111010, 0.109705000, 0.239080200, 0.592764800, 1.506710000", \
        "0.049637350, 0.058325250, 0.079244890, 0.124695900, 0.244788200, 0.592817400, 1.506719000", \
        "0.066119830, 0.076169620, 0.098836720, 0.147433100, 0.261068600, 0.594378400, 1.506758000", \
        "0.089541040, 0.100998500, 0.126331100, 0.180644700, 0.295792200, 0.606524700, 1.506825000", \
        "0.121169800, 0.134125000, 0.164308400, 0.224690200, 0.350347600, 0.642383600, 1.508508000", \
        "0.170692900, 0.178701600, 0.216119400, 0.285311700, 0.425472600, 0.720637000, 1.531167000");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000671067, 0.000852536, 0.001309606, 0.002477764, 0.005488383, 0.013249685, 0.033251917", \
        "0.000821254, 0.000987028, 0.001425226, 0.002575732, 0.005573219, 0.013328328, 0.033330608", \
        "0.001538125, 0.001544952, 0.001796848, 0.002840539, 0.005750574, 0.013457273, 0.033437538", \
        "0.003322387, 0.003341500, 0.003406459, 0.003809796, 0.006374801, 0.013840678, 0.033701051", \
        "0.006933393, 0.006990852, 0.007342366, 0.007624559, 0.008680119, 0.015266534, 0.034558055", \
        "0.012823183, 0.013711259, 0.014864056, 0.016116472, 0.017282888, 0.020494530, 0.037701481", \
        "0.025542561, 0.027602631, 0.029109492, 0.032260679, 0.037097790, 0.039804145, 0.049231835");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000333035, 0.000519487, 0.001044718, 0.002434309, 0.006035623, 0.015323019, 0.039265628", \
        "0.000313850, 0.000514067, 0.001045124, 0.002433910, 0.006035606, 0.015323772, 0.039266521", \
        "0.000195553, 0.000368099, 0.000928383, 0.002432998, 0.006036253, 0.015323461, 0.039269165", \
        "0.000414459, 0.000240842, 0.000525781, 0.002156623, 0.006033199, 0.015326350, 0.039268398", \
        "0.000870941, 0.000240526, 0.000676671, 0.001359967, 0.005258187, 0.015338060, 0.039261940", \
        "0.001801699, 0.001852216, 0.001188058, 0.001642199, 0.003183792, 0.013809221, 0.039289342", \
        "0.005608725, -0.000777360, 0.001976208, 0.001335550, 0.002541256, 0.008739997, 0.035962467");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.001068071, 0.001355684, 0.002071448, 0.003880981, 0.008524003, 0.020483491, 0.051312124", \
        "0.001256566, 0.001529021, 0.002231211, 0.004030763, 0.008666846, 0.020622744, 0.051450147", \
        "0.002175841, 0.002201688, 0.002735945, 0.004426080, 0.008982992, 0.020896264, 0.051694143", \
        "0.004490419, 0.004566624, 0.004791534, 0.005710581, 0.009919090, 0.021592064, 0.052276996", \
        "0.009338656, 0.009714465, 0.010018696, 0.010616271, 0.012986105, 0.023751071, 0.053863003", \
        "0.019176115, 0.019590028, 0.020724180, 0.022430474, 0.024173348, 0.030732702, 0.058716066", \
        "0.038634291, 0.038926009, 0.042132678, 0.046370242, 0.050453805, 0.055700264, 0.074390322");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000548530, 0.000852723, 0.001679001, 0.003842160, 0.009434779, 0.023856776, 0.061023207", \
        "0.000529839, 0.000844504, 0.001677212, 0.003842872, 0.009434825, 0.023856085, 0.061022200", \
        "0.000294326, 0.000602795, 0.001514628, 0.003841506, 0.009434087, 0.023856389, 0.061019294", \
        "0.000281103, 0.000375964, 0.000962229, 0.003405959, 0.009435471, 0.023853029, 0.061020382", \
        "0.000444088, 0.000887126, 0.000485210, 0.001903971, 0.008415040, 0.023839739, 0.061025410", \
        "0.000812296, 0.000388466, 0.000731517, 0.001377982, 0.005118430, 0.021399951, 0.060990740", \
        "0.000849010, 0.006496668, 0.000871964, 0.003321478, 0.004669481, 0.013152160, 0.056289098");
    }
  }
  timing () {
    related_pin : "C";
    timing_sense : "negative_unate";
    timing_type : "combinational";
    cell_rise ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.026565340, 0.031588790, 0.043724520, 0.073504780, 0.148502100, 0.340309000, 0.833618500", \
        "0.031217630, 0.036288440, 0.048512750, 0.078384960, 0.153454400, 0.345337900, 0.838675000", \
        "0.043152670, 0.047983000, 0.060086660, 0.090005310, 0.165147500, 0.357105900, 0.850593900", \
        "0.063443820, 0.070765200, 0.086515970, 0.117556800, 0.192507500, 0.384418100, 0.877965500", \
        "0.076304060, 0.085296670, 0.105020700, 0.142583100, 0.217868500, 0.409564300, 0.903047600", \
        "0.090977920, 0.102142700, 0.126563500, 0.173616500, 0.256792600, 0.447964000, 0.941196900", \
        "0.108700300, 0.121746300, 0.151767800, 0.210159600, 0.313235000, 0.506676200, 0.999319600", \
        "0.129312600, 0.144522600, 0.180932400, 0.252767100, 0.381667000, 0.596670400, 1.087990000", \
        "0.153214800, 0.171730800, 0.215053200, 0.302782100, 0.462484400, 0.728075300, 1.223466000", \
        "0.185539600, 0.206793500, 0.258911200, 0.360913900, 0.556444100, 0.888628500, 1.430960000");
    }
    rise_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.022907850, 0.029346640, 0.045887160, 0.088594790, 0.198894400, 0.483195800, 1.215615000", \
        "0.022668850, 0.029260190, 0.045880490, 0.088596070, 0.198894200, 0.483196100, 1.215616000", \
        "0.025920330, 0.031427460, 0.046537790, 0.088593730, 0.198895000, 0.483197400, 1.215615000", \
        "0.040412510, 0.046642280, 0.059460690, 0.093972830, 0.198921100, 0.483199700, 1.215614000", \
        "0.051823230, 0.059443420, 0.074859170, 0.106472600, 0.201931200, 0.483211400, 1.215612000", \
        "0.066235860, 0.075569090, 0.095386480, 0.130948500, 0.215235600, 0.483217600, 1.215613000", \
        "0.084460530, 0.096541940, 0.121511800, 0.165633000, 0.246486800, 0.490114400, 1.215654000", \
        "0.108923100, 0.122792500, 0.154489200, 0.210474500, 0.304307700, 0.520510300, 1.215723000", \
        "0.137495300, 0.155539600, 0.197002400, 0.267800600, 0.385299800, 0.591481700, 1.227211000", \
        "0.180810700, 0.205414900, 0.251551300, 0.339122700, 0.489595400, 0.724847800, 1.289992000");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000582563, 0.000638077, 0.000812824, 0.001308338, 0.002619136, 0.006008382, 0.014743477", \
        "0.000615156, 0.000672909, 0.000852459, 0.001350328, 0.002662308, 0.006052406, 0.014787030", \
        "0.000721232, 0.000717778, 0.000933731, 0.001444355, 0.002762733, 0.006155466, 0.014893168", \
        "0.001402444, 0.001307991, 0.001347715, 0.001648442, 0.002984438, 0.006389077, 0.015132947", \
        "0.002687452, 0.002685258, 0.002724810, 0.002961214, 0.003481741, 0.006910339, 0.015677514", \
        "0.007590342, 0.006422168, 0.006230624, 0.006100585, 0.006490542, 0.008070106, 0.016883635", \
        "0.021790016, 0.018917421, 0.017660102, 0.015058068, 0.014196795, 0.014904666, 0.019587754");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000500399, 0.000591885, 0.000847224, 0.001551318, 0.003409635, 0.008220715, 0.020630848", \
        "0.000537840, 0.000604609, 0.000850914, 0.001551322, 0.003409387, 0.008221009, 0.020631995", \
        "0.000400019, 0.000461353, 0.000763102, 0.001547612, 0.003407319, 0.008222265, 0.020630838", \
        "0.000491833, 0.000457901, 0.000490555, 0.001160078, 0.003406074, 0.008219798, 0.020629784", \
        "0.001554474, 0.001183786, 0.001223320, 0.000807713, 0.002463405, 0.008183388, 0.020619097", \
        "0.003642423, 0.002783376, 0.003366039, 0.002538122, 0.001857800, 0.006195856, 0.020665425", \
        "0.003543844, 0.005769926, 0.007196197, 0.006919975, 0.006903327, 0.004254388, 0.015964216");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000584661, 0.000657798, 0.000873883, 0.001472556, 0.003051627, 0.007138577, 0.017660187", \
        "0.000623342, 0.000702172, 0.000920918, 0.001522056, 0.003101968, 0.007188991, 0.017717874", \
        "0.000723747, 0.000772230, 0.001027572, 0.001636270, 0.003220525, 0.007310050, 0.017842145", \
        "0.001399710, 0.001472962, 0.001526276, 0.001889878, 0.003488293, 0.007587282, 0.018124143", \
        "0.003084786, 0.003266766, 0.003173332, 0.003332812, 0.004087579, 0.008204185, 0.018762442", \
        "0.007311838, 0.007933638, 0.007361588, 0.007443407, 0.007689173, 0.009603888, 0.020193650", \
        "0.019113595, 0.019832902, 0.019194107, 0.018288540, 0.017328749, 0.017932628, 0.023394132");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000484157, 0.000591416, 0.000893103, 0.001728698, 0.003958261, 0.009759250, 0.024725615", \
        "0.000523373, 0.000610132, 0.000893610, 0.001728814, 0.003958265, 0.009758862, 0.024724382", \
        "0.000368567, 0.000471701, 0.000779566, 0.001734243, 0.003960517, 0.009757493, 0.024725964", \
        "0.000597323, 0.000516958, 0.000371414, 0.001342271, 0.003955185, 0.009760294, 0.024726671", \
        "0.001080320, 0.001230193, 0.000767859, 0.000574988, 0.002886023, 0.009777330, 0.024737134", \
        "0.002065196, 0.003034458, 0.002896930, 0.002802598, 0.001941810, 0.007128401, 0.024695031", \
        "0.005542065, 0.003761262, 0.004985738, 0.007803506, 0.007105552, 0.004165806, 0.018872866");
    }
    cell_fall ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.031400510, 0.037966110, 0.054011370, 0.094144530, 0.196661000, 0.460344800, 1.139568000", \
        "0.034670350, 0.041339480, 0.057658410, 0.098112500, 0.200842100, 0.464705300, 1.144275000", \
        "0.041545290, 0.048449450, 0.064857150, 0.105629700, 0.208692200, 0.472738100, 1.152464000", \
        "0.052013350, 0.060324830, 0.079007960, 0.121224700, 0.224664800, 0.489048000, 1.168895000", \
        "0.058260760, 0.068142290, 0.089170110, 0.134623400, 0.238945800, 0.503563800, 1.183559000", \
        "0.064537500, 0.076448770, 0.101444600, 0.151970500, 0.260602300, 0.525506900, 1.205717000", \
        "0.069587270, 0.084392950, 0.115074400, 0.173878100, 0.291646700, 0.558781100, 1.239288000", \
        "0.071476350, 0.090781500, 0.128534300, 0.199828400, 0.331935900, 0.609239000, 1.290204000", \
        "0.071280960, 0.092969950, 0.141198300, 0.228274100, 0.382822100, 0.682778800, 1.367477000", \
        "0.063509970, 0.094131580, 0.151187200, 0.257888600, 0.443865800, 0.778835100, 1.484659000");
    }
    fall_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.018151440, 0.026229300, 0.047014540, 0.100468100, 0.238110000, 0.592758200, 1.506714000", \
        "0.018191850, 0.026247960, 0.047019560, 0.100470400, 0.238109900, 0.592759400, 1.506711000", \
        "0.019729440, 0.027203340, 0.047220980, 0.100482300, 0.238111800, 0.592760400, 1.506711000", \
        "0.026185130, 0.033476000, 0.052383840, 0.102313300, 0.238133100, 0.592762900, 1.506709000", \
        "0.032553910, 0.039838800, 0.058827580, 0.106907900, 0.239058500, 0.592784600, 1.506709000", \
        "0.042470590, 0.050493350, 0.069621030, 0.116916700, 0.243583600, 0.592807200, 1.506728000", \
        "0.057066060, 0.066218380, 0.086417580, 0.133616900, 0.255245000, 0.594836600, 1.506725000", \
        "0.080867200, 0.088708660, 0.110694000, 0.160225700, 0.279896100, 0.604925700, 1.506765000", \
        "0.113524300, 0.124123600, 0.145056800, 0.199271600, 0.319377500, 0.631149200, 1.509906000", \
        "0.166240500, 0.170654900, 0.198995800, 0.255249100, 0.381677900, 0.688049800, 1.530636000");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000708948, 0.000885054, 0.001334756, 0.002495761, 0.005500246, 0.013251717, 0.033236826", \
        "0.000901052, 0.001055228, 0.001477028, 0.002610957, 0.005597712, 0.013344285, 0.033319554", \
        "0.001654551, 0.001675423, 0.001953641, 0.002965250, 0.005853249, 0.013545026, 0.033528680", \
        "0.003578049, 0.003623872, 0.003660496, 0.004090244, 0.006590536, 0.014016447, 0.033853704", \
        "0.007950934, 0.007920588, 0.007981227, 0.008170593, 0.009166743, 0.015575690, 0.034790249", \
        "0.015724427, 0.016649713, 0.016731898, 0.017682610, 0.018480820, 0.021309927, 0.038172758", \
        "0.030428089, 0.034076466, 0.035019914, 0.037210534, 0.040162731, 0.042260431, 0.050811609");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000333019, 0.000519325, 0.001044674, 0.002434102, 0.006035652, 0.015322738, 0.039268946", \
        "0.000324814, 0.000518890, 0.001045249, 0.002433794, 0.006035592, 0.015323945, 0.039265868", \
        "0.000234436, 0.000424146, 0.000964290, 0.002436658, 0.006034216, 0.015325078, 0.039266421", \
        "0.000341592, 0.000214498, 0.000773624, 0.002243876, 0.006034790, 0.015321460, 0.039264144", \
        "0.000891777, 0.000725663, 0.000537593, 0.001543843, 0.005563855, 0.015318484, 0.039271580", \
        "0.002835585, 0.000988869, 0.000730830, 0.001417279, 0.004383238, 0.014136844, 0.039229942", \
        "0.005576785, 0.000630486, 0.003396971, 0.001166333, 0.003235283, 0.011039172, 0.036964570");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.001031574, 0.001309299, 0.002011117, 0.003808479, 0.008443930, 0.020402341, 0.051221788", \
        "0.001199659, 0.001457923, 0.002136581, 0.003911967, 0.008531004, 0.020479003, 0.051279390", \
        "0.001912981, 0.002020422, 0.002574197, 0.004231653, 0.008758131, 0.020653512, 0.051430575", \
        "0.003895260, 0.003944533, 0.004241474, 0.005269118, 0.009412074, 0.021046113, 0.051707844", \
        "0.008105562, 0.008339631, 0.008666723, 0.009297665, 0.011776300, 0.022396113, 0.052430234", \
        "0.017263615, 0.017025390, 0.018212974, 0.019199693, 0.021026433, 0.027715046, 0.055348956", \
        "0.034817685, 0.033467503, 0.036051142, 0.039294631, 0.043038771, 0.048421845, 0.066947682");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000548260, 0.000852851, 0.001679066, 0.003842351, 0.009434807, 0.023857156, 0.061018874", \
        "0.000543951, 0.000848315, 0.001677575, 0.003843148, 0.009434947, 0.023856107, 0.061022210", \
        "0.000389754, 0.000726293, 0.001631577, 0.003838923, 0.009436009, 0.023855088, 0.061022201", \
        "0.000271061, 0.000549969, 0.001246233, 0.003601395, 0.009431358, 0.023857768, 0.061024478", \
        "0.000699842, 0.000431698, 0.000591904, 0.002969233, 0.008829811, 0.023845926, 0.061016403", \
        "0.001026346, 0.001985527, 0.001055423, 0.001275544, 0.006918931, 0.022593507, 0.061053427", \
        "0.000897867, 0.005656404, 0.001260612, 0.001969513, 0.004337315, 0.018300405, 0.058108298");
    }
  }
}
}
