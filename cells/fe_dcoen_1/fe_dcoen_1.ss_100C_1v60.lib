library ("fe_dcoen_1__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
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
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;

    cell ("fe_dcoen_1") {
        leakage_power () {
            value : 0.0121272000;
            when : "!A&!EN";
        }
        leakage_power () {
            value : 0.0182235000;
            when : "!A&EN";
        }
        leakage_power () {
            value : 0.0268264000;
            when : "A&!EN";
        }
        leakage_power () {
            value : 6.4151500000;
            when : "A&EN";
        }
        area : 10.0096000000;
        cell_leakage_power : 1.6180817750;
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
            capacitance : 0.0052071000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0052061625;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0052080375;
        }
        pin ("EN") {
            capacitance : 0.0050589500;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0050228312;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0050950688;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&EN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0004832920, -0.0014879376, -0.0041739408, -0.0113535008, -0.0303704864, -0.0805703216, -0.2128141456", \
                        "-0.0007236032, -0.0017039794, -0.0043410922, -0.0114505616, -0.0304246032, -0.0805994768, -0.2128271360", \
                        "-0.0010657328, -0.0020303152, -0.0046241632, -0.0116486302, -0.0305304048, -0.0806436944, -0.2128456896", \
                        "-0.0013723056, -0.0023534592, -0.0049588864, -0.0119434800, -0.0307207371, -0.0807368976, -0.2128848656", \
                        "-0.0013686304, -0.0023990320, -0.0050968672, -0.0121827136, -0.0309629776, -0.0808884590, -0.2129556016", \
                        "-0.0005360915, -0.0016442448, -0.0045108462, -0.0118809712, -0.0309516544, -0.0809853992, -0.2130236432", \
                        "0.0024693120, 0.0012274080, -0.0019392352, -0.0098685696, -0.0297046560, -0.0804231104, -0.2128120624");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0152111680, 0.0163396160, 0.0192280448, 0.0266139264, 0.0458004800, 0.0960733440, 0.2284531200", \
                        "0.0148966560, 0.0160455360, 0.0189923648, 0.0264867264, 0.0457371200, 0.0960013440, 0.2283651200", \
                        "0.0145242080, 0.0156610560, 0.0186117248, 0.0261838464, 0.0455950400, 0.0960125440, 0.2284195200", \
                        "0.0143262400, 0.0154140160, 0.0182858048, 0.0257987264, 0.0452862400, 0.0958717440, 0.2283731200", \
                        "0.0145608480, 0.0156015360, 0.0183538048, 0.0256664064, 0.0449864000, 0.0956205440, 0.2282435200", \
                        "0.0156972800, 0.0166816960, 0.0193112448, 0.0263587264, 0.0452595200, 0.0955437440, 0.2281011200", \
                        "0.0189852800, 0.0198845760, 0.0223240448, 0.0290107264, 0.0472792000, 0.0966765440, 0.2284883200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0003949184, -0.0014139168, -0.0041230128, -0.0113309520, -0.0303436336, -0.0805644912, -0.2128101312", \
                        "-0.0005707390, -0.0015707470, -0.0042419824, -0.0113907600, -0.0303947728, -0.0805819328, -0.2128181616", \
                        "-0.0008583280, -0.0018400338, -0.0044692387, -0.0115463826, -0.0304733008, -0.0806199120, -0.2128336416", \
                        "-0.0011795168, -0.0021634416, -0.0047825280, -0.0118047987, -0.0306376018, -0.0807010672, -0.2128721920", \
                        "-0.0013492352, -0.0023620512, -0.0050269248, -0.0120861568, -0.0308770523, -0.0808368480, -0.2129313840", \
                        "-0.0010300544, -0.0020865568, -0.0048536480, -0.0120718096, -0.0310059952, -0.0809800918, -0.2130123808", \
                        "0.0010238560, -0.0001464032, -0.0031572576, -0.0108089920, -0.0302842672, -0.0806928768, -0.2129134864");
                }
                related_pin : "EN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0194131200, 0.0204781760, 0.0232877248, 0.0306132864, 0.0497884800, 0.1000765440, 0.2325379200", \
                        "0.0191910400, 0.0202696960, 0.0231085248, 0.0304827264, 0.0496768000, 0.0999549440, 0.2323843200", \
                        "0.0188972800, 0.0199874560, 0.0228512448, 0.0302820864, 0.0495716800, 0.0999549440, 0.2323987200", \
                        "0.0186944000, 0.0197708160, 0.0226154048, 0.0300465664, 0.0493937600, 0.0998765440, 0.2323651200", \
                        "0.0188664000, 0.0199178560, 0.0226934848, 0.0300075264, 0.0492638400, 0.0997661440, 0.2323043200", \
                        "0.0199112000, 0.0209220160, 0.0236019648, 0.0307131264, 0.0496481600, 0.0998717440, 0.2323027200", \
                        "0.0230433600, 0.0239976960, 0.0265371648, 0.0333507264, 0.0517216000, 0.1011517440, 0.2328867200");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.5262600000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0396892000, 0.0436578000, 0.0539231000, 0.0804596000, 0.1495500000, 0.3311090000, 0.8099290000", \
                        "0.0437618000, 0.0478106000, 0.0582397000, 0.0850162000, 0.1543970000, 0.3361260000, 0.8149870000", \
                        "0.0543968000, 0.0584743000, 0.0690262000, 0.0960816000, 0.1658340000, 0.3479600000, 0.8269200000", \
                        "0.0767379000, 0.0821820000, 0.0948534000, 0.1224960000, 0.1925120000, 0.3750030000, 0.8541290000", \
                        "0.1083090000, 0.1167040000, 0.1362440000, 0.1772670000, 0.2551130000, 0.4376020000, 0.9168510000", \
                        "0.1512050000, 0.1640350000, 0.1939910000, 0.2570850000, 0.3757800000, 0.5835360000, 1.0620500000", \
                        "0.2068570000, 0.2261970000, 0.2714860000, 0.3674490000, 0.5494030000, 0.8653420000, 1.3997400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0473330000, 0.0524495000, 0.0655506000, 0.0990339000, 0.1856860000, 0.4127820000, 1.0108000000", \
                        "0.0512912000, 0.0564768000, 0.0697860000, 0.1036670000, 0.1907450000, 0.4180490000, 1.0161500000", \
                        "0.0622580000, 0.0673649000, 0.0806386000, 0.1147730000, 0.2024250000, 0.4303040000, 1.0286400000", \
                        "0.0879633000, 0.0941465000, 0.1082060000, 0.1419450000, 0.2297800000, 0.4582710000, 1.0570100000", \
                        "0.1245580000, 0.1344920000, 0.1573210000, 0.2041770000, 0.2947970000, 0.5232360000, 1.1223700000", \
                        "0.1712180000, 0.1866970000, 0.2227620000, 0.2977730000, 0.4345410000, 0.6754540000, 1.2739000000", \
                        "0.2293360000, 0.2519280000, 0.3054030000, 0.4202390000, 0.6373510000, 1.0016900000, 1.6268900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0333889000, 0.0385559000, 0.0521347000, 0.0878060000, 0.1815920000, 0.4283320000, 1.0778400000", \
                        "0.0333671000, 0.0385418000, 0.0521305000, 0.0878020000, 0.1815920000, 0.4283140000, 1.0778600000", \
                        "0.0340688000, 0.0388524000, 0.0520608000, 0.0877994000, 0.1815680000, 0.4283330000, 1.0778500000", \
                        "0.0468355000, 0.0507845000, 0.0607827000, 0.0908925000, 0.1815790000, 0.4283330000, 1.0778400000", \
                        "0.0725687000, 0.0781304000, 0.0914020000, 0.1211280000, 0.1943360000, 0.4283290000, 1.0778400000", \
                        "0.1203450000, 0.1283450000, 0.1470650000, 0.1873050000, 0.2684230000, 0.4597420000, 1.0778500000", \
                        "0.2071120000, 0.2191250000, 0.2470420000, 0.3059150000, 0.4193600000, 0.6319210000, 1.1408900000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0435519000, 0.0505984000, 0.0691458000, 0.1179970000, 0.2466340000, 0.5853480000, 1.4772000000", \
                        "0.0435524000, 0.0505976000, 0.0691445000, 0.1180020000, 0.2466390000, 0.5853770000, 1.4772000000", \
                        "0.0438208000, 0.0506833000, 0.0691503000, 0.1180020000, 0.2466520000, 0.5853630000, 1.4771900000", \
                        "0.0577694000, 0.0626063000, 0.0767334000, 0.1196340000, 0.2466370000, 0.5853640000, 1.4771900000", \
                        "0.0939835000, 0.1007150000, 0.1163380000, 0.1499250000, 0.2550710000, 0.5853740000, 1.4772000000", \
                        "0.1515550000, 0.1624880000, 0.1874750000, 0.2381430000, 0.3327330000, 0.6058190000, 1.4772000000", \
                        "0.2428520000, 0.2598540000, 0.2996480000, 0.3823820000, 0.5305020000, 0.7830170000, 1.5147000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0477484000, 0.0516594000, 0.0618269000, 0.0882719000, 0.1573220000, 0.3388910000, 0.8176940000", \
                        "0.0525661000, 0.0565456000, 0.0668457000, 0.0934653000, 0.1627460000, 0.3444560000, 0.8232970000", \
                        "0.0628936000, 0.0669388000, 0.0773888000, 0.1042660000, 0.1738810000, 0.3560280000, 0.8349370000", \
                        "0.0832479000, 0.0880001000, 0.0997147000, 0.1272640000, 0.1972540000, 0.3796990000, 0.8587690000", \
                        "0.1164340000, 0.1230700000, 0.1389150000, 0.1742190000, 0.2503790000, 0.4335020000, 0.9129700000", \
                        "0.1631270000, 0.1738630000, 0.1988330000, 0.2516320000, 0.3539600000, 0.5568990000, 1.0376000000", \
                        "0.2205430000, 0.2381380000, 0.2789480000, 0.3637800000, 0.5211380000, 0.7971220000, 1.3235200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0615499000, 0.0665085000, 0.0794692000, 0.1129460000, 0.1997570000, 0.4270190000, 1.0252900000", \
                        "0.0658184000, 0.0708292000, 0.0838996000, 0.1175520000, 0.2046040000, 0.4320570000, 1.0303800000", \
                        "0.0769667000, 0.0820192000, 0.0951817000, 0.1290450000, 0.2164340000, 0.4442700000, 1.0427000000", \
                        "0.1049330000, 0.1099100000, 0.1229390000, 0.1567400000, 0.2443050000, 0.4724940000, 1.0711200000", \
                        "0.1537340000, 0.1617050000, 0.1807020000, 0.2218980000, 0.3099450000, 0.5380180000, 1.1367600000", \
                        "0.2191810000, 0.2317800000, 0.2620120000, 0.3278910000, 0.4546560000, 0.6909430000, 1.2888600000", \
                        "0.3029800000, 0.3218370000, 0.3676260000, 0.4698110000, 0.6714400000, 1.0224500000, 1.6426300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0334081000, 0.0385683000, 0.0521342000, 0.0878010000, 0.1815680000, 0.4283180000, 1.0778500000", \
                        "0.0334125000, 0.0385702000, 0.0521355000, 0.0878082000, 0.1815680000, 0.4283290000, 1.0778500000", \
                        "0.0336284000, 0.0387023000, 0.0521777000, 0.0878102000, 0.1815910000, 0.4283280000, 1.0778400000", \
                        "0.0402097000, 0.0445736000, 0.0564585000, 0.0895727000, 0.1815810000, 0.4283040000, 1.0778600000", \
                        "0.0583957000, 0.0634338000, 0.0760799000, 0.1073300000, 0.1895580000, 0.4283200000, 1.0778600000", \
                        "0.0982624000, 0.1045150000, 0.1197770000, 0.1550660000, 0.2368050000, 0.4491000000, 1.0778600000", \
                        "0.1796450000, 0.1878980000, 0.2079610000, 0.2532520000, 0.3494680000, 0.5620350000, 1.1213200000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0563784000, 0.0633669000, 0.0818604000, 0.1306790000, 0.2594260000, 0.5984710000, 1.4907700000", \
                        "0.0563776000, 0.0633667000, 0.0818578000, 0.1306780000, 0.2594180000, 0.5984680000, 1.4907600000", \
                        "0.0563463000, 0.0633502000, 0.0818560000, 0.1306730000, 0.2594380000, 0.5984580000, 1.4907700000", \
                        "0.0638396000, 0.0696419000, 0.0856586000, 0.1311600000, 0.2594300000, 0.5984530000, 1.4907700000", \
                        "0.0988101000, 0.1051540000, 0.1202520000, 0.1557110000, 0.2656450000, 0.5984670000, 1.4907600000", \
                        "0.1595850000, 0.1696470000, 0.1931040000, 0.2420690000, 0.3373060000, 0.6166070000, 1.4907700000", \
                        "0.2537900000, 0.2702470000, 0.3087070000, 0.3888680000, 0.5344250000, 0.7878650000, 1.5262600000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
