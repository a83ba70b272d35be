Design review
=============

Before design work, readers who had no part in the plan and who had only the specification and the
plan worked concrete cases through it. Each finding below is a case that breaks the plan as first
written, with the fix and the test or run that now covers it. Where the part is not built yet, the cell names the
part and the row of ``signoff/pending`` that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 7 25 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - OpenSTA 3.1.0 stops ``prima`` and ``ccs_ceff`` with "VDD not defined in library" on the kit's
       voltage_map, which names VPWR and VGND only, so every CCS comparison would fail to run.
     - high
     - The writer adds ``voltage_map("VDD", nominal)``.
     - ``obwire check prima`` times every arc of both written libraries in ``prima`` and
       ``ccs_ceff`` and fails on any error or warning in the OpenSTA log.
   * - DR-2
     - A wire read with ``read_spef -path`` annotates nothing and says nothing, so the driver keeps
       its bare delay.
     - high
     - Flat SPEF naming the testbench pins as ``*I`` connections; an STA run fails unless every net
       is annotated.
     - ``obwire check spef`` runs OpenSTA on each of the 12 written SPEF files behind the written
       buf_8 into inv_1 A, the plan's receiver. A run fails on any error or warning, on a driver that
       ``report_parasitic_annotation -report_unannotated`` lists, and on a driver delay that the SPEF
       does not move. ``tests/test_wire_sta.py`` fails a SPEF whose driver pin is not in the
       testbench, and a made-up log of a silent read. OpenSTA 3.1.0 warned or stopped on
       ``read_spef -path`` here, so the silent read was not reproduced. The testbench also reads
       the driver's own library last and fails unless OpenSTA times the driver from it, because a
       cell held by two libraries is linked from the first and timed from the last.
   * - DR-3
     - ebufn_2's Z capacitance is both inside the netlist and added by OpenSTA, about 24 ps late on
       the 100 um wire.
     - high
     - Table loads include Z and the deck capacitor is the load less Z.
     - Not built (``release1:build:tristate``).
   * - DR-4
     - ebufn_2's enable and disable arcs cannot be measured: a floating Z never crosses 50 percent and
       a disabled Z never moves.
     - high
     - Enable runs precharge Z; disable runs hold Z at mid-rail (changed by DR-14).
     - Not built (``release1:build:tristate``).
   * - DR-5
     - C1 and C2 are swapped on falling inputs when C1 is defined from the lower slew threshold.
     - high
     - C1 runs from the first threshold the edge crosses to the delay threshold.
     - ``tests/test_receivers.py`` reduces a committed falling edge whose hand integral gives 6 fF
       from 80 to 50 percent and 4.08 fF from 50 to 20 percent, so a swap of the windows fails it.
       ``obwire check receivers`` drives nor3_1 A falling through a series resistor, and the planted
       ``c1_c2_swapped`` fault in ``signoff/obwire.toml`` swaps the written tables.
   * - DR-6
     - On the longest, widest wire the load and nor3_1's 5 ns edge leave the axes, and OpenSTA falls
       back to NLDM without a message.
     - high
     - Axes extend past the largest load (0.19 pF) and slew (5 ns); an STA comparison outside the
       axes fails.
     - ``tests/test_vector.py`` (``within_axes`` just past the last load and slew fails, just inside
       passes) and the axis guard of ``obwire check prima``, tested in
       ``tests/test_check_prima.py``. ``obwire check sta`` applies the same guard to the net load
       OpenSTA reports on every wire, tested just outside both axes in ``tests/test_check_sta.py``.
   * - DR-7
     - A 0.5 percent bound on the crossing time cannot hold where the delay is near zero.
     - high
     - The bound is 0.5 percent of the 20 to 80 percent transition or 0.1 ps; a vector may grow to
       100 points.
     - ``tests/test_vector.py``: the committed nor3_1 vector with a 0.28 ps delay compresses within
       its bounds.
   * - DR-8
     - Wire energy is never checked behind a real driver, and nor3_1's edge on the longest wire lies
       past the sweep.
     - medium
     - The ramp sweep reaches 1000 time constants and the STA runs integrate i^2 R behind each
       driver.
     - ``obwire check energy`` drives each of the 12 wires with an ideal ramp at 11 rise times
       from 0.01 to 1000 equivalent time constants and holds the modal energy to the ngspice
       integral of i^2 R within 3 percent or 1 fJ. The rows behind the real drivers wait for the
       STA check (``release1:proof:driver_energy``).
   * - DR-9
     - Per-cell files with the kit's library name make OpenSTA warn when two are read together.
     - medium
     - Each file has its own library name, such as ``obwire_tt_025C_1v80__nor3_1``.
     - ``signoff run``'s liberty check, which reads every written file of the corner in one
       OpenSTA session.
   * - DR-10
     - The sign-off stage overran its budget: faults run twice, the arcs fault on one core, and raw
       files pass the 3 GB copy limit.
     - medium
     - Reduced tables stored, raw files deleted once reduced, the nor3_1 fault narrowed to its items.
     - The CI time and core count in ``reports/core.md``.
   * - DR-11
     - Five minutes of STA covers too few slews and wires, and one session per cell loads one core.
     - medium
     - A fixed CI sample and sessions split by arc group.
     - ``obwire check sta``: one ngspice session and one OpenSTA run per cell, arc and wire, on up to 4
       workers; ``--all`` runs the sweep. The CI sample is 128 rows, and its run at 00a7c78 (with the local changes that became 7b61396) took
       12 min 22 s on 4 workers, most of it in the proofs of prima misses, so it runs outside CI
       until its rows pass (``release1:proof:sta``).
   * - DR-12
     - The far end of one driver on one wire was held to the 10 percent path bound.
     - medium
     - 5 percent or 2 ps at the driver pin and far end; 10 percent only for whole paths.
     - ``obwire check sta``, with cases just past 5 percent and 2 ps on each gated figure in
       ``tests/test_check_sta.py``. It runs outside CI while rows miss (``release1:proof:sta``).
   * - DR-13
     - At ebufn_2's first load point the deck capacitor carries 0.9 fC, which OpenSTA integrates into
       3.254 fF and reaches 0.28 V.
     - high
     - The written current adds Z's capacitance times the slope of Z; C_load is the table's load
       value in the power subtraction and the charge check.
     - ``obwire check ccs`` reads C_load as the table's load value; ebufn_2 is not built
       (``release1:build:tristate``).
   * - DR-14
     - A disable delay behind a pull resistor moves by 25 ps or more when the resistor doubles, so
       its only check cannot hold.
     - high
     - Z held at mid-rail by a source; delay to 10 percent of the enabled current; a second deck
       with ``.measure``.
     - Not built (``release1:build:tristate``).
   * - DR-15
     - ebufn_2's points between 3.25 and 12 fF are compared with nothing.
     - high
     - ``obwire check tristate`` with a plain capacitor of the load less Z.
     - Not built (``release1:build:tristate``).
   * - DR-16
     - The pi model's far node crosses 50 percent after 0.28 RC where the far end takes 0.38 RC.
     - medium
     - Playback compared at the driver pin; far end from that pin's waveform into the full network.
     - ``obwire check pi`` plays the pi back behind the kit's buf_8 and nor3_1 on all 12 wires at
       0.01 and 1.5 ns, both edges, and compares pin delay and slew with the full network, and far
       end delay and slew of the pin waveform played into the full network. Two buf_8 rows miss on
       pin slew and stand on ``signoff/pending``; the check fails when its misses and the list
       differ. The planted fault ``far_end_c_dropped`` fails its moments part.
   * - DR-17
     - The 10 percent disable point differs from the kit's tables by a median of 36 percent.
     - high
     - Median from ``signoff``'s reference CSV held to 25 percent, or a measured class bound of at
       most 50 percent.
     - Not built (``release1:build:tristate``).
   * - DR-18
     - With Z held at 0.9 V the held source draws about 190 fJ for every nanosecond of window.
     - medium
     - Disable power from a separate run with Z on the deck capacitor.
     - Not built (``release1:build:tristate``).
   * - DR-19
     - The settle rule fails every disable run, so ebufn_2 is never written.
     - high
     - A disable run passes once the current stays below 10 percent.
     - Not built (``release1:build:tristate``).
   * - DR-20
     - ``signoff``'s whole-load deck differs from ours by 31 percent at 3.25 fF, so refinement from
       its errors never ends.
     - medium
     - ebufn_2's grid is refined from ``obwire check tristate``.
     - Not built (``release1:build:tristate``).
   * - DR-21
     - The plan subtracted C_load VDD^2 on the rising edge only, unlike the kit's half on both.
     - medium
     - Half of C_load VDD^2 on both edges.
     - ``tests/test_power.py`` checks the subtraction on a rising and a falling output against a hand
       calculation (25.2 fJ and -10.8 fJ at 10 fF) and that a rise and a fall together take the whole
       C_load VDD^2 once. ``signoff``'s energy rows compare each output's rise plus fall energy with
       ngspice within a factor of 1.35.
   * - DR-22
     - The driver-pin slew on a resistive wire is 6 to 15 percent low in every calculator.
     - high
     - Driver-pin slew reported and listed; far-end arrival and slew gated.
     - ``obwire check sta`` prints its misses as ``sta_pin_slew:`` rows and holds them to
       ``signoff/pending``. While the check runs outside CI they are counted in the
       ``release1:proof:sta`` row instead (buf_8 on 2 keys in the run of 00a7c78).
   * - DR-23
     - prima's effective load jumped between steps on the 100 and 500 um lines.
     - high
     - The STA check fails non-monotonic waveforms; a replay decides between our vectors and
       OpenSTA.
     - ``obwire check sta`` reads prima's trace and fails a step of more than 0.1 mV against the edge
       before the far node's last threshold, or a far node that misses a threshold. A row is held
       against OpenSTA only when the replay of the transistor current through prima's printed
       network at its step meets ngspice and prima meets it on a copy with its leak, first step and
       step neutralised (``doc/opensta.rst``), tested in ``tests/test_prima_proof.py``. On the CI
       sample in the run of 00a7c78, 31 rows failed a trace guard, and the buf_8 rows at 12.95 ns still move up
       to 28 mV against the edge on the neutral copies.
   * - DR-24
     - Several ports on one net crash Magic's extresist, and an edge label loses the last segment.
     - high
     - Only drv is a port; labels on the centre line, far 0.005 um inside the end.
     - ``obwire wires`` fails a wire whose ``.res.ext`` segment count, node names or node
       positions differ from the drawing, and ``obwire check extraction`` holds all 12 to the tech
       LEF. ``tests/test_extract.py`` draws far on the metal's edge and fails on 9 segment
       resistors against 10 drawn, and fails a second port, a moved far node, a dropped segment, a
       garbled or empty ``.res.ext`` and a missing ``.ext``. The planted fault
       ``extraction_segment_dropped`` drops a segment in the reader.
   * - DR-25
     - The replay cannot tell our falling vectors from prima's handling of a fall, and the mirror test
       showed that prima treats both edges alike.
     - high
     - The mirror test decides a falling miss; a tool row needs a test that isolates what prima
       misreads.
     - What prima misread was not a feature of the falling vectors but its own step: buf_8's falling
       drive resistance (529 ohm against 1313 ohm rising) sets a step 2.5 times shorter, and the same
       library with only the largest-load entry of the fall transition table scaled to the rising
       resistance read 478.8 ps and 51.8 ps against ngspice 481.3 and 52.3 ps (``doc/opensta.rst``).
       The 12 nor3_1 falls that read 5 to 9 percent late were ours: compression lost the foot that
       prima reads in the voltage domain, now held to the crossing bound (``tests/test_vector.py``).
       ``tests/test_prima_proof.py`` holds the mirror test on the committed sample, with three cases
       that the 1e-6 S leak makes edge-asymmetric listed as strict expected failures.
   * - DR-26
     - Every side state simulated on every refined point raises the simulated tables from 48 to 74 and
       puts fa_1 alone at 63 to 79 CPU-minutes, past a 60-minute CI on 2 cores.
     - high
     - Every side state is simulated on the starting grid, the shipped grid with its extended axes.
       Only the states that have the largest delay or slew of their output edge, or the largest delay
       of their input edge, at one of its points or more are carried into refinement. Each table then takes each figure
       at its largest over the carried states, so it stays continuous where two states cross, and
       refinement splits the kink like any other bend. An arc with one state for each edge takes its
       whole starting grid at once. CI characterises the cells marked ``ci`` in the cell table.
     - ``tests/test_side_states.py``: the slowest state kept with the two states given in both orders,
       each table taking its own largest figure with the current of the widest state moved to the
       largest delay (both orders), a state carried for its slew alone, a state slower only on the
       extended axes carried, every state simulated on the starting grid, a kink between two straight
       states split by refinement, and an input that sensitises no output failing by name. A made-up
       cell name fails before any simulation in ``tests/test_cli_guards.py``. ``obwire --jobs 3 lib
       --cells a21oi_2`` at 95ce507 carried 2 of B1's 6 states (A1=1 A2=0) in 5264 points and 4.2
       CPU-minutes, against 8880 points and 6.9 CPU-minutes with every state everywhere, with equal
       tables. ``bench/centres.py`` on the tables of ``obwire --jobs 7 run`` at 06ea5c1 with this
       rule ran every sensitising state at the centre of every grid cell of mux2_1's three arcs, and
       no table missed (``reports/core.md``). A state that is the largest only between starting points
       is not carried (R3-1), and the pin capacitance is taken over the carried states alone.
   * - DR-27
     - The arc deck's input ramp had corners at its ends only, so a 10 ps input left one time point
       in each C1 and C2 window and buf_8's C2 came out 8 percent high.
     - high
     - The ramp has corners at both slew thresholds, the delay threshold and 15 even steps in each
       window (31 corners from the first threshold to the second). A window that holds fewer than 8
       simulated points fails its cell.
     - ``tests/test_receivers.py`` checks the corners and steps, fails a window of too few samples,
       and runs buf_8 A rising at 10 ps with four times the corners, which moves C1 and C2 by under
       0.1 percent. ``obwire check receivers`` compares the written figures with the pin.
   * - DR-29
     - The paper gives no spread of element values, and eq. 14's largest error grows with the spread
       (+9.3 percent on uniform ladders, +84 percent at two decades), so one population of ladders
       over two decades gave "does not hold" for every claim. The statistics first planned for each
       spread (largest error, 99th percentile, share past the claim) cannot test the two 8 percent
       average claims.
     - medium
     - The claims are reported against the spread, on uniform ladders and on R and C log-uniform over
       0.25 to 3 decades. Each spread gets its largest error, 99th percentile and share of ladders
       past the 25 and 15 percent claims, and its largest mean error over rise time for the average
       claims. The report names the statistic that decides where each claim stops holding and says
       where a claim fails on uniform ladders already.
     - ``reports/energy.md``, in which eq. 14's 25 percent claim holds up to 0.75 decade by the
       largest error and up to 1 decade by the 99th percentile, and eq. 15's typical 8 percent fails
       on uniform ladders already (8.71 percent). ``tests/test_histograms.py`` covers the spread
       generator, the nearest-rank percentile, the share past a limit and a two-section ladder
       whose modes are written in closed form. ``tests/test_check_energy.py`` holds each claim just inside and just past its
       limit, the wording of the report and the committed report. The plan puts eq. 15's largest mean
       error at 8.0 to 9.0 percent at every spread; the report finds that up to 2 decades only, with
       9.85 percent at 2.5 decades and 11.37 percent at 3.
   * - Draw
     - A random draw of 360 off-grid points (seed 20261223) found buf_8 A to X rising at 9.139 ns and
       0.1939 pF 2.58 ps fast, because the refinement probes, each held only to its own bound, missed
       a delay passing through zero between them.
     - medium
     - Between probes the error is interpolated and held to each point's own bound, and at a sign
       change to the 0.8 ps floor (+12 percent points).
     - ``obwire check unseen`` simulates the point afresh in CI (-0.63 ps at 5c9336e), and
       ``tests/test_refine.py`` holds the floor between probes and at a sign change.


