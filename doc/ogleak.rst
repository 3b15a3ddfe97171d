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
     - CDL, kit SPICE view (hd), LEF, GDS, shipped Liberty (header and leakage values)
     - ``build/netlist/CELL.sp`` with junction areas
   * - simulate
     - ``ogleak.spice``, ``ogleak.measure``, ``ogleak.timing``
     - netlists, corner list, ``ogleak/decks/leakage.sp`` and the transient templates
       (``edge.sp``, ``enable.sp``, ``disable.sp``, ``hold.sp``)
     - per-state source currents, NLDM tables and pin capacitances in ``build/cache``
   * - write
     - ``ogleak.liberty``
     - currents, header, area, function
     - ``build/lib/KIT/LIBRARY.lib`` (``build/ci/lib`` for the CI sample)
   * - prove
     - ``ogleak.checks``, ``ogleak.threestate``, ``ogleak.report``
     - written Liberty, currents, shipped leakage and disable tables
     - read-back, kit comparison and disable check verdicts, ``build/reports/characterise.md``
       (with I(Z) at both holds and the disable checks), ``build/reports/kit-leakage.md`` with
       its histogram ``kit-leakage.png`` and the twins of both kits

Cells and corners
-----------------

The written libraries hold inv_1, buf_1, nand2_1, nor2_1, nand3_1, nor3_1, a21oi_2, o21ai_1,
mux2i_1 and the three-state einvp_1 of both kits, each with its pin capacitances, NLDM delay and
transition tables and its leakage, except at a proof corner where its leakage misses the kit
(section Kit comparison of leakage). The CI sample holds inv_1, buf_1, nand2_1, nand3_1 and
einvp_1 at tt_025C_1v80 and ff_125C_1v95.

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

Every shipped corner that holds leakage values is also written by ``ogleak run`` as a proof
corner: 16 hd corners and hdll tt_025C_1v80 and ff_100C_1v95. The hd files
``ff_n40C_1v95_ccsnoise`` and ``ss_n40C_1v60_ccsnoise`` repeat two of them, which is checked
state by state for the ten cells, and they are reported as duplicates. hdll ss_n40C_1v44 holds
no ``leakage_power`` group for any of the ten cells (34 of its 324 cells have one) and
``cell_leakage_power : 0``, so it is reported as holding no leakage data and is not a proof
corner. A proof corner is one more supply and temperature in the session of its process. Its
library holds the functions, the pins with their capacitances and the leakage, and no delay
tables. tt_025C_1v80 is both a signed-off corner and a proof corner. The CI sample compares its
cells with the kit at all 18 proof corners from the operating points alone and writes no proof
library.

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

Every operating point starts each device from the switch-level node levels of its state. The
drain, gate and bulk voltages against the source are set with ``alter DEVICE ic = [ vds vgs
vbs ]`` on the BSIM4 instance inside the kit's device subcircuit, and a node that floats between
off devices starts at half the supply. ``vntol`` is 10 mV during the operating points. A node
between two off PMOS is held only by the junctions' gmin, and Newton moves it by 1.5 mV to
17 mV per step, which the default 1 uV never accepts (hd o21ai_1 A1&A2&!B1 at ss -40 C).
From ngspice's own start, Newton wanders to 4 V on an internal node of hdll nor3_1 (A&B&!C at
ff 1.76 V 100 C). These and the other sessions of design review K1 and K4 fell back to gmin
stepping or the transient operating point before. An ``op`` that converged leaves nothing for
the next, which starts again from its own device starts, so an operating point at a larger gmin
cannot serve as the start. A transient operating point does leave its state behind and spoils
the later points of the session, which is one more reason why any fallback fails the session.
Before the transients, ``vntol`` returns to 1 uV and every device start is cleared. The
settling sample below starts its floating nodes at three quarters of the supply instead. From
the same start Newton would stop at the same iterate, so the check could not see a point that
the voltage test alone accepted (design review K2).

