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
            value : 0.0121273000;
            when : "!A&!EN";
        }
        leakage_power () {
            value : 0.0182234000;
            when : "!A&EN";
        }
        leakage_power () {
            value : 0.0268265000;
            when : "A&!EN";
        }
        leakage_power () {
            value : 10.5495000000;
            when : "A&EN";
        }
        area : 7.5072000000;
        cell_leakage_power : 2.6516693000;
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
            capacitance : 0.0056123188;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0056122313;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0056124063;
        }
        pin ("EN") {
            capacitance : 0.0053780594;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0053423937;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0054137250;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&EN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0006559632, -0.0016376454, -0.0042903816, -0.0114293520, -0.0304142080, -0.0805909472, -0.2128016832", \
                        "-0.0010171888, -0.0019747408, -0.0045542261, -0.0116267016, -0.0305074592, -0.0806442480, -0.2128615600", \
                        "-0.0014893680, -0.0024343040, -0.0049778624, -0.0119077472, -0.0306769182, -0.0807179504, -0.2128870304", \
                        "-0.0018636528, -0.0028356128, -0.0054172096, -0.0123294256, -0.0309991728, -0.0808770666, -0.2129544752", \
                        "-0.0018970272, -0.0029246208, -0.0056131440, -0.0126783056, -0.0313759440, -0.0811284115, -0.2130774512", \
                        "-0.0007818805, -0.0019073072, -0.0047430272, -0.0121765424, -0.0313402816, -0.0813293936, -0.2132329507", \
                        "0.0031876480, 0.0018849280, -0.0014107552, -0.0095683456, -0.0296595184, -0.0805832656, -0.2130178336");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0164260800, 0.0175594560, 0.0204632448, 0.0278734464, 0.0470206400, 0.0973517440, 0.2296819200", \
                        "0.0161080000, 0.0172602560, 0.0202254848, 0.0277068864, 0.0469020800, 0.0973517440, 0.2296995200", \
                        "0.0157451200, 0.0168853760, 0.0198426048, 0.0274161664, 0.0467072000, 0.0972861440, 0.2296915200", \
                        "0.0156270400, 0.0167133760, 0.0195838848, 0.0270812864, 0.0463713600, 0.0971213440, 0.2296243200", \
                        "0.0159443200, 0.0169740160, 0.0196922048, 0.0269593664, 0.0459520000, 0.0967293440, 0.2292211200", \
                        "0.0175276800, 0.0184906560, 0.0212080448, 0.0281944064, 0.0468848000, 0.0968541440, 0.2293139200", \
                        "0.0220390400, 0.0229258560, 0.0252067648, 0.0317384064, 0.0497182400, 0.0987613440, 0.2301571200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0005329950, -0.0015341790, -0.0042082640, -0.0113770368, -0.0303950384, -0.0805856720, -0.2128004352", \
                        "-0.0008235440, -0.0018104184, -0.0044294386, -0.0115206448, -0.0304737616, -0.0806296240, -0.2128555328", \
                        "-0.0012599760, -0.0022176496, -0.0047977376, -0.0118209709, -0.0306071318, -0.0806890480, -0.2128749424", \
                        "-0.0016899264, -0.0026582128, -0.0052431616, -0.0121785120, -0.0308907136, -0.0808251024, -0.2129316976", \
                        "-0.0018600208, -0.0028738304, -0.0055511072, -0.0125686816, -0.0312821792, -0.0810764134, -0.2130528496", \
                        "-0.0014149328, -0.0024885552, -0.0052856384, -0.0125232112, -0.0314474320, -0.0813399312, -0.2132213898", \
                        "0.0014818400, 0.0002731680, -0.0028586608, -0.0107584608, -0.0304446128, -0.0809732742, -0.2131643808");
                }
                related_pin : "EN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0208384000, 0.0219018560, 0.0246830848, 0.0319792064, 0.0510958400, 0.1013949440, 0.2337811200", \
                        "0.0203803200, 0.0214580160, 0.0242835648, 0.0316486464, 0.0508400000, 0.1011933440, 0.2336051200", \
                        "0.0200688000, 0.0211636160, 0.0240171648, 0.0314331264, 0.0506897600, 0.1011165440, 0.2335539200", \
                        "0.0199164800, 0.0209908160, 0.0238110848, 0.0312276864, 0.0504281600, 0.1010141440, 0.2334979200", \
                        "0.0201377600, 0.0211759360, 0.0239182848, 0.0311734464, 0.0501766400, 0.1006669440, 0.2332387200", \
                        "0.0216668800, 0.0226432960, 0.0252989248, 0.0322961664, 0.0511475200, 0.1010653440, 0.2334035200", \
                        "0.0259649600, 0.0268351360, 0.0292706048, 0.0359072064, 0.0540580800, 0.1031213440, 0.2344403200");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.2611400000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0433629000, 0.0474078000, 0.0578249000, 0.0845733000, 0.1541370000, 0.3366150000, 0.8166610000", \
                        "0.0469805000, 0.0511291000, 0.0617674000, 0.0888740000, 0.1586210000, 0.3412510000, 0.8213670000", \
                        "0.0570641000, 0.0612333000, 0.0720021000, 0.0994808000, 0.1697900000, 0.3525120000, 0.8328090000", \
                        "0.0797852000, 0.0851023000, 0.0975796000, 0.1253320000, 0.1960250000, 0.3792950000, 0.8595770000", \
                        "0.1128990000, 0.1210310000, 0.1400840000, 0.1804900000, 0.2581080000, 0.4415690000, 0.9219710000", \
                        "0.1601340000, 0.1723590000, 0.2011710000, 0.2626320000, 0.3798350000, 0.5871400000, 1.0671500000", \
                        "0.2282410000, 0.2463710000, 0.2891540000, 0.3810490000, 0.5583370000, 0.8710390000, 1.4048800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0412968000, 0.0454057000, 0.0558905000, 0.0826228000, 0.1517450000, 0.3328230000, 0.8089140000", \
                        "0.0451658000, 0.0493198000, 0.0599791000, 0.0870158000, 0.1563670000, 0.3375790000, 0.8136460000", \
                        "0.0559370000, 0.0600089000, 0.0705884000, 0.0977991000, 0.1676020000, 0.3488220000, 0.8250610000", \
                        "0.0779465000, 0.0835876000, 0.0966089000, 0.1242410000, 0.1940860000, 0.3757770000, 0.8518130000", \
                        "0.1056730000, 0.1146530000, 0.1354070000, 0.1782910000, 0.2570590000, 0.4385120000, 0.9145620000", \
                        "0.1367580000, 0.1503750000, 0.1824010000, 0.2500160000, 0.3751510000, 0.5856360000, 1.0609400000", \
                        "0.1668680000, 0.1864260000, 0.2329250000, 0.3338060000, 0.5285740000, 0.8620880000, 1.4016700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0345607000, 0.0397263000, 0.0532998000, 0.0890285000, 0.1829810000, 0.4302310000, 1.0810200000", \
                        "0.0345356000, 0.0397072000, 0.0533138000, 0.0890211000, 0.1829660000, 0.4301550000, 1.0811800000", \
                        "0.0348593000, 0.0397439000, 0.0532582000, 0.0890350000, 0.1829840000, 0.4302310000, 1.0811600000", \
                        "0.0470408000, 0.0507593000, 0.0609878000, 0.0915724000, 0.1829540000, 0.4301990000, 1.0811300000", \
                        "0.0723838000, 0.0779881000, 0.0913012000, 0.1210240000, 0.1948490000, 0.4302060000, 1.0811900000", \
                        "0.1189970000, 0.1269470000, 0.1458180000, 0.1864220000, 0.2680240000, 0.4605680000, 1.0812000000", \
                        "0.2039210000, 0.2156870000, 0.2432400000, 0.3021230000, 0.4165350000, 0.6310240000, 1.1431500000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0365115000, 0.0420993000, 0.0568120000, 0.0955622000, 0.1974940000, 0.4657810000, 1.1719900000", \
                        "0.0365204000, 0.0420946000, 0.0568157000, 0.0955426000, 0.1974580000, 0.4657930000, 1.1722300000", \
                        "0.0378915000, 0.0428816000, 0.0569386000, 0.0955643000, 0.1974340000, 0.4657420000, 1.1721600000", \
                        "0.0552918000, 0.0586537000, 0.0686142000, 0.1000760000, 0.1974570000, 0.4657820000, 1.1722400000", \
                        "0.0884703000, 0.0945203000, 0.1086040000, 0.1381210000, 0.2142440000, 0.4658160000, 1.1722500000", \
                        "0.1426250000, 0.1524100000, 0.1748910000, 0.2210730000, 0.3062250000, 0.5059270000, 1.1721900000", \
                        "0.2323850000, 0.2469480000, 0.2815290000, 0.3551900000, 0.4903660000, 0.7165990000, 1.2528700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0513826000, 0.0553561000, 0.0656429000, 0.0922362000, 0.1617280000, 0.3441530000, 0.8241520000", \
                        "0.0557618000, 0.0598363000, 0.0703261000, 0.0972218000, 0.1667800000, 0.3493380000, 0.8293900000", \
                        "0.0655532000, 0.0696950000, 0.0803685000, 0.1076570000, 0.1777980000, 0.3605100000, 0.8406900000", \
                        "0.0858446000, 0.0905922000, 0.1023390000, 0.1301120000, 0.2007530000, 0.3839360000, 0.8641260000", \
                        "0.1196330000, 0.1261820000, 0.1418510000, 0.1770380000, 0.2533790000, 0.4374870000, 0.9182510000", \
                        "0.1687950000, 0.1791890000, 0.2035890000, 0.2555640000, 0.3573570000, 0.5605110000, 1.0429100000", \
                        "0.2356440000, 0.2522620000, 0.2911150000, 0.3730950000, 0.5275190000, 0.8019460000, 1.3287600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0522430000, 0.0562456000, 0.0666169000, 0.0932920000, 0.1626350000, 0.3439890000, 0.8202020000", \
                        "0.0563540000, 0.0604044000, 0.0708688000, 0.0977252000, 0.1670750000, 0.3483900000, 0.8247660000", \
                        "0.0671829000, 0.0712576000, 0.0817929000, 0.1088300000, 0.1784320000, 0.3597700000, 0.8360710000", \
                        "0.0932239000, 0.0978251000, 0.1087300000, 0.1356310000, 0.2053240000, 0.3868160000, 0.8628380000", \
                        "0.1317660000, 0.1390520000, 0.1564610000, 0.1942940000, 0.2687720000, 0.4500010000, 0.9258410000", \
                        "0.1789590000, 0.1901710000, 0.2173840000, 0.2771920000, 0.3934450000, 0.5976800000, 1.0725800000", \
                        "0.2312570000, 0.2476780000, 0.2878140000, 0.3780980000, 0.5596030000, 0.8810970000, 1.4139500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0345684000, 0.0397339000, 0.0533180000, 0.0890394000, 0.1829440000, 0.4301380000, 1.0810200000", \
                        "0.0345770000, 0.0397364000, 0.0533173000, 0.0890396000, 0.1829580000, 0.4301640000, 1.0811000000", \
                        "0.0347071000, 0.0398185000, 0.0533326000, 0.0890391000, 0.1829710000, 0.4302300000, 1.0810000000", \
                        "0.0408225000, 0.0452123000, 0.0572142000, 0.0905310000, 0.1829670000, 0.4302310000, 1.0810300000", \
                        "0.0589672000, 0.0639905000, 0.0766286000, 0.1079190000, 0.1904800000, 0.4302440000, 1.0809400000", \
                        "0.0986938000, 0.1048720000, 0.1200080000, 0.1553030000, 0.2373090000, 0.4505110000, 1.0811200000", \
                        "0.1793030000, 0.1874230000, 0.2072500000, 0.2523530000, 0.3489950000, 0.5624340000, 1.1242300000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0468874000, 0.0524310000, 0.0670533000, 0.1056890000, 0.2076340000, 0.4760640000, 1.1829900000", \
                        "0.0468792000, 0.0524128000, 0.0670356000, 0.1056660000, 0.2076030000, 0.4761660000, 1.1829200000", \
                        "0.0469097000, 0.0524226000, 0.0670354000, 0.1056780000, 0.2076220000, 0.4761050000, 1.1829900000", \
                        "0.0585498000, 0.0627489000, 0.0744296000, 0.1083080000, 0.2076070000, 0.4761700000, 1.1828800000", \
                        "0.0929262000, 0.0987009000, 0.1121680000, 0.1411460000, 0.2215720000, 0.4761970000, 1.1828800000", \
                        "0.1494800000, 0.1585870000, 0.1800420000, 0.2247620000, 0.3090760000, 0.5134390000, 1.1829500000", \
                        "0.2381120000, 0.2527920000, 0.2872960000, 0.3600490000, 0.4937630000, 0.7193860000, 1.2611400000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
