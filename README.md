# fetsizeloop

Post-layout transistor-width tuning for SKY130 delay-line, DCO and TDC standard cells, in Tcl,
and the cell library it produces. For each candidate set of widths the loop paints the cell with
Magic Tcl procedures, extracts it with R and C, runs one ngspice session per corner, scores delay,
energy, area and pin access, and moves the widths. Every cell ships with a hand-written CDL, its
generating Tcl, LEF, Liberty from the project's own ngspice runs, a Verilog model and a datasheet.

## On a fresh machine

    make          # install what is missing, then build the library from the committed widths
    make test     # the test suite CI runs; ends with "N passed, N failed"

`make` is `make deps lib`: every cell rebuilt from source, signed off, characterised at each
sign-off corner (its ring, code density and tau where it has them), its views written, and the
library collected in `build/lib/` (each cell's GDS, CDL, LEF, Liberty, Verilog and datasheet
beside each other, `fetsize.lef` and `fetsize.<corner>.lib` merged), ending with a table of each
cell's sites, area, DRC, LVS, first arc at tt and whether each regenerated view equals the
committed one. On a clean clone with an empty HOME on two cores (`make` under `taskset -c 0,1`,
nproc 2, commit 15ba09f) it took 11.6 minutes, the tool check included (the longest task,
fe_dcotrim4_1's characterisation at a corner, 4 minutes); it prints a line per task. `make tune` runs the width loop (every cell, or CELL=):
fe_dcotrim4_1's loop is 24 candidates after its start, in batches of 8, each two ring runs of all
16 codes, about 25 minutes on eight cores.

`make test` (.ci/run on a clean clone with an empty HOME) took 26 minutes with six workers on six
cores (`taskset -c 2-7`, nproc 6, commit 0fe167d: 110 passed; 74.1 test-minutes in the central
group, 18.0 in the sequential). On two cores (`taskset -c 0,1`, nproc 2) the last
whole run was at commit cc8077b, before the second block and the blocks' extraction tests: 44
minutes, 107 passed; at commit 3e28573 the central group alone took 44 minutes on two cores (80.9
test-minutes) and one of its tests failed, so that run has no total. After each CI group the
runner prints its test-minutes and each cell's share.
Both need `PDK_ROOT` with sky130A in it (default `/opt/pdk`); a run with any other `PDK` stops
with an error that says `nokit` and writes nothing. Nothing is read from or written to `HOME`;
everything generated goes under `build/`.

One cell or block at a time:

    make tune    CELL=fe_dcoen_1      # the width loop; writes widths back into cells/<cell>/
    make signoff CELL=fe_dcoen_1      # rebuild from source; DRC, LVS, pin access, kit XOR
    make views   CELL=fe_dcoen_1      # LEF, Liberty (tt, ss), Verilog, datasheet into cells/<cell>/
    make lib                          # the build stage: every cell, its figures and views into build/lib/
    make kitref  CELL=fe_dcotrim4_1   # the kit-built circuits its datasheet sets beside it
    make block   BLOCK=dco64          # blocks/<block> through the stock ORFS Makefile, then its gates
    make block-report BLOCK=dco64     # its codes after routing: blocks/<block>/<block>.codes.md
    make study                        # the NAND4 tapering study (studies/nand4)
    make bench                        # the loop's batching against one session per candidate
    make converge                     # each bench's step and window against a finer and a longer run

The same commands as `tclsh tcl/main.tcl <paint|extract|signoff|tune|views|lib|kitref|block> -cell C ...`;
`tclsh tcl/main.tcl help` (or `make help`) lists them with their keywords and examples, and
`tclsh tcl/main.tcl <command> -help` shows one. Widths are key value pairs in one shell word:
`-widths 'wn 0.5 wp 0.6'`. Bad input ends in a numbered error (`FE-nnnn: ...`) before anything
is written; an unexpected error prints `FE-0000: internal error: ...` and leaves the full trace
in `build/last_error.txt`. Each command ends by naming the folder its results are in.

## ../shared

Beside the clone, `../shared` is the project's reference folder: the users' request
(`refs/request.md`), the textbook extract and its index (`refs/`), the sign-off values
(`spec/spec.yaml`) and the tool notes (`notes/`, cited in comments as `notes/<tool>.md`). Nothing
in the clone needs it to run: the tests read committed copies in `tests/fixtures/` (listed with
their sources in `tests/fixtures/SOURCES`), and where `../shared` exists a test checks each copy
still equals its source byte for byte. `FETSIZE_SPEC=<file>` makes the tests read another spec.

## Cells

| cell | function | views |
| --- | --- | --- |
| fe_dcoen_1 | DCO ring start gate, Y = !(A & EN); A is the fast input | cells/fe_dcoen_1/ |
| fe_dcotrim4_1 | DCO ring inverter with a 4-bit binary-weighted tristate trim, Y = !A; T3..T0 enable 8, 4, 2, 1 units; its A->Y arc has one Liberty timing group per code | cells/fe_dcotrim4_1/ |
| fe_dcdlnand_1 | NAND-pair coarse delay unit with a return path, FO = IN & S, RO = S ? RI : IN; one Liberty timing group per arc and deciding side input (`when`), a default group before them | cells/fe_dcdlnand_1/ |
| fe_tdcbin_1 | TDC bin: an inverting delay element Z = !D and a static master-slave flop that takes Z at each rising CLK, Q = !D as sampled (a block corrects alternate bins); sequential Liberty (ff, rising_edge CLK->Q, setup/hold tables, min_pulse_width) | cells/fe_tdcbin_1/ |

Cells are double height (5.44 um: two sky130_fd_sc_hd rows, the top one flipped), with VGND on
both outer met1 rails, VPWR on the middle rail, one n-well straddling it, li1 pins and their own
SITE `fe_dh` (0.46 x 5.44) for `initialize_floorplan -additional_sites`. Taps are the kit's. A
cell's width in sites follows from its widths (its generator's `_width`), so area is a term of
the tuning score. Each datasheet sets the cell beside its kit peers (spec.yaml `kit_peers`) and
the kit cell of the same function whose input capacitance is nearest.

