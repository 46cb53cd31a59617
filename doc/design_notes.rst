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
   The largest off-half |Vgs| of a main device at ff, 70 C, store 1.8 V is 0.39 to 0.59 V, against a
   threshold of about 0.30 V there, so the 100 mV margin of the plan is missed. Meeting it would
   need four gate nodes or stronger attenuation, which costs efficiency at low power.

Store search
------------

Restarting a run from an operating point kicked the coupling capacitors
   The first search restarted each run from the saved node voltages through ngspice's operating
   point. With the pins held, that operating point drives a DC current through the match
   inductors, and each restart kicked the coupled gate nodes by tens of millivolts, so the same
   2.87 mV drift came back on every run. Fix: each run restarts at the instant the inductor current
   rises through zero, with the source at that phase and without an operating point (uic).

Short secant steps follow noise
   At 100 kOhm a secant over a 2 mV precharge step read mostly run-to-run noise and threw the
   next precharge 0.12 V away. Fix: the slope is updated only over steps of 5 mV or more and
   within a plausible range, and a step is at most 0.15 V.

Detector
--------

The reference follows the store
   The reference stack is biased from the store by a gate-grounded device, which runs in triode,
   so the reference rises 0.3 to 0.67 V per volt of store. The divider ratio then sits close to
   that slope and multiplies spread by about three: the rising threshold is 1.158 V at tt but
   1.480 V at ss_cold, with 674 mV of hysteresis there (``signoff sim ... detector``). A bias that
   ignores the store (a zero-Vgs leakage source) gave only picoamperes at tt and fifty times more
   at ff_hot, so it was dropped. This spread stays open.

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

Release delay
   pg releases 1.1 us after the store crosses the falling threshold at tt, against the 0.5 us
   budget, because the comparator tail and sink currents are small. This stays open.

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
   ramp. With a 140 uA step the store overshoots to 2.26 V at tt in a hand deck, over the 1.95 V
   device limit. This stays open and is judged by the stress bench.

Load switch
-----------

A minimum-length pass device leaks at ff_hot
   A 40 um pfet_01v8 at L = 0.15 um dropped 50 mV at ss_cold and leaked 166 nA at ff_hot.
   L = 0.18 um cuts the leakage about 200 times, and W = 120 um restores the drop (21 mV at
   ss_cold, ``signoff sim ... loadsw``).

Kit
---

Model limits met
   nfet_01v8 at L = 20 um aborts at ss ("Pclm is not positive"), and nfet_g5v0d10v5 has no
   model at L = 40 um.
