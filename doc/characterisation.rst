Characterisation
================

trawlib writes a Liberty library for one corner of a kit from its own ngspice
runs on the layouts of the kit. Each cell is simulated by one worker process, which
loads libngspice once, forks children that run its points, and writes the raw
measurements of the cell to a file. The builder
turns the raw files into tables and writes the library without calling ngspice,
so ``trawlib build`` remakes a library in seconds after a change to the energy
formula or to the writer. Grid refinement is the one loop between the two steps.
It runs inside the worker, which uses the interpolation of the builder to find where
a grid needs more points.


Kit and corner
--------------

Each library has a config of its own in ``configs/``, and the same code
characterises all of them. The config and its kit description are the one place that
names a kit, a supply pin, a model file or a header file. The table gives the
two typical configs; the slow and fast sg13g2 corners differ from the typical
one only where section `Corners`_ says.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Item
     - ``configs/sg13g2_typ.toml``
     - ``configs/sky130hd_tt.toml``
   * - Kit and library
     - ihp-sg13g2, sg13g2_stdcell
     - sky130A, sky130_fd_sc_hd (``kit = "sky130hd"``)
   * - Corner
     - typical, process tt, 1.20 V, 25 C
     - typical, process tt, 1.80 V, 25 C
   * - Device models
     - ``cornerMOSlv.lib``, section ``mos_tt``, with the OSDI modules that the
       kit's ``.spiceinit`` loads (psp103, psp103_nqs, r3_cmc, mosvar)
     - ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, section
       ``tt`` (BSIM4), the models that signoff uses for this kit
   * - Kit part of the run folder's ``.spiceinit``
     - the kit's ``.spiceinit``
     - the kit's ``libs.tech/ngspice/spinit``, which sets ``ngbehavior=hsa``
       and ``ng_nomodcheck``, because the kit has no ``.spiceinit``
   * - Netlists
     - the layouts of the kit, extracted with capacitances by ``signoff extract``
     - the same
   * - Supplies (``[supplies]``)
     - power VDD at 1.20 V, ground VSS at 0 V
     - power VPWR and VPB at 1.80 V, ground VGND and VNB at 0 V
   * - Environment (``[environment]``)
     - ``PDK=ihp-sg13g2``, which the kit's ``.spiceinit`` needs
     - none
   * - Header
     - the shipped ``sg13g2_stdcell_typ_1p20V_25C.lib``, read by trawlib's parser
     - the shipped ``sky130_fd_sc_hd__tt_025C_1v80.lib``
   * - Templates (``[templates]``)
     - ``TIMING_DELAY_7x7ds1``, ``POWER_7x7ds1``, ``passive_POWER_7x1ds1``,
       ``indices = "template"``
     - ``del_1_7_7``, ``power_outputs_1``, ``power_inputs_1``,
       ``indices = "cell"``
   * - Written library
     - ``trawlib_sg13g2_typ_1p20V_25C``
     - ``trawlib_sky130hd_tt_1p80V_25C``
   * - Cells characterised
     - sg13g2_inv_1, sg13g2_nand3_1, sg13g2_mux2_1, sg13g2_a221oi_1,
       sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8
     - the twins sky130_fd_sc_hd__inv_1, __nand3_1, __mux2_1, __a221oi_1,
       __nor2b_2, __xnor2_1, __buf_8
   * - CI sample
     - sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8
       (``configs/sg13g2_typ_sample.toml``)
     - sky130_fd_sc_hd__nor2b_2, sky130_fd_sc_hd__xnor2_1
       (``configs/sky130hd_tt_sample.toml``, library
       ``trawlib_sky130hd_tt_sample_1p80V_25C``)
   * - Signoff configuration
     - ``signoff/sg13g2_typ.toml``
     - ``signoff/sky130hd_tt.toml``
   * - Chain study (``[study]``)
     - yes
     - none, the section is optional

The twins are the seven cells of sky130_fd_sc_hd with the functions of the
sg13g2 cells. Both configs share every setting of ``[simulation]``,
``[refinement]``, ``[acceptance]``, ``[grouping]`` and ``[leakage]`` except
``settle_ns_per_pf``, which is 60 on sky130 and 30 on sg13g2, and the unseen
points are drawn from seed 20261219 on sg13g2 and 20261221 on sky130.

``make extract-NAME`` runs ``signoff extract signoff/NAME.toml`` on the cells
of ``configs/NAME.toml`` and leaves one netlist a cell in ``build/extracted/``.
The characteriser therefore simulates the netlist that signoff simulates. The
pin directions of a cell are read from the shipped Liberty file, its area is
the width times the height of its SIZE in the LEF of the kit, and its drive
strength is the number after the last underscore of its name. The ports of the
extracted netlist must be the Liberty pins together with the supply pins of the
config. The ``.subckt`` line is read with its ``+`` continuation lines, and the
cell name is matched without regard to case.

``[supplies]`` lists the power pins, the primary one first, and the ground
pins. Every deck has one source a supply pin, named ``v`` and the pin in lower
case, and the supply waveform of a cell is the sum of what its power sources
deliver. On sky130 the bias pins VPB and VNB are on sources of their own, so
the current of each is recorded, and energy and leakage count what VPWR and
VPB deliver together. The written library takes its ``voltage_map``,
``related_power_pin``, ``related_ground_pin`` and ``related_pg_pin`` from the
same list. Its ``pg_pin`` groups are written from the list too, with a second
power pin as the n-well and a second ground pin as the p-well bias, unless the
kit's cell has ``pg_pin`` groups of its own. A cell then takes the kit's groups
as the kit writes them (``pg_type``, ``related_bias_pin``,
``physical_connection``), and they must be the config's supplies in the
config's roles, or the build fails. The sky130_fd_sc_hd cells have such
groups. The sg13g2 kit has none, so its cells keep the written ones.

The header keeps every simple and complex attribute and every ``define`` of
the shipped file's library group (units, thresholds, nominal conditions, the
``default_*`` limits and ``in_place_swap_mode``) apart from those that describe
the file, the kit's wire-load models or its supplies. Its comment, date and
revision, the wire-load groups, ``wire_load_selection``, the six
``default_wire_load*`` attributes, the kit's ``voltage_map`` attributes and
the templates are dropped. The wire-load models are the kit's estimates of net
parasitics for synthesis, tables that no simulation here measures. The sky130
file maps eight supply names, of which the twins use four. A ``define`` stays a
``define``. The builder then adds ``voltage_map`` for each supply pin of the
config, the operating conditions, and the kit's three templates that the
config names. An ``operating_conditions`` group of the kit whose process is 1
and whose voltage and temperature are those of the corner is copied with its
name and named by ``default_operating_conditions``
(``sg13g2_stdcell_typ_1p20V_25C`` and ``tt_025C_1v80``), because it states the
conditions that were simulated. A kit without one gets a group named after
the corner, such as ``tt_1p2V_25C``. Each cell keeps the kit's
``cell_footprint``, since its layout is the kit's. The cell swap of the
chapter "Liberty files" shows the few header changes that remain to put the
cells into the kit's own library.

signoff drives its own runs with the library's ``normalized_driver_waveform``,
so the header holds one only where it is the stimulus of this chapter. The
kit's waveform is kept when every row is a straight ramp whose 20 % to 80 %
time is the row's slew, each value within 1e-3 of the full swing time. Its
index and name are kept with its template, and its values are written here as
the ramp on that index, so no value of the kit's table reaches the library.
The sky130 file's waveform is such a ramp. A waveform that is not is left out,
and one that cannot be read fails the build.

No table value is taken from the shipped file. Energies are written in the
derived unit of the library, capacitance times voltage squared, which is 1 pJ.


Simulation
----------

Worker and children
~~~~~~~~~~~~~~~~~~~

A worker is one process for one cell. Its session (``spice/session.py``) owns
the run folder ``build/run/CONFIG/CELL/`` and writes there a ``.spiceinit``,
which is the kit's file of ``[kit_files] spiceinit`` followed by ``set
num_threads=1``, and a deck with the models, the extracted netlist, the
supplies, one PWL source for each input and the load capacitor. ngspice 45
starts two OpenMP threads unless ``num_threads`` is set, and
``OMP_NUM_THREADS`` does not stop it. The worker loads libngspice once, sources
the deck once and finds the leakage of every input vector. Each ``source`` of a
deck counts as a model load. The worker and each child report their count, and
the raw file holds the largest as ``model_loads``. ``tests/test_children.py``
forks children after one load and reads 1, and reads 2 when a child sources the
deck again. The worker never runs a transient itself. Points are run by
children that the worker forks after the load, so each child inherits the
loaded circuit and no child loads the models. A point is run by ``alter`` of
the sources and the load followed by ``tran``, and its waveforms are read from
memory.

The points of a refinement step are sorted by their expected cost, largest
first, and cut into shares of at most 24 points, or fewer so that each slot
gets two shares. A child runs its share in order and sends one record a point
through a pipe as each finishes. When a child is killed or its ngspice takes
its controlled exit, only the point in flight has no record. That point is
tried once more, first in a fresh child that is forked from the worker's clean
load and takes the rest of the share. A point whose child dies twice is a
failed point with the cause as its reason. A runaway transient is stopped by
ngspice itself after ``max_time_points`` time points (``stop after``), never
by a time-out, and is then a failed point.

The main process schedules all cells. ``-j`` is the number of slots, which the
model loads and the children of all cells share, and a free slot goes to the
waiting share with the largest expected cost of any cell. The same scheduler
(``spice/pool.py``) runs every simulating step alike: the convergence study
and the unseen-point check have one worker a cell with children forked after
its load, and the chain simulation and the timed paths one worker a chain. a221oi_1, with 21
sensitizing states, therefore spreads over all slots. The records do not
depend on ``-j`` or on the shares: every transient starts from the state of
the load, and the first window of a point depends only on earlier rounds (see
`Windows`_). A progress bar on standard error counts the points against the
planned total (grid and first probe round of every cell, raised as later
rounds are planned) and gives the time left. Each worker writes
``build/raw/CONFIG/CELL.json`` with the settings, grids, leakage, refinement
log, simulated points, the transients and ngspice CPU of each point, and the
number of children. The builder reads only these files, the config and the
header and functions of the kit.

Stimulus and load
~~~~~~~~~~~~~~~~~

The switching input is a straight ramp whose 20 % to 80 % time is the slew
index, so a full swing takes the index divided by 0.6. The input starts low and
makes four edges (rise, fall, rise and fall) one segment apart, while the side
inputs are held. Only the third and fourth edges are measured, so each measured
edge is preceded by one full cycle of the same input. This matters for stacked
cells. Started from its DC operating point, a stack charges its floating
internal nodes on the first edge, and a repeated toggle does not. On nand3_1 with
B high and C low, the hidden energy of a rising A at 18.6 ps and 1 fF is
−1.354 fJ on the first edge and −2.328 fJ on the repeated one (the script of
``tests/test_repeated_edge.py`` run at commit 4b48dca). That test requires the
first edge to lie more than 0.5 fJ above the repeated one, and the repeated
energy to agree with that of the state B low, C low within 0.25 fJ.

The load is an ideal capacitor equal to the load index. Hidden-power points use
the first load of the grid.

Step control
~~~~~~~~~~~~

The step is fine while the input ramps and the output responds, and coarse
while the cell settles. ngspice has no maximum step that changes during a run,
so the fine span is held by breakpoints. Each transient pauses at its second
time point (``stop after 2``), the breakpoints are added through
``ngSpice_SetBkpt`` and the run resumes. At its first time point a resume
would start the run over and drop them. ngspice starts the interval after a
breakpoint at a tenth of its length and at most doubles the step, so with
breakpoints ``breakpoint_steps`` (2.5) fine steps apart a step inside the span
stays close to the fine step. It is not bounded by it, and the convergence
study judges the spacing. The fine step is ``step_fraction`` of the full
ramp, at most ``step_ceiling_ns``. The span starts with each edge and lasts the
ramp plus ``fine_span_ns``, or up to the next edge. The maximum step of the
run is ``settle_step_ns``. Inside that, ngspice's truncation error control
sets the step, with ``trtol`` 1 and ``chgtol`` 1e-16 C (see `Convergence
study`_).

