Characterisation method
=======================

iptherm runs ngspice 45 on the kit's own cell netlists (``sg13g2_stdcell.spice``) with the low-voltage MOSFET corners of ``cornerMOSlv.lib``. Each deck is rendered from a template in ``iptherm/decks``, gets the kit's ``.spiceinit`` copied beside it, and runs with one thread in the run folder of its worker. The raw files are measured with NumPy and deleted. Results are cached under ``build/cache`` by the SHA-256 of the deck text, the thresholds and everything outside the deck that the result depends on (model files, netlist, ``.spiceinit``, OSDI files, the reader and measurement source, the ngspice version).

Decks
-----

.. list-table::
   :header-rows: 1

   * - template
     - serves
     - per point
   * - ``static.sp``
     - truth table, leakage
     - ``op`` at one input vector; output levels and every source current
   * - ``drive.sp``
     - first transient window
     - ``op`` with the output clamped at VDD/2; the output stage's on-current
   * - ``transition.sp``
     - delay, slew, internal energy, pin capacitance
     - ``tran`` of one input edge at one slew and load, under one side state
   * - ``direct.sp``
     - the power benches
     - the same points, with signoff's model header and netlist

A deck serves up to 192 points from one model load. Its ``.control`` block alters the load capacitor and the input source, runs, writes ``p<k>.raw`` and destroys the plot, once per point. Temperature is never changed inside a deck. A deck of the crossover study can hold points at several supplies, and then every point alters the supply and the side sources as well. The static and drive decks loop over the supplies in the same way, so that every point gets its own window. A characterisation deck holds one supply and carries none of these alters.

ngspice can abort the last step of a transient when rounding leaves a step of about 1e-22 s at the stop time ("Timestep too small" at the stop, seen once in the first crossover sweep at tt). A log whose only errors are such lines is accepted when every raw file of the deck reaches its own ``tran`` stop to one part in 1e9. Any other error, or a transient that ended short of its stop, still fails the deck.

Stimulus and measurement
------------------------

The input is a straight full-swing ramp that starts after two time steps and lasts slew / 0.6, so that its 20 to 80% time equals the table index (slew derate 1, as the kit header declares). Side inputs are held by DC sources at the rails.

Every edge starts from the DC operating point of its input vector, so the tables stand for a cell at rest. In sg13g2_a22oi_1, o21ai_1 and mux2_1 a node inside a series stack that no channel drives in the held state keeps the level left by an earlier edge, for a long time when cold. An edge that follows a recent opposite edge was seen to miss the 5% or 2 ps bound on such arcs.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input 50% to output 50%, after the input edge starts; the input crossing is linear between samples, the output crossing cubic (below)
   * - slew
     - output 20 to 80% (rise) or 80 to 20% (fall), over the slew derate
   * - pin capacitance
     - charge delivered by the input source over the swing, at the kit's second slew and its lightest load, rise and fall apart; the Liberty value is the mean over the side states and the range their extremes
   * - leakage
     - power from every source at DC, per input vector
   * - internal energy
     - supply energy over the window, less the supply leakage of the states before and after the output's 50% crossing, less C\ :sub:`L` V\ :sub:`DD` times the output swing where the output rises

Gate leakage enters the cell through its inputs, so Liberty leakage is taken from every source. The internal energy subtracts only the supply's own leakage, because it is the supply's energy. Fall energy can be negative: the input's coupling returns charge to VDD.

The first window is 4 tau + 100 ps after the ramp, with tau the load charge over the on-current from ``drive.sp`` at that corner. The step is the larger of tau and a tenth of the ramp, over 20, but never more than a sixth of the ramp, and is held between 0.1 and 20 ps. tau and the ramp say nothing of an internal stage, which can switch the output of sg13g2_mux2_1, xnor2_1 or buf_8 within one step of a slow ramp. A point whose output holds fewer than 8 samples between its slew thresholds therefore runs again with a step of an eighth of that edge, at most twice. Without the sixth-of-the-ramp limit a fast edge into a heavy load gets three steps on its ramp, and the delay came out 0.56% short of a deck with a tenfold finer step (sg13g2_nand2_2, 18.6 ps slew, 78 fF).