A trim cell is tuned and reported on the code-to-period ring (`tcl/codes.tcl`): fe_dcoen_1 and
four stages at the same code, each from its R+C extraction, all 16 codes in one ngspice session
per corner; period per code, LSB, DNL and the monotonic margin go into its datasheet (with a plot)
beside the same ring built of kit cells (inv_1 + einvp_1/2/4/8 extracted from the kit's layout).
Its loop moves the main inverter's fingers by the measured LSB against the target its file states
(`lsb_target_ps`, from the DCO's coarse step), rescales the bit widths by their measured weights,
repeats a move that paid, and otherwise moves one width by a seeded step; every candidate's periods,
LSB, DNL, margin, energy and area at tt and ss are in `cells/<cell>/<cell>.tune.md`.

A coarse delay unit is tuned on the delay-line bench (`tcl/line.tcl`, `tech/line.tcl`): four
units in a line, the second measured, its unit delay forward plus return for each edge. It aims
at the middle of the window where the trim's 16 fine codes cover one coarse step (a ring period
passes the unit twice) and the code after them still steps; `tests/02_cells/24_coarse.tcl`
checks the two cells against each other at tt and ss.

A TDC bin is tuned on the line of bins (`tcl/tdc.tcl`, `tech/tdc.tcl`): each bin's Z into the next
one's D, the masters open (CLK low), a middle bin's D->Z for each edge and its flop's sampling
offset (the STOP time at which Q just takes a rising Z, less that for a falling Z, bisected), so
that the alternate bins' widths are tr + offset and tf - offset; the score weighs the LSB, their
spread, the energy per conversion and the area. Its code density (`tcl/density.tcl`) runs eight
extracted bins in a line, START (rising, then falling) into the first D and STOP on every CLK,
the interval swept in tenths of a bin and each code edge then bisected to 1/160 of a bin, both
edges in one ngspice session per corner: each edge's code widths, LSB, DNL and INL (the larger
LSB judged against the bin limit), in
`cells/<cell>/<cell>.density.md`, and in the datasheet beside a bin of kit cells (inv_1 and
dfxtp_1, extracted from the kit's layout) in the same bench, with the flop's metastability
time constant (`tcl/tau.tcl`: the balance point bisected, CLK->Q over decades of offset). Its
Liberty's setup, hold and pulse widths are bisected (`tcl/char/constraint.tcl`) with the
criterion the Liberty's header states (CLK->Q pushed out by at most 10 %), each trial after one
clock cycle, as a flop in use; the independent benches find them again with their own bisection.

The loop goes in batches (`tcl/batch.tcl`): it proposes twice a batch of candidates, paints and
extracts them in parallel (a worker and a run folder each), orders them by the loop's Elmore
model (`tcl/elmore.tcl`: switch-level stages of each R+C netlist timed by the Elmore delay of
their conducting network, device R and C measured from the kit's models, AD/PD and wiring from
the extraction, scaled by the gap ngspice / Elmore measured on the best candidate) and simulates
the better half together, one ngspice session per corner (a ring: a session each). Every tuning
report has the Elmore figures beside ngspice's and the gap at the chosen widths. The same model
reproduces the textbook's four-high stack (8.07 and 8.88 RC, the parasitic delays per input;
`tests/00_format/06_elmore.tcl`). `make bench` (`tests/bench/batch.tcl`) times a batch of 8
against one session per candidate and prints the ratios: 5.9x on the chain bench (fe_dcoen_1),
3.2x on the ring (fe_dcotrim4_1, whose sessions are almost all transient; UNMET). On a shared
machine set `FETSIZE_JOBS` (the workers at once; default one per core).