The stop time of a run must not fall on the grid of settle steps after the
last breakpoint. Where it does, rounding can leave the last accepted time a
sliver short of the stop, and ngspice then tries that sliver as a step and
stops with "Timestep too small". Its XSPICE build does not even out the last
two steps before the final time. A breakpoint one settle step before the stop
removes the sliver, because the steps after a breakpoint follow a fixed
pattern. ``tests/test_timestep.py`` runs the two points that stopped in this
way, xnor2_1 A with B low at 0.174 ns and 0.3 pF and nor2b_2 A with B_N high
at 0.174 ns and 0.6 pF.

Windows
~~~~~~~

A segment is a length of the ladder 2^(k/``window_ladder``) ns. In the grid
round a point takes the shortest ladder length that covers the full ramp plus
``settle_base_ns``, and for an arc point also ``settle_ns_per_pf`` times the
load divided by the drive strength. A point of a later round takes the shortest
ladder length that also covers the segments which the bracketing grid points of
the same state and kind needed in earlier rounds. No window depends on a point
that another child may or may not have finished. This matters because a
near-zero energy can move with the length of the window even when every settle
rule holds, and the records would then depend on the order in which the
children finish. The first edge starts 0.05 ns into the run. At the end of each
of the four segments the following must hold:

* the output is within 10 % of VDD of the rail that the function gives,
* the energy that the load still has to draw, C·\|v_out − rail\|·VDD, is below
  ``settle_energy_fj``,
* the supply current above the leakage of the new state has fallen to at most
  ``settle_current_fraction`` of its peak in the segment.

If a segment has not settled, the point is run again with the segment doubled,
at most ``window_doublings`` times. The raw file and the build output give the
number of points that doubled. A point that still has not settled, whose
output does not reach its rail, whose run ngspice reports as failed, or whose
measurement fails is a failed point. A failed point gives no value, and the
arcs or the hidden power of its input are left out of the library and listed
(see `Left-out items`_).

The end of a segment must fall on the very time of the next edge's corner in
the deck, so deck times are written with 17 significant digits, every digit of
the double (``seconds`` in ``spice/deck.py``). With nine digits a segment's end
lay up to 48 as after the next edge's corner. Where ngspice put a time point
0.25 fs after the corner, the settle test read the start of the next edge and
doubled the window. With the code before commit 26371b9, a point of
sky130_fd_sc_hd__a221oi_1 read 1.85 µA there, 1.23 % of the peak, and
``trawlib convergence configs/sky130hd_tt.toml`` failed on three figures:
xnor2_1 at 1.08 of its allowance, and a221oi_1 pin A2 at 3.02 (fall) and
2.69 (rise).

The quiescent current of an input vector is the current that the power
supplies deliver at its DC operating point (``op``) with the transients'
options. It is found once for each vector, taken off the supply charge of each
edge and stored in the raw file as ``quiescent_a``. It is the level to which a
transient's supply current settles, and differs from the leakage of the
library (see `Leakage`_), which also counts the inputs and is solved at a
smaller ``gmin``.

Settings
~~~~~~~~

