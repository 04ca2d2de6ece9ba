Yelgate datasheet
=================

Yelgate is a storage-capacitor supervisor with a gated 0.8 V LDO, in IHP SG13G2,
for battery-less harvesting tags. It watches a storage node (VSTORE) that a
rectifier charges, and it takes its own supply from that node. When the node rises
through Vhigh (1.60 V), EN is asserted, the LDO starts and your load may run. When
the node has fallen to Vlow (1.20 V), EN is released and the LDO output is pulled to
ground. Both thresholds are untrimmed, and there are no trim pins. Between bursts the
IP sleeps at about 220 nA.

The thresholds come from a subthreshold beta-multiplier reference (VREF, 0.40 V),
an rhigh divider and a continuous-time comparator. The divider taps a 20 MOhm sleep
string at 1/4 of the node for Vhigh, and an EN-switched 1.2 MOhm burst string at 1/3
for Vlow, so the taps follow a node that falls at about 180 mV/us. The comparator is
biased at nanoamps in sleep and raised to microamps while EN is high. The LDO
regulates twice the reference (VREF2, 0.80 V) with a five-transistor error amplifier
and a PMOS pass device. It is enabled one stage ahead of EN and disabled only after
EN has fallen, so it regulates before your load turns on and stays on until the load
is off.

.. code-block:: text

               VSTORE (1.1 to 1.8 V, the only supply)
      ┌────────────┬──────────────┬──────────────┬──────────────┐
   ┌──┴────────┐ ┌─┴──────────┐ ┌─┴──────────┐ ┌─┴───────────┐ ┌┴─────────┐
   │ reference │ │ divider    │ │ comparator │ │enable_buffer│ │ ldo      │
   │ VREF  ────┼─┼────────────┼►│ INN        │ │ NAND(OUT,   │ │          │
   │ VREF2 ────┼─┼────────────┼─┼────────────┼─┼─────────────┼►│ 5T amp + ├──► VOUT
   │ PBIAS ────┼─┼────────────┼►│ bias       │ │   RDY)      │ │ hv PMOS  │
   │ RDY   ────┼─┼────────────┼─┼────────────┼►│ EN stage,   │ │ pass     │
   └───────────┘ │ SENSE ─────┼►│ INP   OUT ─┼►│ ENB NOR ────┼►│ enable   ├──► EN (load)
                 └─────▲──────┘ └─────▲──────┘ └──────┬──────┘ └──────────┘
                       └── EN ────────┴───────────────┘

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VSTORE
     - supply
     - Storage node and the only supply. The storage capacitor and the harvester
       connect here.
   * - VOUT
     - output
     - 0.80 V for 20 to 200 uA while EN is high, pulled to ground in sleep. It
       carries 10 pF of on-chip output capacitance.
   * - EN
     - output
     - High, at the node level, while your load may run. Rated for 5 pF to ground,
       for example the gate of a load switch.
   * - VSS
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - Storage node VSTORE in operation
     - 1.1 to 1.8 V
     - The LDO is characterized over this range.
   * - Storage capacitor
     - 1.1 nF
     - The only value simulated. The cycle, gap and sag testbenches hold exactly
       1.1 nF at every corner. The other whole-circuit testbenches use a cap_cmim
       store, which is 1.1 nF at tt, 1.21 nF at ss_cold (wcs) and 0.99 nF at
       ff_hot (bcs).
   * - Load on VOUT while EN is high
     - 20 to 200 uA
     -
   * - Load on EN
     - up to 5 pF
     - Every whole-circuit testbench carries 5 pF.
   * - Temperature
     - 0 to 70 C
     -
   * - Harvester
     - more than 1 uA at every node level up to 1.45 V
     - The testbenches charge the node from 2.0 V behind 100 kOhm.

Electrical characteristics
--------------------------

The figures come from ``signoff run signoff/yelgate.toml`` on the circuits and benches
of commit 07480db, unless the row names another run. Corners: tt is tt MOS at 27 C.
ss_cold is ss MOS with wcs passives and HBT at 0 C. ff_hot is ff MOS with bcs
passives and HBT at 70 C. Minimum and maximum are taken over the three corners only,
and typical is tt. The spread from mismatch is given as a sigma in the next section.

