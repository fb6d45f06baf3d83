Design review
=============

Before any design work, concrete cases were worked through the plan from the
kit's model cards, without simulation. The table keeps each fault that held,
the fix that went into the design, and the run that covers it with what that
run shows now. The second group comes from a later reading of the plan, also
without simulation. "Now" figures are from ``signoff run signoff/ascul.toml``
of 2026-12-25 at all five corners, with the bias, pre-regulator and divider
extracted, unless another run is named.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run, and what it shows now
   * - R1
     - NMOS trim switches above the tap sit 1.4 V or more above VSS, and
       body effect keeps them off at the falling threshold, so hysteresis
       and the steps near code 16 go wrong.
     - high
     - Trim sections at the top of the string, next to VBAT, switched by
       PMOS with n-wells at VBAT. The NMOS stays only as the hysteresis
       switch at the bottom.
     - trimrange and hysteresis_trimmed at every corner: range 17.86 to
       17.89% down and 16.68 to 16.72% up, steps 1.08 to 1.20%, hysteresis
       0.296 to 0.330 V. VSG - \|Vt\| of the switches at VBAT = 2.05 V, ss, -40 C is
       0.47 to 0.91 V at their real source voltages (design notes).
   * - R2
     - Blocks valid only above 2.45 V cannot reach code 0, which trips near
       2.1 V at the lowest corner, so the range reads short.
     - high
     - Every block works from VBAT = 2.05 V, with the pre-regulator in
       dropout there.
     - bias bench at ss_cold: VREG 2.041 V at VBAT = 2.05 V, -40 C.
       trimrange measures code 0 as a crossing at every corner: 2.343 V at sf,
       2.517 V at ss_cold, range down 17.86% or more.
   * - R3
     - A loop closed inside the pre-regulator leaves no net to break once
       the cell is extracted, and a bias current from a device probe works
       on the schematic only.
     - high
     - ascul_prereg brings out EA and PG, joined in the top level
       (ascul_uvlo over ascul_core). The loop bench breaks that join with a
       Tian probe. The bias current comes from the voltage across the bias
       resistor.
     - loop at every corner: 71.8 to 73.5 degrees. ramp_bias_start 0.173 to
       0.327 uA. Both on the extracted bias and pre-regulator.
   * - R4
     - Two NMOS diodes with both bodies at VSS put VREG near 2.7 V, in
       dropout at every falling threshold. The core headroom rule was wrong.
     - medium
     - The upper diode is a PMOS with its n-well on its own source. Each
       core branch needs only the larger of its two VGS plus VDSAT sums.
     - bias bench: VREG 2.04 to 2.29 V at 3.6 V over corners, and the core
       keeps 0.73 V of VDS at VBAT = 2.05 V, ss, -40 C. psrr 29.97 to 31.0 dB.
   * - R5
     - The output is held only while the bias is off and the latch has no
       reset, so at ff, 85 C the latch can pass a high near 2.1 V.
     - medium
     - A bias-good detector holds OUT low and resets the latch until I_B is
       up, releasing below VBAT = 2.0 V. The start-up leg never holds the
       output.
     - ramp_held_low 3.067 to 3.097 V and function 2 edges at every corner.
       The release bench puts the detector's release at 1.246 to 2.050 V
       (R11).
       The function triangle with 10 ms edges (scratch run, ss_cold and
       ff_hot) gives 2 edges. With 1 us edges the output rises only at
       4.5 V. On the 1 us fall to 0 V the output follows the supply and is
       left at one junction drop (0.57 V at ss_cold, decaying), because
       nothing is powered to pull it down. That case is still open.
   * - R6
     - Threshold ramps to 3.6 V miss code 31 at fs, and a failed measure
       keeps an old value.
     - medium
     - Every threshold ramp runs to 4.5 V, and a crossing that never
       happens prints a value that fails its row.
     - trimrange at fs: code 31 at 3.687 V, range up 16.7%, smallest step
       1.10%. The planted fault shows the failing values being printed.
   * - R7
     - At ss, -40 C, the 100 us ramp leaves little time for the trip path,
       and a 1 us tap filter adds 36 mV of lag.
     - medium
     - Tap filter under 0.5 us, and the first inverter's output under
       40 fF.
     - ramp_high_by_3v3 at ss_cold: 3.300 V, with the divider, bias and
       pre-regulator extracted. Tap time constant 0.26 to 0.38 us at
       ss_cold, first inverter output 18 to 32 fF (block scratch runs on the
       schematic, divider as 110 unit instances).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run, and what it shows now
   * - S1
     - A bias-good node that is low when good powers up good. A 2.85 V cell
       connected with a 1 us edge then meets no hold, the trip NMOS drives
       OUT high before I_B is up, the hysteresis switch opens, and OUT stays
       high inside the hysteresis band. A fast dip to 1 V does the same.
     - high
     - The detector node starts discharged, and I_B must charge it to
       release. While held, the first inverter's output is forced high, so
       the hysteresis switch selects the rising threshold.
     - Own row gating_fast_edge (gating bench, trimmed part, 1 us edges to
       2.85 V from 0 V and after a 5 us dip to 1 V) at every corner: the
       output stays below 1.0 mV, and below 0.85 mV on 30 samples at
       ff_hot.

