Design notes
============

Each entry is a design failure met while building RIBAR, with its cause and the fix. Figures are
schematic-level unless stated, from the run named beside them.

Rectifier stage
---------------

The stage is the cross-coupled differential-drive cell with its NMOS gates moved onto two small
coupled nodes (gna from rf_n, gnb from rf_p, 70 fF each). The PMOS gates stay on the opposite
drive node. The auxiliary nfet_01v8_lvt (gated by drive node a) pins the minimum of gna to vlo,
and the auxiliary pfet_01v8 (gated by b) refreshes gnb from vhi. Exploratory figures below come
from hand decks with an ideal store, before the operating-point search existed (tt, schematic).

Lowering the PMOS gates costs efficiency
   At tt the pfet_01v8 threshold (about 0.55 V) is well above the nfet_01v8_lvt's (about 0.42 V).
   With ideal series sources, shifting only the NMOS gates 0.15 V lower raised the -5 dBm PCE from
   73.3% to 76.4%, while shifting both gate types away from conduction dropped it to 65.8%. Fix:
   only the NMOS gates are coupled and shifted.

One auxiliary NMOS and one auxiliary PMOS cannot refresh two NMOS gate nodes alike
   A PMOS cannot hold an NMOS gate's minimum at vlo, so the b side of the stage is weaker than the
   plain cell. One stage at -5 dBm into 10 kOhm gave 43.6% against 45.5% for the plain cell, while
   the pair still gained 1.3 points (75.3% against 74.1%). A variant with a second auxiliary
   nfet_01v8_lvt in place of the PMOS gave 51.7% for one stage and 75.5% for the pair, but the
   specification names an auxiliary PMOS and NMOS pair, so the product keeps the pair and the
   stretch row stays open.

Large gate coupling capacitors raise the gate level
   With 0.2 to 0.5 pF, pinning the minimum at vlo lifted gna above the drive node's own level and
   the PCE fell below the plain cell. 70 fF fixed it, and 30 fF starved the gates (70.0%).

The off-half gate drive budget is not met
   The largest off-half gate-source voltage of a main device at ff, 70 C, store 1.8 V is 0.39 to
   0.59 V, against a threshold of about 0.30 V there, so the 100 mV margin of the plan is missed. Meeting it would
   need four gate nodes or stronger attenuation, which costs efficiency at low power.

The stage and the pair do not beat the plain cell
   The ``plain`` bench at tt (``make plain`` at commit b9d764d: the pair is the extracted
   rectifier, the one stage the rect_stage schematic, and the plain cells are schematics with
   wire estimates of the same size; operating-point search on every case, residuals below 1%)
   puts the product's stage and pair behind the plain cross-coupled cell of the same devices at
   every power where its searches converge:

   ======= =================== ======================== ==================
   Power   Pair, RIBAR / plain One stage, RIBAR / plain Pair gain (points)
   ======= =================== ======================== ==================
   -5 dBm  77.54% / 78.14%     47.63% / 48.88%          -0.61
   -10 dBm 67.83% / 68.52%     no figure (23 runs)      -0.69
   -12 dBm 53.39% / 53.92%     no figure (30 runs)      -0.53
   ======= =================== ======================== ==================

   The one-stage searches at -10 and -12 dBm, for both cells, did not converge within the
   search's cycle bound on the L-match designed for the pair, and give no figure.

   The cause has not been isolated by a run. Two suspects are the weak b side, where the
   auxiliary PMOS cannot hold an NMOS gate node's minimum (see above), and the drive that the
   coupling capacitor divides away from the main gates. The stretch row ``pce_gain_vs_plain``
   stays open with its figure at -5 dBm, -0.61 points (-0.67 in the CI run of b7244e6).

Store search
------------

Restarting a run from an operating point kicked the coupling capacitors
   The first search restarted each run from the saved node voltages through ngspice's operating
   point. With the pins held at an arbitrary instant, that operating point drives a DC current
   through the match inductors, and each restart kicked the coupled gate nodes by tens of
   millivolts, so the same 2.87 mV drift came back on every run. A restart at the inductor
   current's zero crossing without an operating point (uic) removed the kick but left the
   clamp's and detector's inner nodes at 0 V, and the clamp's sense node then took tens of
   microseconds to settle (its slow mode) while the store search ran on. Fix: the rectifier's
   nodes are taken at the instant the pins sit at the source's open-circuit voltage and the
   source restarts at that phase, so the operating point with those nodes held drives no current
   through the match, and it sets the clamp, detector and switch to their quasi-static state.

Every restart kicked the slow gate nodes by the same amount
   At -20 dBm delivered into 100 kOhm the search at tt never settled: from run 20 on, stage 2's
   gate node gna moved -4.23 mV across every window, the same in each run, because each restart
   from an operating point disturbs the gate nodes and at that drive they take microseconds to
   recover (``signoff sim signoff/ribar.toml pce20 --corner tt`` at commit bc28b2f with 90 runs
   allowed in a scratch copy, extracted rectifier, other blocks schematic). Fix: where only the
   inner levels still move, the next run settles for 2000 cycles instead of 200. The same run
   with that change converged after 21 runs at -19.997 dBm with 0.016 mV of drift, giving a PCE of
   54.49% where the unconverged search had given 51.21%.

Short secant steps follow noise
   At 100 kOhm a secant over a 2 mV precharge step read mostly run-to-run noise and threw the
   next precharge 0.12 V away. Fix: the slope is updated only over steps of 5 mV or more and
   within a plausible range, and a step is at most 0.15 V.

A store above its level sends power back
   Started from a store well above its operating level at -12 dBm, the first runs drove current
   from the store back into the source, so the delivered power was negative. The power loop then
   rescaled the amplitude from that figure and the log crashed on the logarithm. Fix: the power
   loop rescales the amplitude only once the store residual is within 10%, delivered power is
   positive, and the power is more than 1 dB off; negative delivered power is logged as power
   sent back, and the loop goes on with the store search (``tests/test_search.py``, case of a
   store that sends power back).

With the store on the clamp the window caught the store swinging through its level
   With the store on the clamp (``stress`` bench, -5 dBm, en low, tt), each run starts the clamp's
   sense node at its DC level for the precharge, but within the run the sense node lags the store.
   A run started below the level overshoots and turns back, so the window's mean current could be
   near zero while the store was still far from its level. The drift gate never passed, and the
   search ended at its run limit without converging. Carrying the sense node from run to run, moved
   by the store's change, made it worse: the store moved within each run while the sense node did
   not, and the shifts ratcheted the sense node up until the operating point failed. Steering the
   secant by the store's change over the whole run alone stalled the ``vout`` search above its
   window residual limit. Fix: the sense node starts from the operating point, and the secant
   steers by the whole run's change while that exceeds 5% of the load current, and by the window
   otherwise (``tests/test_search.py``, case of a lagging clamp). The ``vout`` search now converges
   at tt, ss_cold and ff_hot in 9, 7 and 6 runs (CI run of b9d764d, extracted rectifier and
   detector).

The stress searches need different steering
   Each restart kicks the coupled gate nodes in the first cycles, and with the store on the clamp
   the store dips and recovers inside the run. With the hybrid steering above, the en-low search at
   tt then cycled between residuals above its limit and never reached the power loop, while
   steering by the whole run alone left the en-high search at ss_cold just above its residual
   limit. Fix: the en-low case, where the store sits on the clamp, steers by the whole run at any
   distance, and the en-high case uses the hybrid. Every stress search now converges at the three
   corners, the larger residual of its two searches 0.04% to 0.56%, and the delivered power within
   0.1 dB (stress_search_residual and stress_delivered rows, CI run of b9d764d, extracted rectifier
   and detector).

The redesigned clamp put the en-high stress store on the clamp too
   With the new clamp's lower knee the en-high stress store (47 kOhm on the rail) sits on the
   clamp at every corner. The hybrid steering then cycled between residuals of 5% and 12% at tt
   (extracted rectifier, 30 runs). Fix: the en-high case steers by the whole run like the en-low
   case. At ss_cold that steering then stalled: the whole run read almost balanced, so each step
   was under 0.2 mV and every restart repeated the same run (residual 1.96%, -4.61 dBm). Fix: where
   a whole-run step is that small and the window still misses, the search runs on in time from
   the end of the last run (``tests/test_search.py``, case of a stalled whole run). The stress
   searches then converged with residuals of 0.34%, 0.33% and 0.33% at tt, ss_cold and ff_hot
   (``signoff sim signoff/ribar.toml stress --corner C`` at commits 643fbda and de5da9e).

