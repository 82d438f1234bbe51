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
            value : 0.0066680300;
            when : "!A&!EN";
        }
        leakage_power () {
            value : 0.0068898500;
            when : "!A&EN";
        }
        leakage_power () {
            value : 0.0169129000;
            when : "A&!EN";
        }
        leakage_power () {
            value : 0.9490940000;
            when : "A&EN";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.2448911950;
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
            capacitance : 0.0049102778;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0049094722;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0049110833;
        }
        pin ("EN") {
            capacitance : 0.0047680028;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0047398778;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0047961278;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&EN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0009849427, -0.0022361587, -0.0056050568, -0.0146608742, -0.0387190314, -0.1022610384, -0.2696675022", \
                        "-0.0013295682, -0.0025524414, -0.0058577688, -0.0148140220, -0.0387930517, -0.1023021126, -0.2696874588", \
                        "-0.0017197146, -0.0029439936, -0.0062232228, -0.0150901776, -0.0389554819, -0.1023670382, -0.2697130512", \
                        "-0.0019080378, -0.0031802634, -0.0065312190, -0.0154241046, -0.0392031360, -0.1024999643, -0.2697716511", \
                        "-0.0013640490, -0.0027444510, -0.0062976240, -0.0154559484, -0.0393897402, -0.1026558877, -0.2698517920", \
                        "0.0012905460, -0.0002883870, -0.0042761664, -0.0141373602, -0.0387975938, -0.1024989188, -0.2698229270", \
                        "0.0092612160, 0.0074160810, 0.0027860922, -0.0084414294, -0.0351272520, -0.1005742980, -0.2689388838");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0164783700, 0.0179625690, 0.0217268442, 0.0312069906, 0.0556071300, 0.1192901760, 0.2868562800", \
                        "0.0160030080, 0.0174731490, 0.0212608242, 0.0308793906, 0.0553900500, 0.1190669760, 0.2866330800", \
                        "0.0156796740, 0.0170865090, 0.0207773442, 0.0303710706, 0.0550651500, 0.1190147760, 0.2866816800", \
                        "0.0158111640, 0.0171437490, 0.0206747442, 0.0300261906, 0.0546137100, 0.1187357760, 0.2865646800", \
                        "0.0168409980, 0.0181013490, 0.0214626042, 0.0304781706, 0.0545892300, 0.1184657760, 0.2863522800", \
                        "0.0199495800, 0.0211046490, 0.0242425242, 0.0328226706, 0.0561946500, 0.1191335760, 0.2864350800", \
                        "0.0281984400, 0.0291664890, 0.0319002642, 0.0397560906, 0.0619884900, 0.1232303760, 0.2885680800");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0008384944, -0.0021130402, -0.0055200375, -0.0146068992, -0.0386946252, -0.1022515794, -0.2696628402", \
                        "-0.0011196216, -0.0023654700, -0.0057156379, -0.0147299818, -0.0387538290, -0.1022767182, -0.2696692464", \
                        "-0.0014956038, -0.0027305568, -0.0060389172, -0.0149596456, -0.0388924609, -0.1023501492, -0.2697089454", \
                        "-0.0017935668, -0.0030530304, -0.0063897660, -0.0152924436, -0.0391123894, -0.1024652916, -0.2697611292", \
                        "-0.0016775046, -0.0029985048, -0.0064508940, -0.0154926594, -0.0393594516, -0.1026257609, -0.2698364754", \
                        "0.0000906192, -0.0013904928, -0.0051806898, -0.0147430021, -0.0391035625, -0.1026124196, -0.2698601652", \
                        "0.0068643360, 0.0051095070, 0.0006840882, -0.0101527614, -0.0363097080, -0.1012479570, -0.2692484028");
                }
                related_pin : "EN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0220032000, 0.0233762490, 0.0269511642, 0.0362349306, 0.0605009700, 0.1241051760, 0.2917162800", \
                        "0.0216338400, 0.0230232690, 0.0266408442, 0.0360119106, 0.0603247500, 0.1239323760, 0.2915164800", \
                        "0.0213058800, 0.0226836090, 0.0262936242, 0.0357017706, 0.0601456500, 0.1239269760, 0.2915524800", \
                        "0.0213447600, 0.0226841490, 0.0262144242, 0.0355136706, 0.0599247900, 0.1238117760, 0.2915056800", \
                        "0.0222485400, 0.0235368090, 0.0269391042, 0.0360016506, 0.0600869700, 0.1237865760, 0.2914534800", \
                        "0.0251776800, 0.0263962890, 0.0296371242, 0.0383315706, 0.0617786100, 0.1246793760, 0.2917828800", \
                        "0.0330523200, 0.0341632890, 0.0371492442, 0.0452930706, 0.0676953900, 0.1289633760, 0.2941930800");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.1972100000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0227904000, 0.0252385000, 0.0315226000, 0.0476499000, 0.0894817000, 0.1993410000, 0.4892950000", \
                        "0.0267831000, 0.0292641000, 0.0356374000, 0.0519239000, 0.0939682000, 0.2039600000, 0.4939470000", \
                        "0.0356256000, 0.0387249000, 0.0457988000, 0.0621473000, 0.1043980000, 0.2146790000, 0.5047190000", \
                        "0.0466439000, 0.0513997000, 0.0623051000, 0.0847713000, 0.1287610000, 0.2391350000, 0.5292300000", \
                        "0.0579762000, 0.0651111000, 0.0815947000, 0.1158710000, 0.1796640000, 0.2960070000, 0.5858310000", \
                        "0.0647086000, 0.0752817000, 0.0997327000, 0.1509230000, 0.2475800000, 0.4155870000, 0.7174050000", \
                        "0.0526343000, 0.0681180000, 0.1040640000, 0.1796990000, 0.3235650000, 0.5774930000, 1.0033600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0312646000, 0.0351856000, 0.0451462000, 0.0702801000, 0.1347300000, 0.3031490000, 0.7465740000", \
                        "0.0353549000, 0.0392238000, 0.0492034000, 0.0746102000, 0.1395090000, 0.3081990000, 0.7517230000", \
                        "0.0468490000, 0.0505526000, 0.0602272000, 0.0854793000, 0.1507120000, 0.3199750000, 0.7637890000", \
                        "0.0666636000, 0.0724742000, 0.0856958000, 0.1127330000, 0.1775260000, 0.3470670000, 0.7912510000", \
                        "0.0945281000, 0.1034120000, 0.1238290000, 0.1656530000, 0.2420230000, 0.4106520000, 0.8547850000", \
                        "0.1362020000, 0.1488230000, 0.1785030000, 0.2416880000, 0.3599900000, 0.5608080000, 1.0029600000", \
                        "0.2056220000, 0.2229630000, 0.2639460000, 0.3531130000, 0.5292750000, 0.8397840000, 1.3502000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0174577000, 0.0206001000, 0.0288547000, 0.0505088000, 0.1074070000, 0.2570910000, 0.6510350000", \
                        "0.0174956000, 0.0205885000, 0.0288370000, 0.0505186000, 0.1073940000, 0.2570830000, 0.6510210000", \
                        "0.0228614000, 0.0251472000, 0.0316752000, 0.0510793000, 0.1074300000, 0.2571020000, 0.6510340000", \
                        "0.0345970000, 0.0379173000, 0.0457788000, 0.0629792000, 0.1106680000, 0.2571130000, 0.6510150000", \
                        "0.0562584000, 0.0608969000, 0.0717045000, 0.0948073000, 0.1415460000, 0.2651140000, 0.6510340000", \
                        "0.0961508000, 0.1028210000, 0.1182410000, 0.1508980000, 0.2146150000, 0.3360190000, 0.6656530000", \
                        "0.1721120000, 0.1818710000, 0.2044450000, 0.2516170000, 0.3422390000, 0.5086820000, 0.8202080000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0276857000, 0.0329640000, 0.0468708000, 0.0834999000, 0.1799450000, 0.4338540000, 1.1023300000", \
                        "0.0276995000, 0.0329685000, 0.0468714000, 0.0834965000, 0.1799460000, 0.4338330000, 1.1023400000", \
                        "0.0311359000, 0.0354506000, 0.0477334000, 0.0834981000, 0.1799220000, 0.4338530000, 1.1023300000", \
                        "0.0477087000, 0.0521231000, 0.0616844000, 0.0901490000, 0.1799900000, 0.4338540000, 1.1023300000", \
                        "0.0745005000, 0.0812063000, 0.0963824000, 0.1275020000, 0.1995530000, 0.4340620000, 1.1023300000", \
                        "0.1167540000, 0.1268280000, 0.1503140000, 0.1986170000, 0.2861260000, 0.4779360000, 1.1023300000", \
                        "0.1922060000, 0.2055820000, 0.2378630000, 0.3092390000, 0.4458780000, 0.6757180000, 1.1894800000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0278121000, 0.0302195000, 0.0364354000, 0.0525010000, 0.0943291000, 0.2042260000, 0.4941750000", \
                        "0.0318514000, 0.0343080000, 0.0406174000, 0.0568170000, 0.0988256000, 0.2086560000, 0.4986200000", \
                        "0.0397850000, 0.0425772000, 0.0493264000, 0.0657416000, 0.1079720000, 0.2183000000, 0.5083250000", \
                        "0.0516535000, 0.0555048000, 0.0645415000, 0.0844598000, 0.1284040000, 0.2390760000, 0.5292680000", \
                        "0.0649625000, 0.0709823000, 0.0849134000, 0.1140250000, 0.1703390000, 0.2864590000, 0.5772620000", \
                        "0.0727937000, 0.0823682000, 0.1043570000, 0.1498010000, 0.2342540000, 0.3843210000, 0.6870090000", \
                        "0.0603117000, 0.0750912000, 0.1091360000, 0.1796080000, 0.3101300000, 0.5345190000, 0.9193050000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0422201000, 0.0459666000, 0.0556371000, 0.0804925000, 0.1447740000, 0.3130690000, 0.7565460000", \
                        "0.0464807000, 0.0502614000, 0.0600207000, 0.0850612000, 0.1496420000, 0.3182240000, 0.7617460000", \
                        "0.0578155000, 0.0615568000, 0.0712738000, 0.0963627000, 0.1611930000, 0.3301200000, 0.7737840000", \
                        "0.0832689000, 0.0878817000, 0.0988668000, 0.1238940000, 0.1885250000, 0.3576020000, 0.8014170000", \
                        "0.1213690000, 0.1284500000, 0.1453100000, 0.1819740000, 0.2534100000, 0.4217560000, 0.8653350000", \
                        "0.1765920000, 0.1870060000, 0.2122050000, 0.2681130000, 0.3779980000, 0.5724090000, 1.0140900000", \
                        "0.2646170000, 0.2790010000, 0.3141460000, 0.3941320000, 0.5587360000, 0.8582320000, 1.3619700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0175082000, 0.0206337000, 0.0288710000, 0.0505130000, 0.1073860000, 0.2571020000, 0.6510120000", \
                        "0.0175863000, 0.0206870000, 0.0288889000, 0.0505243000, 0.1074140000, 0.2571120000, 0.6510310000", \
                        "0.0200762000, 0.0227930000, 0.0302622000, 0.0508730000, 0.1073970000, 0.2570670000, 0.6510260000", \
                        "0.0289403000, 0.0318333000, 0.0391642000, 0.0575329000, 0.1094450000, 0.2571130000, 0.6510160000", \
                        "0.0477699000, 0.0513753000, 0.0601306000, 0.0804163000, 0.1283680000, 0.2622580000, 0.6510340000", \
                        "0.0852437000, 0.0899298000, 0.1013220000, 0.1271090000, 0.1823320000, 0.3071160000, 0.6608860000", \
                        "0.1588810000, 0.1650410000, 0.1803870000, 0.2153850000, 0.2878100000, 0.4336490000, 0.7584780000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0377663000, 0.0430133000, 0.0568583000, 0.0934209000, 0.1898830000, 0.4439830000, 1.1127100000", \
                        "0.0377633000, 0.0430119000, 0.0568566000, 0.0934276000, 0.1898920000, 0.4439540000, 1.1127200000", \
                        "0.0387282000, 0.0436073000, 0.0569036000, 0.0934304000, 0.1899160000, 0.4439750000, 1.1127200000", \
                        "0.0523886000, 0.0562023000, 0.0668005000, 0.0977508000, 0.1899010000, 0.4439770000, 1.1127200000", \
                        "0.0814293000, 0.0874681000, 0.1014970000, 0.1313830000, 0.2065610000, 0.4440510000, 1.1127200000", \
                        "0.1264890000, 0.1360180000, 0.1582080000, 0.2042900000, 0.2900580000, 0.4850660000, 1.1127300000", \
                        "0.1976090000, 0.2116350000, 0.2448610000, 0.3163460000, 0.4510810000, 0.6794480000, 1.1972100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
