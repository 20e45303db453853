Liberty files
=============

trawlib reads a Liberty file into a tree of groups, simple attributes, complex
attributes and ``define`` statements, edits the tree and writes it again. Every
value is kept as it was written: a number keeps its text, a string keeps its
quotes, and a string that runs over several lines keeps its line breaks. Line
continuations between tokens and comments are dropped. Tables are read as numpy
arrays only when a caller asks for them. Each node carries the file, line and
column where it starts, so an error in a table or an edit can point at its
source.

The writer prints a tree in one fixed layout, two spaces an indent level and one
table row a line. Parse, write and parse again gives an equal tree, and a second
write gives the same text.


Syntax
------

The parser reads the Liberty that the kits on the machine use.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Construct
     - Example
   * - group
     - ``cell (sg13g2_inv_1) { ... }``, ``leakage_power () { ... }``
   * - simple attribute
     - ``area : 5.4432;``, ``function : "!(A)";``, ``vil : 0.3 * VDD;``
   * - complex attribute
     - ``capacitive_load_unit (1, pf);``, ``values ("1, 2", "3, 4");``
   * - ``define``
     - ``define (drive_note, cell, string);``
   * - bus and bundle
     - ``bus (Q) { pin (Q[1:0]) { ... } }``, ``bundle (D) { members (D0, D1); }``
   * - quoted strings
     - with ``\"`` escapes, over several lines with or without ``\``
   * - line continuation
     - ``\`` at the end of a line, anywhere between tokens
   * - comments
     - ``/* ... */`` and ``// ...``
   * - numbers
     - as words, ``2.5074e+00``, ``1'b0``, ``200k``

Outside strings and comments the parser reads printable ASCII, space, tab, line
feed and carriage return. Any other character there, such as a control
character, a form feed, a character beyond ASCII or a byte that is not UTF-8, is
a syntax error at its line and column (``x.lib:17:1: byte 0xdd outside a string
or comment``), because OpenSTA refuses such a file as well. Inside a string or a
comment every character is kept.

A simple attribute whose value has several tokens on one line (``0.3 * VDD``)
keeps them joined by one space. A missing semicolon after a statement is
accepted, and so is any number of lone semicolons after a statement or after a
group's closing brace, as OpenSTA 3.1.0 reads them without a message. A lone
semicolon first in a group or before the library group is a syntax error, as it
is in OpenSTA. Lone semicolons are not kept in the tree, so a written file
holds none. In a complex attribute a string stands alone between commas:
``("1, 2"3, 4)`` is refused at the ``3``. ``tests/test_reader_repairs.py``
runs OpenSTA on each such case in ``tests/cases/reader/`` and requires the
same verdict. A file whose name ends in ``.gz`` is read through gzip.

A number of a table (an item of ``values`` or ``index_N``, or a ``value``)
must be a finite double. ``nan``, ``inf``, ``1e999`` or a word is refused at
the line and column of the item itself, by the one reader that the table
lookup, ``trawlib scale``, merge's comparison of header numbers, the power
model and the checks share. The largest double, 1.7976931348623157e308, is
read, and 1.8e308 is refused. Scale also refuses a product whose written text
would not be finite.

``include_file`` is refused with an error at its position, because an edit of
the including file could not be written back without losing the split.

A syntax error stops the parse and names file, line and column of the first
fault in the file, for example ``x.lib:5:3: group cell (b) is not closed``.
Nothing else escapes the parser: 2,000 random mutations of a small case, drawn
from a fixed seed in ``tests/test_liberty_mutation.py`` and including inserted
control characters, non-ASCII characters and undecodable bytes, each parse or
raise this error. The same test inserts each of twelve such characters at 300
places of the case and requires an error at exactly that line and column
outside strings and comments, and the character kept (or the comment dropped)
inside them.

