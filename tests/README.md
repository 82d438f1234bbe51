# The gates and the tests that hold their cases

Every gate has a case just past its limit on each side (and, where the
verdict has two terms, such as "5 % or 2 ps", just past each term), one
just inside that passes, and one that removes or garbles its input and
must fail. The table names, for each gate, the proc that judges, where its
limit comes from (spec.yaml, `tests/fixtures/spec.yaml`, unless it says
otherwise) and the tests holding each case (`tests/<level>/<test>.tcl`).
"One-sided" marks a limit with only one failing side (a count whose floor
is the limit, a minimum or a maximum): the side it lacks cannot be past.
A case not built yet would say "UNMET" and have its row in UNMET.

The cases run on the gates' own procs fed made-up figures wherever the
gate's verdict is a proc (`02_cells/60_limits`, `61_extremes`,
`62_one_item`, `63_one_arc`, `64_one_entry`, `65_one_vector`,
`00_format/10_errors_widths`, seconds in all); the heavier tests hold the
cases that need a layout, a simulation or a tool's run.

| gate | judging proc | limit | just past, one side / term | just past, other side / term | just inside (passes) | input removed or garbled |
| --- | --- | --- | --- | --- | --- | --- |
| cell DRC, Magic | `fetsize::signoff::drc` (errors over the count) | `tolerances.drc_errors` (0) | li1 pair 0.005 closer than li.3: 02_cells/10_damage_drc; one error in one arrangement, the rest clean: 02_cells/62_one_item | one-sided: a count of errors, 0 is its floor | the pair at exactly li.3: 02_cells/10_damage_drc; every arrangement clean: 02_cells/62_one_item | no layout in the folder (a failure of the bench): 02_cells/10_damage_drc |
| KLayout DRC | `fetsize::klayout::drc` count, in `fetsize::signoff::drc` | `tolerances.drc_errors` (0) | li1 shape 0.005 closer than li.3, exactly one li.3: 02_cells/32_klayout_drc, 02_cells/10_damage_drc; one KLayout item in one arrangement: 02_cells/62_one_item | one-sided: a count of errors, 0 is its floor | the shape at exactly li.3: 02_cells/32_klayout_drc | a report without the deck's feol and beol checks: 02_cells/32_klayout_drc |
| LVS | `fetsize::signoff::lvs` | netgen's property tolerance from the kit's `sky130A_setup.tcl` (not in spec.yaml); `devices` for the models | a merged W or L 1.05 x the tolerance up: 02_cells/13_damage_lvs_props | a W or L 1.05 x the tolerance down: 02_cells/13_damage_lvs_props | 0.95 x the tolerance up and down: 02_cells/13_damage_lvs_props | a garbled layout netlist (FE-0506): 02_cells/11_damage_lvs, 12_damage_lvs_trim; a misspelt .SUBCKT card: 02_cells/13_damage_lvs_props |
| pin access | `fetsize::access::short` over `fetsize::access::worst` | `tolerances.pin_access_min`, `pin_access.min_points_control_pin` (2) | one point in the worst placement; a met1 shape 0.005 closer than spacing: 02_cells/03_access; one pin short in one placement: 02_cells/62_one_item | one-sided: at least 2, more never fails | two points; met1 at exactly spacing: 02_cells/03_access; every pin at exactly 2: 02_cells/62_one_item | a pin's li1 removed (0 points, the pin named); the count of a pin removed, or garbled into a word, "", 1.5 or -1 (FE-1004); a coordinate garbled into a word (FE-1005): 02_cells/60_limits; a folder without the layout (FE-1002): 02_cells/03_access |
| arc re-simulation | `gate` of 02_cells/51_arc_resim over `bench::within` (delay, transition) | `tolerances.arc_resimulated` (5 % or 2 ps) | relative: 1.055 x: 02_cells/51_arc_resim; 1.1 x the relative term above: 02_cells/60_limits; absolute: 1.1 x 2 ps above: 02_cells/60_limits | relative: 0.945 x: 02_cells/51_arc_resim; 1.1 x below: 02_cells/60_limits; absolute: 1.1 x 2 ps below: 02_cells/60_limits | 1.045 and 0.955 x: 02_cells/51_arc_resim; 0.9 x each term on each side: 02_cells/60_limits | a Liberty copy with a syntax error (a failure of the bench): 02_cells/51_arc_resim |
| Liberty regeneration, each entry type | `fetsize::views::lib::check` | `tolerances.liberty_regenerated` (1 % or 0.5 ps); floors for capacitance, leakage and energy in tech/liberty.tcl `compare_floor` | delays x1.011 and +0.55 ps, energies x1.011: 02_cells/40_liberty_regen; every type (capacitance, rise/fall capacitance, max_capacitance, max_transition, cell leakage, leakage per state, the delay, transition and power tables, setup, hold and pulse-width tables, area) 1.1 x each term above: 02_cells/60_limits | delays x0.989 and -0.55 ps, energies x0.989: 02_cells/40_liberty_regen; every type 1.1 x each term below: 02_cells/60_limits | x1.009, x0.991, +-0.45 ps: 02_cells/40_liberty_regen; every type 0.9 x each term on each side: 02_cells/60_limits | every type garbled into a word, every attribute removed: 02_cells/60_limits; a pre-layout netlist refused: 02_cells/40_liberty_regen |
| LEF and SITE | the LEF-against-layout check of 02_cells/30_lef; regeneration compared byte for byte | `template` (cell_height, site_width, pin_layer), `tolerances.lef_regenerated` (exact) | a pin moved or grown one grid step right and up; SIZE width +1 grid step; SITE height +1 grid step: 02_cells/30_lef | a pin moved or grown one grid step left and down; SIZE width -1 grid step; SITE height -1 grid step: 02_cells/30_lef | the LEF regenerated equals the committed one: 02_cells/30_lef | a pin missing, an extra pin, a shape hidden, OBS dropped: 02_cells/30_lef |
| Verilog delays | `fetsize::views::check_verilog` | equal to the Liberty at tech/liberty.tcl `verilog` (exact) | +1 ps and +0.1 fs: 02_cells/41_verilog, 02_cells/60_limits | -0.1 fs: 02_cells/60_limits | the committed model: 02_cells/41_verilog, 02_cells/60_limits | a delay garbled into a word, a path removed: 02_cells/60_limits; a path dropped: 02_cells/41_verilog |
| monotonicity (ring) | `fetsize::codes::monotonic_fails`, `reject` (over corners) | `codes.monotonic` (strict) | a step of exactly 0: 02_cells/21_codes; one corner's step 0, the other's fine: 02_cells/62_one_item | a step below 0: 02_cells/21_codes, 02_cells/62_one_item | strictly monotonic: 02_cells/21_codes, 02_cells/62_one_item | the copy's R+C netlist cut short (a failure of the bench): 02_cells/21_codes |
| DNL (ring) | `fetsize::codes::dnl_fails` | `codes.dnl_lsb_max` (0.5) | 0.01 LSB above: 02_cells/21_codes; one step above, first or last: 02_cells/62_one_item | 0.01 LSB below: 02_cells/21_codes; one step below: 02_cells/62_one_item | exactly at the limit on each side: 02_cells/21_codes | the R+C netlist cut short; the hand CDL or LVS netlist offered: 02_cells/21_codes |
| DNL (code density) | `fetsize::density::gate` | `codes.dnl_lsb_max` (0.5) | a code one sweep step wider than the limit: 02_cells/25_density; one code above, first or last: 02_cells/62_one_item | one step narrower: 02_cells/25_density; one code below: 02_cells/62_one_item | exactly at the limit: 02_cells/25_density | a sweep missing code 0 or the last code, a bubble, a code going back: 02_cells/25_density |
| coarse window | `fetsize::line::coverage` | `codes.coarse_cover_lsb` (above 15, at most 16) | a unit 0.1 % past 16 LSB: 02_cells/24_coarse | a unit 0.1 % under 15 LSB: 02_cells/24_coarse | 0.1 % inside each end: 02_cells/24_coarse | the window's setting ({line codes}) nudged, removed or garbled: 00_format/03_tech |
| bin width (TDC LSB) | `fetsize::density::gate` (bin_max) | `codes.tdc_bin_ps_max` (30 ps at tt) | one sweep step over: 02_cells/25_density | one-sided: at most | at the limit: 02_cells/25_density | a sweep missing codes: 02_cells/25_density |
| Elmore | the comparison of 00_format/06_elmore | `elmore_stack.rel_tolerance` | just past above: 00_format/06_elmore | just past below: 00_format/06_elmore | just inside: 00_format/06_elmore | a node left out, the stack upside down: 00_format/06_elmore |
| spec compare (block set-up) | 00_format/02_spec | `sdc`, `corners`, `blocks` | one step of the last digit up: 00_format/02_spec | one step down: 00_format/02_spec | the files as they are: 00_format/02_spec | another name in place of each named value: 00_format/02_spec |
| tech data | `mismatches` of 00_format/03_tech | `template`, `devices`, `tracks`, `corners`, `codes`, `pin_access`, `kit` | every numeric value one step of its last digit up: 00_format/03_tech | one step down: 00_format/03_tech | equal; the density step at exactly its limit: 00_format/03_tech | every value removed, and garbled into a word: 00_format/03_tech |
| utilisation (block) | `fetsize::block::gate_util` | `blocks.dco64.utilisation` (0.90) | 0.05 % under: 04_blocks/01_route | one-sided: at least | the spec value: 04_blocks/01_route | a report without the areas: 04_blocks/01_route |
| route DRC (block) | `fetsize::block::gate_route`, `gate_drc` | `tolerances.drc_errors` (0) | one route violation, one DRT-0073: 04_blocks/01_route; met1 0.005 closer than m1.2: 04_blocks/03_drc | one-sided: a count, 0 is its floor | none; met1 at exactly m1.2: 04_blocks/01_route, 04_blocks/03_drc | the final GDS cut in half (a failure of the bench): 04_blocks/03_drc |
| STA slack (block) | `fetsize::block::gate_sta` | `sdc` (slack at least 0; max_transition) | a slack of -1 ps; max_transition 1 ps under the worst slew: 04_blocks/02_sta | one-sided for the slack; max_transition 1 ps over passes: 04_blocks/02_sta | a slack of 0: 04_blocks/02_sta | no SPEF (FE-0606), a net's parasitics missing, a slack not a number: 04_blocks/02_sta |
| datasheet against OpenSTA | `compare`, `compare_multi` of 02_cells/43_datasheet | half the printed 0.1 ps (not in spec.yaml) | +0.1 and +0.2 ps: 02_cells/43_datasheet | -0.1 ps: 02_cells/43_datasheet | the sheet as written: 02_cells/43_datasheet | a figure garbled into a word, a figure left out ("not a number"): 02_cells/43_datasheet |
| datasheet against the independent bench | `bench::within` per kind (tests/benches/tolerances.tcl; delay and transition from `tolerances.arc_resimulated`; dnl by its absolute term alone) | tests/benches/tolerances.tcl | each figure just past above: 02_cells/53_datasheet; every kind (dnl too) 1.1 x each term above: 02_cells/60_limits | just past below: 02_cells/53_datasheet; every kind 1.1 x each term below: 02_cells/60_limits | just inside: 02_cells/53_datasheet; 0.9 x each term: 02_cells/60_limits | a figure the reader cannot read ("n/a"): 02_cells/53_datasheet; a kind the tolerances do not name: 02_cells/60_limits |
| TDC datasheet (density, tau rows) | `sheet_compare` of 02_cells/46_tdc_sheet | 1 % (the test's) | a tau or LSB x1.02: 02_cells/46_tdc_sheet | a tau or LSB x0.98: 02_cells/46_tdc_sheet | 0.1 ps more and 0.1 ps less: 02_cells/46_tdc_sheet | a sheet without code-density figures (FE-0854): 02_cells/46_tdc_sheet |
| kit references | `fetsize::kitref::compare` | `tolerances.liberty_regenerated` | each kind just past above: 02_cells/47_kitref | each kind just past below: 02_cells/47_kitref | just inside: 02_cells/47_kitref | a report without its figures or without one kind: 02_cells/47_kitref |
| tau | `tau_gate` of 02_cells/46_tdc_sheet; the fit's `fetsize::tau::fit` | tau_tol 10 % (the test's); the fit's residual bound tech/tdc_tau.tcl | 11 % over, x2: 02_cells/46_tdc_sheet; a residual just past: 02_cells/46_tdc_sheet | 11 % under, x0.5: 02_cells/46_tdc_sheet | 9 % over and under; a residual just inside: 02_cells/46_tdc_sheet | tau of a cell with no layout (FE-0841): 02_cells/46_tdc_sheet |
| batch compare | `differ` of 02_cells/23_batch (\|a - b\| and 0.1 % of \|b\| each rounded to 12 significant digits, so the limit is judged alike on each side) | 0.1 % (the test's) | 0.11 % high: 02_cells/23_batch | 0.11 % low: 02_cells/23_batch | exactly 0.1 % high and exactly 0.1 % low: 02_cells/23_batch | figures read under another candidate's prefix: 02_cells/23_batch |
| swing | `bench::level` (50_function) | tests/benches/tolerances.tcl swing (2 % of VDD) | a 1 just below VDD - swing: 02_cells/50_function | a 0 just above swing: 02_cells/50_function | just inside each: 02_cells/50_function | 2 kohm to either rail on every output; a netlist with a syntax error (a failure of the bench): 02_cells/50_function |
| kit XOR | the XOR of 02_cells/31_xor | `kit.std_lib` (no kit cell equal) | the cell's own GDS, and a one-row cut of it, found equal: 02_cells/31_xor | one-sided: equality | a diffusion, poly or met1 shape moved one grid step is not equal: 02_cells/31_xor | the cell's GDS missing, cut in half, replaced by text, without the cell; the kit library missing (FE-0801): 02_cells/31_xor |
| netlist compare | `tcl/netlist.tcl` | `devices`, the grid (`kit.manufacturing_grid`) | a W or L one grid step up: 02_cells/22_netlist | one grid step down: 02_cells/22_netlist | parasitic values and names changed: 02_cells/22_netlist | a diffusion area missing, a device dropped or doubled, every R or C removed: 02_cells/22_netlist |
| width ranges of every cell | each generator's `_check` (`fetsize::extract::params`) | `devices.*.w_min`, the floorplan's maxima | one grid step below the device minimum, naming the key: 00_format/00_errors (fe_dcoen_1), 00_format/04_errors_trim (fe_dcotrim4_1), 00_format/10_errors_widths (fe_dcdlnand_1, fe_tdcbin_1) | one grid step over the floorplan's maximum, naming the key: 00_format/00_errors, 00_format/04_errors_trim, 00_format/10_errors_widths | exactly at each limit: 00_format/00_errors, 04_errors_trim, 10_errors_widths; the loop's range ends of every cell: 02_cells/60_limits, 02_cells/02_range | every key of every cell garbled into a word: 02_cells/60_limits |

## Worst, least and greatest values on unequal inputs, in both orders

`02_cells/61_extremes`: the ring's worst |DNL| over steps and the ring
score's worst corner; the code density's worst |DNL|, the TDC score's worst
corner; the coarse line score's worst-corner |rise - fall|; a default
group's slowest member (and each entry's largest where the senses differ);
a pin's capacitance over groups; min_pulse_width over edges; tau over
edges; max_transition over groups; pin access over placements; the
Verilog model's min:typ:max with the corners' libraries swapped; the
nearest-Cin kit cell (each output's for a cell of several).

## One item failing among passing ones

`02_cells/62_one_item`: the ring's monotonicity over corners; the code
gate over codes and the code density over codes (each side, first and
last); pin access over pins and placements; DRC over arrangements (taps,
array, kit rows, kit mix) and tools (Magic, KLayout). The Liberty
regeneration's one entry past among equal ones: `02_cells/60_limits`,
`40_liberty_regen`. On the benches' gates fed made-up figures, every
corner, a single one 1.1 x its tolerance past on each side (first item and
last) while the rest equal the Liberty: the arc re-simulation over arcs,
codes and entries (`02_cells/63_one_arc`); the Liberty entries against
the bench over arcs, codes, states and entries, a sequential cell's by
its own gate (`02_cells/64_one_entry`); the function gate over outputs
and vectors, a 1 just under VDD - swing and a 0 just over swing
(`02_cells/65_one_vector`). Not built: a block gate over its instances
(UNMET).