ngspice holds the OSDI devices at the maximum step throughout (a tighter ``trtol`` changed no sample), so cost follows the step directly. An output crossing is therefore taken on the cubic through the two samples either side of it, where those four samples are monotonic, and linearly otherwise. The input crossing stays linear, because the PWL corners are breakpoints and a cubic across a corner would be wrong.

``python bench/step.py`` measures every arc and side state of the seven cells at typ_1p20V_25C and fast_1p65V_m40C, at the kit's two slowest slews with the two lightest loads and at its first and fourth slews with the lightest and heaviest loads, with their probes and reruns as characterised (36 transients per side state). Each is compared with the same point run with a step ten times finer than ours and than an eighth of its output edge. The worst errors per cell, at commit 36ff159:

.. list-table::
   :header-rows: 1

   * - cell
     - typ_1p20V_25C, delay or slew, % of the bound
     - fast_1p65V_m40C, delay or slew, % of the bound
     - worst energy, % of the cycle
   * - sg13g2_inv_1
     - 2.5
     - 4.7
     - 0.378
   * - sg13g2_nand2_2
     - 2.6
     - 6.0
     - 0.288
   * - sg13g2_o21ai_1
     - 3.1
     - 9.5
     - 0.248
   * - sg13g2_a22oi_1
     - 2.4
     - 12.7
     - 0.159
   * - sg13g2_xnor2_1
     - 8.2
     - 7.2
     - 0.318
   * - sg13g2_mux2_1
     - 8.3
     - 14.1
     - 0.622
   * - sg13g2_buf_8
     - 7.2
     - 6.2
     - 0.481

The worst, 14.1% of the bound, is a delay of sg13g2_mux2_1 S to X at fast_1p65V_m40C (A0=1, A1=0, input falling, 174 ps, 150.5 fF), 0.7% of the delay. The output edge there is well sampled, and the error comes from the internal stage that switches within the ramp. This share of the bound is part of the deck offset against signoff, which is measured again whenever a corner is built.

A point whose output has not settled within 1% of its rail is run again with twice the window, at most five times, and then fails. A failed run raises with its deck, which is kept in ``build/failed``, and the last lines of its log.

Cost of a transient
-------------------

``python bench/spiceprofile.py`` characterises sg13g2_inv_1, o21ai_1, a22oi_1 and mux2_1 at typ_1p20V_25C and typ_0p90V_125C with ngspice's ``rusage`` counters after every transient, and ``python bench/levers.py`` runs the seven cells on the kit's grid and its probes for one round under each candidate change. The profile ran at commit 507266c and the lever bench at commit a66e989, with the same engine, and their tables are in ``reports/bench.md`` (sections "Profile" and "Levers"). The figures below are theirs.

The PSP models decide the cost. Device evaluation takes 57 to 81% of the CPU time, and matrix work only 2.5%, so a transient costs its time points times 2.4 to 2.6 Newton iterations times about 5 us per transistor. No time point was rejected. The rest goes to the operating point and setup (1.6 to 7.4%), the model load (1.9 to 8.0% at 192 transients per deck), the rest of ngspice (1.9 to 9.0%) and our own Python (2.6 to 13%, most of it on sg13g2_inv_1, whose transients are the cheapest).

.. list-table::
   :header-rows: 1

   * - share of the time points
     - typ_1p20V_25C
     - typ_0p90V_125C
   * - before the ramp
     - 3.2 to 3.9%
     - 2.3 to 3.2%
   * - ramp, before the output leaves its rail by 1%
     - 15 to 33%
     - 8.6 to 23.5%
   * - output moving
     - 19 to 33%
     - 27 to 35%
   * - after the output has settled within 1%
     - 45 to 49%
     - 47 to 54%

