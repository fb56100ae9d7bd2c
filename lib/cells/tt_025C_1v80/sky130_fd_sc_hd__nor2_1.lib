/* written by odspreadbench (lib --corner tt_025C_1v80 --out lib) from its own ngspice 45 runs */
cell ("sky130_fd_sc_hd__nor2_1") {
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
  capacitance : 0.002119614;
  rise_capacitance : 0.002119717;
  fall_capacitance : 0.002119511;
  max_transition : 1.500000000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
}
pin ("B") {
  direction : "input";
  capacitance : 0.002142419;
  rise_capacitance : 0.002142544;
  fall_capacitance : 0.002142294;
  max_transition : 1.500000000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
}
pin ("Y") {
  direction : "output";
  function : "(!(A|B))";
  max_capacitance : 0.086069500;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
  timing () {
    related_pin : "A";
    timing_sense : "negative_unate";
    timing_type : "combinational";
    cell_rise ("nldm_10x12") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.001811100, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.034845350, 0.043510790, 0.051329930, 0.063083390, 0.107661900, 0.211023100, 0.306712900, 0.453460800, 0.554053600, 0.678685800, 0.833086900, 1.024469000", \
        "0.039259860, 0.047761840, 0.055507850, 0.067243320, 0.112028400, 0.215759100, 0.311617300, 0.458507200, 0.559155000, 0.683829300, 0.838329900, 1.029643000", \
        "0.048849550, 0.057380830, 0.065019780, 0.076614870, 0.121238300, 0.225187900, 0.321239400, 0.468327100, 0.569074200, 0.693845400, 0.848396800, 1.039858000", \
        "0.062228170, 0.073845030, 0.083442880, 0.096893940, 0.142152100, 0.245981800, 0.342122700, 0.489385400, 0.590231400, 0.715104500, 0.869761800, 1.061323000", \
        "0.070850470, 0.084712710, 0.095874110, 0.111216600, 0.161363600, 0.265194600, 0.361320400, 0.508617900, 0.609501000, 0.734422700, 0.889130900, 1.080752000", \
        "0.081068940, 0.097882930, 0.111272600, 0.129331500, 0.186523100, 0.294625400, 0.390736400, 0.538025900, 0.638922600, 0.763869700, 0.918615600, 1.110284000", \
        "0.094535720, 0.114438400, 0.130441200, 0.152014300, 0.218710700, 0.338844700, 0.435767100, 0.583049900, 0.683932800, 0.808874300, 0.963626200, 1.155312000", \
        "0.113317800, 0.136455100, 0.155216900, 0.180724300, 0.259606900, 0.397057400, 0.503220100, 0.651877500, 0.752765400, 0.877687000, 1.032411000, 1.224072000", \
        "0.139081800, 0.165984000, 0.187854700, 0.217726100, 0.311064500, 0.471609300, 0.592145300, 0.754820100, 0.857720500, 0.982720000, 1.137445000, 1.329070000", \
        "0.174245800, 0.205610900, 0.231133500, 0.266033100, 0.375821300, 0.565762400, 0.705713600, 0.890592300, 1.005553000, 1.139729000, 1.297363000, 1.489109000");
    }
    rise_transition ("nldm_10x12") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.001811100, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.026098710, 0.037311470, 0.047739230, 0.063737800, 0.125928500, 0.272428400, 0.408646800, 0.617829100, 0.761289700, 0.939070300, 1.159388000, 1.432411000", \
        "0.026161930, 0.037337190, 0.047750670, 0.063741020, 0.125928700, 0.272429100, 0.408646800, 0.617828100, 0.761288500, 0.939069500, 1.159388000, 1.432414000", \
        "0.028463650, 0.038500350, 0.048237520, 0.063874170, 0.125929500, 0.272428900, 0.408647300, 0.617829700, 0.761288900, 0.939070500, 1.159388000, 1.432413000", \
        "0.040214980, 0.049782210, 0.057762150, 0.071009540, 0.127920200, 0.272429900, 0.408646500, 0.617829600, 0.761288800, 0.939069600, 1.159388000, 1.432414000", \
        "0.049747480, 0.059528110, 0.068437090, 0.081866100, 0.134163500, 0.273032800, 0.408647900, 0.617828100, 0.761289900, 0.939072200, 1.159388000, 1.432412000", \
        "0.062715510, 0.073357380, 0.082829770, 0.096810500, 0.147927600, 0.278931100, 0.409909100, 0.617829900, 0.761290400, 0.939072000, 1.159386000, 1.432409000", \
        "0.078926060, 0.091020360, 0.101719800, 0.117208400, 0.171737600, 0.294438500, 0.419032700, 0.619946200, 0.761411900, 0.939072100, 1.159385000, 1.432415000", \
        "0.099138480, 0.112830900, 0.125135700, 0.142969100, 0.203731700, 0.327282000, 0.442860700, 0.633884700, 0.770021400, 0.942330700, 1.159650000, 1.432415000", \
        "0.125827200, 0.140906500, 0.154778400, 0.175188400, 0.244993200, 0.379623100, 0.492652300, 0.670163400, 0.798921500, 0.963423300, 1.172528000, 1.437248000", \
        "0.162480700, 0.178742000, 0.194065600, 0.216985600, 0.297051500, 0.449370000, 0.571128400, 0.745389200, 0.864396100, 1.018371000, 1.216202000, 1.468962000");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000392175, 0.000519193, 0.000814135, 0.001497863, 0.003090645, 0.004566827, 0.006831590, 0.008383650, 0.010307716, 0.012693967, 0.015645104", \
        "0.000449139, 0.000567235, 0.000854434, 0.001534123, 0.003128953, 0.004606788, 0.006871830, 0.008425666, 0.010348160, 0.012730192, 0.015679604", \
        "0.000686894, 0.000751885, 0.001005607, 0.001656925, 0.003235523, 0.004710441, 0.006975416, 0.008528727, 0.010453229, 0.012837198, 0.015794194", \
        "0.001466771, 0.001501305, 0.001602534, 0.002019198, 0.003521313, 0.004968428, 0.007214686, 0.008761145, 0.010680307, 0.013060168, 0.016012414", \
        "0.002086864, 0.002130451, 0.002222244, 0.002439777, 0.003825249, 0.005238252, 0.007456539, 0.008992001, 0.010901624, 0.013274433, 0.016219925", \
        "0.003102283, 0.003095152, 0.003167774, 0.003393994, 0.004335792, 0.005692536, 0.007861049, 0.009375158, 0.011266078, 0.013622679, 0.016554593", \
        "0.005137343, 0.004865970, 0.004703160, 0.004825157, 0.005433700, 0.006460776, 0.008542859, 0.010017795, 0.011873566, 0.014198709, 0.017103572", \
        "0.008838813, 0.008204100, 0.007471137, 0.007157795, 0.007533439, 0.008129219, 0.009706310, 0.011111975, 0.012900867, 0.015167712, 0.018018833", \
        "0.014831530, 0.013850477, 0.012412987, 0.011148932, 0.010966518, 0.011355219, 0.012240617, 0.013005502, 0.014670467, 0.016824502, 0.019574291", \
        "0.024238224, 0.022924190, 0.020751398, 0.018122437, 0.016620564, 0.016634399, 0.017180635, 0.017718659, 0.018508511, 0.019712997, 0.022264444");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000270123, 0.000410257, 0.000766489, 0.001628324, 0.003673976, 0.005578267, 0.008504051, 0.010511972, 0.012998302, 0.016080580, 0.019902152", \
        "0.000265939, 0.000408693, 0.000766254, 0.001628463, 0.003673606, 0.005579339, 0.008504199, 0.010511083, 0.013000384, 0.016079970, 0.019902527", \
        "0.000122841, 0.000290458, 0.000746722, 0.001628198, 0.003674320, 0.005578147, 0.008503968, 0.010512826, 0.012999775, 0.016080322, 0.019899174", \
        "0.000099655, 0.000137961, 0.000497049, 0.001461830, 0.003673911, 0.005579431, 0.008504279, 0.010512636, 0.012999119, 0.016082042, 0.019899057", \
        "0.000235037, 0.000099115, 0.000346002, 0.001284802, 0.003538294, 0.005578573, 0.008505121, 0.010512607, 0.012999850, 0.016083041, 0.019898687", \
        "0.000885710, 0.000703015, 0.000488593, 0.000999114, 0.003279519, 0.005372464, 0.008504574, 0.010511166, 0.012998346, 0.016082443, 0.019899898", \
        "0.001894259, 0.001826253, 0.001468064, 0.001138000, 0.002875381, 0.004973869, 0.008195552, 0.010401847, 0.012999091, 0.016083473, 0.019899139", \
        "0.002764341, 0.003001476, 0.003040170, 0.002358520, 0.002456379, 0.004384841, 0.007589510, 0.009795687, 0.012535711, 0.015911997, 0.019900546", \
        "0.003289945, 0.003828115, 0.004594076, 0.004611459, 0.003481961, 0.003894790, 0.006718151, 0.008889216, 0.011618890, 0.015009246, 0.019207093", \
        "0.003635815, 0.004369160, 0.005791528, 0.007260938, 0.006496557, 0.005614425, 0.006116996, 0.007786385, 0.010322730, 0.013635194, 0.017815991");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000404282, 0.000535799, 0.000841033, 0.001548525, 0.003196994, 0.004725007, 0.007068878, 0.008675731, 0.010667463, 0.013137272, 0.016191090", \
        "0.000459943, 0.000582862, 0.000880387, 0.001583936, 0.003234585, 0.004763688, 0.007108541, 0.008716618, 0.010706687, 0.013171795, 0.016225827", \
        "0.000691023, 0.000765952, 0.001030162, 0.001705040, 0.003339198, 0.004865375, 0.007209921, 0.008817586, 0.010809446, 0.013277403, 0.016336753", \
        "0.001491281, 0.001524948, 0.001628002, 0.002067978, 0.003622042, 0.005119750, 0.007444518, 0.009044698, 0.011031095, 0.013494960, 0.016549645", \
        "0.002122786, 0.002168749, 0.002259507, 0.002473888, 0.003928018, 0.005388658, 0.007683839, 0.009272587, 0.011248963, 0.013705092, 0.016753159", \
        "0.003150298, 0.003138482, 0.003219363, 0.003455591, 0.004446089, 0.005847570, 0.008088189, 0.009653799, 0.011610269, 0.014048486, 0.017082533", \
        "0.005310230, 0.004971170, 0.004765653, 0.004898185, 0.005534019, 0.006626777, 0.008777576, 0.010300259, 0.012218441, 0.014622879, 0.017627200", \
        "0.009219702, 0.008503965, 0.007629839, 0.007246828, 0.007653760, 0.008276265, 0.009956078, 0.011407354, 0.013257015, 0.015597197, 0.018543816", \
        "0.015417458, 0.014413006, 0.012831957, 0.011332289, 0.011106827, 0.011527468, 0.012457096, 0.013316850, 0.015046056, 0.017272306, 0.020113040", \
        "0.025051537, 0.023781879, 0.021563377, 0.018620796, 0.016828814, 0.016838634, 0.017432096, 0.018001984, 0.018829502, 0.020181517, 0.022832084");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000279531, 0.000423875, 0.000793020, 0.001686947, 0.003808825, 0.005784722, 0.008820033, 0.010901393, 0.013481589, 0.016678979, 0.020639887", \
        "0.000275665, 0.000422423, 0.000792757, 0.001686936, 0.003808887, 0.005784258, 0.008819824, 0.010901570, 0.013479915, 0.016679526, 0.020639615", \
        "0.000130831, 0.000304451, 0.000775806, 0.001686647, 0.003808808, 0.005784510, 0.008819620, 0.010900811, 0.013480134, 0.016678663, 0.020642207", \
        "0.000087600, 0.000149018, 0.000527080, 0.001524269, 0.003808657, 0.005784151, 0.008819727, 0.010901114, 0.013481635, 0.016678041, 0.020641199", \
        "0.000195660, 0.000052076, 0.000373181, 0.001346868, 0.003678783, 0.005784667, 0.008819388, 0.010901211, 0.013480955, 0.016678147, 0.020641430", \
        "0.000725431, 0.000524015, 0.000367972, 0.001053277, 0.003419683, 0.005588604, 0.008819569, 0.010901512, 0.013481292, 0.016678323, 0.020640921", \
        "0.001762828, 0.001609002, 0.001182411, 0.001053792, 0.003011855, 0.005188726, 0.008522755, 0.010817985, 0.013481235, 0.016677491, 0.020641222", \
        "0.002909507, 0.003008699, 0.002798460, 0.001991920, 0.002500157, 0.004582207, 0.007912834, 0.010205612, 0.013034860, 0.016539528, 0.020640851", \
        "0.003781729, 0.004232645, 0.004701869, 0.004235358, 0.003157267, 0.003946805, 0.007020363, 0.009281565, 0.012108981, 0.015627723, 0.019980038", \
        "0.004406532, 0.005149675, 0.006415776, 0.007255234, 0.005827447, 0.005120976, 0.006175822, 0.008076140, 0.010770108, 0.014240214, 0.018575396");
    }
    cell_fall ("nldm_10x12") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.001811100, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.014714490, 0.017375190, 0.019711650, 0.023158430, 0.035925550, 0.065017010, 0.091791090, 0.132759500, 0.160787100, 0.195574100, 0.238562400, 0.291861700", \
        "0.019669330, 0.022186750, 0.024483950, 0.027919990, 0.040716070, 0.069847090, 0.096644300, 0.137648300, 0.165724900, 0.200489900, 0.243542300, 0.296867600", \
        "0.028325380, 0.032001690, 0.034994430, 0.039064970, 0.052082870, 0.081215510, 0.108026400, 0.149051000, 0.177142400, 0.211928900, 0.255011800, 0.308382200", \
        "0.039162470, 0.044796720, 0.049421680, 0.055737790, 0.075231870, 0.107824700, 0.134553700, 0.175533300, 0.203611800, 0.238391400, 0.281477000, 0.334855000", \
        "0.045031980, 0.051975400, 0.057706600, 0.065563440, 0.089907750, 0.130400600, 0.159080800, 0.199940900, 0.227975500, 0.262720800, 0.305779200, 0.359138900", \
        "0.050695140, 0.059234720, 0.066307650, 0.076038740, 0.106359700, 0.156928400, 0.192588900, 0.237264600, 0.265190600, 0.299844000, 0.342826800, 0.396124400", \
        "0.055378140, 0.065871700, 0.074586220, 0.086592400, 0.124196700, 0.187286200, 0.231790800, 0.287381500, 0.320095000, 0.356592500, 0.399401200, 0.452545300", \
        "0.057779650, 0.070666630, 0.081382600, 0.096179410, 0.142637400, 0.221066900, 0.276592000, 0.345933500, 0.386670700, 0.432034500, 0.482539700, 0.538761100", \
        "0.055852520, 0.071626300, 0.084774500, 0.102965200, 0.160224400, 0.257295700, 0.326362100, 0.412837200, 0.463649500, 0.520185200, 0.583052200, 0.652930700", \
        "0.046405360, 0.065641450, 0.081720990, 0.103980400, 0.174321200, 0.294093800, 0.379612100, 0.487087800, 0.550391100, 0.620879400, 0.699270500, 0.786355700");
    }
    fall_transition ("nldm_10x12") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.001811100, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.009166982, 0.012198290, 0.014942170, 0.019089800, 0.035063720, 0.072681850, 0.107700200, 0.161493500, 0.198403400, 0.244131600, 0.300788200, 0.371000500", \
        "0.009784846, 0.012461760, 0.015010990, 0.019006710, 0.035042100, 0.072681030, 0.107701000, 0.161497400, 0.198396900, 0.244123200, 0.300788400, 0.371008400", \
        "0.015090260, 0.017865190, 0.020107520, 0.023151490, 0.036537180, 0.072672650, 0.107704700, 0.161501800, 0.198404000, 0.244129700, 0.300789700, 0.371018300", \
        "0.024778630, 0.028974180, 0.032309940, 0.036783430, 0.050473370, 0.079188670, 0.110118300, 0.161598900, 0.198405400, 0.244131500, 0.300800500, 0.370997600", \
        "0.032122460, 0.037357870, 0.041500990, 0.047028040, 0.063708980, 0.091936550, 0.119022800, 0.165857900, 0.200194400, 0.244393100, 0.300796200, 0.371006900", \
        "0.041906560, 0.048455480, 0.053624600, 0.060494980, 0.081057140, 0.114744000, 0.139268900, 0.180083000, 0.210971200, 0.251396300, 0.303849300, 0.371518400", \
        "0.055068200, 0.063282320, 0.069737390, 0.078297740, 0.103772500, 0.145023200, 0.174171000, 0.211676900, 0.238129900, 0.273647400, 0.320756000, 0.382580800", \
        "0.072955460, 0.083308660, 0.091403470, 0.102085900, 0.133658000, 0.184501500, 0.220117000, 0.264912400, 0.291606500, 0.322287000, 0.362584000, 0.416856600", \
        "0.097485830, 0.110628600, 0.120840100, 0.134243300, 0.173435300, 0.236129500, 0.279929500, 0.334732700, 0.367120300, 0.403435200, 0.444331700, 0.491209000", \
        "0.131511300, 0.148272300, 0.161245600, 0.178148600, 0.227041800, 0.304282000, 0.358179200, 0.425564600, 0.465253200, 0.509643100, 0.559237200, 0.614885100");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000650246, 0.000752907, 0.000978619, 0.001493112, 0.002693651, 0.003806450, 0.005512626, 0.006670826, 0.008136498, 0.009922501, 0.012119058", \
        "0.000782447, 0.000883827, 0.001141699, 0.001668657, 0.002873240, 0.003987564, 0.005696056, 0.006866720, 0.008316866, 0.010114396, 0.012336468", \
        "0.001728315, 0.001743860, 0.001773963, 0.002062310, 0.003288871, 0.004407830, 0.006119928, 0.007292177, 0.008743597, 0.010542194, 0.012768871", \
        "0.003755212, 0.003797418, 0.003868325, 0.003971175, 0.004244685, 0.005362598, 0.007086718, 0.008263935, 0.009720030, 0.011522140, 0.013752936", \
        "0.005500533, 0.005573894, 0.005699636, 0.005872461, 0.006087452, 0.006304322, 0.007959190, 0.009142911, 0.010604154, 0.012411260, 0.014646442", \
        "0.008027228, 0.008143888, 0.008355678, 0.008661675, 0.009006462, 0.009195838, 0.009461204, 0.010458822, 0.011930513, 0.013746010, 0.015990381", \
        "0.011697981, 0.011872281, 0.012199865, 0.012711471, 0.013311153, 0.013608681, 0.013914539, 0.014072967, 0.014280603, 0.015745159, 0.018004293", \
        "0.017047738, 0.017300951, 0.017784398, 0.018572368, 0.019595962, 0.020109073, 0.020595052, 0.020833659, 0.021082264, 0.021332266, 0.021629126", \
        "0.024872911, 0.025235507, 0.025930920, 0.027086586, 0.028701044, 0.029586883, 0.030427796, 0.030822212, 0.031204712, 0.031585140, 0.031967538", \
        "0.036358194, 0.036869990, 0.037856719, 0.039510820, 0.041896661, 0.043308612, 0.044751228, 0.045443409, 0.046098214, 0.046725321, 0.047317093");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000394738, 0.000507004, 0.000781701, 0.001446125, 0.003026784, 0.004497414, 0.006751746, 0.008301027, 0.010220058, 0.012592362, 0.015529778", \
        "0.000140761, 0.000320133, 0.000703150, 0.001452780, 0.003027048, 0.004495784, 0.006752714, 0.008301586, 0.010219694, 0.012595413, 0.015538988", \
        "0.000074524, 0.000079019, 0.000148311, 0.001016256, 0.003008708, 0.004500233, 0.006755767, 0.008296982, 0.010217415, 0.012593038, 0.015537134", \
        "0.000148019, 0.000150695, 0.000168524, 0.000223502, 0.001810440, 0.003662096, 0.006531293, 0.008288116, 0.010214007, 0.012595386, 0.015534700", \
        "0.000206539, 0.000215971, 0.000245832, 0.000305259, 0.000754529, 0.002569579, 0.005407854, 0.007349327, 0.009788422, 0.012570199, 0.015540044", \
        "0.000270494, 0.000287529, 0.000350804, 0.000443067, 0.000571255, 0.001018751, 0.003752176, 0.005689512, 0.008099312, 0.011099065, 0.014826587", \
        "0.000340905, 0.000351943, 0.000449902, 0.000636918, 0.000801462, 0.000905457, 0.001467911, 0.003243839, 0.005620879, 0.008584477, 0.012262816", \
        "0.000436436, 0.000415295, 0.000510103, 0.000829584, 0.001160422, 0.001272117, 0.001417528, 0.001467338, 0.002195544, 0.004882111, 0.008508307", \
        "0.000590982, 0.000516618, 0.000530181, 0.000935499, 0.001594774, 0.001834748, 0.001994226, 0.002091510, 0.002199054, 0.002285088, 0.003357035", \
        "0.000853808, 0.000717081, 0.000586783, 0.000908121, 0.001932447, 0.002481149, 0.002878377, 0.003028069, 0.003123321, 0.003243921, 0.003424195");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000697278, 0.000807226, 0.001051230, 0.001609777, 0.002913228, 0.004121643, 0.005975927, 0.007232319, 0.008819318, 0.010766148, 0.013152596", \
        "0.000810001, 0.000942792, 0.001215941, 0.001785595, 0.003093348, 0.004303284, 0.006158244, 0.007429082, 0.009004048, 0.010953267, 0.013372823", \
        "0.001744193, 0.001759585, 0.001787848, 0.002182790, 0.003510674, 0.004725421, 0.006584220, 0.007857037, 0.009433307, 0.011385637, 0.013804270", \
        "0.003803264, 0.003841725, 0.003907082, 0.004006830, 0.004454772, 0.005684397, 0.007555731, 0.008833792, 0.010414690, 0.012371159, 0.014793627", \
        "0.005591370, 0.005658787, 0.005773672, 0.005932795, 0.006141149, 0.006572209, 0.008432069, 0.009716402, 0.011302965, 0.013264442, 0.015691157", \
        "0.008181206, 0.008295032, 0.008493715, 0.008772968, 0.009093612, 0.009277270, 0.009826099, 0.011038505, 0.012635267, 0.014606408, 0.017041375", \
        "0.011939007, 0.012114837, 0.012438059, 0.012919670, 0.013466897, 0.013743739, 0.014039747, 0.014217054, 0.014803469, 0.016616185, 0.019066639", \
        "0.017397936, 0.017662305, 0.018160143, 0.018935043, 0.019885726, 0.020349888, 0.020803105, 0.021033801, 0.021274374, 0.021541634, 0.022394545", \
        "0.025359137, 0.025748867, 0.026477707, 0.027665297, 0.029225895, 0.030038276, 0.030802773, 0.031165883, 0.031524851, 0.031885661, 0.032260007", \
        "0.037008296, 0.037562159, 0.038620287, 0.040357461, 0.042770172, 0.044124214, 0.045453550, 0.046079756, 0.046677257, 0.047249922, 0.047810517");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000425247, 0.000549451, 0.000849364, 0.001574103, 0.003293889, 0.004892412, 0.007346689, 0.009029424, 0.011114277, 0.013698584, 0.016899337", \
        "0.000190921, 0.000386280, 0.000805211, 0.001579268, 0.003293738, 0.004892649, 0.007346935, 0.009029143, 0.011113934, 0.013697713, 0.016899217", \
        "0.000076974, 0.000080400, 0.000221763, 0.001181721, 0.003288865, 0.004891733, 0.007346037, 0.009029774, 0.011114626, 0.013697875, 0.016899466", \
        "0.000151819, 0.000153189, 0.000171961, 0.000246928, 0.002134200, 0.004152843, 0.007205501, 0.009026339, 0.011115411, 0.013697473, 0.016899083", \
        "0.000216550, 0.000224640, 0.000247748, 0.000304041, 0.001032179, 0.003043706, 0.006133374, 0.008253818, 0.010837588, 0.013686213, 0.016897713", \
        "0.000292160, 0.000314054, 0.000366051, 0.000436743, 0.000571908, 0.001407771, 0.004461955, 0.006576011, 0.009195281, 0.012446033, 0.016422874", \
        "0.000376175, 0.000406499, 0.000506362, 0.000649838, 0.000781382, 0.000898321, 0.002026334, 0.004068675, 0.006675378, 0.009910660, 0.013929565", \
        "0.000475034, 0.000498111, 0.000635692, 0.000913424, 0.001149629, 0.001245640, 0.001406257, 0.001673689, 0.003021105, 0.006122509, 0.010110479", \
        "0.000631990, 0.000603534, 0.000725813, 0.001154431, 0.001663034, 0.001825693, 0.001962247, 0.002050187, 0.002186040, 0.002565293, 0.004626232", \
        "0.000991629, 0.000843177, 0.000807176, 0.001289282, 0.002213713, 0.002607581, 0.002855725, 0.002941528, 0.003049438, 0.003182980, 0.003366481");
    }
  }
  timing () {
    related_pin : "B";
    timing_sense : "negative_unate";
    timing_type : "combinational";
    cell_rise ("nldm_10x12") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.001811100, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.025628230, 0.034539070, 0.042526210, 0.054450090, 0.099275920, 0.202712400, 0.298388400, 0.445096700, 0.545659900, 0.670232400, 0.824604100, 1.015940000", \
        "0.028959330, 0.037451280, 0.045263140, 0.057109520, 0.102178000, 0.206114400, 0.302012200, 0.448906800, 0.549546700, 0.674206500, 0.828641300, 1.019966000", \
        "0.038702700, 0.047433290, 0.054815850, 0.066265700, 0.110820800, 0.214904000, 0.311029100, 0.458166000, 0.558920800, 0.683690300, 0.838231200, 1.029672000", \
        "0.052329530, 0.065526510, 0.075931970, 0.089798760, 0.134170300, 0.237269200, 0.333243700, 0.480427300, 0.581251600, 0.706109500, 0.860748200, 1.052294000", \
        "0.060989520, 0.076860910, 0.089476160, 0.106309100, 0.156991000, 0.258988600, 0.354553000, 0.501484600, 0.602242300, 0.727065500, 0.881696500, 1.073253000", \
        "0.071713450, 0.090359200, 0.105432600, 0.125746200, 0.187234300, 0.293120700, 0.387943900, 0.534286500, 0.634824200, 0.759478400, 0.913985700, 1.105462000", \
        "0.085661970, 0.107109800, 0.124707300, 0.148783100, 0.223013500, 0.346107700, 0.440112800, 0.585387500, 0.685464100, 0.809719200, 0.963896200, 1.155104000", \
        "0.104334800, 0.128804300, 0.148996100, 0.176917400, 0.265199900, 0.414377100, 0.520698400, 0.664919900, 0.764189400, 0.887695200, 1.041194000, 1.231813000", \
        "0.129753900, 0.157679200, 0.180731000, 0.212702700, 0.315649700, 0.495119700, 0.624138700, 0.787479400, 0.886484300, 1.008755000, 1.161061000, 1.350569000", \
        "0.164931800, 0.196797900, 0.223147300, 0.259678800, 0.378012500, 0.590464000, 0.746431600, 0.944674000, 1.062590000, 1.195124000, 1.346975000, 1.534644000");
    }
    rise_transition ("nldm_10x12") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.001811100, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.025964590, 0.037262880, 0.047718800, 0.063731720, 0.125928500, 0.272428200, 0.408646900, 0.617827500, 0.761289100, 0.939068700, 1.159383000, 1.432407000", \
        "0.025733780, 0.037169250, 0.047678310, 0.063720370, 0.125928300, 0.272429100, 0.408646600, 0.617828500, 0.761289000, 0.939069800, 1.159387000, 1.432413000", \
        "0.031220840, 0.040112590, 0.049178260, 0.063989850, 0.125924600, 0.272428900, 0.408647100, 0.617829100, 0.761288200, 0.939069000, 1.159388000, 1.432413000", \
        "0.043611050, 0.056076010, 0.064538410, 0.076127200, 0.129022800, 0.272428900, 0.408647300, 0.617829700, 0.761289600, 0.939071200, 1.159386000, 1.432412000", \
        "0.051294210, 0.065415580, 0.076615290, 0.091698210, 0.139207300, 0.273098400, 0.408647400, 0.617829400, 0.761290100, 0.939067700, 1.159388000, 1.432413000", \
        "0.061643200, 0.078080430, 0.091178840, 0.108646900, 0.160468200, 0.282127500, 0.409991700, 0.617829200, 0.761290400, 0.939071300, 1.159388000, 1.432412000", \
        "0.075449580, 0.094390100, 0.109816700, 0.130578400, 0.193145400, 0.307125500, 0.424196200, 0.620123500, 0.761274300, 0.939069500, 1.159384000, 1.432415000", \
        "0.094584160, 0.115828900, 0.133598000, 0.158078300, 0.233035900, 0.356799300, 0.462541600, 0.642002200, 0.773454400, 0.942683100, 1.159394000, 1.432413000", \
        "0.122000100, 0.145308300, 0.165203800, 0.193217300, 0.282481500, 0.431168700, 0.537964300, 0.700381000, 0.820074200, 0.975955600, 1.177854000, 1.437824000", \
        "0.162114300, 0.187315200, 0.209127600, 0.240309700, 0.343795800, 0.523461000, 0.651039700, 0.814704200, 0.923478900, 1.064481000, 1.248426000, 1.488014000");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000379615, 0.000509538, 0.000801695, 0.001483560, 0.003076151, 0.004551935, 0.006815433, 0.008367491, 0.010291201, 0.012673483, 0.015625640", \
        "0.000392037, 0.000530082, 0.000832125, 0.001517868, 0.003114998, 0.004593142, 0.006859458, 0.008412999, 0.010336598, 0.012720583, 0.015672265", \
        "0.000602663, 0.000598358, 0.000908715, 0.001605455, 0.003212579, 0.004695179, 0.006965304, 0.008520057, 0.010445769, 0.012831043, 0.015786021", \
        "0.001342853, 0.001328526, 0.001372655, 0.001832176, 0.003442846, 0.004933096, 0.007211132, 0.008770010, 0.010698855, 0.013087661, 0.016045714", \
        "0.002195587, 0.002071001, 0.002026333, 0.002111265, 0.003661787, 0.005152230, 0.007434610, 0.008996199, 0.010928451, 0.013319144, 0.016279980", \
        "0.003756522, 0.003409412, 0.003130758, 0.003110687, 0.004018897, 0.005494007, 0.007774141, 0.009337969, 0.011272882, 0.013668418, 0.016632275", \
        "0.006439476, 0.005811527, 0.005076664, 0.004697857, 0.004864060, 0.006049447, 0.008302811, 0.009860940, 0.011795756, 0.014193289, 0.017161974", \
        "0.010778431, 0.009891619, 0.008551300, 0.007402935, 0.007149886, 0.007364483, 0.009156090, 0.010688357, 0.012606078, 0.014996977, 0.017963388", \
        "0.017574170, 0.016462540, 0.014532071, 0.012175771, 0.010895041, 0.010854399, 0.011169247, 0.012062388, 0.013915804, 0.016260140, 0.019203791", \
        "0.028084447, 0.026753281, 0.024299963, 0.020571224, 0.017290704, 0.016570066, 0.016477064, 0.016645320, 0.016951640, 0.018356760, 0.021198292");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000271360, 0.000411416, 0.000766780, 0.001628352, 0.003674096, 0.005579231, 0.008505207, 0.010512319, 0.012999129, 0.016082711, 0.019901740", \
        "0.000272958, 0.000414549, 0.000767518, 0.001628391, 0.003673774, 0.005579107, 0.008505297, 0.010512113, 0.012999220, 0.016082663, 0.019902840", \
        "0.000207824, 0.000291705, 0.000689046, 0.001629048, 0.003673917, 0.005579056, 0.008504400, 0.010511033, 0.012998975, 0.016081981, 0.019900630", \
        "0.000537112, 0.000506508, 0.000498414, 0.001371210, 0.003674484, 0.005578758, 0.008505063, 0.010512295, 0.012999478, 0.016081535, 0.019900736", \
        "0.001034639, 0.000974792, 0.000826736, 0.001135542, 0.003492928, 0.005578377, 0.008504769, 0.010511840, 0.012998373, 0.016080809, 0.019900125", \
        "0.001608598, 0.001729081, 0.001568041, 0.001237769, 0.003020573, 0.005278445, 0.008504907, 0.010511879, 0.012998453, 0.016081452, 0.019902699", \
        "0.002060864, 0.002558076, 0.002766217, 0.002277218, 0.002576349, 0.004569186, 0.008028298, 0.010454704, 0.012998564, 0.016082300, 0.019901437", \
        "0.002327948, 0.003221094, 0.004203051, 0.004155071, 0.003110755, 0.003937447, 0.006963422, 0.009300365, 0.012268364, 0.015986108, 0.019902319", \
        "0.002451917, 0.003636594, 0.005517176, 0.006775869, 0.005705512, 0.004847382, 0.006033040, 0.007920426, 0.010654746, 0.014240141, 0.018798689", \
        "0.002462203, 0.003857118, 0.006447776, 0.009657977, 0.010085615, 0.008832626, 0.007475918, 0.007752017, 0.009254252, 0.012151486, 0.016352470");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000392525, 0.000526356, 0.000828846, 0.001534789, 0.003183471, 0.004710814, 0.007053969, 0.008660323, 0.010651090, 0.013117437, 0.016172955", \
        "0.000407733, 0.000549618, 0.000860666, 0.001569495, 0.003222173, 0.004752313, 0.007097983, 0.008705443, 0.010697211, 0.013164874, 0.016220745", \
        "0.000617962, 0.000620568, 0.000941322, 0.001660533, 0.003321678, 0.004855551, 0.007205033, 0.008814244, 0.010807425, 0.013276031, 0.016334998", \
        "0.001376619, 0.001358818, 0.001403141, 0.001893650, 0.003559238, 0.005099764, 0.007455764, 0.009068027, 0.011064258, 0.013535647, 0.016596710", \
        "0.002265253, 0.002124296, 0.002070858, 0.002144943, 0.003784744, 0.005325004, 0.007685149, 0.009299857, 0.011298211, 0.013772385, 0.016835891", \
        "0.003892951, 0.003518122, 0.003205962, 0.003175438, 0.004149238, 0.005676488, 0.008034626, 0.009650915, 0.011652299, 0.014129157, 0.017195874", \
        "0.006662633, 0.006018680, 0.005225941, 0.004800236, 0.004960824, 0.006240548, 0.008576918, 0.010189402, 0.012190141, 0.014669078, 0.017738978", \
        "0.011093032, 0.010224036, 0.008843836, 0.007590569, 0.007294468, 0.007513200, 0.009445566, 0.011034801, 0.013023526, 0.015493740, 0.018562494", \
        "0.017985800, 0.016930535, 0.015028197, 0.012553089, 0.011132786, 0.011071972, 0.011389723, 0.012424339, 0.014350051, 0.016788509, 0.019835953", \
        "0.028609467, 0.027369114, 0.025027607, 0.021275517, 0.017738314, 0.016930624, 0.016812038, 0.016977614, 0.017284575, 0.018906906, 0.021860791");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000280691, 0.000425010, 0.000793290, 0.001686962, 0.003808819, 0.005784153, 0.008819310, 0.010900777, 0.013481232, 0.016676752, 0.020640268", \
        "0.000282622, 0.000428088, 0.000794028, 0.001687062, 0.003808907, 0.005784215, 0.008819014, 0.010900976, 0.013481086, 0.016677233, 0.020638917", \
        "0.000216403, 0.000304480, 0.000717615, 0.001687529, 0.003808910, 0.005784155, 0.008819953, 0.010901788, 0.013480848, 0.016677821, 0.020641346", \
        "0.000491607, 0.000473523, 0.000498654, 0.001428511, 0.003808564, 0.005784764, 0.008819064, 0.010900429, 0.013480274, 0.016678072, 0.020641623", \
        "0.001000232, 0.000904085, 0.000766555, 0.001167604, 0.003638641, 0.005784851, 0.008818509, 0.010901262, 0.013481328, 0.016678511, 0.020641824", \
        "0.001669111, 0.001700756, 0.001452413, 0.001167435, 0.003142242, 0.005498450, 0.008819069, 0.010902109, 0.013480925, 0.016677879, 0.020638630", \
        "0.002276149, 0.002668760, 0.002687422, 0.002093688, 0.002614879, 0.004752739, 0.008365403, 0.010883075, 0.013481773, 0.016676604, 0.020642334", \
        "0.002705118, 0.003562160, 0.004313617, 0.003933377, 0.002896788, 0.003984966, 0.007240178, 0.009687974, 0.012782238, 0.016636197, 0.020639900", \
        "0.002973070, 0.004219207, 0.005981607, 0.006719804, 0.005273953, 0.004505813, 0.006097970, 0.008179180, 0.011079903, 0.014838339, 0.019589142", \
        "0.003103958, 0.004647297, 0.007338909, 0.010077584, 0.009642877, 0.008183110, 0.006958101, 0.007518671, 0.009362257, 0.012547721, 0.016999352");
    }
    cell_fall ("nldm_10x12") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.001811100, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.011575750, 0.014089420, 0.016309940, 0.019604810, 0.032011180, 0.060768580, 0.087407640, 0.128266400, 0.156260400, 0.190994900, 0.234010900, 0.287208100", \
        "0.015739500, 0.018754600, 0.021028360, 0.024365620, 0.036893630, 0.065760260, 0.092445570, 0.133355600, 0.161390200, 0.196121500, 0.239144500, 0.292441300", \
        "0.020817790, 0.025639610, 0.029348170, 0.034171480, 0.048188850, 0.077133950, 0.103864400, 0.144819700, 0.172880000, 0.207638400, 0.250697000, 0.304040900", \
        "0.025868340, 0.033399320, 0.039248980, 0.046905190, 0.069050780, 0.103623900, 0.130305800, 0.171248200, 0.199311000, 0.234075200, 0.277145900, 0.330514300", \
        "0.027807790, 0.037139680, 0.044398030, 0.053934900, 0.081712070, 0.125039100, 0.154753700, 0.195592000, 0.223618900, 0.258357600, 0.301412300, 0.354766500", \
        "0.028603670, 0.040179060, 0.049169120, 0.060985830, 0.095596720, 0.149892100, 0.186990100, 0.232807400, 0.260763100, 0.295416000, 0.338400900, 0.391701000", \
        "0.027173720, 0.041538240, 0.052683410, 0.067320860, 0.110247800, 0.178059800, 0.224470100, 0.281604200, 0.314967900, 0.352024900, 0.394901100, 0.448055700", \
        "0.021833700, 0.039603690, 0.053406980, 0.071543270, 0.124721700, 0.209042800, 0.267024200, 0.338409800, 0.380010300, 0.426137000, 0.477309700, 0.534133500", \
        "0.010030910, 0.031859040, 0.048883060, 0.071298270, 0.137158400, 0.241711200, 0.313880900, 0.402987100, 0.454944400, 0.512504800, 0.576278100, 0.646949300", \
        "-0.012088730, 0.014432210, 0.035274080, 0.062845170, 0.144242600, 0.273778600, 0.363317900, 0.474181000, 0.538973500, 0.610813200, 0.690414900, 0.778540100");
    }
    fall_transition ("nldm_10x12") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.001811100, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.005426365, 0.008292866, 0.010960330, 0.015058570, 0.031022700, 0.068673670, 0.103692500, 0.157472500, 0.194356500, 0.240065400, 0.296710300, 0.366906500", \
        "0.007360225, 0.009411838, 0.011624390, 0.015309970, 0.031021680, 0.068671490, 0.103692800, 0.157474100, 0.194354800, 0.240055900, 0.296711400, 0.366915000", \
        "0.012174250, 0.015224080, 0.017623140, 0.020850150, 0.033193440, 0.068672260, 0.103686900, 0.157468600, 0.194357000, 0.240064600, 0.296697300, 0.366914600", \
        "0.021055400, 0.025732690, 0.029338030, 0.034067880, 0.048181170, 0.076064990, 0.106504200, 0.157620900, 0.194355400, 0.240068900, 0.296712700, 0.366912500", \
        "0.028086090, 0.033842280, 0.038273320, 0.044086880, 0.061251280, 0.089573520, 0.115935500, 0.162245000, 0.196381700, 0.240397300, 0.296705000, 0.366914900", \
        "0.037823860, 0.044896140, 0.050323300, 0.057439220, 0.078444580, 0.112487300, 0.136956400, 0.177026100, 0.207600100, 0.247771300, 0.300012200, 0.367509200", \
        "0.051460770, 0.060141090, 0.066789390, 0.075475000, 0.101113500, 0.142633800, 0.171921000, 0.209382300, 0.235400300, 0.270543200, 0.317359000, 0.378902500", \
        "0.070747310, 0.081351910, 0.089501990, 0.100142300, 0.131370300, 0.182062300, 0.217731200, 0.262648500, 0.289422000, 0.319995800, 0.359825400, 0.413707400", \
        "0.098311540, 0.111144500, 0.121114600, 0.134165500, 0.172334000, 0.233995400, 0.277606600, 0.332371300, 0.364801400, 0.401164200, 0.442131100, 0.488910900", \
        "0.138265600, 0.153432600, 0.165512900, 0.181492700, 0.228346800, 0.303396300, 0.356439200, 0.423375600, 0.462985300, 0.507304200, 0.556936000, 0.612565500");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000417205, 0.000532280, 0.000771757, 0.001293349, 0.002495504, 0.003608227, 0.005314476, 0.006473603, 0.007940557, 0.009726574, 0.011922878", \
        "0.000735510, 0.000758373, 0.000931315, 0.001469163, 0.002680689, 0.003796397, 0.005505990, 0.006676319, 0.008127628, 0.009926629, 0.012149470", \
        "0.001597464, 0.001647124, 0.001714317, 0.001859282, 0.003092913, 0.004216279, 0.005931461, 0.007104793, 0.008558076, 0.010357428, 0.012585034", \
        "0.003443344, 0.003563815, 0.003728183, 0.003900656, 0.004105190, 0.005161106, 0.006891639, 0.008073083, 0.009531767, 0.011336387, 0.013569069", \
        "0.005050098, 0.005219323, 0.005474018, 0.005760920, 0.006036742, 0.006205480, 0.007757907, 0.008945504, 0.010411481, 0.012221639, 0.014460198", \
        "0.007426978, 0.007657785, 0.008017919, 0.008483109, 0.008928536, 0.009143625, 0.009396899, 0.010252072, 0.011730463, 0.013551111, 0.015799203", \
        "0.010945037, 0.011263140, 0.011759399, 0.012444373, 0.013191902, 0.013530473, 0.013863030, 0.014036246, 0.014248843, 0.015541864, 0.017806710", \
        "0.016152724, 0.016596387, 0.017288462, 0.018246404, 0.019424025, 0.019996262, 0.020520073, 0.020775532, 0.021032495, 0.021294765, 0.021624411", \
        "0.023877144, 0.024496304, 0.025464053, 0.026800688, 0.028506824, 0.029442873, 0.030334274, 0.030742563, 0.031141178, 0.031531956, 0.031921303", \
        "0.035371548, 0.036222902, 0.037569878, 0.039442313, 0.041832409, 0.043222198, 0.044668154, 0.045367806, 0.046031894, 0.046664782, 0.047265838");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000208972, 0.000329542, 0.000613286, 0.001282712, 0.002860854, 0.004328695, 0.006582912, 0.008128852, 0.010044395, 0.012417553, 0.015358211", \
        "0.000023698, 0.000098776, 0.000475831, 0.001282540, 0.002861189, 0.004330290, 0.006584802, 0.008132377, 0.010044424, 0.012420727, 0.015366145", \
        "0.000073690, 0.000074738, 0.000082329, 0.000797271, 0.002815343, 0.004329753, 0.006585056, 0.008132139, 0.010047746, 0.012420000, 0.015368325", \
        "0.000143737, 0.000176501, 0.000198202, 0.000235894, 0.001594566, 0.003450579, 0.006296604, 0.008120333, 0.010048863, 0.012422170, 0.015368337", \
        "0.000150680, 0.000207388, 0.000285708, 0.000334291, 0.000586298, 0.002357714, 0.005191883, 0.007142639, 0.009559005, 0.012394915, 0.015364590", \
        "0.000141237, 0.000210915, 0.000344258, 0.000488808, 0.000589573, 0.000873922, 0.003548247, 0.005485636, 0.007894458, 0.010886609, 0.014586972", \
        "0.000105391, 0.000185228, 0.000351047, 0.000633976, 0.000833814, 0.000920771, 0.001339117, 0.003052004, 0.005413936, 0.008369258, 0.012059617", \
        "0.000057873, 0.000133464, 0.000312591, 0.000690382, 0.001161909, 0.001291519, 0.001431693, 0.001538952, 0.002078527, 0.004700556, 0.008310053", \
        "0.000081776, 0.000087423, 0.000244985, 0.000655016, 0.001432355, 0.001782490, 0.002001870, 0.002090518, 0.002206631, 0.002375627, 0.003247253", \
        "0.000311345, 0.000137106, 0.000179657, 0.000557831, 0.001497850, 0.002167753, 0.002729742, 0.002926503, 0.003070042, 0.003225830, 0.003406145");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000441531, 0.000565938, 0.000825189, 0.001390443, 0.002693759, 0.003900618, 0.005752888, 0.007006996, 0.008595070, 0.010540316, 0.012921649", \
        "0.000742630, 0.000753291, 0.000984489, 0.001566705, 0.002879517, 0.004089247, 0.005942816, 0.007212299, 0.008786288, 0.010733647, 0.013152702", \
        "0.001616907, 0.001664471, 0.001730964, 0.001956133, 0.003292600, 0.004509952, 0.006369262, 0.007641493, 0.009216983, 0.011167959, 0.013584287", \
        "0.003500332, 0.003618858, 0.003773798, 0.003938233, 0.004238578, 0.005457188, 0.007333502, 0.008611684, 0.010192795, 0.012148964, 0.014569816", \
        "0.005129804, 0.005304339, 0.005555201, 0.005824063, 0.006090710, 0.006366231, 0.008200554, 0.009487156, 0.011074745, 0.013036637, 0.015462823", \
        "0.007529739, 0.007773456, 0.008144978, 0.008595311, 0.009014610, 0.009224681, 0.009614513, 0.010797968, 0.012397961, 0.014369874, 0.016805781", \
        "0.011073483, 0.011412361, 0.011936309, 0.012633059, 0.013340739, 0.013660761, 0.013984449, 0.014156166, 0.014566952, 0.016367611, 0.018820228", \
        "0.016307930, 0.016782505, 0.017520476, 0.018525805, 0.019685865, 0.020221780, 0.020718144, 0.020964302, 0.021216306, 0.021476756, 0.022114337", \
        "0.024056653, 0.024721524, 0.025758294, 0.027178665, 0.028936524, 0.029842226, 0.030674941, 0.031061038, 0.031438351, 0.031816446, 0.032200085", \
        "0.035565973, 0.036484858, 0.037932749, 0.039934505, 0.042456621, 0.043871599, 0.045272858, 0.045930742, 0.046552921, 0.047147289, 0.047721041");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001179280, 0.002781400, 0.006560090, 0.015472400, 0.023761800, 0.036492400, 0.045223500, 0.056043600, 0.069452500, 0.086069500");
      values ("0.000227452, 0.000358331, 0.000666587, 0.001393683, 0.003108270, 0.004702779, 0.007151387, 0.008830650, 0.010911824, 0.013490850, 0.016686812", \
        "0.000021322, 0.000136153, 0.000549747, 0.001393548, 0.003108054, 0.004703086, 0.007153158, 0.008833274, 0.010912035, 0.013492607, 0.016691241", \
        "0.000070990, 0.000074212, 0.000071328, 0.000937163, 0.003095672, 0.004703594, 0.007152411, 0.008831993, 0.010914482, 0.013492784, 0.016692694", \
        "0.000159389, 0.000181608, 0.000192981, 0.000237366, 0.001890599, 0.003910522, 0.006991153, 0.008831943, 0.010914505, 0.013492396, 0.016692850", \
        "0.000180826, 0.000233814, 0.000292161, 0.000328003, 0.000815839, 0.002798582, 0.005886292, 0.008006381, 0.010620384, 0.013490682, 0.016689592", \
        "0.000186727, 0.000262835, 0.000387388, 0.000487604, 0.000588273, 0.001203795, 0.004212381, 0.006326276, 0.008946804, 0.012198772, 0.016205221", \
        "0.000163233, 0.000259330, 0.000438215, 0.000683235, 0.000823653, 0.000918979, 0.001828595, 0.003818848, 0.006417880, 0.009649237, 0.013667876", \
        "0.000108138, 0.000218776, 0.000437327, 0.000823371, 0.001187914, 0.001281589, 0.001430874, 0.001568931, 0.002820046, 0.005866204, 0.009843443", \
        "0.000164014, 0.000161608, 0.000390764, 0.000870723, 0.001588250, 0.001833382, 0.001986348, 0.002075731, 0.002201432, 0.002424678, 0.004393243", \
        "0.000491784, 0.000272837, 0.000315713, 0.000834396, 0.001835696, 0.002419523, 0.002816792, 0.002947592, 0.003058703, 0.003197857, 0.003393220");
    }
  }
}
}
