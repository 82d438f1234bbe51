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
            value : 0.0066683400;
            when : "!A&!EN";
        }
        leakage_power () {
            value : 0.0068899400;
            when : "!A&EN";
        }
        leakage_power () {
            value : 0.0169134000;
            when : "A&!EN";
        }
        leakage_power () {
            value : 1.9576100000;
            when : "A&EN";
        }
        area : 7.5072000000;
        cell_leakage_power : 0.4970204200;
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
            capacitance : 0.0054318667;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0054316000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0054321333;
        }
        pin ("EN") {
            capacitance : 0.0052277889;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0051989667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0052566111;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&EN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0014821686, -0.0027086184, -0.0060268788, -0.0150087294, -0.0390368122, -0.1025443057, -0.2699427259", \
                        "-0.0019745982, -0.0031612284, -0.0064004562, -0.0152570952, -0.0391174776, -0.1025992564, -0.2699551765", \
                        "-0.0024853284, -0.0036940536, -0.0069304518, -0.0156905244, -0.0394158204, -0.1027135782, -0.2699978931", \
                        "-0.0027219600, -0.0039940110, -0.0073263222, -0.0161491770, -0.0397888128, -0.1029242304, -0.2700915638", \
                        "-0.0019886796, -0.0033876216, -0.0069944688, -0.0161614134, -0.0401350068, -0.1032410808, -0.2702703942", \
                        "0.0012691080, -0.0003800070, -0.0045181350, -0.0145928196, -0.0394405794, -0.1031194170, -0.2703283236", \
                        "0.0117856620, 0.0097674030, 0.0048058002, -0.0071169534, -0.0347728680, -0.1008146718, -0.2693679318");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0186154200, 0.0201063690, 0.0238800042, 0.0333936306, 0.0580158900, 0.1214429760, 0.2889802800", \
                        "0.0181747800, 0.0196468290, 0.0234260442, 0.0330437106, 0.0574382700, 0.1213763760, 0.2889676800", \
                        "0.0178394400, 0.0192501090, 0.0229526442, 0.0324992106, 0.0574109100, 0.1212053760, 0.2889046800", \
                        "0.0181153800, 0.0194828490, 0.0230008842, 0.0323409906, 0.0565377300, 0.1208921760, 0.2887516800", \
                        "0.0194502600, 0.0207205290, 0.0240387642, 0.0329394906, 0.0565085700, 0.1205591760, 0.2881684800", \
                        "0.0237754800, 0.0248616090, 0.0279145242, 0.0361640106, 0.0594463500, 0.1217291760, 0.2887984800", \
                        "0.0348413400, 0.0358290090, 0.0383017842, 0.0458661906, 0.0674581500, 0.1279499760, 0.2922616800");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0013068396, -0.0025568478, -0.0059141502, -0.0149488312, -0.0390005721, -0.1025397120, -0.2699299175", \
                        "-0.0017458686, -0.0029484936, -0.0062342100, -0.0151465644, -0.0390626968, -0.1025755621, -0.2699465260", \
                        "-0.0022716612, -0.0034943220, -0.0067392810, -0.0155331036, -0.0393121512, -0.1026741006, -0.2699818121", \
                        "-0.0026743140, -0.0039133098, -0.0071977572, -0.0160130538, -0.0396958536, -0.1028760606, -0.2700693052", \
                        "-0.0023933394, -0.0037612962, -0.0072888876, -0.0163327680, -0.0401173002, -0.1031976306, -0.2702380518", \
                        "-0.0000469746, -0.0015799194, -0.0055575288, -0.0152557740, -0.0397965438, -0.1032944076, -0.2703802014", \
                        "0.0090940320, 0.0071536410, 0.0024423642, -0.0090671814, -0.0361910520, -0.1016716842, -0.2697671394");
                }
                related_pin : "EN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0243149400, 0.0256807890, 0.0292332042, 0.0385200306, 0.0625929300, 0.1263515760, 0.2939140800", \
                        "0.0237004200, 0.0250866090, 0.0286858242, 0.0380815506, 0.0622856700, 0.1261301760, 0.2937142800", \
                        "0.0234003600, 0.0247712490, 0.0283531842, 0.0377483706, 0.0620207100, 0.1259825760, 0.2936422800", \
                        "0.0235362600, 0.0248652090, 0.0283963842, 0.0376607106, 0.0618399900, 0.1258457760, 0.2935630800", \
                        "0.0248985000, 0.0261628290, 0.0295131042, 0.0384689106, 0.0619226100, 0.1259231760, 0.2932390800", \
                        "0.0288144000, 0.0299628090, 0.0331251642, 0.0418692906, 0.0651847500, 0.1271255760, 0.2940040800", \
                        "0.0395586000, 0.0406206090, 0.0435111642, 0.0513803106, 0.0731742300, 0.1336541760, 0.2977912800");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.0326200000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0253296000, 0.0278314000, 0.0342300000, 0.0505351000, 0.0927320000, 0.2033130000, 0.4941620000", \
                        "0.0290279000, 0.0315687000, 0.0380786000, 0.0546073000, 0.0969828000, 0.2076490000, 0.4985270000", \
                        "0.0380355000, 0.0410333000, 0.0479090000, 0.0645211000, 0.1071810000, 0.2179620000, 0.5089220000", \
                        "0.0499086000, 0.0544788000, 0.0650666000, 0.0871773000, 0.1312250000, 0.2422350000, 0.5329900000", \
                        "0.0630085000, 0.0698033000, 0.0856728000, 0.1191660000, 0.1823440000, 0.2988160000, 0.5896770000", \
                        "0.0744395000, 0.0843430000, 0.1075040000, 0.1568340000, 0.2517070000, 0.4188260000, 0.7211140000", \
                        "0.0747057000, 0.0889909000, 0.1225120000, 0.1941740000, 0.3331130000, 0.5832740000, 1.0077600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0286744000, 0.0318983000, 0.0400825000, 0.0606595000, 0.1133980000, 0.2511090000, 0.6129070000", \
                        "0.0326681000, 0.0358373000, 0.0440140000, 0.0648008000, 0.1178200000, 0.2556860000, 0.6176210000", \
                        "0.0435314000, 0.0468154000, 0.0547504000, 0.0753305000, 0.1285710000, 0.2665730000, 0.6286640000", \
                        "0.0597824000, 0.0650043000, 0.0769812000, 0.1016280000, 0.1544430000, 0.2926170000, 0.6544580000", \
                        "0.0815109000, 0.0893107000, 0.1074730000, 0.1453600000, 0.2153500000, 0.3538370000, 0.7155750000", \
                        "0.1125600000, 0.1234180000, 0.1491390000, 0.2048560000, 0.3119750000, 0.4962930000, 0.8581590000", \
                        "0.1605600000, 0.1754740000, 0.2108730000, 0.2883160000, 0.4434830000, 0.7251260000, 1.1915200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0186280000, 0.0217686000, 0.0300194000, 0.0517063000, 0.1087010000, 0.2587570000, 0.6535960000", \
                        "0.0186217000, 0.0217503000, 0.0300111000, 0.0516978000, 0.1087090000, 0.2587510000, 0.6537020000", \
                        "0.0231458000, 0.0255128000, 0.0322469000, 0.0520446000, 0.1087210000, 0.2587000000, 0.6537450000", \
                        "0.0351071000, 0.0383865000, 0.0462023000, 0.0632320000, 0.1115100000, 0.2587540000, 0.6536450000", \
                        "0.0566630000, 0.0612299000, 0.0720021000, 0.0950564000, 0.1417280000, 0.2662200000, 0.6536460000", \
                        "0.0968059000, 0.1032480000, 0.1182770000, 0.1506500000, 0.2145860000, 0.3363440000, 0.6676840000", \
                        "0.1752100000, 0.1842150000, 0.2055240000, 0.2510610000, 0.3407280000, 0.5081900000, 0.8213520000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0243180000, 0.0285892000, 0.0398402000, 0.0694498000, 0.1473130000, 0.3522850000, 0.8920020000", \
                        "0.0243940000, 0.0286266000, 0.0398417000, 0.0694520000, 0.1473340000, 0.3522890000, 0.8919970000", \
                        "0.0292190000, 0.0324489000, 0.0417844000, 0.0695160000, 0.1473180000, 0.3522880000, 0.8919820000", \
                        "0.0458791000, 0.0497991000, 0.0586593000, 0.0797259000, 0.1485870000, 0.3523050000, 0.8919900000", \
                        "0.0718103000, 0.0777230000, 0.0913332000, 0.1192930000, 0.1760100000, 0.3554470000, 0.8919620000", \
                        "0.1147710000, 0.1233340000, 0.1436060000, 0.1867070000, 0.2660810000, 0.4176110000, 0.8965560000", \
                        "0.1959790000, 0.2071040000, 0.2341490000, 0.2951580000, 0.4167910000, 0.6256680000, 1.0273600000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0303288000, 0.0327888000, 0.0391035000, 0.0553057000, 0.0974330000, 0.2079670000, 0.4987940000", \
                        "0.0340914000, 0.0366093000, 0.0430561000, 0.0594774000, 0.1017390000, 0.2123380000, 0.5032260000", \
                        "0.0419789000, 0.0447603000, 0.0514904000, 0.0681390000, 0.1107330000, 0.2214570000, 0.5124460000", \
                        "0.0542550000, 0.0580095000, 0.0669029000, 0.0867604000, 0.1309160000, 0.2421700000, 0.5331950000", \
                        "0.0687588000, 0.0745694000, 0.0881151000, 0.1167690000, 0.1728750000, 0.2893500000, 0.5813580000", \
                        "0.0801032000, 0.0891701000, 0.1102130000, 0.1543310000, 0.2376680000, 0.3874060000, 0.6909140000", \
                        "0.0786079000, 0.0922451000, 0.1240120000, 0.1909820000, 0.3176250000, 0.5394100000, 0.9237450000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0374809000, 0.0405612000, 0.0484892000, 0.0688318000, 0.1215260000, 0.2592620000, 0.6211700000", \
                        "0.0415604000, 0.0446674000, 0.0526772000, 0.0731755000, 0.1259270000, 0.2637500000, 0.6256850000", \
                        "0.0525207000, 0.0555767000, 0.0635213000, 0.0840311000, 0.1369730000, 0.2747220000, 0.6368600000", \
                        "0.0746425000, 0.0788244000, 0.0888298000, 0.1106270000, 0.1632470000, 0.3010640000, 0.6628490000", \
                        "0.1051900000, 0.1115310000, 0.1267680000, 0.1601900000, 0.2253610000, 0.3627550000, 0.7240830000", \
                        "0.1477800000, 0.1568810000, 0.1789440000, 0.2287080000, 0.3285270000, 0.5065190000, 0.8670790000", \
                        "0.2133790000, 0.2257450000, 0.2561380000, 0.3254960000, 0.4707000000, 0.7423790000, 1.2014900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0186649000, 0.0217877000, 0.0300316000, 0.0517116000, 0.1087210000, 0.2587550000, 0.6537490000", \
                        "0.0187088000, 0.0218255000, 0.0300458000, 0.0517160000, 0.1087100000, 0.2587590000, 0.6536810000", \
                        "0.0208288000, 0.0235927000, 0.0311519000, 0.0519212000, 0.1087240000, 0.2587550000, 0.6537460000", \
                        "0.0296114000, 0.0324867000, 0.0398127000, 0.0581864000, 0.1105070000, 0.2587510000, 0.6537110000", \
                        "0.0484860000, 0.0520423000, 0.0607176000, 0.0809765000, 0.1289820000, 0.2636270000, 0.6537430000", \
                        "0.0864309000, 0.0909551000, 0.1020620000, 0.1275740000, 0.1827950000, 0.3078980000, 0.6634030000", \
                        "0.1609970000, 0.1668950000, 0.1817010000, 0.2159050000, 0.2876970000, 0.4340310000, 0.7603630000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0326564000, 0.0368851000, 0.0480544000, 0.0775630000, 0.1554340000, 0.3604650000, 0.9004230000", \
                        "0.0326506000, 0.0368825000, 0.0480509000, 0.0775547000, 0.1554240000, 0.3605440000, 0.9004510000", \
                        "0.0347118000, 0.0384543000, 0.0487098000, 0.0775767000, 0.1554120000, 0.3605320000, 0.9004240000", \
                        "0.0502178000, 0.0538363000, 0.0618724000, 0.0851455000, 0.1561890000, 0.3605390000, 0.9003230000", \
                        "0.0778298000, 0.0832970000, 0.0959899000, 0.1228930000, 0.1808990000, 0.3631080000, 0.9002940000", \
                        "0.1214290000, 0.1298790000, 0.1496400000, 0.1915430000, 0.2694370000, 0.4227020000, 0.9044380000", \
                        "0.1944170000, 0.2065760000, 0.2354510000, 0.2984730000, 0.4203940000, 0.6286480000, 1.0326200000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