The 10 mV solution is a start, not the answer. At 10 mV Newton stops as soon as its steps are
small, and a current above the floor then still depends on where a floating node started: hd
o21ai_1 !A1&!A2&!B1 at tt 1.80 V 25 C (about 7.6e-15 A on VPWR) gave 1.3734e-14, 1.3709e-14 and
1.3736e-14 W from floating starts at a quarter, half and three quarters of the supply. Every
point whose largest terminal current exceeds the floor of 1e-15 A is therefore finished: its
device voltages are read back from the BSIM4 instances (a PMOS reports them multiplied by its
type of -1), set as the device starts, and the point is solved again at the default ``vntol``
of 1 uV and printed after a finish mark. The VPWR current of the same three starts then agrees
within 2.3e-4, and what remains is the rounding of ngspice's source currents, which move in steps
of 2^-60 A on VPWR at this current, so no start gives the printed eight digits exactly. The
written power of such a state is less certain than that. VPB in this state carries nothing but
the Kirchhoff residual, -2.08e-16 A after the finish against -8.3e-17 A at 10 mV and -1.32e-16 A
with KLU, so the VPWR and VPB power (1.3970e-14 W finished) is known to about 1.6%, which is the
residual times the supply over the power. A point below the floor keeps its 10 mV solution. Its floating nodes are
held by little more than gmin, and the rounding of the currents moves Newton there by more than
1 uV on every step, so the default ``vntol`` falls back to stepping even from the first
solution.