The power loop mended half the error at a time
   The amplitude was moved by the delivered power's error over an assumed 2 dB of power per dB of
   amplitude, and only once the store sat within 1% of its level with its inner levels within
   1 mV. With the store near its level the power moves about 1 dB per dB (0.9 at pce ss_cold, 0.7
   in the stress searches), so every move landed halfway, and each one first waited for the
   store and the gate nodes to settle at the wrong drive. At ss_cold the pce search took 9 runs
   and two 2000-cycle run-ons for three moves of the drive, and the vout search 13 runs for three
   (``signoff sim signoff/ribar.toml BENCH --corner ss_cold -j 1`` at 04f439f). Fix: the slope
   starts at 1 dB per dB and is then taken from the search's own moves, and the amplitude moves
   in the same run as the precharge once the store is within 3% of its level (10% for an error
   of more than 1 dB). A run-on waits until the power is inside its 0.1 dB.

The secant jumped across the clamp's knee
   Near the clamp the net store current bends sharply, so a secant through two runs on the same
   side overshoots. At ss_cold the vout search went 1.588, 1.738, 1.636, 1.656 and 1.669 V before
   its residual came under 10% (04f439f, same command). Fix: once runs on both sides of the level
   are known at one amplitude, the step stays between them (false position, with the far end's
   weight halved when the same side comes twice), and each steering signal, window or whole run,
   keeps its own pair of sides (``tests/test_search.py``, case of a clamped store).

The en-high stress search started from scratch
   It began at the initial amplitude and a 1.6 V store with its own 1200-cycle presettle, though
   the en-low search had just found the amplitude and a store within 15 mV. At ss_cold it took 11
   runs, three of them only for the drive (04f439f). Fix: it starts from the en-low point, its
   rectifier nodes and its secant slope, and converges in 3 to 5 runs.

Run-ons of 2000 cycles were spent where 600 would do
   The 2000-cycle run-on that let the -20 dBm search settle its gate nodes ran in most searches,
   four times in the pce20 search at tt and twice in the pce search at ss_cold, though at -10 dBm
   and above the inner levels settle within a few hundred cycles. Fix: the first run-on settles
   600 cycles and any later one 2000, and the presettle is 600 cycles. The benches also start
   from the store level that a 60% PCE would give, capped at 1.55 V by the clamp, in place of
   fixed guesses 0.3 V or more off at -20 dBm. Every pce, vout, pce20 and stress search then
   converged at the three corners, pce20 in 10, 16 and 10 runs (tt, ss_cold, ff_hot) with one
   run-on in all, where it had taken 21, 20 and 9 runs with nine run-ons of 2000 cycles
   (``signoff sim signoff/ribar.toml BENCH --corner C -j 1`` at d8b1d0e and at 04f439f).

The -20 dBm figure depends on the search's path
   At ss_cold the search at 04f439f converged at a 0.687 V store and -19.960 dBm (46.26%), and the
   one at d8b1d0e at 0.666 V and -20.012 dBm (44.79%), both with the residual and the drift inside
   their limits and at the same amplitude within 0.1%. The gate coupling nodes settle over
   microseconds at this drive, and a drift limit of 1 mV across 100 cycles does not see an
   approach slower than that, so two paths can stop at gate levels 20 mV apart. This is not
   fixed. The stretch row's figure carries about 1.5 points of it at ss_cold, and the -10 dBm
   figure about 0.7 points (67.39% at -9.904 dBm at 04f439f against 66.67% at -10.014 dBm at
   d8b1d0e, tt).

Detector
--------

The reference follows the store
   The reference stack is biased from the store by a gate-grounded device, which runs in triode,
   so the reference rises 0.3 to 0.67 V per volt of store. The divider ratio then sits close to
   that slope and multiplies spread by about three: the rising threshold is 1.158 V at tt but
   1.480 V at ss_cold, with 674 mV of hysteresis there (``signoff sim ... detector``). A bias that
   ignores the store (a zero-Vgs leakage source) gave only picoamperes at tt and fifty times more
   at ff_hot, so it was dropped. The spread stayed until the detector was rebuilt on a native
   reference (The detector rebuilt on a native reference, below).

Nothing held pg low below the reference's turn-on
   At ff_hot the tail and reference diodes conducted at 0.25 to 0.4 V while the bias string was
   still off, so pg rose and latched. Fix: a start-up qualifier (qb, pulled up by long lvt PMOS and
   pulled down from divider node 4 of 8) feeds a NOR with the Schmitt output. It trips at about
   0.82 V at ff_hot and leaves the tt thresholds unchanged.

False pg on fast ramps
   The reference lags the divider on a fast rise. Fix: a one-way kick (a 288 fF MIM through a
   diode-connected NMOS into the reference) lifts it on rises only, and a 50 fF MIM from the store
   holds qb high on fast rises (pg_ramp_max_v 0.089 V at ff_hot).

Slow divider and comparator
   lvt PMOS divider elements at about 0.15 V each carried picoamperes and lagged, so they were made
   W = 40 um, L = 1 um with no tap capacitor. A W = 8 um, L = 8 um load mirror took several
   microseconds to settle after the tail turned on, so it was cut to W = 1 um. Dividers of 13 to 21
   elements stopped dividing (57 to 88 mV each), so eight are used.

The inner nodes of the long qualifier and bias stacks swing below vss
   The qualifier pull-up and the reference bias are each four pfet_01v8_lvt of L = 20 um in
   series. In the -5 dBm cold start of the ``stress`` bench (store rising at about 1 V/us) the
   quasi-static channel charge of those long devices, with nothing but junction capacitance on
   the nodes between them, pulled qual2 well below vss at tt and bias3 far enough below vss at
   ff_hot to put more than the device limit across a device (schematic runs whose commits were
   not recorded, so their figures are not kept). Fix: a 64 um2 MIM capacitor from each
   inner node of both stacks to the store. The static thresholds do not see them, but on a fast
   rise the bias ones hold the reference up, so at ss_cold pg rises only when a 1 V/us ramp
   reaches about 1.8 V.

The qualifier let go while the comparator held its start-up state
   With the capacitors above, qb falls later on a rise. On the -12 dBm cold start at tt it fell
   while the starved second stage was still discharging its start-up level, so pg rose at
   once, fell briefly and rose again when the store really crossed the threshold. Tying the
   qualifier's capacitors to vss instead let pg follow a low store on the coarse ramp at ff_hot,
   so that was dropped (runs whose commits were not recorded, so no figures are kept). Fix: a
   small lvt NMOS gated by qb holds the second stage low while the qualifier is active, so the
   comparator starts from "not good" when qb lets go.

The detector bench lost its fast-ramp and release figures at ss_cold
   The 1 V/us ramp went straight from 1.8 V down to the 1.2 V hold, which sits below the ss_cold
   rising threshold, so once the bias capacitors above delayed pg it never rose there and the
   bench gave no figure. The slow falling ramp, 50 mV either side of the coarse crossing, also
   missed the fall in some ss_cold mismatch samples, where the divider and reference run within
   a few millivolts of each other and pg stays high until the store itself pulls it below 0.4 V
   (0.40 V in one sample of 30). Fix: the ramp holds 1.8 V for 3.2 us before the vdd hold, the
   falling slow ramp runs on down to 0.3 V, and the release run lasts 40 us.

Release delay
   The first cut released pg 2.45 us after the store crossed the falling threshold at tt,
   3.48 us at ss_cold and 1.49 us at ff_hot (CI run of b9d764d, extracted detector), against the
   0.5 us budget, because its comparator tail and sink currents fell with the store. The
   rebuilt detector below fixes this.