Most statements of a kit file are read by one regular expression each, and the
rest (comments inside a statement, values of several tokens, escaped strings,
missing semicolons) by a token reader. When the statement pattern was added in
commit 7825789, the trees and positions of that parser were compared with those
of the token reader alone (the parser of commit 5327aa7) on the 118 kit files of
the machine and on 60,000 mutations of the files in ``tests/cases/``. They were
equal wherever both parsed, and where a broken file held two faults the new
parser reported the earlier one.


Commands
--------

Every command that writes a file writes it to a temporary file beside the
target, then renames it. A failure therefore leaves no partial file and never
touches an existing output. The written file begins with a comment that holds
the command line that made it.

.. list-table::
   :header-rows: 1
   :widths: 42 58

   * - Command
     - Action
   * - ``trawlib read FILE``
     - parse and print a summary: library name, nominal conditions, cells and
       their pins
   * - ``trawlib roundtrip FILE``
     - parse, write and parse again, compare the trees and print the first
       difference with the positions of both sides
   * - ``trawlib subset FILE --cell NAME ... -o OUT``
     - keep the header and the named cells, in the order of the file
   * - ``trawlib merge A B ... [--name NAME] -o OUT``
     - one header and the cells of every input, in input order
   * - ``trawlib scale FILE --cell NAME ... --group GROUP --factor F -o OUT``
     - multiply the tables inside every group ``GROUP`` of the named cells
   * - ``trawlib set FILE PATH VALUE ... -o OUT``
     - set attributes addressed by group paths, one pair after the other
   * - ``trawlib remove FILE PATH ... [--all] -o OUT``
     - remove the attributes or groups addressed by group paths

Each command exits 0 on success and 1 with a message on standard error when
its input is bad: a file that is missing or does not parse, a cell that the
file does not hold, a factor that is not a finite number, headers that do not
agree, a path that addresses nothing, or a value that is not Liberty.

Merge
~~~~~

The cells of a merged library inherit the header of the first input, so merge
refuses inputs whose headers differ in anything that a cell can inherit or
refer to. It compares every simple and complex attribute of the library group,
which covers the units, ``delay_model``, the thresholds, ``nom_process``,
``nom_voltage``, ``nom_temperature``, ``default_operating_conditions`` and
every other ``default_*`` attribute. An attribute set in one header and not in
the other is a difference too, because the cells of the other file would
inherit a new value. Numbers are compared as numbers (``1.2`` equals ``1.20``),
strings without their quotes. ``voltage_map`` is compared supply by supply. The
attributes ``comment``, ``date`` and ``revision`` describe a file, not its
cells, and are taken from the first input.

A header group that both inputs hold under the same name, such as a
``lu_table_template``, an ``operating_conditions`` group or a wire-load model,
must be equal in both. Groups that share a name and argument, such as the three
``normalized_driver_waveform (waveform_template_name)`` groups of many asap7
files, are paired in their order in the file, and both inputs must hold as many. A header group or ``define`` found in one input only is
carried into the merged header, since no cell of the other input refers to it.

The error names every difference and both values with their files::

    error: headers of a.lib and b.lib differ:
      nom_voltage: 1.2 in a.lib, 1.08 in b.lib

A cell found in two inputs is an error. The merged library takes the name of
the first input unless ``--name`` is given.

Scale
~~~~~

``scale`` multiplies every ``values`` table and every ``value`` attribute inside
each group named ``GROUP`` of the named cells, at any depth. Indices are left as
they are. ``--group internal_power`` scales the ``rise_power`` and
``fall_power`` tables of the output pins (internal power) and of the input pins
(hidden power), ``--group leakage_power`` the state leakage values, and
``--group timing`` the delay and transition tables. The results are written
with ten significant digits, so a factor of 1 gives back the text of the
input. A named cell without the group, or whose groups hold no values, is an
error.

Set
~~~

A path is a list of steps separated by ``/``, relative to the library group,
and ends in an attribute name:

