Design review
=============

The plan was reviewed once before any design work, by reading the requirements and the plan and
working concrete cases by hand. Nothing was simulated in that review. Each finding below was fixed
in the plan, and the last column names the test or run that covers it now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Main gates held on pure DC levels conduct in reverse, because a MOSFET's source is simply
       its lower terminal (tt, -10 dBm, 0.35 V a stage: the off NMOS sees about 0.4 V of gate drive).
     - high
     - Every main gate keeps its AC drive from the opposite RF node through a small coupling
       capacitor; the auxiliary devices set only the DC level of the gate nodes.
     - ``plain`` bench (the pair against the plain cell at -5 dBm in every sign-off, and with
       ``make plain`` also one stage and both forms at -10 and -12 dBm) and the ``pce`` bench's
       ``vgs_off_max_v`` at every corner.
   * - R2
     - No stack of three 1.8 V diodes spans the clamp's corner ratio, and the knee was checked
       against the wrong threshold.
     - high
     - Clamp points taken from the rows: the -5 dBm current below 1.80 V at ss_cold, leakage at
       most 10% of the -12 dBm current at each corner's highest rising threshold plus 3 sigma.
     - ``clamp`` design bench at three corners, rows ``coldstart_corners``, ``vout_m12dbm_100k``
       and ``stress_max``.
   * - R3
     - A 1.20 V rising threshold sits on the 1.2 V operating level, and a high ss_cold threshold
       leaves pg low at 1.2 V.
     - high
     - Rising threshold 1.15 V at tt with about 200 mV of hysteresis, falling threshold at most
       1.15 V at every corner, idle current taken with pg high, L-match designed at the
       cold-start point.
     - ``detector`` bench at three corners, ``coldstart`` rows.
   * - R4
     - A steady-state bench reports its precharge, not the operating point (at 100 kOhm the store's
       time constant is 3 to 4 us against 0.22 us of settling).
     - medium
     - Operating-point search by secant over the precharge inside the power loop, residual
       printed, bench fails above 1%.
     - ``tests/test_search.py`` (known-answer search cases) and the project rows
       ``*_search_residual``. Two-precharge record: the ``vout`` search at tt started from its
       default 1.55 V store and from a 0.6 V store ends at 1.54025 V and 1.54037 V
       (``signoff sim signoff/ribar.toml vout --corner tt``, and the same with ``--at
       precharge=0.6``, at commit a29f044; extracted rectifier and detector, other blocks
       schematic).
   * - R5
     - A slow comparator adds false hysteresis on a fast ramp, and closing the load drains the
       hysteresis faster than pg can release.
     - medium
     - Coarse then slow threshold ramps, 0.5 us release budget, cold start with en high and a
       rail load, model relaxation fitted to the transistor delay.
     - ``detector`` bench (``t_release_us``), ``coldstart`` figures (store minimum, pg period).
       The model's state relaxes with tau equal to the release delay over ln 2, fitted at each
       corner by the ``model`` bench, and the document Records on the model puts the
       duty-cycled model beside the whole circuit on transistors at tt.
   * - R6
     - A quasi-static model misses 1 to 2.5 pF of internal charge on the 10 pF run.
     - medium
     - Internal-charge capacitance in the model, fitted from a 30 pF run.
     - ``model_agreement`` row (``model`` bench, ``charge_err_pct``). The bench prints the
       fitted capacitance (``c_int_pf``) and the 30 pF fit check beside it.
       In the CI run of commit 0f3dd7e the model's 10 pF charge is within 1.64%, 8.78% and
       0.92% of the transistors at tt, ss_cold and ff_hot (model against extracted rectifier).
   * - R7
     - A 10 kOhm rail at -5 dBm holds the store near the falling threshold, so the power loop
       cannot converge.
     - low
     - The en-high stress case uses 47 kOhm on the rail.
     - ``stress`` bench.
   * - R8
     - The CPU estimate left out the mismatch samples, the stress cold start and the search runs.
     - low
     - Cold starts stop 2 us after pg rises (hard stop at 33 us) and are scheduled first.
     - CI wall time recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - On a fast cold start the store can outrun the reference, so the comparator sees a good
       store and pg rises early (for example at 0.6 V), which the time-only cold-start figure
       would report as a better result.
     - high
     - The detector bench adds a 1 V/us ramp from 0 V, and both cold starts print the store
       voltage at the first pg rise.
     - Project rows ``pg_first_rise_fast_ramp``, ``pg_first_rise_coldstart`` and
       ``pg_first_rise_fast_coldstart`` (at least 0.85 V).
   * - 2
     - The gate and mid levels sit on small capacitors and settle over microseconds, so a search
       on the store alone can converge on a temporary gate bias.
     - medium
     - Every run starts all inner nodes from the end of the previous run, and the bench requires
       every cycle-averaged rectifier level to move by less than 1 mV across the window.
     - ``drift_mv`` of each steady-state bench and the project rows ``*_search_drift``.

Third review
------------