A store-independent reference was tried and is not finished
   The reference must not follow the store, yet it must still work at the falling threshold,
   which sits near 0.9 V. Any reference of V volts needs the store at least about 0.15 V above
   it, so a two-diode stack near 1 V, as the plan's budget assumed, cannot be biased there.
   Three bias schemes were tried on hand decks at tt, ss_cold, ff_hot and sf and fs at 0 C and
   70 C (schematic, not committed). A gate-grounded lvt PMOS into a low two-diode stack followed
   the store at 0.3 V/V. A beta multiplier whose resistor is a string of nfet_01v8_lvt with
   gates on the store gave a reference of one diode stacked on a copy of that string, so the
   PTAT drop of the string offsets the diode's temperature slope: 0.62 to 0.70 V at 1.2 V over
   all seven corners. An Oguey-style loop with the string gated by a strong-inversion diode
   settled in its low-current state. With the beta multiplier in a whole detector (six-element
   divider with a MIM across each element, latch qualifier) the rising threshold came out at
   1.24 V at tt, but the loop current, and so the reference, still falls with the store below
   about 1 V, so the falling threshold was ill-defined at ss_cold, and the power-up qualifier
   did not trip reliably at every corner. That candidate is not in the product. The first cut
   stays, with its misses listed in the pending list: the rising threshold leaves its window in
   6 of 90 samples at ff_hot (lowest 0.831 V), the falling threshold falls to 0.399 V at ss_cold,
   pg first rises at 1.797 V on the 1 V/us ramp at ss_cold, and pg releases 2.49 us late at tt
   (``signoff sim signoff/ribar.toml detector --corner C``, schematic).

The candidate's bias follows lvt PMOS mismatch
   A second round on the beta-multiplier candidate (hand decks and signoff sim on candidate
   netlists, not committed) gated the resistor strings from an internal strong-inversion node
   instead of the store, because channel charge of store-gated strings injected up to hundreds of
   nanoamperes on a falling ramp and moved the threshold by 40 mV between rise and fall. It gave
   every nominal figure inside its window at tt, ss_cold, ff_hot and sf and fs at 0 C and 70 C
   (rising 1.097 to 1.310 V, falling 0.860 to 1.075 V, idle 168 nA at tt), but a threshold sigma
   of 0.10 to 0.12 V over 30 samples. The reference takes its current through a pfet_01v8_lvt
   mirror, whose threshold mismatch slope (13.9 mV um) is far above the NMOS devices' (5.5 for
   nfet_01v8_lvt, 3.4 for nfet_01v8), so the loop current moved 20 to 30% between samples and the
   PTAT term multiplied that by about 2.5. Mirrors large enough to match put about 0.7 pF on the
   bias line at 20 nA, and the loop then took 5 to 8 us to settle after its start-up overshoot,
   which the 1 V/us ramp and the idle-current window cannot wait for. The same round met a
   start-up that switched off on the stuck state's leakage at ff_hot, a latching qualifier that
   could not re-arm at a low store, 1.95 uA of divider current at ff_hot from W = 20 um lvt
   elements, and a purely capacitive divider at sf_cold (tap ratio 0.39 instead of 0.5) that
   needed compensating MIMs from each inner node to the store.

Putting the reference inside the loop fixes the mismatch but not the hot corners
   A third round stacked the loop's own diode-connected device (an nfet_01v8) on the PTAT string,
   so the reference is the loop's gate node and only the two loop mirrors' matching enters, as
   nUt ln(I1/I2). Over 30 samples the rising threshold's sigma fell to 21.6 mV at tt (1.121 to
   1.213 V) and 22.2 mV at ss_cold (1.253 to 1.342 V), from about 0.11 V. At ff_hot the strings'
   gate node must reach 0.75 to 0.9 V, which the store allows only above about 1.0 V, and that
   node settles in 10 to 30 us (about 1.1 pF of string gate charged by 20 nA), so on the coarse
   ramp the reference lags by 40 to 90 mV and the slow ramp misses the crossing: 5 of 28 samples
   rose below 0.85 V and 2 runs gave no figure at ff_hot, fs_hot gave none even without mismatch,
   and pg still rose only in the 1.8 V hold of the 1 V/us ramp (1.797 V). Strings gated by the
   store coupled about 25 nA into the loop at 10 mV/us and collapsed it, strings gated by the
   loop's own gate node had no restoring force and drifted to about 1 nA, and a resistor string
   longer than the gate-bias string pinched and latched the loop high for about 200 us. This is
   the third recorded attempt at a store-independent reference, and the first cut stays in the
   product with its misses listed. The next step is a bias for the strings that settles within a
   microsecond at the hot corners, for example a gate-bias node driven by a follower rather than
   by the loop current alone.

Dividers with large gate loads divide a ramp wrongly
   In that candidate the comparator pair and the qualifier's pull-down hung about 70 fF of gate
   each on divider nodes against 0.8 pF MIMs. At ss_cold the divider elements carry tens of
   picoamperes, so on the 10 mV/us ramp the division was set by the capacitors, and the tap
   read 0.46 of the store where the static ratio is 0.5. Fix: smaller gates on the divider,
   wider elements (W = 20 um, L = 0.5 um) and 0.2 pF MIMs.

A faster loop still misses the fast ramp
   The fourth attempt kept the third round's loop (reference on the loop's own diode, PTAT
   strings of nfet_01v8_lvt) and went after its slow nodes. The loop runs at about 65 nA a branch
   at tt, with lvt PMOS mirrors of W = 3.6 um, L = 8 um and loop diodes of nfet_01v8 at
   W = 1.1 um and 19.2 um, L = 2 um (k = 16). The strings' gate node is set by two stacked
   diode-connected lvt devices (W = 0.42 um, L = 2 um) on a half-size mirror, in place of the
   eight-device L = 20 um diode string, and a 0.5 pF MIM from pb to the store limits the start-up
   overshoot. A follower for the gate node was not built, because its gate would sit a threshold
   above the 0.8 V gate node, which is above the store at the ff_hot falling threshold. The
   divider elements are W = 8 um, L = 2 um, so they carry four times the current of the same
   area, with 1 pF MIMs across them. The comparator pair is W = L = 2 um, and the tail and sink
   are L = 6 um.

   The divider taught us one thing worth keeping. With the well-compensation MIMs tied to the
   store, the tap read 0.65 to 0.75 of the store on the 0.2 V/us fall with pg high (tt), where
   the static ratio is 0.6. Once the switched element shorts the top of the network, MIMs from
   the store no longer compensate the inner nodes, and the comparator's input gate loaded the
   tap as well. Tying the compensation MIMs to the switched node (n5) instead, with one more MIM
   from n5 to the store, makes the same network right with pg high and low. That change and the
   smaller pair took the release at tt from 0.99 us to 0.52 us, and in the final candidate the
   tap reads 0.599 to 0.602 of the store along that fall at ff_hot.

   The candidate's figures come from ``signoff sim CONFIG detector --corner C --samples 30``,
   where CONFIG includes the locked limits, lists the candidate netlist in place of the schematic
   and adds the four crossed corners. The bench is at commit 951c4a6, the figures are from the
   schematic, and the candidate netlist is not committed.

   ======= ======= ======= ====== ======= ========= ====== =============== ===== ===============
   Corner  Rise    Fall    Hyst.  Release First pg  Idd    Rise, 30        Sigma Fall, 30
           (V)     (V)     (mV)   (us)    (V)       (nA)   samples (V)     (mV)  samples (V)
   ======= ======= ======= ====== ======= ========= ====== =============== ===== ===============
   tt      1.209   0.995   214    0.41    1.797     290    1.164 to 1.287  24.9  0.957 to 1.064
   ss_cold 1.281   1.059   222    0.33    1.798     309    1.238 to 1.350  23.3  1.019 to 1.128
   ff_hot  1.057   0.875   182    0.56    1.796     362    0.997 to 1.133  30.9  0.834 to 0.939
   sf_cold 1.140   0.946   194    0.25    1.797     287    1.097 to 1.207  22.7  0.909 to 1.008
   sf_hot  1.007   0.824   183    0.45    1.797     177    0.956 to 1.071  25.6  0.781 to 0.890
   fs_cold 1.313   1.119   195    0.40    1.797     402    1.265 to 1.438  32.2  1.082 to 1.189
   fs_hot  1.175   1.007   168    0.58    1.797     645    1.127 to 1.247  23.1  0.968 to 1.076
   ======= ======= ======= ====== ======= ========= ====== =============== ===== ===============

   Every nominal rising threshold is inside 1.0 to 1.35 V, every sample inside 0.85 to 1.55 V, the
   hysteresis is at least 134 mV in every sample, pg stays at or below 0.056 V on the ramps, and
   the current at tt is 290 nA. The attempt still fails on four rows. On the 1 V/us ramp pg first
   rises in the 1.8 V hold at every corner. At tt the loop starts only when the store passes about
   1.4 V, overshoots (the reference reaches 1.64 V) and takes about 1 us to settle. With the loop
   settled at 0.9 V before a 1 V/us ramp (hand deck), pg still rose at 1.50 V (tt), 1.60 V
   (ss_cold) and 1.40 V (ff_hot), so about 0.3 us is lost after the crossing even with a settled
   reference. The sigma is 30.9 mV at ff_hot, the falling threshold reaches 1.189 V in one fs_cold
   sample, and the release takes 0.56 us at ff_hot and 0.58 us at fs_hot. A tail and sink of
   L = 4 um gave 0.46 and 0.48 us there, but 335 nA at tt. Much of the comparator's delay comes
   from its lvt PMOS load mirror (W = 4 um, L = 8 um), whose gates add up to about 0.5 pF. A
   W = L = 1 um load brought the release to 0.45 us or less at every corner at 290 nA, but raised the
   sigma to 33.7 mV at tt and 38.4 mV at ff_hot. The start-up also rests on the store's edge
   through a 9 um2 MIM. With the injector lengthened to L = 16 um, pg rose at 0.66 to 0.76 V at
   tt, ff_hot, sf_hot and fs_cold (nominal bench), which we did not trace further. This is the
   fourth recorded attempt at a store-independent reference, and the first cut stays in the
   product with its misses listed.

