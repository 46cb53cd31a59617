Design notes
============

Each entry is a design failure met while building RIBAR, with its cause and the fix. Figures are
schematic-level unless stated, from the run named beside them.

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

The MOS pull-down of the sense node tracks the wrong way
   With an ideal 10 MOhm pull-down the level-shift clamp came within 12 mV of the ss_cold knee.
   Built from six long thick-oxide triode devices, the pull-down is weaker at ss and stronger at
   ff, which moves the knee up at ss_cold (100 uA at 1.870 V against 1.80 V). This stays open
   until the rectifier's real -5 dBm current is known.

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