Held on the first cut before the corners were closed and the core was drawn. The review read the
schematics, decks and waveforms and ran the detector bench with 30 samples at each corner, then
worked cases by hand. The plan was fixed and the locked limits now hold the rising threshold's
window in every sample and its sigma at every corner. The last column says what covers each
finding now, and whether that check passes today.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The rising threshold leaves its window under mismatch at ff_hot (6 of 90 samples below
       0.85 V), because the reference's bias follows the store.
     - high
     - A reference bias that does not follow the store.
     - Locked rows ``pg_threshold_rise`` and ``pg_threshold_sigma``, 30 samples at every corner.
       The redesigned reference is not in the product yet, so the window row is pending.
   * - R10
     - On a real cold start pg rises late, at ss_cold only once the store sits on the clamp.
     - high
     - pg's first rise between 0.85 and 1.55 V, and the clamp knee at least 100 mV above it.
     - Project rows ``pg_first_rise_*`` with both bounds and ``clamp_headroom`` (cold-start
       bench, knee of a second clamp swept in the same deck).
   * - R11
     - The falling threshold spreads from 0.40 to 0.88 V under mismatch at ss_cold, and pg
       releases up to 2.85 us late.
     - high
     - Falling threshold 0.65 to 1.15 V in every sample, release within 0.5 us.
     - Project rows ``pg_threshold_fall`` (30 samples, every corner) and ``pg_release``. With a
       MIM across each divider element the drawn first cut meets the falling window in every
       sample at the three corners; the release is pending.
   * - R12
     - The clamp's res_xhigh_po loses its temperature coefficient in ngspice.
     - medium
     - No res_xhigh_po in the IP. The diode stack was tried again and could not span the window,
       so the level-shift clamp stays, with a res_high_po pull-down and a native sink.
     - ``clamp`` bench at every corner and in the crossings run, ``stress_max``.
   * - R13
     - Well capacitance of the divider lifts the threshold on fast edges after layout.
     - high
     - Capacitors across the divider, much larger than its well and wire load.
     - A 22 x 22 um MIM across each divider element of the drawn detector, whose own n-wells and
       wires put 10 to 18 fF from each node to vss (design notes, Layout). The 1 V/us ramp row
       ``pg_first_rise_fast_ramp`` and the cold-start first-rise rows, on the extracted detector.
   * - R14
     - One switched element of N gives exactly 1/N of hysteresis, which must fit both ends of the
       rising spread.
     - medium
     - The falling floor is 0.65 V.
     - ``pg_threshold_fall``.
   * - R15
     - The detector's worst corners are the crossed ones (sf and fs).
     - high
     - Design at sf and fs too, and run them with 30 samples.
     - ``signoff/detector_crossings.toml`` (window, falling threshold, hysteresis and release at sf
       and fs, 0 C and 70 C), and the crossings run (``make crossings``, doc/crossings.rst).
   * - R16
     - The MIM plate order in the schematic fails LVS against the planned layout.
     - medium
     - Top plate (first terminal) on the inner node in rect_stage and in the plain cell.
     - LVS in ``signoff/rectifier.toml``, and the plain bench after the swap.
   * - R17
     - The step is large for one piece of work.
     - medium
     - The rectifier was drawn while the detector was redesigned. No redesign held at all seven
       corners after four recorded attempts, so the first-cut detector is drawn, with its misses
       on the pending list.
     - CI wall time of each whole run, recorded in the README.
   * - R18
     - The load rail dips below vss as pg rises.
     - low
     - Keep it above -0.2 V or list it.
     - Cold-start bench figure ``vload_min_v`` and project row ``rail_min_coldstart``.

Fourth review
-------------