The tail after the output has settled is the largest share, and it is kept. It carries energy and input charge that the tables hold. Cutting each transient where the output lies within 1% of its rail, as a ``stop when`` would, leaves delay and slew exactly as they are, but moves the energy by up to 12.1% of the cycle (sg13g2_mux2_1) and the pin capacitance by up to 8.5%. Within 0.1% it still moves them by up to 2.2% and 1.4%. A window four times as long moves the energy by up to 2.9% of the cycle, so the window already defines the energy at that level, and a shorter one would take our tables further from the power bench's longer window than the 1.0% energy offset allows. The tail is also sampled at the step that the edge needs, because ngspice holds the OSDI devices at the maximum step throughout.

The other candidates were measured or bounded as follows.

- ngspice's own step control, with the maximum step a fiftieth of the window, takes 67 to 69 time points in place of 260 to 577, but moves delay or slew by 16 to 56% of the bound. The local truncation error of the OSDI devices does not hold the step during the edge. Not kept.
- The kit's loads of one slew as parallel instances in one netlist would take 6.4 to 26 times the device evaluations of one run per load, because every instance is evaluated at the finest step and over the longest window of the group. Not built.
- Both edges in one transient save at most the setup and operating point of the second edge (1.6 to 7.4%), and only on cells without a floating internal node. Not built.
- A quiet start of two steps in place of ten saves 8 time points per transient. ngspice reaches its full step within about two steps of the start, so the samples from the ramp on stay where they were (delay and slew within 0.001% of the bound, energy within 0.001% of the cycle). Kept, and ``tests/test_deck_rules.py`` holds both.
- 192 transients per deck in place of 96 take 38 to 40% fewer decks, and so fewer model loads (sg13g2_o21ai_1 at typ_1p20V_25C 38 decks in place of 62, inv_1 9 in place of 15). Kept.

The release that ``make release`` made with these two changes at commit 5ef41f7 ends on the same grids as the one at commit f088424 at all twelve corners (no index line of ``lib/`` changed), so no arc reached the cap that had not before and every probe was run as before. Of the 429,949 numbers of the twelve libraries, 4,038 moved, as a one-off script that is not committed counted them against the libraries at commit edc07ff. The largest relative move, 4.6%, is a fall_power value of sg13g2_a22oi_1 B2 at slow_1p08V_m40C that lies next to zero (0.43 aJ before, 0.45 aJ after).

Grids and refinement
--------------------

index_1 starts from the kit header's delay template and index_2 from the kit's own load index of that cell at typ_1p20V_25C. Each round probes the midpoint of every edge and the centre of every grid cell, and compares every table of every side state and of the default group with its bilinear value. An edge probe that misses splits its interval. A centre that misses splits the axis whose adjacent edge errors are larger. An interval that missed by a ratio r is halved until r over the square of its number of parts is 1 or less, the worst expected interval first, while the axis has room. At most three rounds and twelve values per axis are run, and every grid remains a superset of the kit's.

An arc that would still be left out after those rounds goes past the cap. It gets up to three more rounds of its own, with room for twenty values per axis. In these rounds only the probes that miss the acceptance (below) split their intervals, and each such interval is halved by the same expected-error rule, so the extra values land where the arc fails and the rest of the grid is left alone. The limits stay counts, and the margin and the acceptance are unchanged. The cost of the arcs that went past the cap in a release is in ``reports/bench.md`` (section "Past the cap").

An arc that misses even then takes its whole cell out of that corner's library. A cell that keeps an input without an arc still maps in Yosys, and OpenSTA then drops every path through that input without a warning. The cell stands in ``signoff/pending`` as ``iptherm:liberty:CELL/CORNER/present`` with the worst error of its missed arcs, the library's ``comment`` names it, and its tables are kept for inspection in ``build/results/CORNER/CELL.left_out.json``. Its power bench then has no library cell to judge at that corner and fails, so the spec rows of that cell must name the corners where it ships (``corners``, with the reason) until it passes.