The fourth candidate rests on estimated well loads and floating string nodes
   Before the detector was drawn, the fourth candidate was run once more in the whole circuit
   (``signoff sim signoff/ribar.toml BENCH --corner C`` on a scratch copy of commit b5942fd, with
   the candidate netlist in place of the schematic's, schematic, not committed). Its divider
   compensation MIMs are balanced against five 20 fF well estimates from the divider nodes to
   vss, which a drawn cell cannot carry as ideal capacitors. Without them the tap leads the store
   on the coarse ramp, and at tt the rising threshold fell from 1.209 V to 1.091 V and the
   hysteresis from 214 mV to 95 mV, below its 100 mV row. So its figures depend on a well load
   that only the extracted layout sets. On the -12 dBm cold start pg first rose at 1.500, 1.507
   and 1.413 V (tt, ss_cold, ff_hot), inside the window, but the loop starts late on the rise and
   the clamp headroom fell to -66, 46 and -144 mV. In the -5 dBm cold start of the stress bench
   an inner node of the L = 20 um strings reached 7.04 V at ss_cold, and with a 128 fF MIM from
   each of the five string nodes to vss the worst node moved to the loop diode's source, at 3.22 V
   (ss_cold) and 3.40 V (tt), against the 1.95 V row. A slow start was fine: on a ramp from 0 V to
   1.55 V in 1.3 ms (a scratch bench) the loop started and pg rose at 1.214, 1.282 and 1.060 V.
   The first cut, whose reference bias is not a loop, is therefore the detector that is drawn,
   and its misses stay listed.

The drawn divider's wells set its ratio at ss_cold
   Every divider element sits in its own n-well tied to its source, and each well puts about
   11 fF from its node to vss. At ss_cold the divider runs on picoamperes, so even the 0.5 mV/us
   ramp divides by those capacitors: on the first extracted detector the rising threshold rose
   from 1.480 V (schematic) to 1.618 V, and on the 1 V/us ramp pg never rose, which voided the
   bench at that corner (``signoff run signoff/detector.toml`` at commit a8d33c4). Fix: a
   22 x 22 um MIM (about 1 pF) across each element, top plate on the upper node. Ideal 1 pF capacitors added to that extracted netlist gave 1.522 V at
   ss_cold and 1.174 V at tt.

The divider capacitors' bottom plates load the nodes they were meant to steady
   Drawn over bare substrate, each bottom plate added about 10 fF to vss on its node, and the
   ss_cold rising threshold came out at 1.580 V, with pg dropping while the store was held at
   1.2 V. Fix: an n-well under the capacitors, tied to vstore, so the plates load the store
   instead. ``signoff run signoff/detector.toml`` at commit 54375b2 then passed, with rising
   thresholds of 1.173, 1.474 and 0.868 V (tt, ss_cold, ff_hot, extracted).

The n-well tap crossed the slot left for a longer switch
   The riser from the capacitors' n-well tap to vstore ran through the place where a longer MH
   puts its gate contact, so the planted hysteresis fault (MH at L = 20 um in both views) shorted
   pgb to vstore and failed LVS instead of the hysteresis row. Fix: the riser moved left of MH's
   slot. With the fault, LVS matches and pg_hysteresis reads 41 mV at ff_hot (extracted).

The fourth candidate was drawn too, and its wiring slows it
   A layout of the fourth candidate passed DRC and LVS, but its release took 15.2 us at tt and
   3.8 us at ff_hot once extracted (``signoff run signoff/detector.toml`` on a branch from commit
   b5942fd that was not merged), from wiring on the comparator, qualifier and
   logic nodes (qb 99 fF, gain 69 fF, cmp 39 fF). Shorter routing brought the release to 0.39 us
   at tt but let pg rise at 0.70 V, since the start-up node, kicked by a 3 x 3 um MIM against
   about 15 fF of gates, could not carry 10 to 20 fF more of wiring.

The first cut's release and centring, tried on the extracted detector
   After the detector was drawn, three changes to the first cut were tried by editing its extracted
   netlist (``signoff sim`` on scratch configurations naming the edited netlist, at commit
   c97dd33, not committed). This is the fifth recorded attempt on the detector rows.

   Narrower reference diodes (MR1 and MR2 at W = 6 or 7 um in place of 8 um) lift the reference,
   more at ff_hot than at ss_cold, which centres the rising threshold in its window: at W = 7
   um every ff_hot sample rose at 0.856 to 0.896 V. But at ss_cold the comparator then no longer
   flipped on the 0.2 V/us fall in 6 of 30 samples (29 of 30 at W = 6 um), and pg fell only with
   the store at 0.39 V, and the bench gave no release figure in those samples.

   The release delay comes from the reference's bias, whose current falls with the store: on a
   0.2 V/us fall the reference comes down with the store, and the comparator sees no crossing
   until the store is near 0.4 V. With the bias chain's three MIMs (tied to the store in the first
   cut) removed the release stayed at 2.45 us at tt, and with them tied to vss, where they hold
   the chain's nodes through the fall, it fell to 0.83 us (8 x 8 um) and 0.36 us (16 x 16 um) at
   tt. Tied to vss they slow the bias on rises instead, so pg rose later on the 1 V/us ramp
   (1.587 V at tt),
   which a second kick capacitor and diode into vmid brought back to 1.368, 1.483 and 1.167 V (tt,
   ss_cold, ff_hot). That variant met the release at tt (0.365 us) and ff_hot and the fast-ramp row
   at all three corners, but at ss_cold the release stayed at 0.79 us, and under mismatch the
   threshold became rate dependent: in one tt sample pg did not rise on the 0.5 mV/us ramp within
   50 mV of where the 10 mV/us ramp had crossed, and at ss_cold 4 of 30 samples gave no release.
   At 22 x 22 um (with the second kick) the ss_cold hysteresis fell to 29 mV. The chain carries
   picoamperes at ss_cold, so any capacitor large enough to hold the reference through a 0.2 V/us
   fall also sets it on the slow ramps.

   A lower tap was tried last: MD1..MD5 at W = 48 um and MD6..MD8 at 40 um, so the tap reads a little
   under 5/8 of the store. On the edited extracted netlist of commit 5f7a722 every ff_hot sample rose at 0.883
   to 0.935 V and every ss_cold one at 1.466 to 1.514 V. Drawn (two 24 um fingers for the lower
   five), it moved the nominal rising threshold up 4.5% at ff_hot, 2.6% at tt and under 1% at
   ss_cold (``signoff sim signoff/ribar.toml detector --corner C`` on the drawn change over commit
   5d2fe1e, not committed), with every ff_hot sample at 0.884 to 0.932 V, but in 2 of 30 ss_cold samples pg
   no longer released on the 0.2 V/us fall and simply followed the store down to 0.37 V, so the
   bench gave no figure there and the rising window, sigma and falling rows would lose their
   ss_cold figures. The first cut is kept as drawn.

