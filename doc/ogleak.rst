ogleak reference manual
=======================

ogleak writes state-dependent leakage Liberty for sky130_fd_sc_hd and sky130_fd_sc_hdll at
corners that the kits do not ship. Release 1 measures every cell directly in ngspice. Each
library holds one corner, and every figure in it comes from the project's own runs on the
kit's combined device models.

Data flow
---------

.. list-table::
   :header-rows: 1

   * - stage
     - module
     - reads
     - writes
   * - kit
     - ``ogleak.kit``, ``ogleak.netlist``, ``ogleak.junctions``
     - CDL, kit SPICE view (hd), LEF, GDS, shipped Liberty header
     - ``build/netlist/CELL.sp`` with junction areas
   * - simulate
     - ``ogleak.spice``, ``ogleak.measure``, ``ogleak.timing``
     - netlists, corner list, ``ogleak/decks/leakage.sp``, ``ogleak/decks/edge.sp``
     - per-state source currents, NLDM tables and pin capacitances in ``build/cache``
   * - write
     - ``ogleak.liberty``
     - currents, header, area, function
     - ``build/lib/KIT/LIBRARY.lib`` (``build/ci/lib`` for the CI sample)
   * - prove
     - ``ogleak.checks``
     - written Liberty, currents
     - read-back verdicts, ``build/reports/characterise.md``

Cells and corners
-----------------

The written libraries hold inv_1, buf_1, nand2_1, nor2_1, nand3_1, nor3_1, a21oi_2, o21ai_1
and mux2i_1 of both kits, each with its leakage, pin capacitances and NLDM delay and transition
tables. einvp_1 is not built yet. The CI sample holds inv_1, buf_1, nand2_1
and nand3_1 at tt_025C_1v80 and ff_125C_1v95.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - T (C)
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
   * - tt_n40C_1v80
     - tt
     - 1.80
     - -40
   * - tt_125C_1v80
     - tt
     - 1.80
     - 125
   * - ff_125C_1v95
     - ff
     - 1.95
     - 125
   * - ss_125C_1v60
     - ss
     - 1.60
     - 125
   * - tt_150C_1v80
     - tt
     - 1.80
     - 150

A corner outside -40 C to 125 C is marked in its header as extrapolated beyond the range of
the device models.

Netlists
--------

Each cell is read from the kit CDL with its port order, ``*.PININFO`` directions and, for every
device, its terminals, model, ``w``, ``l``, ``m``, ``sa``, ``sb`` and ``sd``. CDL ``m`` is written
as the instance multiplier ``m``, because ``mult`` in the kit's device subcircuits is a mismatch
parameter. Sizes are in um under ``.option scale=1e-6``, as in the kit SPICE view.

One reader serves the four views that the project reads, each with its own set of device
parameters. A name outside that set is an error naming the cell, the device and the line,
because a misspelt stress parameter (``sbb`` for ``sb``) would otherwise be lost silently and
raise the off current of its device 2.29 times.

.. list-table::
   :header-rows: 1

   * - view
     - parameters
     - values
   * - kit CDL
     - ``w l m mult sa sb sd``, and ``topography area perim``, which are LVS parameters that the
       device subcircuits never read and are dropped
     - plain numbers
   * - kit SPICE view (hd)
     - ``w l m``
     - with SPICE suffixes
   * - written netlist
     - ``w l m mult sa sb sd ad as pd ps``
     - plain numbers
   * - Magic extraction
     - ``w l m ad as pd ps``
     - plain numbers, all but ``m`` required

The CDL has no drain and source junction data, and the device subcircuits default ``ad``,
``as``, ``pd`` and ``ps`` to 0, which leaves BSIM4 with a fixed junction current that does not
follow temperature. Magic therefore extracts every cell from the kit GDS, and the areas and
perimeters of each extracted device are matched to the CDL device by model, size, gate net and
terminal nets. The written netlist carries them, and signoff simulates the same file through
``[library] netlist``. Every run sums the written areas and perimeters per port and over the
internal nets, for each model, and compares the sums with the extraction in both kits.

