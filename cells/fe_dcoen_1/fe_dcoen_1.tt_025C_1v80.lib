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
            value : 0.0066685200;
            when : "!A&!EN";
        }
        leakage_power () {
            value : 0.0068900600;
            when : "!A&EN";
        }
        leakage_power () {
            value : 0.0169135000;
            when : "A&!EN";
        }
        leakage_power () {
            value : 1.9576100000;
            when : "A&EN";
        }
        area : 7.5072000000;
        cell_leakage_power : 0.4970205200;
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
            capacitance : 0.0054302528;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0054290667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0054314389;
        }
        pin ("EN") {
            capacitance : 0.0052283500;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0051999833;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0052567167;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&EN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0015047388, -0.0027270666, -0.0060396408, -0.0150313518, -0.0390275017, -0.1025383006, -0.2699276060", \
                        "-0.0019950030, -0.0031878450, -0.0064231686, -0.0152690022, -0.0391494060, -0.1025835759, -0.2699418058", \
                        "-0.0025313706, -0.0037370430, -0.0069631182, -0.0157050090, -0.0394049556, -0.1027033524, -0.2699861026", \
                        "-0.0027904860, -0.0040572090, -0.0073895454, -0.0162119448, -0.0398260854, -0.1029376476, -0.2700890433", \
                        "-0.0021370626, -0.0035349984, -0.0071136756, -0.0162841788, -0.0401548068, -0.1032420690, -0.2702559474", \
                        "0.0012908160, -0.0003685896, -0.0045274050, -0.0146310865, -0.0394560126, -0.1031596146, -0.2703322458", \
                        "0.0117117000, 0.0097232310, 0.0047510802, -0.0071737074, -0.0348048360, -0.1008276282, -0.2693679174");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0185842800, 0.0200761290, 0.0238575042, 0.0333605106, 0.0577860300, 0.1214699760, 0.2890360800", \
                        "0.0181013400, 0.0195755490, 0.0233749242, 0.0330165306, 0.0575453700, 0.1212233760, 0.2887948800", \
                        "0.0178032600, 0.0192096090, 0.0229015242, 0.0325028106, 0.0572129100, 0.1211747760, 0.2888542800", \
                        "0.0180653400, 0.0193885290, 0.0229017042, 0.0322290306, 0.0567958500, 0.1209119760, 0.2887480800", \
                        "0.0195114600, 0.0207471690, 0.0240627042, 0.0329942106, 0.0569904300, 0.1207607760, 0.2885878800", \
                        "0.0237468600, 0.0248590890, 0.0278999442, 0.0362948706, 0.0593826300, 0.1219703760, 0.2889694800", \
                        "0.0347707800, 0.0356857290, 0.0382713642, 0.0457911306, 0.0674518500, 0.1279031760, 0.2923426800");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0013141404, -0.0025620372, -0.0059222070, -0.0149539745, -0.0389847483, -0.1025155343, -0.2699118070", \
                        "-0.0017511498, -0.0029628972, -0.0062417160, -0.0151537104, -0.0390812238, -0.1025579387, -0.2699243408", \
                        "-0.0023023818, -0.0035106624, -0.0067521294, -0.0155419884, -0.0393307866, -0.1026728555, -0.2699741317", \
                        "-0.0027088560, -0.0039562830, -0.0072590868, -0.0160666308, -0.0397119618, -0.1028873160, -0.2700715091", \
                        "-0.0025600266, -0.0038902140, -0.0073495674, -0.0163699776, -0.0401325462, -0.1032007068, -0.2702307600", \
                        "-0.0001206882, -0.0016759062, -0.0056193137, -0.0153942516, -0.0398688192, -0.1033135380, -0.2703769218", \
                        "0.0090820260, 0.0071858070, 0.0024225462, -0.0091021914, -0.0362005560, -0.1016833338, -0.2697648210");
                }
                related_pin : "EN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0241236000, 0.0255004290, 0.0290829042, 0.0383744106, 0.0626645700, 0.1262831760, 0.2938816800", \
                        "0.0237265200, 0.0251209890, 0.0287488242, 0.0381355506, 0.0624554100, 0.1260617760, 0.2936440800", \
                        "0.0233926200, 0.0247735890, 0.0283881042, 0.0378088506, 0.0622674900, 0.1260581760, 0.2936890800", \
                        "0.0235359000, 0.0248680890, 0.0283890042, 0.0376722306, 0.0620707500, 0.1259555760, 0.2936530800", \
                        "0.0248414400, 0.0261109890, 0.0294747642, 0.0384624306, 0.0624411900, 0.1260437760, 0.2936512800", \
                        "0.0288988200, 0.0300835890, 0.0332466642, 0.0417756906, 0.0649410300, 0.1274837760, 0.2942812800", \
                        "0.0395749800, 0.0406434690, 0.0435194442, 0.0513957906, 0.0732559500, 0.1336919760, 0.2979640800");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.0320300000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0253296000, 0.0278327000, 0.0342313000, 0.0505337000, 0.0925806000, 0.2028120000, 0.4936340000", \
                        "0.0290280000, 0.0315692000, 0.0380799000, 0.0546064000, 0.0969598000, 0.2073740000, 0.4982410000", \
                        "0.0380353000, 0.0410332000, 0.0479090000, 0.0645199000, 0.1071660000, 0.2179720000, 0.5089560000", \
                        "0.0499125000, 0.0544825000, 0.0650671000, 0.0871733000, 0.1312220000, 0.2422410000, 0.5333730000", \
                        "0.0630250000, 0.0698135000, 0.0856795000, 0.1191690000, 0.1823450000, 0.2988170000, 0.5897940000", \
                        "0.0744721000, 0.0843791000, 0.1075240000, 0.1568380000, 0.2517330000, 0.4188180000, 0.7211390000", \
                        "0.0747523000, 0.0890350000, 0.1225650000, 0.1942210000, 0.3331510000, 0.5833340000, 1.0078200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0286755000, 0.0319013000, 0.0400869000, 0.0606739000, 0.1133210000, 0.2507430000, 0.6125030000", \
                        "0.0326664000, 0.0358387000, 0.0440165000, 0.0648108000, 0.1178280000, 0.2554640000, 0.6173390000", \
                        "0.0435304000, 0.0468143000, 0.0547495000, 0.0753356000, 0.1285770000, 0.2667050000, 0.6287980000", \
                        "0.0597827000, 0.0650069000, 0.0769821000, 0.1016270000, 0.1544350000, 0.2926800000, 0.6550220000", \
                        "0.0815144000, 0.0893135000, 0.1074810000, 0.1453690000, 0.2153530000, 0.3538550000, 0.7158350000", \
                        "0.1125660000, 0.1234270000, 0.1491480000, 0.2048570000, 0.3119920000, 0.4963060000, 0.8581590000", \
                        "0.1605730000, 0.1754820000, 0.2108840000, 0.2883230000, 0.4434970000, 0.7251900000, 1.1915000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0186259000, 0.0217661000, 0.0300173000, 0.0517171000, 0.1087330000, 0.2587280000, 0.6535070000", \
                        "0.0186195000, 0.0217487000, 0.0300025000, 0.0517136000, 0.1087470000, 0.2587480000, 0.6535360000", \
                        "0.0231355000, 0.0255078000, 0.0322399000, 0.0520507000, 0.1087150000, 0.2587130000, 0.6535130000", \
                        "0.0350836000, 0.0383689000, 0.0461749000, 0.0632325000, 0.1115540000, 0.2587280000, 0.6535350000", \
                        "0.0566213000, 0.0612022000, 0.0719469000, 0.0950250000, 0.1417040000, 0.2662210000, 0.6535140000", \
                        "0.0967717000, 0.1031950000, 0.1182160000, 0.1505700000, 0.2144620000, 0.3362780000, 0.6675940000", \
                        "0.1750890000, 0.1841420000, 0.2054150000, 0.2509520000, 0.3405620000, 0.5078220000, 0.8207490000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0243191000, 0.0285900000, 0.0398404000, 0.0694302000, 0.1473110000, 0.3522550000, 0.8917620000", \
                        "0.0243895000, 0.0286251000, 0.0398458000, 0.0694334000, 0.1472980000, 0.3522540000, 0.8917590000", \
                        "0.0292082000, 0.0324365000, 0.0417807000, 0.0695069000, 0.1473200000, 0.3522550000, 0.8917600000", \
                        "0.0458537000, 0.0497629000, 0.0586436000, 0.0797048000, 0.1485510000, 0.3522260000, 0.8917650000", \
                        "0.0717370000, 0.0776912000, 0.0912874000, 0.1192450000, 0.1760320000, 0.3553760000, 0.8917660000", \
                        "0.1146810000, 0.1232070000, 0.1434800000, 0.1865790000, 0.2659150000, 0.4175460000, 0.8961890000", \
                        "0.1958720000, 0.2069460000, 0.2339580000, 0.2949130000, 0.4164760000, 0.6254420000, 1.0266500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0303298000, 0.0327889000, 0.0391062000, 0.0553230000, 0.0973561000, 0.2076300000, 0.4984320000", \
                        "0.0340907000, 0.0366099000, 0.0430564000, 0.0594773000, 0.1017590000, 0.2119920000, 0.5028360000", \
                        "0.0419767000, 0.0447600000, 0.0514902000, 0.0681437000, 0.1107500000, 0.2215650000, 0.5125120000", \
                        "0.0542544000, 0.0580092000, 0.0669031000, 0.0867606000, 0.1309170000, 0.2421920000, 0.5333900000", \
                        "0.0687723000, 0.0745668000, 0.0881186000, 0.1167690000, 0.1728730000, 0.2893440000, 0.5812640000", \
                        "0.0801669000, 0.0892168000, 0.1102240000, 0.1543460000, 0.2376760000, 0.3874070000, 0.6908860000", \
                        "0.0786255000, 0.0922701000, 0.1240550000, 0.1910160000, 0.3176530000, 0.5394190000, 0.9237590000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0374943000, 0.0405737000, 0.0485096000, 0.0688563000, 0.1213760000, 0.2587460000, 0.6205790000", \
                        "0.0415673000, 0.0446747000, 0.0526863000, 0.0731909000, 0.1259490000, 0.2635090000, 0.6254030000", \
                        "0.0525240000, 0.0555815000, 0.0635254000, 0.0840352000, 0.1369880000, 0.2748600000, 0.6368540000", \
                        "0.0746454000, 0.0788344000, 0.0888365000, 0.1106280000, 0.1632490000, 0.3011460000, 0.6632190000", \
                        "0.1052270000, 0.1115690000, 0.1267940000, 0.1602020000, 0.2253640000, 0.3627610000, 0.7243440000", \
                        "0.1478710000, 0.1569280000, 0.1790080000, 0.2287340000, 0.3285290000, 0.5065260000, 0.8671350000", \
                        "0.2134640000, 0.2258580000, 0.2561980000, 0.3255820000, 0.4707380000, 0.7424430000, 1.2015300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0186612000, 0.0217895000, 0.0300255000, 0.0517176000, 0.1087440000, 0.2587390000, 0.6535380000", \
                        "0.0187108000, 0.0218230000, 0.0300405000, 0.0517144000, 0.1087490000, 0.2586920000, 0.6535220000", \
                        "0.0208246000, 0.0235931000, 0.0311500000, 0.0519255000, 0.1087490000, 0.2587500000, 0.6535330000", \
                        "0.0295978000, 0.0324760000, 0.0397966000, 0.0581957000, 0.1105440000, 0.2587290000, 0.6535350000", \
                        "0.0484486000, 0.0520093000, 0.0606859000, 0.0809396000, 0.1289620000, 0.2636030000, 0.6535150000", \
                        "0.0863276000, 0.0908745000, 0.1019940000, 0.1274860000, 0.1827530000, 0.3078890000, 0.6631040000", \
                        "0.1608320000, 0.1667400000, 0.1815750000, 0.2157700000, 0.2875460000, 0.4337640000, 0.7598510000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0326441000, 0.0368729000, 0.0480434000, 0.0775537000, 0.1554080000, 0.3604780000, 0.9002000000", \
                        "0.0326375000, 0.0368715000, 0.0480406000, 0.0775558000, 0.1553920000, 0.3604810000, 0.9001980000", \
                        "0.0346986000, 0.0384393000, 0.0486892000, 0.0775628000, 0.1554280000, 0.3604800000, 0.9001990000", \
                        "0.0501791000, 0.0538197000, 0.0618518000, 0.0851158000, 0.1561610000, 0.3604660000, 0.9002030000", \
                        "0.0777845000, 0.0832285000, 0.0959059000, 0.1228160000, 0.1808560000, 0.3630090000, 0.9002050000", \
                        "0.1213000000, 0.1297420000, 0.1495830000, 0.1914120000, 0.2693580000, 0.4224490000, 0.9041820000", \
                        "0.1942890000, 0.2064320000, 0.2353260000, 0.2983080000, 0.4200860000, 0.6283690000, 1.0320300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