Review of the STA check and the voltage-domain compression
----------------------------------------------------------

One reader who had no part in the work read the specification, the plan and a description of the
changes (compression held in the voltage domain, the refinement between probes, the unseen points,
the STA check and its proof of prima misses), and ran ngspice and OpenSTA on a buf_8 library of its
own built on the shipped grid.

.. list-table::
   :header-rows: 1
   :widths: 6 40 7 25 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Vectors with samples of the wrong sign were left to the time-domain bounds, and a 19-point
       nor3_1 vector (7.05 ns, 5 fF) read 107 to 144 ps late in the voltage domain.
     - high
     - Every vector the characteriser writes must hold the edge's sign up to its last threshold and
       meet the voltage-domain bound; a settled tail of zero current after it is allowed.
     - ``tests/test_vector.py`` (a vector with its lobe fails, a zero tail after 80 percent passes),
       and ``obwire lib`` at 00a7c78.
   * - R2-2
     - On a geometric axis the most curved interval is always the last, so the two CI slews would be
       one, and nothing below about 1 ns runs in CI.
     - medium
     - The most curved interval is taken from the intervals other than the last (1.29 ns for nor3_1
       and 2.18 ns for buf_8). Slews below 1 ns run only in ``--all``.
     - ``tests/test_check_sta.py`` (unequal curvatures in both orders). Open for CI below 1 ns.
   * - R2-3
     - The replay's verdict depends on its start and on the receiver: the network holds the
       receiver's pin capacitance while the current was drawn by the real nor3_1 input (+6.3 percent
       on a rising row).
     - high
     - The replay leaves out prima's 1e-6 S and starts at prima's first step. Every row has a
       second ngspice run with the receiver as a capacitor of its written rise or fall capacitance.
       Where that run differs from the real receiver by more than the bound, the replay marches its
       current and must meet it. The gate stays on the real receiver.
     - ``tests/test_check_sta.py`` (the capacitance by far-end edge in both orders, a pin without
       one, the share's sign), ``tests/test_prima_proof.py`` (the replay's run on each side of the
       bound), and ``obwire check sta`` at 30eddb6. The rows that still fail stand on
       ``release1:proof:sta``.
   * - R2-4
     - The 0.1 mV limit fails rows that prima gets right, on moves after the far node's last
       threshold (buf_8 on 2000 um at 0.63 ns).
     - medium
     - Moves are held only up to the far node's last threshold crossing; the limit stays 0.1 mV.
     - ``tests/test_check_sta.py`` (a move after the last crossing passes, one before it fails).
   * - R2-5
     - The trace prints the step as 0.000 ns, so the step cannot be read from it.
     - low
     - The step is taken from the library and must agree within 2 percent with the span of the
       trace's step times over their count.
     - ``tests/test_prima_proof.py`` (too few steps fail).