The detector rebuilt on a native reference
   The first cut's reference took its current from the store through a fixed device, so it
   followed the store and tripled the process and temperature spread, and at ff_hot its
   comparator tripped at 0.810 V, below the qualifier, which then set the threshold (design
   review R19). The rebuilt detector (xschem/detector.sch from commit 3982671) takes the
   architecture's reference: two nfet_03v3_nvt 6/0.9 natives at Vgs = 0 over an
   nfet_g5v0d10v5 6/0.5 diode, three times the measured cell's area for mismatch. The divider is
   seven 20/1 lvt PMOS diodes with the tap at 4/7 and one element shorted by pg, so the
   hysteresis was a seventh of the rising threshold (since replaced by a tap select, see The rise
   after a fall came early, below). The comparator's tail is gated from vref, so
   it no longer falls with the store, and the qualifier is a replica of the reference's kind (four
   0.42/0.9 natives against a thick-oxide NMOS on 6/7 of the store), so its let-go follows the
   comparator's trip over the corners. The figures below come from hand runs of the detector
   bench's deck on the schematic at nine corner and temperature points: on the netlist of that
   commit, or, for each variant named, on a hand-edited copy of it that was not committed.

   Three choices did not work at first. With four 3/0.9 natives in series (a third of the
   current) the reference tracked a 1 V/us rise far worse than the two-native cell even
   unloaded (0.39 V against 0.55 V at 0.8 us at fs, 0 C), so the two-native cell was widened
   instead. A tail biased from the first cut's lvt PMOS chain fell from 34 to 10 nA as the store
   came down to the falling threshold, and pg released 0.7 us late at tt; gating the tail from
   vref fixed it. With an nfet_01v8 input pair the tail node sat at 0.04 V at fs, 0 C (the
   pair's gates are only 0.59 V high), so the pair is lvt, and an lvt pair with the first cut's
   1/8 mirror starved the mirror at the sf falling threshold (0.66 V, 364 mV of hysteresis at
   sf, 0 C), so the mirror was made 2/4, and 4/4 once the tail boost below came in.

   A 0.25 V store at fs, 70 C let lvt PMOS in the output stage leak pg up to 0.23 V on the fast
   ramp, above the 0.15 V row. The NOR with qb uses standard-threshold PMOS, and pg's two
   1.5 um pull-downs hold it at 0.047 V at the worst point.

   The qualifier's let-go, not the reference, limits the margin at fs, 0 C: a 0.42/1 thick-oxide
   device let go at 0.90 V, 0.14 V below the 1.04 V trip, which mismatch would eat. At 0.7/1 it
   lets go at 0.87 V there (margin 169 mV) and at 0.65 to 0.81 V elsewhere.

   Idle current at 1.2 V is 243 nA at tt (reference 73, tail about 150, qualifier 11, divider
   9; extracted, ``signoff sim signoff/ribar.toml detector --corner tt`` at commit 4e63e8d),
   over the architecture's 200 nA budget and inside the specification's 300 nA. The tail took
   the difference for the release (next entry). At sf, 70 C the natives draw about 0.5 uA and
   the detector 1.38 uA, which the idle row does not judge but every cold start at that corner
   pays.

The reference lags a fast rise at fs, 0 C
   The natives give 2.7 nA at fs, 0 C, and the comparator's input, the tail device and the
   diode load vref, so on a 1 V/us rise the reference lags the divider, whose MIMs make it
   instant. Three kicks were tried on the schematic (hand runs on copies that were not committed,
   fs, 0 C and ss, 0 C, figures as the reference's level where the qualifier lets go less its
   static level):

   * A plain MIM from the store to vref (8 to 18 fF): -20 mV at fs, 0 C and +15 mV at ss, 0 C
     at the smallest size, and larger ones overshoot by tens of millivolts, because the
     reference's own diode must sink C dV/dt. On the 0.2 V/us fall the same MIM pulls vref down,
     so pg released 0.94 us late at fs, 0 C.
   * A MIM into a diode-connected lvt NMOS (MK) into vref, with an nfet_01v8 catching the kick
     node on falls: the release is unharmed (0.46 us at fs, 0 C) and the reference's own diode
     takes the kick once vref reaches its level, so the let-go level is the pair's. The lvt
     diode's threshold with body effect delays the kick, so the 10 x 10 um MIM leaves vref 22 mV
     low at fs, 0 C, 14 mV at ss, 0 C and within 9 mV elsewhere. Larger MIMs gain little (12 x
     12 um and 15 x 15 um: 27 and 24 mV with an earlier qualifier).
   * The same with a native diode for MK: no threshold, but a native conducts at Vgs = 0 in
     reverse, so on the fall it pulls vref towards the kick node and the release grew to 0.59
     and 0.77 us at fs, 0 C.

   The second is kept. The 10 mV target of the architecture for fs, 0 C is missed: the drawn
   detector leaves vref 25.4 mV low there (``reference_lag_on_ramp``, pending list, CI run of
   616e738, extracted). pg still first rises at 1.35 V on that ramp, inside the window: on a
   1 V/us rise the qualifier's 50 fF MIM holds qb until the store is near 1.2 V (1.18 V on the
   schematic), above the threshold, so the low reference does not bring pg up early.

The drawn comparator released late at four corners
   pg releases when the comparator's output node comp, driven by the difference of two starved
   currents, has risen to the Schmitt trigger's upper trip. The tap falls through the reference
   at only 0.13 V/us on the 0.2 V/us fall, so the pair's imbalance grows slowly, and the delay
   goes as the square root of comp's capacitance times its swing over the tail current. The
   first layout added 7.3 fF of wiring to comp, and the extracted release was 0.648 us at fs,
   0 C, 0.576 us at sf, 70 C and 0.541 us at ss, 70 C (``signoff sim
   signoff/detector_crossings.toml detector --corner C`` at commit c0c7def), with 0.480 and
   0.486 us at tt and ss_cold. Three changes were tried in turn, by hand runs on copies of the
   schematic (not committed) with comp's and vref's wiring added as capacitors, before redrawing:

   * Lighter Schmitt inputs (0.42/0.5 NMOS in place of 1/0.5) took 0.05 to 0.07 us off, and are
     kept. A wider NMOS (2/0.5) was slower.
   * A shorter input pair (2/2) was faster and loaded vref less, but in a third of the samples
     at sf, 0 C pg no longer released before the store was gone, so the pair stays 2/3.
   * More tail current alone (0.42/6 in place of 0.42/8) took 0.04 us off at fs, 0 C for 34 nA
     of idle current at tt, and more than that starves the mirror at the sf corners.

   Fix: a boost that only a falling store switches on. CB (14 x 14 um) couples the store into
   sboost, so a 0.2 V/us fall pulls sboost below vss and MT2, gated from vref like MT, adds about
   80 nA to the tail while the store falls; MBD returns sboost on rises, and slow ramps see
   nothing. With the 0.42/6 tail and a 4/4 mirror the extracted release is 0.25 to 0.48 us at all
   nine points (commit 4e63e8d, same commands), the worst 0.479 us at fs, 0 C. That margin is
   small, and the mismatch samples (not judged by the row) spread about 0.1 us either way.

