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
            value : 10.5495000000;
            when : "A&EN";
        }
        area : 7.5072000000;
        cell_leakage_power : 2.6516692750;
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
            capacitance : 0.0056103969;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0056083125;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0056124812;
        }
        pin ("EN") {
            capacitance : 0.0053767688;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0053397687;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0054137687;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&EN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0006803579, -0.0016641491, -0.0043129722, -0.0114446656, -0.0304268512, -0.0806083632, -0.2128218048", \
                        "-0.0010318464, -0.0019858064, -0.0045687248, -0.0115977586, -0.0305073200, -0.0806321280, -0.2128219904", \
                        "-0.0015127568, -0.0024559312, -0.0049957536, -0.0119144112, -0.0306744619, -0.0807041984, -0.2128468992", \
                        "-0.0019045936, -0.0028776864, -0.0054564784, -0.0123616880, -0.0309912112, -0.0808631941, -0.2129124560", \
                        "-0.0018690864, -0.0029053344, -0.0056054672, -0.0126780416, -0.0313702864, -0.0811289443, -0.2130423440", \
                        "-0.0007735926, -0.0019018672, -0.0048100016, -0.0122376688, -0.0313489312, -0.0813174864, -0.2131936922", \
                        "0.0031544320, 0.0018574720, -0.0014306432, -0.0095729536, -0.0296607632, -0.0805687808, -0.2129737776");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0164153600, 0.0175511360, 0.0204533248, 0.0278539264, 0.0470516800, 0.0973245440, 0.2296947200", \
                        "0.0160899200, 0.0172445760, 0.0202032448, 0.0277153664, 0.0469761600, 0.0972333440, 0.2295955200", \
                        "0.0157201600, 0.0168604160, 0.0198171648, 0.0274017664, 0.0468268800, 0.0972509440, 0.2296611200", \
                        "0.0155654400, 0.0166525760, 0.0195195648, 0.0270305664, 0.0465203200, 0.0971117440, 0.2296211200", \
                        "0.0159572800, 0.0169880960, 0.0197202048, 0.0269985664, 0.0462817600, 0.0968893440, 0.2295011200", \
                        "0.0175371200, 0.0185013760, 0.0210840448, 0.0280464064, 0.0468238400, 0.0969757440, 0.2294387200", \
                        "0.0219833600, 0.0228444160, 0.0251965248, 0.0317092864, 0.0497054400, 0.0987485440, 0.2302131200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0005525330, -0.0015544418, -0.0042354288, -0.0114095296, -0.0303917328, -0.0805849728, -0.2128037456", \
                        "-0.0008326464, -0.0018073006, -0.0044304962, -0.0115116064, -0.0304592496, -0.0806153584, -0.2128143040", \
                        "-0.0012719136, -0.0022278832, -0.0047997696, -0.0117790814, -0.0305969552, -0.0806679712, -0.2128270352", \
                        "-0.0017149936, -0.0026847408, -0.0052653712, -0.0121963248, -0.0308797830, -0.0808151968, -0.2128948896", \
                        "-0.0019158176, -0.0029266256, -0.0055799808, -0.0125983152, -0.0312734128, -0.0810607350, -0.2130075776", \
                        "-0.0014339904, -0.0025049536, -0.0052994896, -0.0125436640, -0.0314637024, -0.0813253120, -0.2131794178", \
                        "0.0014700640, 0.0002434880, -0.0028901120, -0.0107491904, -0.0304409056, -0.0809584949, -0.2131207200");
                }
                related_pin : "EN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0206033600, 0.0216804160, 0.0244936448, 0.0318232064, 0.0510091200, 0.1013101440, 0.2337523200", \
                        "0.0203688000, 0.0214604160, 0.0243043648, 0.0316857664, 0.0508819200, 0.1011533440, 0.2335763200", \
                        "0.0200614400, 0.0211647360, 0.0240342848, 0.0314740864, 0.0507705600, 0.1011565440, 0.2335987200", \
                        "0.0198888000, 0.0209666560, 0.0238107648, 0.0312428864, 0.0505934400, 0.1010797440, 0.2335699200", \
                        "0.0201955200, 0.0212421760, 0.0239989248, 0.0312907264, 0.0505171200, 0.1009965440, 0.2335219200", \
                        "0.0216683200, 0.0226647360, 0.0253061248, 0.0323438464, 0.0511648000, 0.1012637440, 0.2336003200", \
                        "0.0259424000, 0.0268696960, 0.0293458048, 0.0360150464, 0.0541254400, 0.1031933440, 0.2345747200");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.2602900000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0433675000, 0.0474179000, 0.0578404000, 0.0846107000, 0.1540140000, 0.3361110000, 0.8161000000", \
                        "0.0469834000, 0.0511323000, 0.0617759000, 0.0888943000, 0.1586900000, 0.3409990000, 0.8210640000", \
                        "0.0570654000, 0.0612325000, 0.0720033000, 0.0994910000, 0.1698300000, 0.3526770000, 0.8329090000", \
                        "0.0797930000, 0.0851121000, 0.0975822000, 0.1253320000, 0.1960350000, 0.3794420000, 0.8599890000", \
                        "0.1129360000, 0.1210380000, 0.1400900000, 0.1805030000, 0.2581120000, 0.4416030000, 0.9224680000", \
                        "0.1601690000, 0.1724080000, 0.2011950000, 0.2626410000, 0.3798570000, 0.5871420000, 1.0673200000", \
                        "0.2283120000, 0.2464510000, 0.2892390000, 0.3811170000, 0.5583780000, 0.8710760000, 1.4048900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0413006000, 0.0454148000, 0.0559166000, 0.0826555000, 0.1516840000, 0.3324260000, 0.8083800000", \
                        "0.0451654000, 0.0493250000, 0.0599836000, 0.0870441000, 0.1564230000, 0.3373340000, 0.8133590000", \
                        "0.0559300000, 0.0600059000, 0.0705924000, 0.0978107000, 0.1676370000, 0.3490330000, 0.8252640000", \
                        "0.0779500000, 0.0835905000, 0.0966084000, 0.1242450000, 0.1940910000, 0.3759300000, 0.8524590000", \
                        "0.1056890000, 0.1146630000, 0.1354180000, 0.1782950000, 0.2570710000, 0.4385580000, 0.9152410000", \
                        "0.1367820000, 0.1504000000, 0.1824160000, 0.2500350000, 0.3751700000, 0.5856300000, 1.0610700000", \
                        "0.1668950000, 0.1864580000, 0.2329560000, 0.3338460000, 0.5286200000, 0.8621270000, 1.4016700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0345480000, 0.0397128000, 0.0532950000, 0.0890129000, 0.1829500000, 0.4300750000, 1.0807700000", \
                        "0.0345340000, 0.0397045000, 0.0532944000, 0.0890051000, 0.1829460000, 0.4301130000, 1.0807700000", \
                        "0.0348421000, 0.0397295000, 0.0532445000, 0.0890065000, 0.1829380000, 0.4300840000, 1.0807600000", \
                        "0.0470248000, 0.0507383000, 0.0609638000, 0.0915435000, 0.1829190000, 0.4300780000, 1.0807700000", \
                        "0.0723277000, 0.0779104000, 0.0912370000, 0.1209820000, 0.1948000000, 0.4300910000, 1.0807700000", \
                        "0.1189040000, 0.1268980000, 0.1456950000, 0.1862690000, 0.2679290000, 0.4604060000, 1.0807700000", \
                        "0.2038030000, 0.2155520000, 0.2431100000, 0.3018980000, 0.4163860000, 0.6307040000, 1.1424000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0364913000, 0.0420873000, 0.0568085000, 0.0955390000, 0.1974590000, 0.4656690000, 1.1719100000", \
                        "0.0365005000, 0.0420922000, 0.0568072000, 0.0955311000, 0.1974600000, 0.4657080000, 1.1718900000", \
                        "0.0378704000, 0.0428604000, 0.0569264000, 0.0955343000, 0.1974400000, 0.4656790000, 1.1719100000", \
                        "0.0552486000, 0.0586008000, 0.0685837000, 0.1000330000, 0.1974570000, 0.4656660000, 1.1719100000", \
                        "0.0883550000, 0.0944358000, 0.1085430000, 0.1380670000, 0.2141770000, 0.4656810000, 1.1719100000", \
                        "0.1424890000, 0.1522430000, 0.1747510000, 0.2209300000, 0.3060430000, 0.5058030000, 1.1719100000", \
                        "0.2321770000, 0.2467680000, 0.2813270000, 0.3549180000, 0.4900700000, 0.7160630000, 1.2522100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0513892000, 0.0553692000, 0.0656656000, 0.0922967000, 0.1616330000, 0.3437380000, 0.8237080000", \
                        "0.0557641000, 0.0598395000, 0.0703339000, 0.0972513000, 0.1668990000, 0.3491690000, 0.8291970000", \
                        "0.0655499000, 0.0696917000, 0.0803667000, 0.1076550000, 0.1778010000, 0.3606190000, 0.8407850000", \
                        "0.0858363000, 0.0905880000, 0.1023370000, 0.1301110000, 0.2007600000, 0.3840670000, 0.8645180000", \
                        "0.1196750000, 0.1261790000, 0.1418500000, 0.1770380000, 0.2533760000, 0.4374870000, 0.9185250000", \
                        "0.1688650000, 0.1792760000, 0.2035970000, 0.2555760000, 0.3573600000, 0.5605120000, 1.0428700000", \
                        "0.2356970000, 0.2523260000, 0.2912170000, 0.3731320000, 0.5275540000, 0.8019560000, 1.3287200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0522650000, 0.0562760000, 0.0666551000, 0.0933883000, 0.1625760000, 0.3435150000, 0.8197270000", \
                        "0.0563660000, 0.0604210000, 0.0708924000, 0.0977754000, 0.1671490000, 0.3482140000, 0.8244500000", \
                        "0.0671838000, 0.0712635000, 0.0818018000, 0.1088480000, 0.1784980000, 0.3598850000, 0.8362260000", \
                        "0.0932415000, 0.0978339000, 0.1087340000, 0.1356360000, 0.2053520000, 0.3869860000, 0.8634680000", \
                        "0.1318450000, 0.1391240000, 0.1565090000, 0.1943180000, 0.2687730000, 0.4500570000, 0.9264830000", \
                        "0.1790260000, 0.1902920000, 0.2174570000, 0.2772600000, 0.3934680000, 0.5976560000, 1.0727700000", \
                        "0.2313930000, 0.2478390000, 0.2879300000, 0.3782550000, 0.5597270000, 0.8811620000, 1.4139700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0345607000, 0.0397207000, 0.0532998000, 0.0890041000, 0.1829340000, 0.4301020000, 1.0807700000", \
                        "0.0345627000, 0.0397228000, 0.0533014000, 0.0890163000, 0.1829360000, 0.4301030000, 1.0807500000", \
                        "0.0347031000, 0.0398083000, 0.0533257000, 0.0890153000, 0.1829420000, 0.4300920000, 1.0807700000", \
                        "0.0408094000, 0.0451935000, 0.0571937000, 0.0905077000, 0.1829310000, 0.4301140000, 1.0807700000", \
                        "0.0589079000, 0.0639442000, 0.0765801000, 0.1078590000, 0.1904570000, 0.4301320000, 1.0807700000", \
                        "0.0985580000, 0.1047470000, 0.1199390000, 0.1552310000, 0.2371830000, 0.4502740000, 1.0807600000", \
                        "0.1791040000, 0.1872280000, 0.2070570000, 0.2521800000, 0.3487340000, 0.5622950000, 1.1234700000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0468642000, 0.0524106000, 0.0670318000, 0.1056610000, 0.2075730000, 0.4760620000, 1.1826300000", \
                        "0.0468597000, 0.0524077000, 0.0670331000, 0.1056620000, 0.2075850000, 0.4760550000, 1.1826400000", \
                        "0.0468937000, 0.0524029000, 0.0670206000, 0.1056600000, 0.2075970000, 0.4760640000, 1.1826300000", \
                        "0.0585156000, 0.0627068000, 0.0743941000, 0.1082540000, 0.2075950000, 0.4760610000, 1.1826200000", \
                        "0.0928369000, 0.0985986000, 0.1121260000, 0.1410730000, 0.2214570000, 0.4760640000, 1.1826200000", \
                        "0.1493100000, 0.1584850000, 0.1798890000, 0.2245910000, 0.3089420000, 0.5132420000, 1.1826300000", \
                        "0.2379890000, 0.2526300000, 0.2870990000, 0.3598560000, 0.4935040000, 0.7189560000, 1.2602900000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