A finishing op can meet the same trouble above the floor, where a node floats between off PMOS
at -40 C in the ss models (hdll a21oi_2 A1&A2&B1 at 1.28 V, 3.2e-15 A, whose floating node sits
2 mV above the supply). A fallback note between a finish mark and its currents therefore keeps
the point's 10 mV solution in place, the point is counted, and the run log names the first such
point of each session. A fallback outside a finish fails the session as before. A finish runs
with ``srcsteps=0``: a source stepping that fails leaves its state behind, and every later
point of the session then misses Kirchhoff's law (design review I1). The default of 1 is set
again after each finish, because the option left on for the whole session made the
capacitance transients of hd o21ai_1 at ss -40 C fall back to gmin stepping.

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
     - six fixed points solved again at ``abstol=1e-17``, with every floating node started at
       three quarters of the supply and finished as above, move by at most 1e-3 of the current
       plus an absolute part: 1e-15 A for a state whose largest terminal current lies below
       the floor, and otherwise 1e-3 of that largest current plus 2^-52 A (2.2e-16 A, sixteen
       steps of ngspice's 2^-56 A), but never more than 1e-15 A. The largest change seen between
       the floor and 2.2e-13 A, with every point of nine cells of both kits solved twice at tt,
       ss and ff from 1.28 V to 1.95 V and -40 C to 150 C, was 1.7e-16 A. Below about 2.2e-13 A
       the absolute part exceeds a thousandth of the current, so a start dependence of 0.2%
       there stays within the bound, and the finish is what removes it
   * - finish
     - a fallback while a point above the floor is finished keeps its 10 mV solution and is
       counted in the run log; a fallback anywhere else fails

The three-state cell is placed twice in its deck. The first instance (``xdut``) has Z free, as
every other cell's output, and serves the states with TE high. The second (``xhold``) has its own
supply and input sources and Z on a source (``vhold_z``), as on a bus held by another driver. A
state with TE low is solved on it twice, once with Z at 0 V and once at VDD, and printed under
its index with ``low`` or ``high`` after it. Each hold is a point of its own for the finish, the
Kirchhoff check (which takes in the current of Z) and the settling sample. While one instance
is measured, the other waits with TE high and A high and its Z driven low, so that none of its
nodes floats. On the hold instance that agrees with Z held at 0 V, and no current flows between
the driver and the source. With Z at VDD the NMOS stack draws I(Z) from the holding source and
dissipates VDD times I(Z) in the cell, which no pg pin delivers (section Liberty). At tt_125C_1v80
in state A&!TE of hd einvp_1 that is 62.6 pW of a written group of 97.7 pW (``make libs`` run
``ogleak 0.1.0 run 2026-12-20T14:09:28Z``, report Release 1 three-state cell).

A session that fails a check leaves its cell out of the libraries and fails the run. Passing
sessions are cached in ``build/cache`` under the hash of the deck with its includes expanded,
the ngspice version line and a digest of every model file that the process section reaches.
An entry that does not parse or fails its own hash is run again, and the run log says so.
The sessions of a run are run in a folder of their own under ``runs`` of the output folder, and
its floor sessions in another (``build/runs/session-*`` and ``build/runs/floor-*``, each with one
folder per worker), so two runs into the same output folder at the same time never read each
other's decks. Such a folder is removed when all of its sessions have passed. When a session or
an arc fails, the folder is kept with its decks and ngspice transcripts, and the run log names it.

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
       along both where only the centre misses; at most 4 rounds and 17 points per axis
   * - window
     - the ramp plus twice the expected delay and output edge plus 20 ps, the expected figures
       scaled from the nearest point already measured; a transient whose measurement fails runs
       again in a window three times as long, at most three times
   * - step
     - the shorter of the ramp and the expected output edge divided by 100, at least 0.05 ps and
       at most one 20,000th of the window, with the window a whole number of steps
   * - capacitance
     - charge that the input source delivers from the start of the input ramp to its end (the 0%
       to 100% time), divided by the supply, at an index slew of 100 ps and the lightest load of
       the grid; the largest over the pin's side states, per edge
   * - end of a transient
     - the last time point is printed (``reached``) and must lie within one step of the stop
       time; an interruption line fails the transient, because ngspice keeps the points it
       reached and ``meas ... integ`` then ends there without an error

The pin charge is taken over the input ramp alone. Over a window in which every node settles,
the charge is the difference between two DC states, the same for both edges and every load (hd
inv_1 A: 2.0842 fF rise and 2.0842 fF fall). Over the ramp, the output's swing couples back
through the gate-drain capacitance while the input moves, so the two edges and the load show
in it. ``capacitance`` is the mean of ``rise_capacitance`` and ``fall_capacitance``.

ngspice can stop a transient on a step of about 1e-24 s as it lands on the stop time, reporting
"Timestep too small". Such a report passes when its time lies within one step of the stop, because
the window is then solved to its end. Every other error line, warning or convergence note in a
transient's output fails that transient.

The three-state output of einvp_1 has three kinds of arc, each rendered from a template of its
own:

.. list-table::
   :header-rows: 1

   * - arc
     - template
     - measurement
   * - A to Z, ``combinational``
     - ``edge.sp``
     - as for every other cell, with TE high
   * - TE to Z, ``three_state_enable``
     - ``enable.sp``
     - 50% of TE to 50% of Z into the grid loads, with Z starting at the other rail; the
       transition as for a combinational arc
   * - TE to Z, ``three_state_disable``
     - ``disable.sp``
     - on the hold instance with Z held at VDD/2, from 50% of TE until the current that the cell
       drives into Z has fallen to 10% of its value at the start; ``cell_rise`` is 0 to Z (A high)
       and ``cell_fall`` is 1 to Z (A low)
   * - Z capacitance
     - ``hold.sp``
     - charge that ``vhold_z`` delivers over a 100 ps ramp of Z with TE low, divided by the supply,
       per edge, the larger over both levels of A. OpenSTA also adds it to the load of the einvp_1
       that drives Z, whose tables already include that capacitance, so a path through an enabled
       einvp_1 is timed late and fails the 10% bound on whole paths.

An enable starts from a disabled output that the last driver left at the other rail. A B source
between Z and a preset source (``bpreset``, conductance 1 S times the voltage of ``release``)
holds Z at that rail when the transient solves its starting point, and ``release`` ramps to zero
between 5% and 10% of the TE ramp, before TE reaches any device's threshold. With ``release`` at
zero the B source carries exactly nothing, so it never touches the operating points. The template
sets ``release`` back to zero after its measurements and prints Z at the moment the preset has
let go, and an enable whose Z lies more than 10% of the supply from its rail then fails. Because Z
is held before the transient starts, every internal node of the cell starts at its DC level for a
bus held at that rail. This is the slowest start: signoff's own enable bench pulls Z to the rail
for 1.5 ns from a start with Z floating, which leaves the node between the two NMOS of einvp_1
lower and its enable of Z falling faster. Six such items of ``make libs`` and one of the CI sample
stand on ``signoff/pending`` as faults of signoff (report Release 1 three-state cell).

A disabled output never crosses 50% into a capacitive load, and a resistive pull strong enough to
move it overpowers this driver (a 10 kOhm pull to ground holds a driven-high hd einvp_1 output at
0.674 V at tt 1.80 V 25 C, design review R25), so a delay defined on Z would describe the fixture. The disable delay
is defined by the driver's current instead. It does not depend on the load, so its table runs
over the grid's slews alone, on a template named ``grid_CELL_disable``, and every interval of it
is held to the between-point bound along the slews. The enabled current must flow out of the cell
for 1 to Z and into it for 0 to Z, or the transient fails. Under a slow TE ramp the NMOS stack of a
0 to Z edge has nearly turned off by the time TE reaches 50%, so the current falls to 10% close
to that point and the delay approaches zero or turns negative (hd tt_025C_1v80 of the CI sample
``ogleak 0.1.0 run 2026-12-20T14:09:28Z``: 14.8 ps at 8 ps and -2.6 ps at 1.6 ns, where the kit
gives 12.9 ps and 43.9 ps at 10 ps and 1.5 ns). A negative delay is written as measured. A disabled output has no transition of
its own, and OpenSTA warns of a disable arc without one, so each disable group carries a scalar
``rise_transition`` and ``fall_transition`` of zero. The pin capacitance of TE takes its rise from
the enable transients and its fall from the disable transients, per edge the larger over A.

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
hashes ``ogleak.timing``, ``ogleak.logic``, every template in ``ogleak/decks`` and the kit's
spinit.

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
   * - three-state output ``pin``
     - ``three_state`` from the same switch-level evaluation as ``function`` (``(!TE)``),
       ``capacitance`` measured with TE low, and after the ``combinational`` group one
       ``three_state_enable`` group (``positive_unate``, tables as above) and one
       ``three_state_disable`` group (``negative_unate``, ``cell_rise`` and ``cell_fall`` on
       ``grid_CELL_disable``, scalar zero transitions)

A proof corner that is not signed off has no ``lu_table_template``, ``max_capacitance`` or
``timing`` group. A cell whose leakage misses the kit at a proof corner (section Kit comparison
of leakage) is written there without ``leakage_power``, ``leakage_current`` and
``cell_leakage_power``, with its function, pins and capacitances. OpenSTA ``report_power`` takes
no leakage from such a cell and gives no warning, so on that library it counts only the cells
whose leakage is written. The library therefore names each of these cells with its median in a
header comment (``leakage left out: inv_1 65.9%, ...``). A library without such a cell has no
such comment.

A state in which the three-state output floats (einvp_1 with TE low) is written from its two
holds. Its ``leakage_power`` is the mean of the low hold's VPWR and VPB power and the high hold's
VPWR and VPB power plus VDD times I(Z), with I(Z) positive into the cell. The low hold's I(Z) is
never added, because it flows at 0 V. Its ``leakage_current`` is written twice, once per hold,
with the held level of Z in ``when`` (``A&!TE&!Z`` and ``A&!TE&Z``), each with the pg currents of
that hold and the ``gate_leakage`` of every input. ``cell_leakage_power`` takes the held state's
group plus VDD times the currents of its inputs at 1, taken as the mean of the two holds. signoff's
liberty items, which require OpenSTA to read each library without a warning and Yosys to read it,
pass on every library of ``make libs`` run ``ogleak 0.1.0 run 2026-12-20T14:09:28Z`` with such
groups.

No library holds ``internal_power``, so ``report_power`` shows zero internal power. Internal
power is not characterised until release 3.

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

Kit comparison of leakage
-------------------------

The kits' shipped ``leakage_power`` values are the independent reference of release 1. For each
cell and proof corner, every state's written ``leakage_power`` (VDD times the VPWR and VPB
current) is compared with the shipped value of the same ``when``, and the relative error is
taken against the shipped value. The cell's figure at that corner is the median over its states,
and the corner's figure is the median over its cells, written or left out. A state missing on
either side, a shipped ``when`` that is not a product of the cell's input literals, or a shipped
value that is not positive is an error naming it, and the run fails.

