Energy study
============

The study checks the written library on small circuits instead of single cells. It
draws 120 chains of three to six cells from the seven cells of the config, each with 24
test vectors. ngspice simulates every chain on the extracted layouts over its vectors
and gives the energy the supply delivers. trawlib predicts the same energy from the
library tables by summing the events of a zero-delay walk through the vectors, and
OpenSTA does it from a VCD. A second part compares OpenSTA's path delays with ngspice on
sensitised paths of the chains.


Chains and vectors
------------------

``trawlib study chains CONFIG`` draws the chain list and the vectors from ``[study]
seed`` and writes ``study/sg13g2_typ/chains.txt`` and ``study/sg13g2_typ/vectors.txt``.
Both files are committed. Each starts with comment lines that name the command and say
how the list was drawn. The cells and their pins come from the config's written library,
so the command needs ``build/lib`` (``make characterize`` or ``make sample``).

The draw uses Python's ``random.Random`` with the seed. Each chain gets a uniform length
from ``shortest`` to ``longest``, each stage a cell uniform among the config's cells, and
each later stage a driven pin uniform among the inputs of its cell. A list in which a cell
is in fewer than ``least_per_cell`` chains is drawn again from the same generator. After
100 attempts the command fails and names the cell that fell short. The committed list
came from the first attempt. It holds 33 chains of three cells, 29 of four, 35 of five
and 23 of six, and each cell is in 51 to 62 chains, as its comment lines say.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Name
   * - Chain
     - ``chain_000`` to ``chain_119``
   * - Instance of stage k
     - ``uk``
   * - Output of stage k
     - ``nk``, the last stage's output is ``y``
   * - Primary input
     - ``ik_PIN`` with the pin spelled as in the library, for example ``i2_A0`` or
       ``i0_B_N``, in stage order and then pin order
   * - SPICE supplies and load
     - ``vdd``, ``vss`` and ``cload_y`` of ``last_load_ff`` (10 fF) on ``y``

A line of the chain list reads ``chain_007 sg13g2_nand3_1 sg13g2_inv_1:A
sg13g2_mux2_1:S``. The first stage is named by its cell, each later stage by its cell and
the input pin that the previous output drives. All other inputs of a stage are primary
inputs. A line of the vector list reads ``chain_007 initial i0_A=1 i0_B=0 ... toggles
i0_A i2_S ...``. Vector 0 is the initial state, and vector k is vector k − 1 with toggle
k flipped, so consecutive vectors differ in exactly one input.

The vectors of a chain come from a generator seeded with the study seed and the chain's
name. The initial state is uniform. Each of the 23 toggles is drawn among the inputs whose
flip changes the output of a stage that has not toggled yet, and among all inputs once
every stage has toggled. A sequence that leaves a stage still is drawn again, up to 100
times. Every stage can toggle in these chains, since each stage has its own primary inputs
besides the driven pin and no cell has a constant function. In the committed list every
stage output of every chain toggles at least once, which ``tests/test_study_chains.py``
checks.

A chain is described once, as a ``Netlist`` of the power package. Its Verilog and the
SPICE lines of the study's decks are both written from that object. The SPICE lines are
one ``x`` line an instance on the subcircuits of ``build/extracted/CELL.spice``, with the
ports in the order of each ``.subckt`` line. For the first 20 chains of the list the tests
read the Verilog back and compare its instances, pins and nets with the SPICE lines.

Reading the lists fails with the file and line on a garbled line, on a cell that is not
in the library, on a driven pin that is not an input of its cell, and on a vector that
names an input its chain does not have or leaves one without an initial level.


Measured energy
---------------