The hd netlists of all ten cells are compared with the kit SPICE view on every run. Both views
are reduced to series-parallel form, with identical parallel branches merged into a multiplier,
and must agree in model, width, length, multiplier and connectivity.

States and function
-------------------

Every input vector is a state. Node levels are found by switch-level evaluation (a PMOS conducts
with its gate at 0, an NMOS with its gate at 1, internal gate nodes are solved first). The
function of each output is the sum of products of the states where it is 1, reduced to prime
implicants, and ``when`` strings list the inputs in port order (``A&!B&C``).

Leakage session
---------------

One ngspice session runs per kit, cell and process section, so the models are loaded once. The
deck sets ``num_threads=1``, ``gmin=1e-16`` and ``abstol=1e-16`` and loops over supplies,
temperatures and states inside ``.control``. Inputs and rails are ideal sources, and outputs are
left open. gmin sits in parallel with every junction, so it is set as low as every session
converges without a fallback.

ngspice reports a fallback that succeeded (dynamic, true or spice3 gmin stepping, source stepping,
the transient operating point) only as a note on standard error, and its point then looks like
any other. ngspice therefore runs under ``stdbuf -oL -eL`` with standard error merged into its
output, so that each note stands just before the mark of the point that printed it. Any such
note, and any error line, fails the session with the deck and the point named.

.. list-table::
   :header-rows: 1

   * - check
     - bound
   * - log
     - every point present, in order, with every source current; any ngspice error line or
       convergence fallback fails
   * - Kirchhoff
     - sum of source currents within 1e-3 of the largest plus 1e-15 A
   * - settling
     - six fixed points solved again at ``abstol=1e-17`` move by at most 1e-3 of the current
       plus 1e-15 A

A session that fails a check leaves its cell out of the libraries and fails the run. Passing
sessions are cached in ``build/cache`` under the hash of the deck with its includes expanded,
the ngspice version line and a digest of every model file that the process section reaches.
An entry that does not parse or fails its own hash is run again, and the run log says so.
Each worker runs in its own folder under ``runs`` of the build folder (``build/runs``,
``build/ci/runs``).

Timing tables
-------------

The tables come from the same ngspice process as the operating points. A session whose cell is
timed runs ngspice in pipe mode: the deck from ``ogleak/decks/leakage.sp`` is sourced, its
``.control`` block solves every operating point, and ogleak then sends one transient at a time,
rendered from ``ogleak/decks/edge.sp``, and reads its measurements before it chooses the next.
The models are loaded once per kit, cell and process.

The input is a straight ramp. An index slew s stands for a 20% to 80% time of d times s, where d
is the header's ``slew_derate_from_library`` (1.0 for hd, 0.75 for hdll), so the full ramp lasts
d times s divided by 0.6. Delay runs from the 50% point of the input to the 50% point of the
output, and a measured 20% to 80% output time t is written as t divided by d. The thresholds are
those of the written header. The load is a capacitor from the output to ground.

An arc edge is an input edge, with the other inputs held at levels that let it move the output.
The side states come from the same switch-level evaluation as the function. The edges of a pin
are grouped by sense, and each group is written as one ``timing`` group. A pin whose side states
give both senses (mux2i_1 pin S) therefore gets a ``negative_unate`` and a ``positive_unate``
group, as the kits write it, so that no entry jumps between side states of opposite sense where
their delays cross. Where several side states give the same output edge within a group (mux2i_1
pin A0 with A1 low or high), each delay entry is the largest delay and each transition entry the
largest transition over those side states, taken apart.