Every figure in the table is simulated on a netlist in which the reference, the
divider and the comparator's input pair are extracted (C only), while the rest of the
comparator, the enable buffer, the LDO and the top-level wires are schematic with
estimated wire loads. The sign-off labels such a figure schematic, and so does the
View column. Only the last two rows come from the model, and the first of them compares
the model with the same netlist on a slow ramp.

.. list-table::
   :header-rows: 1

   * - Parameter and conditions
     - Min
     - Typ
     - Max
     - Limit
     - Bench
     - View
   * - Sleep current, node at 1.4 V
     -
     -
     - 232.2 nA
     -
     - sleep
     - schematic
   * - Sleep current, node at 1.4 V, 70 C
     -
     -
     - 281.2 nA
     -
     - sleep
     - schematic
   * - Vhigh, 0.1 mV/us rise
     - 1.5983 V
     - 1.5996 V
     - 1.6074 V
     - 1.50 to 1.70 V
     - thresholds
     - schematic
   * - Vlow, 0.1 mV/us fall
     - 1.1947 V
     - 1.1964 V
     - 1.2029 V
     - 1.13 to 1.27 V
     - thresholds
     - schematic
   * - Hysteresis, Vhigh minus Vlow
     - 0.403 V
     - 0.403 V
     - 0.405 V
     - at least 0.32 V
     - thresholds
     - schematic
   * - Vhigh drift, highest minus lowest at 0, 27 and 70 C
     - 0.62 mV
     - 0.62 mV
     - 0.90 mV
     - at most 20 mV (stretch)
     - drift
     - schematic
   * - Node at the rising EN edge, charged from the harvester
     - 1.628 V
     - 1.628 V
     - 1.635 V
     - 1.50 to 1.70 V
     - cycle
     - schematic
   * - Node at the falling EN edge, 20 uA
     - 1.175 V
     - 1.177 V
     - 1.192 V
     - at most 1.27 V
     - cycle
     - schematic
   * - Node at the falling EN edge, 200 uA
     - 1.114 V
     - 1.115 V
     - 1.116 V
     - at most 1.27 V
     - cycle
     - schematic
   * - Disable lag under the static Vlow, 200 uA
     - 81.2 mV
     - 81.2 mV
     - 85.4 mV
     - at most 30 mV, **missed**
     - cycle
     - schematic
   * - EN edges in one cycle, rising and falling
     - 1 and 1
     - 1 and 1
     - 1 and 1
     - exactly 1 and 1
     - cycle
     - schematic
   * - VREF at the rising EN edge
     - 0.3996 V
     - 0.4000 V
     - 0.4024 V
     - 0.36 to 0.44 V
     - cycle
     - schematic
   * - LDO output, 20 and 200 uA, node 1.1 to 1.8 V
     - 0.793 V
     - 0.799 V (20 uA, 1.4 V)
     - 0.806 V
     - 0.76 to 0.84 V
     - ldo
     - schematic
   * - LDO phase margin, same points
     - 54.8 deg
     - 64.5 to 82.5 deg
     - 115.3 deg
     - at least 45 deg
     - ldo
     - schematic
   * - LDO gain margin, same points
     - 14.1 dB
     - 14.4 to 27.3 dB
     - 27.5 dB
     - at least 10 dB
     - ldo
     - schematic
   * - VOUT error in the burst, from 1 us after enable, 20 uA
     - 6.3 mV
     - 11.1 mV
     - 11.1 mV
     - at most 40 mV
     - cycle
     - schematic
   * - VOUT error in the burst, from 1 us after enable, 200 uA
     - 26.9 mV
     - 28.7 mV
     - 28.7 mV
     - at most 40 mV
     - cycle
     - schematic
   * - LDO settling after enable to within 2% of VOUT 50 ns before the falling EN
       edge, 20 uA
     - 265 ns
     - 441 ns
     - 775 ns
     - at most 1000 ns
     - cycle
     - schematic
   * - LDO settling after enable to within 2% of VOUT 50 ns before the falling EN
       edge, 200 uA
     - 476 ns
     - 476 ns
     - 853 ns
     - at most 1000 ns
     - cycle
     - schematic
   * - VOUT error in the second burst, from 1 us after enable, 20 uA
     - 5.4 mV
     - 9.3 mV
     - 10.8 mV
     - at most 40 mV
     - cycle
     - schematic
   * - VOUT error in the second burst, from 1 us after enable, 200 uA
     - 25.6 mV
     - 31.3 mV
     - 36.6 mV
     - at most 40 mV
     - cycle
     - schematic
   * - LDO settling in the second burst, as above, 20 uA
     - 242 ns
     - 308 ns
     - 480 ns
     - at most 1000 ns
     - cycle
     - schematic
   * - LDO settling in the second burst, as above, 200 uA
     - 578 ns
     - 642 ns
     - 642 ns
     - at most 1000 ns
     - cycle
     - schematic
   * - Node at every rising EN edge after a 5 ms gap in the harvest
     - 1.628 V
     - 1.628 to 1.629 V
     - 1.668 V
     - 1.50 to 1.70 V
     - gap
     - schematic
   * - Node at every rising EN edge, node forced down to 0.5 V and back
     - 1.606 V
     - 1.606 V
     - 1.615 V
     - 1.50 to 1.70 V
     - sag
     - schematic
   * - Rising EN edges below a 1.45 V node in the gap and sag benches
     - 0
     - 0
     - 0
     - 0
     - gap, sag
     - schematic
   * - Highest VOUT from enable to 1 us after disable, 20 uA
     - 0.811 V
     - 0.813 V
     - 0.838 V
     - at most 0.84 V
     - cycle
     - schematic
   * - Highest VOUT from enable to 1 us after disable, 200 uA
     - 0.800 V
     - 0.803 V
     - 0.806 V
     - at most 0.84 V
     - cycle
     - schematic
   * - IP supply current 2 us after the falling EN edge, 20 uA
     - 0.210 uA
     - 0.247 uA
     - 0.412 uA
     - at most 1 uA
     - cycle
     - schematic
   * - IP supply current 2 us after the falling EN edge, 200 uA
     - 0.222 uA
     - 0.236 uA
     - 0.396 uA
     - at most 1 uA
     - cycle
     - schematic
   * - Node fall in the 100 us after the falling EN edge, 20 and 200 uA
     - 0.61 mV
     - 0.61 / 0.75 mV
     - 0.90 mV
     - at most 10 mV
     - cycle
     - schematic
   * - VOUT 4 ms into sleep, node at 1.4 V
     - 0.012 mV
     - 0.018 mV
     - 0.034 mV
     - at most 50 mV
     - sleep
     - schematic
   * - VOUT before a second burst, after a 4 ms recharge
     - 0.011 mV
     - 0.015 mV
     - 0.028 mV
     - at most 50 mV
     - recharge
     - schematic
   * - Highest VOUT in that second burst
     - 0.803 V
     - 0.804 V
     - 0.820 V
     - at most 0.84 V
     - recharge
     - schematic
   * - Highest supply current while the node charges from zero to 1.45 V, EN low
     - 0.560 uA
     - 0.708 uA
     - 0.986 uA
     - at most 1 uA
     - powerup
     - schematic
   * - VREF 50 us after a 1 us or 1 ms ramp, over its running value
     - 0.9950
     - 1.0000 to 1.0053
     - 1.0053
     - 0.99 to 1.01
     - startup
     - schematic
   * - Rising EN edges below a 1.45 V node, 1 us and 1 ms ramps
     - 0
     - 0
     - 0
     - 0
     - startup
     - schematic
   * - VREF shift 1 us after an EN edge, node at 1.6 V
     - 0.32 mV
     - 0.32 mV
     - 0.58 mV
     - at most 1 mV (stretch)
     - kick
     - schematic
   * - VREF2 shift 1 us after an EN edge, node at 1.6 V
     - 2.38 mV
     - 2.45 mV
     - 7.52 mV
     - at most 2 mV (stretch), **missed**
     - kick
     - schematic
   * - Model Vhigh minus the transistors' Vhigh
     - +3.98 mV
     - +4.43 mV
     - +5.46 mV
     - at most 10 mV in magnitude
     - model
     - model and schematic
   * - Model Vhigh
     - 1.6022 V
     - 1.6040 V
     - 1.6129 V
     - 1.50 to 1.70 V
     - model
     - model

