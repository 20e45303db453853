Design review
=============

The table lists the findings against the design of trawlib. Each row gives the
failing case, its severity, the fix or the reason there is none, and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 26 12 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The window ended with the output within 1 % of VDD, but the full
       C·VDD² was subtracted, so the energy of a rising output was understated
       by the share of the load charge that the supply had not yet delivered.
     - high
     - The load term is VDD·C·(v_end − v_start) over the window. A window
       closes only when the load has less than 0.1 fJ left to draw and the
       supply current has settled.
     - ``tests/test_model.py`` (energy formula). ``trawlib check unseen``
       (window four times as long, separate load term). ``trawlib check second``
       (energies within 1 %). The planted fault ``drop_cv2`` in
       ``signoff/sg13g2_typ.toml``.
   * - R2
     - The own power sum weighted output groups by the probability of their
       ``when``, which OpenSTA 3.1.0 ignores, so a 1 % gate against OpenSTA
       could not pass. On the mux2_1-like cells of
       ``tests/test_power_model.py`` at 1e8 toggles a second and duty 0.5 on
       every input, OpenSTA gives 25.0 nW with S in one group of 0.3 fJ, and
       30.0 nW with S in two groups, of 0.3 and 0.3 fJ or of 0.2 fJ when !A&B
       and 0.4 fJ when A&!B. A state-weighted sum, each group weighted by the
       probability of its ``when``, gives 25.0 nW in all three cases. At
       duties of 0.8 on A, 0.3 on B and 0.6 on S the unequal groups give
       35.43 nW in OpenSTA against 34.60 nW state-weighted.
     - high
     - The own power sum (``trawlib power``) weights each output group by
       the related pin's density times the probability that the output is
       sensitive to it, over the groups of the same ``related_pg_pin``,
       without ``when``, as OpenSTA does. The chapter "Power", section
       "Model", lists its rules and how each was measured.
     - ``tests/test_power_model.py``: the mux cases as hand calculations,
       with the state-weighted sum beside them, and the same cases run
       through OpenSTA 3.1.0, which must give the hand figures within 1 %.
       ``make power`` in ``make test`` (``trawlib check power`` on two
       designs of the sg13g2 library and one of the twins, 1 % for each
       instance and the total).
   * - R3
     - The convergence rule was relative only, which an energy near zero
       cannot meet, and some output-fall energies of xnor2_1 lie near zero.
     - high
     - Absolute floors. Energies must move by less than 0.25 % or 0.05 fJ,
       delays and transitions by less than 0.2 % or 0.05 ps. The maximum step
       follows the input ramp up to a ceiling.
     - ``trawlib convergence``, run by ``make test`` and, for the committed
       report ``reports/sg13g2_typ/convergence.md``, by ``make reports``. At
       commit ca7349b it finds 964 figures of the seven cells and none over
       its allowance. On the twins, ``trawlib convergence
       configs/sky130hd_tt.toml -j 8`` on the work tree of commit 26371b9
       finds 964 figures and none over its allowance.
   * - R4
     - A failing test case of the project listed as ``miss:NAME`` would fail
       the lock, which admits only ``tool:`` rows beyond the locked ones.
     - high
     - The locked pending list holds ``miss:*`` and ``arc:*``. A listed miss
       is a strict expected failure that names its row.
     - ``tests/test_pending.py``, which keeps strict expected failures and
       ``miss:`` rows in step.
   * - R5
     - The templates of the sky130_fd_sc_hd library carry placeholder
       indices 1 to 7, and its cells have the supplies VPWR, VGND, VPB and
       VNB.
     - high
     - The config of the twins reads each cell's first grid from its own
       tables in the kit file (``indices = "cell"`` in ``[templates]``), and
       an index 1 to N is refused as a grid, from a template or from a cell's
       table. The config names the four supplies, each on a source of its own,
       and energy and leakage count VPWR and VPB together. Each cell takes the
       kit's ``pg_pin`` groups, which must be the config's supplies in the
       config's roles (chapter "Characterisation", sections "Kit and corner"
       and "Grids and refinement").
     - ``tests/test_grid.py`` (a placeholder in a template and in a cell
       table, two grids in one cell, inv_1's grid read from the kit file).
       ``tests/test_library_build.py`` (the kit's pg pins in place, pins
       unlike the config, a kit without pg pins). ``tests/test_written_library.py``
       (the library of the twins carries the kit's pg pins and no
       placeholder index).
   * - R6
     - Under the kit's even split between edges, rise and fall of xnor2_1
       differ by at most 1.65 fJ in the kit's shipped
       ``sg13g2_stdcell_typ_1p20V_25C.lib``, inside the 2 fJ floor, so a swap
       of the two would pass.
     - high under the even split, avoided by the per-edge rule
     - The per-edge rule is kept. The second simulation of internal energy is
       placed where rise and fall differ most. In the committed library
       ``lib/trawlib_sg13g2_typ_1p20V_25C.lib`` this is, for nand3_1, C when
       A&B at 2.5074 ns and 10.6 fF (14.3 fJ and 5.6 fJ).
     - ``tests/test_second.py``, where a swapped edge and a dropped load term
       in a copy of nor2b_2 both fail. The planted fault
       ``xnor2_swap_rise_fall`` is a ``[[fault]]`` of
       ``signoff/sg13g2_typ.toml``. Its patch
       ``tests/faults/xnor2_swap_rise_fall.patch`` swaps the output rise and
       fall tables of xnor2_1 in the builder, and ``signoff run`` in ``make
       test`` builds the sample library with the patch applied and requires
       ``trawlib check unseen`` on xnor2_1 to report a miss.
   * - R7
     - ``OMP_NUM_THREADS=1`` leaves ngspice 45 on two threads.
     - medium
     - The ``.spiceinit`` of each run folder sets ``num_threads=1``.
     - ``tests/test_worker.py``, which reads one thread from ngspice with
       ``OMP_NUM_THREADS=4`` set.
   * - R8
     - Under the per-edge rule a comparison with the kit table by table means
       nothing, because the kit splits the energy of a toggle evenly between
       its edges.
     - medium
     - ``trawlib check kit`` compares rise plus fall of each group, states
       matched by logic, an output group together with the input-pin group of
       its toggling pin in both libraries, and draws the per-edge errors in a
       second, labelled histogram.
     - ``tests/test_kit_power.py``. ``reports/sg13g2_typ/kit_power.md``
       (median 7.47 % over 1,834 points at commit 9ac76ba) and
       ``reports/sky130hd_tt/kit_power.md`` (9.49 % over 1,743 points).
   * - R9
     - Grouping at 2 %, probes at interval midpoints only, which leave the
       cell centres unprobed, and integration at 0.5 % together exceeded the
       bound of 5 % or 2 fJ.
     - medium
     - Probes at cell centres too, grouping at 1 % or 0.25 fJ, integration at
       0.25 % or 0.05 fJ. Together with the refinement bound of 2.5 % or 1 fJ
       this uses at most 3.75 % or 1.3 fJ.
     - The refinement log in the raw files. ``tests/test_model.py`` (grouping
       and probe bounds). The convergence study. ``trawlib check unseen``.
   * - R10
     - ``abc -liberty`` fails on a library written by subset or merge that
       lacks an inverter.
     - medium
     - A derived library maps by Yosys ``extract`` against a design built from
       its own cell functions. The characterised library maps through ABC.
       Its tables name templates of their own size, because ABC stops when
       the index of a table and that of its template differ in length
       (chapter "Characterisation", section "Written library"). ABC needs a
       two-input gate as well (chapter "Liberty files", section
       "Consumers"), which the seven-cell library of each kit has. It maps
       ``tests/cases/mapping/small_logic.v`` through ``abc -liberty``.
     - ``tests/test_consumers.py``, which maps each derived library of both
       kits that the tests write by ``extract`` and has OpenSTA read it with
       no warning, and which runs ABC on the committed and the built library
       of each kit.
       ``tests/test_library_build.py`` and ``tests/test_written_library.py``
       (template sizes).
   * - R11
     - ``merge`` accepted a typical and a slow subset under one 1.2 V, 25 C
       header.
     - medium
     - Merge compares every library attribute that a cell can inherit or refer
       to, among them the units, thresholds, nom_process, nom_voltage,
       nom_temperature, default_operating_conditions and voltage_map, and
       same-named header groups such as templates. The error names both
       values and both files.
     - ``tests/test_liberty_edit.py``, with two headers that differ only in
       nom_voltage in both orders, one case for each compared item and one
       for a template of the same name with another index.
   * - R12
     - A first window taken from whichever neighbour had finished makes the
       library depend on ``-j``. A near-zero energy moves with the window
       even when every settle rule holds, and ``rebuilt`` allows energies 1 %
       with no floor.
     - high
     - First windows come from a fixed ladder, 2^(k/4) ns. The template round
       takes the ladder length that covers the config formula. A later round
       takes the ladder length that also covers the windows which the
       bracketing grid points of the same state needed in earlier rounds, and
       those rounds are complete before a later one starts. The span of the
       fine step is derived from the point and its window alone.
     - ``tests/test_children.py``: mux2_1 on a 2x2 grid with refinement, raw
       records at one and eight slots compared record for record, and the
       same six inv_1 points run in two children and in six.
   * - R13
     - Accepting an arc at the full 5 % or 2 fJ on each state's own table uses
       the budget twice, so a probe just inside the acceptance bound can fail
       the unseen-point check.
     - high
     - The half bound stays the refinement target. Acceptance judges every
       probe against the written tables (for energy the mean of the grouped
       class) at 3.75 % or 1.7 fJ for energy and 4.8 % or 1.95 ps for delay
       and transition. Probes between the two are counted in the refinement
       log.
     - ``tests/test_acceptance.py`` (a probe between target and acceptance,
       one just past each bound, the worst in both orders, the class mean).
   * - R14
     - The CI table counted grid transients twice and its probing rule saved
       nothing, and the sample that CI would characterise alone lacked xnor2_1
       and buf_8, which the planted faults rebuild from.
     - high
     - The table is redone from the measured counts of ``make bench``
       (``reports/bench.md``). Refinement probes cell centres only, and a
       round after the first probes only the states that missed. The seven
       cells do not fit, so CI characterises the sample of
       ``configs/sg13g2_typ_sample.toml`` (xnor2_1 and buf_8, with nor2b_2
       for hidden power in the second simulations), writes it as a library of
       its own next to its committed copy and assembles the seven-cell
       library by subset and merge, as the chapter "Characterisation"
       describes with the measured reason.
     - ``reports/bench.md``, ``tests/test_model.py`` (probe patterns),
       ``tests/test_library_build.py`` (subset and merge give the whole build),
       ``tests/test_config.py`` (sample config), the ``rebuilt`` pairs and both
       faults of ``signoff run``.
   * - R15
     - A child that fails its whole share on one bad point would lose the rest
       of the share, and a per-share time-out discards finished work.
     - medium
     - A child returns one record a point. On a death or a controlled exit of
       ngspice only the point in flight fails. It is retried once, and a fresh
       child forked from the clean load takes the rest. A runaway transient is
       bounded by ngspice's ``stop after`` count of time points
       (``max_time_points``), not by seconds.
     - ``tests/test_children.py``: a child killed once (the point is retried
       and equals the serial record), killed twice (the point fails alone), a
       controlled exit twice, and a child that loads the model a second time,
       which is counted as a second load and gives the serial records
       (``test_a_second_load_in_a_child_is_counted``).
   * - R16
     - Two rules of the own power sum differed from OpenSTA 3.1.0 as
       installed. OpenSTA takes the related pin's edge for every power group
       of a pin pair from the sense of the first timing group of that pair,
       non_unate counting as positive. A mux-like S with a 10 ps rise and a
       1 ns fall slew gives 15 nW or 765 nW by the order of its timing groups
       alone. OpenSTA also weights conditional leakage by the probability of
       its ``when`` (100 pW when S and 10 pW when !S with S high 90 % of the
       time gives 91 pW). Both sets of figures are those of
       ``tests/test_power_model.py``.
     - medium
     - The own sum takes the first timing group's sense and weights
       conditional leakage by the probability of its ``when``, with
       ``cell_leakage_power`` for the states that no group of nonzero leakage
       covers. The library writer puts the timing group without ``when``
       first.
     - ``tests/test_power_model.py``: both timing group orders and a
       non_unate first group on a related pin with unequal rise and fall
       slews and energy tables of different slopes, and conditional leakage
       at a duty of 0.9 with and without ``cell_leakage_power``, as hand
       calculations and through OpenSTA 3.1.0.
       ``tests/test_library_build.py`` checks that the group without
       ``when`` is written first.
   * - R17
     - Leakage at ``gmin`` 1e-15 S fails the 0.5 % convergence row on
       sky130: sky130_fd_sc_hd__a221oi_1 in A1&A2&!B1&!B2&!C1 gave 0.2053 pW
       at 1e-15 S, 0.1892 pW at 1e-16 S and 0.1874 pW at 1e-18 S, and 16 of
       its 32 states moved by 1.4 % to 8.5 %. A leakage check solving at the
       same ``gmin`` shares the bias and cannot see it.
     - medium
     - Every leakage operating point runs at ``gmin`` 1e-18 S, in the worker
       and in the leakage check's own deck, and the worker sets the
       transients' ``gmin`` and ``reltol`` back after the states. The
       convergence study solves every state again with ``gmin`` and
       ``reltol`` divided by ten and allows 0.5 %. The signoff configuration
       of the twins runs signoff's leakage at the same ``gmin``
       (``[spice] options``).
     - ``tests/test_leakage_states.py`` (a reverse-biased diode shows the
       option reaching the operating point and being set back, inv_1's
       options before and after its states), ``tests/test_convergence.py``
       (a state just past 0.5 %, both orders), ``trawlib convergence`` in
       ``make test`` and ``reports/sg13g2_typ/convergence.md``. On the
       sky130 states, the leakage row of the convergence study of the twins
       (``trawlib convergence configs/sky130hd_tt.toml -j 8`` on the work tree
       of commit 26371b9, 60 states, the largest change 0.045 %, nand3_1 in
       A&!B&!C), and ``trawlib check leakage`` on the twins' sample in ``make
       test``.
   * - R18
     - The CI table of the architecture (section "CI") did not add up. Its
       rows summed to more than its stated total, the signoff run had no row,
       and the sample took longer in a measured CI log of commit 21cf3c2 than
       the table gave. With the twins and two more sg13g2 corners, each with a
       sample, checks and a whole signoff run, the estimate passed the 60
       minutes that CI may take.
     - high
     - The CI table is filled from a measured run of a clean clone on two
       cores, step by step with each signoff run. The twins enter CI with a
       sample of two cells (nor2b_2 and xnor2_1), and further corners enter
       CI only when a measured run leaves room for them under 40 minutes.
     - The CI table of the chapter "Characterisation" (section "CI run"):
       a clean clone of commit 5cd3019 on two processors took 2,188 s with
       the four libraries, its 27 steps adding up to the whole, each signoff
       run among them (73 s, 26 s, 22 s and 26 s).
   * - R20
     - The flip-flop cannot be added to the tt library: signoff reports "1
       cells of the lib are not in library.cells", and the project cannot
       extend the locked cell list ("library.cells is already set ... by an
       included file").
     - high
     - The locked limits files of tt, ss and ff list sg13g2_dfrbpq_1, and the
       locked pending list holds its row at each corner until it lands.
     - ``signoff lock`` and the lock check of every ``signoff run``: the
       three signoff runs of sg13g2 in ``make test`` end with the flip-flop's
       row open (``sg13g2_typ:liberty:sg13g2_dfrbpq_1/tt/present`` and its
       ss and ff rows) and no other liberty item failing.
   * - R21
     - A corner configuration without a locked limits file has no legal
       pending row: a cell left out at ss
       (``sg13g2_slow:liberty:sg13g2_buf_8/ss/present``) fails the lock with
       "1 pending rows are not on the locked list", so a miss would fail CI
       instead of being listed.
     - medium
     - Locked limits files for ss and ff, and locked rows for every cell at
       each corner. ``signoff/sg13g2_slow.toml`` and
       ``signoff/sg13g2_fast.toml`` include them, and the rows of the seven
       cells were removed as each corner's library landed.
     - ``signoff run signoff/sg13g2_slow.toml`` and ``signoff run
       signoff/sg13g2_fast.toml`` in ``make test`` (rebuilt 2 of 2, arcs 481
       of 484 at ss and 483 of 484 at ff, the items on the list as faults of
       signoff), and ``signoff lock``.
   * - R23
     - With both kits, three corners and one-cell samples costing a third of
       the tt sample, CI came to about 42.5 minutes before the corner and
       flop checks, past the 40-minute rule, so ss and ff would never enter
       CI.
     - medium
     - The corner samples are inv_1 alone (377 transients at ss and 373 at
       ff, under 31 s of ngspice CPU each). The flop is in no CI sample. The
       sum is measured step by step on a clean clone.
     - The CI table of the chapter "Characterisation" (section "CI run"): a
       clean clone of commit 6d33d7b on two processors took 1,380 s with both
       kits and the three sg13g2 corners, of which the steps of the slow and
       fast corners took 127.5 s, each signoff run among them.
   * - S1
     - Starting each point from DC overstates the energy of repeated toggles
       in stacked cells, because the first edge also charges floating stack
       nodes. On nand3_1, A rising with B high and C low at 18.6 ps and 1 fF
       gave −1.354 fJ from DC against −2.328 fJ repeated (the script of
       ``tests/test_repeated_edge.py`` run at commit 4b48dca).
     - high
     - Each measured edge is preceded by one full cycle of the same input,
       and the unseen-point reference starts the same way.
     - ``tests/test_repeated_edge.py``, which requires the edge from DC to
       lie more than 0.5 fJ above the repeated one.
   * - S2
     - The written power groups make OpenSTA report a power that differs from
       the state-weighted sum. OpenSTA ignores ``when`` on output groups and
       counts each group as a share of the output's toggles, so the
       mux2_1-like case of R2 gives 30.0 nW with S in two groups against
       25.0 nW in one and 25.0 nW state-weighted.
     - medium
     - None in the library, which keeps one group for each state class,
       because the event energy sum of the study needs the states. The own
       power sum reproduces OpenSTA's model and is gated against
       ``report_power`` within 1 %. The chain study compares both OpenSTA's
       chain energy and the event sum with ngspice
       (``reports/sg13g2_typ/chains.md``).
     - ``tests/test_power_model.py`` (both figures of each mux case), ``make
       power``. ``make study-ci`` in ``make test``.
   * - S3
     - An arc dropped during a build can vanish while CI stays green.
     - high
     - ``trawlib check complete`` compares the items that the cell functions
       call for with the written library. It fails unless each missing item
       matches an ``arc:`` pending row and each such row matches a missing
       item, and it runs in ``make test``. In the study part
       (``src/trawlib/study/``), an event that finds no table in the library
       fails the event sum.
     - ``tests/test_complete.py``. ``tests/test_study_events.py``
       (``test_event_without_a_table_fails`` for an input event without a
       hidden power group, ``test_output_event_without_a_group_fails`` for an
       output event without an output power group).
   * - S4
     - Merge silently changes cells that rely on library defaults, because
       the ``default_*`` attributes are not compared.
     - medium
     - Merge compares each library-level attribute and group that a cell can
       inherit or refer to, the ``default_*`` attributes among them, and
       reports a difference as an error that names both values. An attribute
       set in one header only is a difference too.
     - ``tests/test_merge_cases.py`` (two headers that differ only in
       default_max_transition, both orders) and ``tests/test_liberty_edit.py``.
   * - S5
     - Merge refused two subsets of one asap7 file, because a header that
       holds several groups of one name and argument (three
       ``normalized_driver_waveform (waveform_template_name)``) was compared
       group against the last group of that key.
     - medium
     - Groups that share a name and argument are paired in their order in
       the file, and both headers must hold as many.
     - ``tests/test_liberty_edit.py`` (three such groups, equal and then
       differing in the second, both orders, and another count)
   * - S6
     - ``set`` could not add a second ``voltage_map``: a path without an
       index replaced the map of VDD by that of VSS, ``voltage_map[1]`` was
       out of range, and nothing could be removed, so trawlib's cells could
       not be put into the kit's library.
     - medium
     - A last step with arguments (``voltage_map(VSS)``) addresses the
       complex attribute whose values begin with them, and a path without
       arguments may not change the supply of a ``voltage_map``. ``set`` takes
       several pairs, and ``remove`` removes attributes and groups. The cell
       swap is a recipe in the Liberty chapter.
     - ``tests/test_liberty_edit.py``, and ``tests/test_swap.py``, which runs
       the recipe from the manual, reads the result with OpenSTA and maps a
       design with Yosys
   * - S7
     - A byte that is not ASCII outside a string (``\xddrelated_pin``, or
       five bytes before a quoted value) was read as part of a word, so a
       file that OpenSTA refuses round-tripped.
     - medium
     - Outside strings and comments the lexer reads printable ASCII, space,
       tab and line ends only, and any other character is an error at its
       line and column.
     - ``tests/test_liberty_parser.py`` (both byte cases in
       ``tests/cases/bytes/``, each class of character at four places), and
       ``tests/test_liberty_mutation.py`` (inserted characters at 300 places,
       inside and outside strings and comments)
   * - S8
     - The characterisation chapter said that the header keeps the kit's
       ``default_*`` attributes, but the six ``default_wire_load*`` attributes
       were dropped, and the written operating conditions had a name of their
       own for the kit's own corner.
     - low
     - The chapter lists what the header keeps and drops, with the reason for
       the wire-load models. The kit's ``operating_conditions`` group at the
       corner is written with its name, ``in_place_swap_mode`` is kept, and
       each cell keeps the kit's ``cell_footprint``.
     - ``tests/test_library_build.py`` (the kit's group at the corner, and a
       voltage just off it), ``tests/test_swap.py``
   * - S9
     - Leakage counted from the supply alone misses the gate leakage that an
       input held high draws from the cell that drives it. On sg13g2 that is
       a quarter of the state or more: inv_1 with A high draws 45.0 pA from
       VDD and 20.4 pA through A, 54.0 pW from VDD alone against 78.5 pW in
       all, where the kit gives 82.5 pW.
     - high
     - The leakage of a state is what every source of the deck delivers at
       its operating point, the supplies and each input held high. The raw
       file keeps the current of every source, and the kit comparison
       reports the share of the supplies and of the inputs.
     - ``tests/test_leakage_states.py`` (the power of each inv_1 state by
       hand from the printed currents), ``trawlib check leakage`` in ``make
       test`` (an independent deck with its own sign convention)
   * - S10
     - OpenSTA 3.1.0 counts a ``leakage_power`` group only when it has no
       ``related_pg_pin`` or names a pin of ``pg_type`` primary_power. Two
       more groups on an nwell pin (1 pW when S, 1000 pW when !S) beside
       100 pW when S and 10 pW when !S at a duty of 0.9 still give 91 pW.
       Leakage written on a bias pin would be lost to ``report_power``.
     - medium
     - The library writes every leakage group on the primary power pin
       (``related_pg_pin : VDD``, on sky130 ``VPWR`` with VPB counted in the
       same figure). The own power sum leaves out groups on other pg pins as
       OpenSTA does.
     - ``tests/test_library_build.py`` (groups on the primary pin with bias
       pins present), ``tests/test_power_model.py`` (groups on an nwell pin
       and on a second primary_power pin, as hand calculations and through
       OpenSTA 3.1.0)
   * - S11
     - The manual called the group without ``when`` the slowest state; each
       entry is the largest over states (xnor2_1 A, tt, 2.14 ns, 1.2 fF, at
       3b4d60c: delay 323 ps of B, transition 230 ps of !B).
     - low
     - The manual says so.
     - None
   * - S12
     - Whole-swing capacitance loaded drivers with late charge: a fanout path
       through nor2b_2 A ran 13.6 % slow at tt.
     - high
     - The path is pin-loaded and bounded at 20 % (S15).
     - ``trawlib check paths --fanout``, three corners
   * - S13
     - Capacitance up to the threshold left transitions short: chains with
       fanout on every net ran 23.7 % fast at ss.
     - high
     - The whole charge (S15).
     - Chains of ``trawlib check paths --fanout``
   * - S14
     - The late charge without ``when`` charged hidden toggles as sensitizing
       ones, 4.2 fJ over at ff.
     - high
     - Still states without ``when``, each moving class with its own.
     - Late-charge rows of ``trawlib check unseen``
   * - S15
     - Shares fitted to the gate's paths left fanout-eight chains 13.1 % fast
       at ss.
     - high
     - The whole charge. Pin-loaded paths get 20 %, where the kit's library
       also misses 10 %.
     - Chains and paths into five inv_1 of ``check paths --fanout``
