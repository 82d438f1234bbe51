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
                    values("0.1809895833, 0.1966289270, 0.2238802002, 0.6321370443", \
                        "0.1598166162, 0.1757706903, 0.2029949771, 0.6116202929", \
                        "0.1281095703, 0.1441763761, 0.1717189388, 0.5793975065", \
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
                        "-0.0287647898, -0.0448135091, -0.0719634403, -0.3305599670", \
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
                        "0.0102225600, 0.0092067040, 0.0064867808, -0.0007481056, -0.0198737600, -0.0700517440, -0.2019481120", \
                        "0.0101068000, 0.0090941440, 0.0063933728, -0.0008078016, -0.0198578080, -0.0700580800, -0.2019519840", \
                        "0.0099653920, 0.0089513760, 0.0062662688, -0.0009033376, -0.0199108640, -0.0700679840, -0.2019625920", \
                        "0.0098725280, 0.0088347680, 0.0061136448, -0.0010430816, -0.0200034240, -0.0701131200, -0.2019792640", \
                        "0.0101018880, 0.0090297760, 0.0062481888, -0.0010156896, -0.0200594240, -0.0701189920, -0.2019951840", \
                        "0.0112854240, 0.0101648000, 0.0072219008, -0.0003005056, -0.0196332480, -0.0699058400, -0.2019069600");
                }
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0173504000, 0.0184221760, 0.0211960448, 0.0284694464, 0.0475638400, 0.0979981440, 0.2308691200", \
                        "0.0172150400, 0.0182879360, 0.0210955648, 0.0284236864, 0.0475336000, 0.0979965440, 0.2311235200", \
                        "0.0170739200, 0.0181477760, 0.0209555648, 0.0283132864, 0.0474659200, 0.0979677440, 0.2311139200", \
                        "0.0169363200, 0.0180060160, 0.0207976448, 0.0281686464, 0.0473497600, 0.0979149440, 0.2310915200", \
                        "0.0169555200, 0.0179781760, 0.0207160448, 0.0279243264, 0.0471236800, 0.0977133440, 0.2309315200", \
                        "0.0173598400, 0.0183946560, 0.0210878848, 0.0282512064, 0.0472161600, 0.0977229440, 0.2309443200", \
                        "0.0188075200, 0.0197815360, 0.0223854848, 0.0293654464, 0.0480900800, 0.0981181440, 0.2310835200");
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
                    values("0.0311018000, 0.0365821000, 0.0503260000, 0.0844963000, 0.1704360000, 0.3904270000, 0.9640280000", \
                        "0.0363220000, 0.0418206000, 0.0556450000, 0.0899365000, 0.1757880000, 0.3958450000, 0.9694490000", \
                        "0.0495116000, 0.0547562000, 0.0683330000, 0.1025940000, 0.1885020000, 0.4083240000, 0.9819640000", \
                        "0.0764083000, 0.0833871000, 0.0987506000, 0.1322180000, 0.2179560000, 0.4378050000, 1.0109600000", \
                        "0.1174280000, 0.1279980000, 0.1515050000, 0.1981210000, 0.2862640000, 0.5059950000, 1.0788600000", \
                        "0.1773290000, 0.1933260000, 0.2294330000, 0.3019610000, 0.4325430000, 0.6636150000, 1.2364400000", \
                        "0.2597400000, 0.2839730000, 0.3392240000, 0.4520680000, 0.6575630000, 1.0018100000, 1.6001700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0741011000, 0.0849240000, 0.1119750000, 0.1796470000, 0.3523600000, 0.8019110000, 1.9811100000", \
                        "0.0784633000, 0.0893170000, 0.1165150000, 0.1843380000, 0.3573580000, 0.8071480000, 1.9863800000", \
                        "0.0896954000, 0.1005370000, 0.1278100000, 0.1959000000, 0.3689110000, 0.8189700000, 1.9982200000", \
                        "0.1178030000, 0.1282610000, 0.1552210000, 0.2233460000, 0.3967630000, 0.8465520000, 2.0260500000", \
                        "0.1769900000, 0.1904960000, 0.2212610000, 0.2886900000, 0.4618310000, 0.9118120000, 2.0915900000", \
                        "0.2601210000, 0.2812380000, 0.3296900000, 0.4290040000, 0.6147410000, 1.0639000000, 2.2435300000", \
                        "0.3689270000, 0.4010200000, 0.4759350000, 0.6328970000, 0.9222520000, 1.4182600000, 2.5949900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0340271000, 0.0412606000, 0.0598417000, 0.1069530000, 0.2264730000, 0.5237370000, 1.3024200000", \
                        "0.0339939000, 0.0412870000, 0.0598983000, 0.1069970000, 0.2264900000, 0.5238650000, 1.3026800000", \
                        "0.0354683000, 0.0419130000, 0.0595441000, 0.1068330000, 0.2264440000, 0.5237670000, 1.3023600000", \
                        "0.0500278000, 0.0540889000, 0.0674429000, 0.1083270000, 0.2262420000, 0.5238470000, 1.3024000000", \
                        "0.0822820000, 0.0882719000, 0.1027110000, 0.1347090000, 0.2331370000, 0.5237100000, 1.3027100000", \
                        "0.1448480000, 0.1526430000, 0.1721410000, 0.2154160000, 0.3009210000, 0.5409640000, 1.3026800000", \
                        "0.2683830000, 0.2779780000, 0.3027700000, 0.3611980000, 0.4784530000, 0.6979620000, 1.3346700000");
                }
                related_pin : "D";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0881110000, 0.1027710000, 0.1419960000, 0.2456230000, 0.5098640000, 1.1845400000, 2.9441900000", \
                        "0.0880220000, 0.1027280000, 0.1419780000, 0.2455580000, 0.5098650000, 1.1845400000, 2.9442400000", \
                        "0.0873673000, 0.1023530000, 0.1418120000, 0.2456180000, 0.5098540000, 1.1845400000, 2.9442700000", \
                        "0.0894818000, 0.1032240000, 0.1412340000, 0.2454450000, 0.5098590000, 1.1845600000, 2.9442900000", \
                        "0.1237640000, 0.1333900000, 0.1636450000, 0.2532880000, 0.5097410000, 1.1845400000, 2.9442200000", \
                        "0.2023800000, 0.2183910000, 0.2546170000, 0.3294530000, 0.5400750000, 1.1845600000, 2.9442300000", \
                        "0.3414760000, 0.3648870000, 0.4194700000, 0.5305770000, 0.7326960000, 1.2566300000, 2.9441500000");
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
                    values("0.0118397200, 0.0107844560, 0.0080268048, 0.0007685264, -0.0183348400, -0.0685506160, -0.2008081200", \
                        "0.0116268240, 0.0106522000, 0.0079822288, 0.0007559504, -0.0183272560, -0.0685483120, -0.2007850160", \
                        "0.0116263520, 0.0106530080, 0.0079819168, 0.0007484384, -0.0183272480, -0.0685462240, -0.2007870880", \
                        "0.0116068720, 0.0106303280, 0.0079573168, 0.0007289584, -0.0183544080, -0.0685725840, -0.2008100880", \
                        "0.0115769760, 0.0105860320, 0.0079034208, 0.0006747424, -0.0184063840, -0.0686236000, -0.2008611040", \
                        "0.0115382400, 0.0105304960, 0.0078189248, 0.0005878464, -0.0184900800, -0.0687068160, -0.2009414400", \
                        "0.0116468640, 0.0106085600, 0.0078704288, 0.0006302304, -0.0184459360, -0.0686620320, -0.2008968160");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0126394000, 0.0137034960, 0.0164861648, 0.0237819664, 0.0429589200, 0.0933305040, 0.2249342800", \
                        "0.0125943440, 0.0136640400, 0.0164566288, 0.0237756304, 0.0430162640, 0.0933966480, 0.2257908240", \
                        "0.0125935520, 0.0136627680, 0.0164575968, 0.0237732384, 0.0430135520, 0.0933968160, 0.2257877920", \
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
                    values("0.3921900000, 0.4149010000, 0.4623130000, 0.5536640000, 0.7293960000, 1.1106400000, 2.0610800000", \
                        "0.3978570000, 0.4205480000, 0.4678850000, 0.5591440000, 0.7348780000, 1.1162000000, 2.0666600000", \
                        "0.4108090000, 0.4335040000, 0.4808800000, 0.5721510000, 0.7476230000, 1.1291000000, 2.0795300000", \
                        "0.4402800000, 0.4629840000, 0.5103790000, 0.6017370000, 0.7774590000, 1.1583900000, 2.1088500000", \
                        "0.5041070000, 0.5268140000, 0.5742300000, 0.6656080000, 0.8414160000, 1.2223400000, 2.1726200000", \
                        "0.6123910000, 0.6350920000, 0.6825000000, 0.7738900000, 0.9496860000, 1.3310500000, 2.2809800000", \
                        "0.7790600000, 0.8017250000, 0.8491120000, 0.9405000000, 1.1163300000, 1.4978500000, 2.4487200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.4024170000, 0.4261770000, 0.4798590000, 0.6033230000, 0.9049620000, 1.6893600000, 3.7517200000", \
                        "0.4080370000, 0.4317600000, 0.4853400000, 0.6088330000, 0.9105720000, 1.6950400000, 3.7572800000", \
                        "0.4209970000, 0.4447400000, 0.4983750000, 0.6216060000, 0.9232700000, 1.7077200000, 3.7701700000", \
                        "0.4509890000, 0.4747430000, 0.5284240000, 0.6518310000, 0.9529230000, 1.7373300000, 3.7996500000", \
                        "0.5159980000, 0.5397550000, 0.5934470000, 0.7168670000, 1.0184600000, 1.8028700000, 3.8652000000", \
                        "0.6254460000, 0.6492090000, 0.7029120000, 0.8263230000, 1.1281400000, 1.9127600000, 3.9751400000", \
                        "0.7931030000, 0.8168760000, 0.8705970000, 0.9940290000, 1.2958100000, 2.0809900000, 4.1434800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0807822000, 0.0971437000, 0.1329510000, 0.2068420000, 0.3768140000, 0.8297470000, 2.0856600000", \
                        "0.0807940000, 0.0971561000, 0.1329580000, 0.2068210000, 0.3768260000, 0.8299380000, 2.0855700000", \
                        "0.0807916000, 0.0971516000, 0.1329560000, 0.2068430000, 0.3768210000, 0.8299700000, 2.0855600000", \
                        "0.0808010000, 0.0971591000, 0.1329230000, 0.2068860000, 0.3768020000, 0.8299730000, 2.0856100000", \
                        "0.0808194000, 0.0971713000, 0.1329660000, 0.2068470000, 0.3767650000, 0.8300070000, 2.0855200000", \
                        "0.0807708000, 0.0971241000, 0.1328970000, 0.2067980000, 0.3766750000, 0.8296850000, 2.0857200000", \
                        "0.0805871000, 0.0969705000, 0.1327610000, 0.2067210000, 0.3767050000, 0.8298710000, 2.0855600000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0805793000, 0.1041910000, 0.1649480000, 0.3235270000, 0.7543300000, 1.9127700000, 4.9691500000", \
                        "0.0805659000, 0.1041910000, 0.1649400000, 0.3235790000, 0.7544670000, 1.9127300000, 4.9691900000", \
                        "0.0805670000, 0.1041950000, 0.1649010000, 0.3235110000, 0.7544520000, 1.9127800000, 4.9692500000", \
                        "0.0805826000, 0.1041770000, 0.1649490000, 0.3235950000, 0.7544490000, 1.9126900000, 4.9691700000", \
                        "0.0805768000, 0.1041580000, 0.1648820000, 0.3235460000, 0.7543170000, 1.9128500000, 4.9691200000", \
                        "0.0805495000, 0.1041430000, 0.1648820000, 0.3235000000, 0.7542410000, 1.9128200000, 4.9691700000", \
                        "0.0805206000, 0.1041530000, 0.1649160000, 0.3235650000, 0.7543720000, 1.9127500000, 4.9691100000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