The typical LDO output is the tt point at 20 uA and a 1.4 V node.

These rows are not met, and stand open with their best figure above or, for the Vhigh
sigma, in the next section:

* The Vhigh sigma is 27.6 mV against 20 mV. In the block sigmas of the yield record,
  VREF carries about 6 mV of sigma (24 mV at the node) and the comparator about 3.3 mV
  (13 mV at the node).
* The disable lag at 200 uA is 81.2 mV at best against 30 mV, because VREF sags while
  the node falls at 180 mV/us.
* The VREF2 shift at an EN edge is 2.38 mV at best against its 2 mV stretch goal, and
  7.52 mV at ss_cold.

Three met rows have little margin: the power-up current at ss_cold (0.986 of 1 uA),
the highest VOUT at ff_hot and 20 uA (0.838 of 0.84 V) and VREF 50 us after the 1 us
ramp at ss_cold (0.9950 against at least 0.99).

Mismatch and yield
------------------

Mismatch spreads the thresholds of one part from the next. The table gives that
spread at tt as a sigma and as the range of the mean plus and minus three sigma,
outside which about 0.3% of parts fall for a normal spread. The corner figures above
are those of a part without mismatch.

The transistor figures come from the 30 fixed-seed mismatch samples of the
thresholds bench at tt in the sign-off run of the table above (threshold core
extracted, labelled schematic), read from each sample's output. A sigma from 30 samples is itself known only to within 0.796 to 1.344
times its value (95%, chi-square with 29 degrees of freedom), which the table gives
as an interval. The model figures come from the million parts a corner of
doc/yield.rst, drawn from block sigmas that were also taken from 30 samples.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Mean
     - Sigma
     - Mean plus and minus 3 sigma
     - Limit
     - Source
   * - Vhigh, transistors
     - 1.5861 V
     - 27.6 mV (95% interval 22.0 to 37.1 mV)
     - 1.503 to 1.669 V
     - sigma at most 20 mV, **missed**
     - thresholds bench, schematic
   * - Vhigh, model
     - 1.6040 V
     - 27.1 mV
     - 1.523 to 1.685 V
     - 1.50 to 1.70 V
     - yield record, model
   * - Vlow, transistors
     - 1.1874 V
     - 19.9 mV (95% interval 15.8 to 26.7 mV)
     - 1.128 to 1.247 V
     - 1.13 to 1.27 V
     - thresholds bench, schematic
   * - Vlow, model
     - 1.1967 V
     - 20.8 mV
     - 1.134 to 1.259 V
     - 1.13 to 1.27 V
     - yield record, model
   * - Hysteresis, transistors
     - 0.399 V
     - 11.2 mV
     - 0.365 to 0.432 V
     - at least 0.32 V
     - thresholds bench, schematic
   * - Hysteresis, model
     - 0.407 V
     - 10.2 mV
     - 0.377 to 0.438 V
     - at least 0.32 V
     - yield record, model