``trawlib study simulate CONFIG [--chains N | --ci] [-j N] [--halved] [--quiet]``
simulates the first N chains of the list (default ``[study] chains``, ``--ci`` takes
``ci_chains``). Each chain runs in a spawned worker that loads the models and the chain's
deck once through libngspice, with the kit's ``.spiceinit`` beside the deck and
``set num_threads=1``. A worker starts only when the scheduler of the simulation core
(``spice/pool.py``) grants it a slot, so at most ``-j`` workers run at a time. The results
go to ``build/study/sg13g2_typ/measured.json``, one record a chain with its energy, time
points, transients and CPU time.

Each primary input is a PWL source that holds the level of vector 0 and ramps full swing
in ``ramp_ns`` (100 ps) from k × ``spacing_ns`` for toggle k. The transient starts from
the DC operating point of vector 0 and ends at 24 × 2 ns = 48 ns. The step control is the
characteriser's. Breakpoints hold the fine step of the 60 ps slew (7 ps) over each input
ramp and the ``fine_span_ns`` after it, and the settle step of 0.1 ns bounds the step
elsewhere, with the integration options of ``[simulation]``. The measured energy is VDD
times the integral of the current that the power supplies deliver over the whole 48 ns,
so the leakage is part of it. The input sources are separate sources, and the energy they
deliver into the input pins is not counted. The record keeps it apart as
``input_sources_fj``, together with ``static_fj``, the leakage of vector 0 over the
sequence.

A transient that reaches ``max_time_points`` (200000) is stopped by ngspice's ``stop
after`` count. Such a chain, a deck that ngspice refuses and a worker that ends without a
result each fail the chain with its name and the reason. A failed chain has no energy in
the file, and the command exits with status 1.

``--halved`` runs each chain a second time in the same worker with the fine step and
the settle step halved, so that the step control can be judged on the chains themselves.
The record of each chain also keeps ``latest_crossing_ns``, the latest half-supply
crossing of a stage output after its toggle, which shows whether the outputs moved
inside the 0.6 ns of ramp and fine span.

A second simulation checks one chain from an independent deck. A test of
``tests/test_study_chains.py`` fills the deck template ``tests/cases/study/second_chain.sp``
with the shortest chain of the list and its sources and runs it with the ``ngspice``
program at a fixed step of 7 ps. A current-controlled source copies the supply current
into a 1 fF capacitor and ``.meas`` reads the charge at 48 ns. Its energy must lie within
1 % of the study's figure for the same chain. The deck shares the chain's SPICE lines and
PWL sources with the study. Its step control, the integration of the supply and the
ngspice program are its own.

The CPU time of a chain is that of its worker process, model load included.
``make study JOBS=6`` at commit ce04137 ran all 120 chains in 203 s of wall time, with
9.25 s of CPU a chain, on this machine while other jobs used five of its eight cores. In
the CI run of commit 78ecbe9 on two cores, the 30 chains of ``--ci`` took 111 s (chapter
"Characterisation", section "Run time").

In ``reports/sg13g2_typ/chains.md`` (see `OpenSTA against the event sum`_) the energies
of the 120 chains run from 78.0 to 2,768.6 fJ, with a median of 285 fJ, and no chain
failed.


Event sum
---------

The event sum predicts a chain's energy over its vectors from the library's
tables, one event at a time (``trawlib.study.events.event_sum``). trawlib's
zero-delay simulation settles every net for each vector. Between two vectors
one primary input toggles, and every instance with a changed input has one
event, at the time of the toggle. Because each stage feeds exactly one input of
the next, an instance never sees two of its inputs change at once. If it did,
the sum would stop with an error, as it cannot order them.

Each event takes its tables from the state of the cell's inputs before the
toggle.

- When the output toggles, the energy is the output pin's ``internal_power``
  group related to the toggling pin whose ``when`` holds, ``rise_power`` for a
  rising output and ``fall_power`` for a falling one. Where the pin has groups
  with ``when``, a group without ``when`` is not used. A single-input cell has
  only the group without ``when``, and that one is used.
- When the output stays, the energy is the hidden power of the input pin, from
  its ``internal_power`` group whose ``when`` holds, ``rise_power`` for a
  rising input and ``fall_power`` for a falling one. The input pin's group
  without ``when``, and its groups that hold while the output toggles, are the
  late input charge, which is not taken here but with the net's switching
  energy below.
