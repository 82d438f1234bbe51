/* fe_tdcbin_1 at ss_100C_1v60: ngspice on the R+C extracted layout (fetsize::char).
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
 * Outputs Z, Q: each group is timed with its side inputs held as its when states,
 * the output timed loaded, the other output(s) unloaded. Internal energy is the whole cell's
 * supply energy, so an edge that switches two outputs counts in the groups of both.
 * Sequential: ff (IQ, IQN) takes next_state !D at each rising CLK; Z = !D, Q = IQ.
 * The element inverts and the flop samples its output: Q = !D as sampled.
 * Each operating point holds the state: the storage nodes of both latches tied to their
 * levels by switches (1 ohm on, 1e15 ohm off; the master's only while CLK is high), opened
 * before an edge that must move them. CLK->Q (rising_edge, non_unate as the kit writes it):
 * CLK rises with the data set long before so that Q rises, and so that it falls. Its
 * internal_power is that edge's energy less C_load VDD^2 / 2 less CLK's own rise_power at the
 * same transition (a power tool adds the clock pin's to the arc's, as with the kit's flops).
 * Setup, hold and minimum pulse width: bisection, 11 steps per entry, the answer the
 * passing end of the last interval.
 * Constraint trials are preconditioned by one clock cycle, as a flop in use: CLK high and
 * then low 0.4 ns each (edges of transition 0.01 ns), the switches opened before it,
 * the data at the level of the state it keeps (a hold trial's and a pulse's then moved, CLK
 * still high, to the level the trial starts from). The trials so preconditioned and the
 * wait (ns) from the cycle to their own stimulus:
 * setup_rising 0, hold_rising 0.3, min_pulse_width high 1, min_pulse_width low 0.
 * The CLK->Q reference needs none: with the data set long before, a cycle moves it by at
 * most 0.5 ps.
 * Pass: Q ends at the value the edge must give (within
 * 10 % of its rail, 0.3 ns past the limit) and its 50 % crossing comes at most
 * 10 % later after CLK's 50 % than the CLK->Q of the table at the same CLK transition
 * (violation_delay_degrade_pct), every output loaded with 0.0034665900 pF. Times 50 % to 50 %.
 * setup_rising / hold_rising: index_1 CLK's transition, index_2 the data's; rise_constraint
 * the data rising. min_pulse_width: rise_constraint CLK high, fall_constraint CLK low, the
 * larger over Q rising and falling; a pulse narrower than its own ramp (transition / 0.6)
 * does not reach the rail, so a pulse that passes there gives the ramp.
 * Input pin power: CLK's edges with the data steady (Q does not move), the mean over the data
 * levels; CLK's capacitance from the same edges. D (when CLK): its edge with CLK
 * high less the same edge with CLK low, outputs at 0.0005000000 pF: the arcs from it are
 * measured with CLK low, so this is what CLK high changes (the master closed).
 * Leakage: the states of the inputs and of the stored state (as Q shows it).
 */