Review after the first build
----------------------------

The first build met every row at the five corners on the schematic and was
then run on cases that CI does not run: the four corner combinations that the
five leave out, the trimmed part at both temperature ends on 30 mismatch
samples, and a second reading of the plan against the kit's model cards and
Magic's tech file. "Now" figures are from ``signoff run signoff/ascul.toml``
of 2026-12-25, with the bias, pre-regulator and divider extracted, unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run, and what it shows now
   * - R8
     - The bias-good detector decided with no margin and no hysteresis.
       Mismatch sample 22 put its input at 0.90 V against a trip near
       0.93 V, so at tt and at ss_cold, -40 C, OUT stayed low up to
       VBAT = 4.16 V and then toggled every 2 us (44 and 32 edges on the
       function triangle). The 7.4 Mohm res_xhigh_po load also lost its
       temperature coefficient in ngspice.
     - high
     - The detector releases on current, with hysteresis from a sink that
       its own release switches off, and has no resistor.
     - Own rows function_mismatch and hold_mismatch (function bench, 30
       samples at tt, ss_cold and ff_hot, at -40 and 85 C): 2 output edges
       and 2 BGOK edges on all 180 runs, with both thresholds of the
       triangle and BG printed beside the count. The release margin comes
       from ``make margins`` on the schematic, and the design notes give it
       in sigmas.
   * - R9
     - A false transient solution at ff, high resistors, 85 C took the
       divider's nodes to about -2000 V on code 26, and the benches took the
       run's numbers as they came.
     - high
     - Every run sets ``reltol=1e-4 method=gear trtol=1``. Every transient
       bench fails, naming a false solution and printing no figure, when a
       saved node leaves -0.3 V to VBAT + 0.3 V or VBAT draws over 1 mA once
       settled.
     - ``make crossings`` of 2026-12-25, trimrange at ff_highres_hot: 17.87%
       down, 16.70% up, steps 1.09 to 1.19%, no run refused. pytest runs the
       check on a recorded clean waveform, which passes, and on one with a
       load planted on VBAT, which fails. The extracted divider brought more
       false solutions on mismatch samples until ``trtol=1`` was added
       (design notes); none is left in the runs above.
   * - R10
     - Thresholds read on 10 mV/us ramps carried the trip stage's lag, about
       22 mV up on the rising edge and 13 mV down on the falling one.
     - medium
     - Quasi-static thresholds: fast to 150 mV below the expected crossing,
       then 0.5 mV/us with a time step of at most 0.25 mV of VBAT, in a
       window that must prove itself.
     - ``lag`` at tt: halving the rate moves the rising threshold by
       1.76 mV and the falling one by -0.93 mV (``signoff sim signoff/ascul.toml lag --corner tt``, 2026-12-25). hysteresis_trimmed at -40,
       27 and 85 C at every corner: 0.296 to 0.330 V.
   * - R11
     - A release level set by a resistor cannot hold twice its trip level at
       ss_cold and still see a dip to VREG = 1 V at ff_hot, and the
       hand-corrected temperature coefficient used the wrong tc1.
     - high
     - Release on current, with the settled I_B at least four times the
       release current at ss_cold. A supply check holds below a VREG of
       about 1.2 to 2.0 V (two gate voltages) and is joined into the hold.
       The I_B copy is W=4 L=8, four times the core unit's area, and the
       reference is twelve W=0.5 L=20 PMOS. No resistor is left, so no
       temperature coefficient needs a hand count.
     - Settled I_B over the release current, 30 samples: lowest 4.44 at
       ss_cold, -40 C (mean 6.43, sigma 0.86), table in the design notes.
       gating_fast_edge_mismatch at ff_hot, 30 samples: at most 0.85 mV.
       The release bench (five corners, 2026-12-25) puts the release at
       1.246 V (ff_hot) to 2.050 V
       (ss_cold), 50 mV above the plan's 2.0 V at ss_cold, which still lets
       code 0 through at that corner (design notes).
   * - R12
     - A windowed reading could take a crossing from before its slow segment
       as a believable threshold, and the production trim would then pick a
       wrong code.
     - high
     - A reading fails unless OUT is low and HYST high at the slow
       segment's start and the crossing lies at least 50 mV into it.
       Untrimmed readings take a coarse pass first. The production trim
       refuses a reading within 50 mV of its window's start and anything
       outside 2.57 to 3.45 V.
     - pytest: an edge in the fast segment fails, a known crossing in the
       window reads within 0.5 mV, the trim refuses a window-start reading
       and accepts 2.60 V. rise_trimmed at every corner and both temperature
       ends: 2.987 to 3.030 V.
   * - R13
     - Read quasi-statically, hysteresis lands near its 0.25 V floor, 0.266 V
       at code 0 from the divider alone.
     - high
     - The hysteresis section grew by half a unit, a paralleled pair of
       units, to 6.5 units.
     - ``hysteresis`` at every corner at -40, 27 and 85 C, codes 0, 16 and
       31, beside the divider's figure (design notes): the lowest is 198 mV
       at sf, 85 C, code 0, and the gap over 10 mV is explained there by the
       first inverter's finite gain. hysteresis_trimmed: 0.296 to 0.330 V.
   * - R14
     - model_agreement as first planned compared at 27 C at every corner and
       took VTRIP from a DC sweep, which can land on false solutions.
     - medium
     - Compare at the corner's own temperature, with VTRIP from a slow
       transient from uic under the false-solution check.
     - model_agreement, ``model`` bench at the corner's own temperature with
       the divider extracted: the largest gap is 4.06 mV at ff_hot and 2.63
       to 3.16 mV at the other corners. The trip stage's curve is a slow
       transient from uic under the false-solution check.
   * - R15
     - The drawn divider threatened CI time, and a fault that breaks the
       interdigitation moves no simulated figure.
     - medium
     - The benches take a reduced extracted divider, checked against Magic's
       whole netlist outside CI. The layout fault is a connection slip, and
       a test of the layout script checks each section's centroid.
     - In the fresh-clone CI pass of 2026-12-25 the whole ``signoff run`` of
       ascul.toml, with the trim search and the two-cell rows, took 925 s on
       8 cores (spec 895 s, faults 30 s), and of ascul_core.toml about 20 s,
       with the layout fault caught by lvs. The whole pass took 15 min 56 s.
       ``make compare-reduced``: every threshold within 0.3 mV and the ramp's
       release within 0.013 us at tt and ss_cold. ``tests/test_layout.py``
       puts every section's centroid within half a unit pitch of the
       array's.