- An event that finds no table, or finds two groups that hold, stops the sum
  with an error that names the cell, the pin, its edge and the levels of the
  other inputs. No event is ever given a zero.

The output table is read at the event's input slew and the load of the output
net. A primary input is a ramp of ``ramp_ns`` over the full swing, so its
20 % to 80 % slew is 0.6 times ``ramp_ns``, 0.06 ns in the study. The slew of a
net that a cell drives is the ``rise_transition`` or ``fall_transition`` table
of the timing group of that event, the one related to the toggling pin whose
``when`` holds, at the event's input slew and load. The next cell sees the
slew of the net's last event. The load of a net is the sum of the capacitances
of the input pins on it, plus ``last_load_ff`` on the chain's output ``y``.
The sum takes each pin's ``rise_capacitance`` for a rising net and its
``fall_capacitance`` for a falling one, which differ because the capacitance
takes a larger share of the charge beyond the delay threshold on a rising input
(inv_1 A at tt, 3.012 fF and 2.648 fF).

Each rising edge of a net that a cell drives adds the net's capacitance times
VDD squared, and the ``rise_power`` of the late input charge of each pin on
the net at the net's slew, from the pin's group without ``when`` and from its
groups whose ``when`` holds in the state of the pin's cell before the toggle
where that cell's output toggles too. Together they are the charge that the supply
delivers into the net (chapter "Characterisation", section "Input
capacitance"). A falling edge adds the ``fall_power`` of the late input
charge, which is zero in the written library, as the charge goes to ground.
Both count as switching energy of the driving cell. Primary input nets add
nothing, because their ideal sources charge them and ngspice's measured energy
does not include that either. Leakage is each instance's leakage in each
vector's state over the vector's spacing, from the ``leakage_power`` group
whose ``when`` holds in that state. The library's leakage of a state also
counts the gate leakage that its inputs draw, which for a cell driven by a
primary input comes from an ideal source that the measured energy leaves out.
Over a 48 ns sequence the mean leakage of a cell comes to 0.003 fJ (inv_1,
58.0 pW) up to 0.031 fJ (buf_8, 638 pW), far below the chain energies.

The prediction of a chain is the list of its events and one entry for each cell
kind. An entry holds the internal and hidden energy of that kind's instances,
the switching energy of the nets they drive and their leakage. The entries add
up to the chain's total. ``trawlib study report`` writes them for each chain to
``build/study/CONFIG/vectors.json`` and every event, with its time, instance,
pin, edges, state, group, slew, load and energy, to ``events.json`` beside it.

A unit test checks the event sum of one two-stage chain of a small library in
``tests/cases/study/`` against a hand calculation written out as arithmetic in
the test. Its three toggles bring a choice between two ``when`` groups, two hidden
events and a net that falls and then rises. Other tests make an event without
a table, two groups that hold and a cell that is not in the library fail.


OpenSTA against the event sum
-----------------------------

For the same chains and vectors, trawlib also asks OpenSTA 3.1.0 for its
average power. Each chain's Verilog is written from the same description as its
SPICE deck, and its VCD from the zero-delay simulation of its vectors, with
time stamps in ps at the vector spacing. ``sta/report_power.tcl`` runs
``report_power`` after ``read_vcd``, with ``set_input_transition`` at the
primary inputs' slew and ``set_load`` of ``last_load_ff`` on the output. The
script sets the load only when ``TRAWLIB_LOAD_FF`` is in its environment, so
``trawlib check power`` runs as before. The design's total power times the
length of the sequence (vectors times spacing, 48 ns) is OpenSTA's energy. The
report fails if OpenSTA does not annotate every port and instance pin from the
VCD.

OpenSTA's figure is an average, and the event sum follows each event. OpenSTA
weighs each ``when`` group by the probability of its condition with
independent inputs at their duties, takes half the sum of the rise and fall
energy per toggle, reads all tables at the greatest slew that propagation gives
a net, and counts half of C times VDD squared for each toggle of a net. The
event sum takes the group and edge of each event, the slew of that event and
one C times VDD squared for each rising edge. Over the 24 vectors of each of the
120 chains in ``reports/sg13g2_typ/chains.md`` of commit fff58f8, OpenSTA's energy lies
between 22.5 % below and 12.9 % above the event sum, with a median distance of 3.9 %.

``trawlib study report CONFIG [--chains N] [--report FILE] [--library LIB]``
reads ngspice's energies from ``build/study/CONFIG/measured.json``, written by
``trawlib study simulate``, for the first N chains of the list (all of them by
default). A chain missing there, or one whose simulation failed, fails the
report, and the error lists each by name with its reason. The measured run must
have the config's vectors, spacing, ramp and load, and each chain the cells of
the list. The report, by default ``reports/CONFIG/chains.md``, gives each
chain's measured, event sum and OpenSTA energies with their relative errors,
the median and the worst absolute relative error of each method, and a scatter
plot of both predictions against the measured energy with the 1:1 line. The
energy that the ideal sources deliver into input pins is not part of the
measured energy, and the report says so.

``trawlib study report CONFIG --ci`` takes the first ``ci_chains`` chains. As committed
in ce04137, ``reports/sg13g2_typ/chains.md`` covered the first 30 chains, measured by
``trawlib study simulate configs/sg13g2_typ.toml --ci -j 2``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Method, first 30 chains
     - Median error
     - Worst error
     - Worst chain
   * - Event sum
     - 1.37 %
     - −5.36 %
     - chain_025
   * - OpenSTA
     - 2.35 %
     - −12.44 %
     - chain_014

The report as it is now committed covers all 120 chains, measured by ``trawlib study
simulate configs/sg13g2_typ.toml -j 7`` and reported at commit fff58f8. OpenSTA lies
below ngspice on 104 of the 120 chains, by 5.38 % on average. Beside the grouping of its power
groups, it charges the late input charge of the pins that the primary inputs drive,
which ngspice's ideal sources supply and the measured energy leaves out, and that
charge is negative in the states that leave a pin's output still (chapter
"Characterisation", section "Input capacitance"). How much of the difference each of
these takes has not been measured apart for this library. The event sum leaves the
primary inputs' late charge out, as it leaves out the switching energy of those nets.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Method, 120 chains
     - Median error
     - Worst error
     - Worst chain
   * - Event sum
     - 0.70 %
     - −6.82 %
     - chain_035
   * - OpenSTA
     - 4.83 %
     - −24.89 %
     - chain_105


