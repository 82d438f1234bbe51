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
            value : 0.0182234000;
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
        cell_leakage_power : 1.6180817500;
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
            capacitance : 0.0051709281;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0051699625;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0051718937;
        }
        pin ("EN") {
            capacitance : 0.0050124906;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0049764312;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0050485500;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&EN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0004886157, -0.0014918528, -0.0041759776, -0.0113542096, -0.0303706848, -0.0805703616, -0.2128141696", \
                        "-0.0007317997, -0.0017104029, -0.0043447589, -0.0114519088, -0.0304249152, -0.0805994736, -0.2128270832", \
                        "-0.0010753744, -0.0020385280, -0.0046295872, -0.0116509872, -0.0305310240, -0.0806438144, -0.2128457136", \
                        "-0.0013796544, -0.0023603088, -0.0049643392, -0.0119465952, -0.0307218035, -0.0807371328, -0.2128849120", \
                        "-0.0013702112, -0.0024010656, -0.0050994208, -0.0121851296, -0.0309642800, -0.0808888538, -0.2129556896", \
                        "-0.0005285155, -0.0016382462, -0.0045074896, -0.0118802576, -0.0309522128, -0.0809858347, -0.2130237936", \
                        "0.0024917920, 0.0012469600, -0.0019250752, -0.0098613056, -0.0297025040, -0.0804229824, -0.2128122400");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0149718880, 0.0161029760, 0.0189950848, 0.0263838464, 0.0455715200, 0.0958445440, 0.2282243200", \
                        "0.0146553600, 0.0158064960, 0.0187573248, 0.0262555264, 0.0455078400, 0.0957725440, 0.2281363200", \
                        "0.0142848640, 0.0154228160, 0.0183758848, 0.0259515264, 0.0453654400, 0.0957837440, 0.2281907200", \
                        "0.0140924480, 0.0151800960, 0.0180522048, 0.0255665664, 0.0450560000, 0.0956429440, 0.2281443200", \
                        "0.0143326720, 0.0153727360, 0.0181243648, 0.0254361664, 0.0447564800, 0.0953917440, 0.2280147200", \
                        "0.0154750400, 0.0164584960, 0.0190862848, 0.0261316864, 0.0450308800, 0.0953133440, 0.2278723200", \
                        "0.0187728000, 0.0196700160, 0.0221059648, 0.0287883264, 0.0470529600, 0.0964477440, 0.2282595200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0003982624, -0.0014164336, -0.0041242864, -0.0113314544, -0.0303436640, -0.0805647664, -0.2128103888", \
                        "-0.0005765434, -0.0015751770, -0.0042444960, -0.0113916368, -0.0303950560, -0.0805819152, -0.2128181088", \
                        "-0.0008660144, -0.0018463952, -0.0044733726, -0.0115480971, -0.0304735872, -0.0806199456, -0.2128335888", \
                        "-0.0011864752, -0.0021696656, -0.0047873120, -0.0118073221, -0.0306384152, -0.0807011456, -0.2128721392", \
                        "-0.0013529824, -0.0023656000, -0.0050301360, -0.0120884576, -0.0308781365, -0.0808371312, -0.2129314448", \
                        "-0.0010274176, -0.0020846416, -0.0048527440, -0.0120719392, -0.0310064608, -0.0809803098, -0.2130124112", \
                        "0.0010414400, -0.0001310608, -0.0031459904, -0.0108029056, -0.0302820480, -0.0806922432, -0.2129132992");
                }
                related_pin : "EN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0191728000, 0.0202381760, 0.0230482048, 0.0303739264, 0.0495486400, 0.0998365440, 0.2322963200", \
                        "0.0189491200, 0.0200282560, 0.0228677248, 0.0302428864, 0.0494369600, 0.0997149440, 0.2321443200", \
                        "0.0186540800, 0.0197447360, 0.0226094848, 0.0300414464, 0.0493318400, 0.0997149440, 0.2321571200", \
                        "0.0184526400, 0.0195290560, 0.0223738048, 0.0298054464, 0.0491532800, 0.0996365440, 0.2321251200", \
                        "0.0186276800, 0.0196789760, 0.0224536448, 0.0297673664, 0.0490233600, 0.0995261440, 0.2320643200", \
                        "0.0196766400, 0.0206869760, 0.0233659648, 0.0304753664, 0.0494086400, 0.0996317440, 0.2320611200", \
                        "0.0228148800, 0.0237682560, 0.0263061248, 0.0331166464, 0.0514844800, 0.1009117440, 0.2326467200");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.5255300000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0392717000, 0.0432495000, 0.0535311000, 0.0800976000, 0.1492490000, 0.3309690000, 0.8102090000", \
                        "0.0433336000, 0.0473934000, 0.0578418000, 0.0846500000, 0.1540950000, 0.3359860000, 0.8152680000", \
                        "0.0539647000, 0.0580509000, 0.0686207000, 0.0957107000, 0.1655310000, 0.3478190000, 0.8271990000", \
                        "0.0761360000, 0.0816298000, 0.0943936000, 0.1221190000, 0.1922050000, 0.3748580000, 0.8544050000", \
                        "0.1073780000, 0.1158500000, 0.1355310000, 0.1767550000, 0.2547960000, 0.4374490000, 0.9171200000", \
                        "0.1497810000, 0.1627250000, 0.1928930000, 0.2562910000, 0.3753120000, 0.5833660000, 1.0623100000", \
                        "0.2047180000, 0.2242230000, 0.2698220000, 0.3662270000, 0.5486660000, 0.8650690000, 1.3999500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0467576000, 0.0518860000, 0.0650044000, 0.0985008000, 0.1851580000, 0.4122570000, 1.0102700000", \
                        "0.0507102000, 0.0559053000, 0.0692305000, 0.1031280000, 0.1902170000, 0.4175210000, 1.0156200000", \
                        "0.0616893000, 0.0668005000, 0.0800825000, 0.1142300000, 0.2018930000, 0.4297740000, 1.0281200000", \
                        "0.0872439000, 0.0934856000, 0.1076610000, 0.1414040000, 0.2292490000, 0.4577410000, 1.0564800000", \
                        "0.1234070000, 0.1334360000, 0.1564380000, 0.2035250000, 0.2942650000, 0.5227070000, 1.1218400000", \
                        "0.1694340000, 0.1850460000, 0.2213610000, 0.2967300000, 0.4338550000, 0.6749290000, 1.2733700000", \
                        "0.2267460000, 0.2495070000, 0.3033020000, 0.4186120000, 0.6362470000, 1.0010100000, 1.6263700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0328540000, 0.0380258000, 0.0516178000, 0.0873254000, 0.1811900000, 0.4281460000, 1.0782300000", \
                        "0.0328296000, 0.0380113000, 0.0516122000, 0.0873205000, 0.1811880000, 0.4281320000, 1.0782400000", \
                        "0.0335792000, 0.0383560000, 0.0515388000, 0.0873122000, 0.1811760000, 0.4281480000, 1.0782300000", \
                        "0.0463725000, 0.0504140000, 0.0603890000, 0.0904674000, 0.1811720000, 0.4281470000, 1.0782300000", \
                        "0.0719625000, 0.0775686000, 0.0909182000, 0.1207560000, 0.1939930000, 0.4281420000, 1.0782300000", \
                        "0.1194640000, 0.1275350000, 0.1463850000, 0.1868030000, 0.2681150000, 0.4595870000, 1.0782300000", \
                        "0.2057740000, 0.2179000000, 0.2460230000, 0.3051770000, 0.4189200000, 0.6317780000, 1.1412300000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0427839000, 0.0498292000, 0.0683754000, 0.1172330000, 0.2458790000, 0.5845770000, 1.4764300000", \
                        "0.0427855000, 0.0498292000, 0.0683773000, 0.1172260000, 0.2458830000, 0.5846070000, 1.4764200000", \
                        "0.0430965000, 0.0499252000, 0.0683840000, 0.1172290000, 0.2458810000, 0.5845860000, 1.4764300000", \
                        "0.0572692000, 0.0620613000, 0.0761145000, 0.1189140000, 0.2458810000, 0.5845880000, 1.4764300000", \
                        "0.0932119000, 0.1000060000, 0.1157350000, 0.1493860000, 0.2543830000, 0.5846030000, 1.4764300000", \
                        "0.1502960000, 0.1613380000, 0.1865270000, 0.2374520000, 0.3322040000, 0.6051420000, 1.4764300000", \
                        "0.2409180000, 0.2580560000, 0.2981190000, 0.3812560000, 0.5297850000, 0.7824840000, 1.5139900000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0473168000, 0.0512356000, 0.0614174000, 0.0878876000, 0.1570000000, 0.3387280000, 0.8179520000", \
                        "0.0521257000, 0.0561145000, 0.0664318000, 0.0930810000, 0.1624240000, 0.3442940000, 0.8235550000", \
                        "0.0624408000, 0.0664949000, 0.0769634000, 0.1038740000, 0.1735530000, 0.3558620000, 0.8351920000", \
                        "0.0827023000, 0.0874814000, 0.0992474000, 0.1268630000, 0.1969230000, 0.3795290000, 0.8590210000", \
                        "0.1156570000, 0.1223490000, 0.1382940000, 0.1737340000, 0.2500430000, 0.4333320000, 0.9132220000", \
                        "0.1618790000, 0.1727160000, 0.1978720000, 0.2509340000, 0.3535320000, 0.5567290000, 1.0378600000", \
                        "0.2185230000, 0.2362850000, 0.2774060000, 0.3626790000, 0.5205030000, 0.7969070000, 1.3237800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0609585000, 0.0659225000, 0.0788909000, 0.1123750000, 0.1991870000, 0.4264480000, 1.0247200000", \
                        "0.0652220000, 0.0702391000, 0.0833194000, 0.1169800000, 0.2040360000, 0.4314900000, 1.0298100000", \
                        "0.0763671000, 0.0814255000, 0.0945978000, 0.1284710000, 0.2158680000, 0.4437030000, 1.0421300000", \
                        "0.1043390000, 0.1093250000, 0.1223580000, 0.1561660000, 0.2437360000, 0.4719270000, 1.0705500000", \
                        "0.1527640000, 0.1607900000, 0.1799020000, 0.2212670000, 0.3093760000, 0.5374520000, 1.1362000000", \
                        "0.2176510000, 0.2303330000, 0.2607350000, 0.3268830000, 0.4539530000, 0.6903760000, 1.2882900000", \
                        "0.3006930000, 0.3196580000, 0.3656710000, 0.4682280000, 0.6703160000, 1.0217300000, 1.6420600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0328738000, 0.0380388000, 0.0516225000, 0.0873218000, 0.1811760000, 0.4281300000, 1.0782300000", \
                        "0.0328777000, 0.0380408000, 0.0516233000, 0.0873250000, 0.1811760000, 0.4281450000, 1.0782400000", \
                        "0.0331071000, 0.0381802000, 0.0516606000, 0.0873263000, 0.1811870000, 0.4281410000, 1.0782200000", \
                        "0.0397663000, 0.0441349000, 0.0560066000, 0.0891249000, 0.1811700000, 0.4281220000, 1.0782400000", \
                        "0.0578852000, 0.0629441000, 0.0756290000, 0.1069290000, 0.1891980000, 0.4281400000, 1.0782400000", \
                        "0.0976287000, 0.1039180000, 0.1192540000, 0.1546420000, 0.2364940000, 0.4489410000, 1.0782400000", \
                        "0.1787990000, 0.1871020000, 0.2072680000, 0.2527290000, 0.3491280000, 0.5619150000, 1.1216800000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0555832000, 0.0625702000, 0.0810620000, 0.1298750000, 0.2586240000, 0.5976750000, 1.4899700000", \
                        "0.0555823000, 0.0625698000, 0.0810591000, 0.1298770000, 0.2586300000, 0.5976580000, 1.4899700000", \
                        "0.0555490000, 0.0625516000, 0.0810581000, 0.1298790000, 0.2586370000, 0.5976670000, 1.4899700000", \
                        "0.0631966000, 0.0689757000, 0.0849499000, 0.1303890000, 0.2586210000, 0.5976620000, 1.4899700000", \
                        "0.0980718000, 0.1044710000, 0.1196530000, 0.1551100000, 0.2649190000, 0.5976570000, 1.4899600000", \
                        "0.1584070000, 0.1685600000, 0.1921850000, 0.2413790000, 0.3367580000, 0.6158920000, 1.4899700000", \
                        "0.2518740000, 0.2684670000, 0.3071950000, 0.3877520000, 0.5336950000, 0.7873100000, 1.5255300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
