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
  capacitance : 0.002142389;
  rise_capacitance : 0.002142500;
  fall_capacitance : 0.002142278;
  max_transition : 1.500000000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
}
pin ("B") {
  direction : "input";
  capacitance : 0.002095650;
  rise_capacitance : 0.002107733;
  fall_capacitance : 0.002083567;
  max_transition : 1.500000000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
}
pin ("C") {
  direction : "input";
  capacitance : 0.002090514;
  rise_capacitance : 0.002103433;
  fall_capacitance : 0.002077594;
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
      values ("0.016361280, 0.021426700, 0.033509300, 0.062974260, 0.137466400, 0.328802300, 0.822026900", \
        "0.021278190, 0.026100850, 0.038149000, 0.067854330, 0.142634100, 0.333992100, 0.826601900", \
        "0.029807210, 0.036664920, 0.049591670, 0.079226150, 0.154253500, 0.345966600, 0.838584400", \
        "0.040610820, 0.051304080, 0.071638360, 0.106496400, 0.181304000, 0.373212100, 0.866377900", \
        "0.047044540, 0.060169810, 0.085544340, 0.129285500, 0.206456700, 0.398231000, 0.891559900", \
        "0.054429600, 0.070253650, 0.101488800, 0.156295500, 0.245182600, 0.436442700, 0.929716300", \
        "0.063004750, 0.081887190, 0.119686900, 0.187773700, 0.299092200, 0.494934700, 0.987771600", \
        "0.072949050, 0.095400660, 0.140631300, 0.223946100, 0.363375100, 0.584658600, 1.076277000", \
        "0.084424880, 0.111036900, 0.164936700, 0.265398000, 0.438490900, 0.713943700, 1.211520000", \
        "0.097712740, 0.129011900, 0.193105100, 0.313250800, 0.525015400, 0.870162800, 1.418527000");
    }
    rise_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.012379320, 0.018826620, 0.035433010, 0.078218070, 0.188457500, 0.472561900, 1.204739000", \
        "0.013348630, 0.018961420, 0.035433610, 0.078218090, 0.188457900, 0.472560700, 1.204681000", \
        "0.021146800, 0.025355150, 0.037916930, 0.078215000, 0.188456200, 0.472553200, 1.204709000", \
        "0.034199850, 0.041398270, 0.055255210, 0.086252940, 0.188467600, 0.472545900, 1.204738000", \
        "0.043831650, 0.052928650, 0.070094920, 0.100887400, 0.192631600, 0.472564000, 1.204734000", \
        "0.056403650, 0.067697260, 0.089411430, 0.126632900, 0.207482800, 0.472565500, 1.204733000", \
        "0.073336280, 0.086914700, 0.114052100, 0.160813000, 0.240628300, 0.480474400, 1.204681000", \
        "0.096805300, 0.112729000, 0.145694900, 0.204785500, 0.299834300, 0.511956600, 1.204735000", \
        "0.130016000, 0.148396100, 0.187432200, 0.260728200, 0.380312500, 0.584563000, 1.216866000", \
        "0.177946800, 0.198729400, 0.244193900, 0.332698400, 0.483715200, 0.719776600, 1.280384000");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000218264, 0.000312886, 0.000534523, 0.001067449, 0.002413346, 0.005830855, 0.014544790", \
        "0.000244383, 0.000337053, 0.000560593, 0.001099871, 0.002446926, 0.005900979, 0.014543686", \
        "0.000535053, 0.000557208, 0.000636417, 0.001179508, 0.002532677, 0.005985510, 0.014830254", \
        "0.001234705, 0.001218039, 0.001253650, 0.001383589, 0.002742621, 0.006189616, 0.015063656", \
        "0.003360186, 0.003065805, 0.002841165, 0.002878156, 0.003246200, 0.006696108, 0.015554494", \
        "0.009386425, 0.008634214, 0.007470958, 0.006603501, 0.006653777, 0.007902255, 0.016748019", \
        "0.024398860, 0.023133969, 0.020836937, 0.017502973, 0.015226683, 0.015426726, 0.019503577");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000177586, 0.000287622, 0.000568385, 0.001296884, 0.003169991, 0.008008165, 0.020481710", \
        "0.000101986, 0.000238165, 0.000568845, 0.001297947, 0.003170233, 0.008006327, 0.020426668", \
        "0.000104486, 0.000076044, 0.000398636, 0.001293929, 0.003169360, 0.007997152, 0.020445007", \
        "0.000439650, 0.000362448, 0.000269092, 0.000859015, 0.003122518, 0.007988035, 0.020478869", \
        "0.000969786, 0.001129845, 0.001067553, 0.000705105, 0.002148750, 0.007964617, 0.020464318", \
        "0.001127517, 0.001668110, 0.002496857, 0.002645960, 0.001690237, 0.005696411, 0.020464622", \
        "0.000844583, 0.001612324, 0.003216709, 0.005703000, 0.006164141, 0.003886762, 0.015549042");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000268759, 0.000378396, 0.000634323, 0.001257693, 0.002834573, 0.006924486, 0.017564150", \
        "0.000299762, 0.000411692, 0.000675617, 0.001309621, 0.002898625, 0.006960120, 0.017675701", \
        "0.000633641, 0.000664669, 0.000769891, 0.001418274, 0.003025720, 0.007104328, 0.017608767", \
        "0.001404640, 0.001413403, 0.001475409, 0.001664449, 0.003288161, 0.007407356, 0.017914862", \
        "0.003470226, 0.003321396, 0.003239741, 0.003365377, 0.003888445, 0.008033776, 0.018612959", \
        "0.008899144, 0.008469296, 0.007847342, 0.007471193, 0.007761186, 0.009432267, 0.020079457", \
        "0.022158056, 0.021397587, 0.020045218, 0.018226218, 0.017214905, 0.017991643, 0.023360166");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000215846, 0.000347780, 0.000690681, 0.001568883, 0.003836807, 0.009682271, 0.024725497", \
        "0.000125531, 0.000292556, 0.000689968, 0.001569188, 0.003839308, 0.009675470, 0.024787646", \
        "0.000117120, 0.000091870, 0.000492536, 0.001572267, 0.003840207, 0.009683007, 0.024758497", \
        "0.000528780, 0.000418094, 0.000308518, 0.001061618, 0.003823091, 0.009691072, 0.024720273", \
        "0.001389806, 0.001502972, 0.001285728, 0.000821305, 0.002662930, 0.009670647, 0.024722555", \
        "0.001896356, 0.002614174, 0.003502539, 0.003254034, 0.002017878, 0.007105774, 0.024730686", \
        "0.001853543, 0.003001399, 0.005279605, 0.008080576, 0.007632544, 0.004641591, 0.019107988");
    }
    cell_fall ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.021539810, 0.028230260, 0.044470960, 0.084736670, 0.187222700, 0.450724800, 1.130277000", \
        "0.024750900, 0.031432800, 0.047918680, 0.088565700, 0.191371200, 0.454959300, 1.134220000", \
        "0.032887540, 0.040563130, 0.056942150, 0.097827250, 0.201017900, 0.465037300, 1.143799000", \
        "0.043086780, 0.054488840, 0.077282460, 0.120310300, 0.223612000, 0.487968100, 1.167522000", \
        "0.048597750, 0.062417930, 0.090194870, 0.141149200, 0.244640300, 0.509021400, 1.188774000", \
        "0.054269760, 0.070836530, 0.104452800, 0.166423000, 0.277072800, 0.541169000, 1.220987000", \
        "0.059886820, 0.079637190, 0.119899200, 0.195083200, 0.326026600, 0.590370500, 1.269965000", \
        "0.064968700, 0.088476400, 0.136409700, 0.226834400, 0.385843900, 0.665882100, 1.344604000", \
        "0.068698540, 0.096610230, 0.153578400, 0.261438700, 0.453961200, 0.781126700, 1.458619000", \
        "0.069823610, 0.102791100, 0.170395700, 0.298573800, 0.529787500, 0.926664500, 1.633199000");
    }
    fall_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.018026530, 0.026184080, 0.047011040, 0.100474300, 0.238119300, 0.592791900, 1.506800000", \
        "0.017821290, 0.026010470, 0.046993340, 0.100474500, 0.238114700, 0.592770500, 1.506765000", \
        "0.022873270, 0.029128870, 0.047547450, 0.100468100, 0.238115200, 0.592796400, 1.506749000", \
        "0.031826300, 0.040891710, 0.059754830, 0.104081400, 0.238123500, 0.592790300, 1.506802000", \
        "0.039666560, 0.050030320, 0.071398530, 0.114488100, 0.238945500, 0.592775500, 1.506797000", \
        "0.050556300, 0.062557440, 0.087143600, 0.135068200, 0.247811900, 0.592795800, 1.506800000", \
        "0.065771110, 0.079688730, 0.108250200, 0.163105700, 0.272234300, 0.594211200, 1.506805000", \
        "0.087210090, 0.103411300, 0.136567800, 0.200494200, 0.320002800, 0.612764800, 1.506781000", \
        "0.117752900, 0.136603700, 0.175207200, 0.249720400, 0.387666000, 0.666044300, 1.507862000", \
        "0.162079900, 0.183680600, 0.228669900, 0.315376300, 0.476814500, 0.774166900, 1.542350000");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000694478, 0.000894464, 0.001372329, 0.002556712, 0.005590101, 0.013300889, 0.033304668", \
        "0.000813031, 0.001029617, 0.001519664, 0.002713715, 0.005744170, 0.013586336, 0.033432224", \
        "0.001524816, 0.001561158, 0.001903504, 0.003108169, 0.006137589, 0.013924843, 0.034061925", \
        "0.003249086, 0.003365813, 0.003508991, 0.004064443, 0.007090112, 0.014852853, 0.034909252", \
        "0.006562849, 0.006921112, 0.007469991, 0.007979483, 0.009356116, 0.017077351, 0.037056956", \
        "0.013388529, 0.014015131, 0.015198428, 0.016910911, 0.018333360, 0.022346592, 0.042195810", \
        "0.028261799, 0.029260881, 0.031168725, 0.034465347, 0.038948481, 0.042391601, 0.054366516");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000338700, 0.000523816, 0.001044642, 0.002433575, 0.006030590, 0.015321762, 0.039267107", \
        "0.000288022, 0.000546597, 0.001048769, 0.002433757, 0.006026391, 0.015299246, 0.039244444", \
        "0.000382934, 0.000324198, 0.000847724, 0.002441195, 0.006025885, 0.015325072, 0.039229419", \
        "0.000245353, 0.000335504, 0.000540135, 0.001795878, 0.006037835, 0.015318181, 0.039267510", \
        "0.000275003, 0.000478869, 0.000712673, 0.001200566, 0.004453234, 0.015325567, 0.039263147", \
        "0.000196644, 0.000345919, 0.000991435, 0.001729657, 0.002756879, 0.011810509, 0.039243310", \
        "0.001145795, 0.000532472, 0.000626894, 0.002322140, 0.004211757, 0.006639877, 0.031855771");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.001000832, 0.001306061, 0.002039029, 0.003854510, 0.008463436, 0.020435156, 0.051254922", \
        "0.001122187, 0.001447480, 0.002200275, 0.004035689, 0.008678506, 0.020516223, 0.051430854", \
        "0.001939374, 0.002008202, 0.002625673, 0.004481561, 0.009144387, 0.021077746, 0.051659826", \
        "0.004096766, 0.004251020, 0.004477582, 0.005561747, 0.010233680, 0.022183484, 0.052899955", \
        "0.008250844, 0.008737159, 0.009438722, 0.010165442, 0.012809327, 0.024743786, 0.055476894", \
        "0.016500493, 0.017426505, 0.019120220, 0.021377338, 0.023373313, 0.030752836, 0.061412837", \
        "0.034104138, 0.035621482, 0.038490125, 0.043275368, 0.049229053, 0.054117442, 0.075320250");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000556803, 0.000858129, 0.001680586, 0.003843239, 0.009439089, 0.023857594, 0.061002994", \
        "0.000508226, 0.000882276, 0.001685981, 0.003843017, 0.009443664, 0.023878843, 0.061036757", \
        "0.000341002, 0.000534774, 0.001445172, 0.003847037, 0.009443356, 0.023853316, 0.061062552", \
        "0.000352079, 0.000482170, 0.000773621, 0.003032352, 0.009436032, 0.023858534, 0.061020692", \
        "0.000514265, 0.000748580, 0.001010377, 0.001635817, 0.007436402, 0.023853167, 0.061018671", \
        "0.000483368, 0.000801966, 0.001675091, 0.002474048, 0.003960138, 0.019433141, 0.061038419", \
        "0.001321863, 0.000984753, 0.001578496, 0.003957064, 0.006009848, 0.010403243, 0.051935773");
    }
  }
  timing () {
    related_pin : "B";
    timing_sense : "negative_unate";
    timing_type : "combinational";
    cell_rise ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.023000160, 0.027784130, 0.039527830, 0.068813620, 0.143277800, 0.334484200, 0.827903200", \
        "0.027545900, 0.032360390, 0.044225630, 0.073706080, 0.148375800, 0.339716300, 0.832119300", \
        "0.038566840, 0.043921600, 0.055670320, 0.085196860, 0.160053100, 0.351667600, 0.844230400", \
        "0.054968810, 0.063251180, 0.080416540, 0.112587500, 0.187264000, 0.379003300, 0.872091200", \
        "0.065105460, 0.075383160, 0.096837330, 0.136719500, 0.212523600, 0.404099100, 0.897296500", \
        "0.076735970, 0.089317260, 0.115926700, 0.165879100, 0.251344900, 0.442420600, 0.935485300", \
        "0.090270140, 0.105417500, 0.137917400, 0.200130600, 0.306649600, 0.501032900, 0.993626600", \
        "0.106268800, 0.124318600, 0.163384100, 0.239803700, 0.373159700, 0.590871100, 1.082240000", \
        "0.125356300, 0.146788500, 0.193314000, 0.285646200, 0.451239000, 0.721360700, 1.217614000", \
        "0.148304200, 0.173717100, 0.228940000, 0.339157400, 0.541739000, 0.879874400, 1.424827000");
    }
    rise_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.017550580, 0.023997870, 0.040624530, 0.083474470, 0.193836600, 0.478064800, 1.210359000", \
        "0.017522210, 0.023994340, 0.040624510, 0.083472990, 0.193830200, 0.478089300, 1.210408000", \
        "0.022912540, 0.027768660, 0.041982540, 0.083474860, 0.193836800, 0.478058200, 1.210334000", \
        "0.037090890, 0.043740600, 0.056990340, 0.090025570, 0.193841900, 0.478068700, 1.210404000", \
        "0.047404440, 0.055776420, 0.072190400, 0.103469100, 0.197382100, 0.478067300, 1.210396000", \
        "0.060504300, 0.071162330, 0.091909350, 0.128513800, 0.211349500, 0.478092100, 1.210343000", \
        "0.077196270, 0.090623750, 0.117026200, 0.162889100, 0.243340300, 0.485423000, 1.210367000", \
        "0.098995990, 0.115591200, 0.148745200, 0.207116500, 0.301716300, 0.516118500, 1.210391000", \
        "0.128345300, 0.148532700, 0.189311300, 0.263014800, 0.382160100, 0.587561800, 1.222124000", \
        "0.169072100, 0.193401700, 0.242672500, 0.333788400, 0.485305600, 0.721545400, 1.284838000");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000450983, 0.000538605, 0.000765842, 0.001350972, 0.002862166, 0.006771402, 0.016600540", \
        "0.000478177, 0.000568271, 0.000800638, 0.001390864, 0.002901855, 0.006828407, 0.016559918", \
        "0.000700200, 0.000710443, 0.000890710, 0.001488990, 0.003003306, 0.006892524, 0.016938321", \
        "0.001468485, 0.001466041, 0.001498093, 0.001728643, 0.003247764, 0.007133730, 0.017167852", \
        "0.003521078, 0.003391223, 0.003287704, 0.003342935, 0.003835585, 0.007723266, 0.017692809", \
        "0.009632990, 0.009099695, 0.008241177, 0.007574738, 0.007642923, 0.009094200, 0.019071809", \
        "0.025724141, 0.024746676, 0.022763729, 0.019693504, 0.017466057, 0.017636209, 0.022281994");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000385923, 0.000495822, 0.000797174, 0.001603792, 0.003718645, 0.009160940, 0.023229893", \
        "0.000363945, 0.000496904, 0.000797166, 0.001602657, 0.003710113, 0.009188143, 0.023275566", \
        "0.000242011, 0.000316553, 0.000647295, 0.001603676, 0.003716835, 0.009156013, 0.023190525", \
        "0.000489578, 0.000425587, 0.000319815, 0.001137507, 0.003707358, 0.009163707, 0.023273902", \
        "0.001212875, 0.001187516, 0.001025416, 0.000738130, 0.002567083, 0.009164829, 0.023206462", \
        "0.002127191, 0.002420134, 0.002816754, 0.002661298, 0.001807134, 0.006581119, 0.023243435", \
        "0.002799206, 0.003345503, 0.004655302, 0.006491594, 0.006423994, 0.004232819, 0.017661026");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000322937, 0.000387029, 0.000558705, 0.001008263, 0.002166711, 0.005135297, 0.013060875", \
        "0.000350364, 0.000417728, 0.000594107, 0.001049437, 0.002217155, 0.005177317, 0.013195488", \
        "0.000505111, 0.000512219, 0.000668935, 0.001134422, 0.002314830, 0.005324662, 0.013022280", \
        "0.001041128, 0.001056275, 0.001104658, 0.001319340, 0.002517610, 0.005555057, 0.013287971", \
        "0.002483309, 0.002418929, 0.002392090, 0.002493409, 0.002958728, 0.006024290, 0.013863162", \
        "0.006766342, 0.006455314, 0.005948478, 0.005572815, 0.005743921, 0.007069947, 0.014951782", \
        "0.018001192, 0.017418298, 0.016215743, 0.014307883, 0.012928780, 0.013311516, 0.017337928");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000285872, 0.000367521, 0.000599231, 0.001234092, 0.002900501, 0.007238901, 0.018403070", \
        "0.000286756, 0.000368519, 0.000599079, 0.001235058, 0.002905517, 0.007212321, 0.018351682", \
        "0.000197683, 0.000240070, 0.000493417, 0.001233804, 0.002899463, 0.007242534, 0.018423003", \
        "0.000419500, 0.000350907, 0.000265382, 0.000893348, 0.002895721, 0.007231483, 0.018349572", \
        "0.001310308, 0.001254933, 0.001010319, 0.000663349, 0.002071965, 0.007210630, 0.018407509", \
        "0.002649159, 0.003001365, 0.003345536, 0.002878925, 0.001678615, 0.005343879, 0.018364001", \
        "0.003719167, 0.004532056, 0.006244570, 0.008099327, 0.007141520, 0.003991566, 0.014243769");
    }
    cell_fall ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.028454860, 0.035017780, 0.051059880, 0.091186950, 0.193621900, 0.457130000, 1.136672000", \
        "0.031829700, 0.038498960, 0.054812640, 0.095258640, 0.197974500, 0.461740500, 1.141071000", \
        "0.039209770, 0.046603480, 0.063123960, 0.103905100, 0.206966200, 0.470979600, 1.149910000", \
        "0.050444970, 0.060281250, 0.080847950, 0.123900800, 0.227457700, 0.491879100, 1.171634000", \
        "0.056695420, 0.068849660, 0.093491190, 0.141596800, 0.246229000, 0.510971200, 1.190939000", \
        "0.062719330, 0.077754530, 0.108073900, 0.164452000, 0.274701500, 0.539930800, 1.220222000", \
        "0.068151610, 0.086630170, 0.123867600, 0.192386900, 0.316379800, 0.583822200, 1.264607000", \
        "0.072626220, 0.095137220, 0.140491800, 0.224191600, 0.370422000, 0.650221400, 1.331867000", \
        "0.075802270, 0.102855400, 0.157591100, 0.259117200, 0.436264000, 0.748802300, 1.433754000", \
        "0.076747410, 0.108940900, 0.174469200, 0.296726700, 0.511753800, 0.878629900, 1.587785000");
    }
    fall_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.018148880, 0.026228860, 0.047014780, 0.100475100, 0.238124200, 0.592795700, 1.506759000", \
        "0.018225240, 0.026255170, 0.047018530, 0.100471000, 0.238120400, 0.592790900, 1.506762000", \
        "0.021091610, 0.028121920, 0.047534140, 0.100477200, 0.238124300, 0.592775000, 1.506784000", \
        "0.029928170, 0.037494090, 0.055365890, 0.103057600, 0.238123800, 0.592783600, 1.506782000", \
        "0.037588290, 0.045853840, 0.064729100, 0.109583500, 0.239022200, 0.592768100, 1.506784000", \
        "0.048525880, 0.057754470, 0.078402620, 0.124233100, 0.244657100, 0.592794900, 1.506798000", \
        "0.064229690, 0.074452010, 0.097537400, 0.146679700, 0.260634100, 0.594285800, 1.506783000", \
        "0.086648630, 0.097932480, 0.123808700, 0.178587300, 0.295037200, 0.606033900, 1.506797000", \
        "0.117840500, 0.130501400, 0.159897000, 0.221977700, 0.348227100, 0.641127800, 1.508284000", \
        "0.160436800, 0.174957600, 0.209144000, 0.280609300, 0.422568400, 0.718705800, 1.530434000");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000671001, 0.000852345, 0.001309167, 0.002483456, 0.005492558, 0.013235695, 0.033240364", \
        "0.000821291, 0.000986698, 0.001425141, 0.002573599, 0.005577248, 0.013668800, 0.033266146", \
        "0.001535088, 0.001544575, 0.001799837, 0.002840832, 0.005752828, 0.013456442, 0.033301174", \
        "0.003302375, 0.003334076, 0.003404659, 0.003810517, 0.006375053, 0.013840879, 0.033711681", \
        "0.006783190, 0.006995348, 0.007308127, 0.007615251, 0.008682995, 0.015264970, 0.034566854", \
        "0.013147032, 0.013731588, 0.014772405, 0.016165686, 0.017301829, 0.020487232, 0.037707479", \
        "0.026357868, 0.027396958, 0.029378432, 0.032604172, 0.036674513, 0.039779545, 0.049263746");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000332857, 0.000519431, 0.001043238, 0.002434152, 0.006035562, 0.015322538, 0.039229737", \
        "0.000315077, 0.000512630, 0.001043861, 0.002430122, 0.006031965, 0.015320564, 0.039234355", \
        "0.000188743, 0.000361252, 0.000929542, 0.002433272, 0.006036115, 0.015302257, 0.039261619", \
        "0.000328204, 0.000256892, 0.000562718, 0.002151464, 0.006034519, 0.015311824, 0.039247809", \
        "0.000644535, 0.000523940, 0.000492787, 0.001321090, 0.005302863, 0.015322945, 0.039258007", \
        "0.001307157, 0.000941488, 0.000826842, 0.001276341, 0.003330076, 0.013673530, 0.039261335", \
        "0.002078349, 0.001686582, 0.001286915, 0.001923111, 0.003433108, 0.008797826, 0.035925941");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.001068102, 0.001355848, 0.002072402, 0.003878096, 0.008511825, 0.020477666, 0.051295453", \
        "0.001257474, 0.001529817, 0.002231373, 0.004033107, 0.008663591, 0.020267145, 0.051361552", \
        "0.002181077, 0.002199885, 0.002734100, 0.004425878, 0.008980547, 0.020888182, 0.051728443", \
        "0.004513237, 0.004575542, 0.004793939, 0.005711759, 0.009919275, 0.021591163, 0.052186262", \
        "0.009489844, 0.009715557, 0.010056084, 0.010625792, 0.012986654, 0.023752719, 0.053856218", \
        "0.018873517, 0.019578088, 0.020816844, 0.022393655, 0.024157345, 0.030753309, 0.058710094", \
        "0.037887969, 0.039304972, 0.041946595, 0.046086116, 0.050894058, 0.055740077, 0.074393294");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000548732, 0.000852813, 0.001680453, 0.003842605, 0.009434432, 0.023854027, 0.061040670", \
        "0.000530265, 0.000846482, 0.001678437, 0.003846796, 0.009438003, 0.023858233, 0.061043433", \
        "0.000298532, 0.000609800, 0.001516091, 0.003841439, 0.009434974, 0.023874391, 0.061027401", \
        "0.000342917, 0.000363794, 0.000921292, 0.003420711, 0.009434732, 0.023866557, 0.061038011", \
        "0.000628589, 0.000552186, 0.000648440, 0.002005278, 0.008388527, 0.023854004, 0.061021755", \
        "0.001137377, 0.000952062, 0.001052279, 0.001733168, 0.005045627, 0.021564829, 0.061018832", \
        "0.001921334, 0.001705620, 0.001655830, 0.002789225, 0.004729033, 0.013351142, 0.056355210");
    }
  }
  timing () {
    related_pin : "C";
    timing_sense : "negative_unate";
    timing_type : "combinational";
    cell_rise ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.026566630, 0.031589160, 0.043721230, 0.073481410, 0.148370700, 0.339753400, 0.833534800", \
        "0.031219830, 0.036292000, 0.048514050, 0.078378850, 0.153397400, 0.345012900, 0.837394500", \
        "0.043156160, 0.047989170, 0.060094050, 0.090008660, 0.165133000, 0.356961600, 0.849654500", \
        "0.063508220, 0.070886450, 0.086581760, 0.117562100, 0.192513600, 0.384378900, 0.877563500", \
        "0.076445560, 0.085555780, 0.105062500, 0.142605300, 0.217873400, 0.409554800, 0.902793700", \
        "0.091464690, 0.102626800, 0.126785800, 0.173655500, 0.256787700, 0.447961600, 0.941066900", \
        "0.109015000, 0.122489800, 0.152063700, 0.210375900, 0.313252400, 0.506703800, 0.999271800", \
        "0.129897400, 0.145941500, 0.181553100, 0.253238900, 0.381847800, 0.596670200, 1.087987000", \
        "0.155274300, 0.174215800, 0.216520100, 0.303170400, 0.462728800, 0.728225800, 1.223497000", \
        "0.186688300, 0.208969200, 0.258879300, 0.362059000, 0.557074700, 0.888983800, 1.430864000");
    }
    rise_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.022906470, 0.029346400, 0.045888590, 0.088599370, 0.198907000, 0.483216600, 1.215675000", \
        "0.022665420, 0.029258740, 0.045877590, 0.088596570, 0.198903500, 0.483216600, 1.215702000", \
        "0.025862310, 0.031393430, 0.046498060, 0.088592710, 0.198907200, 0.483226500, 1.215684000", \
        "0.040222220, 0.046479770, 0.059251590, 0.093923100, 0.198911700, 0.483228900, 1.215633000", \
        "0.051040540, 0.058817010, 0.074551120, 0.106234700, 0.201900900, 0.483212400, 1.215622000", \
        "0.064890590, 0.074776900, 0.094511730, 0.130478300, 0.215055900, 0.483228000, 1.215667000", \
        "0.082286150, 0.094861770, 0.120062900, 0.164906400, 0.245911100, 0.490043800, 1.215695000", \
        "0.104316300, 0.120089800, 0.152093800, 0.209298600, 0.303398900, 0.519991100, 1.215618000", \
        "0.132949200, 0.152405500, 0.192324700, 0.265150700, 0.383745100, 0.590279700, 1.226948000", \
        "0.171367100, 0.195058100, 0.243942300, 0.335021600, 0.486501300, 0.722978700, 1.288878000");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000582881, 0.000638497, 0.000814113, 0.001315061, 0.002637028, 0.006157069, 0.014739971", \
        "0.000613449, 0.000673380, 0.000852653, 0.001352813, 0.002677278, 0.006171340, 0.014650343", \
        "0.000703993, 0.000719740, 0.000935441, 0.001445341, 0.002768870, 0.006200947, 0.015112001", \
        "0.001345444, 0.001342229, 0.001367055, 0.001649812, 0.002986971, 0.006407256, 0.015255667", \
        "0.002827304, 0.002790125, 0.002793016, 0.002917726, 0.003476657, 0.006903875, 0.015717779", \
        "0.007157495, 0.006848052, 0.006406869, 0.006203869, 0.006545336, 0.008055832, 0.016880619", \
        "0.019688517, 0.018924862, 0.017418950, 0.015272878, 0.014154861, 0.015018631, 0.019538581");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000500226, 0.000591721, 0.000846649, 0.001550135, 0.003407796, 0.008210501, 0.020628890", \
        "0.000540466, 0.000608500, 0.000849534, 0.001547871, 0.003407259, 0.008214508, 0.020645937", \
        "0.000403378, 0.000480158, 0.000757325, 0.001550441, 0.003410179, 0.008222688, 0.020616797", \
        "0.000604807, 0.000534243, 0.000467558, 0.001186180, 0.003402709, 0.008223207, 0.020590941", \
        "0.001390635, 0.001301633, 0.001086757, 0.000803573, 0.002456168, 0.008207198, 0.020617002", \
        "0.002797292, 0.002971069, 0.003163551, 0.002811167, 0.001846816, 0.006056299, 0.020560003", \
        "0.004148826, 0.004669775, 0.005897138, 0.007426779, 0.006907121, 0.004281880, 0.015762382");
    }
    ocv_sigma_cell_rise ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000584398, 0.000657368, 0.000872427, 0.001465198, 0.003029250, 0.006964955, 0.017647593", \
        "0.000625483, 0.000702056, 0.000920796, 0.001519261, 0.003085292, 0.007058027, 0.017835772", \
        "0.000727630, 0.000775498, 0.001026392, 0.001635456, 0.003213660, 0.007260150, 0.017596447", \
        "0.001445032, 0.001459623, 0.001513838, 0.001889981, 0.003486274, 0.007567167, 0.017987384", \
        "0.003157361, 0.003149973, 0.003195157, 0.003361414, 0.004090897, 0.008210799, 0.018714026", \
        "0.007935968, 0.007740281, 0.007452431, 0.007339253, 0.007710424, 0.009608425, 0.020196774", \
        "0.020940934, 0.020456756, 0.019430870, 0.017893955, 0.017040271, 0.017865385, 0.023439483");
    }
    ocv_sigma_rise_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000484435, 0.000591555, 0.000893543, 0.001729741, 0.003957765, 0.009765788, 0.024747397", \
        "0.000520805, 0.000605748, 0.000895463, 0.001732470, 0.003956176, 0.009768460, 0.024718074", \
        "0.000358304, 0.000455179, 0.000791688, 0.001732020, 0.003956620, 0.009758055, 0.024729464", \
        "0.000466136, 0.000416728, 0.000416239, 0.001305178, 0.003958396, 0.009754895, 0.024785487", \
        "0.001200443, 0.001107671, 0.000909699, 0.000704190, 0.002860696, 0.009759308, 0.024745099", \
        "0.002838921, 0.003025979, 0.003152925, 0.002664962, 0.001800766, 0.007215380, 0.024799919", \
        "0.004514448, 0.005221916, 0.006647266, 0.008035274, 0.006946236, 0.004413843, 0.019312332");
    }
    cell_fall ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.031400850, 0.037966260, 0.054011330, 0.094135700, 0.196567000, 0.460097400, 1.139640000", \
        "0.034667930, 0.041338580, 0.057658270, 0.098118800, 0.200842100, 0.464555900, 1.144434000", \
        "0.041522250, 0.048434840, 0.064849230, 0.105624400, 0.208703700, 0.472784400, 1.151932000", \
        "0.051977880, 0.060278270, 0.078995030, 0.121209700, 0.224659200, 0.489063700, 1.168934000", \
        "0.058229870, 0.068075610, 0.089155100, 0.134608700, 0.238934000, 0.503567500, 1.183573000", \
        "0.064166640, 0.076355290, 0.101491600, 0.151959100, 0.260577600, 0.525503100, 1.205710000", \
        "0.068800280, 0.084104620, 0.115143800, 0.173897700, 0.291628200, 0.558767900, 1.239297000", \
        "0.070896350, 0.090184950, 0.128865600, 0.200096200, 0.331928600, 0.609225700, 1.290211000", \
        "0.069226170, 0.093295980, 0.141355400, 0.228934200, 0.382930400, 0.682744600, 1.367464000", \
        "0.062999930, 0.092249300, 0.151085200, 0.258568400, 0.444267600, 0.778804100, 1.484579000");
    }
    fall_transition ("nldm_10x7") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.018150260, 0.026229280, 0.047015760, 0.100474400, 0.238122700, 0.592794400, 1.506745000", \
        "0.018186700, 0.026241920, 0.047017140, 0.100473500, 0.238124100, 0.592772300, 1.506745000", \
        "0.019664970, 0.027164060, 0.047211030, 0.100476000, 0.238113600, 0.592789800, 1.506787000", \
        "0.025836690, 0.033304730, 0.052240040, 0.102248700, 0.238118100, 0.592781100, 1.506797000", \
        "0.031984560, 0.039544110, 0.058555560, 0.106741400, 0.239002200, 0.592786400, 1.506807000", \
        "0.041551530, 0.049475260, 0.068761200, 0.116647200, 0.243438200, 0.592780500, 1.506790000", \
        "0.056025540, 0.064510490, 0.084670070, 0.132793600, 0.254861600, 0.594735200, 1.506773000", \
        "0.077817000, 0.086807450, 0.108329500, 0.157967700, 0.279024200, 0.604722700, 1.506740000", \
        "0.110168700, 0.119378800, 0.142534900, 0.195362400, 0.317846400, 0.630588600, 1.509797000", \
        "0.155992000, 0.165481100, 0.190841900, 0.248941800, 0.376878600, 0.686179300, 1.530172000");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000709199, 0.000885166, 0.001335446, 0.002491853, 0.005491185, 0.013228700, 0.033228124", \
        "0.000901052, 0.001055047, 0.001477212, 0.002609687, 0.005588432, 0.013629440, 0.033312513", \
        "0.001651544, 0.001670961, 0.001954292, 0.002962651, 0.005849499, 0.013448955, 0.032810453", \
        "0.003604260, 0.003611244, 0.003665888, 0.004089389, 0.006587903, 0.014009282, 0.033686072", \
        "0.007771031, 0.007871051, 0.008016987, 0.008176138, 0.009162605, 0.015573276, 0.034762158", \
        "0.015905831, 0.016233213, 0.016863502, 0.017755872, 0.018483310, 0.021326047, 0.038179768", \
        "0.031597171, 0.032609136, 0.034361978, 0.036936390, 0.039996346, 0.042287787, 0.050816595");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000332695, 0.000519210, 0.001043923, 0.002433327, 0.006034634, 0.015321781, 0.039218906", \
        "0.000327215, 0.000517156, 0.001044244, 0.002432582, 0.006035270, 0.015302613, 0.039215913", \
        "0.000216183, 0.000417064, 0.000971733, 0.002434045, 0.006024742, 0.015317999, 0.039265170", \
        "0.000247311, 0.000267968, 0.000743033, 0.002238475, 0.006026451, 0.015309622, 0.039264295", \
        "0.000796233, 0.000527048, 0.000379983, 0.001698550, 0.005557172, 0.015301824, 0.039253604", \
        "0.001842568, 0.001357309, 0.000659647, 0.000927486, 0.004308443, 0.014230436, 0.039204770", \
        "0.003067552, 0.002508235, 0.001543409, 0.000815029, 0.002842638, 0.011335696, 0.036988362");
    }
    ocv_sigma_cell_fall ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.001031510, 0.001309171, 0.002009960, 0.003808462, 0.008450801, 0.020390353, 0.051211825", \
        "0.001200999, 0.001458814, 0.002136556, 0.003912921, 0.008532698, 0.020139945, 0.051261242", \
        "0.001922904, 0.002022590, 0.002574370, 0.004234191, 0.008761628, 0.020790655, 0.052045773", \
        "0.003876098, 0.003961288, 0.004237916, 0.005270695, 0.009414683, 0.021056181, 0.051938140", \
        "0.008287802, 0.008401474, 0.008640319, 0.009295407, 0.011780781, 0.022398180, 0.052456354", \
        "0.017035303, 0.017389550, 0.018083639, 0.019149501, 0.021031734, 0.027702916, 0.055341996", \
        "0.033435530, 0.034589411, 0.036604803, 0.039567274, 0.043220206, 0.048484238, 0.066980889");
    }
    ocv_sigma_fall_transition ("lvf_7x7") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.282311000, 0.650743000, 1.500000000");
      index_2 ("0.000500000, 0.001288580, 0.003320880, 0.008558460, 0.022056500, 0.056843300, 0.146494000");
      values ("0.000548765, 0.000852894, 0.001679553, 0.003842827, 0.009435980, 0.023855700, 0.061057657", \
        "0.000542480, 0.000850357, 0.001679127, 0.003843976, 0.009434169, 0.023877661, 0.061061947", \
        "0.000410703, 0.000734213, 0.001624680, 0.003841797, 0.009444501, 0.023859921, 0.061024775", \
        "0.000343365, 0.000502007, 0.001273323, 0.003615730, 0.009439341, 0.023869140, 0.061025255", \
        "0.000723539, 0.000562491, 0.000712897, 0.002844655, 0.008843696, 0.023864975, 0.061032619", \
        "0.001531407, 0.001198205, 0.000755037, 0.001615937, 0.006976076, 0.022521901, 0.061078393", \
        "0.001996809, 0.001769618, 0.001305660, 0.001262652, 0.004631502, 0.018077472, 0.058090370");
    }
  }
}
}
