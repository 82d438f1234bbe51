/* fe_tdcbin_1 at tt_025C_1v80: ngspice on the R+C extracted layout (fetsize::char).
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
library ("fe_tdcbin_1__tt_025C_1v80") {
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

    cell ("fe_tdcbin_1") {
        leakage_power () {
            value : 0.1578140000;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.1100570000;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 0.1515690000;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 0.0946543000;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 0.3608990000;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.3545590000;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 0.3761690000;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 0.3610870000;
            when : "D&CLK&Q";
        }
        area : 27.5264000000;
        cell_leakage_power : 0.2458510375;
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
            capacitance : 0.0026155139;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0026160444;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0106024140, -0.0106702380, -0.0106383240, -0.0104596560, -0.0103327380, -0.0100703160, -0.0096589440");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0129674223, -0.0130164084, -0.0130591584, -0.0130259754, -0.0128431296, -0.0123869052, -0.0115493400");
                }
                when : "CLK";
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0026149833;
            timing () {
                fall_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    index_2("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("0.1108072917, 0.1264401211, 0.1538308252, 0.4953369141", \
                        "0.0945361184, 0.1100291335, 0.1371880275, 0.4770520156", \
                        "0.0728362354, 0.0882695871, 0.1155052148, 0.4526900456", \
                        "-0.0451904297, -0.0288565710, -0.0031048486, 0.3343750000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    index_2("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("0.1381510417, 0.1539266465, 0.1784575586, 0.3485270182", \
                        "0.1180959973, 0.1336960939, 0.1581530734, 0.3288565710", \
                        "0.0881595361, 0.1039933715, 0.1282810612, 0.3013450228", \
                        "0.0215413411, 0.0375758696, 0.0602488818, 0.2306640625");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
            timing () {
                fall_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    index_2("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("-0.0410807292, -0.0567421460, -0.0832341895, -0.3068196615", \
                        "-0.0268014666, -0.0421838468, -0.0690516283, -0.3016022364", \
                        "-0.0082594678, -0.0236273622, -0.0503483984, -0.3013450228", \
                        "0.0969075521, 0.0816618444, 0.0558996240, -0.2479492188");
                }
                related_pin : "CLK";
                rise_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    index_2("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("-0.0515625000, -0.0670495930, -0.0914431006, -0.2300781250", \
                        "-0.0395630676, -0.0553321582, -0.0795341513, -0.2198392325", \
                        "-0.0279608545, -0.0434276833, -0.0682345833, -0.2115939046", \
                        "-0.0015218099, -0.0171351187, -0.0408907975, -0.2018554688");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0000000000;
            }
        }
        pin ("CLK") {
            capacitance : 0.0017915708;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0017918972;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0187024500, 0.0186111000, 0.0184877100, 0.0184005900, 0.0184798800, 0.0188996400, 0.0204381000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0131060970, 0.0130650480, 0.0129852810, 0.0128760300, 0.0128185650, 0.0131887260, 0.0146296710");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017912444;
            timing () {
                fall_constraint ("constraint_4_0_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("0.2217447917, 0.2159962396, 0.2251194271, 2.5000000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_4_0_1") {
                    index_1("0.0100000000, 0.0531329000, 0.1224740000, 1.5000000000");
                    values("0.1773111979, 0.1774220208, 0.2041233333, 2.5000000000");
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
                    values("0.0120321720, 0.0107390250, 0.0072760662, -0.0019029294, -0.0260625240, -0.0896185260, -0.2565429660", \
                        "0.0119041560, 0.0106185150, 0.0071916282, -0.0019521234, -0.0260870580, -0.0896476500, -0.2565500760", \
                        "0.0117591480, 0.0104813550, 0.0070649622, -0.0020362194, -0.0261292860, -0.0895865040, -0.2565662760", \
                        "0.0116282880, 0.0103452570, 0.0069324102, -0.0021590514, -0.0261966420, -0.0896204340, -0.2565761400", \
                        "0.0116731800, 0.0103232970, 0.0068613102, -0.0024501294, -0.0262868940, -0.0897445980, -0.2565900180", \
                        "0.0126014040, 0.0111771270, 0.0074934162, -0.0018417294, -0.0260865000, -0.0895850640, -0.2565730800", \
                        "0.0160150320, 0.0143236170, 0.0103706262, 0.0002406006, -0.0247712760, -0.0887955660, -0.2561786460");
                }
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0201218400, 0.0215004690, 0.0250627842, 0.0343344906, 0.0587492100, 0.1230341760, 0.2927080800", \
                        "0.0199207800, 0.0212873490, 0.0248898042, 0.0342086706, 0.0586788300, 0.1230053760, 0.2926936800", \
                        "0.0197490600, 0.0211082490, 0.0246700242, 0.0340164306, 0.0585216900, 0.1229459760, 0.2926684800", \
                        "0.0196725600, 0.0210036690, 0.0245343042, 0.0338376906, 0.0583627500, 0.1228379760, 0.2926180800", \
                        "0.0200601000, 0.0213534090, 0.0248674842, 0.0339062706, 0.0581300100, 0.1225499760, 0.2923462800", \
                        "0.0213841800, 0.0226146690, 0.0259685442, 0.0348759306, 0.0588213900, 0.1228217760, 0.2924740800", \
                        "0.0252421200, 0.0264612690, 0.0296504442, 0.0383052906, 0.0616769100, 0.1245533760, 0.2932480800");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 2.2107300000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0196687000, 0.0232507000, 0.0322247000, 0.0545823000, 0.1107170000, 0.2543960000, 0.6290040000", \
                        "0.0246489000, 0.0281516000, 0.0370706000, 0.0594191000, 0.1155320000, 0.2592780000, 0.6338970000", \
                        "0.0357957000, 0.0399120000, 0.0488597000, 0.0708511000, 0.1268330000, 0.2705500000, 0.6450910000", \
                        "0.0518365000, 0.0579552000, 0.0713928000, 0.0977372000, 0.1532390000, 0.2966240000, 0.6709410000", \
                        "0.0721174000, 0.0811458000, 0.1013170000, 0.1415020000, 0.2138330000, 0.3576100000, 0.7313590000", \
                        "0.0927050000, 0.1059160000, 0.1359070000, 0.1969330000, 0.3084190000, 0.4974010000, 0.8721640000", \
                        "0.0999052000, 0.1192310000, 0.1636020000, 0.2553170000, 0.4260420000, 0.7187080000, 1.1975200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0538427000, 0.0618586000, 0.0819054000, 0.1321360000, 0.2604950000, 0.5946670000, 1.4713200000", \
                        "0.0581452000, 0.0661259000, 0.0862332000, 0.1366240000, 0.2653080000, 0.5997040000, 1.4763900000", \
                        "0.0693813000, 0.0772956000, 0.0973270000, 0.1477100000, 0.2765140000, 0.6111320000, 1.4879900000", \
                        "0.0977261000, 0.1053760000, 0.1246860000, 0.1747840000, 0.3032630000, 0.6378400000, 1.5150500000", \
                        "0.1459550000, 0.1575720000, 0.1843700000, 0.2397930000, 0.3674400000, 0.7014120000, 1.5785200000", \
                        "0.2157910000, 0.2331860000, 0.2738010000, 0.3589080000, 0.5175790000, 0.8505390000, 1.7264700000", \
                        "0.3218180000, 0.3462110000, 0.4044910000, 0.5313140000, 0.7756060000, 1.1981100000, 2.0706700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0210430000, 0.0258712000, 0.0382265000, 0.0693833000, 0.1451390000, 0.3356430000, 0.8378930000", \
                        "0.0213003000, 0.0258166000, 0.0381017000, 0.0693833000, 0.1451420000, 0.3356280000, 0.8380880000", \
                        "0.0270762000, 0.0304122000, 0.0403784000, 0.0692154000, 0.1450180000, 0.3354610000, 0.8379040000", \
                        "0.0446429000, 0.0480542000, 0.0563409000, 0.0782698000, 0.1457850000, 0.3353800000, 0.8378650000", \
                        "0.0777322000, 0.0817781000, 0.0924543000, 0.1168100000, 0.1696030000, 0.3376680000, 0.8379070000", \
                        "0.1358700000, 0.1413180000, 0.1552970000, 0.1880470000, 0.2550580000, 0.3928790000, 0.8411630000", \
                        "0.2335100000, 0.2417630000, 0.2623650000, 0.3100340000, 0.4081060000, 0.5898250000, 0.9571670000");
                }
                related_pin : "D";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0639796000, 0.0749084000, 0.1044190000, 0.1816610000, 0.3787890000, 0.8836230000, 2.2060700000", \
                        "0.0638985000, 0.0749430000, 0.1044280000, 0.1815360000, 0.3788190000, 0.8836780000, 2.2060500000", \
                        "0.0629719000, 0.0742883000, 0.1042330000, 0.1816580000, 0.3788000000, 0.8835530000, 2.2061600000", \
                        "0.0717844000, 0.0811941000, 0.1075960000, 0.1815010000, 0.3789040000, 0.8832150000, 2.2062000000", \
                        "0.1085720000, 0.1180810000, 0.1401210000, 0.2008250000, 0.3807430000, 0.8836420000, 2.2061700000", \
                        "0.1739880000, 0.1884300000, 0.2208170000, 0.2874600000, 0.4346050000, 0.8883040000, 2.2060600000", \
                        "0.2817280000, 0.3019550000, 0.3499510000, 0.4506620000, 0.6346160000, 1.0107900000, 2.2107300000");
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
                    values("0.0138561030, 0.0125172720, 0.0090149472, -0.0001815264, -0.0243684270, -0.0879590610, -0.2553598170", \
                        "0.0135911520, 0.0123336810, 0.0089584362, -0.0002002374, -0.0243768780, -0.0879694920, -0.2553736680", \
                        "0.0135774990, 0.0123227280, 0.0089366832, -0.0002281104, -0.0243970110, -0.0879838650, -0.2553878610", \
                        "0.0135504900, 0.0122822190, 0.0088650342, -0.0002929194, -0.0244530000, -0.0880445340, -0.2554532100", \
                        "0.0135100350, 0.0122428440, 0.0087891192, -0.0003717144, -0.0245370150, -0.0881166690, -0.2555197650", \
                        "0.0135382140, 0.0122204430, 0.0087492582, -0.0004149954, -0.0245725560, -0.0881493300, -0.2555616060", \
                        "0.0136108890, 0.0122670180, 0.0087724332, -0.0003947004, -0.0245484810, -0.0881378550, -0.2555470710");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0151771230, 0.0165165120, 0.0200523672, 0.0292547736, 0.0535974930, 0.1171982790, 0.2848651830", \
                        "0.0151222320, 0.0164713410, 0.0200156562, 0.0292429026, 0.0535969620, 0.1173635280, 0.2849080320", \
                        "0.0151123590, 0.0164620080, 0.0200061432, 0.0292359096, 0.0535856490, 0.1173550950, 0.2849031990", \
                        "0.0151190100, 0.0164684790, 0.0200180142, 0.0292380606, 0.0535960800, 0.1173671460, 0.2849134500", \
                        "0.0152288550, 0.0165772440, 0.0201208392, 0.0293756256, 0.0536931450, 0.1174606110, 0.2850159150", \
                        "0.0153040140, 0.0166516830, 0.0201943782, 0.0294054246, 0.0537589440, 0.1175224500, 0.2850759540", \
                        "0.0156142890, 0.0169585380, 0.0204990732, 0.0297227196, 0.0540546390, 0.1177969050, 0.2853540090");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 3.5747200000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.2264310000, 0.2408060000, 0.2706470000, 0.3276500000, 0.4362270000, 0.6683430000, 1.2389100000", \
                        "0.2312790000, 0.2456380000, 0.2754260000, 0.3324550000, 0.4410490000, 0.6731390000, 1.2437500000", \
                        "0.2422140000, 0.2565800000, 0.2863970000, 0.3433570000, 0.4518460000, 0.6839410000, 1.2545100000", \
                        "0.2658930000, 0.2802640000, 0.3101030000, 0.3670820000, 0.4755760000, 0.7075440000, 1.2781200000", \
                        "0.3042160000, 0.3185730000, 0.3483950000, 0.4054390000, 0.5140000000, 0.7457310000, 1.3160900000", \
                        "0.3541700000, 0.3685080000, 0.3983150000, 0.4553420000, 0.5640030000, 0.7959660000, 1.3664300000", \
                        "0.4092390000, 0.4235120000, 0.4532440000, 0.5101960000, 0.6188140000, 0.8510310000, 1.4217700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.2400410000, 0.2560200000, 0.2925070000, 0.3783520000, 0.5919850000, 1.1494600000, 2.6154600000", \
                        "0.2448890000, 0.2608350000, 0.2973320000, 0.3830910000, 0.5967470000, 1.1543300000, 2.6202600000", \
                        "0.2560730000, 0.2720430000, 0.3085160000, 0.3941100000, 0.6077780000, 1.1653900000, 2.6313200000", \
                        "0.2804710000, 0.2964470000, 0.3329290000, 0.4187110000, 0.6321550000, 1.1897700000, 2.6556500000", \
                        "0.3190390000, 0.3350200000, 0.3715210000, 0.4574820000, 0.6705980000, 1.2280800000, 2.6939300000", \
                        "0.3688040000, 0.3847890000, 0.4213070000, 0.5072880000, 0.7208100000, 1.2783600000, 2.7442200000", \
                        "0.4225140000, 0.4385070000, 0.4750350000, 0.5609300000, 0.7746870000, 1.3322400000, 2.7981400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0469808000, 0.0575334000, 0.0802158000, 0.1257510000, 0.2282710000, 0.4968290000, 1.2397800000", \
                        "0.0469790000, 0.0575118000, 0.0802052000, 0.1257810000, 0.2284100000, 0.4968430000, 1.2396700000", \
                        "0.0469752000, 0.0574894000, 0.0802274000, 0.1258000000, 0.2283760000, 0.4972720000, 1.2397500000", \
                        "0.0469636000, 0.0575088000, 0.0801638000, 0.1258410000, 0.2282860000, 0.4972640000, 1.2397700000", \
                        "0.0469118000, 0.0574574000, 0.0801468000, 0.1257140000, 0.2283550000, 0.4971830000, 1.2395400000", \
                        "0.0468021000, 0.0573676000, 0.0800409000, 0.1257260000, 0.2282650000, 0.4970850000, 1.2396100000", \
                        "0.0466332000, 0.0571833000, 0.0798221000, 0.1255600000, 0.2281930000, 0.4970830000, 1.2396400000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0494235000, 0.0663055000, 0.1101930000, 0.2258180000, 0.5385440000, 1.3732600000, 3.5747000000", \
                        "0.0494123000, 0.0663140000, 0.1101960000, 0.2258220000, 0.5382870000, 1.3732600000, 3.5746000000", \
                        "0.0494521000, 0.0663166000, 0.1101840000, 0.2258230000, 0.5385340000, 1.3731700000, 3.5747200000", \
                        "0.0494433000, 0.0663113000, 0.1101680000, 0.2257890000, 0.5385470000, 1.3734100000, 3.5746600000", \
                        "0.0494343000, 0.0662796000, 0.1101870000, 0.2257930000, 0.5385500000, 1.3734800000, 3.5746600000", \
                        "0.0493968000, 0.0662938000, 0.1101440000, 0.2257030000, 0.5384020000, 1.3734800000, 3.5745500000", \
                        "0.0494388000, 0.0662931000, 0.1101610000, 0.2258050000, 0.5385220000, 1.3733500000, 3.5746300000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
