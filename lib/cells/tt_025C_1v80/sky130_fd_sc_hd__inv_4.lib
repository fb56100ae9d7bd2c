/* written by odspreadbench (lib --corner tt_025C_1v80 --out lib) from its own ngspice 45 runs */
cell ("sky130_fd_sc_hd__inv_4") {
area : 6.2560;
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
  capacitance : 0.008569667;
  rise_capacitance : 0.008571056;
  fall_capacitance : 0.008568278;
  max_transition : 1.500000000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
}
pin ("Y") {
  direction : "output";
  function : "(!A)";
  max_capacitance : 0.563059000;
  related_power_pin : "VPWR";
  related_ground_pin : "VGND";
  timing () {
    related_pin : "A";
    timing_sense : "negative_unate";
    timing_type : "combinational";
    cell_rise ("nldm_11x13") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.080668400, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.009342500, 0.016778800, 0.030134200, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.010728710, 0.012542650, 0.018198720, 0.024419750, 0.035167200, 0.053950550, 0.087218810, 0.146620600, 0.253049600, 0.334662000, 0.444012800, 0.590603300, 0.787267500", \
        "0.014981080, 0.017422480, 0.023038450, 0.029047710, 0.039727070, 0.058590560, 0.092005690, 0.151554600, 0.258128300, 0.339817100, 0.449226600, 0.595810500, 0.792194400", \
        "0.019997130, 0.023802750, 0.032854720, 0.040571310, 0.051362170, 0.070004270, 0.103397800, 0.163049700, 0.269767100, 0.351536600, 0.461043000, 0.607730900, 0.804233900", \
        "0.022946360, 0.027664890, 0.039000810, 0.048659740, 0.062021860, 0.080909060, 0.114127700, 0.173729200, 0.280478800, 0.362279200, 0.471823000, 0.618553800, 0.815116200", \
        "0.026421760, 0.032103510, 0.046097990, 0.058189390, 0.074921640, 0.097588190, 0.130760700, 0.190165100, 0.296854000, 0.378656600, 0.488223500, 0.634982400, 0.831593300", \
        "0.030788370, 0.037465550, 0.054321760, 0.069264640, 0.090187740, 0.118553700, 0.156485900, 0.215492400, 0.321944700, 0.403692600, 0.513230000, 0.659985700, 0.856613700", \
        "0.036453360, 0.044216430, 0.064110260, 0.082175250, 0.108017400, 0.143493900, 0.190933900, 0.254518000, 0.360456300, 0.442026600, 0.551442700, 0.698123700, 0.894708100", \
        "0.043947080, 0.052925090, 0.076154750, 0.097562740, 0.128842700, 0.172744100, 0.232111600, 0.310813500, 0.419624300, 0.500825900, 0.609938400, 0.756389900, 0.952812800", \
        "0.054076720, 0.064379820, 0.091366180, 0.116447900, 0.153588700, 0.206928800, 0.280624700, 0.379150300, 0.509153800, 0.591081600, 0.699621300, 0.845569900, 1.041596000", \
        "0.068165660, 0.079815810, 0.110956900, 0.140192200, 0.183790100, 0.247364100, 0.337367400, 0.460075200, 0.622764900, 0.722462100, 0.837174300, 0.982267700, 1.177493000", \
        "0.088349060, 0.101211700, 0.136724300, 0.170636300, 0.221536900, 0.296349200, 0.404176400, 0.554906000, 0.758063900, 0.882877300, 1.025911000, 1.190065000, 1.385763000");
    }
    rise_transition ("nldm_11x13") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.080668400, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.009342500, 0.016778800, 0.030134200, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.005581705, 0.007857319, 0.015207650, 0.023673270, 0.038865140, 0.066138950, 0.115113600, 0.203066300, 0.361015800, 0.482243600, 0.644703000, 0.862406800, 1.154165000", \
        "0.009175800, 0.010345950, 0.015952170, 0.023681450, 0.038865750, 0.066138960, 0.115112700, 0.203066600, 0.361021300, 0.482246200, 0.644698000, 0.862401800, 1.154160000", \
        "0.014263270, 0.017062130, 0.023729730, 0.029122950, 0.041249250, 0.066342110, 0.115113700, 0.203064100, 0.361019500, 0.482238000, 0.644697200, 0.862415000, 1.154164000", \
        "0.018025650, 0.021506600, 0.029683850, 0.036726520, 0.046915280, 0.069261340, 0.115206700, 0.203065000, 0.361022200, 0.482246100, 0.644690000, 0.862402000, 1.154165000", \
        "0.022841270, 0.027188160, 0.037470050, 0.046079390, 0.058095860, 0.077162950, 0.118649300, 0.203064800, 0.361022200, 0.482242600, 0.644697600, 0.862398400, 1.154179000", \
        "0.029191180, 0.034410240, 0.047312650, 0.058207630, 0.073025480, 0.093149910, 0.129257200, 0.206421600, 0.361020300, 0.482239600, 0.644692100, 0.862402700, 1.154162000", \
        "0.038008820, 0.044011050, 0.059648910, 0.073427280, 0.092234630, 0.117260300, 0.151821000, 0.220025300, 0.363400500, 0.482241400, 0.644700100, 0.862407300, 1.154182000", \
        "0.050690710, 0.057377290, 0.075597200, 0.092488200, 0.116321300, 0.148058900, 0.189831900, 0.251221400, 0.379757400, 0.489675600, 0.645505800, 0.862408800, 1.154162000", \
        "0.069365140, 0.076591480, 0.097180870, 0.117094800, 0.146427600, 0.186771600, 0.239532600, 0.308961000, 0.421745700, 0.520247800, 0.663137000, 0.867079600, 1.154180000", \
        "0.097325040, 0.104848200, 0.127502500, 0.150261300, 0.185018700, 0.235049400, 0.302299000, 0.389310700, 0.504929100, 0.590820700, 0.717626000, 0.902892300, 1.169202000", \
        "0.139769100, 0.147184000, 0.171256200, 0.196648700, 0.236582400, 0.296386600, 0.380559800, 0.491547900, 0.634548400, 0.722838000, 0.833943900, 0.996933800, 1.236450000");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.016778800, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.000064924, 0.000084383, 0.000139143, 0.000295203, 0.000779889, 0.001333885, 0.002328123, 0.003090506, 0.004111373, 0.005476630, 0.007316985", \
        "0.000128131, 0.000134496, 0.000152590, 0.000312626, 0.000800234, 0.001356447, 0.002351577, 0.003114793, 0.004135687, 0.005503549, 0.007336189", \
        "0.000273571, 0.000274882, 0.000287698, 0.000354207, 0.000847961, 0.001406019, 0.002403318, 0.003167403, 0.004188900, 0.005560956, 0.007394005", \
        "0.000733247, 0.000684394, 0.000637841, 0.000657324, 0.000956049, 0.001518655, 0.002520425, 0.003286728, 0.004309880, 0.005683915, 0.007520058", \
        "0.001258426, 0.001163188, 0.001018901, 0.000970200, 0.001065146, 0.001620704, 0.002626270, 0.003393826, 0.004420520, 0.005793521, 0.007633103", \
        "0.002113451, 0.001974156, 0.001701076, 0.001480451, 0.001540372, 0.001778678, 0.002782860, 0.003554045, 0.004583655, 0.005959941, 0.007800990", \
        "0.003457504, 0.003277035, 0.002874276, 0.002357422, 0.002256081, 0.002373793, 0.003024029, 0.003794413, 0.004826619, 0.006205822, 0.008049957", \
        "0.005542199, 0.005317815, 0.004791051, 0.003903979, 0.003395286, 0.003456187, 0.003674682, 0.004163101, 0.005192805, 0.006575173, 0.008424218", \
        "0.008755529, 0.008480625, 0.007821978, 0.006554572, 0.005295879, 0.005157155, 0.005308299, 0.005476803, 0.005769915, 0.007134593, 0.008983694", \
        "0.013692698, 0.013359828, 0.012550496, 0.010900082, 0.008600131, 0.007941545, 0.007852110, 0.007974439, 0.008187173, 0.008497415, 0.009842194");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.016778800, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.000031558, 0.000053452, 0.000118922, 0.000329926, 0.001011753, 0.001795731, 0.003210622, 0.004291737, 0.005740742, 0.007693158, 0.010298969", \
        "0.000034282, 0.000008820, 0.000079610, 0.000330157, 0.001010217, 0.001797546, 0.003205849, 0.004291215, 0.005746701, 0.007692173, 0.010297474", \
        "0.000073113, 0.000060446, 0.000028767, 0.000240517, 0.001012029, 0.001797022, 0.003206027, 0.004288052, 0.005743429, 0.007686255, 0.010297354", \
        "0.000281302, 0.000304027, 0.000265269, 0.000146216, 0.000845134, 0.001796750, 0.003209821, 0.004294412, 0.005745054, 0.007684689, 0.010299640", \
        "0.000363187, 0.000447348, 0.000503650, 0.000344756, 0.000655088, 0.001587493, 0.003208507, 0.004293568, 0.005739200, 0.007692588, 0.010295976", \
        "0.000408965, 0.000550279, 0.000773971, 0.000712038, 0.000486059, 0.001297929, 0.002983776, 0.004290746, 0.005739023, 0.007685239, 0.010289583", \
        "0.000422792, 0.000610762, 0.001008630, 0.001261633, 0.000785005, 0.000963226, 0.002528345, 0.003821866, 0.005562461, 0.007687605, 0.010298489", \
        "0.000403298, 0.000629342, 0.001175871, 0.001911815, 0.001579731, 0.001134966, 0.001934317, 0.003146240, 0.004873460, 0.007196038, 0.010286076", \
        "0.000375382, 0.000600224, 0.001274206, 0.002519362, 0.002890807, 0.002254843, 0.001695882, 0.002388178, 0.003896228, 0.006159643, 0.009266141", \
        "0.000427176, 0.000557707, 0.001288480, 0.002990520, 0.004642435, 0.004238695, 0.003161800, 0.002670465, 0.003026440, 0.004791997, 0.007734670");
    }
    ocv_sigma_cell_rise ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.016778800, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.000066222, 0.000086019, 0.000141728, 0.000300652, 0.000794716, 0.001359958, 0.002373491, 0.003150728, 0.004191401, 0.005585246, 0.007460856", \
        "0.000129724, 0.000136191, 0.000155461, 0.000318417, 0.000815472, 0.001382184, 0.002396601, 0.003174915, 0.004216430, 0.005612438, 0.007481616", \
        "0.000275644, 0.000277222, 0.000290563, 0.000360299, 0.000863235, 0.001432399, 0.002448823, 0.003227488, 0.004270460, 0.005668091, 0.007539139", \
        "0.000745818, 0.000693250, 0.000642640, 0.000663080, 0.000972138, 0.001545761, 0.002567102, 0.003348051, 0.004392378, 0.005791353, 0.007664584", \
        "0.001283113, 0.001184428, 0.001029648, 0.000976979, 0.001077795, 0.001648168, 0.002673127, 0.003455811, 0.004501636, 0.005902496, 0.007777192", \
        "0.002151314, 0.002011823, 0.001728951, 0.001490347, 0.001553530, 0.001806862, 0.002831398, 0.003616432, 0.004665780, 0.006068838, 0.007945586", \
        "0.003510197, 0.003332658, 0.002928245, 0.002382038, 0.002273191, 0.002394537, 0.003073113, 0.003858351, 0.004910630, 0.006317021, 0.008197463", \
        "0.005613736, 0.005394930, 0.004876373, 0.003964922, 0.003419611, 0.003482346, 0.003707297, 0.004230002, 0.005278960, 0.006688200, 0.008573638", \
        "0.008849667, 0.008583931, 0.007942839, 0.006673487, 0.005340343, 0.005191281, 0.005351510, 0.005524058, 0.005858089, 0.007250285, 0.009135421", \
        "0.013823063, 0.013503715, 0.012718153, 0.011093472, 0.008709203, 0.007999542, 0.007909150, 0.008034818, 0.008254224, 0.008572707, 0.009997203");
    }
    ocv_sigma_rise_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.016778800, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.000032635, 0.000054706, 0.000121577, 0.000337090, 0.001032434, 0.001834552, 0.003275548, 0.004380330, 0.005861235, 0.007849864, 0.010509452", \
        "0.000034396, 0.000007830, 0.000082272, 0.000337107, 0.001032355, 0.001834413, 0.003274440, 0.004380052, 0.005862837, 0.007849625, 0.010511525", \
        "0.000066821, 0.000054710, 0.000025130, 0.000248150, 0.001032567, 0.001834832, 0.003275053, 0.004380447, 0.005863645, 0.007846726, 0.010511628", \
        "0.000286347, 0.000299480, 0.000249924, 0.000128269, 0.000866743, 0.001834395, 0.003275913, 0.004381289, 0.005863840, 0.007846373, 0.010509722", \
        "0.000387827, 0.000461740, 0.000491708, 0.000322052, 0.000673720, 0.001630710, 0.003275082, 0.004381333, 0.005862222, 0.007848900, 0.010508572", \
        "0.000458471, 0.000591826, 0.000786350, 0.000678433, 0.000484669, 0.001332315, 0.003056639, 0.004380477, 0.005862243, 0.007846756, 0.010506858", \
        "0.000513443, 0.000689004, 0.001063138, 0.001239165, 0.000735046, 0.000979120, 0.002597380, 0.003921439, 0.005701577, 0.007847997, 0.010510119", \
        "0.000560890, 0.000766475, 0.001285455, 0.001938595, 0.001496344, 0.001068863, 0.001986388, 0.003240356, 0.004998955, 0.007385907, 0.010506936", \
        "0.000611263, 0.000837870, 0.001465304, 0.002638083, 0.002802978, 0.002123329, 0.001643875, 0.002428276, 0.004003849, 0.006330153, 0.009515093", \
        "0.000749713, 0.000910789, 0.001624224, 0.003240104, 0.004632816, 0.004084476, 0.002971933, 0.002522884, 0.003034489, 0.004907921, 0.007939992");
    }
    cell_fall ("nldm_11x13") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.080668400, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.009342500, 0.016778800, 0.030134200, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.008709467, 0.009818019, 0.013165120, 0.016770620, 0.022977130, 0.033861180, 0.053210940, 0.087826100, 0.149869300, 0.197518100, 0.261246000, 0.346910000, 0.461608900", \
        "0.011373400, 0.013195710, 0.017631760, 0.021410390, 0.027670310, 0.038637820, 0.058064410, 0.092745190, 0.154880300, 0.202524200, 0.266347200, 0.351844100, 0.466395600", \
        "0.014148140, 0.017014840, 0.023998380, 0.030012630, 0.038359710, 0.049893460, 0.069358740, 0.104097800, 0.166298700, 0.213983900, 0.277857900, 0.363424700, 0.478050700", \
        "0.015368060, 0.018923830, 0.027621890, 0.035152240, 0.045621250, 0.059851700, 0.079820630, 0.114548300, 0.176762200, 0.224457200, 0.288350000, 0.373940800, 0.488614100", \
        "0.016242810, 0.020635450, 0.031390180, 0.040756380, 0.053847510, 0.071664890, 0.095594020, 0.130520900, 0.192699200, 0.240392300, 0.304286600, 0.389892100, 0.504589000", \
        "0.016428400, 0.021845030, 0.035088480, 0.046655720, 0.062924610, 0.085184490, 0.115079000, 0.154990400, 0.217015100, 0.264668500, 0.328538700, 0.414132800, 0.528830900", \
        "0.015400700, 0.022046370, 0.038305760, 0.052529720, 0.072613070, 0.100279300, 0.137603400, 0.187353500, 0.254199000, 0.301721600, 0.365496500, 0.451029300, 0.565688600", \
        "0.012387910, 0.020459050, 0.040332550, 0.057770250, 0.082453060, 0.116620000, 0.163036000, 0.225099500, 0.307510000, 0.358400200, 0.421936500, 0.507284100, 0.621817400", \
        "0.006267048, 0.015924970, 0.040014110, 0.061309720, 0.091548210, 0.133548100, 0.190942100, 0.268182300, 0.370891400, 0.434161800, 0.507056700, 0.593231500, 0.707426400", \
        "-0.004617117, 0.006710373, 0.035574910, 0.061413900, 0.098323750, 0.149790800, 0.220400800, 0.316052100, 0.443947100, 0.522777300, 0.613464200, 0.717852400, 0.838299300", \
        "-0.022612210, -0.009717866, 0.024316890, 0.055389940, 0.100179200, 0.163027300, 0.249608500, 0.367436700, 0.526079700, 0.624236200, 0.737209600, 0.867140800, 1.016602000");
    }
    fall_transition ("nldm_11x13") {
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.080668400, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.009342500, 0.016778800, 0.030134200, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.003014676, 0.004003045, 0.007726338, 0.012100450, 0.019954050, 0.034060440, 0.059390110, 0.104885700, 0.186593300, 0.249300000, 0.333334100, 0.445956600, 0.596900400", \
        "0.005152236, 0.006387416, 0.009297216, 0.012827700, 0.020037520, 0.034060150, 0.059391000, 0.104889000, 0.186601000, 0.249298000, 0.333342600, 0.445972700, 0.596902100", \
        "0.008804935, 0.010726980, 0.015240630, 0.019148260, 0.024786040, 0.036109990, 0.059562540, 0.104889400, 0.186593500, 0.249304200, 0.333341200, 0.445947300, 0.596904700", \
        "0.011680640, 0.014070230, 0.019684260, 0.024460970, 0.031211140, 0.041195020, 0.062038500, 0.104946100, 0.186601000, 0.249307600, 0.333347400, 0.445972700, 0.596904400", \
        "0.015705720, 0.018628920, 0.025544970, 0.031454110, 0.039697980, 0.051169740, 0.069153660, 0.107815400, 0.186601500, 0.249298900, 0.333349500, 0.445972300, 0.596880600", \
        "0.021446520, 0.024981040, 0.033389400, 0.040640510, 0.050800110, 0.064772870, 0.084094770, 0.117361200, 0.189233600, 0.249515100, 0.333342100, 0.445963700, 0.596904600", \
        "0.029735360, 0.033952500, 0.044100510, 0.052895660, 0.065329420, 0.082518040, 0.105972700, 0.138484000, 0.201388600, 0.256352100, 0.335018800, 0.445972300, 0.596886600", \
        "0.041848750, 0.046776800, 0.058932580, 0.069558390, 0.084625480, 0.105664600, 0.134463100, 0.173627800, 0.230342000, 0.278431700, 0.349368600, 0.451754900, 0.597236800", \
        "0.059786720, 0.065331560, 0.079716030, 0.092516870, 0.110733200, 0.136241700, 0.171530700, 0.219503800, 0.284727900, 0.326883300, 0.387927400, 0.479167500, 0.612080700", \
        "0.086794610, 0.092641440, 0.109204900, 0.124532600, 0.146544800, 0.177382600, 0.220234900, 0.279105900, 0.358799600, 0.408760400, 0.467419800, 0.544823400, 0.661602700", \
        "0.128070800, 0.133625300, 0.151738100, 0.169762100, 0.196232700, 0.233554700, 0.285389000, 0.357049600, 0.454909400, 0.516037400, 0.587133100, 0.670279200, 0.771361400");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.016778800, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.000147091, 0.000174153, 0.000252038, 0.000466135, 0.001111881, 0.001850383, 0.003168855, 0.004193023, 0.005540515, 0.007377123, 0.009826658", \
        "0.000361569, 0.000368556, 0.000384863, 0.000548011, 0.001202431, 0.001943063, 0.003267947, 0.004283789, 0.005650823, 0.007481592, 0.009919101", \
        "0.000783307, 0.000801684, 0.000833337, 0.000877987, 0.001405845, 0.002151590, 0.003482826, 0.004499589, 0.005863808, 0.007689264, 0.010130176", \
        "0.001634961, 0.001683435, 0.001784274, 0.001910504, 0.002032125, 0.002625393, 0.003965030, 0.004987340, 0.006356945, 0.008182414, 0.010635125", \
        "0.002362681, 0.002431210, 0.002582994, 0.002805277, 0.003001831, 0.003109657, 0.004401540, 0.005427758, 0.006800910, 0.008633172, 0.011084980", \
        "0.003421544, 0.003521426, 0.003736120, 0.004088275, 0.004436645, 0.004586711, 0.005056095, 0.006089148, 0.007466576, 0.009303107, 0.011760106", \
        "0.004977329, 0.005116796, 0.005417672, 0.005930226, 0.006536199, 0.006782528, 0.007015697, 0.007164899, 0.008470301, 0.010319805, 0.012784451", \
        "0.007272985, 0.007466213, 0.007882606, 0.008601292, 0.009570279, 0.010010625, 0.010382648, 0.010560057, 0.010747785, 0.011834316, 0.014321769", \
        "0.010687660, 0.010947637, 0.011513404, 0.012501516, 0.013930192, 0.014696322, 0.015342614, 0.015626045, 0.015900067, 0.016185834, 0.016664828", \
        "0.015777949, 0.016114841, 0.016879450, 0.018225020, 0.020235181, 0.021435037, 0.022578344, 0.023075197, 0.023522848, 0.023950039, 0.024365741");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "early";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.016778800, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.000006076, 0.000041303, 0.000156554, 0.000417748, 0.001262274, 0.002234048, 0.003980758, 0.005321234, 0.007118977, 0.009524799, 0.012789690", \
        "0.000011173, 0.000013418, 0.000027337, 0.000371941, 0.001263932, 0.002239611, 0.003991970, 0.005324094, 0.007127314, 0.009553176, 0.012790343", \
        "0.000026899, 0.000028678, 0.000031459, 0.000100620, 0.001180082, 0.002238927, 0.003990345, 0.005336296, 0.007137473, 0.009523277, 0.012790157", \
        "0.000036369, 0.000048897, 0.000081908, 0.000100597, 0.000574847, 0.001800243, 0.003986360, 0.005326839, 0.007129582, 0.009532014, 0.012773007", \
        "0.000057487, 0.000060809, 0.000101871, 0.000160360, 0.000209401, 0.001262521, 0.003460440, 0.005162315, 0.007135621, 0.009526663, 0.012754102", \
        "0.000102838, 0.000093448, 0.000119132, 0.000236140, 0.000291134, 0.000494585, 0.002630043, 0.004318029, 0.006597783, 0.009542672, 0.012776486", \
        "0.000188303, 0.000155283, 0.000155176, 0.000295032, 0.000439463, 0.000479127, 0.001428347, 0.003084756, 0.005342314, 0.008347400, 0.012433108", \
        "0.000335631, 0.000264190, 0.000225847, 0.000337741, 0.000651073, 0.000700891, 0.000778443, 0.001331972, 0.003464515, 0.006461431, 0.010491482", \
        "0.000588173, 0.000466162, 0.000349287, 0.000407169, 0.000857467, 0.001046493, 0.001105412, 0.001161915, 0.001281478, 0.003702694, 0.007667283", \
        "0.000975218, 0.000822858, 0.000573798, 0.000544003, 0.000997241, 0.001428382, 0.001648871, 0.001682687, 0.001744172, 0.001861524, 0.003611375");
    }
    ocv_sigma_cell_fall ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.016778800, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.000149777, 0.000178204, 0.000258855, 0.000480999, 0.001151654, 0.001918453, 0.003287682, 0.004350672, 0.005752058, 0.007658386, 0.010199539", \
        "0.000362892, 0.000369922, 0.000386420, 0.000562285, 0.001240937, 0.002009952, 0.003386512, 0.004441526, 0.005858513, 0.007760227, 0.010294044", \
        "0.000787827, 0.000805499, 0.000836245, 0.000880870, 0.001443949, 0.002218283, 0.003598522, 0.004655530, 0.006070805, 0.007966134, 0.010504095", \
        "0.001646575, 0.001695671, 0.001795658, 0.001917330, 0.002038722, 0.002690078, 0.004080832, 0.005141583, 0.006559813, 0.008458420, 0.011000198", \
        "0.002377302, 0.002447793, 0.002601184, 0.002818620, 0.003010996, 0.003133838, 0.004516121, 0.005581426, 0.007003231, 0.008904935, 0.011449556", \
        "0.003439033, 0.003541280, 0.003761379, 0.004113616, 0.004451335, 0.004599833, 0.005167179, 0.006241202, 0.007670287, 0.009577563, 0.012126844", \
        "0.004995188, 0.005139181, 0.005448907, 0.005970694, 0.006564112, 0.006803874, 0.007037701, 0.007255205, 0.008668688, 0.010587504, 0.013145967", \
        "0.007288725, 0.007488722, 0.007919032, 0.008657386, 0.009623486, 0.010049331, 0.010413105, 0.010591859, 0.010779693, 0.012099308, 0.014673714", \
        "0.010695907, 0.010965757, 0.011551852, 0.012571723, 0.014020528, 0.014769640, 0.015396765, 0.015675250, 0.015947956, 0.016227046, 0.016972313", \
        "0.015769551, 0.016130308, 0.016918324, 0.018308641, 0.020366828, 0.021568869, 0.022682817, 0.023162337, 0.023600227, 0.024019370, 0.024438412");
    }
    ocv_sigma_fall_transition ("lvf_10x11") {
      sigma_type : "late";
      index_1 ("0.010000000, 0.023050600, 0.053132900, 0.122474000, 0.185945600, 0.282311000, 0.428616300, 0.650743000, 0.987985100, 1.500000000");
      index_2 ("0.000500000, 0.001612750, 0.005201930, 0.016778800, 0.054120200, 0.097198200, 0.174565000, 0.233941000, 0.313513000, 0.420150300, 0.563059000");
      values ("0.000008413, 0.000046766, 0.000162738, 0.000434872, 0.001312710, 0.002325805, 0.004145163, 0.005541545, 0.007413034, 0.009921013, 0.013276549", \
        "0.000012653, 0.000014889, 0.000034601, 0.000394270, 0.001313009, 0.002325628, 0.004144350, 0.005541372, 0.007412035, 0.009916834, 0.013275757", \
        "0.000034187, 0.000035907, 0.000037956, 0.000119150, 0.001240903, 0.002325597, 0.004144565, 0.005540425, 0.007410556, 0.009920796, 0.013276502", \
        "0.000062401, 0.000077533, 0.000106819, 0.000117560, 0.000631687, 0.001910650, 0.004142848, 0.005539550, 0.007411344, 0.009918869, 0.013278564", \
        "0.000099949, 0.000105439, 0.000150234, 0.000192596, 0.000222743, 0.001361242, 0.003651925, 0.005405832, 0.007412767, 0.009918165, 0.013278918", \
        "0.000174840, 0.000163096, 0.000197365, 0.000299057, 0.000324285, 0.000578443, 0.002819185, 0.004570673, 0.006926168, 0.009916150, 0.013276400", \
        "0.000306362, 0.000267772, 0.000270600, 0.000414805, 0.000505937, 0.000524944, 0.001596635, 0.003320826, 0.005664788, 0.008810039, 0.013026724", \
        "0.000511933, 0.000442835, 0.000395552, 0.000535546, 0.000781481, 0.000793584, 0.000842088, 0.001535453, 0.003785544, 0.006909655, 0.011115801", \
        "0.000829142, 0.000735033, 0.000608712, 0.000695614, 0.001113255, 0.001227477, 0.001230340, 0.001267839, 0.001423289, 0.004099576, 0.008249008", \
        "0.001304873, 0.001206019, 0.000975300, 0.000951270, 0.001457421, 0.001788149, 0.001898584, 0.001892842, 0.001913367, 0.002004542, 0.004107962");
    }
  }
}
}
