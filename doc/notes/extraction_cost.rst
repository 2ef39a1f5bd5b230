Merged extraction of the core
=============================

Every bench that holds the drawn core simulates its extracted netlist. Magic
writes each finger of a split device and each dummy as a device of its own
(275 MOSFETs, 79 resistor segments and 690 wiring capacitors), and ngspice
evaluates every one. The sign-off configurations therefore give the core a
merged netlist in their ``extracted`` key, ``build/extracted_merged/core.spice``,
which ``make extracted`` builds from the netlist that ``signoff extract`` writes.

What the merge does
-------------------

``scripts/merge_extracted.py`` reads the flat netlist and changes only the
kit's MOSFETs:

- MOSFETs with the same model, the same four nets and the same sizes and other
  parameters become one instance. Drain and source may be exchanged, because
  the kit's devices are symmetric, and the junction areas and perimeters
  (ad, as, pd, ps) are then exchanged with them. The instance keeps the first
  device's name and the mean junction geometry of the set, and gets ``m`` and
  ``mult`` both equal to the number of devices.
- MOSFETs whose four terminals are all on one net (shorted dummies) are
  dropped.
- Capacitors, resistors and every other line are kept as they are.

``m`` multiplies the device in ngspice and in LVS. ``mult`` enters the kit's
models only in the mismatch term of the threshold voltage, which is divided by
``sqrt(l*w*mult)``, so one merged instance has the threshold spread of N
independent devices in parallel. Note that the merged netlist does not draw
the same random numbers as the one that it replaces, so a sampled figure moves
within its sampling error.

The script fails with a message, and writes nothing, on a line that it cannot
read, on a MOSFET without four nets and on a device that already has ``m`` or
``mult``. On the core it prints::

   merge_extracted: 249 MOSFETs merged into 46 instances, 26 shorted dummies
   dropped, 690 capacitors kept, wrote build/extracted_merged/core.spice

With the key in place, ``signoff run signoff/core.toml`` matches the merged
netlist with the schematic (156 devices and 16 ports) and finds 1993 fF of
wiring in it, which is all of Magic's. Note that ``signoff extract`` then
returns the merged netlist in place of Magic's, so ``make extracted`` takes
Magic's through a configuration of the core that has no ``extracted`` key,
written in ``build/extracted_merged/``.

Results
-------

The figures below were made on 23 December 2026 at tt, with every block other
than the core on its schematic. The first column is the netlist that
``signoff extract`` writes, the second is the merged one. The wake deck was
run with::

   signoff sim signoff/breve_loop.toml wake --corner tt --out OUT -j 1

without and with the ``extracted`` key of the core.

=====================  ==============  ==============
Wake figure            As extracted    Merged
=====================  ==============  ==============
valid_us               65.26612        65.26612
mean_fs                0.249972233     0.249972456
power_uw               89.368056       89.368056
x1_peak_v              0.1039389       0.1039389
x2_peak_v              0.07928309      0.07928251
CPU, whole command     147.3 s         85.6 s
CPU, ngspice alone     about 143.7 s   82.0 s
Whole, per clock       0.854 s         0.496 s
ngspice, per clock     about 0.833 s   0.475 s
=====================  ==============  ==============

The whole command was timed with ``/usr/bin/time -v``. The ngspice process of
the merged run was read from ``/proc`` while it ran, and the rest of that
command took 3.6 s. The same overhead was taken off the run as extracted. The
clock of the deck starts at 3 us and it stops at 340 us, which is 172.5
periods of 512 kHz. The merged core costs about as much per clock as the
schematic core (0.49 s per period with the whole command).

The offset bench was run with 30 samples at the default seeds, once on each
netlist::

   signoff sim signoff/breve_loop.toml offset --corner tt --out OUT -j 1

==========================  ==============  ==============
Offset (30 samples, tt)     As extracted    Merged
==========================  ==============  ==============
Mean                        -0.005 mV       0.071 mV
Sigma                       0.363 mV        0.388 mV
\|mean\| + 3 sigma          1.093 mV        1.235 mV
==========================  ==============  ==============

The two sets are different draws. The means differ by 0.08 mV against a
standard error of 0.10 mV for the difference, and the ratio of the sigmas
(1.07) is well inside the spread of two 30-sample estimates (about 0.7 to 1.4
at 95%), so the two agree within the sampling error.