A cell whose median exceeds 50% has its ``leakage_power``, ``leakage_current`` and
``cell_leakage_power`` left out of that corner's library. It stands on ``signoff/pending`` with
every corner that it misses and its median there:

.. code-block:: text

   ogleak:kit-leakage:hd/nand3_1  leakage left out at ff_100C_1v65 (88.2%), ...

A proof corner at which every cell is left out stands on the list by name too. Its row gives the
median over all cells of the full run and, where the CI sample's cells are all left out as well,
the median over the CI sample (``... with a median of 99.1% over all cells and 99.2% over the CI
sample``). The full run and the CI sample each judge their own figure, and a run of chosen cells
judges no corner row.

The gate fails the run in these cases:

* a cell or corner that misses has no row,
* a row names a cell or corner that now passes, a median more than one point from the one
  measured, or a corner that is not a proof corner of the run,
* a written library at a proof corner, read back with the read-back's own parser, holds leakage
  of a left-out cell or of any cell whose written states miss the kit by more than 50%.

The kit ships no values at the signed-off corners other than tt_025C_1v80, so those libraries
keep every cell's leakage, which signoff and the read-back judge against ngspice on the same
models. Every written library of a kit and process whose proof corners leave a cell out carries
a header comment ``kit comparison: the kit comparison of leakage leaves out, at the proof
corners of process P, CELL at CORNER MEDIAN, ...``, and ``ogleak lib`` prints the same line for
the process of its corner.