The margin is half the specification's bound less the offset between our transition deck and signoff's own deck. An edge's energy is judged against the energy of the whole cycle (rise plus fall magnitudes) at that point, with the same percentage. After the last round an arc whose worst probe misses the bound less the offset (the acceptance) leaves its cell out of the library, as above.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - offset
     - refinement margin
     - acceptance
   * - delay and slew above 40 ps
     - 5%
     - 0.95%
     - 1.55%
     - 4.05%
   * - delay and slew below 40 ps
     - 2 ps
     - 0.24 ps
     - 0.76 ps
     - 1.76 ps
   * - internal energy
     - 5% of the cycle
     - 1.0%
     - 1.5%
     - 4.0%

The offsets come from ``python bench/offset.py`` on the report of ``signoff run signoff/iptherm.toml``, for sg13g2_nand2_2 and sg13g2_o21ai_1 at typ_1p20V_25C and typ_0p90V_125C. It was run twice on 2026-12-22, on the libraries of the uncommitted tree before the first commit and on those that ``bench/run.py`` built at commit 04b56d9. At the 64 grid points of each run, the table (our deck) and signoff's ngspice differed by at most 0.619% and 0.593% where the percentage bound governs, and by 0.089 ps and 0.107 ps where the 2 ps floor does. With the coarser step and the seven cells, the third run, on the libraries that ``make libs`` built at commit 0699e7b, gave 0.683% and 0.159 ps at 328 grid points (the slew of sg13g2_inv_1 A to Y rise at typ_1p20V_25C, and of sg13g2_mux2_1 A1 to X fall, when A0&S). The fourth run judged all twelve corners, on the release that ``make release`` built at commit 7d440a1 and the sample that ``make libs`` built beside it, and gave 0.923% and 0.233 ps at 1,940 grid points (the slew of sg13g2_a22oi_1 A1 to Y fall at typ_0p90V_m40C, and of sg13g2_mux2_1 A1 to X fall at fast_1p32V_125C). The fifth run judged all twelve corners again after the quiet start was cut to two steps, on the release that ``make release`` built at commit 5ef41f7 and the sample of the ``.ci/run`` of ``bench/ci.py`` at commit 4af74d0, and gave 0.923% and 0.233 ps at 1,824 grid points. At the worst points of both regimes our slews sit below signoff's. Its gear integration against our trapezoidal rule is a likely cause, which was not tested. The offsets above cover all five runs. signoff uses gear integration and ``reltol=1e-3`` where our decks use ngspice's defaults.

The energy offset is the power benches' error at their grid point, where the table holds our own run and only the decks differ (the bench's time step is finer). In the ``signoff run`` of ``bench/run.py`` at commit 04b56d9 it was 0.515% and 0.875% for sg13g2_nand2_2 and 0.238% and 0.386% for sg13g2_o21ai_1, at typ_1p20V_25C and typ_0p90V_125C.

Library header
--------------

The header takes its units, thresholds, slew derate and ``default_*`` attributes from the kit's typ_1p20V_25C header, read on every run, and its nominal values and operating conditions from the corner. Each cell carries the ``cell_footprint`` that the kit gives the cell of the same name.

.. list-table::
   :header-rows: 1

   * - attributes
     - source
   * - units of time, voltage, current, resistance, leakage power and load; input, output and slew thresholds; ``slew_derate_from_library``
     - kit header
   * - ``default_max_transition``, ``default_cell_leakage_power``, ``default_fanout_load``, ``default_inout_pin_cap``, ``default_input_pin_cap``, ``default_leakage_power_density``, ``default_max_capacitance``, ``default_max_fanout``, ``default_output_pin_cap``
     - kit header
   * - ``nom_process``, ``nom_voltage``, ``nom_temperature``, ``voltage_map``, ``operating_conditions``, ``default_operating_conditions``
     - the corner
   * - ``cell_footprint``
     - the kit's cell group
   * - ``wire_load``, ``wire_load_selection``, ``default_wire_load``, ``default_wire_load_selection``, ``default_wire_load_area``, ``default_wire_load_capacitance``, ``default_wire_load_resistance``, ``default_wire_load_mode``
     - not written