Timed paths
-----------

``trawlib check paths CONFIG [--chains NAME ...] [--library LIB] [--step PS] [-j N] [--report FILE]``
compares OpenSTA's delay of one sensitised path of each chain with ngspice. Without
``--chains`` it takes the first ``[study] timed_paths`` (20) chains of the committed list.
``make checks``, part of ``make test``, runs it on the seven-cell library and writes
``build/reports/timed_paths.md``. A chain passes when OpenSTA's delay lies within
``timed_bound_pct`` (10 %) of ngspice's for a rising and for a falling input, and the
command exits with status 1 when any chain misses or cannot run.

The path starts at the first stage's first input in the library's pin order and runs
through each later stage's driven pin to ``y``. Every other input of a stage is held at
the first state that lets the path input move the stage's output. The states are counted
from all zeros with the first listed input as the most significant bit, the order of
``side_states`` in ``trawlib.characterize.logic``. The select of ``sg13g2_mux2_1`` thus
gets A0 low and A1 high, and the path's sense at each stage comes from the cell function
in the same state. A stage whose path input cannot move its output fails the chain.

OpenSTA 3.1.0 reads the library and the chain's Verilog, written from the same
description as the SPICE lines. The side inputs get ``set_case_analysis``, the path input
``set_input_transition`` of 0.06 ns (20 % to 80 % of the 0.1 ns full-swing ramp) and
``y`` a load of 10 fF. ``find_timing_paths -unconstrained -path_delay min_max`` gives the
paths from each input edge to ``y``. The script prints each path's arrival in seconds at
full precision, its end edge and its pins, and trawlib reads every line. Any other line,
a warning included, fails the chain. So does a missing path, a second path of the same
kind, an end edge that differs from the path's sense, or a path through other pins.

