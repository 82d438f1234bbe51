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
                        "0.0031876480, 0.0018849280, -0.0014107552, -0.0095683456, -0.0296595184, -0.0805832656, -0.2130177920");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0164260800, 0.0175594560, 0.0204632448, 0.0278734464, 0.0470206400, 0.0973517440, 0.2296803200", \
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
                        "0.0014818400, 0.0002731680, -0.0028586608, -0.0107584608, -0.0304446128, -0.0809732742, -0.2131643342");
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
                    values("0.0433448000, 0.0473831000, 0.0577907000, 0.0845743000, 0.1541570000, 0.3366670000, 0.8166560000", \
                        "0.0469743000, 0.0511194000, 0.0617485000, 0.0887867000, 0.1586100000, 0.3412670000, 0.8213960000", \
                        "0.0570651000, 0.0612324000, 0.0719993000, 0.0994578000, 0.1696320000, 0.3525660000, 0.8328290000", \
                        "0.0797752000, 0.0850925000, 0.0975669000, 0.1253200000, 0.1959730000, 0.3790490000, 0.8595990000", \
                        "0.1128820000, 0.1210280000, 0.1400710000, 0.1804600000, 0.2580820000, 0.4414680000, 0.9217600000", \
                        "0.1601040000, 0.1723580000, 0.2011370000, 0.2625620000, 0.3797630000, 0.5871080000, 1.0670600000", \
                        "0.2282490000, 0.2463210000, 0.2890910000, 0.3809480000, 0.5583180000, 0.8708500000, 1.4048700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0412922000, 0.0453860000, 0.0558550000, 0.0825955000, 0.1517800000, 0.3329120000, 0.8089340000", \
                        "0.0451618000, 0.0493164000, 0.0599559000, 0.0869379000, 0.1563560000, 0.3376850000, 0.8136830000", \
                        "0.0559308000, 0.0600128000, 0.0705819000, 0.0977926000, 0.1674460000, 0.3488050000, 0.8251030000", \
                        "0.0779378000, 0.0835815000, 0.0966075000, 0.1242620000, 0.1940360000, 0.3753930000, 0.8517610000", \
                        "0.1056550000, 0.1146490000, 0.1353920000, 0.1782710000, 0.2570380000, 0.4384660000, 0.9144810000", \
                        "0.1367490000, 0.1503840000, 0.1823790000, 0.2499670000, 0.3750750000, 0.5856420000, 1.0608400000", \
                        "0.1668870000, 0.1863950000, 0.2328690000, 0.3337600000, 0.5284610000, 0.8619180000, 1.4016700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0345809000, 0.0397448000, 0.0533557000, 0.0890311000, 0.1830320000, 0.4305170000, 1.0809900000", \
                        "0.0345673000, 0.0397369000, 0.0533388000, 0.0890926000, 0.1830930000, 0.4303770000, 1.0813200000", \
                        "0.0348553000, 0.0397753000, 0.0532791000, 0.0890942000, 0.1830980000, 0.4304010000, 1.0812400000", \
                        "0.0470692000, 0.0508243000, 0.0610164000, 0.0916682000, 0.1829770000, 0.4305030000, 1.0813000000", \
                        "0.0725386000, 0.0780883000, 0.0914348000, 0.1211270000, 0.1950830000, 0.4303140000, 1.0812800000", \
                        "0.1191120000, 0.1271110000, 0.1459690000, 0.1866150000, 0.2682410000, 0.4610480000, 1.0811900000", \
                        "0.2041520000, 0.2158590000, 0.2434500000, 0.3022010000, 0.4173640000, 0.6313770000, 1.1433000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0365298000, 0.0421216000, 0.0568386000, 0.0955407000, 0.1976010000, 0.4657930000, 1.1721600000", \
                        "0.0365296000, 0.0421203000, 0.0568071000, 0.0956213000, 0.1974950000, 0.4657460000, 1.1721700000", \
                        "0.0379329000, 0.0429213000, 0.0569597000, 0.0956135000, 0.1976060000, 0.4659890000, 1.1719400000", \
                        "0.0553337000, 0.0586938000, 0.0686236000, 0.1002080000, 0.1976260000, 0.4660570000, 1.1723100000", \
                        "0.0885606000, 0.0947013000, 0.1087560000, 0.1382200000, 0.2144800000, 0.4659260000, 1.1722600000", \
                        "0.1428530000, 0.1526230000, 0.1752020000, 0.2214620000, 0.3067400000, 0.5067800000, 1.1723700000", \
                        "0.2326050000, 0.2471260000, 0.2818550000, 0.3553980000, 0.4911180000, 0.7173810000, 1.2528700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0513660000, 0.0553321000, 0.0655888000, 0.0922296000, 0.1617470000, 0.3441850000, 0.8241550000", \
                        "0.0557582000, 0.0598243000, 0.0702995000, 0.0971278000, 0.1667970000, 0.3493860000, 0.8294360000", \
                        "0.0655568000, 0.0696988000, 0.0803711000, 0.1076440000, 0.1776980000, 0.3605620000, 0.8406870000", \
                        "0.0858431000, 0.0905965000, 0.1023380000, 0.1301170000, 0.2006850000, 0.3836810000, 0.8641190000", \
                        "0.1196250000, 0.1261750000, 0.1418440000, 0.1770370000, 0.2533810000, 0.4374990000, 0.9180360000", \
                        "0.1687880000, 0.1791720000, 0.2035730000, 0.2555430000, 0.3573330000, 0.5605370000, 1.0429800000", \
                        "0.2356240000, 0.2522480000, 0.2910680000, 0.3730650000, 0.5274660000, 0.8018910000, 1.3287800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0522069000, 0.0562002000, 0.0665127000, 0.0932858000, 0.1626390000, 0.3440350000, 0.8202780000", \
                        "0.0563238000, 0.0603777000, 0.0708344000, 0.0976224000, 0.1671120000, 0.3485100000, 0.8247120000", \
                        "0.0671752000, 0.0712440000, 0.0817735000, 0.1087820000, 0.1782520000, 0.3598340000, 0.8361420000", \
                        "0.0931991000, 0.0977973000, 0.1087270000, 0.1356170000, 0.2052710000, 0.3864350000, 0.8627690000", \
                        "0.1317860000, 0.1389860000, 0.1564630000, 0.1943020000, 0.2687450000, 0.4499160000, 0.9258070000", \
                        "0.1788970000, 0.1901510000, 0.2172520000, 0.2771090000, 0.3934450000, 0.5976150000, 1.0725500000", \
                        "0.2311280000, 0.2476220000, 0.2877470000, 0.3779950000, 0.5595460000, 0.8810070000, 1.4139500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0345977000, 0.0397535000, 0.0533574000, 0.0890785000, 0.1831200000, 0.4302940000, 1.0811500000", \
                        "0.0346018000, 0.0397489000, 0.0533324000, 0.0891108000, 0.1830630000, 0.4302210000, 1.0812800000", \
                        "0.0347375000, 0.0398236000, 0.0533708000, 0.0890551000, 0.1831160000, 0.4305000000, 1.0811300000", \
                        "0.0408611000, 0.0452652000, 0.0572496000, 0.0906339000, 0.1830820000, 0.4305070000, 1.0810600000", \
                        "0.0589700000, 0.0640356000, 0.0767021000, 0.1080290000, 0.1907030000, 0.4304440000, 1.0813500000", \
                        "0.0987801000, 0.1049680000, 0.1201170000, 0.1555080000, 0.2376370000, 0.4510730000, 1.0813300000", \
                        "0.1793790000, 0.1875790000, 0.2075480000, 0.2527110000, 0.3495180000, 0.5629390000, 1.1240900000");
                }
                related_pin : "EN";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0469152000, 0.0524289000, 0.0671029000, 0.1057600000, 0.2077650000, 0.4763520000, 1.1827600000", \
                        "0.0469235000, 0.0524394000, 0.0670766000, 0.1057490000, 0.2076510000, 0.4761920000, 1.1830300000", \
                        "0.0469239000, 0.0524621000, 0.0670360000, 0.1057080000, 0.2076290000, 0.4764360000, 1.1827200000", \
                        "0.0586015000, 0.0628338000, 0.0744974000, 0.1083390000, 0.2077580000, 0.4764430000, 1.1830600000", \
                        "0.0931203000, 0.0988151000, 0.1123830000, 0.1413070000, 0.2217280000, 0.4761450000, 1.1828500000", \
                        "0.1497830000, 0.1588810000, 0.1803210000, 0.2249180000, 0.3095670000, 0.5136700000, 1.1831000000", \
                        "0.2385500000, 0.2529620000, 0.2875370000, 0.3602890000, 0.4945780000, 0.7198810000, 1.2611400000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