Wire-load models are kit data, not conventions, so none is copied. Without their groups, ``default_wire_load`` and ``default_wire_load_selection`` make OpenSTA warn (1142, 1143) on every library, and the other wire-load defaults only set up those models. ``default_operating_conditions`` names the corner's own operating conditions, as finding 16 of the second round of the design review asks. The header reader stops on a kit header that lacks one of the attributes read, or that carries a ``default_*`` attribute it neither writes nor leaves out, so a new one in a kit update cannot vanish unnoticed.

Default group
-------------

An arc with several side states gets a timing group per state, with ``when`` and ``sdf_cond``, and one default group without ``when``. Each of the default group's four tables holds its own maximum over the states at every point. signoff judges a default group against the range of ngspice values over the states that its ``when`` allows, and the per-table maximum lies at the top of that range.

A binate pin (A and B of sg13g2_xnor2_1, S of sg13g2_mux2_1) gets its unate ``when`` groups and no default timing group. OpenSTA's ``write_sdf`` writes one IOPATH per timing group and output edge, without an input edge, with the delay of one of the two input edges, and ``read_sdf`` puts that delay on both. A non_unate group therefore reads back wrong wherever it sets a path, and ours, at the maximum over the states, sets every path through the pin. Before this rule, reading back its own SDF moved the worst path of ``designs/select.v`` by 1.1 to 5.2 ps on the twelve libraries of ``lib/``, and single input to output pairs of the adder by up to 42 ps. Without the non_unate groups every pair reads back within 0.003 ps. The other pins keep their default group, written after the ``when`` groups. ``write_sdf`` lists a pin's groups in reverse order, and an IOPATH without COND sets every group of its pin on ``read_sdf``, so the COND entries must follow it.

The internal_power groups follow the timing groups: one per side state with ``when``, and a default group without ``when`` beside them where the arc has more than one state. Its rise_power and fall_power hold the mean over the states at every point, not the maximum. Read table by table, each default internal_power group of a combinational cell in the kit's typ_1p20V_25C library repeats one of its own ``when`` groups: the middle one by total energy of three or five (a21oi_1 B1, a221oi_1 C1), one of the middle two of four (mux4_1 S0), and the larger of two (a22oi_1 B1, mux2_1 S, xnor2_1 A). The kit therefore writes a typical energy there, not a bound. The mean is the expected energy when the states are equally likely and does not jump where two states cross. It is linear in the state tables, so its interpolation error is no larger than theirs, which refinement already probes. A maximum would overstate the energy of every state but the largest.

Input-pin energy
----------------

A pin can switch an inner stage under a side state in which the output holds, as S of sg13g2_mux2_1 does with A0 equal to A1, where it drives the inverter of Sb. The supply energy of such an edge, less leakage, is hidden power. It is written in the input pin's group as internal_power with ``when``, with rise_power and fall_power over the input transition only (one-axis template ``passive_Nx1``, after the kit's ``passive_POWER_7x1ds1``) and named by the edge of the pin. A default group with the mean over the states stands beside them, as on the output.

The states are chosen by this rule:

- A state of the other inputs gets a group when the output holds and at least one inner stage changes level as the pin toggles. No other state gets one.
- An inner stage is an internal net that both a PMOS and an NMOS channel reach. Nets inside a series stack touch one channel type only and do not count.
- The levels come from the DC runs of every input vector (``static.sp``), which save the inner nets beside the output.