.. list-table::
   :header-rows: 1
   :widths: 48 52

   * - Path
     - Addresses
   * - ``nom_voltage``
     - an attribute of the library
   * - ``cell(sg13g2_inv_1)/pin(A)/capacitance``
     - the capacitance of pin A
   * - ``cell(sg13g2_nand3_1)/pin(Y)/timing[1]/timing_sense``
     - the second ``timing`` group of pin Y
   * - ``voltage_map[0]``
     - the first of several ``voltage_map`` attributes

A step ``name(args)`` matches a child group by name and arguments, quotes
ignored. A step without parentheses matches the groups of that name whatever
their arguments. Where a step matches more than one node, ``[N]`` picks one,
counting from 0. A last step with arguments addresses the complex attribute
whose values begin with them, so ``voltage_map(VSS)`` is the map of VSS
whatever its voltage. An existing attribute keeps its place. A new attribute is
placed after the last attribute of the same name, or else before the first group
of its parent. The value is written as given and must read as one Liberty
value, so a string needs its quotes (``'"!(A)"'``). A complex attribute takes
its values in parentheses, and they must begin with the arguments of the path::

    trawlib set lib.lib 'voltage_map(VDD)' '(VDD, 1.08)' 'voltage_map(VBIAS)' '(VBIAS, 0.6)' -o out.lib

The first of these pairs replaces the map of VDD and the second adds one for
VBIAS. A ``voltage_map`` names its supply in its first value, so a path without
arguments may not replace the map of one supply by that of another.

Remove
~~~~~~

``remove`` takes the same paths. A last step without parentheses matches the
attributes and the groups of that name, and a last step with arguments the
groups with those arguments and the complex attributes whose values begin with
them. Each path must match exactly one node, or ``[N]`` picks one, or ``--all``
removes every match. ``trawlib remove lib.lib 'cell(sg13g2_inv_1)'
'default_max_fanout' -o out.lib`` removes a cell and an attribute.

Cell swap
~~~~~~~~~

The seven characterised cells replace their namesakes in the kit's typical
library in four commands, run from the project's root:

.. code-block:: sh

    kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    mkdir -p build/swap
    trawlib remove $kit 'cell(sg13g2_inv_1)' 'cell(sg13g2_nand3_1)' 'cell(sg13g2_mux2_1)' \
      'cell(sg13g2_a221oi_1)' 'cell(sg13g2_nor2b_2)' 'cell(sg13g2_xnor2_1)' 'cell(sg13g2_buf_8)' \
      -o build/swap/kit_rest.lib
    trawlib set build/swap/kit_rest.lib 'voltage_map(VDD)' '(VDD, 1.2)' 'voltage_map(VSS)' '(VSS, 0)' \
      -o build/swap/kit_rest.lib
    trawlib set lib/trawlib_sg13g2_typ_1p20V_25C.lib default_wire_load '"1k"' \
      default_wire_load_selection '"4_metls_routing"' default_wire_load_mode '"top"' \
      default_wire_load_area 0.29 default_wire_load_capacitance 0.0003 default_wire_load_resistance 0.0057 \
      -o build/swap/cells.lib
    trawlib merge build/swap/kit_rest.lib build/swap/cells.lib -o build/swap/sg13g2_stdcell_typ_1p20V_25C.lib

The kit's file has no ``voltage_map``, and the ``pg_pin`` groups of the seven
cells name VDD and VSS, so the kit's part gains the two maps. trawlib's library
holds no wire-load model, so it takes the kit's six ``default_wire_load*``
attributes, and the merged library keeps the kit's wire-load groups. Every other
header item already agrees: trawlib writes the kit's units, thresholds,
``default_*`` limits, ``in_place_swap_mode``, templates and operating
conditions, and each cell keeps the kit's ``cell_footprint``. The merged
library takes the kit's name. ``tests/test_swap.py`` runs the four commands of
this block as they are written here, then requires OpenSTA to read the merged
library of 84 cells with no other output, Yosys with ABC to map
``tests/cases/mapping/small_logic.v`` with it, and each of the seven cells to
equal trawlib's cell and each other cell the kit's.


