Design review
=============

Rows 1 to 13 are the findings of the design review held on the plan before any design work, each fixed in the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names its key in ``signoff/pending``. Rows A to E were found later, while building step 1 and in a second reading of the plan. Row F changed the transition deck in step 3, and rows G to J are the findings of the review of that change, by short ngspice probes against a deck with a ten times finer step. Row K changed the refinement rule when the twelve corners were built, and rows L and M are the findings of its review, on synthetic arcs through ``probe_ratios`` and a replay of the 192 released arcs. Rows N and O were found by running the release as its users would, with a small design mapped by Yosys and timed by OpenSTA and the libraries set beside the kit's attribute by attribute. Rows P to R were found by running ``iptherm characterize`` on a fresh clone at commit 06807d1 as a new user would, with bad input, kit copies that each differ in one file, and interrupted runs. Row S was found while building the crossover study. Rows 14, 15, 17 and 18 are findings of the second round of the review and keep their numbers: 15 and 17 were built with the timing flow (Yosys mapping, OpenSTA paths and SDF), which found row T, 18 with the analytic comparison and 14 with the path replay. Rows 19 to 23 were built with the k factors, which found row U. Rows V and W were found while the cost of a transient was measured.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Crossover study. A 5 mV sweep of every side state at two temperatures, with bisection of every arc, is about 14,000 transients per process corner.
     - high
     - One side state per arc (the slowest at typ_1p20V_25C), a 10 mV sweep, tt in CI and ss, ff in the release run.
     - The study at tt in ``make all`` and its rows in ``signoff run`` (``crossover_agreement``, ``crossover_cells``); ``tests/test_crossover.py``; the cost is in the CI time of ``reports/bench.md``.
   * - 2
     - Refinement cost. Growth capped only by rounds allows 49 values per axis, and twelve corners then cost 59 to 105 CPU-minutes.
     - high
     - At most three rounds and twelve values per axis (``nldm.MAX_VALUES``). CI characterises the seven cells at typ_1p20V_25C, typ_0p90V_125C and slow_1p08V_m40C afresh, and ``signoff run`` judges those with the nine other corners of the committed release in ``lib/``, held to the fresh sample by ``[[rebuilt]]``. Refinement still took 720 to 1,060 transients per side state, so the cost per transient was halved instead (row F).
     - ``tests/test_nldm.py``, ``tests/test_refine.py``; probe counts, arcs at the cap and the CI estimate in ``reports/bench.md``.
   * - 3
     - signoff and fault time. The ``.temp`` fault changes every deck of its corner, so a fault copy would re-characterise the whole corner.
     - medium
     - The fault rebuilds only sg13g2_nand2_2 at typ_0p90V_125C, and its ``fails`` is narrowed to the arcs of that cell and corner. The ``swap_mux_edges`` fault rebuilds only sg13g2_mux2_1 at typ_1p20V_25C, from the cache. With all seven cells at two corners the whole ``signoff run`` took 75 s of check time (arcs 21.8 s, spec 22.2 s, faults 16.7 s) at commit 0699e7b.
     - The ``drop_temp_line`` fault in the ``signoff run`` of ``.ci/run`` at commit ebe8fdc: caught by the A to Y fall delay, 14.0% off at 1263 ps and 46.8 fF. ``signoff run`` time in ``reports/bench.md``.
   * - 4
     - Margin at cell centres. With curvature in both axes the error at a centre is the sum of the two edge errors, and our deck differs from signoff's by a small offset.
     - medium
     - Centres are probed with the edge midpoints. The margin is half the bound less the offset between our deck and signoff's at its grid points (0.95% and 0.24 ps, see the method notes).
     - ``tests/test_nldm.py`` (off grid in both axes, last interval); ``bench/offset.py`` on signoff's report.
   * - 5
     - Default group transitions. Where the slowest state swaps, taking its transition too makes the default table jump (mux2_1 S to X, 25.6 to 97.0 ps near 7 fF).
     - high
     - Each of the four default tables holds its own maximum over the side states. signoff was seen to judge a default group against the range over the states its ``when`` allows, for example o21ai_1 B1 to Y fall at typ_1p20V_25C in the ``signoff run`` of ``.ci/run`` at commit ebe8fdc: "the table gives 299.6 ps ...; ngspice 258.5 to 299.4 ps", a pass. So the per-table maximum agrees with it, and no 'tool:' row is needed. mux2_1 S to X was judged the same way in the ``signoff run`` at commit 0699e7b: at typ_1p20V_25C the default rise transition "gives 44.75 ps at slew 1263 ps ..., load 1 fF; ngspice 21.31 to 44.63 ps", and the default fall delay "226.5 ps ...; ngspice 197.3 to 226.5 ps", both passes. A binate pin such as mux2_1 S has carried no default group since row T, so this last case no longer arises.
     - ``tests/test_default_group.py`` (crossing tables, both orders, nand2_2 and mux2_1 S to X); ``signoff run`` on o21ai_1 and mux2_1.
   * - 6
     - CI red from step 1 to 4, because unbuilt accuracy rows would stand in pending.
     - high
     - Unbuilt parts take part keys (``plan:part:NAME``, ``plan:fault:NAME``). ``python -m iptherm.pending`` fails on an accuracy row, on a part key whose bench or fault is configured, on a miss that is not listed, on a listed miss without its measured error, and on a key that two rows hold, because two reasons for one key cannot both be true.
     - ``tests/test_pending.py``; the last step of ``.ci/run``.
   * - 7
     - Nominal values. A kit header copied into typ_0p90V_125C would declare 1.2 V and 25 C.
     - medium
     - nom_process, nom_voltage and nom_temperature come from the corner and equal operating_conditions and voltage_map.
     - ``tests/test_header.py``.
   * - 8
     - PMOS mobility sign. With Id, Vds and Vt negative, the formula gives a negative mobility and the fit returns nan.
     - medium
     - Magnitudes for PMOS at Vgs = Vt - 0.3 V.
     - ``tests/test_device.py`` (synthetic square law of both signs); the ``pmos_mobility_check`` row of ``signoff run``, whose log-log fit would fail on a negative mobility.
   * - 9
     - Cache key. A change in the measurement code or in a kit OSDI file would hit the cache and return old results.
     - medium
     - The key holds the deck text, the thresholds, every model file the deck loads, the netlist, the ``.spiceinit`` text, the OSDI files it loads, the raw reader and measurement source, and the ngspice version.
     - ``tests/test_cache.py``.
   * - 10
     - Missing PDK_ROOT. The kit's ``.spiceinit`` loads the OSDI files through ``$PDK_ROOT/$PDK``, and every deck exits with an error without it.
     - high
     - ``kit.Kit`` resolves the kit root once and raises naming PDK_ROOT. The engine passes PDK_ROOT, PDK=ihp-sg13g2 and OMP_NUM_THREADS=1 to every run.
     - ``tests/test_kit.py``: kit resolution in a process without PDK_ROOT, and the kit name nokit. No deck is run under ``env -i``.
   * - 11
     - Two-point KT check. Vt(T) of the PMOS is curved, so a hand value over 25 to 125 C sits 10% from the fit with no fault.
     - high
     - The hand value is taken over the fit's end temperatures, -40 and 125 C.
     - The ``pmos_kt_hand`` and ``pmos_kt_hand_sign`` rows of ``signoff run`` (tt: fitted -0.2024 V against the two-point -0.2074 V, 2.4% apart, in the run of reports/device.md). The ``pmos_sign`` fault flips the sign of equation 3 in the fit and is caught by ``pmos_kt_hand`` at 197.6%.
   * - 12
     - Mux fault escape. Rise and fall delay of mux2_1 are 0.02% apart at one point, so swapping only the delay tables can pass.
     - medium
     - The patch swaps the transition tables too, on every arc of mux2_1.
     - The ``swap_mux_edges`` fault in the ``signoff run`` at commit 0699e7b: caught by arcs A0 to X fall when !A1&!S at typ_1p20V_25C, 143.4 ps in the table against 162.2 ps from ngspice (-11.6%).
   * - 13
     - Window near threshold. At 0.6 V, ss and -40 C a window scaled from nominal delays runs out after three doublings.
     - medium
     - The first window comes from the load charge over the output stage's DC on-current at the corner (the drive deck), with at most five doublings.
     - ``tests/test_window.py`` at 0.6 V, ss, -40 C.
   * - 14
     - Path replay with real fanout. inv_1 drives nand2_2 A on the path with B high, and three more nand2_2 A pins held with B low. Those three take 4.02 and 4.24 fF in ngspice where the library gives 6.64 fF, so OpenSTA puts 26.6 fF on the net while the transistors see about 19 fF. Against a replay with the real fanout the path comes out 20.4% (output rising) and 16.9% (output falling) slow, and a correct library would fail the 10% bound.
     - high
     - Each cell input on the path is a transistor instance, and every other fanout pin is a capacitor at the library's rise or fall capacitance for the net's edge, as OpenSTA sums it. The 10% row judges that replay. A second deck puts the real fanout cells on the path nets, held in the states that the design gives them, and is reported beside it without gating. OpenSTA times the replayed path again with the side inputs held by ``set_case_analysis``, on a copy of the library whose pins with ``when`` groups keep only those. OpenSTA would otherwise take the slower of the default group and the ``when`` group of the state held. Its ``sta_cond_default_arcs_enabled`` switch cannot be used instead, because it also drops the only group of o21ai_1 A1 and A2, and no path through the adder's carry chain is left.
     - ``tests/test_replay.py``, on ``tests/cases/replay/two_stage.v`` at typ_1p20V_25C: the capacitor replay meets OpenSTA within 0.97% (output falling) and 1.67% (rising), and the real fanout puts it 16.5% and 20.1% slow. The ``path_replay_error`` and ``path_replay_fanout`` rows of ``signoff run``.
   * - 15
     - Twelve libraries in one OpenSTA session. With a cell left out whole at one corner (nand2_2 at typ_1p20V_125C), ``link_design`` stops with "Error: 1112 Liberty cell ... sg13g2_nand2_2 for corner c125/min not found", so every listed miss would turn into a CI failure.
     - high
     - The ``define_corners`` session maps its netlists with only the cells that every library holds (``abc -dont_use``), and its log names the cells excluded. A design that instantiates an excluded cell, or that abc cannot map without it, is left out and named. abc needs a two-input AND, NAND, OR or NOR, so without nand2_2 only ``designs/select.v`` maps. The sessions of single corners keep their own netlists.
     - ``tests/test_timing.py`` (a copy of typ_1p20V_125C without sg13g2_nand2_2 links beside typ_1p20V_25C, and the log names the cell); the ``define_corners`` session over the twelve libraries of ``lib/`` in ``make timing``.
   * - 17
     - SDF and report precision. ``write_sdf`` with its default three decimals in ns turns an eight-stage chain of 0.261461 ns into 0.263000 ns on read-back (1.54 ps, over the 1 ps bound). Plain ``report_checks`` prints a load of 3.749 fF as 0.00, so a hand check from the printed values is 18% off.
     - medium
     - ``write_sdf -digits 6``, and ``report_checks -digits 6 -fields {slew cap input_pins}``, from which the hand check reads the slew and load of every stage.
     - ``tests/test_timing.py`` (``tests/cases/timing/chain.v`` reads back within 1 ps; the hand check of its paths passes, and fails with one stage 1.04% off, the path doubled or its edges swapped); the ``timing_sdf_round_trip`` and ``timing_hand_check`` rows of ``signoff run``.
   * - 18
     - Analytic fit. Every term of equations 7 and 8 of "Performance variations in digital CMOS circuit technologies due to temperature" (section II) is proportional to C_L/k, so with C_L and a scale on k fitted per edge the Jacobian has rank 2 of 3, and the fitted C_L depends only on its starting value.
     - low
     - One factor C_L/k(T0) is fitted per edge by least squares, and nothing else. The C_L that it implies at the device study's k is reported beside the reference load and the self-load from the kit's tables.
     - ``tests/test_analytic.py`` (the fit returns the factors of synthetic delays from starts of 1e-3, 1 and 1e4 ps V, and the least-squares factor of scattered ones); the stretch rows of the ``analytic`` bench in ``signoff run``.
   * - 19
     - Range against gate. The range rule let each axis use up to the whole bound on its own, while the gate adds both. At (1.25%, 10 C) o21ai_1 cell_fall passes the axes at 0.58 and 0.62 of the bound and misses the diagonal 1.215 V, 35 C at 1.05 (570.4 against 602.1 ps, B1 with A1&A2, 96.6 ps, 180 fF). At (2.5%, 10 C) nand2_2 cell_rise does the same at 1.34. The cell that set the range was the one the gate removed.
     - high
     - The range is the widest pair of rungs at which, for every cell and table, the errors of the two axis fits at the kit's even index points sum to at most the bound. A cell that misses at the smallest pair leaves first.
     - ``tests/test_kfit.py`` (two synthetic cells, one passing each axis alone and failing their sum, in both orders; 1.0 passes and 1.0 + 1e-9 fails); the gate at the diagonals (``k_gate_worst`` in the ``signoff run`` of ``signoff/iptherm-k.toml``).
   * - 20
     - Pending key of a ``_k`` miss. Under ``iptherm:liberty:CELL/CORNER/present`` the main signoff run fails with "nothing fails under the pending row", and the row does not cover the item of the iptherm-k run. Under ``iptherm-k:...`` signoff accepts it but ``iptherm.pending`` rejected it as not a key of this project. Including the locked ``iptherm.limits.toml`` in ``iptherm-k.toml`` fails nine corners as not present.
     - high
     - Misses are keyed ``iptherm-k:liberty:CELL/CORNER/present``. ``iptherm.pending`` reads both configurations, the k misses of ``build/kfactor`` and those of the committed k libraries in ``lib/k_misses.json``. ``iptherm-k.toml`` includes its own limits file with the three nominals.
     - ``tests/test_pending.py`` (one row of each name passes; a k miss under the other name, a k row with nothing missed and a row of an unknown name fail).
   * - 21
     - Nominals on the edge of the models. At slow_1p08V_125C the ladder has only 120, 115, 105 and 85 C, yet dT = 10 C would declare operating_conditions at 135 C and run the gate there, outside the models' range. fast_1p32V_m40C does the same at -50 C.
     - medium
     - At those nominals the temperature ladder, the range and its operating_conditions are one-sided, towards the inside. The gate refuses a library whose operating_conditions lie outside -40 to 125 C.
     - ``tests/test_kfactor.py`` (no offset below -40 C at fast_1p32V_m40C and none above 125 C at slow_1p08V_125C at any rung; two diagonals, both inside; conditions outside refused).
   * - 22
     - slow and fast k factors never judged. CI gated only the typ ``_k`` library, and signoff reads a ``_k`` library at its nominal tables only, so a probe library with k_temp_cell_rise = -0.5 per C and k_volt_cell_fall = 40 per V signed off.
     - medium
     - The gate runs in CI on all three committed ``_k`` libraries, with fresh direct runs at their diagonals. Only typ_1p20V_25C is fitted afresh, at its committed rungs. The fit uses 25 of the 49 kit points per offset.
     - The ``k_gate`` bench and its rows in the ``signoff run`` of ``signoff/iptherm-k.toml``.
   * - 23
     - Writer check blind to a transition swap. Near the range the rise and fall transition factors of nand2_2, buf_8, xnor2_1 and inv_1 differ by 0.015 to 0.095%, inside the 0.1% tolerance of the report_dcalc check.
     - medium
     - Every k is read back after writing and must equal the fit exactly. ``report_dcalc`` is checked at 0.9 V and 125 C, where rise and fall factors differ by 0.9 to 8.9%, against the fitted factors, because a value filed under the wrong name is read back under that name by OpenSTA and by our reader alike.
     - ``tests/test_klib.py`` (every k reads back; the three planted swaps of ``tests/faults/swap_k_*.patch`` each fail the check); ``iptherm kfactor`` runs both after writing.
   * - A
     - Leakage. signoff takes leakage as the power from every source, inputs included. For nand2_2 A&B at typ_1p20V_25C the supply alone gives 216.4 pW and all sources 316.1 pW (both from the operating points of ``tests/test_second_simulation.py``), so supply power misses the gate leakage fed by the inputs.
     - medium
     - Liberty leakage is the power from every source. Internal energy still subtracts the supply's own leakage, since it is the supply's energy.
     - The ``*_leakage`` rows of the power benches; ``tests/test_second_simulation.py``.
   * - B
     - Energy, leakage and capacitance could be 30% off and pass, since signoff compares them within a factor of 1.35 and refinement probed only the timing tables.
     - high
     - A bench per cell (``iptherm.powerbench``) compares capacitance, leakage and internal energy with separate direct runs on and off the grid, and [[spec]] rows hold each to 5%. Refinement probes rise_power and fall_power too. An edge's energy error is taken over the energy of the whole cycle, because fall energy can sit near zero.
     - The ``*_capacitance``, ``*_leakage``, ``*_energy_grid`` and ``*_energy_between`` rows of ``signoff run``.
   * - C
     - A factor of 2 in Cox doubles every extracted mobility, and the fit and the check temperatures still agree with each other. A factor of 2 in the mobility formula itself (W and L swapped, or Vds doubled) passes that Cox row too, because both of its mobilities share the current, the threshold and the formula.
     - medium
     - Two rows per type, on the L = 10 um device at 25 C. ``nmos_mobility_hand`` and ``pmos_mobility_hand`` hold the mobility to one with Cox from the PSP card within 30%: toxo in series with the inversion-layer centroid and the gate depletion, as PSP defines them (method notes). They stand at 3.7% and 9.3%, so the PMOS row has left ``signoff/pending``, and a doubled or halved Cox moves either past 45%. Against toxo alone they would stand at 21.6% and 43.4%, which ``reports/device.md`` keeps. ``nmos_mobility_op`` and ``pmos_mobility_op`` hold the mobility within 1% to one worked out from a fresh operating point at \|Vgs\| = \|Vt\| + 0.3 V and \|Vds\| = 50 mV in a deck of its own, so a factor of 2 (50% or 100%), W and L swapped (75%) or a wrong sign (200%) fails. They stand below 0.002%.
     - The four ``[[spec]]`` rows, with their figures from ``make device-report`` at commit 89ec5c1 and ``signoff sim signoff/iptherm.toml device``. ``tests/test_device.py`` applies Vds doubled, W and L swapped and the drain current taken with its sign to a copy of the package, and works one operating point and the card's terms out with every number. ``tests/test_device_models.py`` repeats the operating point on the kit and holds the card's Cox between the AC value and toxo's.
   * - D
     - An arc whose crossover check finds several sign changes claims no crossover, drops out of the 20 mV row, and the row passes without it.
     - medium
     - The crossover study must add a row for the number of cells whose crossover both methods confirm, equal to the number of cells, and list each cell without one by name as unmet.
     - Not built yet (``plan:part:crossover``, whose reason holds the rule).
   * - E
     - Capacitance, leakage and energy are compared by signoff only roughly, so a factor of 2 or a swapped edge in their definitions would pass.
     - medium
     - Each is compared at one point with a second simulation: capacitance with an integral of AC input capacitance over the swing, leakage with the power of every source at an operating point, and internal energy with a full input cycle in one transient.
     - ``tests/test_second_simulation.py``.
   * - F
     - Cost per table point. Refinement takes 720 to 1,060 transients per side state at about 0.3 CPU-s per table point, so the CI sample of seven cells at three corners needs about 45 CPU-minutes. The acceptance rule leaves the transient count fixed, and ngspice holds the OSDI devices at the maximum step throughout, so every transient costs in proportion to its step.
     - high
     - Half as many steps per output time constant (20), but at least six on the input ramp, a quiet start of ten steps, and a rerun with a finer step where the output edge holds fewer than 8 samples (row G). Output crossings are taken on a local cubic, input crossings stay linear. 96 transients share a deck. A first cut without the six-step limit on the ramp put a fast edge into 78 fF 0.56% short on sg13g2_nand2_2; the limit fixed it. The acceptance rule and margins are unchanged, and the offsets were measured again. Side by side with the old code, a table point costs 0.71 of its old CPU time (``reports/bench.md`` at commit 1fe1a3b), short of the half that was asked for, and ``plan:part:half_cost`` lists it.
     - ``python bench/step.py`` against a deck with a ten times finer step (method notes); ``tests/test_measure.py`` (cubic crossings); the old and new code side by side in ``reports/bench.md``.
   * - G
     - An internal stage sets the output edge. sg13g2_mux2_1 S falling with A0=1 and A1=0, at 2.5074 ns and 1 fF, typ_1p20V_25C: the step of a twentieth of a tenth of the ramp (20.9 ps) left the 24 ps output edge under one step, and the slew came out 28.03 ps against 23.81 ps (211% of the 2 ps bound). Over the bound at 10 of the 12 corners.
     - high
     - A point whose output holds fewer than 8 samples between its slew thresholds runs again with a step of an eighth of that edge, at most twice.
     - ``tests/test_step_cut.py``; ``python bench/step.py`` on every arc and side state at typ_1p20V_25C and fast_1p65V_m40C (method notes).
   * - H
     - The same cause where the 5% bound governs, fast_1p65V_m40C at 2.5074 ns and 1 fF: xnor2_1 A (B=1) 3.95% and mux2_1 A0 3.43% off, which refinement judges against itself and cannot see.
     - high
     - The rerun of row G. The deck offset against signoff was measured again with mux2_1 and xnor2_1 in the libraries.
     - As row G; ``bench/offset.py`` (method notes).
   * - I
     - Energy where the step sat at a 40 ps cap: sg13g2_buf_8, fast_1p65V_m40C, 0.174 ns, 2.4 pF, input rising, 1.12% of the cycle off, more than the 1% energy offset.
     - medium
     - The cap is 20 ps again, as before the change (0.31% there).
     - ``python bench/step.py``, energy column.
   * - J
     - ``bench/step.py`` sampled only the first arc of three cells at one corner, so the method notes understated the error.
     - medium
     - It now runs every arc and side state of the seven cells at typ_1p20V_25C and fast_1p65V_m40C, at the two slowest slews with the two lightest loads and at the first and fourth slews with the lightest and heaviest loads, with probes and reruns as characterised.
     - The table in the method notes.
   * - K
     - Midpoints spend the cap. In the release at commit 1a28d74, with the offsets of all twelve corners, the midpoint rule filled the slew axis of sg13g2_inv_1 in round 1 on mildly failing intervals, so the slowest interval never got its second level, and the only arc of inv_1 was left out at typ_0p90V_m40C, typ_0p90V_125C and slow_1p08V_m40C (cell_rise 4.6 to 5.5% off at 1.574 ns, 3.8 fF). Twelve arcs were left out in all.
     - high
     - An interval is halved again while its worst probe ratio over the square of its number of parts exceeds 1, the worst expected interval first, as long as the axis has room. A ratio up to 4 still gives the midpoint alone. In the release at commit 8f9fb6f inv_1 passes at every corner and seven arcs are left out (``signoff/pending``).
     - ``tests/test_nldm.py`` (halvings by ratio, short room in both orders); ``tests/test_refine.py`` (a mild bend adds the midpoint, a sharp one the midpoint and quarters).
   * - L
     - The halving rule bets on errors falling with the square of the spacing and ranks intervals by the margin ratio, which each table kind turns into a different acceptance. On a synthetic arc with four fast intervals bowed to a margin ratio of 3 and a kink inside [1.263, 2.5074] ns, it spends the room on the kink, and the arc is left out at an acceptance ratio of 1.295 where midpoints alone give 0.324. A replay of the 192 released arcs of lib/ at commit 8f9fb6f on their own tables, by a one-off script that is not committed, found no such arc.
     - medium
     - Fixed by the rounds past the cap (row N). The normal rounds still leave the two bowed intervals at an acceptance ratio of 1.295, and the first round past the cap halves exactly those two, so the arc passes.
     - ``tests/test_refine.py`` (``test_kink_does_not_starve_the_other_intervals``, a listed miss until this fix).
   * - M
     - A halving line was computed as low + (high - low) / 2, which differs in the last bit from the probe 0.5 (low + high) that it replaces (0.057600000000000005 against 0.0576), so that column was measured again. Values are unaffected.
     - low
     - Lines are built from repeated 0.5 (a + b), as the probes are.
     - ``tests/test_nldm.py`` (an added midpoint equals the probe exactly).
   * - N
     - An arc left out while its cell stays. lib/ at commit 8f9fb6f held seven arcs left out at the cap of twelve values (nand2_2 A at four corners, o21ai_1 A2 at two, xnor2_1 B at fast_1p32V_125C), all where the input is slowest and the load smallest. Yosys still maps onto such a pin, and OpenSTA then drops every path through it without a warning: a small adder mapped on those libraries reported "No paths found" from b[0] to carry_out at typ_1p50V_25C and fast_1p32V_125C. With several libraries in one session the first one read sets the arcs of every corner. In the same review's run inv_1 A at sf, 1.10 V, 25 C missed the same way (cell_rise 6.4% off at 2.507 ns and 2.4 fF).
     - high
     - An arc that would be left out after the normal rounds goes past the cap: up to three more rounds of its own and twenty values per axis, where only the probes that miss the acceptance split their intervals. An arc that misses even then takes its whole cell out of that corner's library. The cell stands in ``signoff/pending`` as ``iptherm:liberty:CELL/CORNER/present`` with its measured error, the library's ``comment`` names it, the Liberty writer refuses a cell with an arc left out, and the power bench fails on a library cell that lacks one. In the releases at commits fb98835 and f088424 the seven arcs above went past the cap, each by one round and one value, and no cell was left out. They ran 736 more transients, 0.21% of the release.
     - ``tests/test_left_out.py`` (the whole cell goes, the row and the comment); ``tests/test_powerbench.py`` (an input without its arc fails the bench); ``tests/test_refine.py`` (past the cap, in both limits); ``tests/test_past_cap_cases.py`` (nand2_2 A at fast_1p32V_125C and inv_1 A at sf, 1.10 V, 25 C run in ngspice and ship); ``tests/test_release_arcs.py`` (every input of every committed library has its arc); the cost in ``reports/bench.md``, section "Past the cap".
   * - O
     - The kit header's ``default_*`` attributes (finding 16 of the second round of the design review). Copied whole, ``default_wire_load`` "1k" and ``default_wire_load_selection`` "4_metls_routing" name groups that our libraries do not have, and OpenSTA warns (1142, 1143) on every library, which signoff liberty fails. Left out altogether, a tool that reads ``default_max_fanout`` or ``default_input_pin_cap`` finds nothing.
     - medium
     - The header carries the kit's other ``default_*`` attributes, read as the units are, and leaves out the wire-load ones, which are kit data and have no groups here. ``default_operating_conditions`` names our own corner. The reader fails on an unknown ``default_*`` attribute, so a new one in a later kit cannot slip through.
     - ``tests/test_header.py`` (defaults read and written, wire-load ones skipped, garbled values fail); signoff liberty on all twelve libraries in the ``signoff run`` of ``.ci/run``.
   * - P
     - Stale cell. sg13g2_inv_1 was run at a new corner into a build folder, then again into the same folder from a kit copy whose Verilog model of inv_1 reads ``buf`` for ``not``. The second run listed inv_1 as left out and exited 3, yet its library held inv_1 from the first run, and its comment read "cells sg13g2_inv_1; left out: sg13g2_inv_1".
     - high
     - A cell that fails in the cell analysis loses its earlier result, as one that fails later already did, and the command merges no cell that the run lists as failed. Each result carries a digest of the kit files (models, netlist, ``.spiceinit``, OSDI files, Verilog, primitives, LEF, reference Liberty and the ngspice version). An earlier result of another digest is run again and never merged. A run that leaves no cell removes the corner's earlier library.
     - ``tests/test_stale_results.py`` (the case above end to end, on a kit copy of hard links under the test's folder); ``tests/test_cli.py`` (an earlier result of another process, supply, temperature or digest runs again; a failed cell never reaches the library).
   * - Q
     - Merged supply. Corner names rounded the supply to 10 mV, so ``--vdd 1.651`` used the results folder of ``--vdd 1.65``. Its library (nom_voltage 1.651, flagged as above the kit's supplies) held an inv_1 made at 1.65 V, whose result was not flagged.
     - high
     - A corner is named with as many digits as its supply and temperature need (typ_1p651V_25C), and the Liberty writer refuses a result whose process, supply or temperature differ from the library's.
     - ``tests/test_stale_results.py`` (1.65 V and 1.651 V into one build folder, end to end); ``tests/test_cli.py`` (corner names); ``tests/test_header.py`` (a result of another corner is refused).
   * - R
     - The library was written with ``Path.write_text``, while results and cache entries go through a temporary file, so a run killed while writing could leave half a library.
     - medium
     - The library goes through the same atomic write.
     - ``tests/test_header.py`` (a write stopped before its rename leaves the earlier library and no temporary file).
   * - S
     - ngspice aborted the last step of a transient at its stop time ("Timestep too small", a step of 2.5e-23 s) for sg13g2_a22oi_1 A1 falling at 0.61 V, -40 C and 39 fF in the first crossover sweep, and the deck failed although its raw file reached the stop within 4e-22 s. The same stop time fails every time, and 1,200 random stop times near it never did.
     - medium
     - A log whose only errors are such lines is accepted where every raw file of the deck reaches its own ``tran`` stop to one part in 1e9. Any other error still fails.
     - ``tests/test_end_of_window.py`` (that point runs and is measured; a raw file short of its stop fails; the limit on both sides).
   * - T
     - SDF round trip through binate pins. OpenSTA's ``write_sdf`` writes one IOPATH per timing group and output edge, without an input edge, with the delay of one of the two input edges, and ``read_sdf`` puts that delay on both. Our non_unate default group of xnor2_1 A and B and of mux2_1 S holds the maximum over the states, so it sets every path through those pins. On ``lib/`` at commit ca6a33a, reading back its own SDF moved the worst path of ``designs/select.v`` by 1.1 to 5.2 ps at the twelve corners, and single input to output pairs of the adder by up to 42 ps (typ_0p90V_m40C). The kit's libraries move the same select netlist by 13 to 52 ps at their six corners.
     - high
     - A binate pin gets its unate ``when`` groups and no default group. The other pins keep their default group after the ``when`` groups, because ``write_sdf`` lists a pin's groups in reverse order and an IOPATH without COND sets every group of its pin on ``read_sdf``. Copies of ``lib/`` without the non_unate groups read back within 0.003 ps at every pair. ``lib/`` must be released again with this writer.
     - ``tests/test_header.py`` (a binate pin has no default group, a unate pin keeps it last); ``tests/test_timing.py`` (``chain.v`` through xnor2_1 A and mux2_1 S reads back); ``tests/test_powerbench.py`` (direct-run windows from the ``when`` groups of a binate pin); the ``timing_sdf_round_trip`` row of ``signoff run``.
   * - U
     - Silent derating by 1. OpenSTA 3.1.0 looks up a cell's ``scaling_factors`` group when it reads the cell's attribute, so a group written after the cell gives warning 1230 and that cell is derated by exactly 1. A cell with no ``scaling_factors`` attribute is derated by 1 without any warning.
     - medium
     - The writer places every group at library level before the first cell, and a ``_k`` library holds no cell without k factors. The read-back fails a cell that names a missing or later group.
     - ``tests/test_klib.py`` (the groups stand before the cells; a cell naming no group and a missing group fail; the library reads clean in OpenSTA).
   * - V
     - Rows over all corners in ``bench/run.py``. The results of one cell at several corners share a key, so a combined run kept only the last corner's table points, and its "all" row gave the CPU time of three corners over the points of one. The 0.814 and 0.575 CPU s per table point of the report at commit 1fe1a3b were sums of the corners' own figures, not figures per point. Their ratio, 0.71, stood.
     - low
     - A run carries its table points, and a combined run sums them.
     - ``tests/test_bench.py`` (one cell at two corners of unequal grids, in both orders).
   * - W
     - The window defines the energy. In the lever bench at commit a66e989 a window four times as long moved the internal energy by up to 2.9% of the cycle (sg13g2_a22oi_1 at typ_0p90V_125C), while delay and slew did not move. The energy offset of 1.0% that the energy margin subtracts was taken at one grid point of two cells against the power bench's longer window, so it need not bound every point.
     - medium
     - None yet. The power benches judge every cell at one grid point and three points between grid points, and pass within the specification's 5% at every built corner. A longer window would raise the cost of every transient by up to the same factor, so the energy's window is to be settled with the measurement of its offset over the whole grid.
     - The "Levers" section of ``reports/bench.md``; the power benches in ``signoff run``.
   * - X
     - The k gate skipped the library's first and last intervals, where nand2_2 missed by 1.10 of the bound at f38bda5. fast_1p32V_m40C_k failed Yosys mapping.
     - medium
     - Gate on the library's grid cells, range budgets table error.
     - ``tests/test_kfactor.py``, ``tests/test_kfit.py``, ``k_gate_worst``, ``timing_libraries_clean``.