We follow the kit and a library engineer's usual practice here. The kit's typ_1p20V_25C library writes input-pin internal_power only on pins that drive an inner stage (the selects of mux2_1 and mux4_1, A_N of nand2b, B_N of nor2b, and the data, clock and reset pins of the latches and flip-flops), and none for a blocking state of a single-stage gate, such as A1 of a22oi_1 with A2 low. Under such a state the pin moves only gates and at most a node inside a series stack, so the supply sees little more than their coupling, and the pin's own charge comes from its driver and is already counted by the pin capacitance. Groups for every non-sensitising state would add many tables that hold little more than that. With the kit's netlists the rule gives groups on S of sg13g2_mux2_1 alone, under ``!A0&!A1`` and ``A0&A1``. xnor2_1 has no state in which a toggle leaves the output still, and the inner stage of buf_8 always switches its output.

The measurement uses the transition deck and the stimulus of the timing tables: the ramp of slew / 0.6, the same step, window and rerun rules, and one thread. The output carries the cell's lightest load, and the inner nets are saved.

- The output must stay within 10% of its rail throughout, or the run fails.
- Each inner net must start within 10% of its DC level, or the run fails, and end within 1% of its new level, or the window doubles.
- Where the switching inner net holds fewer than 8 samples between its slew thresholds, the point runs again with a finer step.
- The energy is the supply energy over the window, less the supply leakage of the states before and after the input's 50% crossing. The charge of the input source is not counted.

index_1 starts from the kit's delay template index. The midpoint of every interval is simulated and compared with the linear value, per state and edge, against 1.5% of that state's cycle (rise plus fall magnitudes) at the midpoint, as for the output's energy. A midpoint that misses joins the axis, the worst first, for at most three rounds and twelve values. A miss against 4.0% after the last round leaves the cell out of the library and prints it as a row for ``signoff/pending``.

Each edge starts from the DC state of its input vector, as every table does. A node that floats inside a series stack can sit elsewhere after a real earlier edge. net4 of mux2_1, between P1 and P2, floats while S is high and is coupled above VDD by the rising S, so a following fall of S draws less from VDD than from the DC start. ``tests/test_second_simulation.py`` compares both edges of S, with A0 and A1 high at 0.174 ns, with a full cycle of S in one transient at a fixed 0.5 ps step, within 5% of the cycle. The fall there sits about 3% of the cycle below our table for that reason.

Crossover study
---------------

Each arc is taken at one reference point with one side state: the input transition of the kit's second index_1 value (0.0966 ns, applied with the library's thresholds and derate), the cell's own third load index of the kit, and the side state whose mean of rise and fall delay is largest at typ_1p20V_25C. The inputs swing from 0 to the supply. The slope f(V) = d(V, 125 C) - d(V, -40 C) is taken for the rise delay, the fall delay and their mean, so f is negative where the cell speeds up when hot.

The sweep runs 0.6 to 1.65 V in 10 mV steps, one deck per arc and temperature with 212 points, and finds every sign change by linear interpolation between neighbours. The bisection starts from its own runs at 0.6 and 1.65 V, halves the bracket on the sign of f until it is under 1 mV or has taken 12 steps, and then interpolates linearly inside the last bracket. Each step is one deck per temperature with the arc's two edges. Every slope of every arc bisects in step with the others, so the analysis decks of a step serve all of them. Where f changes sign more than once in the sweep, or its ends share a sign, no crossover is claimed for that slope. A cell's crossover is the mean slope's crossover of its slowest arc, the arc whose mean delay at the reference point is largest at typ_1p20V_25C.

