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
            max_transition : 1.0331000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0253283000, 0.0278285000, 0.0342177000, 0.0505148000, 0.0927436000, 0.2033410000, 0.4942080000", \
                        "0.0290277000, 0.0315682000, 0.0380774000, 0.0545870000, 0.0969619000, 0.2076780000, 0.4986140000", \
                        "0.0380325000, 0.0410292000, 0.0479083000, 0.0645193000, 0.1071410000, 0.2179380000, 0.5090070000", \
                        "0.0498983000, 0.0544739000, 0.0650535000, 0.0871662000, 0.1312140000, 0.2421070000, 0.5329670000", \
                        "0.0629934000, 0.0697896000, 0.0856738000, 0.1191630000, 0.1823090000, 0.2987750000, 0.5893930000", \
                        "0.0744202000, 0.0843317000, 0.1074890000, 0.1568290000, 0.2516530000, 0.4187130000, 0.7210590000", \
                        "0.0746816000, 0.0889691000, 0.1224890000, 0.1941160000, 0.3330650000, 0.5831450000, 1.0075800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0286743000, 0.0318944000, 0.0400689000, 0.0605825000, 0.1134270000, 0.2511730000, 0.6130640000", \
                        "0.0326675000, 0.0358425000, 0.0440006000, 0.0647590000, 0.1177800000, 0.2557690000, 0.6177040000", \
                        "0.0435327000, 0.0468142000, 0.0547529000, 0.0753329000, 0.1285240000, 0.2665620000, 0.6287830000", \
                        "0.0597742000, 0.0649968000, 0.0769719000, 0.1016290000, 0.1544290000, 0.2924270000, 0.6546930000", \
                        "0.0815093000, 0.0893012000, 0.1074780000, 0.1453470000, 0.2153320000, 0.3538490000, 0.7153310000", \
                        "0.1125580000, 0.1234170000, 0.1491280000, 0.2048240000, 0.3119280000, 0.4962430000, 0.8580650000", \
                        "0.1605480000, 0.1754540000, 0.2108680000, 0.2883020000, 0.4434150000, 0.7250980000, 1.1914400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0186295000, 0.0217821000, 0.0300454000, 0.0517260000, 0.1088050000, 0.2589470000, 0.6537760000", \
                        "0.0186364000, 0.0217661000, 0.0300252000, 0.0517228000, 0.1088150000, 0.2589280000, 0.6539380000", \
                        "0.0231551000, 0.0255359000, 0.0322639000, 0.0520934000, 0.1087710000, 0.2589270000, 0.6539750000", \
                        "0.0351726000, 0.0384329000, 0.0462652000, 0.0633288000, 0.1116270000, 0.2589010000, 0.6537670000", \
                        "0.0567171000, 0.0613124000, 0.0720869000, 0.0952155000, 0.1418950000, 0.2664210000, 0.6542160000", \
                        "0.0968931000, 0.1033300000, 0.1183540000, 0.1508530000, 0.2147530000, 0.3367780000, 0.6689110000", \
                        "0.1752920000, 0.1843040000, 0.2056740000, 0.2512050000, 0.3410790000, 0.5082790000, 0.8222200000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0243336000, 0.0286047000, 0.0398584000, 0.0694762000, 0.1473290000, 0.3523210000, 0.8918130000", \
                        "0.0243976000, 0.0286458000, 0.0398574000, 0.0694855000, 0.1473530000, 0.3524740000, 0.8921020000", \
                        "0.0292427000, 0.0324802000, 0.0418175000, 0.0695637000, 0.1473370000, 0.3524910000, 0.8918700000", \
                        "0.0459584000, 0.0498707000, 0.0586816000, 0.0797867000, 0.1486980000, 0.3524960000, 0.8921920000", \
                        "0.0719402000, 0.0778068000, 0.0914376000, 0.1194630000, 0.1761460000, 0.3558150000, 0.8918400000", \
                        "0.1149280000, 0.1234640000, 0.1437250000, 0.1870080000, 0.2663620000, 0.4179050000, 0.8968770000", \
                        "0.1962280000, 0.2073450000, 0.2344120000, 0.2952180000, 0.4172970000, 0.6266700000, 1.0274100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0303294000, 0.0327837000, 0.0390868000, 0.0552789000, 0.0974463000, 0.2079790000, 0.4988810000", \
                        "0.0340922000, 0.0366110000, 0.0430604000, 0.0594615000, 0.1017260000, 0.2123600000, 0.5032310000", \
                        "0.0419784000, 0.0447612000, 0.0514930000, 0.0681393000, 0.1106890000, 0.2214520000, 0.5125110000", \
                        "0.0542533000, 0.0580059000, 0.0669006000, 0.0867630000, 0.1309210000, 0.2421250000, 0.5332500000", \
                        "0.0687568000, 0.0745633000, 0.0881030000, 0.1167530000, 0.1728660000, 0.2893770000, 0.5811050000", \
                        "0.0801027000, 0.0891762000, 0.1102040000, 0.1543000000, 0.2376130000, 0.3873940000, 0.6910260000", \
                        "0.0786512000, 0.0922368000, 0.1240060000, 0.1909300000, 0.3175340000, 0.5393650000, 0.9237250000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0374659000, 0.0405365000, 0.0484442000, 0.0688228000, 0.1215310000, 0.2592550000, 0.6211330000", \
                        "0.0415463000, 0.0446505000, 0.0526606000, 0.0731210000, 0.1259500000, 0.2638340000, 0.6257540000", \
                        "0.0525128000, 0.0555754000, 0.0635152000, 0.0840088000, 0.1368740000, 0.2748750000, 0.6369400000", \
                        "0.0746116000, 0.0788312000, 0.0888120000, 0.1106240000, 0.1632260000, 0.3009020000, 0.6628480000", \
                        "0.1051030000, 0.1114860000, 0.1267140000, 0.1601520000, 0.2253320000, 0.3627300000, 0.7237470000", \
                        "0.1477510000, 0.1568250000, 0.1789010000, 0.2287180000, 0.3284490000, 0.5064470000, 0.8669940000", \
                        "0.2132250000, 0.2256120000, 0.2559840000, 0.3254020000, 0.4706610000, 0.7423420000, 1.2014600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0186666000, 0.0218084000, 0.0300423000, 0.0517358000, 0.1088120000, 0.2588400000, 0.6541040000", \
                        "0.0187144000, 0.0218262000, 0.0300645000, 0.0517562000, 0.1087870000, 0.2587390000, 0.6540480000", \
                        "0.0208501000, 0.0236151000, 0.0311845000, 0.0519469000, 0.1087660000, 0.2588990000, 0.6542110000", \
                        "0.0296427000, 0.0325030000, 0.0398683000, 0.0582440000, 0.1106440000, 0.2587400000, 0.6542350000", \
                        "0.0485294000, 0.0521042000, 0.0607872000, 0.0810741000, 0.1290710000, 0.2638990000, 0.6541450000", \
                        "0.0865155000, 0.0910074000, 0.1021770000, 0.1276710000, 0.1830860000, 0.3082850000, 0.6635800000", \
                        "0.1611260000, 0.1670830000, 0.1818710000, 0.2161510000, 0.2879010000, 0.4345580000, 0.7605530000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0326630000, 0.0369146000, 0.0480764000, 0.0776177000, 0.1555290000, 0.3607330000, 0.9006930000", \
                        "0.0326753000, 0.0369104000, 0.0480595000, 0.0775586000, 0.1555000000, 0.3605710000, 0.9006250000", \
                        "0.0347476000, 0.0384909000, 0.0487338000, 0.0776253000, 0.1555280000, 0.3606730000, 0.9005820000", \
                        "0.0502546000, 0.0538865000, 0.0619602000, 0.0852355000, 0.1562070000, 0.3607000000, 0.9006340000", \
                        "0.0778847000, 0.0834662000, 0.0961233000, 0.1230750000, 0.1810750000, 0.3633820000, 0.9006330000", \
                        "0.1216150000, 0.1300880000, 0.1499160000, 0.1918320000, 0.2696990000, 0.4229550000, 0.9052370000", \
                        "0.1944970000, 0.2068500000, 0.2357980000, 0.2988180000, 0.4210130000, 0.6297610000, 1.0331000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
