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
      values ("0.000179888, 0.000279725, 0.000519122, 0.001134209, 0.002756414, 0.004396080, 0.007073256, 0.008993538, 0.011449164, 0.014593171, 0.018605595", \
        "0.000271507, 0.000306502, 0.000552951, 0.001173868, 0.002800638, 0.004442648, 0.007123020, 0.009043002, 0.011500150, 0.014636239, 0.018646962", \
        "0.000550541, 0.000574049, 0.000634718, 0.001264506, 0.002900870, 0.004546606, 0.007230025, 0.009152816, 0.011610421, 0.014751049, 0.018761910", \
        "0.001336472, 0.001271239, 0.001294692, 0.001478333, 0.003125677, 0.004779772, 0.007470353, 0.009396408, 0.011856157, 0.014999230, 0.019016356", \
        "0.002237392, 0.002016864, 0.001928074, 0.002046967, 0.003328524, 0.004988205, 0.007685524, 0.009614647, 0.012077434, 0.015223109, 0.019241971", \
        "0.003788280, 0.003336421, 0.002974595, 0.002979515, 0.003642053, 0.005301116, 0.008006470, 0.009940555, 0.012407886, 0.015557752, 0.019579995", \
        "0.006319871, 0.005611609, 0.004779349, 0.004453741, 0.004753089, 0.005780898, 0.008486909, 0.010426287, 0.012900451, 0.016056933, 0.020085510", \
        "0.010322611, 0.009360364, 0.007924387, 0.006873588, 0.006906183, 0.007266054, 0.009218211, 0.011156128, 0.013635433, 0.016800612, 0.020838864", \
        "0.016551060, 0.015329953, 0.013259132, 0.011010915, 0.010283362, 0.010532041, 0.011125152, 0.012285736, 0.014748799, 0.017914200, 0.021962040", \
        "0.026193802, 0.024674746, 0.021954010, 0.018181734, 0.015764510, 0.015632352, 0.016075510, 0.016491691, 0.017055427, 0.019624453, 0.023655033");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000119746, 0.000240338, 0.000562174, 0.001421736, 0.003717059, 0.006043988, 0.009846313, 0.012573563, 0.016060189, 0.020516590, 0.026213642", \
        "0.000020286, 0.000162676, 0.000562124, 0.001421646, 0.003716945, 0.006044203, 0.009846014, 0.012573488, 0.016059947, 0.020516761, 0.026214055", \
        "0.000117759, 0.000058798, 0.000364264, 0.001421649, 0.003717095, 0.006043860, 0.009846100, 0.012573765, 0.016059581, 0.020517372, 0.026214765", \
        "0.000613731, 0.000532718, 0.000349701, 0.000973282, 0.003716777, 0.006044276, 0.009846456, 0.012574053, 0.016059872, 0.020516556, 0.026213779", \
        "0.000935482, 0.001011615, 0.000761426, 0.000696086, 0.003334041, 0.006043790, 0.009846525, 0.012573228, 0.016059561, 0.020516366, 0.026214141", \
        "0.001173196, 0.001562292, 0.001513514, 0.000954219, 0.002745458, 0.005527363, 0.009845987, 0.012573423, 0.016059323, 0.020517293, 0.026214774", \
        "0.001301716, 0.002032817, 0.002558098, 0.001944435, 0.002062325, 0.004632132, 0.009181188, 0.012460359, 0.016060863, 0.020516456, 0.026213479", \
        "0.001329426, 0.002345157, 0.003688915, 0.003675550, 0.002254213, 0.003530319, 0.007815681, 0.011071608, 0.015259114, 0.020509284, 0.026214137", \
        "0.001234458, 0.002491179, 0.004647567, 0.006096846, 0.004441640, 0.003413391, 0.006048708, 0.009070357, 0.013173018, 0.018506211, 0.025349034", \
        "0.000980288, 0.002444758, 0.005293301, 0.008801451, 0.008399117, 0.006591112, 0.005358020, 0.006974021, 0.010369210, 0.015422116, 0.022171132");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000185756, 0.000288830, 0.000536758, 0.001174261, 0.002855773, 0.004555188, 0.007330462, 0.009320312, 0.011865644, 0.015125054, 0.019283847", \
        "0.000276177, 0.000316283, 0.000571029, 0.001214135, 0.002900114, 0.004602077, 0.007380418, 0.009370380, 0.011917955, 0.015168852, 0.019325482", \
        "0.000554986, 0.000581044, 0.000653611, 0.001306048, 0.003001089, 0.004707228, 0.007488004, 0.009481018, 0.012028306, 0.015283987, 0.019441203", \
        "0.001348576, 0.001276412, 0.001306822, 0.001521123, 0.003228762, 0.004942218, 0.007731234, 0.009726536, 0.012276093, 0.015533870, 0.019697187", \
        "0.002284454, 0.002032181, 0.001938352, 0.002071256, 0.003434030, 0.005153100, 0.007947793, 0.009946790, 0.012499084, 0.015759306, 0.019926224", \
        "0.003889916, 0.003397265, 0.002986964, 0.003004878, 0.003748517, 0.005469367, 0.008272376, 0.010276770, 0.012832910, 0.016097223, 0.020265723", \
        "0.006481750, 0.005753941, 0.004829848, 0.004476419, 0.004809329, 0.005951869, 0.008758008, 0.010767559, 0.013331809, 0.016603170, 0.020776844", \
        "0.010547131, 0.009601875, 0.008087654, 0.006901557, 0.006967589, 0.007353575, 0.009495375, 0.011504312, 0.014074014, 0.017355680, 0.021540251", \
        "0.016846848, 0.015676429, 0.013595720, 0.011121485, 0.010339586, 0.010630303, 0.011262001, 0.012637678, 0.015195944, 0.018478585, 0.022673222", \
        "0.026563002, 0.025138103, 0.022500373, 0.018539700, 0.015824874, 0.015723285, 0.016231734, 0.016676480, 0.017275871, 0.020196517, 0.024380619");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000124861, 0.000250149, 0.000584582, 0.001477807, 0.003862417, 0.006281156, 0.010232459, 0.013066345, 0.016689456, 0.021321022, 0.027241342", \
        "0.000020427, 0.000173652, 0.000584603, 0.001477648, 0.003863044, 0.006280781, 0.010232293, 0.013066528, 0.016688979, 0.021319307, 0.027238223", \
        "0.000097590, 0.000044114, 0.000388562, 0.001477619, 0.003862547, 0.006280527, 0.010232428, 0.013064169, 0.016689636, 0.021317144, 0.027238579", \
        "0.000585213, 0.000474629, 0.000307243, 0.001031429, 0.003862878, 0.006280697, 0.010231742, 0.013066460, 0.016689651, 0.021321025, 0.027240135", \
        "0.000960758, 0.000963719, 0.000674272, 0.000716366, 0.003497953, 0.006279814, 0.010232605, 0.013064109, 0.016686436, 0.021321377, 0.027240093", \
        "0.001288025, 0.001585472, 0.001403736, 0.000848124, 0.002899627, 0.005792814, 0.010230775, 0.013064916, 0.016686340, 0.021320769, 0.027240483", \
        "0.001514029, 0.002191423, 0.002498424, 0.001742604, 0.002148326, 0.004883911, 0.009616718, 0.013010620, 0.016688968, 0.021320041, 0.027241391", \
        "0.001630410, 0.002669403, 0.003806792, 0.003434407, 0.002022872, 0.003693731, 0.008229870, 0.011616144, 0.015973370, 0.021319210, 0.027238226", \
        "0.001615665, 0.002978143, 0.005065043, 0.005964268, 0.003992209, 0.003118142, 0.006366366, 0.009571443, 0.013855651, 0.019400353, 0.026498917", \
        "0.001400138, 0.003086968, 0.006066915, 0.009058595, 0.007804662, 0.005910150, 0.005071521, 0.007179835, 0.010930634, 0.016260383, 0.023300240");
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
      values ("0.000361063, 0.000501329, 0.000827687, 0.001640189, 0.003776210, 0.005928365, 0.009464603, 0.011984972, 0.015237605, 0.019378389, 0.024676278", \
        "0.000739176, 0.000769096, 0.000987843, 0.001815627, 0.003960478, 0.006124075, 0.009654745, 0.012184529, 0.015441336, 0.019572281, 0.024849911", \
        "0.001604682, 0.001661860, 0.001736551, 0.002213388, 0.004378649, 0.006548301, 0.010084836, 0.012620170, 0.015856892, 0.019991181, 0.025280763", \
        "0.003367975, 0.003549201, 0.003769186, 0.003974706, 0.005323991, 0.007511915, 0.011061415, 0.013601197, 0.016843386, 0.020986178, 0.026278990", \
        "0.004862523, 0.005132899, 0.005512642, 0.005867862, 0.006273232, 0.008380834, 0.011945812, 0.014490437, 0.017738270, 0.021885454, 0.027182170", \
        "0.007040386, 0.007422679, 0.008007393, 0.008640968, 0.009169040, 0.009730369, 0.013271811, 0.015828538, 0.019085515, 0.023241800, 0.028545710", \
        "0.010227742, 0.010762013, 0.011599539, 0.012651660, 0.013549108, 0.013952676, 0.015263747, 0.017833026, 0.021108510, 0.025280174, 0.030597094", \
        "0.014919205, 0.015658414, 0.016824066, 0.018406417, 0.019984113, 0.020627830, 0.021249682, 0.021549792, 0.024136724, 0.028335763, 0.033679187", \
        "0.021864836, 0.022869069, 0.024468407, 0.026714508, 0.029318330, 0.030441847, 0.031424995, 0.031896841, 0.032367302, 0.033348452, 0.038292264", \
        "0.032187789, 0.033529364, 0.035699238, 0.038800427, 0.042740345, 0.044711160, 0.046403507, 0.047161357, 0.047890607, 0.048613022, 0.049272977");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000111733, 0.000312382, 0.000707445, 0.001761332, 0.004579555, 0.007436060, 0.012104056, 0.015455053, 0.019735327, 0.025190072, 0.032170167", \
        "0.000028851, 0.000053856, 0.000571881, 0.001761441, 0.004577783, 0.007432418, 0.012103334, 0.015446945, 0.019721264, 0.025184512, 0.032170242", \
        "0.000058265, 0.000063816, 0.000065685, 0.001384018, 0.004579731, 0.007436627, 0.012102911, 0.015441313, 0.019728548, 0.025184948, 0.032186386", \
        "0.000090884, 0.000160481, 0.000198058, 0.000267451, 0.003731515, 0.007338130, 0.012103221, 0.015439503, 0.019728232, 0.025197191, 0.032193354", \
        "0.000064014, 0.000186929, 0.000312840, 0.000371712, 0.002635596, 0.006232753, 0.012021188, 0.015447245, 0.019723307, 0.025201148, 0.032182507", \
        "0.000029335, 0.000167986, 0.000422941, 0.000558137, 0.001094700, 0.004586514, 0.010424642, 0.014683137, 0.019693098, 0.025187523, 0.032168896", \
        "0.000071197, 0.000113126, 0.000468531, 0.000835178, 0.000981161, 0.002204754, 0.007952667, 0.012132373, 0.017516757, 0.024470056, 0.032191812", \
        "0.000239420, 0.000070663, 0.000432035, 0.001108658, 0.001424218, 0.001548997, 0.004277661, 0.008392332, 0.013732023, 0.020563053, 0.029357813", \
        "0.000577145, 0.000165793, 0.000322576, 0.001237978, 0.002100979, 0.002225306, 0.002399466, 0.003314265, 0.008137737, 0.014881466, 0.023606349", \
        "0.001184810, 0.000540884, 0.000192308, 0.001188833, 0.002824994, 0.003275017, 0.003448599, 0.003577207, 0.003605041, 0.006790643, 0.015047680");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000380104, 0.000531417, 0.000883832, 0.001762452, 0.004073141, 0.006403661, 0.010229793, 0.012944749, 0.016474143, 0.020953219, 0.026677731", \
        "0.000744110, 0.000768705, 0.001043356, 0.001937749, 0.004257412, 0.006597717, 0.010415740, 0.013149767, 0.016675029, 0.021139453, 0.026842080", \
        "0.001619530, 0.001673023, 0.001746109, 0.002334925, 0.004675607, 0.007022461, 0.010847716, 0.013588647, 0.017091660, 0.021563552, 0.027275731", \
        "0.003424698, 0.003597344, 0.003799826, 0.003995520, 0.005621406, 0.007986695, 0.011825402, 0.014572059, 0.018079773, 0.022560752, 0.028286080", \
        "0.004947489, 0.005217739, 0.005576322, 0.005904550, 0.006505342, 0.008855681, 0.012710030, 0.015462770, 0.018975700, 0.023461329, 0.029191126", \
        "0.007156713, 0.007550505, 0.008125554, 0.008714237, 0.009214853, 0.010167926, 0.014037648, 0.016801910, 0.020324437, 0.024818422, 0.030555051", \
        "0.010378733, 0.010938372, 0.011791866, 0.012796190, 0.013631749, 0.014021155, 0.016024749, 0.018808245, 0.022349345, 0.026858955, 0.032609214", \
        "0.015105479, 0.015889085, 0.017105068, 0.018674840, 0.020141365, 0.020746682, 0.021352869, 0.022183651, 0.025380255, 0.029919462, 0.035695016", \
        "0.022085914, 0.023158109, 0.024849514, 0.027148726, 0.029632454, 0.030673698, 0.031598239, 0.032057659, 0.032576853, 0.034638696, 0.040315035", \
        "0.032431929, 0.033879084, 0.036195793, 0.039444176, 0.043336617, 0.045171736, 0.046738732, 0.047450089, 0.048145552, 0.048853383, 0.049855719");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001335170, 0.003565330, 0.009520620, 0.025423200, 0.041544400, 0.067888300, 0.086783300, 0.110937200, 0.141813700, 0.181284000");
      values ("0.000143795, 0.000338968, 0.000766784, 0.001909745, 0.004961290, 0.008055010, 0.013110465, 0.016736219, 0.021371618, 0.027298071, 0.034869920", \
        "0.000026307, 0.000083818, 0.000658272, 0.001909791, 0.004961473, 0.008055067, 0.013111048, 0.016736901, 0.021371182, 0.027295831, 0.034870013", \
        "0.000055866, 0.000062967, 0.000108390, 0.001572203, 0.004960984, 0.008054625, 0.013110218, 0.016736949, 0.021371923, 0.027296273, 0.034873003", \
        "0.000106152, 0.000162471, 0.000191021, 0.000388938, 0.004212731, 0.008004805, 0.013110218, 0.016737173, 0.021370911, 0.027296684, 0.034871114", \
        "0.000092626, 0.000209538, 0.000304414, 0.000367323, 0.003109060, 0.007004208, 0.013082624, 0.016736294, 0.021372374, 0.027295929, 0.034872696", \
        "0.000054935, 0.000218815, 0.000441167, 0.000538559, 0.001493751, 0.005339983, 0.011694204, 0.016214847, 0.021364122, 0.027298385, 0.034874245", \
        "0.000127287, 0.000180630, 0.000540174, 0.000823749, 0.000965904, 0.002885622, 0.009175145, 0.013720546, 0.019545108, 0.026832454, 0.034868142", \
        "0.000348352, 0.000130710, 0.000566425, 0.001159323, 0.001377674, 0.001547368, 0.005430533, 0.009937030, 0.015726089, 0.023154076, 0.032668990", \
        "0.000748337, 0.000299332, 0.000501710, 0.001420336, 0.002063000, 0.002163033, 0.002524478, 0.004517755, 0.010042676, 0.017403393, 0.026867407", \
        "0.001434946, 0.000801822, 0.000361088, 0.001525352, 0.002923805, 0.003218716, 0.003367431, 0.003532712, 0.004260233, 0.008994113, 0.018217097");
    }
  }
}
}
