Power
=====

trawlib computes the average power of a mapped netlist from a written library
and a value change dump, with the model of OpenSTA 3.1.0's ``report_power``, and
compares its sum with OpenSTA's on the same inputs. The dump comes from
trawlib's own zero-delay simulation of a vector file, and OpenSTA reads the
same dump, so both sides use the same toggle densities and duties. ``make
power``, part of ``make test``, runs the comparison on two designs of the
sg13g2 library and one of the sky130_fd_sc_hd twins, and fails when any
figure differs by more than 1 %.


Activities
----------

``trawlib vcd LIBERTY NETLIST VECTORS -o OUT.vcd`` reads a flat gate-level
netlist, settles every net for each vector of a vector file with the cell
functions of the Liberty library, and writes a value change dump that OpenSTA's
``read_vcd -scope MODULE`` annotates on every pin. ``trawlib.power.vcd``
reads such a dump back and gives each net its toggle density (toggles a second)
and duty (the share of time at 1), counted the way OpenSTA 3.1.0 counts them.
Any input that the two could read differently is refused with an error that
names the file and line.


Netlists
~~~~~~~~

``read_netlist`` reads one flat module in the subset that Yosys writes with
``write_verilog -noattr -noexpr``, and other netlists written in that subset.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Construct
     - Example
   * - module with a port list, or with ANSI port declarations
     - ``module small_logic(a, b, sel, y, any, odd);``
   * - ``input``, ``output`` and ``wire`` declarations, scalar or vector
     - ``input [3:0] a;`` ``wire [3:0] a;`` ``wire n1, n2;``
   * - cell instances with named port connections
     - ``sg13g2_nand3_1 u1 (.A(a[2]), .B(n1), .C(1'b1), .Y(y));``
   * - ``assign`` of nets, bit and part selects, concatenations, sized constants
     - ``assign y[1:0] = {n[1], 1'b0};``
   * - escaped identifiers
     - ``\a[0]`` followed by a space, ``\u$1``
   * - comments
     - ``// ...`` and ``/* ... */``

Vectors are bit-blasted into nets named ``a[3]`` to ``a[0]``. An escaped
identifier gets the name OpenSTA gives it, without the backslash and with
brackets, slashes and backslashes escaped, so ``\a[0]`` becomes ``a\[0\]``.
These are the names the VCD carries. Anything else (``reg``, ``always``,
positional connections, parameters, x or z constants, a second module) is an
error that names the file and line.


Vector files and simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A vector file is plain text with one statement a line. ``#`` starts a comment.

.. code-block:: text

   period 10 ns
   inputs a[3:0] b[3:0] sel
   0101 0011 1
   1100 0011 0

``period`` is the fixed time between vectors, a whole number of fs, ps or ns.
``inputs`` names every input of the netlist once: a bit such as ``a[2]``, a
range such as ``a[3:0]`` taken in the order written, or a bare vector name for
all its bits in the order of its declaration. Each following line is one vector
with one character 0 or 1 an input bit, spaces ignored. Vector k holds from k to
k + 1 periods and the dump ends one period after the last vector. An unknown
input, an input without a column, a wrong count of bits or any other character
is an error that names the line.

The simulation has no delays. Each vector sets the inputs and every instance
and assign is evaluated once, in an order where each one's inputs are settled
before it. A cell that is not in the library, a pin the cell does not have, an
unconnected input, a net with no driver or two drivers, and a combinational
loop are errors that name the netlist file and line.


What OpenSTA 3.1.0 reads from a VCD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rules below are those of OpenSTA 3.1.0 as installed (``sta`` 3.1.0). They
were read in OpenSTA's VCD reader, ``VcdReader.cc`` and ``VcdParse.cc``, and
every rule but that of one-character vector values was run through ``sta``
3.1.0 with ``read_liberty``, ``read_verilog``, ``link_design``,
``create_clock``, ``sta::set_debug read_vcd 1``, ``read_vcd -scope``,
``report_activity_annotation`` and ``get_property PIN activity`` on small
netlists of the library's cells and dumps written for each case.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - What showed it
   * - The span starts at the last time stamp read before the first value and
       ends at the last time stamp of the file.
     - A dump shifted from ``#0 ... #40`` to ``#5 ... #45`` gave the same
       densities and duties. A dump with ``$dumpvars`` before any time stamp
       started at 0.
   * - Density is the count of changes to a different value over the span in
       seconds. The initial value is not a change.
     - One change in 40 ns at a 1 ns timescale printed ``activity
       25000000.00``, two changes ``50000000.00``.
   * - Duty is the time at 1 from the signal's first value to the end of the
       span, over the span.
     - High from 10 to 20 ns of 40 ns printed ``duty 0.25``.
   * - The first value change that follows a time stamp outside ``$dumpvars``
       is lost.
     - ``#0`` then ``1!`` gave ``d[1]`` duty 0 where the dump holds it at 1.
       With the same values inside ``$dumpvars`` the count was right.
   * - The last token of a file that does not end in white space is lost.
     - Without the final newline the closing ``#15`` was dropped and the span
       ended at 5 ns.
   * - A one-character vector value ``b1`` sets every bit to 1.
     - Read in ``VcdReader.cc``, where the standard sets only the last bit.
   * - Timescale units are fs, ps and ns only.
     - ``$timescale 1us $end`` stopped the read with error 802, ``Unknown
       timescale unit``.
   * - ``read_vcd`` stops with ``No clocks have been defined`` without a clock.
     - A netlist without ``create_clock`` stopped with error 820. The clock
       period does not enter the activities.
   * - Variables of the top scope annotate only the module's ports. Instance
       pins are annotated from a scope named after the instance that holds one
       variable a pin.
     - With nets only, 4 of 10 pins were annotated and ``u1/A`` to ``u2/Y``
       were listed as unannotated. With a scope per instance all 10 were.
   * - A name is matched after OpenSTA's conversion of an escaped identifier.
       An escaped scope name is never matched.
     - ``\b[x]`` and ``b\[x\]`` both annotated the port ``\b[x]``. A scope
       ``\u[2]`` left the pins of ``u[2]`` unannotated, a scope ``u\[2\]``
       annotated them.

The activity is kept in single precision. The debug line of ``read_vcd``
prints the density to two decimals in toggles a second and the duty to two,
``get_property`` prints six significant digits and three decimals.


The VCD that trawlib writes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``write_vcd`` puts every net of the module, in the order of the netlist, in a
scope named after the module, as a scalar ``wire`` with OpenSTA's name. Each
instance gets a scope of its own whose variables are its pins, sharing the
identifier code of the net they connect to, so one value change moves the net
and all its pins. A pin tied to a constant gets a code of its own. The initial
values are written at ``#0`` inside ``$dumpvars``, then only the changed codes
at each later vector, then the end time stamp, and the file ends in a newline.
The dump begins with a ``$comment`` that holds the command that wrote it.

The span is therefore from 0 to the vector count times the period, and the last
vector counts as fully as the others.


Reading a VCD back
~~~~~~~~~~~~~~~~~~

``read_vcd(path)`` reads the header statements ``$date``, ``$comment``,
``$version``, ``$timescale``, ``$scope``, ``$upscope``, ``$var`` of type
``wire`` or ``reg`` and ``$enddefinitions``, then time stamps, ``$dumpvars``
and value changes ``0c``, ``1c`` and ``bVALUE c``. A vector variable needs its
range, as in ``d [1:0]`` or ``d[1:0]``, and its bits take OpenSTA's names.
``activities(vcd, netlist)`` gives each net of the netlist its ``Activity``
with the span, density and duty of the table above. It is an error, naming file
and line, when

* a value is x, z or u, or a line cannot be read,
* a value change comes outside ``$dumpvars`` before any other value, the case
  OpenSTA drops,
* the file does not end in a newline,
* a short vector value is a single 1, or a value is wider than its variable,
* the timescale unit is not fs, ps or ns, or time goes back,
* a signal has no value at the start of the span, or the span is empty,
* a name in the module's scope is not a net of the netlist, a scope is not an
  instance, or a pin is not a connected pin of its instance,
* a pin toggles differently from the net it connects to,
* a net of the netlist has no signal.


Designs and checks
~~~~~~~~~~~~~~~~~~

``tests/cases/power/`` holds the designs. ``small_logic_mapped.v`` is
``small_logic.v`` mapped by ``map_small_logic.sh``, which runs ``yosys -q -s
map_small_logic.ys`` (``synth``, ``abc -liberty`` with the committed library,
``opt_clean``, ``write_verilog -noattr -noexpr``) and fails when the result
holds a generic ``$_`` cell or a cell that is not in the library. It has 15
instances of six of the seven cells. ``every_cell.v`` is not generated. It
instantiates each of the seven cells twice, the second instance of each cell
fed from other instances. ``sky130_every_cell.v`` is the same design with the
seven twins, and is not generated either. ``gen_vectors.py`` writes 64 seeded
random vectors for each design, ``sky130_every_cell.vec`` from seed 3.

``tests/test_power_netlist.py`` and ``tests/test_vcd.py`` run the checks below,
with the outcome of the last run on this tree.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Check
     - Outcome
   * - the committed mapped netlist equals a fresh Yosys run of its script
     - equal
   * - the mapped netlist settles to the values of ``small_logic.v``'s
       equations at each of the 64 vectors
     - equal at every vector
   * - every instance output of both designs toggles at least 3 times, and the
       two instances of each cell in ``every_cell.v`` see different states
     - passes
   * - the writer on ``one_gate.v`` and three vectors equals
       ``one_gate.vcd``, which is written out in full and not generated
     - equal
   * - densities and duties of ``one_gate.vcd`` and ``activity_case.vcd``
       (span from 20 to 120 of 10 ps) against the values of a hand calculation
     - equal
   * - OpenSTA on the written dumps of ``every_cell.v``, ``small_logic_mapped.v``,
       ``escaped.v`` and ``one_gate.v`` annotates every pin, with no warning
       and no unannotated pin
     - 59, 64, 10 and 8 pins annotated
   * - each pin's transitions, density and duty printed by OpenSTA equal
       trawlib's after rounding to single precision and to the printed digits
     - equal on all four designs and on ``activity_case.vcd``
   * - garbled netlists, vector files and dumps fail with file and line
     - each fails as expected

The same tests run ``sky130_every_cell.v`` with the committed library of the
twins. They require every instance output to toggle at least 3 times, the two
instances of each twin to see different states, and OpenSTA to annotate every
pin of the written dump, with the same transitions, densities and duties as
trawlib.


Model
-----

``trawlib power LIBERTY NETLIST VCD [--input-transition NS]`` prints the
internal, switching, leakage and total power in W of each instance of a flat
netlist, and the design totals, as OpenSTA 3.1.0's ``report_power`` gives them
for the same library, netlist and VCD. The figures come from
``trawlib.power.model.power_sum(library, netlist, activities,
input_transition_ns)``. The input transition is the slew that
``set_input_transition`` puts on every primary input. Its default, 0 ns, is
what OpenSTA uses without that command.

The model follows OpenSTA 3.1.0 as installed (``sta`` 3.1.0). Its rules were
read in the power code of OpenSTA (``power/Power.cc``) and in the OpenSTA
documentation, chapter Commands, sections ``set_power_activity``,
``report_power`` and ``read_vcd``. Each rule was then run through ``sta`` 3.1.0
with the small cells of ``tests/cases/power_model/`` and ``sta::set_debug
power 2``, whose lines print each group's related pin, when, density,
sensitivity, weight and energy.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Rule of the model
     - What showed it in OpenSTA 3.1.0
   * - Activities. A pin takes the activity of its own ``INSTANCE/PIN`` entry,
       or else that of its net. OpenSTA takes an annotated pin's activity and
       copies a port's activity to the pins of its net. A pin that is not
       annotated gets an activity propagated through the cell functions, which
       the model does not do, so it needs a VCD that names every pin, as the
       one of ``trawlib vcd`` does.
     - ``chain.vcd``, which names nets only, gave ``Annotated 3 pin
       activities`` (the ports), and ``u1/Y`` took the density of ``a``.
       ``set_power_activity -pins`` on ``m1/Z`` at 0.3 toggles a ns changed
       the output density in the debug line to ``0.300``.
   * - A pin toggles at most once per mean of the least rise and the least
       fall slew on it.
     - At 5 toggles a ns on every pin of ``chain.v`` the output of ``u1``
       took 2/(0.396970 + 0.413333) a ns, the limit of 2.468212 a ns. At
       0.99 of that limit on every pin ``u1`` kept its density, and at 1.01
       it was held to the limit while ``a``, whose limit is 2.5 a ns, kept
       1.01 of it. On ``nand.v`` at 30 a ns the
       output of ``u1`` kept 11.000 a ns, which the least slews allow and the
       greatest do not, and ``u2/Y`` was held to 7.054 a ns.
   * - Output groups. Each ``internal_power`` group of an output has the weight
       d(related) × P(sensitive) divided by the sum of the same product over
       the output's groups with the same ``related_pg_pin``. P(sensitive) is
       the probability that the Boolean difference of the output function with
       respect to the related pin is 1, from the duties of the other inputs.
       ``when`` is not used, so a related pin in two groups counts twice. The
       weighted energies are multiplied by the output's density.
     - The mux2_1-like cells gave 25.0 nW with S in one group and 30.0 nW
       with S in two groups, of equal or of unequal energy (debug lines
       ``S -> Z !A*B 0.150 0.500 0.250``). With the S group without
       ``related_pg_pin`` (``mux_split_pg``) A and B took 0.5 each and S 1.0.
   * - A group's energy is the mean of ``rise_power`` and ``fall_power`` (the
       output's edges) at the related pin's greatest slew and the output
       load. The related pin's edge follows the sense of the first timing
       group of that pin pair, non_unate counting as positive, for every power
       group of the pair.
     - S with a 0.01 ns rise and a 1.0 ns fall and a ``rise_power`` steep in
       slew gave 15.0 nW with a positive or a non_unate first timing group and
       765.0 nW with a negative one, the other groups unchanged.
   * - The load of an output, for power and for switching, is the greater of
       the sum of the rise and the sum of the fall capacitances of the pins
       on its net. A top-level output adds nothing.
     - ``internal output u1/Y cap 0.006`` both with the load pins at 0.004
       rise and 0.001 fall and at 0.001 rise and 0.004 fall, beside a plain
       0.002 pF pin.
   * - Input pin groups: the mean of ``rise_power`` at the pin's rise slew and
       ``fall_power`` at its fall slew, times P(when) from the duties (1
       without a when), times the pin's density. A when that names an output
       is refused.
     - ``and2_hidden`` gave ``A !B 0.20 0.70 1.50e-15``: 1.5 fJ is the mean
       of 1 fJ at the 0.01 ns rise and 2 fJ at the 1.0 ns fall, 0.7 is P(!B).
   * - Switching: ½ C V² times the output's density, C the load above. V is
       the ``voltage_map`` entry of the ``voltage_name`` of the output's
       ``related_power_pin``, else the voltage of the
       ``default_operating_conditions``. OpenSTA takes 0 V without either, the
       model refuses such a library.
     - 4.32e-7 W for 0.006 pF at 1.2 V and 1e8 toggles a second. A cell
       without pg pins printed ``volt = 0.00`` and no switching power.
   * - Leakage: conditional groups weighted by P(when), with
       ``cell_leakage_power`` for the states they leave, each related pg pin
       on its own. The rules are given in full under Leakage below.
     - The 16 cells of ``leaks.v``, from 46 pW to 191.9 pW.
   * - Slews start at the input transition on every input. Each timing arc
       gives its output edge the transition table at the slew of its input
       edge and the load sum of that output edge, positive arcs rise to rise,
       negative rise to fall, non_unate both. A net takes the greatest of its
       arcs (the least for the density limit), conditional timing groups
       included.
     - ``report_slews`` gave ``u1/Y ^ 0.396970 v 0.413333`` in ``chain.v``
       (rise at 0.006 pF, fall at 0.003 pF), and ``^ 0.025636:0.158182 v
       0.055636:0.258182`` for the two arcs of ``nand2``. A timing group with
       a ``when`` and a 2.0 ns rise set the greatest rise slew to 2.0 ns.
   * - Tables are read bilinearly with linear extrapolation (trawlib's
       ``lookup``), with the template's variables in either order, and scalar
       tables as constants. A table with fewer values than its index points
       fails with file and line.
     - ``u2`` of ``chain.v``, at zero load a tenth of an interval below the
       table, gave the hand value. ``inv_swapped`` gave the same figures as
       ``inv``.
   * - Constant pins fail. OpenSTA gives a pin tied to ``1'b0`` or ``1'b1``
       the default input activity (0.1 toggles a clock period, or a time unit
       without a clock, at duty 0.5), slew 0 and no arcs.
     - ``nand2`` with B tied to ``1'b1`` weighted A and B 0.5 each, 0.909
       and 0.091 under a 10 ns clock, and ``report_slews`` printed 0 on B.
   * - An unconnected output still has internal power at zero load.
     - ``inv`` with ``.Y()`` and with Y left out reported the internal power
       of a connected one.

The library of the twins gives each cell four pg pins and writes leakage in
nW. ``test_twin_supplies_units_and_leakage`` in ``tests/test_power_model.py``
writes the inverter of the hand cases as the twins are written: the kit's four
``pg_pin`` groups, a ``voltage_map`` of VPWR at 1.8 V where the operating
conditions give 1.2 V, leakage by state on VPWR in units of 1 nW and of 1 pW,
and a group on the nwell pin VPB. Switching takes 1.8 V from the
``voltage_map`` of the ``related_power_pin``, or 1.2 V from the operating
conditions when the pin has none, leakage follows the header's
``leakage_power_unit``, and the group on VPB does not count, in the hand
figures and through OpenSTA 3.1.0 alike. A library whose cells carry leakage
without a ``leakage_power_unit`` is refused.

A cell with ``ff``, ``latch``, ``statetable``, bus or bundle groups, a tristate
or inout pin, a non-combinational timing group, or a power group with several
related pins is refused with an error that names the cell and pin.


Leakage
~~~~~~~

The leakage of an instance comes from the ``leakage_power`` groups and the
``cell_leakage_power`` of its cell, with P(when) computed from the duties of
the input pins as if they were independent. The rules are those of OpenSTA
3.1.0 as installed, measured with ``report_power`` and ``sta::set_debug power
2`` on the leakage cells of ``tests/cases/power_model/``.

A group counts when it has no ``related_pg_pin`` or when its ``related_pg_pin``
is a pg pin of ``pg_type`` ``primary_power``, a second ``primary_power`` pin
included. A group on a pg pin of any other type (``nwell``, ``pwell``,
``deepnwell``, ``deeppwell``, ``backup_power``, ``internal_power``,
``internal_ground``, ``primary_ground`` or ``backup_ground``) is left out
entirely, wherever it is listed. The groups that count are summed for each
related pg pin separately, and the groups without one form a set of their own.
For each such set:

* The conditional groups are weighted by P(when).
* ``cell_leakage_power`` is added, weighted by one less the summed P(when) of
  the conditional groups of nonzero leakage in the set. A group of zero leakage
  therefore leaves its states to ``cell_leakage_power``. The sum is not
  clipped at 1, so conditions that overlap can take this term below zero.
* An unconditional group counts only in a set without conditional groups, and
  ``cell_leakage_power`` is then not added.

A cell without a group that counts takes its ``cell_leakage_power``, or no
leakage without one. ``default_cell_leakage_power`` is not used. Because the
sets are summed, ``cell_leakage_power`` is added once for each pg pin that
carries conditional groups.

The figures below were measured with S high 90 % and A high 50 % of the time.
The tests named are in ``tests/test_power_model.py``, and the own sum gives
the same figures. ``test_opensta_gives_the_same_figures[leaks]`` runs the 16
cells of ``leaks.v`` through ``sta`` on every test run. The rows that edit a
cell (the S group twice, the unconditional group on VDD, the reversed order)
and the nine other pg types of ``test_leakage_on_other_pg_types_does_not_count``
were run through ``sta`` once, and the tests hold the own sum to their
figures.

.. list-table::
   :header-rows: 1
   :widths: 20 42 10 28

   * - Cell
     - Groups
     - OpenSTA
     - Test
   * - ``leak_when``
     - 100 pW when S, 10 pW when !S
     - 91 pW
     - ``test_conditional_leakage``
   * - ``leak_nwell``, ``leak_nwell_first``
     - the same on VDD, and 1 pW when S and 1000 pW when !S on an ``nwell``
       pin, listed after or before those on VDD
     - 91 pW
     - ``test_conditional_leakage``,
       ``test_leakage_on_other_pg_types_does_not_count``
   * - ``leak_ground``
     - the same with the second pair on the ``primary_ground`` pin VSS
     - 91 pW
     - ``test_conditional_leakage``
   * - ``leak_second_power``
     - the same with the second pair on a second ``primary_power`` pin
     - 191.9 pW
     - ``test_conditional_leakage``,
       ``test_leakage_on_a_second_primary_power_pin_counts``
   * - ``leak_both``
     - 100 pW when S, 10 pW when !S, ``cell_leakage_power`` 50 pW
     - 91 pW
     - ``test_conditional_leakage``
   * - ``leak_single``
     - 100 pW when S beside ``cell_leakage_power`` 55 pW
     - 95.5 pW
     - ``test_conditional_leakage``
   * -
     - the S group twice beside 55 pW
     - 136 pW
     - ``test_overlapping_conditions_take_cell_leakage_below_zero``
   * - ``leak_cell``
     - ``cell_leakage_power`` 55 pW alone
     - 55 pW
     - ``test_conditional_leakage``
   * - ``leak_partial``
     - 100 pW when S&A beside ``cell_leakage_power`` 50 pW
     - 72.5 pW
     - ``test_conditional_leakage``
   * - ``leak_zero``
     - 0 pW when S, 10 pW when !S, ``cell_leakage_power`` 50 pW
     - 46 pW
     - ``test_conditional_leakage``
   * - ``leak_unconditional``
     - an unconditional 70 pW beside 100 pW when S, in either order
     - 90 pW
     - ``test_conditional_leakage``,
       ``test_unconditional_leakage_after_the_condition``
   * - ``leak_plain``
     - an unconditional 70 pW alone
     - 70 pW
     - ``test_conditional_leakage``
   * - ``leak_cell_unconditional``
     - an unconditional 70 pW beside ``cell_leakage_power`` 50 pW
     - 70 pW
     - ``test_conditional_leakage``
   * -
     - the same and an unconditional 30 pW on VDD
     - 100 pW
     - ``test_unconditional_groups_on_two_pg_pins_both_count``
   * - ``leak_well_only``
     - an unconditional 70 pW and 1000 pW when S on a ``pwell`` pin,
       ``cell_leakage_power`` 50 pW
     - 70 pW
     - ``test_conditional_leakage``
   * - ``leak_two_supplies``
     - 100 pW when S on VDD, 10 pW when !S on a second ``primary_power`` pin,
       ``cell_leakage_power`` 50 pW
     - 141 pW
     - ``test_conditional_leakage``
   * - ``leak_split_unconditional``
     - an unconditional 70 pW without ``related_pg_pin`` beside 100 pW when S
       on VDD
     - 160 pW
     - ``test_conditional_leakage``

The own sum refuses a cell whose leakage OpenSTA would read doubtfully, with
an error that names the cell. ``test_garbled_leakage_pg_pin_fails``,
``test_two_unconditional_groups_on_one_pg_pin_fail`` and
``test_leakage_group_without_value_fails`` cover these cases.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Refused
     - OpenSTA 3.1.0
   * - A ``related_pg_pin`` that names no pg pin of the cell
     - Warns ``port VX not found`` and counts the group as one without
       ``related_pg_pin``.
   * - A ``related_pg_pin`` whose pg pin has no ``pg_type``
     - Leaves the group out.
   * - A pg pin with an unknown ``pg_type``
     - Stops reading the library with error 1291, ``unknown pg_type``.
   * - Two unconditional groups on the same pg pin, or both without one
     - Keeps the last of them.

A group without ``value`` is refused as well.


Measured agreement
~~~~~~~~~~~~~~~~~~

``tests/test_power_model.py`` computes every figure of the cases as arithmetic
written out in the test, checks ``power_sum`` against it within 1e-6 %, and runs ``sta`` on each
case. The script reads the library and netlist, runs ``link_design`` and
``set_input_transition``, sets the activity of every input port with
``set_power_activity -input_ports`` and of every instance pin with
``set_power_activity -pins``, and ends with ``report_power -instances [get_cells
*] -digits 8 -format json``. A missing ``sta`` fails the test. On this tree the
largest difference between OpenSTA and the own sum over all cases was below
3e-5 %.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 24 24

   * - Case
     - Instance
     - Figure
     - Hand and own sum, W
     - OpenSTA, W
   * - ``chain.v``, 0.4 ns
     - u1
     - internal
     - 1.490909e-06
     - 1.490909e-06
   * -
     - u1
     - switching
     - 4.320000e-07
     - 4.320001e-07
   * -
     - u2
     - internal
     - 1.001304e-06
     - 1.001304e-06
   * - ``muxes.v``, 0.1 ns
     - m1, one S group
     - internal
     - 2.500000e-08
     - 2.500000e-08
   * -
     - m2, two S groups
     - internal
     - 3.000000e-08
     - 3.000000e-08
   * -
     - m3, unequal S groups
     - internal
     - 3.000000e-08
     - 3.000000e-08
   * -
     - m4, positive first
     - internal
     - 1.500000e-08
     - 1.500000e-08
   * -
     - m5, negative first
     - internal
     - 7.650000e-07
     - 7.650000e-07
   * -
     - m7, split pg pin
     - internal
     - 6.000000e-08
     - 6.000000e-08
   * -
     - ub
     - switching
     - 1.512000e-06
     - 1.512000e-06
   * - ``muxes.v``, unequal duties
     - m3
     - internal
     - 3.542906e-08
     - 3.542906e-08
   * - ``hidden.v``, 0.1 ns
     - u
     - internal
     - 4.668182e-07
     - 4.668182e-07
   * - ``nand.v``, 0.1 ns
     - u1
     - internal
     - 3.500000e-07
     - 3.500000e-07
   * -
     - u2
     - internal
     - 7.259339e-07
     - 7.259339e-07
   * - ``leaks.v``
     - l1 to l16
     - leakage
     - 9.1, 9.1, 7.25, 4.6, 9.0, 7.0, 9.1, 9.1, 9.1, 19.19, 7.0, 9.55, 5.5,
       14.1, 16.0, 7.0 e-11
     - the same
   * - ``swapped.v``, 0.4 ns
     - u1 and u3
     - internal
     - 1.156364e-06
     - 1.156364e-06
   * - ``chain.v`` at 5 a ns
     - u1
     - internal
     - 3.679880e-05
     - 3.679880e-05
   * - ``chain.v`` at 0.99 of the limit
     - u1
     - internal
     - 3.643082e-05
     - 3.643081e-05
   * - ``chain.v`` at 1.01 of the limit
     - u1
     - internal
     - 3.679880e-05
     - 3.679880e-05

The same tests show that a density off by a factor of 2 and rise and fall
energies exchanged in one cell each miss the hand value by more than 1 %.



Comparison with OpenSTA
-----------------------

``trawlib check power LIBERTY NETLIST VCD [--input-transition NS] [--period NS]
[--report FILE]`` runs ``sta/report_power.tcl`` and ``power_sum`` on the same
library, netlist and dump. The script reads the library and the netlist, links
the design, creates a virtual clock (``read_vcd`` needs one, and its period
does not enter the activities), sets the input transition on every input,
reads the dump with ``read_vcd -scope MODULE`` and prints ``report_power
-instances`` and the design report as JSON with six digits. Every line of
OpenSTA's output must be one of the two section marks of the script, the line
that counts the annotated pins or part of the JSON. A warning, an error, an
instance that either side lacks or a missing section fails the check.

Each instance's internal, switching and leakage power and the design's must
agree within 1 % of OpenSTA's figure, and two zeros agree. A figure that is
not a number, a boolean included, or a missing figure fails the check.
Leakage of tens of pW is held to the same limit as the other figures.
``tests/test_sta_power.py`` shows that a leakage figure 0.99 % above or below
OpenSTA's passes and one 1.01 % above or below fails, for an instance and for
the design, and runs the check through ``sta`` with 45 pW of
``cell_leakage_power`` on the mux of ``one_gate.v``. The leakage rules
themselves are compared with OpenSTA in ``tests/test_power_model.py`` on the
cells written for them.

``make power`` writes the dumps of ``small_logic_mapped.v`` (64 vectors of
``small_logic.vec``) and ``every_cell.v`` (64 vectors of ``every_cell.vec``)
from the sg13g2 library in ``build/lib/``, and of ``sky130_every_cell.v``
(64 vectors of ``sky130_every_cell.vec``) from the library of the twins there,
and compares them at an input transition of 0.1 ns. The reports go to
``build/reports/power_DESIGN.md``. ``tests/test_sta_power.py`` runs the
every-cell design of each kit through the check with its committed library.
All 45 figures must pass as summed, and the 15 leakage figures must miss when
the own leakage is raised by 1.01 %.

In the CI run of commit c8641ed (a clean clone, ``taskset -c 0,1 bash
.ci/run``), the largest difference was 0.000038 % (switching power of
``u_aoi1`` in ``every_cell.v``), and ``small_logic_mapped.v`` differed by at
most 0.000036 %. The design totals were 6.401803e-06 W internal and
1.664428e-06 W switching for ``every_cell.v``, and 3.691413e-06 W and
1.189955e-06 W for ``small_logic_mapped.v``, on both sides. OpenSTA annotated
59 and 64 pins from the dumps.

``make power`` on the work tree of commit 05bb6a8, with the first library of
the twins, held every instance of ``sky130_every_cell.v`` within 0.000038 % of
OpenSTA. The design totals were 1.060019e-05 W internal, 2.945231e-06 W
switching and 7.365242e-11 W leakage, on both sides.