ngspice runs the same chain from the extracted netlists with the models, options and
``.spiceinit`` of the characteriser, through the ``ngspice`` program with ``.meas``. The
path input ramps up over 0.1 ns from 0.2 ns and down from 3.2 ns, and the run ends at
6.3 ns. The delay runs from the input's 50 % crossing to the next 50 % crossing of ``y``
in the direction the path's sense gives. ``y`` must lie within 2 % of VDD of the expected
rail before the first edge, before the second and at 6.2 ns, or the chain fails. ngspice
stops a run after ``max_time_points`` (200000) time points, and a stopped run fails too.

The largest time step is 5 ps, or ``--step`` in ps, and ngspice's truncation error
control takes smaller steps over the edges.

Each net of these chains drives only the input of the next stage, and the last one its
load, so no chain is pin-loaded (see `Paths with fanout`_) and each keeps 10 %. Run by
``trawlib check paths configs/sg13g2_typ.toml -j 8`` at commit fff58f8, all 40 rows of the
first 20 chains pass. The worst difference is 7.950 %, on chain_002 with a falling input.

The gate takes OpenSTA's max path, the path ``report_checks`` reports by default. The
report shows the min path beside it. Both use the delay of the arc whose ``when`` holds
in the state, but the slew at a cell's output differs. Where several arcs join the same
two pins, as the ``when`` arcs from C1 to Y of ``sg13g2_a221oi_1`` do, the max path
carries the largest of their output slews to the next stage and the min path the
smallest. Neither keeps to the arc of the state in general.

The gate took 14.5 s in the CI run of commit 6d33d7b on two cores. Each chain is checked on one path only, at the typical corner
of the config.


Paths with fanout
-----------------

``trawlib check paths CONFIG --fanout [--chains NAME ...] [--library LIB] [--step PS] [-j N] [--report FILE]``
times a path through every input of every cell of the config for each load of its
``[fanout_paths]`` section. A ``driver`` cell (``sg13g2_inv_1``) takes the input port and
drives one input of the cell on test. The cell's output drives the input of the load's
``receivers``, more driver cells whose outputs are left open, and its ``wire_ff``, a
``set_load`` in OpenSTA and an ideal capacitor in ngspice. Side inputs are held at the
first sensitizing state, counted from all zeros, as on the chains. Each path runs at each of
the load's ``transitions_ns`` (from 20 % to 80 % of a straight ramp), with one worker a
path and transition. Everything else is done as for the chains above. The configs of the
three sg13g2 corners hold the section, and ``make checks`` runs the check on each of their
libraries.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - Load, the path's name ends in
     - Receivers
     - Wire
     - Input transitions
   * - ``into_3_5fF``
     - 3
     - 5 fF
     - 0.1 ns and 0.5 ns
   * - ``into_5``
     - 5
     - none
     - 0.1 ns

The same command times the chains of ``study/fanout_chains.toml``. The driver takes the
input port and drives the first of a series of equal stages. Every stage output, the last
one included, also drives the input of its receivers, with their other inputs held, and
carries its wire, and the path ends at the last stage output. Each chain runs at the file's
input transitions (0.05 ns and 0.5 ns). OpenSTA sets the wire on each net with
``set_load``. ngspice drives one full cycle before the measured rise and fall, and its
largest step is 1 ps.