The table gives the values of the configs, which differ only in
``settle_ns_per_pf`` and, at the slow sg13g2 corner, ``window_doublings``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Key in ``[simulation]``
     - Value
     - Meaning
   * - ``method``
     - trap
     - integration method
   * - ``reltol``
     - 1e-4
     - relative tolerance
   * - ``chgtol``
     - 1e-16
     - charge tolerance of the truncation error control, in C (ngspice's
       default is 1e-14)
   * - ``trtol``
     - 1.0
     - truncation error factor (ngspice's default is 7)
   * - ``step_fraction``
     - 0.07
     - fine step as a share of the full input ramp
   * - ``step_ceiling_ns``
     - 0.02
     - ceiling of the fine step (20 ps)
   * - ``fine_span_ns``
     - 0.5
     - length of the fine span after the ramp
   * - ``breakpoint_steps``
     - 2.5
     - fine steps between two breakpoints of the fine span
   * - ``settle_step_ns``
     - 0.1
     - maximum step of the run (100 ps)
   * - ``max_time_points``
     - 200000
     - time points after which ngspice stops a run
   * - ``settle_base_ns``
     - 1.0
     - segment length beyond the ramp
   * - ``settle_ns_per_pf``
     - 30.0, 60.0 on sky130
     - segment length added per pF of load and unit of drive, arc points only
   * - ``window_ladder``
     - 4
     - ladder lengths in each doubling of the segment
   * - ``settle_energy_fj``
     - 0.1
     - largest energy the load may still have to draw at the end of a segment
   * - ``settle_current_fraction``
     - 0.01
     - largest supply current above leakage at the end of a segment, as a share
       of its peak
   * - ``window_doublings``
     - 3, 4 at the slow sg13g2 corner
     - largest number of times a segment is doubled


Measurements
------------

Each measured edge has a window from the start of its ramp to the start of the
next edge, or to the end of the run for the fourth edge. VDD below is the
supply voltage of the corner, and the supply current is what all power pins of
the config deliver together, VPWR and VPB on sky130.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition
   * - Delay
     - output crossing of 50 % of VDD less the input crossing of 50 %
   * - Transition
     - time between the 20 % and 80 % crossings of the output
   * - Supply charge Q
     - integral of the supply current over the window, less the leakage of the
       state before the edge times the window
   * - Internal energy, output rising
     - VDD·Q − VDD·C·(v_end − v_start), with the output voltage at the ends of
       the window
   * - Internal energy, output falling
     - VDD·Q
   * - Hidden energy, output still
     - VDD·Q
   * - Input capacitance
     - the charge delivered by the input source over the window, over VDD,
       the median over the input's grid points
   * - Late input charge
     - on a rising input, VDD times the charge delivered by the input source
       over the window, less the rise capacitance times VDD², and zero on a
       falling input

Crossings are the last ones inside the window. Each is found on a cubic through
the four samples around it. The load term uses the output's measured change
over the window, so load charge that the supply has not delivered when the
window closes is not subtracted. The energy drawn from the input source is not
part of the internal or hidden energy, because the driving cell supplies it.
A negative energy is kept as measured.

Input capacitance
~~~~~~~~~~~~~~~~~

A receiving pin does not charge like a capacitor. Up to the delay threshold it
takes the gate charge below the threshold. The gate charge above it and the
Miller charge of the receiving cell's own output swing flow later, while the
receiving cell switches. A driver's delay ends as its net crosses the
threshold, so it sees only the first part, but the rest slows the upper part of
the net's edge, and a next stage on the path sees that edge. OpenSTA 3.1.0
takes both the driver's delay and its transition from tables measured on an
ideal capacitor, at one load, the sum of the capacitances on the net.

The written capacitance of a pin and edge is the whole charge of the edge over
the whole swing, the median over the input's grid points. It counts the later
charge as well as the charge up to the threshold, so it errs on the side of the
larger capacitance and the longer driver delay, and it has no parameter to
choose. On a path whose nets drive only the path's own pins, the later charge
of each receiving pin flows while that pin's own stage switches, and the timed
paths of chapter "Energy study", section "Timed paths", hold 10 %.

A net that also drives input pins off the path cannot be served by any single
figure. Its 50 % crossing comes before those pins switch, so the delay of the
stage that drives it wants less than the whole charge, while the edge that a
next stage on the path sees stalls as they switch. Such a path is pin-loaded:
one of its nets, the last one included, drives an input pin that is not the
input of the path's next stage. The timed-path gate bounds a pin-loaded path
at 20 % (``pin_loaded_bound_pct`` of the config's ``[fanout_paths]``) and
every other path at 10 %. The kit's own Liberty file of each corner, timed by
OpenSTA on the same netlists, misses 10 % on such paths as well. In the runs
of ``trawlib check paths CONFIG --fanout`` at commit fff58f8
(``reports/NAME/fanout_paths.md``), the kit's library misses 10 % on 172 of
the 306 edges of the two-stage paths at the three corners and 20 % on 23, up
to +25.87 % (xnor2_1 A into five inv_1 at ff). On the same paths the written
libraries read +1.91 % to +17.94 %, always slow, and miss 10 % on 132. The
chains with fanout on every net read −7.34 % to +8.19 %, where the kit's
library reads +1.06 % to +15.39 %.

The driver's supply still delivers the whole charge of a rising net. The
switching energy of the net counts the rise capacitance times VDD², and the
rest is the late input charge, written in ``internal_power`` groups of the
input pin with ``rise_power`` and a zero ``fall_power``. The group without
``when`` holds the late charge of the states that leave the output still, the
median over those states at the hidden slews. A state that moves the output
takes the Miller charge of the output's swing as well, so each class of
sensitizing states has a group with its ``when`` that holds what the class
takes beyond the group without ``when``, on the slews of the input's arcs. A
state's late charge is the median over its loads, a class takes the mean of
its states, and classes are formed as for power (1 % or 0.25 fJ). An input
whose every state moves the output (inv_1, buf_8 and xnor2_1) has the group
without ``when`` only, the median over its states and loads. A hidden toggle
takes less charge than the rise capacitance times VDD², so its late charge is
negative in these libraries.

OpenSTA charges an input-pin group on every toggle of the pin in which its
``when`` holds, or on every toggle for a group without one, at half the sum of
its ``rise_power`` and ``fall_power``, and the switching energy at half the
capacitance times VDD² a toggle. A cycle of the net therefore counts the whole
charge that a rising input takes in the state in which it toggles. The event
sum of the chain study charges the late input charge to the rising edge of the
net, with the switching energy of its driver, from the groups that hold in
each receiving pin's state (chapter "Energy study"). The charge of a whole
edge barely depends on the slew and load. On sg13g2_xnor2_1 B at tt, in the
raw files of commit c2c15eb, the median over its two states of the whole
edge's charge lies between 4.75 fF and 4.82 fF at every grid point, while that
of the charge up to the threshold grows with the slew from 3.87 fF at 18.6 ps
to 4.44 fF at 2.5074 ns.

Energy of each edge
~~~~~~~~~~~~~~~~~~~

Each edge is charged with the energy that the supply delivers during that edge.
The sg13g2 tables split a toggle's energy roughly evenly between its edges
instead. The sky130_fd_sc_hd tables follow a split of their own, and the kit
comparison counts the points where their rise and fall have opposite signs. In
the library written by ``trawlib characterize configs/sg13g2_typ.toml`` at
commit 4b48dca, inv_1 at 18.6 ps and 1 fF has a rise_power of 3.769 fJ and a
fall_power of −0.541 fJ, where the shipped library gives 1.518 fJ and 1.549 fJ.
Only the sums, 3.228 fJ and 3.068 fJ, compare between the two. The per-edge
rule is kept because it gives the energy of each event, which an event-by-event
energy sum needs, and because it keeps rise and fall far enough apart that a
swap of the two tables is seen by the checks (the design review of the
architecture, finding R6).


Leakage
-------

The leakage of a cell is written state by state. The worker finds the DC
operating point of every input vector in its loaded circuit, 60 states for the
seven cells of each kit, before it forks its children. The leakage power of a
state is the power that every source of the deck delivers at that point. The
sources are the supplies and one source a input. An input held high delivers
the gate leakage of its input devices, which the driving cell supplies from its
own VDD, and sources at 0 V deliver none. The gate share is large on sg13g2:
inv_1 with A high draws 45.0 pA from VDD and 20.4 pA through A, 54.0 pW from
VDD alone and 78.5 pW in all, where the kit gives 82.5 pW for ``A&!Y``.
Counting the supply alone would miss the kit's figure by a factor of 1.5.

The power is read against the highest source level, top. It is the sum over the
sources of (level − top) times the current that each delivers. The currents of
all sources sum to zero, so this equals the sum of level times current, and the
sources at the top level drop out of it. It is taken so because of the sky130
models, whose BSIM4 devices route the bulk current through body resistors
(``rbodymod`` 1), so the current of VPB is a small difference of larger
currents at 1.8 V and reads only to about 7e-18 A, while the pins near 0 V read
the same leakage cleanly. Summed as level times current, the first library of
the twins, characterised at 7d9695b's tree, held nand3_1 in ``!A&!B&!C`` 1.36 %
high (10.098 fW against the 9.963 fW read at the ground pins), and the leakage
check disagreed with it by up to 0.68 %. The worker and the leakage check both
read the power against the top level since commit 26371b9.

The operating points run with ``gmin`` at the config's ``[leakage] gmin``,
1e-18 S. ngspice places ``gmin`` across the junctions of some device models,
and at 1.8 V its default of 1e-12 S passes 1.8 pA, as much as a state's
leakage on sky130. The PSP models of sg13g2 are not affected, and inv_1 gives
the same currents to six digits at 1e-12 S and 1e-18 S. After the states the
worker sets ``gmin`` and ``reltol`` back to the transients' values of
``[simulation]``, where ``gmin`` is ngspice's default of 1e-12 S.

A state is failed when its operating point does not converge, gives a value
that is not a number, or leaves the output more than 10 % of VDD from the rail
that the function gives. A failed state leaves the whole leakage of its cell
out of the library, listed as ``arc:CELL/leakage`` with the reason of each
failed state. The raw file holds under ``leakage`` the ``gmin`` and
``reltol`` of the run, the supply and input sources by pin, and for every state
its ``when``, status, the level and delivered current of every source, the
output voltage, the rail and the power.

Each state is written as its own ``leakage_power`` group, with a ``when`` that
names every input in the order of the cell's pins, a ``value`` in the header's
``leakage_power_unit`` (1 pW for sg13g2, 1 nW for sky130) and
``related_pg_pin`` set to the primary power pin. On sky130 that is VPWR, and
the value holds what VPWR and VPB deliver together, because OpenSTA 3.1.0
does not count a leakage group on a pg pin of type ``nwell`` (chapter "Power",
section "Leakage"). States are not grouped. ``cell_leakage_power`` is the mean
over all states, each input equally likely high or low. Values are written
with six significant digits, so the smallest state keeps at least four.

.. code-block:: text

   cell (sg13g2_inv_1) {
     area : 5.4432;
     cell_footprint : "inv";
     cell_leakage_power : 57.9978;
     leakage_power () {
       when : "!A";
       value : 37.4812;
       related_pg_pin : VDD;
     }
     leakage_power () {
       when : "A";
       value : 78.5144;
       related_pg_pin : VDD;
     }
     ...

``tests/test_leakage_states.py`` runs inv_1, recomputes each state's power
from the current of each source, both against the top level and as level
times current, and checks the currents against the figures above within 1 %,
the ``gmin`` and ``reltol`` set back after the states, and a state off its
rail and one whose operating point fails. A reverse-biased diode
shows that the option reaches the operating point: 1.01 pA at 1e-12 S, 0.01 pA
at 1e-18 S and 1.01 pA again after ``gmin`` is set back.


Convergence study
-----------------

The step and tolerance are fixed by the convergence study,
``trawlib convergence``. Each input is simulated at the four corners of its
grid in each sensitizing state, and at both ends of its hidden slew axis in its
first non-sensitizing state. Each point is run again with the fine step, its
ceiling and the settle step halved and ``reltol`` and ``chgtol`` ten times
tighter, with the same breakpoint spacing in fine steps and the same windows
rule. Energies must move by less than 0.25 % or 0.05 fJ, and delays and
transitions by less than 0.2 % or 0.05 ps, whichever is larger, taken on the
finer run. The absolute floors are needed because some output-fall energies lie
near zero, where a relative rule does not converge.

Every leakage state is solved again with ``gmin`` and ``reltol`` each divided
by ten, and must move by less than 0.5 %.

``chgtol`` is 1e-16 C, a hundredth of ngspice's default. The truncation error
of a node is judged against ``reltol`` times its charge plus ``chgtol``, and on
the fF nodes inside a cell the default of 1e-14 C switches that control off.
Slow inputs of cells with inner stages then give fast output edges that the
20 ps fine step does not resolve.

The committed reports of both configs, made at commit 2bf97d4, each cover the
seven cells with 964 figures and 60 leakage states, and no figure or state is
over its allowance. CI runs the study on each sample.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - ``reports/NAME/convergence.md``
     - sg13g2_typ
     - sky130hd_tt
   * - Largest change
     - 0.91 of its allowance, buf_8 A ``rise_power`` at 2.5074 ns and 2.4 pF
     - 0.84 of its allowance, xnor2_1 A ``rise_transition`` at 1.5 ns and
       0.5 fF
   * - Largest leakage change
     - 5.3e-7 %, nand3_1 in A&B&!C
     - 0.045 %, nand3_1 in A&!B&!C
   * - Cost
     - 436 transients, 483.5 s of CPU in ngspice, 7 model loads, 65.3 s on 8
       processors
     - 440 transients, 285.7 s of CPU in ngspice, 7 model loads, 53.8 s on 8
       processors

The report ends with the cost of the study, which is its transients, their CPU
in ngspice, the model loads and the time in all.

States and groups
-----------------

The function of a cell is the ``function`` attribute of its output in the
shipped Liberty file, read by the parser. For each input, a state of the other
inputs is sensitizing when a toggle of the input toggles the output, and
non-sensitizing otherwise.
Arc points (delay, transition and internal energy) are simulated in each
sensitizing state on a two-dimensional grid. Hidden points are simulated in each
non-sensitizing state on the slew axis.

States whose energy tables agree within the grouping bound at every index, in
both rise_power and fall_power, form a class, and each member must agree with
each other member. A state joins the first class that it fits, in the order of
the states. A class is written as one power group that holds the mean of its
members' tables, with the ``when`` of its states joined by ``+``. Timing groups
are not grouped.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Key in ``[grouping]``
     - Value
     - Meaning
   * - ``energy_pct``
     - 1.0
     - largest difference, in percent of the larger magnitude
   * - ``energy_fj``
     - 0.25
     - largest difference in fJ, when larger than the percentage


Grids and refinement
--------------------

The first grid of a cell is set by ``indices`` in ``[templates]``.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - ``indices``
     - First grid
   * - ``template`` (sg13g2)
     - The slew axis of an arc grid is ``index_1`` of the delay template, and
       the load axis its ``index_2`` times the drive strength, with the first
       value kept at 1 fF, so buf_8 runs from 1 fF to 2.4 pF. The hidden slew
       axis is ``index_1`` of the hidden template.
   * - ``cell`` (sky130)
     - Each cell's grid is read from its own tables in the kit file, without
       scaling. Slews and loads come from its timing tables, which must all
       share one grid, or the cell fails. The hidden slews come from its
       input-pin power tables, or are the arc slews where it has none. In the
       kit file the grid of inv_1 spans 10 ps to 1.5 ns and 0.5 fF to 181 fF,
       and that of buf_8 10 ps to 5 ns and 0.5 fF to 5 pF.

An index 1 to N only counts its entries. The templates of sky130_fd_sc_hd
hold such placeholder indices, and one is refused as a grid, whether it comes
from a template or from a cell's table (``tests/test_grid.py``, which also
reads inv_1's grid from the kit file). A grid belongs to an input and is
shared by all its states, so that the states can be grouped. Refinement then
proceeds in the same way from either kind of first grid.

1. The grid is simulated in each state.
2. Probes are placed at the centre of each grid cell, where both values are
   geometric midpoints of their intervals, and simulated in each state. A
   probe position is simulated once.
3. A probe misses when bilinear interpolation in the table differs from the
   probe's simulated figure by more than the refinement target. Its miss is
   that difference divided by the target.
4. A missed centre adds both of its values to the grid. A round adds at most
   ceil(room / rounds left) values to an axis, the largest misses first, where
   the room is ``values_per_axis`` less the values added before. The added
   rows and columns are simulated in every state, because all states share the
   grid.
5. The next round probes the new grid cells, but only in the states that
   missed in the round before. A state whose probes all met the target on the
   coarser grid is not probed again.
6. After ``rounds`` rounds, a last probe round covers the new grid cells of the
   states that still missed.
7. Acceptance judges every probe of the input against the tables as they are
   written: each state's own delay and transition tables, and for energy the
   mean of the state's grouped class. The bound is that of the unseen-point
   check less the shares of grouping and integration, 3.75 % or 1.7 fJ for
   energy and 4.8 % or 1.95 ps for delay and transition. An input with a probe
   past it is left out with its worst miss. Probes past the target but inside
   the acceptance bound are counted in the refinement log.

Probing only cell centres, rather than also every interval midpoint at every
value of the other axis, takes a 7x7 grid from 120 probes a state to 36. To
leading order a centre misses by at least as much as the interval midpoints
around it where the curvatures along the two axes share a sign. Where they do
not, a centre can hide a miss, and the unseen-point check, whose points lie
anywhere inside the intervals, and signoff's comparison between grid points
are what judge the table.

Hidden grids are refined in the same way along their one axis. The raw file
keeps the refinement log of each input, with the probes, misses and added
values of each round.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Key in ``[refinement]``
     - Value
     - Meaning
   * - ``rounds``
     - 3
     - rounds that may add values
   * - ``values_per_axis``
     - 6
     - values that refinement may add to one axis
   * - ``probes``
     - centres
     - probe positions: ``centres`` of grid cells, or ``edges`` for interval
       midpoints at every value of the other axis as well as the centres
   * - ``timing_pct``, ``timing_ps``
     - 2.5, 1.0
     - bound for delay and transition, whichever is larger
   * - ``energy_pct``, ``energy_fj``
     - 2.5, 1.0
     - bound for energy, whichever is larger

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Key in ``[acceptance]``
     - Value
     - Meaning
   * - ``timing_pct``, ``timing_ps``
     - 4.8, 1.95
     - acceptance of delay and transition, whichever is larger
   * - ``energy_pct``, ``energy_fj``
     - 3.75, 1.7
     - acceptance of energy, whichever is larger

In the characterisation by ``make lib`` that made the library of commit
2eda9ce, each input of the three cells gained six slews and six loads, except
buf_8, which gained six slews and three loads. The last probe round found no
miss, no hidden probe missed, and on the final tables every probe lies inside
the refinement target.


Written library
---------------

The library is written to ``build/lib/LIBRARY.lib`` with a comment that names
the command which made it. ``make lib`` copies it to ``lib/``, and that copy is
committed. A table whose grid differs from its template carries its own
``index_1`` and ``index_2``, and names a template of its own size, which the
builder adds after the kit's three. A sized template belongs to one cell
(``TIMING_DELAY_13x13ds1_sg13g2_nand3_1`` for a 13x13 delay table of
``TIMING_DELAY_7x7ds1`` in nand3_1, with the index of the cell's first such
table), so that a library assembled by ``trawlib subset`` and ``trawlib merge``
from the same cells carries the same templates as one built whole. A kit
template whose name holds no size gets the size after its name, and the name is
written without the kit's quotes (``del_1_7_7_13x13_sky130_fd_sc_hd__inv_1``
for ``"del_1_7_7"``). Liberty lets a table's index override a template of any
size, but ABC, which Yosys runs for ``abc -liberty``, asserts that the two
lengths agree and stops on a 13x13 table under a 7x7 template.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Group or attribute
     - Written for
   * - ``area``
     - each cell, from the LEF
   * - ``cell_leakage_power``
     - each cell, the mean of its states' leakage
   * - ``leakage_power`` with ``when``, ``value`` and ``related_pg_pin`` on
       the primary power pin (VDD, VPWR)
     - each input state of a cell (see `Leakage`_)
   * - ``pg_pin``
     - each supply pin of the config in each cell, with ``voltage_name`` and
       ``pg_type``, or the kit's own ``pg_pin`` groups of the cell where it has
       them (see `Kit and corner`_)
   * - ``related_power_pin``, ``related_ground_pin``
     - each signal pin, the primary power and ground pins
   * - ``timing`` with ``cell_rise``, ``cell_fall``, ``rise_transition``,
       ``fall_transition``
     - each sensitizing state of an input, with ``when`` and ``timing_sense``,
       where the cell has more than one input, and one group for each input
       without ``when`` whose delay tables hold the largest delay of the
       input's sensitizing states, and whose transition tables the largest
       transition, entry by entry
   * - ``internal_power`` in the output pin, with ``rise_power`` (output rising)
       and ``fall_power``
     - each class of sensitizing states of an input, with ``related_pin``,
       ``related_pg_pin`` on the primary power pin and, where the cell has more
       than one input, ``when``
   * - ``internal_power`` in an input pin, with ``rise_power`` (input rising)
       and ``fall_power``
     - each class of non-sensitizing states of the input, with ``when`` and
       ``related_pg_pin`` on the primary power pin, on the hidden template
   * - ``internal_power`` in an input pin without ``when``, with
       ``rise_power`` and ``fall_power`` (zero)
     - each input with a sensitizing state, the late input charge of its
       states that leave the output still, or of all its states where each
       moves the output (see `Input capacitance`_), with ``related_pg_pin`` on
       the primary power pin, on the hidden template, after the hidden groups
   * - ``internal_power`` in an input pin with ``when``, with ``rise_power``
       and ``fall_power`` (zero)
     - each class of sensitizing states of an input that also has
       non-sensitizing states, the late input charge beyond that of the group
       without ``when``, on the slews of the input's arcs and the hidden
       template, after it
   * - ``capacitance``, ``rise_capacitance``, ``fall_capacitance``
     - each input, the whole charge of an edge over VDD (see `Input
       capacitance`_), the mean of rise and fall for ``capacitance``
   * - ``max_capacitance``
     - the output, the largest load of the grids of the cell
   * - ``max_transition``
     - each input, the largest slew of its grid

The group without ``when`` takes the timing sense that its states share, or
``non_unate`` when they differ.

``tests/test_written_library.py`` reads the built and the committed library
of both configs. It requires that no row of a kit table reaches the library
(a row of zeros aside),
that ``voltage_map`` holds every supply of the config once at its level, that
signal pins and power and leakage groups name the primary pins, that the twins
carry the kit's ``pg_pin`` groups, that every table has the size of its
template, and that no table has a placeholder index.

Left-out items
~~~~~~~~~~~~~~

The builder writes each left-out item to ``build/lib/LIBRARY.missing`` as a row
``arc:CELL/PIN/STATE/KIND``, ``arc:CELL/PIN/capacitance``,
``arc:CELL/PIN/late`` or ``arc:CELL/leakage`` followed by the reason, and
prints it. KIND is ``timing``, ``power`` or ``hidden``. The late input charge
of an input is left out with its arcs, and with its hidden points where it has
non-sensitizing states. Such a row
must be copied to ``signoff/pending`` before ``trawlib check complete`` passes.
The run at commit 4b48dca left nothing out, and so did ``make lib`` for the
library of commit 2eda9ce and the seven-cell benchmark run of that commit.


Checks
------

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Command
     - Compares
     - Bound
   * - ``trawlib check unseen``
     - each power table against ngspice at points that no grid or probe used
     - 5 % of the reference or 2 fJ, whichever is larger
   * - ``trawlib check second``
     - one point of each kind of figure against a deck run by the ``ngspice``
       program
     - 1 % of the smaller magnitude
   * - ``trawlib check leakage``
     - every leakage state of every cell against an operating-point deck run
       by the ``ngspice`` program
     - 2 % of the simulated power
   * - ``trawlib check complete``
     - the items that the cell functions call for against the written library
       and the pending list
     - no item unaccounted for
   * - ``trawlib convergence``
     - the integration settings against a finer run
     - as in `Convergence study`_
   * - ``trawlib check paths CONFIG --fanout``
     - OpenSTA's delay of a two-stage path with fanout through every input of
       every cell, and of chains with fanout on every net, against ngspice
     - 10 % on each input edge, 20 % on a pin-loaded path (see `Input
       capacitance`_)

Each command exits with 1 when it finds a miss or a run fails.

Unseen points
~~~~~~~~~~~~~

Each ``internal_power`` group of an output, and each group of an input with a
``when``, is checked at ``points`` points drawn from ``seed``, with a separate random stream for each group. Its
``rise_power`` and ``fall_power`` tables are both compared at these points,
since one transient measures both edges. A value is drawn log-uniformly inside
an interval of the axis picked at random, and drawn again when it lies at a
grid or probe value. Hidden tables are drawn on the slew axis at the hidden
load. Each point is simulated in each state that its group names, on a
separate deck that measures the load current with an ammeter in series with
the load capacitor. The input makes the same four edges and the last two are
measured. Each edge has a window four times the longest segment that the
characteriser used at the points around the drawn one, rounded up to whole
picoseconds. These are the grid and probe points of the same input, kind of
point and state at the nearest slew and load on either side. The reference
energy is VDD times the supply charge, less the leakage of the old state up to
the input's half-supply crossing and of the new state after it, less VDD times
the ammeter charge on a rising output. The direction of each edge is read from
the waveform. An edge whose energy still moves by more than 5 % of its
allowance over the last quarter of its window fails.

The late input charge is checked at the same points. On the rising input edge
of every hidden and arc point, the deck integrates the current of the input's
source over the window of that edge. The reference is VDD times that charge,
less the input's ``rise_capacitance`` as written times VDD². The library's
figure is the sum of ``rise_power`` at the point's slew over the input's
late-charge groups that hold in the point's state, the group without ``when``
and a group whose ``when`` names only states that move the output. An input
group whose ``when`` names states of both kinds fails the check. The bound is
that of the energy tables, and the report gives the worst point of each input
and kind of point in a table of its own. In ``reports/NAME/unseen_energy.md``,
written at commit fff58f8 by the commands of ``make reports`` on the whole
libraries, all 570 late-charge points of each of the four libraries pass. The
worst comes on the twins, a221oi_1 B2 with A1 and A2 high and B1 and C1 low at
0.583 ns, where the library charges −0.859 fJ and ngspice gives −2.562 fJ,
0.85 of the allowance, as the group without ``when`` holds the median over
B2's states that leave the output still. The worst of sg13g2 comes at ff,
nand3_1 B with A low and C high at 0.626 ns, −2.100 fJ against −1.372 fJ,
0.36 of the allowance.

The deck takes ``reltol``, ``chgtol``, ``trtol`` and the method from
``[simulation]``. Over each input ramp and the 1 ns after it, breakpoints 0.99
of the characteriser's fine step apart (7 % of the ramp, at most 20 ps) keep
every step within that fine step, and a run with a longer step there fails.
The characteriser holds its fine step over the ramp and the 0.5 ns after it.
Elsewhere no step is longer than its settle step of 0.1 ns. A transient that
needs more than four times the time points that its fine step would take over
its whole length is stopped by ngspice's ``stop after`` and fails with that
count.

``tests/test_unseen.py`` compares the coarser step after the fine span with a
run of the same transient whose step is at most a 25th of the ramp and 20 ps
everywhere, at buf_8's smallest drawn slew and largest load. It asks for less
than 0.05 fJ or 0.25 % on each edge, whichever is larger, and for fewer than
half the time points.

Each cell is loaded once, in a worker of its own, which takes the leakage of
every state its transients pass through and then forks children that run the
transients and send back one record a transient through a pipe. ``-j`` bounds
the loads and all children of all cells together, and the largest share waiting
starts first. A child that dies fails only the transient in flight, which is
run once more in a fresh child and fails if that child dies too. A test of
``tests/test_unseen.py`` compares ``-j 1`` with ``-j 2`` on four buf_8
transients and finds the same reference energies. The check fails when it
cannot run, for a missing library or raw file, a deck that ngspice does not
load, a worker that ends without a result or a failed transient.

The committed report ``reports/sg13g2_typ/unseen_energy.md``, made at commit
2bf97d4 with ``-j 8``, passes at all 1,140 points of the seven cells, the
worst at 0.166 of its allowance (a221oi_1 A2 ``rise_power`` at 1.198 ns and
134 fF, 0.332 fJ or 2.40 %). That of the twins,
``reports/sky130hd_tt/unseen_energy.md``, made at the same commit, passes at
all 1,140 points with 570 transients in 60.6 s, the worst at 0.317 of its
allowance (a221oi_1 A2 ``fall_power`` at 16.7 ps and 27.1 fF, 0.635 fJ or
9.73 %). An earlier run of the seven cells at ``-j 2``
on two cores, with the code of commit a9b7e62, passed in the same way and took
303 s. The table gives the transients of each cell in that run, their
simulated time (the length of all transients of the cell together) and their
CPU time in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 28 18 24 30

   * - Cell
     - Transients
     - Simulated time µs
     - CPU in ngspice s
   * - inv_1
     - 5
     - 0.3
     - 0.8
   * - nand3_1
     - 60
     - 3.5
     - 37.1
   * - mux2_1
     - 60
     - 4.8
     - 71.2
   * - a221oi_1
     - 400
     - 30.6
     - 425.7
   * - nor2b_2
     - 20
     - 1.2
     - 20.3
   * - xnor2_1
     - 20
     - 1.7
     - 27.3
   * - buf_8
     - 5
     - 0.5
     - 7.9

With the patch of ``drop_cv2`` or of ``xnor2_swap_rise_fall`` applied to a
copy and the sample rebuilt, the check on buf_8 and on xnor2_1 must miss the
bound. The ``faults`` check of ``signoff run`` runs both, and in the CI run of
commit 21cf3c2 it saw both miss.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Key in ``[unseen]``
     - Value
     - Meaning
   * - ``seed``
     - 20261219, 20261221 on sky130
     - seed of the draws
   * - ``points``
     - 5
     - points a group, shared by its two tables
   * - ``bound_pct``, ``bound_fj``
     - 5.0, 2.0
     - bound, whichever is larger

Second simulations
~~~~~~~~~~~~~~~~~~

Each figure below is compared once for each cell with a deck written apart from
the characteriser, run by the ``ngspice`` program and measured with ``.meas``. The deck
uses the segment length of the raw point, ``reltol``, method, and the fine step
of the characteriser as its maximum step over the whole run. The delay and
transition decks run at the smaller of that step and 1 ps, because ``.meas``
reads a crossing on the straight line between two time points. Before commit
9e9af57, at the 20 ps step, a 39 ps output fall of nor2b_2 read 7 % long. The
charge of every power supply (VPWR and VPB on sky130) is integrated by a
current-controlled source into a 1 fF capacitor, and leakage comes from a
static copy of the cell in the state before the edge, with all its power pins
on one source. The deck is run by ``stop after`` with ``max_time_points`` of
the config followed by ``run``, and a run that ngspice stops there fails.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figures
     - Point
   * - ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``
     - the middle input (B of nand3_1) in the state of its first timing group,
       at the middle slew and load of its grid, with the edge that the state's
       sense gives
   * - ``rise_power``, ``fall_power`` of the output
     - the grid point where the two differ most over all output groups
       (in the library committed in ab58c27, for nand3_1 C when A&B at
       2.5074 ns and 10.6 fF, with 14.3 fJ and 5.6 fJ, and for xnor2_1 A when
       B at 2.5074 ns and 1.48 fF, with 8.5 fJ and 18.0 fJ)
   * - hidden ``rise_power``, ``fall_power``
     - the first input with hidden power, the first state of its first group,
       the smallest slew (cells with non-sensitizing states)
   * - ``rise_capacitance``, ``fall_capacitance``
     - the middle input at the middle of its grid in each sensitizing state,
       the median over the states
   * - rising input energy
     - the same points, VDD times the charge that the input takes on a rising
       edge, of which the late ``rise_power`` is the part beyond
       ``rise_capacitance`` times VDD²

The library writes one capacitance a pin and edge and late charges that are
medians over many grid points, and no single point gives them exactly. These
figures are therefore compared with the raw records of the points that the
deck simulates, and the check first requires the library's figures to equal
the medians of the raw grid points to 1e-5. For the late charge of an input with non-sensitizing states these are
the group without ``when`` at each hidden slew, over those states' hidden
points, and each group with a ``when`` at the middle slew, as the mean over its
states of their medians over the loads, beyond the group without ``when``. The
deck measures the charge of the input source at the start of each ramp and at
the end of the window, and divides each edge's charge by VDD as the library
does. The late charge itself is not compared with the deck: with the
capacitance taken from the whole charge, it is a small difference of two large
figures. For sky130_fd_sc_hd__nor2b_2 B_N in
the libraries of commit 2bfdab2 it is 0.08 fJ, whose deck and raw records
differ by 1.4 % while their charges agree to 0.02 %, so the energy of the
rising input is compared instead.

CI runs the second simulations on the sample only. On the twins' sample,
``trawlib check second configs/sky130hd_tt_sample.toml`` at commit 4bdcd04
passes all 20 figures of its 15 decks, the worst 0.271 % from its deck.

On the seven twins the check has one known miss, which stands unmended.
``trawlib check second configs/sky130hd_tt.toml --cells sky130_fd_sc_hd__inv_1``
on the committed library at commit 24aa3d2 finds inv_1 ``fall_power`` at pin A,
1.5 ns and 9.52 fF, at −3.103 aJ in the library against −3.243 aJ in the deck
(4.53 %). The point is the one where rise and fall differ most, which for
inv_1 puts ``fall_power`` near zero (its ``rise_power`` there is 7.88 fJ), and
the 1 % bound has no absolute floor. The deck's own figure is not settled there
either, and on the first library of the twins it gave −3.26, −5.16 and
−5.27 aJ with its step at 20, 5 and 1 ps. The 2.2 aJ between the library and
the finest deck lies far inside the 0.05 fJ floor of the convergence study and
the 2 fJ of the unseen-point check. Every other figure of the seven twins
passed on the first library.

Leakage check
~~~~~~~~~~~~~

``trawlib check leakage CONFIG`` solves every input state of every cell of the
config again and compares it with the written ``leakage_power`` group. Its deck
(``spice/decks/leakage_check.sp``) is written apart from the worker's. It
holds one copy of the cell for each state, each on supply and input sources of
its own, with a 0 V ammeter between each source and its pin, and sets ``gmin``
to the config's ``[leakage] gmin``. The ``ngspice`` program runs the
operating point once a cell and prints every source voltage, ammeter current
and output voltage between two markers. Each cell's deck runs in a worker of
its own in its own run folder, through the pool of ``spice/`` that every
simulating step shares, so ``-j`` bounds the ngspice runs that go at once, and
the rows come out in the config's cell order whatever the order in which the
runs end. A worker that fails or ends without a result fails its cell's
states with the reason. ``tests/test_leakage_check.py`` compares ``-j 1`` with
``-j 2`` and plants a deck error and a worker's exit. An ammeter reads positive when its
source delivers into the cell. The power of a state is the sum over its
sources of (voltage − top) times that current, where top is the highest source
voltage, for the reason given under `Leakage`_. Any line between the markers
that is not one of the requested values, a value printed twice or not at all,
and a value that is not a number fail the cell.

A state passes within 2 % of the simulated power, with its output within
10 % of VDD of the rail that the function gives. A state without a group, a
group whose ``when`` is not one full state, a state written twice, a group
without ``value`` or on a pin that is not a power supply, a missing
``cell_leakage_power``, a missing cell and a library without
``leakage_power_unit`` fail. A cell whose leakage matches an
``arc:CELL/leakage`` row of the pending list is printed as listed, and fails
if it carries leakage all the same. The check prints one line a state and the
worst state, and ``--report`` writes them as a table. The bound is small
because both sides solve the same circuit with the same models, and it still
catches a factor of 2, a state written under the wrong ``when``, a current read
from the wrong source and the default ``gmin`` on sky130. ``make test`` runs it
on the sample of each config, the inv_1 samples of the slow and fast corners
among them. On the committed library of the twins,
``trawlib check leakage configs/sky130hd_tt.toml -j 8`` at commit 3660c36
passes all 60 states in 15.2 s, the worst a221oi_1 in A1&!A2&B1&B2&!C1 at
5.47e-4 %.

Completeness
~~~~~~~~~~~~

``trawlib check complete`` derives from the cell functions the items that each
cell of the config must carry. These are the cell itself, the capacitance of
each input, the timing group without ``when`` of each input with a sensitizing
state, a timing group for each sensitizing state where the cell has more than one input,
output power for each sensitizing state, hidden power for each
non-sensitizing state, the late input charge of each input with a sensitizing
state, the late input charge of each sensitizing state of an input that also
has non-sensitizing states, and the leakage of the cell, which is
``cell_leakage_power`` with one ``leakage_power`` group for each input state.
A leakage group whose ``when`` is not exactly one state over every input, or
names a state twice, is an error. An item with a missing table counts as missing. The check
fails unless each missing item matches an ``arc:`` row of the pending list and
each such row matches a missing item. A cell with a
``CONFIG:liberty:CELL/tt/present`` row must be absent from the library, and an
item that the functions do not call for must not be written. On the library of
commit 4b48dca, which held three cells, it finds 30 items expected and 30
written.

Kit comparison
~~~~~~~~~~~~~~

``trawlib check kit CONFIG`` compares each internal_power group of the written
library with the tables of the kit's Liberty file of the config, at the grid
points of the kit's table, and writes the report of ``--report`` with two
histograms beside it. The units of both files are read from their headers
(``time_unit``, ``voltage_unit`` and ``capacitive_load_unit``, energy being
capacitance times voltage squared), and the kit's indices and energies are
converted to the written library's units before lookup. A unit that is
missing or cannot be read fails the command. The side-input states of a group
are those where its ``when`` holds, or without a ``when`` those where the
related pin switches the output (for hidden power, those where it does not).
Each state is matched to the kit group of the same pins whose ``when`` holds
in that state, and otherwise to the kit group of those pins without a
``when``. A group whose pins have no kit group, as most sg13g2 inputs carry no
internal_power, is counted as having no kit table. Our value at a kit point
comes from the lookup in our table. Our late input charge is left out, as it
holds what a rising input takes beyond our capacitance times VDD², and the
kit's capacitance splits that charge otherwise (sg13g2_inv_1 A: 2.867 fF in
the kit, 3.095 fF ours at tt).

A toggle that switches the output is charged with the output's group of the
toggling pin and also with that pin's own input-pin group that holds in the
same state, found by the same rule. The own power sum charges an input-pin
group without ``when`` on every toggle of its pin, as OpenSTA 3.1.0 does
(chapter "Power", section "Model"). sky130_fd_sc_hd writes the energy of a
gate's inner inverter in such a group, so an output group alone would leave
it out of the kit's side. Each output group is therefore compared as its rise
plus fall energy together with the rise plus fall energy of that input-pin
group at the same slew, in both libraries. The report names such a match
``X + A Y``, the output group X with the input-pin group Y of pin A, and
counts the points where an input-pin group is added. The rule holds for both
kits. On sg13g2 it moves mux2_1 X from S from 38 % and 51 % in the report of
commit ca7349b to 5.8 % and 2.5 %, and the median over all points from 8.93 %
to 7.47 %.

Only the sum of rise and fall is compared, as its error in percent of the
kit's sum. Under the rule of `Energy of each edge`_ the two edges apart are not
comparable one by one, so their errors, of each group's own tables alone, are
drawn in a second histogram that says so. A point where the kit's sum is 0 has
no relative error and is counted apart. The report gives the median magnitude
of the sum error over all points, over output groups and over input-pin
groups, and for each cell, the largest error with its group and point, and
the median and largest for each group. Each histogram spans the 1st to 99th
percentile of its errors widened by half that span on each side, and the
errors beyond it are counted in its end bins and in its title. The report has
no bound and exits with 1 only when it cannot run, for a missing library or
kit file, a cell missing from either, a unit or a table that cannot be read,
or kit groups whose ``when`` overlap. The median error of delays and slews
against the kit is the reference check of signoff and is not computed here.

With ``--leakage-report FILE`` the command also compares leakage, in a report
of its own. Each state of a cell's ``leakage_power`` groups is matched by
logic to the kit group whose ``when`` holds in it. The kit's conditions may
name the output pin, so they are evaluated with the state's inputs and the
output that the function gives, and exactly one kit group must hold. The
report counts the conditions that name the output and gives the
``leakage_power_unit`` of both files. It gives for each cell both
``cell_leakage_power`` figures and the median error of its states, and over
all states the median error magnitude, the worst state and a histogram. From
the raw files it gives the share of each cell's leakage that each supply pin
delivers, by name, and that the inputs deliver together, for the cells and
for each state, and the state with the largest share outside the primary
power pin. A state that failed in the raw file is listed with its reason, and
a library whose leakage disagrees with its raw file, in a state written or
left out, fails the command.

``make reports`` writes both reports of each config to
``reports/NAME/kit_power.md`` and ``reports/NAME/kit_leakage.md``. The table
gives the medians of the reports made at commit 9ac76ba.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Median error magnitude
     - sg13g2
     - sky130_fd_sc_hd
   * - Power, rise plus fall, all points
     - 7.47 % of 1,834
     - 9.49 % of 1,743
   * - Power, output groups
     - 7.50 %
     - 8.60 %
   * - Power, input-pin groups
     - 4.64 %
     - 99.85 %
   * - Leakage, all states
     - 8.07 % of 60
     - 43.30 % of 60

Every sg13g2 cell lies below the kit, its ``cell_leakage_power`` by 7.9 %
(buf_8) to 10.9 % (nand3_1), and the worst state is a221oi_1 with only B1
high, 113.9 pW against 154.7 pW (−26.4 %). The inputs deliver 5.8 % (buf_8) to
38.7 % (a221oi_1) of a cell's leakage summed over its states.

The twins' input-pin groups hold the difference of two large edges. Over
their points the kit's rise plus fall has a median magnitude of 0.72 fJ
against 4.47 fJ for the larger edge, so their relative errors are large where
the energies are not. Their leakage agrees with the kit where the output is
high (inv_1 with A low, +4.7 %) and differs where it is low, where VPB
delivers 91 % to 97 % of each cell's leakage through the body of the p-device
that is off (inv_1 with A high, 2.708 pW against the kit's 10.46 pW). The
``cell_leakage_power`` of the twins lies from −72.7 % (inv_1) to +115.8 %
(buf_8) of the kit's, and the worst state is a221oi_1 with every input high,
2.701 pW against 0.1882 pW. signoff's own leakage items, which simulate the
library's states with all sources, pass on every twin (section `Signoff`_).


Corners
-------

The sg13g2 kit ships Liberty files for three corners of the 1.2 V core supply,
and each is a library of its own with a config of its own. The configs of the
slow and fast corners are those of the typical corner with the corner's kit
file, model section, VDD and temperature, their own unseen-point seed, and no
chain study. Nothing in the code names a corner.

.. list-table::
   :header-rows: 1
   :widths: 16 18 20 46

   * - Config
     - Corner
     - Models
     - Kit file (header and reference), written library
   * - ``sg13g2_typ``
     - tt, 1.20 V, 25 C
     - ``mos_tt``
     - ``sg13g2_stdcell_typ_1p20V_25C.lib``, ``trawlib_sg13g2_typ_1p20V_25C``
   * - ``sg13g2_slow``
     - ss, 1.08 V, 125 C
     - ``mos_ss``
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``,
       ``trawlib_sg13g2_slow_1p08V_125C``
   * - ``sg13g2_fast``
     - ff, 1.32 V, -40 C
     - ``mos_ff``
     - ``sg13g2_stdcell_fast_1p32V_m40C.lib``,
       ``trawlib_sg13g2_fast_1p32V_m40C``

The header of each library is that of its kit file, with the kit's
``operating_conditions`` group of the corner (section `Kit and corner`_). The
three files share units, thresholds and templates, so the grids of a cell
start from the same points at every corner. The unseen points are drawn from
seed 20261222 at ss and 20261223 at ff. The CI sample of each further corner
is sg13g2_inv_1 alone (``configs/sg13g2_slow_sample.toml``,
``configs/sg13g2_fast_sample.toml``).

Windows at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1.08 V and 125 C the cells are slower and leak three to ten times more, so
the settle rule meets longer tails. The first characterisation of the slow
corner ran with the typical settings (commit d410e90, ``-j 7``). It doubled a
window for 835 points against 364 at tt, and three hidden-power grid points of
a221oi_1 did not settle after three doublings: B1 and B2 toggling with A1 and
A2 high, at 1.263 ns and 2.5074 ns, with 26.91 ns and 45.25 ns segments. The
arcs of every hidden-power class of B1 and B2 were then left out. After the
first edge, which starts from the DC operating point, a stack node relaxes
about as 1/t. B1's supply current at 2.5074 ns stood 2.48 %, 1.59 % and 1.14 %
of its peak above the leakage at 22.6 ns, 33.9 ns and 45.25 ns into the
segment, where the rule asks for 1 %. The slow config therefore allows four
doublings. A fourth
doubling changes no other point, because a point takes it only where three
have not settled. With it, both points settled at 90.5 ns and 53.8 ns segments, their first
edges below 0.5 % of the peak, and the characterisation of commit 147e1db left
no point out. Three points of a221oi_1 took the fourth doubling and seven the
third.

The largest loads stay within the ladder and its doublings. At the slow
corner 147 of the 252 points of a221oi_1 at its largest load (0.3 pF)
doubled a window, 21 of 39 of nand3_1, 14 of 24 of nor2b_2 (0.6 pF), 14 of 44
of xnor2_1, and none of inv_1, mux2_1 or buf_8 (2.4 pF). The fast corner
doubled 43 points in all, none at a largest load. The convergence study of each corner
judges the windows as it judges them at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - ``trawlib characterize``, ``-j 7``
     - tt
     - ss
     - ff
   * - transients
     - 12,417
     - 12,560
     - 11,905
   * - ngspice CPU
     - see `Run time`_
     - 4,656 s
     - 4,225 s
   * - points that doubled a window
     - 364
     - 835 (a221oi_1 687)
     - 43
   * - failed points
     - 0
     - 0
     - 0

Results of each corner
~~~~~~~~~~~~~~~~~~~~~~

The table gives the reports in ``reports/sg13g2_slow/`` and
``reports/sg13g2_fast/`` and the leakage check on all seven cells (``trawlib
check leakage configs/sg13g2_slow.toml -j 2``, and the same for the fast
config, at commit d4ce89e). The reports were made at commit d4ce89e (ss) and
06cccb3 (ff) on the committed libraries.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss
     - ff
   * - unseen points, 1,140 of each corner, worst share of the allowance
     - 0.207 (a221oi_1 A2 rise_power, 0.415 fJ)
     - 0.145 (a221oi_1 A2 rise_power, 0.290 fJ)
   * - convergence study, 964 figures, largest change over its allowance
     - 0.75 (mux2_1 S rise_transition at 2.5074 ns and 1 fF)
     - 0.95 (buf_8 A rise_power at 2.5074 ns and 2.4 pF)
   * - convergence study, largest change of a leakage state
     - 1.3e-05 %
     - 2.2e-07 %
   * - leakage check, 60 states, worst difference
     - 4.01e-04 % (xnor2_1 A&!B)
     - 2.46e-04 % (buf_8 !A)
   * - kit comparison of rise plus fall power, median over 1,834 points
     - 7.86 %
     - 7.28 %
   * - kit comparison of leakage, median over 60 states
     - 1.13 %
     - 7.32 %

The ``cell_leakage_power`` of six of the seven cells lies 0.99 % to 2.04 %
below the slow kit file, and a221oi_1's 8.09 % below, where every cell's lies
7.80 % to 10.89 % below the typical and fast files. inv_1 with A
high leaks 475.0 pW at ss against 78.5 pW at tt.

signoff's energy item of nor2b_2 pin A at the slow corner fails: the library's
rise plus fall of the hidden power of A with B_N low is -0.00179 fJ at 18.6 ps
and 1 fF, and signoff's run gives 0.789 fJ. signoff drives each edge from
the DC operating point. With B_N low and A high, a stack node of nor2b_2 sits
at a level that the repeated toggle of the design never returns to, so the
fall from DC also charges it. ``tests/test_repeated_edge.py`` runs both at
the slow corner: the repeated fall draws 1.016 fJ and the rise -1.017 fJ, and
the fall from DC 1.848 fJ, which accounts for signoff's figure. At 125 C the
node relaxes towards its DC level in about a microsecond: with segments of
300 ns and 1.2 µs the repeated sum grows to 0.137 fJ and 0.477 fJ. At tt and
ff signoff's figures for the same item (0.919 fJ and 1.124 fJ against the
library's -0.00531 fJ and -0.00759 fJ) pass inside its bound. The item stands
on the pending list as a fault of signoff, and the test and the unseen-point
report of the corner stand in.

Check across corners
~~~~~~~~~~~~~~~~~~~~

``trawlib check corners SLOW TYPICAL FAST`` reads the libraries of three
configs of one kit, slowest first, and matches their tables by cell, pin,
related pin, ``when``, timing type and table name. On the index points that
all three share, every delay entry must be ordered slow above typical above
fast, and an entry out of order, or equal, fails with its cell, arc and index.
Slews, energies and leakage are reported in the same way and do not gate.
The configs must name one kit and their headers the same units. A missing or
unreadable library fails, and so does a cell missing at one corner unless
that corner's pending row lists it. ``tests/test_corners.py`` covers an
entry just out of order on each side, equal entries, both orders of the least
ratio, a missing library, a config of another kit, a cell missing at one
corner with and without its row, and a table without shared points.

In the CI run of commit 6d33d7b it compared 10,846 delay entries of the seven
cells, none out of order. The least ratio of slow to typical is
1.274 (inv_1 cell_rise at 1.78 ns and 0.18 pF) and of typical to fast 1.143
(nand3_1 A cell_fall at 2.5074 ns and 1 fF). The 10,846 slew entries are in
order too. Energies are lower at ss and higher at ff, with VDD squared, so
5,205 of the 5,598 energy entries compared lie in the other order, and all 67
leakage entries do, because ff leaks more than tt (inv_1 with A high: 151.2 pW
against 78.5 pW). Energy groups whose state classes differ between corners
are reported as tables present at some corners only.

``trawlib check sta-corners`` runs ``sta/corners.tcl``: OpenSTA reads the
three libraries with ``define_corners`` and ``read_liberty -corner``, and
reports the worst unconstrained path and ``report_power`` of a design at each
corner. Any output line other than the script's own and OpenSTA's count of
annotated activities fails the check, so does a warning. Each corner's power
of each kind is compared with the own power sum of that corner's library, 1 %
(chapter "Power"). OpenSTA 3.1.0 gives every corner after the first that it
reports zero power unless the activities are set again, so the script reads
the VCD once before each corner's ``report_power``. On the small design of
the power chapter, run by the commands of ``make corners`` at commit 2bfdab2,
the worst path from a[1] to any takes 391.81 ps at ss, 260.77 ps at tt and
177.21 ps at ff, and the power is 3.690 µW, 4.534 µW and 5.675 µW, each within
0.0001 % of the own sum. ``tests/test_sta_corners.py``
covers a warning, a missing or garbled section, the 1 % limit on both sides, a
zero power at a later corner, and the run on the committed libraries.


Signoff
-------

Each library has a signoff configuration of its own, and ``make signoff``
runs ``signoff run`` on each (``make signoff-NAME`` for one). The last line of
a run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that all that failed stands on the pending list.

``signoff/sg13g2_typ.toml`` includes the locked
``signoff/sg13g2_typ.limits.toml`` (kind models, the kit, corner tt at 1.2 V
and 25 C, the seven cells and the flip-flop sg13g2_dfrbpq_1, parasitics ``c``)
and adds the seven-cell library as the corner's ``lib``, the committed and
built sg13g2 libraries (``lib/trawlib_sg13g2_typ*.lib``) as ``rebuilt`` pairs
and the planted faults ``drop_cv2``, ``xnor2_swap_rise_fall`` and
``leakage_supply_only``. The flip-flop is not characterised yet, so the run
ends SIGNOFF OPEN with its row ``sg13g2_typ:liberty:sg13g2_dfrbpq_1/tt/present``
open.

The faults run on sg13g2 only. ``drop_cv2`` and ``xnor2_swap_rise_fall``
rebuild the sample library from its raw measurements and run the unseen-point
check on one of its cells, which must miss.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Key
     - ``drop_cv2``
     - ``xnor2_swap_rise_fall``
   * - ``patch``
     - ``tests/faults/drop_cv2.patch``, which removes the load term from the
       internal energy of a rising output
     - ``tests/faults/xnor2_swap_rise_fall.patch``, which swaps ``rise_power``
       and ``fall_power`` of the output groups of sg13g2_xnor2_1 in the model
       builder
   * - ``build``
     - ``PYTHONPATH=src .venv/bin/python -m trawlib build configs/sg13g2_typ_sample.toml``
     - the same
   * - ``command``
     - ``PYTHONPATH=src .venv/bin/python -m trawlib check unseen
       configs/sg13g2_typ_sample.toml --cells sg13g2_buf_8 --report
       build/reports/unseen_drop_cv2.md``
     - the same with ``--cells sg13g2_xnor2_1`` and its own report
   * - ``says``
     - ``miss``
     - ``miss``

With the per-edge rule the two tables of each output group of xnor2_1 differ
by more than the 2 fJ floor of the check at every grid point of the library
committed in ab58c27 (8.5 fJ against 18.0 fJ for A when B at 2.5074 ns and
1.48 fF).

signoff plants the fault in a copy of the project, and the command must pass
without the patch and fail with it. The ``trawlib`` in ``.venv`` is an editable
install that points at the original tree and would run the unpatched code. The
build and command therefore run ``python -m trawlib`` with ``PYTHONPATH=src`` and
relative paths, so that the copy's patched code is used.

``leakage_supply_only`` writes each leakage state as the power of the supply
sources alone, without the gate leakage that the inputs held high deliver. It
rebuilds the sample library in the same way, and ``trawlib check leakage
configs/sg13g2_typ_sample.toml -j 1`` must miss.

Configuration of the twins
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/sky130hd_tt.toml`` includes the locked
``signoff/sky130hd_tt.limits.toml`` (kind models, kit sky130hd, corner tt at
1.8 V and 25 C, the seven twins, parasitics ``c``) and adds the assembled
library of the twins as the corner's ``lib``, the committed and built sky130
libraries (``lib/trawlib_sky130hd_tt*.lib``) as ``rebuilt`` pairs, and
``[spice] options = "gmin=1e-18"``.

The option runs signoff's leakage at the ``gmin`` of the characteriser. At
signoff's own ``gmin`` of 1e-15 S, on the first library of the twins, its
leakage of nand3_1 in ``!A&!B&!C`` was 0.01372 pW against the library's
0.0101 pW, a factor of 1.36 where signoff allows 1.35, because at 1e-15 S the
junctions still pass 3.2 fW of the state's 10 fW. This is the bias of finding
R17 of the chapter "Design review". With the option, ``signoff run signoff/sky130hd_tt.toml`` at commit
05bb6a8 on that library ended SIGNOFF PASS in 15 s on 8 processors.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Outcome
   * - liberty
     - 25 items
   * - logic
     - 7 of 7
   * - reference
     - median 5.655 % over 23,328 entries, inv_1 furthest at 9.93 %
   * - arcs
     - 486 of 486


Configuration of the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/sg13g2_slow.toml`` and ``signoff/sg13g2_fast.toml`` include the
locked ``signoff/sg13g2_slow.limits.toml`` and
``signoff/sg13g2_fast.limits.toml`` (kind models, kit ihp-sg13g2, the corner
with its process, VDD and temperature, the seven cells and the flip-flop,
parasitics ``c``) and add the corner's assembled library as its ``lib`` and
the committed and built libraries of the corner as ``rebuilt`` pairs. The
planted faults run at tt only. signoff's reference check reads the kit file
of the corner.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Check
     - ss
     - ff
   * - liberty
     - the flip-flop's row open
     - the flip-flop's row open
   * - logic
     - 7 of 7
     - 7 of 7
   * - reference
     - median 3.875 %; per cell from 1.32 % (mux2_1) to 6.15 % (inv_1)
     - median 4.415 %; per cell from 1.87 % (mux2_1) to 7.25 % (inv_1)
   * - arcs
     - 483 of 484, nor2b_2's energy item of pin A (section `Corners`_) on the
       list
     - 484 of 484

The figures are those of the runs on the committed libraries at commits
d4ce89e (ss) and 06cccb3 (ff), and for the arcs of ``signoff run
signoff/NAME.toml --only arcs,liberty`` on the libraries of commit 2bfdab2.


Pending list
------------

``signoff/pending`` is the one list of unmet figures, and CI prints it. It
started as the locked list, and rows are removed as parts land. Each row is a
key and a reason. The list holds these rows.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Key
     - Stands for
   * - ``arc:*``
     - room for left-out items, each under an ``arc:`` key with its measured
       error
   * - ``miss:*``
     - room for failing cases written here, each a strict expected failure in
       the tests that names its ``miss:`` row
   * - ``sg13g2_typ:liberty:sg13g2_dfrbpq_1/tt/present``,
       ``sg13g2_slow:liberty:sg13g2_dfrbpq_1/ss/present``,
       ``sg13g2_fast:liberty:sg13g2_dfrbpq_1/ff/present``
     - the flip-flop sg13g2_dfrbpq_1, which the locked limits of each corner
       list and which is not characterised yet
   * - ``sg13g2_slow:arcs:sg13g2_nor2b_2/ss/energy/A``
     - a fault of signoff itself: its energy item starts each edge from DC,
       which the design does not (section `Corners`_)

A cell that a library lacks stands under a row
``NAME:liberty:CELL/CORNER/present`` of this kind, which signoff judges. The
seven cells of sg13g2 are in their library at tt, ss and ff, and the twins in
theirs at tt, so no such row stands but the flip-flop's.

``tests/test_pending.py`` keeps the strict expected failures and the ``miss:``
rows in step. A row whose key starts with ``accuracy:`` or contains
``:reference`` or ``:arcs`` is refused by that test and by CI, with one
exception: an item of signoff's arcs check, named without a wildcard, whose
reason starts with ``tool:``. Such a row says that signoff cannot serve
the design at that item, and it names the own check that stands in.


Commands
--------

The ``trawlib`` command lives in ``.venv`` and reads ``$PDK_ROOT``.
``TRAWLIB_LIBNGSPICE`` can name the libngspice to load. ``-j`` is the number of
processors when it is not given.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Action
   * - ``trawlib characterize CONFIG [-j N] [--cells CELL ...] [--quiet]``
     - simulate and refine the cells, write their raw files, then build and
       write the library of all cells of the config
   * - ``trawlib build CONFIG``
     - build and write the library from the raw files
   * - ``trawlib convergence CONFIG [-j N] --report FILE``
     - the convergence study, with its transients, CPU in ngspice and model
       loads
   * - ``trawlib check unseen CONFIG [--cells ...] [--library FILE] [-j N] [--report FILE]``
     - the unseen-point energy check
   * - ``trawlib check second CONFIG [--cells ...] [--library FILE]``
     - the second simulations
   * - ``trawlib check leakage CONFIG [--cells ...] [--library FILE] [-j N] [--pending FILE] [--report FILE]``
     - the leakage check
   * - ``trawlib check complete CONFIG [--library FILE] [--pending FILE]``
     - the completeness check
   * - ``trawlib check kit CONFIG [--library FILE] [--cells ...] [--report FILE] [--leakage-report FILE]``
     - the kit comparison
   * - ``trawlib check corners SLOW TYPICAL FAST [--pending FILE] [--report FILE]``
     - the check across corners
   * - ``trawlib check sta-corners CONFIG ... --netlist V --vcd VCD [--input-transition NS] [--period NS] [--report FILE]``
     - OpenSTA at every corner against the own power sum
   * - ``trawlib read FILE`` and the other Liberty commands
     - see the chapter "Liberty files" of this manual

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Target
     - Action
   * - ``make lib``
     - for each library, set-up, extraction, characterisation of its seven
       cells, the sample library built from the same raw files, and the copies
       of both to ``lib/``
   * - ``make test``
     - set-up, extraction, each sample characterised afresh and its
       seven-cell library assembled (``make sample``), the chain study, its
       ranking and shift experiment on the first 30 chains (``make
       study-ci``), the unit tests, the checks of each library (completeness,
       unseen points, second simulations, leakage, convergence and kit
       comparison, with their reports in ``build/reports/NAME/``) and of each
       further corner (completeness, unseen points and leakage), the timed
       paths, ``make power``, ``make corners``, and ``signoff run`` on each
       library
   * - ``make reports``
     - the unseen-point, convergence and kit reports of each library in
       ``reports/NAME/`` for commit
   * - ``make study``
     - the chain study and ranking of all 120 chains of sg13g2, with their
       reports in ``reports/sg13g2_typ/`` for commit
   * - ``make bench``
     - the parse benchmark, and ``bench/characterize.py`` once a config, which
       characterises its cells afresh and times the unseen-point check, the
       sg13g2 cells at ``-j 8`` and ``-j 2``, the twins and the slow and fast
       sg13g2 corners at ``-j 8``.
       ``reports/bench.md`` keeps a section a config, and a run replaces the
       section of its own config.

The targets ``extract``, ``characterize``, ``lib``, ``sample``, ``reports``
and ``signoff`` run one rule a library of ``LIBRARIES`` (``sg13g2_typ``,
``sky130hd_tt``, ``sg13g2_slow`` and ``sg13g2_fast``), and each rule can be
run alone, such as ``make lib-sky130hd_tt`` or ``make signoff-sg13g2_slow``.
``checks`` runs ``checks-NAME`` on the two typical libraries and
``corner-checks-NAME`` on the further corners. ``make corners`` runs
``trawlib check corners`` and ``trawlib check sta-corners`` on the three
sg13g2 configs, slowest first, with the small design of the chapter "Power"
and a VCD of its vectors. The rule of NAME reads
``configs/NAME.toml``, its sample ``configs/NAME_sample.toml`` and
``signoff/NAME.toml``. The chain study and the timed paths run on sg13g2
alone.

``JOBS=N`` sets the number of slots (``-j`` of trawlib). ``.ci/run`` runs
``make test`` and fails on SIGNOFF FAIL or SIGNOFF ERROR and on a pending row
that names an accuracy check.


Run time
--------

``make bench`` runs ``bench/characterize.py`` once a config. It characterises
the seven sg13g2 cells afresh at ``-j 8`` and ``-j 2`` and the twins at
``-j 8``, times the unseen-point check on each library it writes, and keeps a
section a config in ``reports/bench.md``. Each run also gives the CPU that the
rest of the machine used meanwhile and the time the hypervisor took from it
(steal), both read from ``/proc/stat``. The sg13g2 figures below are those of
``reports/bench.md`` made at commit 6863e8c from the saved runs. Its ``-j 8``
run used commit 2377d69. The ``-j 2`` run, pinned to two processors, used the
uncommitted tree that became that commit, whose characteriser kept the
leakage of each state in the worker instead of the session. The raw records
of all seven cells are equal between the two runs, record for record with the
CPU fields left out. The model loads are counted by each session, in the
workers and in their children, and the largest count of a cell is given.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Seven cells
     - ``-j 8``, 8 processors
     - ``-j 2``, 2 processors
     - Goal
   * - Wall time
     - 10.7 min
     - 44.1 min
     - under 10 min at ``-j 8``
   * - Transients
     - 12,417
     - 12,417
     -
   * - CPU of the whole process tree a transient
     - 409 ms
     - 423 ms
     -
   * - Parallel efficiency (CPU over wall times slots)
     - 0.99
     - 0.99
     - at least 0.8
   * - Model loads a cell, measured
     - 1
     - 1
     - 1

a221oi_1 takes 7,493 of the transients and about 60 % of the ngspice CPU. The
unseen-point check of the seven cells at ``-j 8`` took 70 s and passed at
every table, with one model load a cell. The goal of 10 minutes at ``-j 8`` is
missed by 0.7 minutes, and every other goal is met.

The first characterisation of the seven twins, ``trawlib characterize
configs/sky130hd_tt.toml -j 8`` on the tree of commit 7d9695b, ran 10,088
transients with 2,168.6 s of CPU in ngspice in 5 min 43 s, with one model
load a cell. a221oi_1 took 6,048 of the transients, and 217 of its points
doubled a window. That tree still wrote deck times with nine digits (see
`Windows`_). One model load of sky130 costs 8 to 10 s of CPU (three runs of
``ngspice -b`` on a deck that loads the models and solves one operating point
of inv_1), so every deck that the ``ngspice`` program runs on sky130 counts,
in the second simulations and the leakage check alike.

The benchmark of the twins in ``reports/bench.md`` characterised them afresh
at commit c3b8ff0 on an otherwise idle machine of 8 processors.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Seven twins, ``-j 8``
     - Measured
     - Goal
   * - Wall time
     - 309 s
     - under 10 min
   * - Transients
     - 10,088
     -
   * - CPU of the whole process tree a transient
     - 238 ms
     -
   * - Parallel efficiency
     - 0.97
     - at least 0.8
   * - Model loads a cell, measured
     - 1
     - 1
   * - Unseen-point check, ``-j 8``
     - 61 s, 126 table rows, pass
     -

a221oi_1 takes 6,048 of the transients and 1,164 s of the 2,021 s of ngspice
CPU. The transients of every cell and the points that doubled a window are
those of the first characterisation, so the nine-digit deck times doubled no
window of the twins at the config's own settings.

The benchmarks of the slow and fast corners in ``reports/bench.md``
characterised the seven cells afresh at commit d4ce89e on 8 processors.
During the slow run the rest of the machine used 795 s of CPU (unit tests of
other work), and during the fast run 5 s.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Seven cells, ``-j 8``
     - ss
     - ff
   * - Wall time
     - 771 s (goal of 10 minutes not met)
     - 558 s
   * - Transients
     - 12,560
     - 11,905
   * - CPU of the whole process tree a transient
     - 423 ms
     - 372 ms
   * - Parallel efficiency
     - 0.86
     - 0.99
   * - Model loads a cell, measured
     - 1
     - 1
   * - Points that doubled a window
     - 835
     - 43
   * - Unseen-point check, ``-j 8``
     - 72 s, 108 table rows, pass
     - 58 s, 122 table rows, pass

The transients, doublings and failed points of every cell are those of the
characterisations committed in ``lib/``. a221oi_1 takes 7,730 of the
transients at ss and 3,142 s of the ngspice CPU, and its 687 points that
doubled a window cost it 799 transients more than its points. The unseen-point
check at ss compares 108 table rows, where the fast corner has 122, because
the states of a221oi_1 group into fewer classes at ss: its library writes 26
power groups for the cell there, against 33 at tt and ff.

The seven sg13g2 cells cannot be characterised afresh in CI within 40 minutes
on two cores: their characterisation alone took 44.1 minutes at ``-j 2``. ``make
lib`` therefore characterises all seven, builds the sample library of
``configs/sg13g2_typ_sample.toml`` from the same raw files, and both are
committed. ``make test`` characterises the sample afresh (nor2b_2, xnor2_1 and
buf_8) and assembles the seven-cell library that signoff reads: ``trawlib
subset`` keeps the other four cells of the committed library, and ``trawlib
merge`` adds the fresh sample. The sample config takes every setting and the
raw folder from its base and names only its cells and library, so that a
cell's records are the same in both. The sample cells come last in the sg13g2
config and every sized template belongs to one cell, so the assembled
library equals a whole build when the fresh sample equals its committed copy,
and ``rebuilt`` compares both libraries with their copies. xnor2_1 and buf_8
carry the two planted faults, which rebuild the sample from its raw files, and
nor2b_2 gives the second simulations a cell with hidden power. The simulating
checks (unseen points, second simulations, leakage and the convergence study)
run on the sample, and the completeness check, the kit comparison and signoff
on the seven-cell library.

The twins enter CI in the same way with ``configs/sky130hd_tt_sample.toml``.
Its sample is nor2b_2, which carries hidden power and a drive of two, and
xnor2_1, with arcs of both senses on one pin, and the other five twins come
from the committed library. The twins have their own checks on the sample and
their own ``signoff run``, and no planted fault.

The slow and fast sg13g2 corners enter CI with a sample of inv_1 alone, the
cheapest cell (377 transients at ss and 373 at ff, under 31 s of ngspice CPU
each), which still carries the corner's header, models, windows, energy rule
and leakage states. Each corner's library is assembled from its committed copy
and the fresh inv_1 by subset and merge, and both are ``rebuilt`` pairs. The
completeness check, the unseen-point check and the leakage check run on each
corner (``make corner-checks-NAME``), ``make corners`` runs the check across
corners and OpenSTA on the three libraries, and ``signoff run`` runs whole on
each corner. The convergence study, the second simulations and the kit
comparison of the corners are in the committed reports and not in CI.

On the two-core CI machine (a clean clone of commit 8149b2b run by ``taskset
-c 0,1 bash .ci/run`` with an empty HOME and ``CI=true``), ``make test`` took
1,048 s. Its characterisation of the sample ran 2,075 transients with 1,016 s
of CPU in ngspice (nor2b_2 615 transients and 238.8 s, xnor2_1 1,172 and
531.9 s, buf_8 288 and 245.6 s), the unit tests took 285.5 s, the unseen-point
check 30.2 s for its 45 transients and 90 points, the second simulations
17.8 s, and ``signoff run`` about 120 s with both planted faults (48 s).
SIGNOFF PASS was its verdict, and the pending list held no row of a cell.
With the power comparison, the chain study and ranking on 30 chains and the
timed-path gate added (chapters "Power" and "Energy study"), a clean clone of
commit 78ecbe9 took 1,272 s in the same way. Its study simulated the 30 chains
in 111 s, its unit tests took 339.5 s, and the timed paths 24.3 s.

With the one simulation core of ``spice/``, a clean clone of commit 0481e43
took 1,399 s in the same way. Its characterisation of the sample ran 2,075
transients with 1,112.3 s of CPU in ngspice and one model load a cell, the
study simulated the 30 chains in 128.8 s, the 751 unit tests took 369.0 s,
the unseen-point check 34.6 s, the second simulations 17.3 s, the timed paths
32.8 s, and the planted faults of ``signoff run`` 47 s. The timed paths now
start one worker a chain through the pool, which costs a process start and
the imports for each of the 20 chains. SIGNOFF PASS was its verdict.

With state leakage, a clean clone of commit 1ef61c5 took 1,528 s in the same
way. Its characterisation of the sample ran 2,075 transients with 1,073.4 s
of CPU in ngspice, the 1,007 unit tests took 394.2 s, the leakage check 1.0 s
for the 10 states of the sample, and the three planted faults of ``signoff
run`` 54 s. SIGNOFF PASS was its verdict. The kit comparison of the sample
with its leakage report, which ``make test`` adds, took 3.5 s alone on one
processor. Most of the rise over the 1,421 s of the run before leakage came
from the ranking of the CI chains, whose event sums evaluated every leakage
group as a probability over all input states. Inputs held at a level now
give the group's value directly, with the same figures, and ``trawlib study
rank configs/sg13g2_typ.toml --ci`` went from 176.6 s to 34.0 s, measured
alone on one processor.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Run on 8 processors
     - Time
   * - ``trawlib characterize`` of the seven cells that made the committed
       library (the characteriser of commit be048e6, ``-j 6``)
     - 15 min 34 s, 12,417 transients, 5,078.9 s of CPU in ngspice
   * - ``make reports JOBS=6`` at commit ca7349b (unseen points, convergence
       and kit comparison of the seven cells)
     - 6 min 10 s
   * - ``make lib JOBS=4`` with the characteriser of commit 2971c3d, which
       made the committed library with state leakage (extraction,
       characterisation and both builds)
     - 23 min 10 s, 12,417 transients, 5,180.7 s of CPU in ngspice
   * - ``trawlib convergence configs/sg13g2_typ.toml -j 3`` at commit 57e6479
     - 3 min 1 s
   * - ``trawlib study rank configs/sg13g2_typ.toml`` at commit 9cd3b24
     - 15 min 10 s
   * - ``trawlib characterize configs/sky130hd_tt.toml -j 8`` on the tree of
       commit 7d9695b, the first library of the twins
     - 5 min 43 s, 10,088 transients, 2,168.6 s of CPU in ngspice
   * - ``trawlib convergence configs/sky130hd_tt.toml -j 8`` on the work tree
       of commit 26371b9
     - 53.6 s, 440 transients, 295.7 s of CPU in ngspice
   * - ``signoff run signoff/sky130hd_tt.toml`` at commit 05bb6a8
     - 15 s
   * - ``make lib JOBS=8`` at commit 30b2294, which made both committed
       libraries (extraction, characterisation and both builds of each kit;
       the library of the twins was then built again by ``trawlib build`` with
       the sample's cells last in its config)
     - 15 min 51 s; sg13g2 12,417 transients and 4,685.4 s of CPU in
       ngspice, the twins 10,088 transients and 1,977.0 s
   * - ``make reports JOBS=8`` at commit 2bf97d4, both libraries
     - 4 min 18 s


CI run
------

The table lists the measured steps of ``make test`` on a clean clone of
commit 5cd3019, run by ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run`` on two processors, with each line of its output stamped with the
time. A step's time runs from its first command to the first command of the
next step, so the rows add up to the whole. ``make test`` took 2,188 s (36.5
minutes) and exited 0, under the 60 minutes that CI may take. Other work ran
on the machine's other processors during the sg13g2 sample's characterisation,
which took 933.4 s of CPU in ngspice where an earlier run on an idle machine
took 650.9 s for the same 2,075 transients, so that step's time is high.

.. list-table::
   :header-rows: 1
   :widths: 62 16 22

   * - Step
     - Time
     - Figures
   * - set-up: ``.venv`` and ``pip install`` with an empty HOME
     - 46 s
     -
   * - ``signoff extract`` of the sg13g2 cells
     - 4 s
     -
   * - sg13g2 sample characterised afresh
     - 503 s
     - 2,075 transients, 933.4 s of CPU in ngspice
   * - sg13g2 library assembled by subset and merge
     - 1 s
     -
   * - ``signoff extract`` of the twins
     - 5 s
     -
   * - sky130_fd_sc_hd sample characterised afresh
     - 170 s
     - 1,458 transients, 267.9 s of CPU in ngspice
   * - library of the twins assembled by subset and merge
     - 1 s
     -
   * - ``signoff extract`` of the sg13g2 cells for the slow corner
     - 4 s
     -
   * - slow sample (inv_1) characterised afresh
     - 26 s
     - 377 transients, 33.8 s of CPU in ngspice
   * - slow library assembled by subset and merge
     - 1 s
     -
   * - ``signoff extract`` for the fast corner
     - 5 s
     -
   * - fast sample (inv_1) characterised afresh
     - 26 s
     - 373 transients, 35.4 s of CPU in ngspice
   * - fast library assembled by subset and merge
     - 2 s
     -
   * - chain study of 30 chains: simulation, report and ranking
     - 159 s
     - 102 s, 7 s and 50 s
   * - unit tests
     - 456 s
     - 1,464 passed, 1 an expected failure
   * - sg13g2 checks: completeness, unseen points, second simulations, leakage,
       convergence, kit comparison of the library and of the sample
     - 119 s
     - unseen 30 s (90 table and 45 late-charge points), second 40 s (29
       figures), convergence 40 s
   * - sky130_fd_sc_hd checks, the same
     - 212 s
     - unseen 23 s, second 134 s (20 figures), leakage 9 s, convergence 36 s
   * - slow corner checks: completeness, unseen points and leakage on inv_1
     - 4 s
     - 247 items written; unseen worst 0.009 of the allowance
   * - fast corner checks, the same
     - 4 s
     - 247 items written; unseen worst 0.030
   * - paths with fanout and chains with fanout at tt, ss and ff
     - 261 s
     - 80 rows each, none missing; worst 9.223 %, 9.669 % and 9.397 %
   * - timed paths of 20 chains
     - 24 s
     - 40 rows, worst 6.200 %
   * - ``make power``, three designs
     - 4 s
     - 0 of 138 figures miss 1 %
   * - ``make corners``: the check across corners and OpenSTA at each corner
     - 3 s
     - 10,846 delay entries, none out of order; power at each corner within
       0.0001 % of the own sum
   * - ``signoff run signoff/sg13g2_typ.toml``, with three planted faults
     - 73 s
     - SIGNOFF OPEN, the flip-flop's row open; arcs 487 of 487; faults 3 of 3
       in 46 s
   * - ``signoff run signoff/sky130hd_tt.toml``
     - 26 s
     - SIGNOFF PASS, arcs 486 of 486
   * - ``signoff run signoff/sg13g2_slow.toml``
     - 22 s
     - SIGNOFF OPEN, the flip-flop's row and nor2b_2's energy item of pin A
       open; arcs 483 of 484
   * - ``signoff run signoff/sg13g2_fast.toml``
     - 26 s
     - SIGNOFF OPEN, the flip-flop's row open; arcs 484 of 484
   * - whole ``make test``
     - 2,188 s
     -

The paths with fanout and the chains with fanout take 261 s at the three
corners, 92 s, 90 s and 78 s, where the paths alone took 50.0 s in the run of
commit 6d33d7b. The second simulations of the twins take 134 s for 20 figures in
15 decks, each of which loads the sky130 models again (section `Run time`_).
