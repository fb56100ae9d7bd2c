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
    cell_rise ("nldm_10x9") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.013167690, 0.018411700, 0.031567910, 0.065009850, 0.152809500, 0.241514600, 0.386345800, 0.623019300, 1.010184000", \
        "0.018174080, 0.023240150, 0.036129620, 0.069705130, 0.157753400, 0.246584000, 0.391539600, 0.628240500, 1.014862000", \
        "0.024969310, 0.033147430, 0.047859440, 0.081089310, 0.169260400, 0.258211300, 0.403309000, 0.640183500, 1.027023000", \
        "0.033877090, 0.046556120, 0.069745940, 0.108726600, 0.196366300, 0.285291900, 0.430455100, 0.667454400, 1.054515000", \
        "0.039569580, 0.054882860, 0.083703010, 0.132419000, 0.221667400, 0.310397500, 0.455472900, 0.692460800, 1.079566000", \
        "0.046674850, 0.064780850, 0.099959070, 0.160859100, 0.260649100, 0.348943700, 0.493738700, 0.730581200, 1.117644000", \
        "0.055780340, 0.076943890, 0.119007900, 0.194445200, 0.317854500, 0.408181800, 0.552372200, 0.788812900, 1.175652000", \
        "0.067677730, 0.092286340, 0.141836300, 0.233720200, 0.387956400, 0.496770600, 0.642333400, 0.877911200, 1.264175000", \
        "0.083584230, 0.112026600, 0.169948200, 0.279815900, 0.471096600, 0.607301500, 0.778810800, 1.014461000, 1.399484000", \
        "0.105445900, 0.137961200, 0.205345900, 0.334932700, 0.568597100, 0.738692300, 0.953276700, 1.223343000, 1.606661000");
    }
    rise_transition ("nldm_10x9") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.008651254, 0.015491430, 0.033723190, 0.082368910, 0.212242700, 0.343892200, 0.559034200, 0.910593900, 1.485070000", \
        "0.010855500, 0.016195320, 0.033723530, 0.082369170, 0.212240800, 0.343897400, 0.559033200, 0.910574600, 1.485044000", \
        "0.017918940, 0.023880540, 0.036920180, 0.082368860, 0.212243000, 0.343897900, 0.559035700, 0.910593600, 1.485074000", \
        "0.028523740, 0.037798390, 0.054348890, 0.090168710, 0.212242200, 0.343892200, 0.559030600, 0.910590800, 1.485075000", \
        "0.036053190, 0.047729780, 0.068451320, 0.104272700, 0.214999500, 0.343897000, 0.559034200, 0.910591700, 1.485081000", \
        "0.045940580, 0.060169840, 0.086463640, 0.129583700, 0.227792500, 0.347085100, 0.559034000, 0.910580300, 1.485076000", \
        "0.059568600, 0.076224370, 0.108956400, 0.163342600, 0.258016400, 0.364844300, 0.562370400, 0.910585900, 1.485069000", \
        "0.079012310, 0.097903990, 0.137227100, 0.206245100, 0.315284600, 0.408584800, 0.586504200, 0.913608700, 1.485074000", \
        "0.107437300, 0.128316500, 0.173966700, 0.259793800, 0.397033500, 0.493496900, 0.649283300, 0.945634300, 1.487193000", \
        "0.149819300, 0.172148300, 0.223731900, 0.326950100, 0.501332100, 0.620969500, 0.774385000, 1.034997000, 1.528443000");
    }
    ocv_sigma_cell_rise ("lvf_10x9") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.000196726, 0.000306236, 0.000567228, 0.001236824, 0.003012804, 0.004804092, 0.007746456, 0.012552527, 0.020274339", \
        "0.000292439, 0.000332414, 0.000602545, 0.001279226, 0.003053111, 0.004849258, 0.007788532, 0.012609439, 0.020354429", \
        "0.000578783, 0.000612161, 0.000685196, 0.001374610, 0.003159539, 0.004954160, 0.007884971, 0.012678873, 0.020532564", \
        "0.001359017, 0.001314530, 0.001372443, 0.001593732, 0.003396000, 0.005198622, 0.008134315, 0.012921753, 0.020747439", \
        "0.002268917, 0.002057396, 0.002015231, 0.002191556, 0.003604304, 0.005419336, 0.008362215, 0.013152168, 0.020970114", \
        "0.003842165, 0.003388707, 0.003062912, 0.003155908, 0.003927313, 0.005743332, 0.008699120, 0.013496257, 0.021317123", \
        "0.006400108, 0.005696179, 0.004874029, 0.004656938, 0.005093219, 0.006235563, 0.009197393, 0.014014580, 0.021847984", \
        "0.010426535, 0.009488683, 0.008057111, 0.007085941, 0.007330631, 0.007792844, 0.009952731, 0.014777929, 0.022645231", \
        "0.016679097, 0.015501041, 0.013462517, 0.011241646, 0.010782133, 0.011198847, 0.011946406, 0.015934615, 0.023818273", \
        "0.026331539, 0.024886272, 0.022246963, 0.018495425, 0.016304665, 0.016421445, 0.017114381, 0.018334891, 0.025572535");
    }
    ocv_sigma_rise_transition ("lvf_10x9") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.000130338, 0.000261430, 0.000611544, 0.001547121, 0.004045632, 0.006572733, 0.010715333, 0.017482194, 0.028521293", \
        "0.000021432, 0.000177339, 0.000611882, 0.001547235, 0.004043363, 0.006578289, 0.010714023, 0.017462293, 0.028496484", \
        "0.000131218, 0.000066391, 0.000399422, 0.001546943, 0.004045926, 0.006578512, 0.010716545, 0.017480479, 0.028527490", \
        "0.000688557, 0.000595724, 0.000390408, 0.001067744, 0.004044408, 0.006573076, 0.010712122, 0.017477852, 0.028525625", \
        "0.001045794, 0.001136348, 0.000853709, 0.000775888, 0.003631444, 0.006577152, 0.010715363, 0.017479947, 0.028532904", \
        "0.001306908, 0.001748337, 0.001700332, 0.001065002, 0.003002971, 0.006013285, 0.010715390, 0.017468521, 0.028528186", \
        "0.001449165, 0.002268700, 0.002865439, 0.002176405, 0.002279931, 0.005052239, 0.009996577, 0.017473910, 0.028519470", \
        "0.001478627, 0.002611983, 0.004122496, 0.004123128, 0.002520294, 0.003908281, 0.008512251, 0.016615374, 0.028525543", \
        "0.001368621, 0.002772905, 0.005188395, 0.006840376, 0.004973194, 0.003768561, 0.006669214, 0.014340854, 0.027582727", \
        "0.001026761, 0.002707229, 0.005891799, 0.009855402, 0.009435188, 0.007357182, 0.005914981, 0.011394366, 0.024147242");
    }
    ocv_sigma_cell_rise ("lvf_10x9") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.000151324, 0.000235015, 0.000440519, 0.000972000, 0.002357327, 0.003759932, 0.006031545, 0.009746474, 0.015961905", \
        "0.000231272, 0.000261451, 0.000469601, 0.001003266, 0.002400494, 0.003803000, 0.006084453, 0.009787554, 0.015959814", \
        "0.000495709, 0.000500768, 0.000547782, 0.001082281, 0.002484918, 0.003896342, 0.006192607, 0.009929843, 0.016002742", \
        "0.001351171, 0.001202419, 0.001149503, 0.001283975, 0.002684198, 0.004101713, 0.006405216, 0.010159717, 0.016277616", \
        "0.002378731, 0.002022197, 0.001776336, 0.001781766, 0.002873315, 0.004286964, 0.006594604, 0.010355696, 0.016488642", \
        "0.004126987, 0.003515590, 0.002878391, 0.002659407, 0.003168454, 0.004576044, 0.006882780, 0.010652179, 0.016796446", \
        "0.006939297, 0.006081026, 0.004877006, 0.004115630, 0.004135915, 0.005029085, 0.007325359, 0.011093377, 0.017245473", \
        "0.011349663, 0.010254957, 0.008428428, 0.006654688, 0.006143703, 0.006313496, 0.008009841, 0.011769142, 0.017914045", \
        "0.018184848, 0.016842041, 0.014409728, 0.011213508, 0.009445036, 0.009337933, 0.009645970, 0.012803918, 0.018939752", \
        "0.028737053, 0.027104698, 0.024064132, 0.019289553, 0.015114912, 0.014292635, 0.014210868, 0.014762100, 0.020515279");
    }
    ocv_sigma_rise_transition ("lvf_10x9") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.000103435, 0.000207367, 0.000484583, 0.001224576, 0.003200329, 0.005209059, 0.008478521, 0.013824931, 0.022577520", \
        "0.000019957, 0.000145076, 0.000484229, 0.001224265, 0.003202352, 0.005204064, 0.008479113, 0.013843757, 0.022602754", \
        "0.000082161, 0.000041031, 0.000318272, 0.001224631, 0.003200196, 0.005203147, 0.008476727, 0.013824897, 0.022572905", \
        "0.000527000, 0.000422059, 0.000254712, 0.000840783, 0.003201072, 0.005209091, 0.008481792, 0.013827709, 0.022572928", \
        "0.000871104, 0.000866360, 0.000590101, 0.000566958, 0.002890592, 0.005204356, 0.008478369, 0.013826115, 0.022566313", \
        "0.001170322, 0.001436788, 0.001253873, 0.000715781, 0.002371156, 0.004797044, 0.008478398, 0.013837650, 0.022571881", \
        "0.001369715, 0.001990140, 0.002260508, 0.001535432, 0.001715729, 0.004012950, 0.007955096, 0.013833379, 0.022578328", \
        "0.001464591, 0.002419477, 0.003460725, 0.003077226, 0.001693740, 0.002952410, 0.006780971, 0.013212297, 0.022574533", \
        "0.001439429, 0.002687175, 0.004596318, 0.005385228, 0.003503006, 0.002634194, 0.005107518, 0.011433596, 0.021954816", \
        "0.001265985, 0.002767967, 0.005501453, 0.008219709, 0.006966819, 0.005182924, 0.004223693, 0.008830891, 0.019222298");
    }
    cell_fall ("nldm_10x9") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.010194710, 0.013289240, 0.020897410, 0.040287130, 0.091433970, 0.143147800, 0.227656800, 0.365848500, 0.591718600", \
        "0.013761490, 0.017776150, 0.025570600, 0.045096120, 0.096357630, 0.148148400, 0.232691700, 0.370743300, 0.596439900", \
        "0.017904640, 0.024226340, 0.035772840, 0.056362040, 0.107716500, 0.159559800, 0.244177300, 0.382356700, 0.608017800", \
        "0.021999560, 0.031742720, 0.049786700, 0.080399850, 0.134134200, 0.185959900, 0.270597000, 0.408831200, 0.634644400", \
        "0.023525730, 0.035523380, 0.057867230, 0.096107460, 0.158588200, 0.210286000, 0.294857900, 0.433069600, 0.658904600", \
        "0.024109120, 0.038841050, 0.066356500, 0.113909000, 0.191818900, 0.247496000, 0.331857200, 0.469961600, 0.695747800", \
        "0.022972860, 0.040986830, 0.074753260, 0.133537400, 0.230664900, 0.299646500, 0.388409700, 0.526189800, 0.751792100", \
        "0.018952450, 0.040812590, 0.082109390, 0.154414500, 0.275121100, 0.361100400, 0.469989800, 0.612068100, 0.837191500", \
        "0.010301040, 0.036538640, 0.086783850, 0.175422000, 0.324673700, 0.431742500, 0.567366700, 0.739025700, 0.967549200", \
        "-0.005552017, 0.025468160, 0.086139220, 0.194417900, 0.378101200, 0.510897900, 0.679783300, 0.893481500, 1.163867000");
    }
    fall_transition ("nldm_10x9") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.004368871, 0.007873091, 0.017295770, 0.042453730, 0.109633400, 0.177736200, 0.289023800, 0.470880000, 0.768074600", \
        "0.006770512, 0.009404749, 0.017517970, 0.042454870, 0.109637500, 0.177742700, 0.289022900, 0.470895600, 0.768065900", \
        "0.011309960, 0.015387370, 0.022941620, 0.043579620, 0.109633900, 0.177741800, 0.289027900, 0.470873700, 0.768049400", \
        "0.019520240, 0.025770460, 0.037132740, 0.056936650, 0.112139600, 0.177739200, 0.289032300, 0.470886600, 0.768054000", \
        "0.026060230, 0.033662970, 0.047641000, 0.071739950, 0.121203700, 0.180997200, 0.289034100, 0.470889400, 0.768030400", \
        "0.035250480, 0.044432160, 0.061452580, 0.091027650, 0.141723800, 0.193986600, 0.292967200, 0.470875500, 0.768056200", \
        "0.048316660, 0.059332270, 0.079917640, 0.116129000, 0.177196200, 0.224020100, 0.311203400, 0.475248900, 0.768052200", \
        "0.067114660, 0.080192320, 0.105039800, 0.149022900, 0.223848000, 0.278406700, 0.354826900, 0.500417600, 0.772379900", \
        "0.094608590, 0.109768700, 0.139650800, 0.192856400, 0.284447700, 0.351133300, 0.437438900, 0.563227900, 0.806319200", \
        "0.135650000, 0.152402400, 0.187920200, 0.252273100, 0.363595000, 0.445515600, 0.550847700, 0.687307900, 0.896151800");
    }
    ocv_sigma_cell_fall ("lvf_10x9") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.000399430, 0.000554537, 0.000915451, 0.001815581, 0.004190394, 0.006588641, 0.010554293, 0.016885987, 0.027296251", \
        "0.000819491, 0.000851233, 0.001094131, 0.002010218, 0.004387972, 0.006790928, 0.010715211, 0.017192344, 0.027533263", \
        "0.001777276, 0.001843113, 0.001927052, 0.002452929, 0.004851367, 0.007255071, 0.011177930, 0.017595202, 0.028063926", \
        "0.003716451, 0.003924011, 0.004178720, 0.004411657, 0.005901578, 0.008324534, 0.012258472, 0.018666547, 0.029140322", \
        "0.005356921, 0.005666078, 0.006103713, 0.006510672, 0.006952622, 0.009290018, 0.013239641, 0.019656199, 0.030132349", \
        "0.007743520, 0.008180035, 0.008847391, 0.009580760, 0.010180149, 0.010777173, 0.014710649, 0.021155040, 0.031638391", \
        "0.011228772, 0.011839890, 0.012794522, 0.014004985, 0.015036007, 0.015491222, 0.016922187, 0.023400806, 0.033911592", \
        "0.016351141, 0.017198408, 0.018531398, 0.020336385, 0.022157099, 0.022892559, 0.023594375, 0.026763982, 0.037337101", \
        "0.023925928, 0.025075983, 0.026908523, 0.029470213, 0.032458885, 0.033758853, 0.034872185, 0.035959823, 0.042461873", \
        "0.035162454, 0.036701932, 0.039193758, 0.042743598, 0.047248996, 0.049514355, 0.051460786, 0.053165074, 0.054861126");
    }
    ocv_sigma_fall_transition ("lvf_10x9") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.000112972, 0.000345577, 0.000782458, 0.001947869, 0.005062541, 0.008219576, 0.013378771, 0.021810846, 0.035606565", \
        "0.000030745, 0.000053455, 0.000631782, 0.001949065, 0.005066124, 0.008225744, 0.013378161, 0.021825786, 0.035597483", \
        "0.000065165, 0.000071212, 0.000066210, 0.001521827, 0.005063134, 0.008225616, 0.013383630, 0.021804476, 0.035583222", \
        "0.000096852, 0.000179601, 0.000222470, 0.000291036, 0.004110125, 0.008088765, 0.013387831, 0.021816504, 0.035586331", \
        "0.000061294, 0.000202845, 0.000348164, 0.000414316, 0.002894356, 0.006863945, 0.013307260, 0.021819585, 0.035563460", \
        "0.000007701, 0.000175730, 0.000467035, 0.000624196, 0.001178805, 0.005027786, 0.011519689, 0.021778822, 0.035589879", \
        "0.000042921, 0.000098075, 0.000507359, 0.000935229, 0.001095481, 0.002369178, 0.008721137, 0.019318695, 0.035584856", \
        "0.000190781, 0.000014484, 0.000450228, 0.001224226, 0.001583090, 0.001716162, 0.004672805, 0.015107342, 0.032376573", \
        "0.000490946, 0.000093676, 0.000290521, 0.001343359, 0.002349230, 0.002479248, 0.002723238, 0.008882252, 0.025944851", \
        "0.001050450, 0.000420122, 0.000081192, 0.001253445, 0.003138259, 0.003682117, 0.003849902, 0.004295961, 0.016494714");
    }
    ocv_sigma_cell_fall ("lvf_10x9") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.000367754, 0.000513758, 0.000853670, 0.001698673, 0.003910832, 0.006136237, 0.009764455, 0.015829495, 0.025677053", \
        "0.000720406, 0.000745320, 0.001006763, 0.001868136, 0.004096384, 0.006339457, 0.009996312, 0.015943067, 0.025793416", \
        "0.001569777, 0.001618286, 0.001687344, 0.002250751, 0.004501519, 0.006757140, 0.010428334, 0.016406349, 0.026163204", \
        "0.003338570, 0.003494767, 0.003676832, 0.003859564, 0.005415761, 0.007690457, 0.011378265, 0.017386620, 0.027174095", \
        "0.004838515, 0.005083761, 0.005406500, 0.005706569, 0.006274466, 0.008529931, 0.012234751, 0.018257993, 0.028061938", \
        "0.007021942, 0.007380214, 0.007902728, 0.008432009, 0.008897235, 0.009805989, 0.013520708, 0.019559901, 0.029388087", \
        "0.010217616, 0.010727054, 0.011504173, 0.012409321, 0.013172280, 0.013537760, 0.015441002, 0.021519563, 0.031381134", \
        "0.014917711, 0.015631242, 0.016735974, 0.018165122, 0.019487524, 0.020043985, 0.020614265, 0.024450318, 0.034364236", \
        "0.021870776, 0.022852309, 0.024391298, 0.026483252, 0.028731140, 0.029670520, 0.030529158, 0.031430293, 0.038832440", \
        "0.032204587, 0.033529202, 0.035637655, 0.038590358, 0.042121962, 0.043780697, 0.045204461, 0.046493564, 0.047995149");
    }
    ocv_sigma_fall_transition ("lvf_10x9") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.110937200, 0.181284000");
      values ("0.000141764, 0.000326123, 0.000737731, 0.001838525, 0.004775853, 0.007753671, 0.012619911, 0.020571000, 0.033547770", \
        "0.000026141, 0.000080757, 0.000628828, 0.001837451, 0.004772394, 0.007747829, 0.012621012, 0.020557061, 0.033556839", \
        "0.000052385, 0.000060140, 0.000105101, 0.001507889, 0.004775448, 0.007748150, 0.012615619, 0.020577713, 0.033572758", \
        "0.000101280, 0.000151792, 0.000179827, 0.000366009, 0.004047219, 0.007714614, 0.012612314, 0.020564704, 0.033565978", \
        "0.000091265, 0.000198187, 0.000287014, 0.000350587, 0.002975379, 0.006730500, 0.012579814, 0.020563871, 0.033591941", \
        "0.000076634, 0.000208056, 0.000415649, 0.000507698, 0.001406891, 0.005113785, 0.011220109, 0.020565697, 0.033563897", \
        "0.000169118, 0.000186743, 0.000510729, 0.000771553, 0.000917664, 0.002735863, 0.008793854, 0.018764709, 0.033568312", \
        "0.000408445, 0.000189085, 0.000541296, 0.001091152, 0.001308270, 0.001486402, 0.005147779, 0.015049656, 0.031400752", \
        "0.000859978, 0.000406619, 0.000509921, 0.001346743, 0.001934290, 0.002051714, 0.002373721, 0.009528784, 0.025779662", \
        "0.001626256, 0.000954910, 0.000467079, 0.001453169, 0.002743411, 0.003001290, 0.003192877, 0.003843114, 0.017331273");
    }
  }
}
}