Review of the core's changes
----------------------------

Four changes to the plan came with the characterisation core: sessions set each point with ``alter``
instead of ``alterparam`` and ``reset``, decks include only the MOSFET part of the combined library,
refinement probes every other point of the other axis, and the lumped-load check in OpenSTA gates
NLDM while prima's slow-slew misses stand on the pending list. One reader who had no part in the
work read the specification, the plan and a description of these changes, and ran ngspice and
OpenSTA on cases of its own. It found the mechanism of the first three sound (the reduced model file
gave the full library's nor3_1 delays at tt, ss and ff, and no interval of nor3_1 A to Y or fa_1 A to
SUM needed a split only at a skipped row).

.. list-table::
   :header-rows: 1
   :widths: 6 40 7 25 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - Every ``reference_time`` moved by 100 ps at slews of 1 ns and over passes every gate: the charge
       is unchanged, ``ccs_ceff`` reads NLDM on a lumped load and on a light RC load, and prima's rows
       there stand on the pending list.
     - high
     - ``obwire check ccs`` also integrates each vector into its load and holds its delay and slew to
       the written NLDM entry of the same point, 5 percent or 2 ps. The lumped check is described as
       NLDM only.
     - ``obwire check ccs`` and the planted ``reference_time`` shift in ``signoff/obwire.toml``.
   * - R-2
     - The measured 5.7 CPU-minutes covers 4 of about 39 tables. At about 295 points a table the eight
       cells need about 100 CPU-minutes, fa_1 about 70, against 12 minutes on 2 cores.
     - high
     - Measure the eight cells on 2 cores before they land, and shrink the CI sample or the side
       states where the budget needs it.
     - Open: ``release1:budget:eight_cells``.
   * - R-3
     - A refused ``alter`` prints an error, leaves the last point's value in place and exits 0, so the
       next point runs at the wrong slew with a complete raw file.
     - medium
     - Any error line in the log fails the session, and each point's input slew is measured against
       the table's within 0.1 percent.
     - ``tests/test_session.py`` (a misspelt ``alter`` fails the session) and the input slew check in
       the characteriser.
   * - R-4
     - The benchmark and the budget text still describe the ``alterparam`` loop, and the departure
       from the specification's wording was not written down.
     - low
     - The benchmark measures ``alter``, ``alterparam`` with ``reset`` and one process per point; the
       README records the departure.
     - ``bench/sessions.py`` and ``reports/core.md``.
   * - R-5
     - The model file was compared only at a tt operating point, so an ss file built from tt's
       parameters would pass while nor3_1 reads 607 ps instead of 749 ps.
     - low
     - A nor3_1 edge per corner against the whole library.
     - ``tests/test_kit.py`` at tt, ss and ff, within 1e-6 on delay and input charge.
   * - R-6
     - A one-capacitor SPEF whose capacitor sits on a node with no resistor to the driver pin makes
       ``dmp_ceff_elmore`` and ``ccs_ceff`` time no load (403 ps against 637 ps) and ``ccs_ceff``
       crash in ``report_dcalc``.
     - medium
     - The STA check fails a net that ``report_parasitic_annotation`` calls partially unannotated.
     - ``obwire check sta`` through the wire testbench's judge, tested on a partially annotated log
       in ``tests/test_check_sta.py``.
   * - R-7
     - Found by the delay part of ``obwire check ccs`` (R-1): on a 0.8 ns edge, 0.5 percent of the
       transition lets compression move a near-zero delay by 4 ps, and six nor3_1 vectors read 2.0 to
       2.6 ps away from their table.
     - high
     - The crossing bound of compression is capped at 2.5 percent of the delay or 1 ps, and a crossing
       that misses is mended by splitting the kept interval ahead of it with the largest signed error.
     - ``obwire check ccs`` (worst -1.82 ps) and ``tests/test_vector.py``.

