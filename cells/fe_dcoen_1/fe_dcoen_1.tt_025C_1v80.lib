/* fe_dcoen_1 at tt_025C_1v80: ngspice on the R+C extracted layout (fetsize::char).
 * Each input edge is a linear ramp (full swing over transition / 0.6) from the DC operating
 * point of its first level, the arc's side inputs at their non-controlling levels. Delay
 * 50-50 %, transition 20-80 %. Internal energy: supply energy over the edge until the
 * output has settled (0.2 % VDD) minus C_load VDD^2 / 2.
 * Pin capacitance: charge into the pin over its edge / VDD at input transition
 * 0.0531329 ns, load 0.0005000 pF; for an arc's input while that arc switches (Miller charge
 * included), for a pin with no arc with the output static (the other
 * inputs at 0); capacitance is the mean of rise and fall.
 * Leakage: VDD * I(VDD) at the DC operating point of each input state; cell_leakage_power
 * is their mean.
 */
library ("fe_dcoen_1__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;

    cell ("fe_dcoen_1") {
        leakage_power () {
            value : 0.0066683200;
            when : "!A&!EN";
        }
        leakage_power () {
            value : 0.0068897800;
            when : "!A&EN";
        }
        leakage_power () {
            value : 0.0169133000;
            when : "A&!EN";
        }
        leakage_power () {
            value : 0.9490940000;
            when : "A&EN";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.2448913500;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0049327583;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0049325444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0049329722;
        }
        pin ("EN") {
            capacitance : 0.0047997333;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0047714667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0048280000;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&EN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0009620512, -0.0022157278, -0.0055928894, -0.0146486736, -0.0387448416, -0.1022725944, -0.2696756418", \
                        "-0.0013113108, -0.0025351704, -0.0058448394, -0.0148075319, -0.0388095161, -0.1023064992, -0.2696927058", \
                        "-0.0016765830, -0.0029063070, -0.0061899246, -0.0150733872, -0.0389505378, -0.1023770205, -0.2697204312", \
                        "-0.0018177084, -0.0030948714, -0.0064607130, -0.0153777186, -0.0391738770, -0.1024950789, -0.2697729307", \
                        "-0.0012476214, -0.0026167680, -0.0062493822, -0.0153168462, -0.0393632856, -0.1026700488, -0.2698550656", \
                        "0.0012751560, -0.0002400390, -0.0042513948, -0.0140295924, -0.0387281754, -0.1024641031, -0.2698157358", \
                        "0.0092558880, 0.0074554470, 0.0028018242, -0.0084049434, -0.0351161820, -0.1005610680, -0.2689347132");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0167814180, 0.0182532690, 0.0220092642, 0.0314960706, 0.0557885700, 0.1195313760, 0.2870470800", \
                        "0.0162790740, 0.0177535890, 0.0215356842, 0.0311592906, 0.0556085700, 0.1194755760, 0.2870344800", \
                        "0.0159855840, 0.0173903490, 0.0210815442, 0.0306448506, 0.0551794500, 0.1193063760, 0.2869714800", \
                        "0.0161205660, 0.0174700890, 0.0210039642, 0.0303611706, 0.0547267500, 0.1189895760, 0.2868238800", \
                        "0.0171072720, 0.0183630690, 0.0218154042, 0.0306963306, 0.0544832100, 0.1185629760, 0.2862334800", \
                        "0.0201673800, 0.0213105690, 0.0244448442, 0.0332566506, 0.0566628300, 0.1192325760, 0.2865268800", \
                        "0.0285391800, 0.0294778890, 0.0321693642, 0.0400111506, 0.0622660500, 0.1235093760, 0.2887444800");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0008274328, -0.0021044329, -0.0055133613, -0.0146084407, -0.0386620776, -0.1022588316, -0.2696779242", \
                        "-0.0011045592, -0.0023549436, -0.0057145975, -0.0147314731, -0.0387325638, -0.1022898690, -0.2696879898", \
                        "-0.0014694156, -0.0027059112, -0.0060197202, -0.0149583613, -0.0389124628, -0.1023486826, -0.2697103620", \
                        "-0.0017805312, -0.0030177432, -0.0063741582, -0.0152738820, -0.0391036559, -0.1024581076, -0.2697567516", \
                        "-0.0014674554, -0.0030194370, -0.0066013434, -0.0154620558, -0.0393346854, -0.1026211646, -0.2698380774", \
                        "0.0001604664, -0.0013241124, -0.0052135488, -0.0147117850, -0.0390750169, -0.1025989913, -0.2698591118", \
                        "0.0068850000, 0.0051238890, 0.0007379082, -0.0101201994, -0.0362881260, -0.1012325148, -0.2692472004");
                }
                related_pin : "EN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0224497800, 0.0238201290, 0.0273459042, 0.0366251706, 0.0607925700, 0.1244849760, 0.2920240800", \
                        "0.0218667600, 0.0232635690, 0.0268572042, 0.0362268306, 0.0605025900, 0.1242797760, 0.2918494800", \
                        "0.0215573400, 0.0229159890, 0.0265240242, 0.0359211906, 0.0602511300, 0.1241609760, 0.2917774800", \
                        "0.0216163800, 0.0229438890, 0.0264615642, 0.0357582906, 0.0599184900, 0.1240007760, 0.2916964800", \
                        "0.0225559800, 0.0238469490, 0.0272312442, 0.0361762506, 0.0599728500, 0.1236137760, 0.2913418800", \
                        "0.0256170600, 0.0268045290, 0.0301398642, 0.0386692506, 0.0619321500, 0.1246811760, 0.2918224800", \
                        "0.0332512200, 0.0343431090, 0.0374316642, 0.0454316706, 0.0678980700, 0.1291757760, 0.2943136800");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.1981400000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0230167000, 0.0254602000, 0.0317373000, 0.0478589000, 0.0898008000, 0.1999680000, 0.4898370000", \
                        "0.0270140000, 0.0294896000, 0.0358548000, 0.0521316000, 0.0941869000, 0.2043880000, 0.4942860000", \
                        "0.0359226000, 0.0389956000, 0.0460187000, 0.0623575000, 0.1045930000, 0.2148110000, 0.5047420000", \
                        "0.0470935000, 0.0518126000, 0.0626457000, 0.0850259000, 0.1289490000, 0.2392770000, 0.5288920000", \
                        "0.0586450000, 0.0657257000, 0.0821110000, 0.1162540000, 0.1798960000, 0.2961440000, 0.5857450000", \
                        "0.0656940000, 0.0761806000, 0.1004870000, 0.1514870000, 0.2479460000, 0.4157810000, 0.7174250000", \
                        "0.0540677000, 0.0694271000, 0.1051600000, 0.1805110000, 0.3240920000, 0.5777340000, 1.0033200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0316342000, 0.0355444000, 0.0454881000, 0.0705808000, 0.1351640000, 0.3038960000, 0.7473660000", \
                        "0.0357202000, 0.0395877000, 0.0495534000, 0.0749296000, 0.1397930000, 0.3087620000, 0.7523780000", \
                        "0.0472035000, 0.0509049000, 0.0605775000, 0.0858209000, 0.1510290000, 0.3200300000, 0.7639840000", \
                        "0.0672331000, 0.0729947000, 0.0861249000, 0.1130720000, 0.1778550000, 0.3472730000, 0.7909970000", \
                        "0.0953891000, 0.1041990000, 0.1244860000, 0.1661410000, 0.2423500000, 0.4109860000, 0.8546700000", \
                        "0.1374220000, 0.1499560000, 0.1794710000, 0.2424450000, 0.3604790000, 0.5611310000, 1.0031400000", \
                        "0.2072870000, 0.2245240000, 0.2652930000, 0.3541760000, 0.5300230000, 0.8402660000, 1.3505200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0177433000, 0.0208905000, 0.0291355000, 0.0507773000, 0.1076290000, 0.2573010000, 0.6513030000", \
                        "0.0177741000, 0.0208745000, 0.0291138000, 0.0507885000, 0.1076640000, 0.2573150000, 0.6512990000", \
                        "0.0230785000, 0.0253707000, 0.0319162000, 0.0513424000, 0.1076620000, 0.2573140000, 0.6511750000", \
                        "0.0349399000, 0.0382259000, 0.0460653000, 0.0631923000, 0.1108610000, 0.2572970000, 0.6511210000", \
                        "0.0567417000, 0.0613355000, 0.0720729000, 0.0951185000, 0.1417230000, 0.2653160000, 0.6513060000", \
                        "0.0968331000, 0.1034650000, 0.1188020000, 0.1513260000, 0.2149480000, 0.3362930000, 0.6660150000", \
                        "0.1731550000, 0.1828590000, 0.2052830000, 0.2522680000, 0.3427840000, 0.5092200000, 0.8204590000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0281779000, 0.0334627000, 0.0473668000, 0.0839795000, 0.1804500000, 0.4343200000, 1.1030200000", \
                        "0.0281892000, 0.0334669000, 0.0473719000, 0.0839851000, 0.1804290000, 0.4344160000, 1.1031200000", \
                        "0.0315372000, 0.0358803000, 0.0481905000, 0.0840089000, 0.1804160000, 0.4343500000, 1.1029100000", \
                        "0.0481723000, 0.0525560000, 0.0620578000, 0.0905956000, 0.1804890000, 0.4344150000, 1.1031000000", \
                        "0.0752020000, 0.0818663000, 0.0969260000, 0.1279530000, 0.2000210000, 0.4346060000, 1.1030500000", \
                        "0.1178150000, 0.1278350000, 0.1512020000, 0.1992900000, 0.2866350000, 0.4785900000, 1.1031900000", \
                        "0.1935980000, 0.2069460000, 0.2391130000, 0.3103040000, 0.4467830000, 0.6765500000, 1.1904600000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0280485000, 0.0304509000, 0.0366576000, 0.0527083000, 0.0946189000, 0.2047630000, 0.4946060000", \
                        "0.0320942000, 0.0345451000, 0.0408457000, 0.0570350000, 0.0990013000, 0.2091710000, 0.4990740000", \
                        "0.0400664000, 0.0428465000, 0.0495649000, 0.0659617000, 0.1081680000, 0.2183540000, 0.5082390000", \
                        "0.0520439000, 0.0558658000, 0.0648510000, 0.0847119000, 0.1286060000, 0.2392190000, 0.5289240000", \
                        "0.0655590000, 0.0715373000, 0.0853771000, 0.1143660000, 0.1705780000, 0.2866180000, 0.5773420000", \
                        "0.0737021000, 0.0832102000, 0.1050700000, 0.1503240000, 0.2345750000, 0.3844990000, 0.6870740000", \
                        "0.0617335000, 0.0763807000, 0.1102030000, 0.1803770000, 0.3106060000, 0.5347650000, 0.9193510000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0425804000, 0.0463270000, 0.0559750000, 0.0807603000, 0.1453020000, 0.3140400000, 0.7575730000", \
                        "0.0468535000, 0.0506244000, 0.0603717000, 0.0853915000, 0.1499400000, 0.3188440000, 0.7624910000", \
                        "0.0581863000, 0.0619236000, 0.0716359000, 0.0967125000, 0.1615090000, 0.3303090000, 0.7738460000", \
                        "0.0837285000, 0.0883131000, 0.0992565000, 0.1242510000, 0.1888640000, 0.3578420000, 0.8014660000", \
                        "0.1220280000, 0.1290670000, 0.1459100000, 0.1824240000, 0.2537660000, 0.4220980000, 0.8651190000", \
                        "0.1775500000, 0.1879230000, 0.2130180000, 0.2688290000, 0.3784780000, 0.5727700000, 1.0142600000", \
                        "0.2659630000, 0.2802950000, 0.3153540000, 0.3951290000, 0.5594820000, 0.8587390000, 1.3624300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0177921000, 0.0209241000, 0.0291438000, 0.0507911000, 0.1076590000, 0.2572560000, 0.6512480000", \
                        "0.0178702000, 0.0209720000, 0.0291698000, 0.0507918000, 0.1076640000, 0.2572980000, 0.6513050000", \
                        "0.0203198000, 0.0230403000, 0.0305223000, 0.0511149000, 0.1076650000, 0.2572930000, 0.6512490000", \
                        "0.0292219000, 0.0321056000, 0.0394155000, 0.0577541000, 0.1096640000, 0.2573160000, 0.6512940000", \
                        "0.0481380000, 0.0517044000, 0.0604396000, 0.0806907000, 0.1285640000, 0.2624330000, 0.6512880000", \
                        "0.0857759000, 0.0904112000, 0.1017250000, 0.1274570000, 0.1826500000, 0.3072670000, 0.6612570000", \
                        "0.1596190000, 0.1657650000, 0.1810300000, 0.2159020000, 0.2882760000, 0.4340140000, 0.7589700000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0382796000, 0.0435262000, 0.0573864000, 0.0939620000, 0.1904580000, 0.4445800000, 1.1135000000", \
                        "0.0382869000, 0.0435357000, 0.0573863000, 0.0939525000, 0.1904110000, 0.4445670000, 1.1134100000", \
                        "0.0392160000, 0.0441109000, 0.0574256000, 0.0939603000, 0.1904540000, 0.4445660000, 1.1135300000", \
                        "0.0527869000, 0.0566171000, 0.0672453000, 0.0982287000, 0.1904470000, 0.4445180000, 1.1133600000", \
                        "0.0820967000, 0.0881015000, 0.1020590000, 0.1317740000, 0.2070500000, 0.4445730000, 1.1135400000", \
                        "0.1275620000, 0.1370410000, 0.1590860000, 0.2049960000, 0.2905970000, 0.4856940000, 1.1136100000", \
                        "0.1990830000, 0.2130570000, 0.2461180000, 0.3174760000, 0.4519920000, 0.6803350000, 1.1981400000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