.. list-table::
   :header-rows: 1

   * - item
     - choice
   * - slews
     - 7 points, geometric from 8 ps to 1.6 ns
   * - loads
     - 7 points, geometric from 0.4 fF to the load at which the weakest edge's written transition
       reaches 1.5 ns, taken on a straight line through probe loads of 20 fF and 60 fF at 100 ps
   * - between-point error
     - at the centre of every interval, the table's bilinear value against ngspice, at most 5% or
       2 ps
   * - added points
     - an interval whose centre misses is halved along each axis whose own midpoints miss too, or
       along both where only the centre misses; at most 3 rounds and 13 points per axis
   * - window
     - the ramp plus twice the expected delay and output edge plus 20 ps, the expected figures
       scaled from the nearest point already measured; a transient whose measurement fails runs
       again in a window three times as long, at most three times
   * - step
     - the shorter of the ramp and the expected output edge divided by 100, at least 0.05 ps and
       at most one 20,000th of the window, with the window a whole number of steps
   * - capacitance
     - charge that the input source delivers over the whole window, divided by the supply, at an
       index slew of 100 ps and the lightest load; the largest over the pin's side states, per edge

ngspice can stop a transient on a step of about 1e-24 s as it lands on the stop time, reporting
"Timestep too small". Such a report passes when its time lies within one step of the stop, because
the window is then solved to its end. Every other error line, warning or convergence note in a
transient's output fails that transient.

The grid is chosen, and its between-point error measured, once per kit, cell and process, at the
first corner of that process in the run (tt_025C_1v80, ss_125C_1v60, ff_125C_1v95). The same grid
is used at every corner of that process.

A measurement that fails after its retries, or a grid that cannot meet the between-point bound,
is confined to its cell: the arc is named in the run log, the operating points of the session
stand, and the cell is left out of the library of that corner (of every corner of the process
where the grid failed). The run passes only when ``signoff/pending`` holds the row
``CONFIGURATION-KIT:liberty:CELL/CORNER/present`` for it, with ``ci`` for the CI sample and
``ogleak`` for the full run. Such a row never excuses inv_1, buf_1 or nand2_1, because a library
without them cannot be mapped, nor a session whose ngspice process stopped during the transients.
Such a session keeps its operating points, is not cached, and fails the run. The cache key also
hashes ``ogleak.timing``, ``ogleak.logic``, the edge template and the kit's spinit.

States below the floor
----------------------

Some states draw less than the numerical floor of 1e-15 A. At tt_n40C_1v80 these are 17 states
of each kit, in inv_1, nor2_1, nand2_1, nand3_1, o21ai_1 and mux2i_1, at 2.9e-16 A to 9.5e-16 A
of VPWR and VPB current. At that level the figure holds source currents in whole steps of 2^-57 A
(6.9e-18 A) and the gmin current across the junctions, so it bounds the current and does not
measure it. The same states read 2 to 34 times lower at gmin 1e-17. The Liberty holds the
session's figure at gmin 1e-16 all the same. A zero or negative group would be replaced by
``cell_leakage_power`` in OpenSTA, and the floor itself would be a default rather than a
measurement. Either way such a state adds less than 2 fW per instance to a design.

What can be decided is that the state lies below the floor. Every state whose VPWR and VPB
current is below 1e-15 A at a written corner is solved again at gmin 1e-17, from
``ogleak/decks/points.sp``, and the run fails unless both figures lie below the floor. Each
such state is printed with both figures. The check stands in for signoff's leakage items of such
states, where signoff's own figure moves across its factor of 1.35 with the linear solver, and
those items stand on ``signoff/pending`` as ``tool:`` rows. ``ogleak run`` reads those rows, and
the run fails when a row at one of its corners names a state that the check did not find below
the floor at both gmin values.

Liberty
-------

The header takes the units, thresholds and ``slew_derate_from_library`` of the kit's shipped
tt_025C_1v80 library, with the corner's own operating conditions and ``voltage_map``. Each cell
carries its area from the kit LEF, the four pg pins and, per state:

.. list-table::
   :header-rows: 1

   * - group
     - content
   * - ``leakage_power``
     - one group, ``related_pg_pin : "VPWR"``, holding the power of VPWR and VPB together
   * - ``leakage_current``
     - ``pg_current`` of VPWR, VGND, VPB and VNB (positive into the cell) and ``gate_leakage`` of
       every input

and per pin and arc:

.. list-table::
   :header-rows: 1

   * - group or attribute
     - content
   * - ``lu_table_template``
     - ``grid_CELL`` with ``input_net_transition`` and ``total_output_net_capacitance`` and the
       cell's own grid, one per timed cell
   * - input ``pin``
     - ``capacitance`` (the mean of both edges), with ``rise_capacitance`` and
       ``fall_capacitance`` where they differ in the printed digits
   * - output ``pin``
     - ``max_capacitance`` (the heaviest load of the grid) and one ``timing`` group per related
       pin with ``timing_sense``, ``timing_type : combinational``, ``cell_rise``, ``cell_fall``,
       ``rise_transition`` and ``fall_transition``

The VPB power goes into the VPWR group because OpenSTA 3.1.0 ``report_power`` counts only groups
related to the primary power pin. OpenSTA also replaces a group of zero or less with
``cell_leakage_power``, so a state whose VPWR and VPB power is not positive leaves its cell out of
the library and fails the run. ``cell_leakage_power`` is the mean over states of the power of all
sources.

A library from which a cell is left out (its session failed, a state has no positive VPWR and
VPB power, or a transient measurement failed) is written as ``LIBRARY.lib.incomplete``, with the
left-out cells named in its first comments, and a file under the normal name is removed. The run
fails. A cell left out on a row of ``signoff/pending`` (section Timing tables) leaves the library
under its normal name, with the cell named in a first comment.

Own checks
----------

Every own check lives in ``ogleak.checks``.

.. list-table::
   :header-rows: 1

   * - check
     - command
     - bound
   * - netlist
     - ``ogleak check netlist``
     - exact model, sizes, multiplier and connectivity against the hd kit SPICE view
   * - junction areas
     - ``ogleak run``
     - written area and perimeter sums per port and model equal to the extraction (1e-6)
   * - read-back
     - ``ogleak check readback``
     - every ``leakage_power``, ``pg_current``, ``gate_leakage`` and ``cell_leakage_power``
       equal to the session's currents within 1e-7 of the figure
   * - states below the floor
     - ``ogleak run``
     - VPWR and VPB current below 1e-15 A at gmin 1e-16 and at gmin 1e-17

The read-back reads the written file with its own parser and takes ``leakage_power_unit`` and
``current_unit`` from the written header through its own unit table, never through the writer's,
so a wrong scale in the writer cannot cancel. Both sides hold the same numbers, so any
difference beyond the eight significant digits that the writer prints is a fault of the writer.

``ogleak run`` runs every check and exits non-zero when one fails. Planted faults in
``tests/faults`` are run by signoff through ``signoff/ci-hd.toml``.

Command line
------------

.. list-table::
   :header-rows: 1

   * - command
     - does
   * - ``ogleak run [--ci] [--kit K] [--cell C]``
     - characterises the built cells at the signed-off corners (``--ci``: the CI sample under
       ``build/ci``) and runs the own checks. With ``--cell`` the libraries go to
       ``build/cells``, so that a library of chosen cells never replaces a full one
   * - ``ogleak write [--ci]``
     - the same without the checks
   * - ``ogleak check netlist|readback``
     - one own check
   * - ``ogleak lib --kit K --process P --vdd V --temp T``
     - one library at a corner of your own, under ``build/user``

``ogleak lib`` checks its corner before anything is simulated. The supply must lie between
1.00 V and 2.00 V in whole steps of 10 mV, and the temperature between -55 C and 175 C in whole
degrees, because the library's name holds the corner to that resolution. The range is a guard
against mistyped arguments (18 for 1.8), set around the kits' own corners (1.28 V to 1.95 V,
-40 C to 100 C). A temperature outside -40 C to 125 C is accepted and marked extrapolated.

A corner inside that range can still fail: at gmin 1e-16 some sessions of the coldest corners
need a convergence fallback (hd ss at 1.28 V and -40 C, tt at 1.00 V and -55 C), and those
sessions fail as any other does.

A missing ``PDK_ROOT``, a kit file that does not read or a refused corner ends the command with
one line on standard error naming the item, and exit code 2. An argument that the parser
refuses (a supply that is not a number) prints the usage line before its error, also with exit
code 2. A run or check that finds a failure prints each one and exits with 1.