library ("fe_tdcbin_1__ss_100C_1v60") {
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
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_4_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4");
    }
    lu_table_template ("vio_4_4_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4");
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

    cell ("fe_tdcbin_1") {
        leakage_power () {
            value : 1.0143800000;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.6027320000;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 0.9838100000;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 0.4947760000;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 2.3279000000;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 2.2983800000;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 2.4348600000;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 2.3281200000;
            when : "D&CLK&Q";
        }
        area : 27.5264000000;
        cell_leakage_power : 1.5606197500;
        ff ("IQ","IQN") {
            clocked_on : "CLK";
            next_state : "!D";
        }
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
        pin ("D") {
            capacitance : 0.0028061531;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028064500;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0089341120, -0.0089968480, -0.0090304960, -0.0089729760, -0.0086098880, -0.0085974720, -0.0084076160");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0109270915, -0.0109505626, -0.0110033632, -0.0110107248, -0.0109728880, -0.0107569922, -0.0103371008");
                }
                when : "CLK";
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028058562;
            timing () {
                fall_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    index_2("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("0.1805338542, 0.1966289270, 0.2238802002, 0.6321370443", \
                        "0.1598166162, 0.1757706903, 0.2029949771, 0.6116202929", \
                        "0.1281095703, 0.1441763761, 0.1710801465, 0.5793975065", \
                        "-0.1869954427, -0.1702384320, -0.1438909163, 0.2479492188");
                }
                related_pin : "CLK";
                rise_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    index_2("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("0.2188151042, 0.2363862227, 0.2649247559, 0.5920979818", \
                        "0.1966289270, 0.2141637594, 0.2425956194, 0.5690353950", \
                        "0.1598506934, 0.1779533945, 0.2062137240, 0.5336420345", \
                        "-0.0768880208, -0.0595176975, -0.0312620622, 0.2882812500");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    index_2("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("-0.0460937500, -0.0621412849, -0.0892540576, -0.3418538411", \
                        "-0.0287647898, -0.0448135091, -0.0713810779, -0.3305599670", \
                        "-0.0033341211, -0.0189684631, -0.0458768522, -0.3207031071", \
                        "0.2770833333, 0.2605184154, 0.2354018604, -0.1125488281");
                }
                related_pin : "CLK";
                rise_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    index_2("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("-0.0875651042, -0.1053343962, -0.1335821777, -0.4319417318", \
                        "-0.0709762395, -0.0889918353, -0.1168053440, -0.4140263668", \
                        "-0.0509458057, -0.0684692660, -0.0969802376, -0.3963756185", \
                        "0.1185953776, 0.1021025954, 0.0734978825, -0.2364257813");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("CLK") {
            capacitance : 0.0019444172;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0019442562;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0155736240, 0.0155338320, 0.0154655040, 0.0153766880, 0.0152919440, 0.0153457280, 0.0157563280");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0109588400, 0.0109390960, 0.0108925280, 0.0108153680, 0.0106921440, 0.0107032000, 0.0111291360");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019445781;
            timing () {
                fall_constraint ("constraint_4_0_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("0.3545572917, 0.3488087396, 0.3427952083, 2.5000000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_4_0_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("0.3125651042, 0.3131642083, 0.3178928646, 2.5000000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("Z") {
            direction : "output";
            function : "!D";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0103189920, 0.0092916320, 0.0065454688, -0.0007142816, -0.0198592320, -0.0700464160, -0.2019591520", \
                        "0.0102225600, 0.0092067040, 0.0064867808, -0.0007481056, -0.0198737600, -0.0700517440, -0.2019480960", \
                        "0.0101068000, 0.0090941440, 0.0063933728, -0.0008078016, -0.0198578080, -0.0700580800, -0.2019518560", \
                        "0.0099653920, 0.0089513760, 0.0062662688, -0.0009033376, -0.0199108640, -0.0700679840, -0.2019625920", \
                        "0.0098725280, 0.0088347680, 0.0061136448, -0.0010430816, -0.0200034240, -0.0701131200, -0.2019792160", \
                        "0.0101018880, 0.0090297760, 0.0062481888, -0.0010156896, -0.0200594240, -0.0701189920, -0.2019951200", \
                        "0.0112854240, 0.0101648000, 0.0072219008, -0.0003005056, -0.0196332480, -0.0699058400, -0.2019069600");
                }
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0173504000, 0.0184221760, 0.0211960448, 0.0284694464, 0.0475638400, 0.0979981440, 0.2308675200", \
                        "0.0172150400, 0.0182879360, 0.0210955648, 0.0284236864, 0.0475336000, 0.0979965440, 0.2311235200", \
                        "0.0170739200, 0.0181477760, 0.0209555648, 0.0283132864, 0.0474659200, 0.0979677440, 0.2311139200", \
                        "0.0169363200, 0.0180060160, 0.0207976448, 0.0281686464, 0.0473497600, 0.0979149440, 0.2310915200", \
                        "0.0169555200, 0.0179781760, 0.0207160448, 0.0279243264, 0.0471236800, 0.0977133440, 0.2309315200", \
                        "0.0173598400, 0.0183946560, 0.0210878848, 0.0282512064, 0.0472161600, 0.0977229440, 0.2309443200", \
                        "0.0188075200, 0.0197815360, 0.0223854848, 0.0293654464, 0.0480900800, 0.0981181440, 0.2310819200");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 2.9442900000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0310831000, 0.0365465000, 0.0502631000, 0.0845019000, 0.1704630000, 0.3904730000, 0.9640280000", \
                        "0.0363136000, 0.0418078000, 0.0556114000, 0.0898057000, 0.1758190000, 0.3959010000, 0.9694490000", \
                        "0.0495063000, 0.0547553000, 0.0683190000, 0.1025370000, 0.1882710000, 0.4083980000, 0.9819640000", \
                        "0.0763940000, 0.0833860000, 0.0987414000, 0.1322030000, 0.2178560000, 0.4372400000, 1.0109600000", \
                        "0.1173920000, 0.1279570000, 0.1515020000, 0.1980810000, 0.2862380000, 0.5057550000, 1.0788600000", \
                        "0.1772630000, 0.1932600000, 0.2293370000, 0.3019020000, 0.4324450000, 0.6635490000, 1.2364400000", \
                        "0.2596020000, 0.2838520000, 0.3391390000, 0.4519370000, 0.6574120000, 1.0015600000, 1.6001700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0741065000, 0.0849294000, 0.1119880000, 0.1797000000, 0.3524070000, 0.8019900000, 1.9811100000", \
                        "0.0783839000, 0.0892346000, 0.1164220000, 0.1843510000, 0.3574660000, 0.8071660000, 1.9863800000", \
                        "0.0896617000, 0.1004900000, 0.1277200000, 0.1956220000, 0.3690570000, 0.8189830000, 1.9982200000", \
                        "0.1178050000, 0.1282560000, 0.1552020000, 0.2232770000, 0.3964100000, 0.8466080000, 2.0260500000", \
                        "0.1769680000, 0.1904800000, 0.2212420000, 0.2886990000, 0.4617710000, 0.9116900000, 2.0915900000", \
                        "0.2599940000, 0.2811660000, 0.3295910000, 0.4288870000, 0.6147830000, 1.0638200000, 2.2435300000", \
                        "0.3687230000, 0.4008730000, 0.4758300000, 0.6327240000, 0.9222460000, 1.4182600000, 2.5949900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0340194000, 0.0412617000, 0.0598727000, 0.1070630000, 0.2265310000, 0.5240960000, 1.3024200000", \
                        "0.0340084000, 0.0412967000, 0.0599034000, 0.1070770000, 0.2265080000, 0.5241900000, 1.3026800000", \
                        "0.0355042000, 0.0419344000, 0.0595970000, 0.1069310000, 0.2264560000, 0.5239730000, 1.3023600000", \
                        "0.0500718000, 0.0541878000, 0.0675063000, 0.1085100000, 0.2262940000, 0.5241470000, 1.3024000000", \
                        "0.0823301000, 0.0883074000, 0.1028480000, 0.1349680000, 0.2334010000, 0.5240240000, 1.3027100000", \
                        "0.1450070000, 0.1528120000, 0.1724940000, 0.2157750000, 0.3011840000, 0.5412330000, 1.3026800000", \
                        "0.2682780000, 0.2777190000, 0.3027320000, 0.3613730000, 0.4786140000, 0.6989220000, 1.3346700000");
                }
                related_pin : "D";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0881782000, 0.1028740000, 0.1421110000, 0.2456820000, 0.5097690000, 1.1845700000, 2.9441900000", \
                        "0.0880648000, 0.1028300000, 0.1419300000, 0.2456980000, 0.5099140000, 1.1845500000, 2.9442400000", \
                        "0.0874515000, 0.1024310000, 0.1419120000, 0.2457350000, 0.5100690000, 1.1845500000, 2.9442700000", \
                        "0.0896262000, 0.1033690000, 0.1413030000, 0.2455940000, 0.5098740000, 1.1845700000, 2.9442900000", \
                        "0.1238910000, 0.1336360000, 0.1635650000, 0.2534290000, 0.5100460000, 1.1845300000, 2.9442200000", \
                        "0.2024780000, 0.2185700000, 0.2550390000, 0.3299390000, 0.5400120000, 1.1845900000, 2.9442300000", \
                        "0.3417690000, 0.3653060000, 0.4199450000, 0.5311120000, 0.7331320000, 1.2566300000, 2.9441500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0118397200, 0.0107844560, 0.0080268048, 0.0007685264, -0.0183348400, -0.0685506160, -0.2008084400", \
                        "0.0116268240, 0.0106522000, 0.0079822288, 0.0007559504, -0.0183272560, -0.0685483120, -0.2007846960", \
                        "0.0116263520, 0.0106530080, 0.0079819168, 0.0007484384, -0.0183272480, -0.0685479840, -0.2007870880", \
                        "0.0116068720, 0.0106303280, 0.0079573168, 0.0007289584, -0.0183544080, -0.0685725840, -0.2008097680", \
                        "0.0115769760, 0.0105860320, 0.0079034208, 0.0006747424, -0.0184063840, -0.0686244000, -0.2008606240", \
                        "0.0115382400, 0.0105304960, 0.0078189248, 0.0005878464, -0.0184900800, -0.0687053760, -0.2009414400", \
                        "0.0116468640, 0.0106085600, 0.0078704288, 0.0006302304, -0.0184459360, -0.0686620320, -0.2008968160");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0126394000, 0.0137034960, 0.0164861648, 0.0237819664, 0.0429589200, 0.0933289040, 0.2249342800", \
                        "0.0125943440, 0.0136640400, 0.0164566288, 0.0237756304, 0.0430162640, 0.0933966480, 0.2257908240", \
                        "0.0125935520, 0.0136627680, 0.0164575968, 0.0237732384, 0.0430135520, 0.0933952160, 0.2257877920", \
                        "0.0125883120, 0.0136588080, 0.0164528368, 0.0237689584, 0.0430099120, 0.0933907760, 0.2257833520", \
                        "0.0126164960, 0.0136858720, 0.0164797408, 0.0237957024, 0.0430345760, 0.0934132000, 0.2258105760", \
                        "0.0126832000, 0.0137520960, 0.0165453248, 0.0238603264, 0.0430937600, 0.0934741440, 0.2258715200", \
                        "0.0128211040, 0.0138900000, 0.0166795488, 0.0240022304, 0.0432129440, 0.0935906080, 0.2259895840");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 4.9692500000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.3922010000, 0.4149160000, 0.4623160000, 0.5536450000, 0.7292900000, 1.1107100000, 2.0610800000", \
                        "0.3977650000, 0.4204170000, 0.4677950000, 0.5591270000, 0.7348780000, 1.1163400000, 2.0666600000", \
                        "0.4107760000, 0.4334500000, 0.4807800000, 0.5719010000, 0.7477360000, 1.1291600000, 2.0795300000", \
                        "0.4402710000, 0.4629850000, 0.5103880000, 0.6017100000, 0.7771330000, 1.1584800000, 2.1088500000", \
                        "0.5041010000, 0.5268100000, 0.5742210000, 0.6656100000, 0.8411710000, 1.2222000000, 2.1726200000", \
                        "0.6123900000, 0.6350900000, 0.6825040000, 0.7739140000, 0.9498290000, 1.3306000000, 2.2809800000", \
                        "0.7790710000, 0.8017200000, 0.8491060000, 0.9405130000, 1.1164200000, 1.4983100000, 2.4487200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.4024420000, 0.4262100000, 0.4799500000, 0.6035220000, 0.9051550000, 1.6893600000, 3.7517200000", \
                        "0.4079680000, 0.4317240000, 0.4854560000, 0.6090340000, 0.9106550000, 1.6950400000, 3.7572800000", \
                        "0.4209790000, 0.4447120000, 0.4983330000, 0.6219360000, 0.9235000000, 1.7077200000, 3.7701700000", \
                        "0.4510030000, 0.4747730000, 0.5284770000, 0.6518260000, 0.9529940000, 1.7373300000, 3.7996500000", \
                        "0.5160170000, 0.5397900000, 0.5935200000, 0.7171310000, 1.0182800000, 1.8028700000, 3.8652000000", \
                        "0.6254660000, 0.6492480000, 0.7029850000, 0.8265820000, 1.1283000000, 1.9127600000, 3.9751400000", \
                        "0.7931220000, 0.8169170000, 0.8706750000, 0.9943210000, 1.2966900000, 2.0809900000, 4.1434800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0808332000, 0.0972552000, 0.1331280000, 0.2071850000, 0.3768340000, 0.8300320000, 2.0856600000", \
                        "0.0808690000, 0.0972679000, 0.1331340000, 0.2071290000, 0.3772000000, 0.8304750000, 2.0855700000", \
                        "0.0808490000, 0.0972653000, 0.1330770000, 0.2070490000, 0.3772060000, 0.8302780000, 2.0855600000", \
                        "0.0808943000, 0.0972479000, 0.1331080000, 0.2071060000, 0.3769720000, 0.8301290000, 2.0856100000", \
                        "0.0809127000, 0.0972537000, 0.1331420000, 0.2070930000, 0.3769990000, 0.8301430000, 2.0855200000", \
                        "0.0808370000, 0.0971647000, 0.1330300000, 0.2070400000, 0.3771180000, 0.8301420000, 2.0857200000", \
                        "0.0806893000, 0.0970302000, 0.1329220000, 0.2069640000, 0.3769470000, 0.8304910000, 2.0855600000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0806488000, 0.1043260000, 0.1650530000, 0.3236900000, 0.7547390000, 1.9127700000, 4.9691500000", \
                        "0.0806463000, 0.1043290000, 0.1649380000, 0.3238130000, 0.7548660000, 1.9127300000, 4.9691900000", \
                        "0.0806951000, 0.1043050000, 0.1650030000, 0.3237050000, 0.7549050000, 1.9127800000, 4.9692500000", \
                        "0.0806410000, 0.1042420000, 0.1650600000, 0.3236830000, 0.7543350000, 1.9126900000, 4.9691700000", \
                        "0.0806437000, 0.1042400000, 0.1650840000, 0.3237270000, 0.7547790000, 1.9128500000, 4.9691200000", \
                        "0.0806396000, 0.1042440000, 0.1651020000, 0.3236590000, 0.7547880000, 1.9128200000, 4.9691700000", \
                        "0.0806240000, 0.1042570000, 0.1649950000, 0.3237350000, 0.7545310000, 1.9127500000, 4.9691100000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