The sign-off holds only the Vhigh sigma to a limit, and the specification sets none
for the Vlow and hysteresis sigmas. The model's hysteresis sigma is small beside those of
the thresholds, because VREF is shared by both thresholds and the two comparator
offsets of a part are strongly correlated (0.99 in the 30 block samples at each
corner).

The untrimmed yield counts a part good when Vhigh, Vlow and the hysteresis are all
within their limits. It is given for each corner with the range that follows from
the block sigmas: the yield with every block sigma at 0.796 and at 1.344 times its
30-sample value. That range is far wider than the randomness of the million draws,
whose 95% interval is under 0.01% wide. All the yield figures come from the model, on
block parameters made on commit ff9233b by ``make yield`` (the record doc/yield.rst),
before the collapse detector was added and the reference redrawn. The record has not
been made again since.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed yield
     - Range, block sigmas at 0.796 to 1.344 times
   * - tt
     - 99.903%
     - 99.997% to 98.558%
   * - ss_cold
     - 99.839%
     - 99.993% to 98.188%
   * - ff_hot
     - 99.909%
     - 99.996% to 98.666%

Note that the Vhigh sigma row, at most 20 mV, is a separate limit from the yield, and
the design misses it.

Typical curves
--------------

The PNGs below are written by ``scripts/datasheet.py`` from the sign-off output of
the run of the electrical characteristics (``make datasheet`` on its
build/signoff/yelgate). Each picture
names its bench, corner and view.

