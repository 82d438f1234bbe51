/* fe_dcoen_1 at ss_100C_1v60: ngspice on the R+C extracted layout (fetsize::char).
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
            value : 0.0121271000;
            when : "!A&!EN";
        }
        leakage_power () {
            value : 0.0182233000;
            when : "!A&EN";
        }
        leakage_power () {
            value : 0.0268263000;
            when : "A&!EN";
        }
        leakage_power () {
            value : 6.4151500000;
            when : "A&EN";
        }
        area : 10.0096000000;
        cell_leakage_power : 1.6180816750;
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
            capacitance : 0.0052083250;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0052088187;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0052078313;
        }
        pin ("EN") {
            capacitance : 0.0050611281;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0050265812;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0050956750;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&EN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0004681792, -0.0014712640, -0.0041595280, -0.0113523072, -0.0303671664, -0.0805696128, -0.2128115632", \
                        "-0.0007123986, -0.0016956532, -0.0043346506, -0.0114501776, -0.0304318000, -0.0806050624, -0.2128439856", \
                        "-0.0010522208, -0.0020181872, -0.0046148912, -0.0116439115, -0.0305299488, -0.0806510976, -0.2128616592", \
                        "-0.0013364672, -0.0023212752, -0.0049262384, -0.0119173440, -0.0307184933, -0.0807430944, -0.2129010080", \
                        "-0.0012969072, -0.0023024144, -0.0050861040, -0.0121496064, -0.0309523200, -0.0808819454, -0.2129673024", \
                        "-0.0005298494, -0.0016380430, -0.0044556920, -0.0118312931, -0.0309390704, -0.0809888795, -0.2130374032", \
                        "0.0025095360, 0.0012778560, -0.0019168992, -0.0098584896, -0.0297003088, -0.0804262784, -0.2128279008");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0152298240, 0.0163509760, 0.0192381248, 0.0264779264, 0.0457840000, 0.0961069440, 0.2284371200", \
                        "0.0149205440, 0.0160677760, 0.0190016448, 0.0263841664, 0.0457329600, 0.0961133440, 0.2284515200", \
                        "0.0145338080, 0.0156676160, 0.0186197248, 0.0260689664, 0.0455721600, 0.0960493440, 0.2284435200", \
                        "0.0143571360, 0.0154455360, 0.0183150848, 0.0258452864, 0.0452523200, 0.0958845440, 0.2283779200", \
                        "0.0145564160, 0.0155928960, 0.0183384448, 0.0254899264, 0.0447676800, 0.0955053440, 0.2280083200", \
                        "0.0158129600, 0.0168432960, 0.0193763648, 0.0265276864, 0.0452603200, 0.0954461440, 0.2279891200", \
                        "0.0190128000, 0.0198885760, 0.0223643648, 0.0290107264, 0.0472905600, 0.0966621440, 0.2284387200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0003831360, -0.0014040912, -0.0041109728, -0.0113375824, -0.0303562128, -0.0805648400, -0.2128108160", \
                        "-0.0005687774, -0.0015747200, -0.0042417872, -0.0113960928, -0.0304010944, -0.0805961280, -0.2128405728", \
                        "-0.0008562896, -0.0018386032, -0.0044640187, -0.0115762973, -0.0304834784, -0.0806293504, -0.2128522368", \
                        "-0.0011718224, -0.0021444992, -0.0047696592, -0.0117977213, -0.0306377010, -0.0807033296, -0.2128864528", \
                        "-0.0013459440, -0.0023552384, -0.0050112960, -0.0120655728, -0.0308817482, -0.0808423216, -0.2129490032", \
                        "-0.0010995520, -0.0020756528, -0.0048399904, -0.0120534752, -0.0309876416, -0.0809798781, -0.2130343872", \
                        "0.0010137600, -0.0001383712, -0.0031234784, -0.0107981008, -0.0302813056, -0.0806978400, -0.2129301120");
                }
                related_pin : "EN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0196427200, 0.0207042560, 0.0234848448, 0.0309622464, 0.0498697600, 0.1001965440, 0.2325699200", \
                        "0.0191915200, 0.0202818560, 0.0231008448, 0.0303648064, 0.0496395200, 0.1000285440, 0.2324307200", \
                        "0.0189168000, 0.0200143360, 0.0228523648, 0.0301108864, 0.0494979200, 0.0999501440, 0.2323779200", \
                        "0.0187089600, 0.0197852160, 0.0226352448, 0.0300412864, 0.0493254400, 0.0998477440, 0.2323235200", \
                        "0.0188923200, 0.0199370560, 0.0226816448, 0.0297435264, 0.0489780800, 0.0995117440, 0.2320227200", \
                        "0.0200100800, 0.0210464960, 0.0236046848, 0.0308371264, 0.0495806400, 0.0997405440, 0.2321523200", \
                        "0.0229923200, 0.0239800960, 0.0265099648, 0.0332947264, 0.0516817600, 0.1010813440, 0.2327891200");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.5269700000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0396796000, 0.0436462000, 0.0538969000, 0.0803869000, 0.1496620000, 0.3315940000, 0.8104480000", \
                        "0.0437587000, 0.0478075000, 0.0582281000, 0.0849898000, 0.1543070000, 0.3363950000, 0.8152790000", \
                        "0.0543974000, 0.0584726000, 0.0690227000, 0.0960730000, 0.1657980000, 0.3478260000, 0.8268000000", \
                        "0.0767317000, 0.0821749000, 0.0948520000, 0.1224970000, 0.1925050000, 0.3748730000, 0.8536940000", \
                        "0.1082880000, 0.1166780000, 0.1362300000, 0.1772520000, 0.2551100000, 0.4375660000, 0.9163470000", \
                        "0.1511560000, 0.1639900000, 0.1939440000, 0.2570660000, 0.3757530000, 0.5835130000, 1.0618600000", \
                        "0.2068130000, 0.2261390000, 0.2714230000, 0.3673790000, 0.5493460000, 0.8653010000, 1.3996900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0473176000, 0.0524318000, 0.0655123000, 0.0989562000, 0.1857960000, 0.4131810000, 1.0113200000", \
                        "0.0512845000, 0.0564691000, 0.0697724000, 0.1036070000, 0.1905960000, 0.4182900000, 1.0165000000", \
                        "0.0622619000, 0.0673677000, 0.0806327000, 0.1147560000, 0.2023250000, 0.4300360000, 1.0283800000", \
                        "0.0879537000, 0.0941470000, 0.1082070000, 0.1419460000, 0.2297410000, 0.4579160000, 1.0562400000", \
                        "0.1245390000, 0.1344690000, 0.1573070000, 0.2041660000, 0.2947930000, 0.5231580000, 1.1216200000", \
                        "0.1711820000, 0.1866650000, 0.2227430000, 0.2977470000, 0.4345250000, 0.6754830000, 1.2736200000", \
                        "0.2293170000, 0.2518960000, 0.3053470000, 0.4201790000, 0.6373030000, 1.0016300000, 1.6269100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0334017000, 0.0385595000, 0.0521522000, 0.0878196000, 0.1816030000, 0.4284290000, 1.0780800000", \
                        "0.0333770000, 0.0385438000, 0.0521348000, 0.0878190000, 0.1816090000, 0.4284470000, 1.0782400000", \
                        "0.0340857000, 0.0388594000, 0.0520612000, 0.0878231000, 0.1816210000, 0.4284400000, 1.0780800000", \
                        "0.0468567000, 0.0508218000, 0.0607991000, 0.0909421000, 0.1816030000, 0.4283830000, 1.0782600000", \
                        "0.0726502000, 0.0782195000, 0.0914766000, 0.1211940000, 0.1943890000, 0.4284190000, 1.0780300000", \
                        "0.1204300000, 0.1284380000, 0.1471630000, 0.1874190000, 0.2685430000, 0.4599290000, 1.0782500000", \
                        "0.2072530000, 0.2192460000, 0.2472050000, 0.3061260000, 0.4195050000, 0.6322400000, 1.1415600000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0435701000, 0.0506103000, 0.0691586000, 0.1180260000, 0.2466510000, 0.5855130000, 1.4773500000", \
                        "0.0435668000, 0.0506083000, 0.0691459000, 0.1180010000, 0.2467000000, 0.5854640000, 1.4775500000", \
                        "0.0438339000, 0.0506913000, 0.0691723000, 0.1180250000, 0.2466690000, 0.5854400000, 1.4773500000", \
                        "0.0578052000, 0.0626399000, 0.0767719000, 0.1196760000, 0.2467030000, 0.5855110000, 1.4772500000", \
                        "0.0940698000, 0.1008320000, 0.1164310000, 0.1499960000, 0.2551480000, 0.5853760000, 1.4775000000", \
                        "0.1517600000, 0.1626880000, 0.1876470000, 0.2383300000, 0.3329440000, 0.6062110000, 1.4774800000", \
                        "0.2430300000, 0.2600300000, 0.2999400000, 0.3827310000, 0.5309260000, 0.7834460000, 1.5151600000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0477376000, 0.0516492000, 0.0618058000, 0.0882207000, 0.1574540000, 0.3393900000, 0.8182380000", \
                        "0.0525648000, 0.0565411000, 0.0668364000, 0.0934350000, 0.1627120000, 0.3447300000, 0.8236090000", \
                        "0.0628972000, 0.0669424000, 0.0773917000, 0.1042700000, 0.1738920000, 0.3559390000, 0.8349650000", \
                        "0.0832543000, 0.0880049000, 0.0997159000, 0.1272660000, 0.1972550000, 0.3796930000, 0.8579860000", \
                        "0.1164060000, 0.1230680000, 0.1389150000, 0.1742190000, 0.2503780000, 0.4335050000, 0.9128010000", \
                        "0.1630820000, 0.1738000000, 0.1988200000, 0.2516250000, 0.3539610000, 0.5569060000, 1.0375900000", \
                        "0.2205060000, 0.2380930000, 0.2788700000, 0.3637320000, 0.5211040000, 0.7971050000, 1.3235300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0614810000, 0.0664681000, 0.0793998000, 0.1128820000, 0.1999120000, 0.4276160000, 1.0259200000", \
                        "0.0657551000, 0.0708014000, 0.0838552000, 0.1174590000, 0.2045350000, 0.4323220000, 1.0306500000", \
                        "0.0769252000, 0.0820078000, 0.0951650000, 0.1290060000, 0.2162900000, 0.4439770000, 1.0424500000", \
                        "0.1049020000, 0.1099060000, 0.1229320000, 0.1567280000, 0.2442580000, 0.4721300000, 1.0703600000", \
                        "0.1536540000, 0.1616180000, 0.1806360000, 0.2218910000, 0.3099350000, 0.5379030000, 1.1359600000", \
                        "0.2190790000, 0.2316380000, 0.2619040000, 0.3278290000, 0.4546160000, 0.6909400000, 1.2885400000", \
                        "0.3028100000, 0.3217130000, 0.3675220000, 0.4696580000, 0.6713540000, 1.0224200000, 1.6425800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0334125000, 0.0385783000, 0.0521428000, 0.0878271000, 0.1815690000, 0.4284310000, 1.0781400000", \
                        "0.0334136000, 0.0385728000, 0.0521490000, 0.0878269000, 0.1816080000, 0.4284210000, 1.0781700000", \
                        "0.0336430000, 0.0387135000, 0.0521875000, 0.0878274000, 0.1816280000, 0.4283680000, 1.0781700000", \
                        "0.0402325000, 0.0445946000, 0.0564731000, 0.0896089000, 0.1815940000, 0.4284390000, 1.0781100000", \
                        "0.0584444000, 0.0634742000, 0.0761176000, 0.1073890000, 0.1895370000, 0.4284820000, 1.0782600000", \
                        "0.0983659000, 0.1046090000, 0.1198490000, 0.1551490000, 0.2368900000, 0.4493180000, 1.0782300000", \
                        "0.1798120000, 0.1880800000, 0.2081360000, 0.2534080000, 0.3496090000, 0.5622840000, 1.1218700000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0563681000, 0.0633817000, 0.0818890000, 0.1307170000, 0.2594890000, 0.5986160000, 1.4909800000", \
                        "0.0563640000, 0.0633929000, 0.0818887000, 0.1307210000, 0.2594730000, 0.5985570000, 1.4909800000", \
                        "0.0563466000, 0.0633758000, 0.0818627000, 0.1307190000, 0.2594890000, 0.5985460000, 1.4908600000", \
                        "0.0638539000, 0.0696893000, 0.0857066000, 0.1312180000, 0.2594890000, 0.5986230000, 1.4910800000", \
                        "0.0989370000, 0.1053140000, 0.1203040000, 0.1557900000, 0.2657500000, 0.5985550000, 1.4908200000", \
                        "0.1597540000, 0.1697680000, 0.1932620000, 0.2422780000, 0.3374870000, 0.6168700000, 1.4910300000", \
                        "0.2539330000, 0.2704260000, 0.3088800000, 0.3892240000, 0.5348530000, 0.7884470000, 1.5269700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