The rise after a fall came early
   While pg was high, MH shorted the top divider element MD7 together with its MIM CD7. When pg
   fell, CD7 was empty, so the MIMs held vtap near its pg-high ratio (4/6 of the store) until
   the elements' sub-threshold currents moved the charge back, and at ss_cold they carry so
   little that this takes far longer than a cycle of the store. The detector bench saw only the
   first rise from an empty store. The cycles bench ramps the store from 0 V to 1.3 V, then
   twice down to 0.7 V and back, at 1 kV/s and at 10 kV/s, and takes the smallest later rise
   less the fall before it: 83.1 mV at tt, 16.6 mV at ss_cold and 148.7 mV at ff_hot (extracted,
   ``signoff sim signoff/ribar.toml cycles --corner C`` at commit 8bd98d4).

   Fix: the divider never switches. The comparator's input vin comes from vtap (4/7) through MTR
   while the comparator says bad and from div5 (5/7) through MTF while it says good, and the
   qualifier's gate moves from vqual to the store through MQT and MQF on the same signals, so
   its let-go and its lower level while pg is high stay as they were. pg then falls at about
   0.78 of the rising level on every cycle. The figures in the list below come from hand runs of
   the detector bench on copies of the schematic netlist that were not committed, unless a
   commit is named.

   * With the fall near 0.8 V, the 4/4 load mirror needed 0.65 V of gate drive at sf, 0 C, and
     comp stayed low until the store reached 0.63 V. A 4/2 mirror works there (falling threshold
     0.79 V, release 0.19 us). An 8/4 one also worked but released 27 and 34 ns later at tt and
     fs, 0 C.
   * MTF at L = 0.5 um has only 0.57 V of gate drive at the fall, and at sf, 0 C it lagged div5
     so far that pg released 4.1 us late. At L = 0.35 um the release is 0.19 us.
   * lvt qualifier switches leaked about a nanoampere from the store into vqual and lowered the
     rising threshold by 12 mV at tt and 28 mV at ff_hot, so MQT and MQF are standard-threshold.
   * With the switches' gates on pg and pgb, their channels coupled the ramp into pg, and
     pg_low_on_ramp reached 0.142 V at fs, 0 C against 0.15 V (a drawn and extracted version
     that was not committed). sch and bad drive them now, which brings it back to 0.071 V there
     (on the tree of commit cca0ad4, extracted), and the pgb inverter is gone.
   * vin's gate (about 50 fF) and wiring (11 fF on the extracted cell) load the chosen tap, so
     on a fast fall div5 follows the store at 0.657 rather than 5/7 (a 0.4 V step in 100 ns at
     ss, 70 C, on that uncommitted extracted version), and pg released 0.515 us after the
     crossing at ss, 70 C. A 20 x 20 um CB, which doubles the tail boost, brought that to 0.486
     us (``signoff sim signoff/detector_crossings.toml detector --corner ss_hot --samples 0`` on
     the tree of commit cca0ad4, extracted). A fixed 8 x 8 um MIM from div5 to the store
     balanced the fall (0.154 us at ss, 70 C on the schematic) but over-balanced div5 while pg
     was low, and at sf, 0 C, where the divider runs on its MIMs even on the slow ramp, the
     falling threshold dropped to 0.62 V and the comparator starved. It was not kept.

   The 4/2 mirror has half the area of the 4/4 one, and the threshold sigma rose from 10.0 to
   11.0 mV (CI run of 616e738) to 14.0 to 15.7 mV at the nine points (sign-off run of 0272555,
   extracted), inside the specification's 25 mV but over the architecture's 15 mV target at five
   of them. A 6/3 mirror won back about 1 mV at fs, 0 C but released 16 ns later there (hand
   runs on the schematic), and the release has only 14 ns to spare at ss, 70 C (0.486 us in the
   same run), so the 4/2 mirror stays. The hysteresis is now about a fifth of the rising
   threshold (217 to 259 mV at the nine points of that run).

   The model's thresholds are static. On the duty-cycled record beside the transistors at tt the
   store recovers at about 0.28 V/us, and there the transistor detector rises at 1.16 to 1.18 V
   against its 1.035 V static threshold, since the tap lags a fast edge (design review R13), so
   the model rises 11 times in that record and the transistors 6 (``make records`` at 3793c45).

Bench parameters
   signoff defines vdd before the deck, so ``alterparam`` on a parameter set from {vdd} failed
   after ``reset``. The bench now uses ``.csparam``.

Clamp
-----

Two stacked thick-oxide diodes cannot span the corners
   Two diode-connected nfet_g5v0d10v5 devices spread the ss_cold window (from the leakage point
   to 100 uA) over about 0.55 V, where 0.37 V is available. With W = 30 um and bodies on the
   sources, 100 uA needed 1.98 V while 1.43 V already leaked 490 nA at ss_cold. With bodies on
   vss the leakage was fine but 50 uA was not reached below 2.0 V. Hand runs with the clamp
   bench's DC sweep. Fix: a single thick diode sets a level shift, and a wide core shunt device
   driven from that sense node gives the steep knee.

A tap of a diode stack clamps too low
   Driving a shunt gate from a tap of a three- or four-diode stack clamped too low and still
   spread about 0.5 V at ss_cold, and an inverter gain stage gave an I-V that was not monotonic.
   Both were dropped for the level shift above.

The first level-shift clamp was sized against the wrong leakage limit
   The first cut was held to 150 nA of leakage, about twenty times tighter than the plan's 10% of
   the -12 dBm current, and its knee sat at 1.870 V for 100 uA at ss_cold. The rectifier then
   measured 135 to 140 uA at -5 dBm into 1.8 V. Fix: the shunt was widened to two 600 um devices,
   giving 140 uA at 1.768 V at ss_cold, with the worst leakage margin at ff_hot (1.55 uA at
   1.10 V against 3 uA).

A plain two-device stack cannot meet both ends
   Even at 140 uA the thick-oxide stack runs in weak inversion with about 220 mV per decade, so
   its current ratio between 1.80 V and 1.45 V at ss_cold is at best 36 where 47 is needed, for
   every width and length tried. The level-shift clamp is kept.

A body on the sense node latches
   With the level shifter's body on the sense node, an overshoot let the shunt pull the store to
   0.5 to 0.7 V, where the gate-on-store pull-downs turn off and the shunt stays on for tens of
   microseconds. That variant was rejected.

The sense node is slow
   About 10 pF of shunt gate on a pull-down of megaohms makes the clamp late on a fast store
   ramp. With an ideal 135 uA step into 100 pF and a 0.42 um level shifter, the store overshot to
   2.26 V at tt, 2.39 V at ss_cold and 2.12 V at ff_hot in a hand deck, over the 1.95 V device
   limit. Fix: the level shifter was widened to W = 3.36 um (L = 4 um), so it charges the shunt
   gate eight times faster; the same hand deck then peaks at 1.81, 1.90 and 1.69 V. The
   ``stress`` bench judges the whole circuit.

A series chain of long pull-down devices lets its inner nodes float up
   The sense node's pull-down was six nfet_g5v0d10v5 devices of L = 20 um in series, since the
   kit's continuous thick-oxide model stops at L = 20.2 um. In the -5 dBm fast cold start of the
   ``stress`` bench at tt the inner nodes of the chain, coupled to the store and carrying
   picoamperes, rose to 5.53 V against vss at about 1 us, over the device limit. Fix: the chain
   is one res_xhigh_po_0p35 resistor of L = 125 um (about 714 kOhm), which has no floating inner
   node. Clamp bench (``signoff sim ... clamp``, schematic): 1.632, 1.727 and 1.505 V at 140 uA
   (tt, ss_cold, ff_hot); leakage 534 nA at 1.25 V (tt), 1159 nA at 1.45 V (ss_cold), 742 nA at
   1.10 V (ff_hot).

The clamp leaked over its budget near the ss_cold threshold
   The leakage allowed is 10% of the -12 dBm current at each corner's highest rising threshold
   plus three sigma. At ss_cold the rising threshold is 1.480 V, and the resistor clamp leaked
   about 1.2 uA at 1.45 V and 6.0 uA at 1.55 V, so near 1.53 V it took about 4 uA. The redesign
   below leaks 0.36 uA at 1.40 V at ss_cold.

The clamp is redesigned without res_xhigh_po
   ngspice drops res_xhigh_po's temperature coefficient, so the 714 kOhm pull-down above could
   not be trusted at 0 C and 70 C. The plain diode stack was tried again first: two stacked
   devices in weak inversion slope at least about 150 mV per decade at 0 C, so going from 2 uA to
   140 uA at ss_cold takes 0.36 to 0.55 V where 0.30 V is available (two nfet_g5v0d10v5 of
   W = 200 um, L = 0.5 um with bodies on sources: knee 1.382 V and 140 uA at 1.794 V at ss_cold,
   but a knee of 0.931 V at ff_hot). Swapping in a res_high_po of the same value left the knee
   drifting about 3.1 mV/K, and over 60 level-shifter and resistor choices the 140 uA voltage at
   ss_cold less the ff_hot knee stayed at 0.50 to 0.55 V against 0.55 V available. A native
   sink alone stopped the drift but could not charge the shunt gates (a 140 uA edge peaked at
   2.92 V at ss_cold), and a thick-oxide shunt drifted more. Fix: a pfet_g5v0d10v5 level shifter
   (W = 10 um, L = 3 um) over a res_high_po pull-down of about 1.4 MOhm, plus a small
   nfet_03v3_nvt sink with a res_high_po degeneration that grows with heat and fast process, and
   two 600 um nfet_01v8 shunts at L = 0.5 um. Clamp bench (``signoff sim signoff/ribar.toml clamp
   --corner C`` at commit d63a3ce, schematic): knee (2 uA) 1.554, 1.434 and 1.269 V, 140 uA at
   1.735, 1.636 and 1.511 V, for ss_cold, tt and ff_hot; leakage 0.36 uA at 1.40 V at ss_cold.
   The stress bench gave 1.872 V at ss_cold and 1.533 V at ff_hot (same commit, schematic).
   Under mismatch (``signoff sim signoff/ribar.toml clamp --corner C --samples 30`` at commit
   0d8c0a2, schematic, 30 samples at each corner) the knee spreads over 12 mV at every corner
   (sigma 2.7 to 2.9 mV: 1.428 to 1.440 V at tt, 1.547 to 1.559 V at ss_cold, 1.262 to 1.274 V
   at ff_hot), the 140 uA level has a sigma of 3.1 mV, and the leakage near each threshold moves
   by about 4% (sigma 15 nA at 1.15 V at tt, 11.8 nA at 1.40 V at ss_cold, 21 nA at 1.15 V at
   ff_hot). The small native sink does not widen the clamp's spread.