A kit and process without a proof corner (hdll ss, whose only file holds no leakage data) has
no cell's leakage compared with the kit, and its libraries keep the leakage of every cell. Every
written library of it carries the header comment ``kit comparison: the hdll kit ships no leakage
for process ss, so the process has no proof corner and no cell's leakage is compared with the
kit``, ``ogleak lib`` prints the same line, and the report lists the pair under Processes
without a proof corner. A process whose proof corners leave no cell out gets no header comment,
and ``ogleak lib`` says that it leaves no cell out.

``ogleak run``, ``ogleak write`` and ``ogleak lib`` fail when the shipped Liberty files of one of
their kits hold no leakage value at any corner, naming the kit and saying that nothing was
compared, as the read-back does.

``ogleak run`` writes the comparison to ``build/reports/kit-leakage.md`` with
``kit-leakage.json`` and the histogram ``kit-leakage.png``. The committed report Kit comparison
of leakage gives the figures of the last full run with their measured cause.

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
   * - kit comparison of leakage
     - ``ogleak run``
     - median error per cell and proof corner at most 50% for what is written, every miss and
       every emptied corner on ``signoff/pending`` with its median within one point
   * - three-state disable
     - ``ogleak run``
     - the written ``three_state_disable`` tables of every library with timing, read back from the
       file, against a separate ngspice run at the middle grid slew and at the centre of the last
       slew interval, both edges, within 5% or 2 ps
   * - kit disable tables
     - ``ogleak run``
     - the written disable tables at every entry of the kit's einvp_1 tables at tt_025C_1v80
       (linear in slew, never extrapolated), median relative error over both edges at most 25%;
       each edge's own median is reported beside it
   * - three-state leakage
     - ``ogleak check readback``
     - a held state's ``leakage_power`` against its definition and the pg currents and
       ``gate_leakage`` of each hold within the printed digits, and I(Z) of each hold, recovered by
       Kirchhoff's law from that hold's written pg currents and its inputs' ``gate_leakage`` at
       their own levels, within the session's Kirchhoff bound plus the printed digits; both far
       inside the 5% or 1 pA that the architecture sets, which at 25 C would judge nothing

The read-back reads the written file with its own parser and takes ``leakage_power_unit`` and
``current_unit`` from the written header through its own unit table, never through the writer's,
so a wrong scale in the writer cannot cancel. Both sides hold the same numbers, so any
difference beyond the eight significant digits that the writer prints is a fault of the writer.