Review of the trim search
-------------------------

The trim search logic was added to the plan once the one-cell part was
signed off, and was read against the specification, the circuits and the
datasheet, by hand and without simulation. Two findings on the search held
and changed the plan. "Now" figures are from ``signoff run
signoff/ascul.toml`` of 2026-12-25 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run, and what it shows now
   * - R16
     - Every part whose best code is 31 was failed. The compare level is the
       target plus half a step, so a part with V16 = 2.575 V reads high at
       every trial (codes 16, 24, 28, 30 and 31 give 2.575 to 3.009 V, all
       under 3.017 V), and a check of the result at the compare level fails
       a part that lands 9 mV from target.
     - medium
     - A result of 31 is checked at code 31 and a third level, the target
       less half a step (2.983 V), and fails only if OUT is high there. A
       result of 0 is checked at code 0 and the compare level, and fails if
       OUT is low.
     - logic_bench, 1812 one-cell cases in Icarus: 0 failures. V16 = 2.553 V gives
       code 31 and done, 2.552 V gives fail; 3.678 V gives code 0 and done,
       3.679 V gives fail, and the sweep from 2.55 to 3.45 V passes through
       the code-31 end in both directions. search_rise_trimmed at sf, where
       parts trim highest: code 21, 3.026, 3.012 and 3.007 V at -40, 27 and
       85 C, the production trim function's code.
   * - R17
     - A reset that did not complete went unnoticed. OUT falls only if VBAT
       passes the code-31 falling threshold within the reset count. At a
       10 mV/us tester slew, 20 us of reset reach only 2.817 V, so a part
       with V16 = 2.70 V (code-31 falling threshold 2.786 V) stays high from
       the first trial and fails with nothing pointing at the tester.
     - medium
     - OUT is read at the end of every reset, and a reset that left it high
       ends the search with fail. The reset and settling counts are
       parameters, set from the tester's slew (20 and 40 cycles at 1 MHz and
       0.1 V/us).
     - logic_bench: at 0.01 V/us the part with V16 = 2.70 V ends in fail at
       its second reset, and an OUT that rises 30 us late still gives the
       right code. search_rise_trimmed with the datasheet's slew at every
       corner: each search ends done 300.5 us after start, with the code of
       the production trim function, and the trimmed threshold lies at 2.987
       to 3.030 V.

