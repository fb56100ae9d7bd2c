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
    cell_rise ("nldm_11x13") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.080668400, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.002181800, 0.003565330, 0.005826200, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.013167690, 0.018411700, 0.023510330, 0.031567910, 0.044391990, 0.065009850, 0.152809500, 0.241514600, 0.386345800, 0.490272900, 0.623019300, 0.792893900, 1.010184000", \
        "0.018174080, 0.023240150, 0.028156730, 0.036129620, 0.048983010, 0.069705130, 0.157753400, 0.246584000, 0.391539600, 0.495443200, 0.628240500, 0.797961700, 1.014862000", \
        "0.024969310, 0.033147430, 0.039533340, 0.047859440, 0.060468710, 0.081089310, 0.169260400, 0.258211300, 0.403309000, 0.507299100, 0.640183500, 0.810004800, 1.027023000", \
        "0.029120730, 0.039367750, 0.047363250, 0.057881710, 0.071485420, 0.091908860, 0.179938800, 0.268916900, 0.414067800, 0.518092400, 0.651018100, 0.820889000, 1.037985000", \
        "0.033877090, 0.046556120, 0.056564260, 0.069745940, 0.086801180, 0.108726600, 0.196366300, 0.285291900, 0.430455100, 0.534498000, 0.667454400, 0.837366200, 1.054515000", \
        "0.039569580, 0.054882860, 0.067242930, 0.083703010, 0.105073500, 0.132419000, 0.221667400, 0.310397500, 0.455472900, 0.559504500, 0.692460800, 0.862388600, 1.079566000", \
        "0.046674850, 0.064780850, 0.079708420, 0.099959070, 0.126607300, 0.160859100, 0.260649100, 0.348943700, 0.493738700, 0.597685400, 0.730581200, 0.900479600, 1.117644000", \
        "0.055780340, 0.076943890, 0.094616950, 0.119007900, 0.151747300, 0.194445200, 0.317854500, 0.408181800, 0.552372200, 0.656092400, 0.788812900, 0.958583700, 1.175652000", \
        "0.067677730, 0.092286340, 0.112984500, 0.141836300, 0.181249600, 0.233720200, 0.387956400, 0.496770600, 0.642333400, 0.745587200, 0.877911200, 1.047359000, 1.264175000", \
        "0.083584230, 0.112026600, 0.136145200, 0.169948200, 0.216588900, 0.279815900, 0.471096600, 0.607301500, 0.778810800, 0.882856900, 1.014461000, 1.183238000, 1.399484000", \
        "0.105445900, 0.137961200, 0.165929000, 0.205345900, 0.260029800, 0.334932700, 0.568597100, 0.738692300, 0.953276700, 1.080459000, 1.223343000, 1.391475000, 1.606661000");
    }
    rise_transition ("nldm_11x13") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.080668400, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.002181800, 0.003565330, 0.005826200, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.008651254, 0.015491430, 0.022415660, 0.033723190, 0.052193810, 0.082368910, 0.212242700, 0.343892200, 0.559034200, 0.713342100, 0.910593900, 1.162739000, 1.485070000", \
        "0.010855500, 0.016195320, 0.022465520, 0.033723530, 0.052193150, 0.082369170, 0.212240800, 0.343897400, 0.559033200, 0.713332400, 0.910574600, 1.162732000, 1.485044000", \
        "0.017918940, 0.023880540, 0.028231720, 0.036920180, 0.053159680, 0.082368860, 0.212243000, 0.343897900, 0.559035700, 0.713332900, 0.910593600, 1.162727000, 1.485074000", \
        "0.022567790, 0.029947610, 0.035766400, 0.043219490, 0.057368870, 0.083921880, 0.212240100, 0.343894700, 0.559034600, 0.713341700, 0.910589600, 1.162727000, 1.485081000", \
        "0.028523740, 0.037798390, 0.044925350, 0.054348890, 0.066864050, 0.090168710, 0.212242200, 0.343892200, 0.559030600, 0.713329100, 0.910590800, 1.162749000, 1.485075000", \
        "0.036053190, 0.047729780, 0.056755990, 0.068451320, 0.083604110, 0.104272700, 0.214999500, 0.343897000, 0.559034200, 0.713335300, 0.910591700, 1.162736000, 1.485081000", \
        "0.045940580, 0.060169840, 0.071578550, 0.086463640, 0.105379600, 0.129583700, 0.227792500, 0.347085100, 0.559034000, 0.713339300, 0.910580300, 1.162751000, 1.485076000", \
        "0.059568600, 0.076224370, 0.090188760, 0.108956400, 0.133079300, 0.163342600, 0.258016400, 0.364844300, 0.562370400, 0.713382000, 0.910585900, 1.162742000, 1.485069000", \
        "0.079012310, 0.097903990, 0.114330400, 0.137227100, 0.167629400, 0.206245100, 0.315284600, 0.408584800, 0.586504200, 0.726188600, 0.913608700, 1.162736000, 1.485074000", \
        "0.107437300, 0.128316500, 0.147071600, 0.173966700, 0.211058000, 0.259793800, 0.397033500, 0.493496900, 0.649283300, 0.774424200, 0.945634300, 1.177220000, 1.487193000", \
        "0.149819300, 0.172148300, 0.193036500, 0.223731900, 0.267358600, 0.326950100, 0.501332100, 0.620969500, 0.774385000, 0.883602500, 1.034997000, 1.243765000, 1.528443000");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000179968, 0.000279856, 0.000519405, 0.001134859, 0.002758004, 0.004398605, 0.007077318, 0.008998700, 0.011455735, 0.014601544, 0.018616263", \
        "0.000271629, 0.000306660, 0.000553242, 0.001174526, 0.002802237, 0.004445194, 0.007127103, 0.009048182, 0.011506765, 0.014644651, 0.018657665", \
        "0.000550717, 0.000574282, 0.000635053, 0.001265209, 0.002902511, 0.004549212, 0.007234152, 0.009158054, 0.011617061, 0.014759504, 0.018772664", \
        "0.001336783, 0.001271505, 0.001295170, 0.001479116, 0.003127428, 0.004782464, 0.007474622, 0.009401749, 0.011862910, 0.015007786, 0.019027217", \
        "0.002238927, 0.002017358, 0.001928614, 0.002047835, 0.003330376, 0.004990991, 0.007689857, 0.009620092, 0.012084295, 0.015231764, 0.019253004", \
        "0.003793000, 0.003338472, 0.002975255, 0.002980607, 0.003644005, 0.005304046, 0.008010952, 0.009946177, 0.012414900, 0.015566565, 0.019591111", \
        "0.006330476, 0.005617977, 0.004781113, 0.004455020, 0.004755130, 0.005784016, 0.008491616, 0.010432111, 0.012907723, 0.016066039, 0.020096890", \
        "0.010342876, 0.009375125, 0.007930629, 0.006875241, 0.006908811, 0.007269202, 0.009223250, 0.011162278, 0.013643019, 0.016810088, 0.020850679", \
        "0.016586844, 0.015358879, 0.013275906, 0.011015085, 0.010286523, 0.010536152, 0.011130020, 0.012292283, 0.014756848, 0.017924101, 0.021974288", \
        "0.026253353, 0.024726368, 0.021990359, 0.018195711, 0.015768427, 0.015637335, 0.016081914, 0.016498658, 0.017062959, 0.019634995, 0.023668008");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000119818, 0.000240482, 0.000562508, 0.001422576, 0.003719235, 0.006047556, 0.009852124, 0.012580975, 0.016069648, 0.020528699, 0.026229112", \
        "0.000020374, 0.000162806, 0.000562459, 0.001422486, 0.003719143, 0.006047757, 0.009851830, 0.012580907, 0.016069402, 0.020528812, 0.026229430", \
        "0.000117492, 0.000058675, 0.000364556, 0.001422487, 0.003719272, 0.006047412, 0.009851918, 0.012581107, 0.016069070, 0.020529359, 0.026230148", \
        "0.000612783, 0.000531740, 0.000349104, 0.000973976, 0.003718973, 0.006047829, 0.009852247, 0.012581471, 0.016069359, 0.020528676, 0.026229235", \
        "0.000934542, 0.001010069, 0.000759930, 0.000696200, 0.003336209, 0.006047326, 0.009852344, 0.012580567, 0.016068941, 0.020528501, 0.026229574", \
        "0.001172510, 0.001560584, 0.001510995, 0.000952622, 0.002747387, 0.005530869, 0.009851746, 0.012580789, 0.016068696, 0.020529407, 0.026230221", \
        "0.001301455, 0.002031373, 0.002554698, 0.001940997, 0.002063169, 0.004635286, 0.009187020, 0.012467984, 0.016070312, 0.020528554, 0.026228970", \
        "0.001329724, 0.002344327, 0.003685243, 0.003669601, 0.002250643, 0.003531939, 0.007820857, 0.011078708, 0.015268809, 0.020521398, 0.026229504", \
        "0.001235420, 0.002491143, 0.004644577, 0.006088747, 0.004433699, 0.003408896, 0.006052414, 0.009076425, 0.013181713, 0.018518026, 0.025364549", \
        "0.000982160, 0.002445993, 0.005291645, 0.008792394, 0.008385337, 0.006579618, 0.005351936, 0.006975872, 0.010375646, 0.015432425, 0.022185706");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000186696, 0.000290297, 0.000539531, 0.001180379, 0.002870680, 0.004578950, 0.007368695, 0.009368931, 0.011927535, 0.015203926, 0.019384399", \
        "0.000277671, 0.000317943, 0.000573994, 0.001220454, 0.002915238, 0.004626088, 0.007418911, 0.009419248, 0.011980114, 0.015247972, 0.019426287", \
        "0.000557978, 0.000584226, 0.000657092, 0.001312884, 0.003016753, 0.004731781, 0.007527060, 0.009530480, 0.012091036, 0.015363713, 0.019542609", \
        "0.001353390, 0.001282595, 0.001313900, 0.001529235, 0.003245695, 0.004968065, 0.007771591, 0.009777296, 0.012340136, 0.015614895, 0.019799923", \
        "0.002289551, 0.002039763, 0.001948327, 0.002082497, 0.003452155, 0.005180132, 0.007989346, 0.009998769, 0.012564361, 0.015841542, 0.020030188", \
        "0.003895169, 0.003405616, 0.003000188, 0.003021013, 0.003768477, 0.005498229, 0.008315761, 0.010330582, 0.012900029, 0.016181307, 0.020371520", \
        "0.006487288, 0.005762769, 0.004845667, 0.004499180, 0.004835374, 0.005983519, 0.008804200, 0.010824168, 0.013401699, 0.016690057, 0.020885443", \
        "0.010553086, 0.009611264, 0.008105042, 0.006931879, 0.007005004, 0.007393350, 0.009545818, 0.011565178, 0.014148190, 0.017446826, 0.021653138", \
        "0.016853399, 0.015686630, 0.013614464, 0.011158230, 0.010392741, 0.010687489, 0.011322868, 0.012705023, 0.015276563, 0.018576214, 0.022792622", \
        "0.026570170, 0.025149312, 0.022520661, 0.018580656, 0.015896915, 0.015804776, 0.016319149, 0.016766621, 0.017369155, 0.020303993, 0.024509868");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000125509, 0.000251450, 0.000587623, 0.001485497, 0.003882529, 0.006313849, 0.010285705, 0.013134335, 0.016776296, 0.021431986, 0.027383119", \
        "0.000020524, 0.000174535, 0.000587643, 0.001485338, 0.003883147, 0.006313466, 0.010285542, 0.013134540, 0.016775858, 0.021430303, 0.027380050", \
        "0.000097953, 0.000044125, 0.000390514, 0.001485309, 0.003882655, 0.006313221, 0.010285675, 0.013132197, 0.016776485, 0.021428164, 0.027380370", \
        "0.000587332, 0.000476338, 0.000308441, 0.001036597, 0.003882981, 0.006313396, 0.010285001, 0.013134461, 0.016776516, 0.021431992, 0.027381885", \
        "0.000964467, 0.000967217, 0.000676677, 0.000719542, 0.003516006, 0.006312507, 0.010285861, 0.013132124, 0.016773317, 0.021432339, 0.027381893", \
        "0.001293267, 0.001591516, 0.001408792, 0.000851384, 0.002914280, 0.005822728, 0.010284029, 0.013132922, 0.016773208, 0.021431729, 0.027382252", \
        "0.001520486, 0.002200202, 0.002507729, 0.001748991, 0.002158178, 0.004908676, 0.009666418, 0.013078206, 0.016775857, 0.021431006, 0.027383170", \
        "0.001637742, 0.002680597, 0.003821574, 0.003446812, 0.002030748, 0.003711068, 0.008271846, 0.011676004, 0.016056034, 0.021430186, 0.027380029", \
        "0.001623387, 0.002991156, 0.005085516, 0.005986497, 0.004006841, 0.003130832, 0.006396943, 0.009619462, 0.013926464, 0.019500532, 0.026636393", \
        "0.001408064, 0.003101417, 0.006092441, 0.009093656, 0.007832941, 0.005932267, 0.005091751, 0.007212320, 0.010983910, 0.016342441, 0.023419857");
    }
    cell_fall ("nldm_11x13") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.080668400, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.002181800, 0.003565330, 0.005826200, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.010194710, 0.013289240, 0.016245080, 0.020897410, 0.028316670, 0.040287130, 0.091433970, 0.143147800, 0.227656800, 0.288184000, 0.365848500, 0.464978100, 0.591718600", \
        "0.013761490, 0.017776150, 0.020883100, 0.025570600, 0.033056030, 0.045096120, 0.096357630, 0.148148400, 0.232691700, 0.293294700, 0.370743300, 0.469762900, 0.596439900", \
        "0.017904640, 0.024226340, 0.029203640, 0.035772840, 0.044312860, 0.056362040, 0.107716500, 0.159559800, 0.244177300, 0.304837100, 0.382356700, 0.481416100, 0.608017800", \
        "0.020028800, 0.027906810, 0.034138600, 0.042377820, 0.053077290, 0.066845050, 0.118167100, 0.170023000, 0.254660500, 0.315336800, 0.392877700, 0.491981000, 0.618632200", \
        "0.021999560, 0.031742720, 0.039492160, 0.049786700, 0.063186160, 0.080399850, 0.134134200, 0.185959900, 0.270597000, 0.331279600, 0.408831200, 0.507957800, 0.634644400", \
        "0.023525730, 0.035523380, 0.045091110, 0.057867230, 0.074583460, 0.096107460, 0.158588200, 0.210286000, 0.294857900, 0.355524500, 0.433069600, 0.532198600, 0.658904600", \
        "0.024109120, 0.038841050, 0.050603410, 0.066356500, 0.087078950, 0.113909000, 0.191818900, 0.247496000, 0.331857200, 0.392459200, 0.469961600, 0.569057500, 0.695747800", \
        "0.022972860, 0.040986830, 0.055406370, 0.074753260, 0.100288600, 0.133537400, 0.230664900, 0.299646500, 0.388409700, 0.448829000, 0.526189800, 0.625181000, 0.751792100", \
        "0.018952450, 0.040812590, 0.058421120, 0.082109390, 0.113452700, 0.154414500, 0.275121100, 0.361100400, 0.469989800, 0.534958300, 0.612068100, 0.710787100, 0.837191500", \
        "0.010301040, 0.036538640, 0.057896890, 0.086783850, 0.125144300, 0.175422000, 0.324673700, 0.431742500, 0.567366700, 0.648125100, 0.739025700, 0.841638200, 0.967549200", \
        "-0.005552017, 0.025468160, 0.051141710, 0.086139220, 0.132892900, 0.194417900, 0.378101200, 0.510897900, 0.679783300, 0.780372800, 0.893481500, 1.020691000, 1.163867000");
    }
    fall_transition ("nldm_11x13") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.080668400, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.002181800, 0.003565330, 0.005826200, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.004368871, 0.007873091, 0.011449980, 0.017295770, 0.026847900, 0.042453730, 0.109633400, 0.177736200, 0.289023800, 0.368843000, 0.470880000, 0.601335000, 0.768074600", \
        "0.006770512, 0.009404749, 0.012271350, 0.017517970, 0.026847800, 0.042454870, 0.109637500, 0.177742700, 0.289022900, 0.368854700, 0.470895600, 0.601333400, 0.768065900", \
        "0.011309960, 0.015387370, 0.018616470, 0.022941620, 0.030065920, 0.043579620, 0.109633900, 0.177741800, 0.289027900, 0.368857000, 0.470873700, 0.601337000, 0.768049400", \
        "0.014797530, 0.019864660, 0.023816770, 0.029098070, 0.036127300, 0.047682460, 0.109643300, 0.177735600, 0.289032800, 0.368846300, 0.470886400, 0.601337200, 0.768043300", \
        "0.019520240, 0.025770460, 0.030658520, 0.037132740, 0.045656040, 0.056936650, 0.112139600, 0.177739200, 0.289032300, 0.368851500, 0.470886600, 0.601306000, 0.768054000", \
        "0.026060230, 0.033662970, 0.039660490, 0.047641000, 0.058091590, 0.071739950, 0.121203700, 0.180997200, 0.289034100, 0.368855600, 0.470889400, 0.601336700, 0.768030400", \
        "0.035250480, 0.044432160, 0.051705370, 0.061452580, 0.074308960, 0.091027650, 0.141723800, 0.193986600, 0.292967200, 0.369445600, 0.470875500, 0.601305900, 0.768056200", \
        "0.048316660, 0.059332270, 0.068119880, 0.079917640, 0.095585970, 0.116129000, 0.177196200, 0.224020100, 0.311203400, 0.380915000, 0.475248900, 0.601652000, 0.768052200", \
        "0.067114660, 0.080192320, 0.090782730, 0.105039800, 0.123997900, 0.149022900, 0.223848000, 0.278406700, 0.354826900, 0.415731900, 0.500417600, 0.616118200, 0.772379900", \
        "0.094608590, 0.109768700, 0.122441200, 0.139650800, 0.162576100, 0.192856400, 0.284447700, 0.351133300, 0.437438900, 0.490856400, 0.563227900, 0.665198700, 0.806319200", \
        "0.135650000, 0.152402400, 0.167264900, 0.187920200, 0.215638600, 0.252273100, 0.363595000, 0.445515600, 0.550847700, 0.614571500, 0.687307900, 0.774377400, 0.896151800");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000360875, 0.000501083, 0.000827310, 0.001639458, 0.003774526, 0.005925721, 0.009460377, 0.011979537, 0.015230754, 0.019369662, 0.024665254", \
        "0.000738589, 0.000768459, 0.000987309, 0.001814738, 0.003958635, 0.006121262, 0.009650318, 0.012178936, 0.015434346, 0.019563430, 0.024838704", \
        "0.001603450, 0.001660524, 0.001735117, 0.002212148, 0.004376459, 0.006545142, 0.010080089, 0.012614304, 0.015849534, 0.019982005, 0.025269161", \
        "0.003365809, 0.003546667, 0.003766187, 0.003971394, 0.005320986, 0.007507943, 0.011055863, 0.013594518, 0.016835237, 0.020976161, 0.026266593", \
        "0.004859700, 0.005129551, 0.005508499, 0.005863048, 0.006269160, 0.008376135, 0.011939528, 0.014483004, 0.017729379, 0.021874716, 0.027169027", \
        "0.007036723, 0.007418287, 0.008001873, 0.008634096, 0.009161372, 0.009724540, 0.013264399, 0.015819986, 0.019075509, 0.023229959, 0.028531497", \
        "0.010223058, 0.010756279, 0.011592234, 0.012642220, 0.013537919, 0.013940977, 0.015254693, 0.017822783, 0.021096802, 0.025266620, 0.030581172", \
        "0.014913295, 0.015651008, 0.016814436, 0.018393706, 0.019968156, 0.020610813, 0.021231832, 0.021532606, 0.024122468, 0.028319610, 0.033660665", \
        "0.021857473, 0.022859591, 0.024455771, 0.026697643, 0.029296172, 0.030417392, 0.031399022, 0.031870182, 0.032340074, 0.033327102, 0.038269817", \
        "0.032178741, 0.033517409, 0.035682853, 0.038778071, 0.042710329, 0.044677077, 0.046366081, 0.047122706, 0.047850907, 0.048572253, 0.049231400");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000111841, 0.000312243, 0.000707135, 0.001760541, 0.004577557, 0.007432842, 0.012098836, 0.015448461, 0.019726903, 0.025178851, 0.032155621", \
        "0.000028830, 0.000053993, 0.000571803, 0.001760654, 0.004575746, 0.007429107, 0.012098094, 0.015440134, 0.019712462, 0.025173180, 0.032155697", \
        "0.000058179, 0.000063742, 0.000065847, 0.001383835, 0.004577731, 0.007433406, 0.012097640, 0.015434388, 0.019719948, 0.025173651, 0.032172256", \
        "0.000090901, 0.000160288, 0.000197781, 0.000267804, 0.003730696, 0.007335395, 0.012097948, 0.015432552, 0.019719634, 0.025186167, 0.032179407", \
        "0.000064154, 0.000186896, 0.000312435, 0.000371285, 0.002635725, 0.006231329, 0.012015968, 0.015440429, 0.019714569, 0.025190207, 0.032168278", \
        "0.000029197, 0.000168165, 0.000422599, 0.000557401, 0.001096053, 0.004586728, 0.010421723, 0.014678635, 0.019684373, 0.025176316, 0.032154405", \
        "0.000071365, 0.000113433, 0.000468543, 0.000834059, 0.000980118, 0.002206975, 0.007952635, 0.012130078, 0.017512240, 0.024462200, 0.032177787", \
        "0.000240090, 0.000070149, 0.000432501, 0.001107756, 0.001422425, 0.001547308, 0.004280151, 0.008393738, 0.013731202, 0.020558583, 0.029349359", \
        "0.000578889, 0.000166160, 0.000323369, 0.001237784, 0.002098245, 0.002222430, 0.002396680, 0.003317987, 0.008141865, 0.014882651, 0.023603697", \
        "0.001188657, 0.000542234, 0.000191810, 0.001189795, 0.002822319, 0.003270534, 0.003443962, 0.003572845, 0.003600600, 0.006798415, 0.015052188");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000381345, 0.000533165, 0.000886776, 0.001768395, 0.004087008, 0.006425525, 0.010264798, 0.012988996, 0.016530543, 0.021024991, 0.026769247", \
        "0.000746414, 0.000771079, 0.001046788, 0.001944222, 0.004271826, 0.006620154, 0.010451242, 0.013194626, 0.016732072, 0.021211815, 0.026934036", \
        "0.001624561, 0.001678219, 0.001751537, 0.002342617, 0.004691285, 0.007046171, 0.010884532, 0.013634893, 0.017149879, 0.021637166, 0.027368881", \
        "0.003435296, 0.003608567, 0.003811662, 0.004007948, 0.005639966, 0.008013323, 0.011865164, 0.014621227, 0.018140953, 0.022637294, 0.028382236", \
        "0.004962627, 0.005233894, 0.005593705, 0.005922928, 0.006526303, 0.008884975, 0.012752482, 0.015514620, 0.019039574, 0.023540572, 0.029289993", \
        "0.007178277, 0.007573644, 0.008150852, 0.008741357, 0.009243536, 0.010201181, 0.014084143, 0.016857831, 0.020392392, 0.024901772, 0.030658040", \
        "0.010409466, 0.010971400, 0.011828258, 0.012836100, 0.013674145, 0.014064802, 0.016077355, 0.018870301, 0.022423470, 0.026948492, 0.032718413", \
        "0.015149368, 0.015936270, 0.017157172, 0.018732908, 0.020204088, 0.020811267, 0.021419337, 0.022252518, 0.025463649, 0.030018291, 0.035813577", \
        "0.022148753, 0.023225662, 0.024924100, 0.027232462, 0.029724823, 0.030769175, 0.031696649, 0.032157457, 0.032678156, 0.034750749, 0.040447680", \
        "0.032522668, 0.033976165, 0.036302718, 0.039564147, 0.043471347, 0.045312502, 0.046884233, 0.047597850, 0.048295483, 0.049005447, 0.050010149");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000144470, 0.000340131, 0.000769424, 0.001916296, 0.004978378, 0.008082782, 0.013155691, 0.016794018, 0.021445415, 0.027391813, 0.034989587", \
        "0.000026408, 0.000084286, 0.000660682, 0.001916346, 0.004978522, 0.008082744, 0.013156217, 0.016794440, 0.021444575, 0.027389519, 0.034989673", \
        "0.000056047, 0.000063164, 0.000108984, 0.001577983, 0.004978087, 0.008082398, 0.013155372, 0.016794426, 0.021445491, 0.027389997, 0.034993072", \
        "0.000106614, 0.000163054, 0.000191612, 0.000390708, 0.004227905, 0.008032984, 0.013155400, 0.016794590, 0.021444521, 0.027390646, 0.034991251", \
        "0.000093144, 0.000210421, 0.000305463, 0.000368470, 0.003120656, 0.007029427, 0.013127759, 0.016793855, 0.021445841, 0.027390009, 0.034992601", \
        "0.000055122, 0.000219852, 0.000442846, 0.000540303, 0.001500283, 0.005360042, 0.011735764, 0.016272636, 0.021437605, 0.027392182, 0.034993855", \
        "0.000126771, 0.000181751, 0.000542448, 0.000826566, 0.000969018, 0.002897979, 0.009209403, 0.013770269, 0.019615228, 0.026928145, 0.034988393", \
        "0.000347253, 0.000130909, 0.000569106, 0.001163781, 0.001382180, 0.001552253, 0.005452242, 0.009974931, 0.015784331, 0.023237606, 0.032785618", \
        "0.000746327, 0.000298099, 0.000504714, 0.001426156, 0.002070083, 0.002170044, 0.002532181, 0.004537679, 0.010082848, 0.017468996, 0.026966133", \
        "0.001431668, 0.000799174, 0.000362752, 0.001532298, 0.002934626, 0.003229490, 0.003378210, 0.003543893, 0.004272098, 0.009033384, 0.018287654");
    }
  }
}
}