Probe of the wire checks
------------------------

After the wires, the reduction and the energy method landed, one tester who had no part in them
planted about 25 faults in a copy of the tree (one-line edits of units, nodes, bounds and tool
paths) and ran the extraction, SPEF, energy and pi checks on each. Most failed the right check with
a clear message. The holes below were found, and each now has a fix and a test.

.. list-table::
   :header-rows: 1
   :widths: 6 40 7 25 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P-1
     - After ``obwire wires`` failed, the extraction and SPEF checks passed on the SPEF files of the
       last good run.
     - high
     - ``obwire wires`` removes each wire's SPEF before it extracts the wire.
     - The planted fault ``extraction_segment_dropped`` with ``make check-extraction``.
   * - P-2
     - Net capacitance moved half a segment downstream passed every check, because extraction
       compared totals only (far-end Elmore +10 percent on the 500 um wire).
     - high
     - The extraction check holds each segment's R to its own length and each node's C to its share
       of the net C, under the same 1 and 2 percent bounds.
     - ``tests/test_check_extraction.py`` (moved capacitance, a segment and a node just past their
       bounds, a network without positions).
   * - P-3
     - A SPEF without its node map made the energy check fail to write its deck.
     - low
     - Deck nodes are named by position.
     - ``tests/test_check_energy.py``.
   * - P-4
     - A tree under a folder named ``error_tree`` failed the SPEF check, because the testbench's own
       library path lines were searched for complaints.
     - low
     - The HOLDS and LINKED lines are left out of the search.
     - ``tests/test_wire_sta.py``.
   * - P-5
     - The 1 fJ floor decides 84 of the 132 energy rows, so a modal error of 50 percent at slow
       ramps passed on 24 rows.
     - medium
     - None within the specification's bound. The report states how many rows the floor decides and
       their largest relative error (0.014 percent in the run it names).
     - ``reports/energy.md``.
   * - P-6
     - Reports could disagree with the console verdict (a missing SPEF gave PASS in the extraction
       report), and a failed pi run left the last report in place.
     - medium
     - Every report ends with the verdict the check prints, and a run removes its old report first.
     - ``tests/test_wires_cli.py``.
   * - P-7
     - A listed pi miss could grow worse unseen, because the list was matched by key only.
     - medium
     - A listed miss must carry the figures measured now.
     - ``tests/test_check_pi.py``. ``obwire check prima`` holds its rows to the same rule.
   * - P-8
     - A NaN reference passed the pi bound.
     - low
     - Both figures must be finite.
     - ``tests/test_check_pi.py``.