Review of the two-cell range
----------------------------

The two-cell range was added to the plan with the trim search, and was read
against the specification, the circuits and the datasheet, by hand and
without simulation. Two findings on the two-cell part held and changed the
plan. "Now" figures are from ``signoff run signoff/ascul.toml`` of 2026-12-25
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run, and what it shows now
   * - R18
     - The two-cell reach was stated as moves of the threshold (-9.0% at
       code 0, +8.4% at code 31), not of the part. In terms of the part's
       untrimmed error it is -7.8% to +9.9% with 89 units of R_PRE, so at sf
       (-4.9%) the margin is 1.37 sigma of mismatch and about 8.5% of parts
       cannot be trimmed.
     - low
     - R_PRE has 90 units, which centres the reach (-8.2% to +9.2%).
       SENSE - TOP then reaches 4.97 V at 9 V and code 0, so every R_PRE unit
       sits over the n-well on TOP. The datasheet states the reach in terms
       of the part and the share of 30 samples that the trim reaches at each
       corner.
     - rise_untrimmed_2cell_mismatch at tt: 30 samples from 5.802 to 6.398 V,
       all inside the reach of 5.536 to 6.589 V. ``make share-2cell``: 30,
       30, 28 and 29 of 30 samples inside at ss_cold, ff_hot, sf and fs. The
       stress bench (``make stress``) finds 4.952 V across R_PRE at ss_cold,
       SENSE 9 V and code 0, under the 5.0 V rating.
   * - R19
     - The false-solution check rejected every two-cell run. It bounded each
       saved node by the highest VBAT of the last 20 us plus 0.3 V, but in
       ascul_uvlo2 VBAT is the tap. At the 6.00 V crossing SENSE is 3.0 V
       above it, and TOP rises above the tap on the unbalanced triangle.
     - medium
     - Benches of the two-cell top save SENSE and TOP, and the check's
       ceiling is the higher of VBAT and SENSE, with SENSE's current counted
       in the 1 mA bound.
     - Every _2cell row gives a figure at every corner with no refused run.
       tests/test_window.py: the recorded two-cell triangle at code 31, where
       TOP rises 0.59 V above the tap, passes the check and fails it against
       the tap alone; the same run with OUT planted 0.5 V above SENSE fails;
       0.6 mA from each of VBAT and SENSE fails the 1 mA bound.

Review before drawing the whole IP
----------------------------------