.. list-table::
   :header-rows: 1
   :widths: 28 30 26 16

   * - Chain
     - Stages after the driver
     - Receivers on every net
     - Wire a net
   * - ``inv_1_fanout_four``
     - six inv_1 through A
     - A of three inv_1
     - none
   * - ``inv_1_fanout_two``
     - eight inv_1 through A
     - A of one inv_1
     - 1 fF
   * - ``nand3_1_fanout_two``
     - six nand3_1 through A, B and C high
     - B of one nand3_1, A and C high
     - none
   * - ``inv_1_fanout_five``
     - six inv_1 through A
     - A of four inv_1
     - none
   * - ``inv_1_fanout_eight``
     - six inv_1 through A
     - A of seven inv_1
     - none
   * - ``inv_1_fanout_five_wire``
     - six inv_1 through A
     - A of four inv_1
     - 2 fF
   * - ``inv_1_fanout_eight_wire``
     - six inv_1 through A
     - A of seven inv_1
     - 2 fF

The gate takes each path's bound from its netlist. A path whose nets drive an input pin
other than the input of the path's next stage, the last net included, is pin-loaded and
passes within ``pin_loaded_bound_pct`` (20 %) on both input edges. Any other path passes
within ``bound_pct`` (10 %). The wider bound must lie between ``bound_pct`` and twice it,
or the check fails. A lumped pin capacitance cannot place the charge that such pins draw
as they switch (chapter "Characterisation", section "Input capacitance"). Every path and
chain of the check is pin-loaded, and the timed paths of the chain study above are not.
The check also times the kit's own Liberty file of the corner (``[kit_files] liberty``)
with OpenSTA on each netlist and reports its delay and error beside, without gating them.
A kit run that fails fails the row.

The report gives the energy of one cycle of each two-stage path beside the delays, and
does not gate it. ngspice's energy is what its power supplies deliver over the run, plus
what the path input's source delivers over its rise. OpenSTA's is ``report_power`` over a
VCD of the same cycle, read with ``read_vcd``, plus the switching energy of the input net,
the driver's input capacitance times VDD². OpenSTA gives a net that a port drives no
switching energy, while the late input charge of the driver's pin is in its tables, so
this keeps both sides counting the whole charge of the input net.

The tables give ``reports/NAME/fanout_paths.md``, written at commit fff58f8 by the
commands of ``make reports``. Errors are OpenSTA's delay less ngspice's, over ngspice's,
and the energy errors are of the rising input's row, one a path. No row misses its bound.

.. list-table::
   :header-rows: 1
   :widths: 10 22 24 24 20

   * - Corner
     - Load and transition
     - Delay error
     - Kit's library
     - Energy error
   * - tt
     - ``into_3_5fF``, 0.1 ns
     - +3.35 % to +12.50 %
     - +0.71 % to +19.13 %
     - −0.70 % to +6.81 %
   * - tt
     - ``into_3_5fF``, 0.5 ns
     - +3.88 % to +13.61 %
     - −4.22 % to +10.80 %
     - −0.15 % to +8.17 %
   * - tt
     - ``into_5``, 0.1 ns
     - +4.59 % to +17.60 %
     - +3.99 % to +24.64 %
     - −1.89 % to +4.58 %
   * - ss
     - ``into_3_5fF``, 0.1 ns
     - +1.91 % to +11.75 %
     - −0.17 % to +19.68 %
     - −0.48 % to +7.13 %
   * - ss
     - ``into_3_5fF``, 0.5 ns
     - +4.11 % to +13.01 %
     - −3.60 % to +10.77 %
     - −0.18 % to +7.51 %
   * - ss
     - ``into_5``, 0.1 ns
     - +2.59 % to +17.94 %
     - +2.71 % to +25.01 %
     - −0.96 % to +5.50 %
   * - ff
     - ``into_3_5fF``, 0.1 ns
     - +3.55 % to +12.45 %
     - +2.38 % to +19.46 %
     - −0.88 % to +6.26 %
   * - ff
     - ``into_3_5fF``, 0.5 ns
     - +3.32 % to +13.55 %
     - −3.27 % to +12.99 %
     - −0.63 % to +10.65 %
   * - ff
     - ``into_5``, 0.1 ns
     - +5.73 % to +17.34 %
     - +6.46 % to +25.87 %
     - −3.59 % to +6.15 %