The ring oscillator has seven sg13g2_inv_1 stages from the kit's netlist. Its period is twice the stage count times the stage delay, so the crossover depends on the stage delay alone. In a one-off probe while the ring was built (a script that is not committed), seven stages gave the stage delay of eleven within 0.035% at tt from 0.6 to 1.65 V at -40 and 125 C. A 10 ps current pulse into one node starts it, because its operating point is the metastable one. The period is the mean of four periods after the first, and a point whose periods differ by more than 1% runs again with a longer window. Its time step is a fifteenth of the stage delay. In the same probe a four times finer step moved the period by at most 0.043% at tt, ss and ff, and ``tests/test_ring.py`` repeats that comparison at tt, 1.2 V and 25 C. The ring gets the same sweep and bisection on its period.

The delays that the study measures are held to the committed libraries within 5% or 2 ps by ``tests/test_crossover_second.py``, at typ_1p20V_25C and typ_0p90V_125C, for the reference points of inv_1, o21ai_1 and mux2_1. When the test was written they met within 0.0003%, because the point lies on the libraries' grid and the decks are the same. A swapped edge missed by 5.6 to 56%, and a dropped ``.temp`` (27 C against 125 C) by 5.7 to 8.1% on the rise delay, and the test asserts that both miss. The ring's period at tt, 1.2 V and 25 C is 369.45 ps against 367.34 ps from the library's inv_1 tables at the ring's own slews and loads (``tests/test_ring.py``).

Power benches
-------------

``python -m iptherm.powerbench CELL`` runs as a signoff ``[[bench]]`` at each built corner. It reads the written Liberty, builds its own decks on signoff's model header and netlist, and prints the worst error of each figure in percent. Leakage is compared state by state, capacitance (rise, fall and both ends of each range) at the point where it was taken, and internal energy per edge at one grid point and at three points between grid points (the centre of an inner cell, of the first cell and of the last cell). A default internal_power group is compared at the same points with the mean of the states' runs. The ``[[spec]]`` rows hold every figure to 5%.

Input-pin energy is judged at one point, the middle of the fourth interval of the pin's transition axis at the lightest load, for every state's group and the default group (``pin_energy_error_pct``, printed only for a cell that has such groups, and held by the ``mux2_1_pin_energy`` row). Before it runs, the bench requires the pin's groups to name exactly the states under which its own DC runs see an inner stage change with the output holding, so a missing or extra group fails the bench.

Mobility hand checks
--------------------

The device study takes the effective mobility from the swept linear-region curve at \|Vgs\| = \|Vt\| + 0.3 V, with Cox from the AC gate capacitance of a 10 um by 10 um device at \|Vgs\| = 1.2 V. Two checks hold that figure at one point, the W = 5 um, L = 10 um device of each type at 25 C. The figures below come from ``make device-report`` at commit 89ec5c1 (reports/device.md), at mos_tt.

The first check repeats the current and the formula. A deck of its own runs one operating point of each type at \|Vgs\| = \|Vt\| + 0.3 V and \|Vds\| = 50 mV, with \|Vt\| the threshold that the study extracted for that device. Its drain current gives the mobility as \|Id\| L / (\|Vds\| Cox W (\|Vgs\| - \|Vt\| - \|Vds\|/2)) with the AC Cox, in a function apart from the study's, and the study's value must meet it within 1% (``nmos_mobility_op``, ``pmos_mobility_op``). Both sit below 0.002%. A factor of 2 in the formula moves the figure to 50% or 100%, W and L swapped to 75% at this size, and a mobility with the wrong sign to 200%. ``tests/test_device.py`` applies three such bugs (Vds doubled, W and L swapped, the drain current taken with its sign) to a copy of the package, and each one takes the figure past the bound.

.. list-table::
   :header-rows: 1

   * - mos_tt, 25 C
     - NMOS
     - PMOS
   * - \|Vt\| (V)
     - 0.2172
     - 0.3543
   * - \|Vgs\| (V)
     - 0.5172
     - 0.6543
   * - \|Id\| at \|Vds\| = 50 mV (A)
     - 2.967e-6
     - 6.798e-7
   * - Cox AC (fF/um2)
     - 12.68
     - 12.22
   * - mobility from the operating point (cm2/Vs)
     - 340.4
     - 80.89
   * - mobility of the study (cm2/Vs)
     - 340.4
     - 80.89
   * - difference (%)
     - 3.0e-7
     - 0.0014