With the trim search and the two-cell range signed off, the landed circuit
was run on slow crossings with ripple and with the radio's load step, which
CI did not run, and the plan for drawing the start-up, the detector and the
trip stage was read against the circuits, the benches and the configurations
by hand. "Now" figures are from ``signoff run signoff/ascul.toml`` of
2026-12-25 with all six leaves extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run, and what it shows now
   * - R20
     - The function and release decks saved the drain currents of the
       detector's devices, which do not exist once the detector is drawn,
       so the locked function rows would fail at every corner.
     - medium
     - The function deck saves the core's labelled nets only (BG, BGOK)
       and prints both thresholds of its triangle and BG at 3.6 V beside its
       counts. The release margin moved to the ``detector`` bench of
       ``make margins``, run on the schematic.
     - function_typical, function, function_mismatch and hold_mismatch on
       the six extracted leaves, ``signoff run signoff/ascul.toml`` of
       2026-12-25 after the detector was drawn: 2 output edges and 2 BGOK
       edges on every run. Before the MOS capacitor on BGOK, hold_mismatch
       gave 3 BGOK edges on 9 of 180 runs at ss_cold, -40 C, where BGOK
       floated before the pre-regulator started (design notes)
   * - R21
     - OUT changed before the hysteresis engaged. On a 0.4 V/ms crossing
       with VBAT 50 mV lower while OUT is high, OUT oscillated near 780 kHz
       (78 edges at tt), with HYST parked near 1 V and TRIP moving a few mV
       instead of its 120 mV step.
     - high
     - A third inverter after the decision drives the hysteresis switch,
       and the level shifter takes X2 and that node, so the loop through the
       switch is regenerative and OUT moves only once the hysteresis has
       engaged.
     - load_step, crossing_ripple and their two-cell rows (``crossing``
       benches): exactly 2 edges at every corner for both ranges. The
       load step gave 78 edges at tt with the switch on the first
       inverter's output (design notes)
   * - R22
     - The planted circuit faults edited the start-up and trip schematics,
       which signoff no longer simulates once those cells are drawn.
     - high
     - Both patches edit the drawing with the schematic, and their faults
       build with ``make layout``.
     - The faults check of the run: no_kick.patch fails ramp_bias_start and
       trip_nmos_short.patch fails rise_untrimmed, on the drawn cells.
   * - R23
     - Moving the detector out of the trip stage broke every deck that named
       its nodes under xtrip: loop, psrr, release, the error budget, the
       noise estimate, the model's trip curve and the edge counter.
     - medium
     - Every such deck reads the core-level BG and BGOK, and the model's
       trip curve places ascul_bgood beside ascul_trip.
     - prereg_stability, model_agreement and model_agreement_2cell met at
       every corner on the six extracted leaves: 70.9 to 72.5 degrees, 4.50
       to 5.31 mV and 5.71 to 6.44 mV
   * - R24
     - A release margin taken from the detector alone on a fixed bench I_B
       leaves out I_B's own spread and the copy's mismatch with the core.
     - medium
     - The margins come from the whole core on the schematic, 30 samples,
       with probes under the detector's instance (``make margins``).
     - ``make margins`` of 2026-12-25 on the quarter-current detector:
       release ratio 7.0 or more on every sample, 4.0 sigma or more above
       four times at every corner-temperature (ss_cold, -40 C the least);
       supply hold at ff_hot, 85 C 17 sigma above the 1 V dip on average and
       15 sigma at its lowest sample, every sample holding (design notes).
       The supply check's release at ss_cold, -40 C, 1.986 to 2.029 V of
       VBAT, lies above the plan's 2.0 V on 27 of 30 samples: on the
       pending list
   * - R25
     - Listing drawn tops in ascul.toml would put their flat extraction,
       with Magic's whole divider, under every deck.
     - high
     - The tops get a configuration of their own, signoff/ascul_top.toml,
       with each top's schematic as its own file with ascul_core's and the
       leaves', the divider reduction applied to its flat extraction, drc,
       lvs, the LEF, and one row on each flat top beside the same reading on
       the extracted leaves; ascul.toml lists only the six leaves.
     - ``signoff run signoff/ascul_top.toml`` of 2026-12-25: SIGNOFF PASS in
       about 1.5 minutes; the flat tops read 0.34 to 0.41 mV (one cell) and
       0.66 to 0.81 mV (two cells) below the extracted leaves at the five
       corners, and the open EA to PG strap fails lvs on both tops
   * - R26
     - Scaling the detector's NMOS by width moves them into another model
       bin with another threshold and twice the mismatch.
     - high
     - The copy is cut by W/L at the same area, and every scaled NMOS is
       built from W=2 units in series.
     - bgood_sink_ratio on the extracted detector alone, 0.0313 to 0.0335
       at the five corners against 1/32 = 0.03125 by design; one series
       unit more or less would give 0.025 or 0.042. bgood_current 0.235 uA
       at tt, and the IP 3.10 uA (quiescent_budget, at most 3.15 uA)
   * - R33
     - After a 1 us fall to 0 V with OUT high, OUT followed VBAT back up
       to 2.77 V.
     - high
     - A reset run from VBAT's stored peak clears the latch and OUT.
     - brownout rows, both tops: under 1 mV