Every two-stage path is slow, and the worst at each corner is a221oi_1 C1 into five
inv_1 at 0.1 ns with a rising input: +17.60 % at tt, +17.94 % at ss and +17.34 % at ff.
Of the 306 two-stage edges of the three corners, 132 miss 10 % and none 20 %. The kit's
library misses 10 % on 172 of them and 20 % on 23. The inv_1 chains run fast, the worst
the fanout-eight chain with 2 fF a net at 0.05 ns, −7.34 % at ss, and the nand3_1 chain
slow, +8.19 % at ff and 0.5 ns. Energy errors above 5 % come on the paths through xnor2_1
and a221oi_1 C1 into three inv_1 and 5 fF at every corner, and at ff through a221oi_1 B1
and B2 and nand3_1 A, B and C at 0.5 ns and a221oi_1 C1 into five inv_1.

``trawlib study rank CONFIG [--library LIB] [--ci] [--report FILE]`` ranks the seven cell
kinds by how much each one's energy in the library departs from ngspice, with the method of
Design-Silicon Timing Correlation: A Data Mining Perspective, sections 4 and 5. Chain
energy takes the place of path delay. The command reads the chain list, the vectors and
ngspice's energies in ``build/study/CONFIG/measured.json`` for the first ``chains`` chains,
or the first ``ci_chains`` with ``--ci``. It writes every figure to
``build/study/CONFIG/ranking.json`` (``ranking_ci.json`` with ``--ci``), and the report, by default
``reports/CONFIG/ranking.md``, with three plots beside it.

Each chain is a vector with one entry a cell kind, the event sum's energy of that kind over
the chain's vectors in fJ, from LIB (by default the config's library in ``build/lib``).
The entries add up to the chain's prediction, and y is the prediction minus the measured
energy. The threshold is the median of y. A chain whose y is at most the threshold is
labelled −1, the others +1. A linear SVM (scikit-learn's ``SVC`` with a linear kernel,
``random_state`` 0) separates the two classes on the vectors as they are, neither centred
nor scaled. The kinds are ranked by their weights, the largest first. A kind with a large
positive weight is one whose chains the library over-predicts. A label vector of one class,
a difference that is not a finite number and an SVM that has not converged within 10⁶
iterations of libsvm each stop the command with an error. The report puts beside this
ranking a second run on vectors in which each kind's entries are divided by its mean energy
over the chains that hold it. That run ranks by the deviation of an average chain's energy
rather than by the relative deviation of the kind.

C is 0.001 per fJ squared. The soft margin needs C in the units of the vectors, whose
entries are tens to hundreds of fJ, and too large a C keeps libsvm from converging within
its limit. C was fixed after trial runs on the same chains. The report gives the baseline
ranking at a tenth and at ten times C as well.

The shift experiment multiplies one cell's ``rise_power`` and ``fall_power`` tables, all
of its ``internal_power`` groups on the output and the input pins, by a factor in a copy of
the library, with ``trawlib.liberty.edit.scale``, the operation that ``trawlib scale``
runs. The event sum runs again on the copy, the measured energies stay, and the ranking is
made again with the threshold at the new median. The cell should then rank first. The
factors are 1.02, 1.05, 1.1, 1.15, 1.25 and 1.5 for each cell of ``[study] shifted``:
``sg13g2_a221oi_1``, ``sg13g2_mux2_1``, ``sg13g2_xnor2_1``, ``sg13g2_nor2b_2``,
``sg13g2_nand3_1`` and ``sg13g2_buf_8``. The groups without ``when`` of the input pins,
the late input charge, keep their values, as the event sum counts them in the switching
energy of the net's driver. The switching energy of the nets is not in the shifted
tables, so a factor of 1.25 raises a cell's energy by less than 25 %. A shift of a cell
that is in none of the chains fails with an error.