Load switch
-----------

A minimum-length pass device leaks at ff_hot
   A 40 um pfet_01v8 at L = 0.15 um dropped 50 mV at ss_cold and leaked 166 nA at ff_hot.
   L = 0.18 um cuts the leakage about 200 times, and W = 120 um restores the drop (21 mV at
   ss_cold, ``signoff sim ... loadsw``).

Layout
------

The drawn rectifier detuned the match
   The extracted pins carry about 33 fF each to vss, and the rectifier's input moved from 6878 ohm
   with 101 fF (schematic) to 7085 ohm with 132 fF. On the old match the rectifier's own bench gave
   22.41% at tt. Fix: ``python3 -m ribar.match`` designs the match on the extracted cell (Ls 84.68
   nH, Cp 48.93 fF), and the same bench gives 42.60% (``signoff run signoff/rectifier.toml``).

Via landings failed Magic's rules
   Metal must run 0.03 um past a via1 on at least one side, which gave 640 errors in the first
   draw, and the substrate tap needed 0.08 um of local interconnect around its contact (li.5).
   Fix: every via gets metal pads, and the tap its local interconnect.

The off-half gate drive read wrong on the extracted cell
   The extracted netlist lists each 5 um finger as its own device, with its terminals in either
   order, so picking the four widest devices of a stage chose arbitrary fingers and gave 0.899 V
   at tt. Fix: every MOSFET at least a tenth as wide as the widest counts as a main device, and a
   finger's source is found from its body. The figure is then 0.628 V at tt (``pce`` bench).

The drive nodes carry twice the wiring budget
   Each drive node has about 22 fF to AC ground against the 10 fF budget, and about half of it is
   finger-to-finger coupling inside the kit's device layouts. The extracted PCE (67.50% at tt) is
   not below the schematic's (67.31%), since the match absorbs it, so this stays listed rather
   than redrawn.