.. figure:: img/cycle.png

   One charge-and-burst cycle from a node charged from zero, at 20 and 200 uA, with
   the first burst enlarged below (cycle bench, tt, schematic). The harvester is
   2.0 V behind 100 kOhm.

In this run EN stays high for 13.3 us at 20 uA and for 2.87 us at 200 uA. The node
falls from 1.628 V to 1.177 V and to 1.115 V respectively.

.. figure:: img/thresholds_temperature.png

   Vhigh on a 0.1 mV/us rise and Vlow on a 0.1 mV/us fall at 0, 27 and 70 C, with
   the process and passives of each corner (drift bench, schematic).

Vhigh moves by 0.62, 0.87 and 0.90 mV over 0 to 70 C at tt, ss_cold and ff_hot, and
Vlow by 1.45, 1.40 and 0.63 mV.

.. figure:: img/ldo_vout.png

   LDO output at 20 and 200 uA and a node of 1.1, 1.4 and 1.8 V at each corner
   (ldo bench, schematic).

.. figure:: img/ldo_loop.png

   LDO loop gain and phase at 200 uA and a 1.4 V node at each corner, with the loop
   broken at the feedback gate (ldo bench, schematic).

Note that at ss_cold and 200 uA the loop gain stays within 2 dB under 0 dB up to
about 20 MHz, where the phase is still above -95 deg. The crossover, and with it the
phase margin, therefore moves a long way for a small change in gain, which is why
that corner reads up to 115 deg.

.. figure:: img/vhigh_histogram.png

   Vhigh of the 30 fixed-seed mismatch samples at tt (thresholds bench, threshold
   core extracted) beside 10,000 parts drawn from the model with the tt parameters
   of doc/yield_parameters.csv.

The model's Vhigh sigma at tt is 27.4 mV in the 10,000 parts of the histogram (27.1 mV
in the million parts of the yield record) against the 27.6 mV of the transistors.
That difference is within sampling, because the 95% interval of a sigma of 27.6 mV
from 30 samples runs from 22.0 to 37.1 mV. The yield record was made on commit ff9233b,
before the reference was redrawn, and has not been remade. The model row of the table comes from the
model bench of the same sign-off run at each corner (model against the whole IP on a slow
ramp, threshold core extracted).

Application notes
-----------------

Choosing the storage capacitor and the load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each burst takes from the storage capacitor the energy between the two thresholds,
``E = C (Vhigh^2 - Vlow^2) / 2``, which is 0.62 nJ for 1.1 nF at 1.60 and 1.20 V. The
LDO is linear, so your load receives only VOUT times its current for the length of
the burst. In the cycle bench at tt that was about 0.21 nJ at 20 uA and 0.39 nJ at
200 uA (VOUT times the load current, integrated over the burst).

The node falls at about I/C while EN is high. With 1.1 nF that is 18 mV/us at 20 uA
and 182 mV/us at 200 uA, and the 0.4 V between the thresholds lasts 22 us and 2.2 us.
The IP itself also draws current in a burst, mostly the comparator's burst bias
(19.6 uA in the comparator testbench at tt, ``idd_burst_ua``). In the cycle bench at
tt the node fell at 34 mV/us on average at 20 uA, which, with the harvester's share,
agrees with an own draw near 20 uA. The 20 uA burst lasted 13.3 us.