The separate disable run has a deck of its own: Z is held at VDD/2 by a source, TE falls over the
ramp of the header thresholds, and ``wrdata`` writes the TE voltage and the current of Z. The
crossing is found in Python, linear between time points, so the session's ``meas`` is not
repeated. Its decks run in a folder of their own under ``runs`` (``build/runs/disable-*``), which
is kept when a run fails or misses. A cell whose disable table misses either disable check is left out of that library,
the library is written again, and the run passes only when ``signoff/pending`` lists the cell's
``present`` row there with the measured error.

The kit comparison's report (``build/reports/kit-leakage.md``) also lists, for each kit, every
cell of the ten with its twin, the cell of the same name in the other kit's CDL, and names every
missing twin.

``ogleak run`` runs every check and exits non-zero when one fails. Planted faults in
``tests/faults`` are run by signoff through ``signoff/ci-hd.toml``.

Command line
------------

.. list-table::
   :header-rows: 1

   * - command
     - does
   * - ``ogleak run [--ci] [--kit K] [--cell C]``
     - characterises the built cells at the signed-off and proof corners (``--ci``: the CI
       sample under ``build/ci``, with the proof corners compared and not written) and runs the
       own checks. With ``--cell`` the libraries go to
       ``build/cells``, so that a library of chosen cells never replaces a full one
   * - ``ogleak write [--ci]``
     - the same without the checks
   * - ``ogleak check netlist|readback``
     - one own check
   * - ``ogleak lib --kit K --process P --vdd V --temp T``
     - one library at a corner of your own, under ``build/user``
   * - ``python -m ogleak.study [--kit K] [--cell C] [--variant V]``
     - the study runs behind the cause of the kit comparison: the proof corners solved on other
       model sets and netlists, under ``build/study``. It writes no library

``ogleak lib`` checks its corner before anything is simulated. The supply must lie between
1.00 V and 2.00 V in whole steps of 10 mV, and the temperature between -55 C and 175 C in whole
degrees, because the library's name holds the corner to that resolution. The range is a guard
against mistyped arguments (18 for 1.8), set around the kits' own corners (1.28 V to 1.95 V,
-40 C to 100 C). A temperature outside -40 C to 125 C is accepted and marked extrapolated.

A session that still needs a convergence fallback fails as any other does. With the device
starts of section Leakage session, every cell of both kits converges at tt 1.00 V -55 C, which
the default start did not (hd and hdll nand3_1, hdll nor3_1), in the probes of design review K1.

``ogleak lib`` also solves the proof corners of its corner's process and prints the kit
comparison's line for that process (section Kit comparison of leakage), which its library
carries in its header. It judges no pending row.

A missing ``PDK_ROOT``, a kit file that does not read or a refused corner ends the command with
one line on standard error naming the item, and exit code 2. An argument that the parser
refuses (a supply that is not a number) prints the usage line before its error, also with exit
code 2. A run or check that finds a failure prints each one and exits with 1.

``--workers`` is the number of sessions run at a time, each in one ngspice process. It defaults
to the number of cores that the process may use (``os.sched_getaffinity``), so a run started
under ``taskset -c 0-3`` runs four. ``ogleak run``, ``ogleak write`` and ``ogleak lib`` create
the output folder, its ``lib`` folder with one folder per kit, ``build/cache``, ``build/netlist``
and ``build/extract``, and write and remove a probe file in each, before anything is simulated. A folder that cannot be written ends the command with one line naming it
and exit code 2.

Ctrl-C ends the command with the one line ``ogleak: interrupted`` on standard error and exit code
130. Sessions that have not started are cancelled, and the workers and their ngspice processes
are stopped without waiting for them. The workers block SIGINT, and ngspice inherits the blocked
signal, so a Ctrl-C never cuts a transient short. Ignoring the signal is not enough, because
ngspice installs its own handler. Libraries are written at the end of a run and cache entries
through a rename, so a run interrupted while it simulates leaves the earlier libraries and the
cache as they were. Libraries are renamed into place one at a time, so a Ctrl-C while they are
being written can leave some of this run's libraries beside earlier ones, and a worker stopped
inside a cache write can leave a ``.tmp`` file in ``build/cache``, which is never read. The run
folder of an interrupted run stays in place. Runs under one working directory share
``build/extract`` and ``build/netlist``, and take a lock on ``build/extract/.lock`` while they
extract and write netlists.