As in section 5.4 of the paper, a systematic shift multiplies every cell's tables by 1.10
and one cell's by a further 1.25. In the paper the shift is in the silicon. Here it is in
the library copy, the side of the prediction. As in section 5.3, the random study gives
each of the seven cells a factor drawn from N(1, 0.2) with numpy's default generator
seeded by ``[study] seed``, ranks, and takes Spearman's correlation between the weights
and the factors. Its 20 draws give a median and a worst correlation, which are reported
and not checked.

The figures below are those of ``reports/sg13g2_typ/ranking.md``, written at commit fff58f8
by ``trawlib study rank configs/sg13g2_typ.toml`` on all 120 chains, with the energies of
``trawlib study simulate configs/sg13g2_typ.toml -j 7``. The threshold is −1.859 fJ.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Rank
     - Cell
     - Weight (1/fJ)
   * - 1
     - ``buf_8``
     - +0.0066
   * - 2
     - ``mux2_1``
     - +0.0048
   * - 3
     - ``inv_1``
     - +0.0025
   * - 4
     - ``xnor2_1``
     - −0.0027
   * - 5
     - ``a221oi_1``
     - −0.0041
   * - 6
     - ``nor2b_2``
     - −0.0077
   * - 7
     - ``nand3_1``
     - −0.0088

At ten times C the report ranks the kinds in the same order, and at a tenth of C only
the last two change places. The event sum's errors are small, with a median of 0.70 %
over the 120 chains (``reports/sg13g2_typ/chains.md``), so the baseline weights rest on
little. Every shifted cell ranks first at 1.25, alone and on top of the systematic shift.
The table gives the rank of each shifted cell at each factor of the ladder.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Shifted cell
     - 1.02
     - 1.05
     - 1.1
     - 1.15
     - 1.25
     - 1.5
     - Ranked first from
   * - ``a221oi_1``
     - 3
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.05
   * - ``mux2_1``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.02
   * - ``xnor2_1``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.02
   * - ``nor2b_2``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.02
   * - ``nand3_1``
     - 2
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.05
   * - ``buf_8``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.02

``sg13g2_a221oi_1`` is 3rd and ``sg13g2_nand3_1`` 2nd at 1.02, and both rank first from
1.05. The Spearman correlation of the random study has a median of 0.911 and is 0.429 at
worst.

``make test`` runs the ``--ci`` command after the chain study of CI size. A test of
``tests/test_ranking.py`` reads ``ranking_ci.json`` for each of the six cells and requires
it to rank first at 1.25, and another on top of the systematic shift. The file must hold
the run of ``ci_chains`` chains with this C and ladder, and a missing file fails them.
On the libraries of commit fff58f8, run by ``trawlib study rank configs/sg13g2_typ.toml
--ci``, five cells rank first at 1.25 and all six on the systematic shift, as on those of
commit 2bfdab2. buf_8 ranks second at every factor of the ladder, behind nand3_1 (weights
0.0296 and 0.0441 per fJ at 1.25). The weights are per fJ of a kind's energy, and buf_8's
mean energy in a chain is five times nand3_1's (210.7 fJ and 42.6 fJ over the 30
chains), so its run normalised by the mean energy ranks it first. That case stands as a
strict expected failure and as the row ``miss:ranking_ci_shift_buf_8`` of the pending
list. On all 120 chains buf_8 ranks first from 1.02. The other tests there check
the split at and just past the median, the signs of the weights of two features whose
labels force them, in both feature orders, the pick of the largest weight, labels of one
class, a shift of a cell in no chain, an SVM that does not converge, and the command on
two chains of the small library of the event sum's test.