Review of the side-state rule
-----------------------------

Each point of an arc with several side states first took the state slowest by delay with its own slew,
and on mux2_1 A1 to X the written slew jumped between the grid loads 5.68 and 6.41 fF (``obwire check
unseen``, 12 to 14 ps). The tables now take each figure at its largest over the carried states. The
review was given the specification, the plan and a description of the change, and its cases were worked
by calculation, with no simulation and no reading of the code.

.. list-table::
   :header-rows: 1
   :widths: 6 40 7 25 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The carried states are chosen on the shipped 7 by 7 grid, which ends at 1.5 ns. A state whose
       switching threshold differs by 50 mV gains about 0.046 of the slew in delay, so an a21oi_2 B1
       state 30 ps faster at 1.5 ns can overtake near 2.2 ns and is never simulated there.
     - high
     - Choose the carried states on the extended axes too, or carry every sensitising state.
     - States are now chosen on the whole starting grid, extended axes included
       (``tests/test_side_states.py``). On a21oi_2 this carries A1=0 A2=1 for B1 falling as well, which
       the shipped points had dropped. A state that is the largest only between its points is still
       not carried (``release1:proof:carried_states``). ``obwire check unseen`` runs every
       sensitising state at its points.
   * - R3-2
     - The wire STA reference is not defined for a table whose delay and slew come from two causes.
       On mux2_1 S to X the far arrival d_A + w(s_B) exceeds every real cause by w(s_B) - w(s_A), up
       to 36 ps on met1 0.14 um by 2000 um.
     - high
     - Define the wire and path references as each figure's largest over all states, and measure the
       excess.
     - Not built; ``obwire check sta`` runs outside CI and holds one side state per deck
       (``release1:proof:sta``).
   * - R3-3
     - At a kink of the largest of two states the midpoint shows as little as half the largest error
       inside the interval, so a probe that reads 1.9 ps can hide 3.8 ps, and halving an interval only
       halves the error there.
     - medium
     - Find each crossing from the interpolated difference between states and probe there.
     - The last check of refinement also probes every point on a grid line where the states of a
       written figure meet, estimated from the two states' figures at the line's ends
       (``tests/test_side_states.py``: a kink that misses by 2.50 ps where its middle shows 1.67 ps,
       in both orders, and one within the bound). A kink inside a grid cell, off its lines, is probed
       only at the centres by ``bench/centres.py`` (``release1:proof:kink_probes``).
   * - R3-4
     - mux2_1 now carries every state on every arc, which is the plan's every-state cost for it, and
       fa_1 SUM would carry three or four.
     - medium
     - Measure each cell under the rule.
     - ``obwire --jobs 7 run`` at 06ea5c1 with the rule: 28.5 CPU-minutes for the five CI cells, against
       22.1 at edcd39e (``reports/core.md``).
   * - R3-5
     - C1 and C2 still come from the cause slowest by delay at each point, so on mux2_1 A1 they step
       where the two states' delays cross, and lookup there belongs to neither.
     - medium
     - Take each of C1 and C2 at its largest over the carried causes, with the receiver check's
       reference defined the same way.
     - Built: C1 and C2 are each the largest over the carried causes of the input edge, and ``obwire
       check receivers`` drives the pin in every one of them (``tests/test_side_states.py``,
       ``tests/test_check_receivers.py``, both orders). On the libraries of 56129ac 147 of 198 probes
       passed, as before; the largest now exposes a21oi_2 B1 falling at 0.2424 ns and 0.5 fF, where the
       pin in A1=0 A2=1 needs 5.91 fF of C2 against 4.58 fF written (-22.40 percent).
   * - R3-6
     - On fa_1 the largest energy can take SUM's whole event from one state and COUT's share from
       another, so a real event would count more than its cycle.
     - medium
     - Split the energy of each state between its outputs before taking any largest, or write power
       groups with ``when``.
     - Not built; the DR-28 split is open under ``release1:build:cell/sky130_fd_sc_hd__fa_1``.
   * - R3-7
     - The slew rule rests on ``signoff`` accepting a slew within the range of the side states'
       slews, which had only been observed.
     - medium
     - Confirm it, and keep an off-grid case where the two choices differ.
     - ``signoff run --only arcs`` on a copy of the mux2_1 Liberty of c35bd78 whose S to X
       fall_transition was lowered to 101 ps at the centre of one cell passed against ngspice's 100.8
       to 166.8 ps there. The two mux2_1 points of ``obwire check unseen`` lie where the choices differ.
   * - R3-8
     - One library serves min and max analysis, and the largest of each figure overstates the fast
       cause of mux2_1 S to X by 44 to 2000 ps in delay and up to 80 ps in slew, so hold paths read
       optimistic.
     - low
     - Write a minimum library, or say that the tables are for max analysis.
     - The README says that the tables are for max (setup) analysis.
