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
            value : 0.0068898300;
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
        cell_leakage_power : 0.2448911900;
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
            capacitance : 0.0049315778;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0049307722;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0049323833;
        }
        pin ("EN") {
            capacitance : 0.0048000750;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0047719111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0048282389;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&EN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0009771089, -0.0022303957, -0.0056020665, -0.0146599214, -0.0387187866, -0.1022609232, -0.2696674266", \
                        "-0.0013191984, -0.0025441650, -0.0058529124, -0.0148122416, -0.0387926226, -0.1023020640, -0.2696874732", \
                        "-0.0017099424, -0.0029354220, -0.0062171658, -0.0150873660, -0.0389547050, -0.1023668770, -0.2697130170", \
                        "-0.0019033650, -0.0031754718, -0.0065266650, -0.0154210770, -0.0392019588, -0.1024996797, -0.2697715935", \
                        "-0.0013701582, -0.0027484704, -0.0062986716, -0.0154549872, -0.0393887016, -0.1026554942, -0.2698516978", \
                        "0.0012650400, -0.0003097530, -0.0042901848, -0.0141428250, -0.0387984712, -0.1024987709, -0.2698228150", \
                        "0.0092108700, 0.0073711170, 0.0027512982, -0.0084617154, -0.0351342720, -0.1005756120, -0.2689389450");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0167424120, 0.0182230290, 0.0219815442, 0.0314566506, 0.0558549900, 0.1195367760, 0.2871028800", \
                        "0.0162648540, 0.0177330690, 0.0215169642, 0.0311306706, 0.0556382700, 0.1193153760, 0.2868796800", \
                        "0.0159348780, 0.0173415690, 0.0210315042, 0.0306228906, 0.0553140900, 0.1192613760, 0.2869300800", \
                        "0.0160592400, 0.0173923290, 0.0209242242, 0.0302760306, 0.0548628300, 0.1189823760, 0.2868130800", \
                        "0.0170821080, 0.0183436290, 0.0217068642, 0.0307244106, 0.0548369100, 0.1187123760, 0.2865988800", \
                        "0.0201803400, 0.0213379290, 0.0244797642, 0.0330642306, 0.0564396300, 0.1193801760, 0.2866816800", \
                        "0.0284112000, 0.0293839290, 0.0321252642, 0.0399900906, 0.0622293300, 0.1234751760, 0.2888146800");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0008332299, -0.0021092432, -0.0055181810, -0.0146063250, -0.0386943930, -0.1022515938, -0.2696628726", \
                        "-0.0011114856, -0.0023591628, -0.0057120822, -0.0147288170, -0.0387535284, -0.1022767974, -0.2696693994", \
                        "-0.0014868774, -0.0027230184, -0.0060338970, -0.0149573702, -0.0388921232, -0.1023498887, -0.2697087762", \
                        "-0.0017875908, -0.0030475782, -0.0063853128, -0.0152897958, -0.0391113959, -0.1024649993, -0.2697610032", \
                        "-0.0016783632, -0.0029986668, -0.0064500210, -0.0154912698, -0.0393585876, -0.1026254646, -0.2698363922", \
                        "0.0000724428, -0.0014057424, -0.0051908382, -0.0147471230, -0.0391044544, -0.1026125959, -0.2698602714", \
                        "0.0068181660, 0.0050681070, 0.0006517422, -0.0101721654, -0.0363171780, -0.1012499676, -0.2692489878");
                }
                related_pin : "EN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0222651000, 0.0236372490, 0.0272110842, 0.0364937706, 0.0607598100, 0.1243643760, 0.2919754800", \
                        "0.0218973600, 0.0232860690, 0.0269020242, 0.0362714706, 0.0605835900, 0.1241915760, 0.2917756800", \
                        "0.0215681400, 0.0229456890, 0.0265549842, 0.0359620506, 0.0604048500, 0.1241861760, 0.2918116800", \
                        "0.0216030600, 0.0229428090, 0.0264734442, 0.0357732306, 0.0601839900, 0.1240709760, 0.2917648800", \
                        "0.0225021600, 0.0237911490, 0.0271945242, 0.0362586906, 0.0603454500, 0.1240457760, 0.2917126800", \
                        "0.0254246400, 0.0266441490, 0.0298869642, 0.0385844706, 0.0620347500, 0.1249367760, 0.2920420800", \
                        "0.0332888400, 0.0344014290, 0.0373906242, 0.0455396706, 0.0679473900, 0.1292189760, 0.2944522800");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.1976500000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0230176000, 0.0254608000, 0.0317379000, 0.0478557000, 0.0896702000, 0.1994880000, 0.4893360000", \
                        "0.0270142000, 0.0294901000, 0.0358549000, 0.0521304000, 0.0941576000, 0.2041070000, 0.4939870000", \
                        "0.0359244000, 0.0389972000, 0.0460192000, 0.0623562000, 0.1045870000, 0.2148270000, 0.5047600000", \
                        "0.0471016000, 0.0518172000, 0.0626496000, 0.0850233000, 0.1289520000, 0.2392850000, 0.5292730000", \
                        "0.0586621000, 0.0657388000, 0.0821209000, 0.1162590000, 0.1799090000, 0.2961580000, 0.5858760000", \
                        "0.0657214000, 0.0762110000, 0.1005120000, 0.1515030000, 0.2479520000, 0.4157820000, 0.7174550000", \
                        "0.0541099000, 0.0694756000, 0.1052090000, 0.1805560000, 0.3241280000, 0.5777940000, 1.0034300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0316398000, 0.0355502000, 0.0454965000, 0.0706178000, 0.1350640000, 0.3034820000, 0.7469070000", \
                        "0.0357223000, 0.0395879000, 0.0495588000, 0.0749516000, 0.1398450000, 0.3085320000, 0.7520550000", \
                        "0.0472024000, 0.0509013000, 0.0605759000, 0.0858211000, 0.1510460000, 0.3203100000, 0.7641210000", \
                        "0.0672354000, 0.0729948000, 0.0861276000, 0.1130710000, 0.1778630000, 0.3474030000, 0.7915840000", \
                        "0.0953972000, 0.1042100000, 0.1244970000, 0.1661460000, 0.2423540000, 0.4109870000, 0.8551170000", \
                        "0.1374280000, 0.1499650000, 0.1794880000, 0.2424450000, 0.3605010000, 0.5611400000, 1.0032900000", \
                        "0.2073090000, 0.2245380000, 0.2653150000, 0.3542020000, 0.5300540000, 0.8402830000, 1.3505300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0177456000, 0.0208880000, 0.0291406000, 0.0507889000, 0.1076650000, 0.2572790000, 0.6510790000", \
                        "0.0177718000, 0.0208705000, 0.0291172000, 0.0507934000, 0.1076360000, 0.2572810000, 0.6510660000", \
                        "0.0230654000, 0.0253609000, 0.0319045000, 0.0513435000, 0.1076850000, 0.2572920000, 0.6510790000", \
                        "0.0349104000, 0.0382075000, 0.0460392000, 0.0631787000, 0.1109030000, 0.2573080000, 0.6510600000", \
                        "0.0567018000, 0.0613042000, 0.0720491000, 0.0950600000, 0.1417300000, 0.2652840000, 0.6510790000", \
                        "0.0967899000, 0.1034060000, 0.1187330000, 0.1512720000, 0.2148650000, 0.3361630000, 0.6656920000", \
                        "0.1730490000, 0.1827300000, 0.2051610000, 0.2521490000, 0.3425930000, 0.5088720000, 0.8202360000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0281762000, 0.0334558000, 0.0473581000, 0.0839876000, 0.1804290000, 0.4343470000, 1.1028200000", \
                        "0.0281894000, 0.0334591000, 0.0473616000, 0.0839783000, 0.1804330000, 0.4343170000, 1.1028300000", \
                        "0.0315266000, 0.0358631000, 0.0481855000, 0.0839799000, 0.1804230000, 0.4343440000, 1.1028100000", \
                        "0.0481368000, 0.0525191000, 0.0620214000, 0.0905642000, 0.1804780000, 0.4343460000, 1.1028200000", \
                        "0.0751548000, 0.0817997000, 0.0968678000, 0.1278680000, 0.1999590000, 0.4345480000, 1.1028100000", \
                        "0.1177240000, 0.1277290000, 0.1510790000, 0.1991820000, 0.2864890000, 0.4783370000, 1.1028200000", \
                        "0.1934830000, 0.2067890000, 0.2389370000, 0.3100970000, 0.4464480000, 0.6760780000, 1.1899000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0280478000, 0.0304510000, 0.0366614000, 0.0527191000, 0.0945311000, 0.2043870000, 0.4942280000", \
                        "0.0320942000, 0.0345459000, 0.0408466000, 0.0570369000, 0.0990279000, 0.2088170000, 0.4986740000", \
                        "0.0400660000, 0.0428444000, 0.0495641000, 0.0659641000, 0.1081770000, 0.2184620000, 0.5083810000", \
                        "0.0520438000, 0.0558663000, 0.0648524000, 0.0847116000, 0.1286100000, 0.2392390000, 0.5293240000", \
                        "0.0655685000, 0.0715394000, 0.0853815000, 0.1143720000, 0.1705780000, 0.2866210000, 0.5773170000", \
                        "0.0737471000, 0.0832401000, 0.1050840000, 0.1503330000, 0.2345950000, 0.3845070000, 0.6870620000", \
                        "0.0617489000, 0.0764099000, 0.1102390000, 0.1804190000, 0.3106450000, 0.5347840000, 0.9193570000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0425979000, 0.0463398000, 0.0560038000, 0.0808527000, 0.1451320000, 0.3134260000, 0.7569040000", \
                        "0.0468609000, 0.0506372000, 0.0603887000, 0.0854224000, 0.1500000000, 0.3185810000, 0.7621030000", \
                        "0.0581904000, 0.0619295000, 0.0716417000, 0.0967246000, 0.1615500000, 0.3304780000, 0.7741410000", \
                        "0.0837434000, 0.0883266000, 0.0992571000, 0.1242530000, 0.1888840000, 0.3579610000, 0.8017740000", \
                        "0.1220970000, 0.1291370000, 0.1459140000, 0.1824520000, 0.2537640000, 0.4221130000, 0.8656920000", \
                        "0.1776580000, 0.1880210000, 0.2131120000, 0.2688430000, 0.3785190000, 0.5727630000, 1.0144500000", \
                        "0.2660900000, 0.2804090000, 0.3154230000, 0.3951970000, 0.5595300000, 0.8587550000, 1.3623200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0177949000, 0.0209215000, 0.0291524000, 0.0507920000, 0.1076460000, 0.2572980000, 0.6510560000", \
                        "0.0178674000, 0.0209671000, 0.0291622000, 0.0507967000, 0.1076540000, 0.2573030000, 0.6510760000", \
                        "0.0203185000, 0.0230433000, 0.0305160000, 0.0511316000, 0.1076340000, 0.2572660000, 0.6510700000", \
                        "0.0292017000, 0.0320882000, 0.0394026000, 0.0577509000, 0.1096890000, 0.2573080000, 0.6510610000", \
                        "0.0480991000, 0.0516853000, 0.0604055000, 0.0806524000, 0.1285540000, 0.2624330000, 0.6510790000", \
                        "0.0856705000, 0.0903345000, 0.1016830000, 0.1273970000, 0.1825290000, 0.3072650000, 0.6609260000", \
                        "0.1594620000, 0.1656000000, 0.1808870000, 0.2157860000, 0.2880840000, 0.4338040000, 0.7584980000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0382735000, 0.0435213000, 0.0573669000, 0.0939362000, 0.1904070000, 0.4444910000, 1.1132200000", \
                        "0.0382716000, 0.0435199000, 0.0573674000, 0.0939409000, 0.1903970000, 0.4444740000, 1.1132300000", \
                        "0.0391958000, 0.0440838000, 0.0574025000, 0.0939387000, 0.1904270000, 0.4444800000, 1.1132300000", \
                        "0.0527494000, 0.0565731000, 0.0672030000, 0.0981949000, 0.1904070000, 0.4444830000, 1.1132300000", \
                        "0.0820257000, 0.0880203000, 0.1019670000, 0.1317390000, 0.2069880000, 0.4445500000, 1.1132300000", \
                        "0.1274330000, 0.1368930000, 0.1589500000, 0.2048380000, 0.2904330000, 0.4855010000, 1.1132400000", \
                        "0.1989900000, 0.2129260000, 0.2459830000, 0.3172170000, 0.4516630000, 0.6798210000, 1.1976500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