The detector's comp wiring sets most of its extra release delay
   comp is driven by the starved pair and mirror, so its wiring adds straight to the release. In
   the cell of commit d71b14a it carries 7.3 fF of wiring, although the Schmitt trigger's inputs
   and MQR sit between the halves of MP2 and ML2 (a first draw with the Schmitt trigger beside the
   pair needed about twice the length). The extracted release is 0.510, 0.521 and 0.313 us at tt,
   ss_cold and ff_hot, against 0.350, 0.406 and 0.224 us on the schematic (``signoff run
   signoff/detector.toml``). With only comp's wiring capacitors deleted from that extracted netlist
   the bench gives 0.414 us at tt and 0.393 us at ss_cold, so each femtofarad on comp costs 13 to
   18 ns. That cell released above 0.5 us at tt and ss_cold, and the cell of commit c0c7def at
   fs_cold, sf_hot and ss_hot (0.648, 0.576 and 0.541 us).

   The tail boost of commit 5bcdf45 (CB, MT2 and MBD) wins the margin back, but its 4/4 mirror
   is drawn in W = 2 fingers, whose longer strips added 0.37 fF to comp. Fix: the comp strips of
   MP2 and ML2 carry metal1 only at their channel ends, and the vref strips of MN2 and MD only at
   their gate ends (the generators' via coverage). In the cell of commit 8a37f71 comp carries
   7.08 fF and vref 14.77 fF of wiring, against 7.10 and 15.07 fF at c0c7def, and the extracted
   release is 0.398 us at tt, 0.311 us at ss_cold, 0.249 us at ff_hot, 0.480 us at fs_cold,
   0.476 us at sf_hot, 0.439 us at ss_hot and 0.27 to 0.33 us at the other three corners
   (``signoff sim signoff/ribar.toml detector --corner C --samples 0`` and the same with
   signoff/detector_crossings.toml).

The divider's wells move the ss_cold threshold
   Each divider element's n-well sits on its upper node and puts 10 to 18 fF from it to vss,
   against about 8 fF to vstore from the bottom plates over the ladder's well. At ss_cold the
   divider carries so little current that even the 0.5 mV/us ramp divides off the static ratio:
   the extracted rising threshold is 1.086 V against 1.057 V on the schematic, and 1.058 V with the
   divider nodes' wiring capacitors deleted (same run, edited netlist), with 215 mV of hysteresis
   against 176 mV. It stays inside the design target. A node is balanced when its capacitance to
   vss and to vstore are in the ratio of its voltages to vstore and to vss, but 28 fF added from
   vtap to vstore alone, which brings the rising threshold back to 1.055 V, moved the ss_cold
   release from 0.521 to 0.580 us, so nothing was added.

Natives cannot share a guard ring strip side by side
   Two nfet_03v3_nvt abutted left and right leave slivers of the native implant 0.01 um wide and
   0.04 um apart (hvntm.2), and a thick-oxide NMOS 0.47 um from a native breaks the spacing of
   medium-voltage diffusion to tap (diff/tap.3). Fix: the script's rows set natives and thick-oxide devices 0.8 um apart.
   A via2 pad 0.93 um above a MIM also breaks capm.11 even where its spine lands on the same bottom
   plate, so the kick and qb landings come down from 1.3 um or more.

Model
-----

The model (model/ribar.va) gives the rectifier's current from delivered power and store voltage,
the clamp, detector and switch as smooth functions of their voltages, an internal-charge
capacitance at the store, and pg as a state that relaxes between 0 and 1. The model bench fits it
at each corner. Figures here come from ``signoff sim signoff/ribar.toml model --corner C`` on the
working tree that became commit 11084c7 and its successors (extracted rectifier, other blocks
schematic).

Delivered power moves along each held-store sweep
   The grid holds the available power and steps the store, and the delivered power then changes
   along the sweep by up to 6 dB at -16 dBm available, since the rectifier's input resistance
   rises near its open-circuit voltage. With each coefficient linear in delivered power, the fit
   blamed that change on the current and missed by 25% of a sweep's largest current. Fix: every
   coefficient is quadratic in delivered power, and the fit takes only points that carry current
   into the store. At tt the worst error is then 2.9%.

Held points above the open-circuit voltage do not follow delivered power
   Above its open-circuit voltage the rectifier returns current to the source, up to 1.3 uA at
   -16 dBm and 1.6 V at tt, while 1.8 V gives almost none. Those points are left out of the fit
   and counted (``grid_points_skipped``). The model's reverse current saturates at a tenth of the
   short-circuit current, which no cold start or record reaches.

The clamp's fit ran off at ff_hot
   A single square-law term cannot follow both the sense branch (under 1 uA up to 1.3 V) and the
   shunt. With two terms, the log fit found a far-off minimum at ff_hot (415% worst error above
   1 uA), where leakage of about 2 nA from 0.1 V up dominated the sum. Fix: points under 10 nA are
   left out and the fit starts from eighteen spreads of knee and width. The worst error above
   1 uA is then 16.5% at ff_hot and 8.4% at ss_cold, in the transition near 1.4 V.

The detector draws a spike just below its trip point
   At ff_hot the detector draws 828 nA at 0.86 V against 153 nA at 0.8 V, as the comparator
   crosses over, and the cubic missed it by 357 nA. Fix: the fit leaves out the last 30 mV before
   each trip. The spike is left out of the model.

The duty-cycled record stalled on a bare rail
   The first duty-cycled record stopped with a time step too small as a 200 uA pulse pulled the
   store through the falling threshold. With pg falling, the switch lets go of the rail, and the
   bench's sink then pulls 20 fF of rail wiring down at volts per nanosecond. Fix: the record's
   load has 1 pF of decoupling on the rail, as a real load would.

The model's pg rose late and held the store at its threshold
   The first model had one time constant, the release delay over ln 2 (3.6 us at tt), and drove
   pg and the switch in proportion to its state. Its pg then rose 2.5 us after the store crossed
   the rising threshold, where the transistor detector rises within about 0.3 us on a 1 V/us ramp,
   and under a 200 uA load the half-on switch held the store at the threshold instead of letting
   pg cycle. Beside the whole circuit on transistors (cold start at -12 dBm, tt, 200 uA for 10 us
   every 40 us) the model gave its first pg at 12.6 us and 2 rises in 80 us, the transistors 4.41 us
   and 5 rises 11.7 us apart (a trial of ``make records`` on the working tree after commit
   1c9f827). Two more faults showed once the rise was faster. A half-relaxed state lowered the
   rising threshold, since the threshold moved with the state, and a switch 3% on still carried
   the whole load, so the state hovered near 0.4 and the store near 1 V. Fix: the state rises with
   its own time constant, fitted from pg's lag behind the rising threshold on the detector bench's
   1 V/us ramp, and pg, the switch and the choice of threshold follow the state through a step at
   one half that is 0.01 wide, as the detector's logic does.

The planted clamp slip ran the model bench past its time limit
   The transistor charges ran for up to 40 us per 10 pF while waiting for 0.92 V. With the clamp
   slip at ff_hot the store settles near 0.92 V and never gets there, so the 30 pF charge ran the
   whole circuit for 120 us and the bench would have passed its 20 minutes, which counts as a
   crash, not a catch. Fix: a charge stops after 1.5 us per 10 pF, about four times what a clean
   charge takes, and a charge that never reaches 0.9 V gives no charge time. The next CI run
   (commit b6026ea) then stopped the bench in the same fault at ff_hot, where ngspice's measure of
   the 0.9 V crossing failed after the store's peak had passed 0.9 V. The crossings are now found
   in Python from the written waveform, and that fault run gives t_pg_us = 100 at ff_hot
   (``signoff sim signoff/ribar.toml model --corner ff_hot`` on a patched copy).

Sign-off time
-------------

The whole CI run did not fit a two-core machine
   At 04f439f the searching, model, cold-start and plain benches took about 147 CPU-minutes at the
   three corners (table below), before the clamp fault's reruns and the detector's 226 runs, so a
   two-core machine would have needed well over an hour for the sign-off, and more than CI's 120
   minutes once the next rows come. The searches took most of it: the power loop mended half its
   error a run, the secant overshot at the clamp's knee, the en-high stress search started from
   scratch and 2000-cycle run-ons ran where 600 would do (entries of Store search above); the pce20
   searches took 21 and 20 runs at tt and ss_cold in the CI run of b7244e6. The plain bench
   computed every comparison of these notes though its row needs only the pair at -5 dBm, and the
   model bench held every level of its rectifier grid for 600 cycles (1500 for the first) at every
   power. Fix: the search changes of Store search; the plain bench's other comparisons moved to
   ``make plain``; the model grid's holds follow the drive (600 cycles at -20 dBm, 400 at -16 dBm,
   300 above) and the -20 and -16 dBm staircases stop at 1.0 and 1.6 V, above which the rectifier's
   current is reversed or within 10 nA of zero at every corner (next entry). No row, corner, sample count or
   limit changed, and the PCE runs still settle 200 cycles and average 100. Each searching bench's
   time-out comes from its cycle bound (at most 12500 RF cycles with the presettle and run-ons) at
   about 0.07 CPU-s a cycle, doubled for a machine twice as slow: 30 minutes for pce, vout and
   pce20 and 130 for the stress bench's two searches and cold start, against 2 to 6 CPU-minutes
   measured for each.

   CPU time of each bench and corner, user and system time of the sim and all it waited for. The
   before column is ``signoff sim signoff/ribar.toml BENCH --corner C -j 1`` at 04f439f, seven sims
   side by side on eight cores; the after column is ``python3 -m ribar.cputime -j 4`` (what ``make
   cputime`` runs) at b9d764d, four sims side by side on four cores beside a CI run on two others.
   Both simulate the extracted rectifier and detector with the clamp and load switch as schematics.
   Benches with no before figure were not timed at 04f439f.

   ============ ======== ============= ============
   Bench        Corner   Before (s)    After (s)
   ============ ======== ============= ============
   pce          tt       351           164
   pce          ss_cold  420           259
   pce          ff_hot   251           129
   vout         tt       287           158
   vout         ss_cold  301           126
   vout         ff_hot   219           110
   pce20        tt       763           179
   pce20        ss_cold  842           337
   pce20        ff_hot   197           160
   plain        tt       568           40
   stress       tt       544           292
   stress       ss_cold  785           343
   stress       ff_hot   446           275
   model        tt       658           343
   model        ss_cold  637           348
   model        ff_hot   660           355
   coldstart    tt       270           246
   coldstart    ss_cold  399           383
   coldstart    ff_hot   200           202
   all above             8798          4449
   ============ ======== ============= ============

   The same cputime run gives the rest of the sign-off's benches: the detector bench of ribar 113,
   126 and 105 s (tt, ss_cold, ff_hot), the load-switch bench 1 s a corner, the rectifier
   configuration's bench 27, 25 and 30 s, the detector configuration's 8, 6 and 7 s, and the
   crossed-corner detector runs 111, 96, 154 and 136 s (sf_cold, sf_hot, fs_cold, fs_hot): 5395
   CPU-s for every bench and corner that a row needs. The whole CI run of b9d764d, with the
   netlists, layout, tests, DRC, LVS, extraction and the planted faults' reruns, took 1065 s of
   wall time and 6353 CPU-s (105.9 CPU-minutes) on a clean clone on eight cores, and 3416 s of wall
   time and 6607 CPU-s (110.1 CPU-minutes) on a clean clone restricted to two cores (``taskset -c
   0,1 bash .ci/run``), both with an empty HOME and both ending with every verdict as before. The
   two runs gave the same figures in every row. On two cores the ribar configuration's rows took
   2500 s of wall time and its two planted faults 654 s. A later 8-core run of a29f044, whose
   benches are those of b9d764d, gave the same figures in 1107 s of wall time and 6705 CPU-s
   (111.7 CPU-minutes), so the CPU time of one piece of work moves by about 5% between runs, and
   the whole run sits 7% to 12% under its budget.

Stopping the -20 dBm staircase at 1.0 V moved the low-power records
   The model's rows stayed met with the staircase stopped at 1.0 V (coldstart_model 4.045, 6.167
   and 2.519 us and model_agreement 2.54, 7.10 and 0.77% at tt, ss_cold and ff_hot in the CI run of
   b9d764d), but ``make records`` at b9d764d moved the cold-start records between -20 and -16 dBm
   available against ``make records`` at 5d2fe1e: at ss_cold, -17 dBm available became -23.09 dBm
   delivered in place of -22.12 dBm, and the cold start 54.9 us in place of 43.9 us; at tt the
   moves were below 4%. The records give each available power the delivered power averaged over the
   held levels up to the corner's rising threshold (1.475 V at ss_cold). At ss_cold and -20 dBm the
   run delivers 2.6 uW with the store held at 1.2 and 1.4 V against 0.1 to 1.1 uW at 1.0 V and
   below, so dropping those two levels lowered the -20 dBm average from -29.77 to -33.61 dBm and
   the drive interpolated at -17 dBm by about 1 dB.

   Holding 1.2 and 1.4 V at -20 dBm again (commit f4e3e78) restored that average but put a forward
   point of 2.8 nA at 1.2 V into the rectifier fit, whose worst error at ss_cold rose from 2.6% to
   100% of the -20 dBm group's largest current (model_agreement 6.46% at ss_cold; ``make records``
   at f4e3e78, stopped after the fit). That change was reverted: the fit keeps its forward points,
   and the records below -16 dBm available stand as ``make records`` at b9d764d gives them. Which
   average is nearer a transistor cold start at -17 dBm was not run; the records say how their
   delivered power is taken.

Kit
---

Model limits met
   nfet_01v8 at L = 20 um aborts at ss ("Pclm is not positive"), and nfet_g5v0d10v5 has no
   model at L = 40 um.