## Studies

`studies/nand4/`: whether tapering a four-high NAND4 stack helps in SKY130, measured, not
asserted: a study cell painted by the project's painter (kept out of the library), untapered,
tapered in the textbook's ratio and as the loop leaves it, R+C at tt and ss, each input, each
edge, a light and an FO4 load, Elmore beside; `make study` writes `studies/nand4/nand4.taper.md`,
`tests/05_studies/01_taper.tcl` regenerates its figures.

## Using the library in a design

After `make lib`, a design of OpenROAD-flow-scripts on sky130hd uses the library with one line in
its `config.mk` (FETSIZE_HOME: this clone, in the environment or set above the line):

    include $(FETSIZE_HOME)/orfs/fetsize.mk

`orfs/fetsize.mk` adds the library from `build/lib/` (`fetsize.lef` with the SITE `fe_dh`, the
Liberty of `FETSIZE_CORNER`, default tt, each cell's GDS) as ADDITIONAL_LEFS, LIBS, GDS and
SITES, makes the cells dont_use (synthesis keeps the instances the RTL makes and maps no logic
onto them), and sets the hooks double-height cells need in the stock flow (`notes/pnr.md`):
the kit's taps in aligned columns (TAPCELL_TCL, `TAP_PITCH_SITES` apart, 60 by default); the
double-height rows hidden from pdngen while it draws its follow-pin rails and put back after it
(PRE_PDN_TCL and POST_PDN_TCL; without them pdngen puts VDD on every second VGND rail of those
rows and nothing in the flow says so, or only its IR-drop analysis at the very end, without a
cause); the project's legalizer before the stock detailed placement (PRE_DETAIL_PLACE_TCL:
alone, the stock placer fails, DPL-0036, above about 75 % with mixed heights); a clock tree of
clkbuf_4 without dummy loads (CTS_ARGS). `orfs/pdn.tcl` is the platform's grid with straps a
small block may size (FETSIZE_PDN_MET4_PITCH and so on). A flow that needs a view `make lib` has
not built stops with `FE-0650: the fetsize library is not built: <file> is missing; run make lib`.
`tests/04_blocks/06_orfs_small.tcl` runs such a design (`tests/cases/orfs_small`: each cell
once, kit flops, Yosys glue, the platform's defaults at 50 %) and fails on any supply pin on the
other supply's rail, on LVS of the final GDS or on a route DRC; a copy of the fragment without
its PDN hook must fail the rail check and LVS.

## Blocks

`blocks/dco64` goes through the stock ORFS Makefile with the fragment and nothing else
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=blocks/dco64/config.mk`; `make block BLOCK=dco64`
runs it in `build/blocks/dco64/main/` and judges the result). A ring DCO with a 6-bit code:
fe_dcoen_1 starts and stops it, four fe_dcotrim4_1 stages take the fine bits code[3:0] on
T3..T0 (the trim bench of spec.yaml: the start gate and four stages at one code), and a line of
fe_dcdlnand_1 units with return path, thermometer-decoded from code[5:4], folds the edge after
3 - code[5:4] units, so each coarse step removes one unit's round trip; the period falls with
every code, and one coarse step lies in the window of fine LSB that `codes.coarse_cover_lsb`
gives (`tests/02_cells/24_coarse.tcl`): by the cells' benches the 64 codes are monotonic (after
routing they are not: below). Kit flops register en and
the code on clk; fe_tdcbin_1 with its D on its Q halves the ring and a kit-flop counter divides
it by 8 more; the glue is RTL synthesised by Yosys. The core is set in its config.mk at 58 sites
by 10 rows: 94.7 % of it is cells (98.1 % with taps, as ORFS reports it), routed with no DRT-0073
and no route DRC; no supply pin lies on the other supply's rail; the final GDS passes the
KLayout deck (feol, beol) and Magic + netgen LVS against the flow's final netlist; OpenSTA times
it with every Liberty and an OpenRCX SPEF per corner (tt, ss). The flow takes about a minute
with NUM_CORES=2, its gates about 10 s more.

`blocks/tdc32` goes the same way (`make block BLOCK=tdc32`): a 32-bin TDC. START is gated in
by fe_dcoen_1 (arm, registered on STOP, opens it), passes fe_dcotrim4_1 at the registered trim
code trim[3:0] (the line's zero against the STOP tree's latency) and one fe_dcdlnand_1 unit
passing forward, then runs down 32 fe_tdcbin_1 bins in a line, each bin's Z into the next one's
D. STOP is the clock: the flow's clock tree (CTS, clkbuf_4) buffers it to every bin's CLK and
to the kit flops. Each element inverts and each flop stores its sample inverted (Q = !D), so at
rest Q is 1 in even bins and 0 in odd ones; the correction inverts the even bins' Q, which
makes the samples a thermometer: 1 in every bin START's edge has passed. The encoder's rule,
bubble-tolerant: the code is the count of ones of the corrected bins (0 to 32), registered on
the next rising STOP; a bubble (two adjacent bins sampled out of order near the edge) leaves
the count unchanged, and any one bin sampled wrong moves it by one, never by a power of two as
a first-zero search can. Its config sets FETSIZE_TDC_BINS (spec.yaml's bins), which adds the
skew gate: OpenSTA with each corner's SPEF gives the clock's arrival at every bin's CLK and
START's at every bin's D; the STOP skew (latest CLK less earliest) is reported beside the bin
(the line's mean), and a skew over the bin fails the gate and has its row in UNMET.

The block tests (`tests/04_blocks`) run each gate over every block; what a block's damaged
copies change (the cell whose pins are swapped, the flop moved off its rail, the bin cut from
STOP's tree, the nets its gate-level bench swaps) is its table, `tests/cases/blocks/<block>.tcl`.
Both routed netlists are simulated at gate level (`tests/04_blocks/08_gatesim.tcl`: Icarus with
the kit's Verilog and the cells' own, at tt and ss: the models' column of the corner and the SDF
OpenSTA writes from that corner's SPEF, where the models take it): dco64 runs at each of its 64
codes and its period falls from each code to the next; tdc32's code follows the START-STOP
interval over every bin, at trim 0 and 1010, the raw samples alternate as the bins leave them
and the corrected ones are a thermometer whose count is the code. Icarus writes every SDF entry
of an arc into each of the model's state-dependent paths of it, so the arcs whose entries differ
by state (the trim stage's per-code delay, fe_dcdlnand_1's S to RO) keep the models' own delays,
the Liberty's at the model's load, not the routed load.

`make block-report BLOCK=dco64` (`tcl/blockcodes.tcl`) measures the routed block's codes:
the flow's merged final GDS flattened and extracted by Magic with R and C in each corner's
extract style, every cell from its own layout there, simulated whole from the block's ports (its
flops, glue, clock tree and divider with the ring), one ngspice session per corner over all 64
codes: each code a transient of its own, the ring stopped and restarted through en and clk, its
period read on the start gate's output as the trim ring's is. `blocks/dco64/dco64.codes.md`
(with `dco64.period.png`) gives the period, DNL, INL and monotonic margin of every code at tt
and ss, the three coarse boundaries, and beside them the cell-level period (the trim ring's
period of the fine code plus the coarse unit's step per unit the code folds out). After routing
the block is not monotonic: each coarse boundary steps back by 1.0 to 1.7 LSB at both corners
(LSB 36.3 ps at tt, 61.2 at ss), worst |DNL| 2.69 (UNMET). The netlist is about 6,000 R,
4,500 C and 740 devices; the run took 43 minutes at tt and 46 at ss with two corners at once on
a shared machine (commit 9f0dc1a). `tests/04_blocks/09_codes.tcl` re-extracts and re-simulates
codes 0, 15, 16, 31, 32, 47, 48 and 63 with the benches' own extraction, deck and reader
(`tests/benches/block_ring.tcl`) and compares them with the committed report.

`blocks/dcoen_ring` (fe_dcoen_1 and four trim stages in a ring of kit inverters, placed by the
project's own OpenROAD scripts) is gone: dco64 holds its cells in a ring too, through the flow
a user has, and the checks of its tests (the pin-access, legalizer and PDN-hook copies, the STA
and DRC limits) run on dco64; the copy whose cell was moved off its site before the project's own
improve_placement step is now the fragment without its legalizer hook, which the stock detailed
placement fails. The project's own scripts remain as the fragment's hooks.

## Tests

`make test` runs `tclsh tests/run.tcl`: one worker per core (`-j N` or `FETSIZE_JOBS` to set
it), each test in its own tclsh and its own run folders. Tests run in the request's CI order, a
group at a time: the central cells with the blocks (and the study), then the sequential cells
with their Liberty arcs (setup, hold, clock-to-output, pulse width), then every further cell. A
group's cell tests run over its own cells (`FETSIZE_CELLS`); a group runs only when every group
before it has passed, and the runner prints which group it stops and why
(`tests/00_format/07_groups.tcl` checks both). Within a group the format tests run first and
alone; the first test of a level (02_cells/00_rebuild, 04_blocks/01_route) builds what the rest
of the level reads. A passing test's caught cases (planted faults, copies just past a limit) are
printed under it. `tclsh tests/run.tcl '02_cells/5*'` runs a subset.

Each figure is computed once per run. 02_cells/00_rebuild is the build stage (`tcl/build.tcl`,
the same as `make lib`): every cell of the group rebuilt from source, then a task per cell and
corner (its Liberty, a trim cell's ring, a TDC bin's code density and tau) on a pool of the
runner's workers, the heaviest first, each into its content-keyed cache under build/, then the
views of each cell into build/lib/<cell>/. The tests after it read those (and say so: a test
that finds its figure missing fails instead of simulating it again); what they simulate is their
own: independent benches at a fixed list of points, planted faults, copies just past a limit.
Figures of kit-built circuits (the trim ring of kit stages, the kit TDC bin's code density and
tau) change only with the kit: `make kitref` simulates them into a committed report per cell
(`cells/<cell>/<cell>.kitref.md`, naming its run), which the views read and
`tests/02_cells/47_kitref.tcl` checks by re-simulating a fixed list of its points. Each bench's
time step and window are the ones `make converge` ran (`tests/bench/converge.md`: every figure
within a tenth of its gate's tolerance of a run at a fifth of the step and of one with a longer
window); `tests/00_format/08_converge.tcl` fails when the tech data leaves them.

Every planted fault, damaged copy and case just past a limit names the gate that must catch
it and what that gate must say (an FE code, a netgen mismatch class, a figure past a named
limit, a DRC rule); it counts as caught only then, and any other outcome fails the test
(`tests/judge.tcl`, `tests/tools/lvs_damage.tcl`, `tests/blocks.tcl`). Each damage test also
runs one copy that crashes its bench (a netlist with a syntax error, a missing file), which must
be judged a failure of the bench and not a catch; CI prints those lines (`bench:` or `crash
copy:`) beside the caught ones. Faults are copies the tests patch themselves (a netlist, a
layout, a config, a generator in a scratch copy of the package), never a switch of the product;
each patch says in its first lines that it is a deliberate test bug and which gate must catch
it. A check that cannot run fails: netgen that wrote no report (FE-0506), a block timed
without its SPEF, a datasheet without its bench's figures (no estimate or pending row), a
FETSIZE_CELLS or a test pattern naming nothing.

Among the tests ready, the runner starts the heaviest first, by `tests/weights` (seconds per
test, measured on the run its header names; each run writes its own to build/tests/weights),
so that no long test is left to run alone at the end. After each group it prints the
test-minutes the group took and each cell's share (`== group central: N test-minutes (...)`),
so the cost of one more cell shows in every CI log.

## Layout of the repository

- `tcl/` the fetsize package, a file per concern: `paint` (gen_rect, gen_wire, gen_contact,
  gen_tran, gen_inv; runs in Magic), `template` (the double-height frame), `extract` (Magic runs),
  `spice` (ngspice sessions), `score` (bench kinds), `loop`, `batch` (candidates painted,
  extracted and simulated together), `elmore` (the Elmore model), `codes` (the code-to-period ring
  of trim cells), `line` (the delay-line bench of coarse units), `tdc` (the line of TDC bins),
  `density` (the code density of a TDC line), `tau` (a flop's metastability time constant),
  `netlist` (a netlist offered as R+C extracted is compared with the layout's own extraction),
  `access` (pin access), `signoff` (DRC, LVS),
  `lef`, `klayout`, `char` and `char/` (`bench`, `info`: characterisation, timing records of
  cells with several outputs; `ff`, `seq`, `constraint`: sequential cells, their state, setup,
  hold and pulse widths) and `views/` (`liberty` and `liberty_seq` writers, `reader` and
  compare, `verilog` and `verilog_seq`, `datasheet`, `sheet_multi`, `codes_sheet`, `tdc_sheet`,
  `kit`, `kitref` and `kitref_check` (the committed kit references and their check), `command`),
  `build` (the build stage), `block` (the stock flow on a block and its gates: `block_lvs`,
  `block_sta`, `block_spec`; `blockcodes`: a routed DCO's codes from its merged GDS; `openroad/`: the hooks' taps, rows and legalizer, the rail check,
  OpenRCX, sta); `main.tcl` is the command line. `klayout/` holds the KLayout Python scripts.
- `orfs/` the library's fragment for OpenROAD-flow-scripts (`fetsize.mk`) and its hook scripts.
- `tech/` rules, template, devices, corners, tuning, code-bench and Liberty settings as data.
- `cells/<cell>/` one folder per cell, every view side by side as `<cell>.<view>`: `.tcl`
  (generator: `_defaults`, `_check`, `_width`, `_draw`), `.cdl` (by hand), `.lef`, `.<corner>.lib`, `.v`,
  `.datasheet.md` (and `.period.png` for a cell with trim codes), `.tune.md`, `.kitref.md` (the
  kit-built circuits beside it, for a trim cell and a TDC bin), and `.bench.tcl`,
  what the independent benches (`tests/benches`) need that no view says (the arc they
  re-simulate); a new cell is a new folder and nothing else, and its damage table (the
  deliberately damaged netlists tests 50 and 52 plant) is `tests/cases/damage/<cell>.tcl`.
- `blocks/<block>/` RTL, SDC and a short `config.mk` for the stock ORFS Makefile on sky130hd;
  a DCO's code report `<block>.codes.md` and its plot `<block>.period.png` (make block-report).
- `studies/<study>/` cells drawn for a study, their benches and reports, out of the library.
- `tests/` numbered by level: `00_format`, `01_primitives`, `02_cells`, `04_blocks`, `05_studies`; inputs the
  project writes in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`,
  independent SPICE benches in `tests/benches/`, the tools that make the tests' damaged copies
  (deliberate test bugs) in `tests/tools/`, benchmarks in `tests/bench/` (the loop's
  batching; the convergence check and its report `converge.md`), measured test weights in
  `tests/weights`.
- `UNMET` lists every figure not yet met (CI prints it); no release is cut while it has a row.

## Tools

Magic 8.3, netgen 1.5, KLayout 0.30 (with `sky130A_mr.drc`), ngspice 45 with the kit's combined
models, OpenROAD-flow-scripts (its Makefile, Yosys, OpenROAD, OpenSTA, its sky130hd platform;
`FLOW_HOME`, default /opt/orfs/flow), Icarus Verilog, gnuplot
(pngcairo, the datasheets' plots) and tclsh 8.6 with tcllib (`yaml`, `json`). `.ci/deps` checks for
them and installs the Debian packages it can (tcl, tcllib, make, gnuplot-nox); the EDA tools and the kit come with the machine image.
Every package the request names is used as served; none had to be replaced.