The second check is on Cox. The AC capacitance in strong inversion holds more than the oxide, and toxo alone sits 21.6% (NMOS) and 43.4% (PMOS) above it. The hand value therefore puts the oxide in series with the two terms that PSP 103.6 places between the gate and the channel charge, each from the card's own parameters. ``nmos_mobility_hand`` and ``pmos_mobility_hand`` hold the mobility with this Cox to the study's within 30%. Both values use the same current and threshold, so each figure is the hand Cox over the AC Cox, less one.

- The oxide is C_ox = eps0 epsroxo / toxo, with the corner's factor on toxo.
- The inversion-layer centroid follows the "QM corrections" of the Verilog-A definition of PSP (CMC In-Code Statement revision 103.6.0, local process parameters and the intrinsic charge model). PSP divides the Cox of its intrinsic charges by 1 + qq (q^2 + 100 phit^2)^(-1/6), with qq = 0.4 QMN qmc C_ox^(2/3), QMN = 5.951993, and QMP = 7.448711 in place of QMN for holes. That is a series capacitance C_c = C_ox / (qq (q^2 + 100 phit^2)^(-1/6)). PSP evaluates q at its effective-field charge, the depletion charge plus a half (electrons) or a third (holes) of the inversion charge, over Cox. We take the overdrive V_ov = 1.2 V - \|Vt\| for it, with \|Vt\| that of the L = 10 um device at 25 C.
- The gate depletion follows the "Poly-silicon depletion" part of the temperature scaling in the same definition. The gate doping is N_P = npo (1 + npl 1 um / L), at least 8e7 / toxo^2 and 5e24 m^-3, and npo = 0 turns the term off. A depleted gate that carries the inversion charge Q = V_ov / (1/C_ox + 1/C_c) adds C_d = q eps_Si N_P / Q in series, with PSP's eps_Si = 11.8 eps0.

.. list-table::
   :header-rows: 1

   * - term (mos_tt, 25 C)
     - NMOS
     - PMOS
   * - toxo (nm), epsroxo
     - 2.2404, 3.9
     - 1.9704, 3.9
   * - C_ox (fF/um2)
     - 15.41
     - 17.53
   * - V_ov (V)
     - 0.9828
     - 0.8457
   * - qmc, qq (V^1/3)
     - 1, 0.1475
     - 1, 0.2010
   * - C_c (fF/um2)
     - 105.1
     - 83.66
   * - Q (mC/m2)
     - 13.21
     - 12.25
   * - npo (m^-3), npl, N_P (m^-3)
     - 4.6457e26, 0, 4.646e26
     - 1.2699e26, -0.095923, 1.258e26
   * - C_d (fF/um2)
     - 588.7
     - 171.8
   * - hand Cox (fF/um2)
     - 13.14
     - 13.36
   * - AC Cox (fF/um2)
     - 12.68
     - 12.22
   * - figure of the hand row (%)
     - 3.67
     - 9.32

With this value the PMOS row meets its bound and has left the pending list. A doubled AC Cox would move the figures to 48% and 45%, and a halved one to 107% and 119%, so both rows now catch a factor of 2 in Cox.

The hand value leaves out three parts of the AC capacitance. The inversion layer's own capacitance, Q / (2 phit), is 257 (NMOS) and 238 fF/um2 (PMOS), and in series it would bring the hand values to 12.50 and 12.65 fF/um2 (-1.4% and 3.5% from the AC value). The overlap (LOV with toxovo) and the outer fringe (CFRW) are part of the AC value too, at about 0.7% and 0.2 to 0.3% of it. These sizes were worked out from the numbers above and the card, and no run measured them on their own.