The fall rate sets the disable lag. The reference and the comparator need time to
follow a falling node, so EN falls further under the static Vlow as the node falls
faster. At tt the lag was 19.1 mV at 20 uA and 81.2 mV at 200 uA, and at 200 uA the
node reached 1.115 V at the falling EN edge, only 15 mV above the bottom of the LDO's
characterized range. A larger capacitor slows the fall and shortens the lag, and a
smaller one does the opposite. Note that only 1.1 nF has been simulated.

Between bursts the harvester must recharge the capacitor from Vlow to Vhigh while the
IP sleeps. With the testbench harvester the next enable came 111 us after the first at
20 uA and 108 us after it at 200 uA (cycle bench, tt).

Power-up from zero
~~~~~~~~~~~~~~~~~~

While the node charges from zero, RDY holds EN low until the reference has run for
about 50 us (tt) and the comparator's input pair has headroom. Until RDY rises, the
LDO's pass gate is held at the node. The IP then draws at most 0.99 uA up to a
1.45 V node (powerup bench, all corners), so your harvester must supply more than
that at every node level, or the node will stop short of Vhigh. A harvester weaker
than the 100 kOhm testbench source has not been simulated. The startup bench
counts no rising EN edge below a 1.45 V node for 1 us and 1 ms ramps at any corner.
That count starts at a 0.6 V node, under which no hv device conducts.

Below 1.0 V
~~~~~~~~~~~

When the harvest stops, the IP's own sleep current discharges the 1.1 nF store at
about 0.2 mV/us (tt), so after a few milliseconds the node can be far below Vlow. As
the node sags below about 0.85 V, VREF2 loses its headroom first. Once VREF2 falls
under the core's gate voltage plus about 90 mV (0.57 V at tt, 0.64 V at ss_cold, 0.49 V
at ff_hot, with the node near 0.64, 0.72 and 0.54 V, in the gap bench with the reference
as schematic), a detector in the reference
clears the ready timer, so RDY holds EN low whatever the comparator does. When the
node comes back, the timer runs again once VREF2 has recovered, and EN rises only
when the node reaches Vhigh.

Two testbenches show this at every corner, each with 5 pF on EN and a 200 uA load
switched by EN. In the gap bench the node sleeps at 1.3 V, is left to sag for 5 ms
and is then charged by the 2.0 V / 100 kOhm harvester. It fell to 0.556, 0.677 and
0.393 V at tt, ss_cold and ff_hot, and every rising EN edge after the harvester came
back was at a node between 1.628 and 1.668 V. In the sag bench the node is forced
from 1.3 V down to 0.5 V at 0.2 mV/us, held there for 1 ms and raised at 0.5 mV/us.
EN rose once, at 1.606 to 1.615 V. Neither bench counted a rising EN edge below a
1.45 V node, reading edges down to a 0.3 V node.

During power-up, the cycle bench at tt shows VOUT rising to 0.14 V while the node
passes about 0.6 V, with EN low, before it returns to ground. Your load on VOUT must
tolerate this.

After the falling EN edge the LDO is shut down within a few microseconds, so the node
stops falling with the load. In the cycle bench the node fell at most 0.90 mV in the
100 us after the edge, and the IP drew 0.21 to 0.41 uA 2 us after it, at every corner
and both loads (the sign-off run of the table above).

The regulation of the LDO below a 1.1 V node has not been simulated.

Layout of the threshold core
----------------------------

The reference, the divider and the comparator's input pair are drawn by klayout.db
scripts in layout/ and are simulated as extracted in every whole-circuit figure
above. ``make layout-images`` writes the pictures.

.. image:: img/layout_input_pair.png
.. image:: img/layout_divider.png
.. image:: img/layout_reference.png

Regenerating the figures
------------------------

After a full ``signoff run signoff/yelgate.toml``, run ``make datasheet``, which
calls ``scripts/datasheet.py`` on build/signoff/yelgate and rewrites the PNGs in
doc/img. The script also takes several output folders of ``signoff sim``, in which
an earlier folder takes precedence and a later one fills in the runs and rows that it
lacks. It stops with an error when a file, a row or a column that it needs is
missing. ``--skip-model`` (``make datasheet DATASHEET_FLAGS=--skip-model``) leaves
out the Vhigh histogram and says so.