Held on the drawn and extracted product (commit 04f439f) before the detector is rebuilt. The
review read the netlists, benches, configurations, model, layout scripts and documents, ran short
single-corner checks, and measured candidate references at nine corner and temperature points.
The plan was fixed. R22 and R28 were settled by the work on the sign-off's run time and the
searches' convergence, the others by the detector's rebuild on a native reference.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - At ff_hot the start-up qualifier, not the comparator, set the rising threshold: the first
       cut's tap crossed its reference at 0.810 V and pg rose where qb fell, at 0.8595 V.
     - high
     - The detector bench prints the comparator's own trip and the qualifier's let-go, and a row
       holds the let-go at least 100 mV below the trip. The rebuilt qualifier is a replica of the
       reference's kind, so both follow the corners together.
     - Row ``qualifier_margin`` at the three corners of ribar.toml and the six of
       detector_crossings.toml: 153 mV at fs_cold, the least, in the sign-off run of 0272555.
   * - R20
     - The stress bench's cold start ran at -5 dBm available, which delivers only -7.2 to
       -7.9 dBm before pg rises, while the device-voltage row reads "up to -5 dBm delivered".
     - medium
     - The cold start runs at the available power that the en-low search found for -5 dBm
       delivered, and prints and gates its delivered power.
     - Row ``stress_coldstart_delivered``; ``pg_first_rise_fast_coldstart`` reads that run. In the
       sign-off run of 0272555 the cold start delivered -4.94 to -4.98 dBm, the largest device
       voltage was 1.839 V at ss_cold and pg first rose at 1.29 to 1.40 V.
   * - R21
     - Nothing bounded the IP's idle drain (689 nA at tt and 1834 nA at ff_hot with the first
       cut, most of it the clamp), and a pending reason cited a 1 uA budget as if it held at
       every corner.
     - medium
     - A project row on the whole IP's drain at 1.2 V with pg high and en low, from a transient,
       held at tt and printed at the other corners.
     - Row ``ip_idle_current`` (bench ``idle``): 685 nA at tt in the sign-off run of 0272555
       (clamp 446, detector 239); the reason of ``crossings_load_switch_low_store`` in the pending list was
       corrected.
   * - R22
     - The -20 dBm figure and the stress search are not gated on convergence: pce20 prints a
       converged flag that no row reads, and the stress search's drift is printed but not held.
     - medium
     - Rows on the residual, drift and delivered power of the -20 dBm search, stretch like its PCE
       row, and a row on the stress search's drift.
     - Rows ``pce20_search_residual``, ``pce20_search_drift``, ``pce20_delivered`` (stretch) and
       ``stress_search_drift``, at the three corners of every sign-off; all met in the CI run of
       b9d764d.
   * - R23
     - Design-note figures cited runs whose commits were not recorded, and two were stale.
     - low
     - Each such figure was rerun and cited, or kept as history without a figure.
     - Reading the design notes: the detector entries keep their history without those figures,
       and the first cut's release figures cite the CI run of b9d764d.
   * - R24
     - A reference millivolt is about 2.1 mV at the store, so the single native (15.3 mV) or the
       two-native cell at its measured size (8.9 mV) would miss the sigma target.
     - high
     - Two 6/0.9 natives over a 6/0.5 thick-oxide diode, three times the measured cell's area, and
       an lvt 2/3 input pair; the budget is stated at the store.
     - Row ``pg_threshold_sigma`` at the three corners of ribar.toml and the six of
       detector_crossings.toml: 14.6 to 15.7 mV and 14.0 to 15.7 mV in the sign-off run of
       0272555, inside the row but over the 15 mV target at five of the nine points (design notes,
       The rise after a fall came early).
   * - R25
     - With a flat threshold near 1.15 V the first rise of a cold start at ff_hot would come within
       20 to 70 mV of the clamp's 1.269 V knee.
     - high
     - The rising threshold is centred near 1.05 V and the level-shift clamp stays.
     - Row ``clamp_headroom`` at the three corners: 169 mV at ff_hot, the least, in the sign-off
       run of 0272555.
   * - R26
     - A whole-IP idle limit at every corner cannot be met, since the clamp alone leaks 1.12 uA
       at ff_hot and its knee cannot rise.
     - medium
     - The idle row holds at tt only and prints the other corners.
     - Row ``ip_idle_current`` (``corners = ["tt"]``). The sign-off runs the ``idle`` bench only
       at tt, where its row stands, so the other corners come from ``signoff sim
       signoff/ribar.toml idle --corner C`` at 3793c45: 287 nA at ss_cold and 2199 nA at ff_hot
       (clamp 1154, detector 1044).
   * - R27
     - At fs, 0 C the native gives about 1 nA, so a loaded reference lags a 1 V/us rise, and no
       ramp row ran at that corner.
     - high
     - The ramp rows run at all six corners of detector_crossings.toml, a one-way kick lifts the
       reference on rises, and a row holds the reference's lag where the qualifier lets go.
     - Rows ``pg_first_rise_fast_ramp`` and ``pg_low_on_ramp`` in detector_crossings.toml, and
       ``reference_lag_on_ramp`` at fs_cold, which is pending (design notes, The reference lags a
       fast rise at fs, 0 C).
   * - R28
     - The whole CI run does not fit a two-core machine: the benches of a clean-clone run of
       04f439f took about 217 minutes of wall time on eight cores, and two -20 dBm searches passed
       their 20-minute limit, so a stretch figure read "not measured".
     - high
     - The whole run is held to 120 CPU-minutes. The searches converge in fewer runs, the plain
       bench computes only its row in a sign-off, the model's grid holds follow the drive, and each
       search is bounded by its cycle count, with time-outs set from that bound for a machine twice
       as slow.
     - ``.ci/run`` prints its wall and CPU time. The CI runs of b9d764d on clean clones took
       105.9 CPU-minutes on eight cores (1065 s of wall time) and 110.1 CPU-minutes restricted to
       two (3416 s), both green (README, CI time), and the design notes (Sign-off time) give each
       bench's CPU time per corner from ``make cputime``.

Later finding
-------------

Found on the built detector of commit 3a1bd7e, by cycling the store through both thresholds.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - Every rise after a fall came early, since the shorted element's MIM was empty: 16.6 mV of
       hysteresis at ss_cold.
     - high
     - pg selects a tap of a fixed divider.
     - Row ``pg_hysteresis_repeated`` (cycles bench) at nine corners.