Consumers
---------

Every library that trawlib writes is read by OpenSTA and Yosys in the tests.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Reader
     - Check
   * - OpenSTA
     - ``sta/read_liberty.tcl`` reads the file and prints its number of cells.
       Any other line of output, such as a warning, fails, and so does a count
       that differs from the file's cells.
   * - Yosys with ABC
     - the characterised library maps ``tests/cases/mapping/small_logic.v``
       through ``synth`` and ``abc -liberty``
   * - Yosys with ``extract``
     - a derived library maps a design that holds each of its cells' functions
       once, by structural matching (``extract -nodefaultswaps``) against
       needles written from the same functions, and the mapped netlist holds
       one instance of each cell and nothing else
   * - trawlib
     - ``trawlib roundtrip`` on every derived file

A derived library may lack the inverter that ABC needs, so ABC cannot map it,
and the structural match stands in. A buffer is a wire in any design and has
nothing to match. Needles and design are written with every chain of one
operator as a balanced tree, its operands in one order, so that ``extract``
needs no port swap.
Yosys 0.69 found no match of a four-term sum of products written left-deep,
nor of the balanced one with its default port swaps. ABC needs a two-input
gate as well. ``tests/test_consumers.py`` derives the libraries of both
kits, and maps ``tests/cases/mapping/small_logic.v`` (a four-bit select of an
and and a nor, and an or of exclusive-ors) with the committed and the built
seven-cell library of each kit through ``abc -liberty``. It requires the
result to hold only cells of the seven, with at least one mux2_1 or xnor2_1
among them. With the same
libraries a design of inverters (``tests/cases/mapping/inverters.v``) must map
to three inv_1.


Kit files
---------

``tests/test_liberty_roundtrip.py`` runs ``trawlib roundtrip`` on every
``*.lib`` found at run time under ``$PDK_ROOT/ihp-sg13g2/libs.ref/*/lib/``,
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/`` (the two ccsnoise files
included) and ``$PDK_ROOT/sky130_fd_sc_hdll/``, whose three Liberty files are
gzipped. The files are read where they lie. On this machine that is 118 files,
and all of them round trip.


Files from other kits
---------------------

``make outside`` runs ``trawlib check outside configs/outside_liberty.toml``,
which reads every Liberty file that the folders of that config hold on the
machine: the asap7, ihp-sg13g2 and sky130 platform libraries of the OpenROAD
flow, sky130_fd_io and the sky130 SRAM macros. A folder that is not on the
machine is reported as absent, and a run that reads no file fails. Each file
is parsed, written and parsed again. A file that fails this round trip is read
by OpenSTA. When OpenSTA reports an error too, the file counts as refused by
both and passes. When OpenSTA reads it, the file must stand in
``signoff/pending`` as ``miss:outside:`` and its file name, and a row of that
kind that names no failing file fails the check. ``reports/outside_liberty.md``
holds the counts of the last run, the command and the commit that made it.

The config also holds a fixed list of one file a folder, the smallest file
whose header holds groups that share a name and argument, or the smallest file
where the folder has none. ``tests/test_outside.py`` round-trips this list in
``make test`` and fails when a listed file is missing.


Parse time
----------

``bench/parse.py`` (``make bench``) times ``parse_file`` on
``sky130_fd_sc_hd__tt_025C_1v80.lib`` (12.8 MB) and
``sg13g2_stdcell_typ_1p20V_25C.lib`` against OpenSTA's ``read_liberty`` in the
same run, and gives trawlib's time as a ratio of OpenSTA's. The target is at
most 1.5 on the sky130 file. ``reports/bench_parse.md`` holds the last run,
made at commit 7825789, with a ratio of 1.27 on the sky130 file.

The parser keeps Python's garbage collector off while it builds a tree. The tree
holds no cycles, so the collector's passes over the growing tree would only
cost time.
