Design failures
===============

Each entry gives what failed, the cause found, and the fix. Figures are from the
schematic with ``signoff sim signoff/yelgate.toml BENCH --corner CORNER``.

Reference settled 3.6% low 50 us after a 1 us ramp (ss_cold)
-------------------------------------------------------------

With 1.9 pF on VREF2, the VREF2 leg settled with a time constant near 35 us,
because the rhigh body of that leg adds about 1.5 pF of its own. VREF2 pulls the
VBE node through its 10 MOhm resistor, so VBE and with it VREF lagged. VREF read
0.384 V against 0.3985 V at 51 us.

Fix: the VREF2 filter capacitor was cut to 150 fF and the VREF one to 96 fF. The
rhigh body still filters both. The block testbench now gives a ratio of 1.009 at
ss_cold and 1.003 at tt.

Reference overshoot to 1.36 V after start-up
--------------------------------------------

A 0.5/2 um start-up device pulled the core gate down by 16 uA, and every leg
charged its output close to the node before the start-up released. VREF took
over 100 us to come back.

Fix: the start-up device is 0.5/20 um (about 3 uA), and the NMOS core units were
reduced to 2/5 um so that the core gate node recovers faster.

Operating point of the reference did not converge at ss_cold
------------------------------------------------------------

The block testbench held a second, unpowered reference for its start-up
transient. Its floating nodes stopped the operating point at ss_cold, and ngspice
went on with a wrong point (VREF 0.50 V) without an error.

Fix: the testbench uses one instance, whose source has a DC value of vdd for the
operating point and a ramp from zero for the transient, and sets nodesets on every
node of the core. At the top level the operating point still does not converge, so
the startup bench takes the running VREF from a second copy held at vdd whose core
starts from its running point (``.ic`` with ``uic``).

Comparator output high at power-up when RDY rose
------------------------------------------------

PBIAS carries about 3.5 pF (its decoupling capacitor and the gates of the
comparator and LDO bias devices), and 10 nA pulled it down from the node in over
100 us. The comparator was therefore still unbiased when RDY rose, with OUT left
high from power-up, which is the early-enable case of the design review (R1).

Fix: eight more core units sink from PBIAS while RDY is low. OUT is low 20 us
before RDY rises at tt.

Timestep too small in the npn13G2 at nanoamps
---------------------------------------------

The sleep bench stopped with "Timestep too small" naming the reference npn13G2
at 131 us, with a 5 us maximum step. Turning off the device's self-heating did not
help alone. The same run passes with a 1 us maximum step.

Fix: ``selft=0`` on the npn13G2 (a few nanowatts cannot heat it) and a 1 us
maximum step in every long bench.

Bias lost while the node charges
--------------------------------

In the cycle bench the node rises at 3 to 8 mV/us from the harvester. PBIAS had
about 8 pF to the node (two 1.9 pF decoupling capacitors and the gates of the LDO
and comparator bias devices), so the node dragged PBIAS up with about 50 nA against
a 10 nA sink. At a 1.23 V node PBIAS sat 0.28 V below the node, the comparator and
the headroom detector had no bias, and RDY did not rise.

Fix: the decoupling capacitors were removed from the comparator and cut to 150 fF
in the reference, the comparator burst legs went from 10/1 um to 5/0.5 um and the
LDO bias mirrors from 32/5 and 20/5 um to 16/2.5 and 10/2.5 um, and the PBIAS diode
carries two units (21 nA). The 20 uA cycle at tt then runs through, and sleep
current rose from 211 to 221 nA at tt. The LDO phase margin at ff_hot and 200 uA
fell from 51 to 49 degrees.

Late disable and slow settling in the cycle
-------------------------------------------

The 20 uA cycle at tt (the first whole cycle that completed) enabled at a 1.643 V
node, released EN at 1.1215 V against a static Vlow of 1.192 V, settled VOUT only
after 9.4 us and was 40.9 mV from 0.800 V at worst.

Cause: VREF and VREF2 sagged while the node fell through the burst. In the cycle
bench VREF went from 0.407 V to 0.375 V over the 16 us burst at 20 uA, and VOUT
followed VREF2 down to 0.759 V. A bench of the reference alone with its node
falling at 35 mV/us gave the same 26 mV sag, with the core VSG 6 mV low. The core
gate PG must fall with the node, and its ground-side capacitance (the XN2 drains
and the gate overlaps, about 50 fF) takes that displacement current from the
diode XP2, whose current is only about 11 nA. Every leg copies the lost current.

Fix: XCs, 51 fF of cap_cmim from the node to RS (the source of XN2). A falling node
pulls the same charge out of RS, so XN2 takes it from PG instead of from XP2. The
value came from sweeping an ideal capacitor on the falling-node bench: 20, 40, 60
and 80 fF left VREF 16.7 and 7.2 mV low and 2.6 and 12.7 mV high at the end of the
fall. With XCs the 20 uA cycle at tt gives 6.7 mV of VOUT error, 475 ns of
settling and a lag of 7.2 mV; the 200 uA cycle gives 17.5 mV, 468 ns and a lag of
43.6 mV (``signoff sim signoff/yelgate.toml cycle --corner tt``, schematic).

Disable lag at 200 uA (open)
----------------------------

At 200 uA the node falls at about 180 mV/us. The disable comes 43.6 mV (tt) and
47.1 mV (ss_cold) under the static Vlow, against a 30 mV limit. In the tt run VREF
reads 0.390 V at the disable, about 9 mV under its static value at that node, which
is 26 mV at the node, and the comparator decides about 120 ns after SENSE crosses
VREF, which is another 20 mV.

Attempts, each on the 200 uA cycle at tt (schematic, a copy of the cycle deck):

1. XCs raised from 51 to 80 and 100 fF. The lag fell to 30.8 and 23.1 mV, but the
   20 uA cycle then overshot: VREF2 rose to 0.831 V (30.7 mV of VOUT error) and EN
   fell 45 mV above the static Vlow, and the enable came 14 mV lower on the
   charging node. The compensation scales with the fall rate while the sag it
   cancels does not, so one capacitor cannot hold both loads. XCs stays at 51 fF.
2. The comparator burst legs doubled from 10 to 20 (10 uA): the lag fell from
   43.6 to 38.4 mV.
3. The output keeper cut from 5 to 2 um: the lag moved by 0.9 mV.

Status: open, with disable_lag in signoff/pending. With XCs cut to 45 fF for the
settling row (next entry) the lag is 47.4, 48.9 and 59.9 mV at tt, ss_cold and
ff_hot (``signoff run signoff/yelgate.toml``, divider and input pair extracted). What is left is a reference
that holds VREF at 180 mV/us, which needs either more core current or a held VREF
in the comparator whose hold capacitor outweighs the pair gate.

VOUT drifted through the 20 uA burst at ss_cold
-----------------------------------------------

At ss_cold and 20 uA VOUT was 0.789 V 1 us after the enable and 0.808 V just before
the disable, because VREF2 rose as the node fell (the 51 fF XCs over-compensated
at this corner). The 2% band around the final value was therefore entered only
after 3.0 us, against a 1 us limit, although the LDO itself settles in under 1 us
(block_ldo_start).

Fix: XCs was cut to 45 fF. Runs of the cycle bench (schematic):

============  ==========================  ==============================
XCs           ss_cold, 20 uA settle       200 uA lag, tt and ff_hot
============  ==========================  ==============================
51 fF         3022 ns                     43.6 and 53.8 mV
45 fF         703 ns                      47.4 and 59.9 mV
41 fF         698 ns                      49.2 and 62.1 mV
============  ==========================  ==============================

The smaller capacitor gives back 4 to 6 mV of the disable lag, which misses its
limit in every case (see above). At 41 fF the 20 uA burst error at tt rose from
6.7 to 10.0 mV, well inside its 40 mV limit.

Vhigh mismatch sigma over its limit (open)
------------------------------------------

The 30-sample fixed-seed thresholds run at tt gives a Vhigh sigma of 33.1 mV,
against 20 mV. The block testbenches split it (``signoff sim signoff/yelgate.toml
block_reference --corner tt --samples 30`` and the same for block_comparator): VREF
has a sigma of 6.07 mV, which is 24 mV at the node, and the comparator offset about
3 mV (3.5 mV in burst bias, all 30 samples), which is about 12 mV. The reference's
share comes from its PTAT current. The NMOS core pair (two 2/5 um units against
sixteen) gives a 1.7 mV sigma on 75 mV of delta VGS, and the 2/10 um PMOS mirror
units, at nanoamps, give about 2% of current mismatch a unit. The PTAT part of VREF
is about 0.16 V, so together that is about 4.5 and 4.0 mV at VREF.

Attempts, each on the reference block testbench at tt (30 samples) and then at the
three corners for its start-up figure (VREF 51 us after a 1 us ramp over its
running value, which reference_startup holds within 1%):

1. PMOS units 2/30 um and NMOS units 4/10 um: sigma 3.20 mV, but VREF overshot to
   0.78 V after the start-up and read 1.17 times its running value at 51 us.
   The NMOS units alone gave 4.62 mV and a start-up that was 20% low at 51 us.
2. PMOS units 1/30 um (moderate inversion, so less current mismatch for the same
   area), NMOS units 4/10 um and a smaller ALIVE capacitor: sigma 3.47 mV, a
   start-up ratio of 0.993 at tt, but at ss_cold the core crept up so slowly after
   the kick that RDY did not rise in 150 us, and ff_hot read 1.04.
3. A core ratio of two (four PMOS units on the diode side of the NMOS pair, which
   raises delta VGS to n UT ln 16 and charges NG twice as fast), NMOS units
   4/5 um, XRc lengthened to 2267 um to keep the current, with PMOS units of
   1/30 um (sigma 3.23 mV) or 2/20 um (3.40 mV): start-up ratios of 1.076, 1.075,
   1.042 and 1.048, 1.053, 1.021 (tt, ss_cold, ff_hot). Six variants of the kick
   (ALIVE capacitor, a second ALIVE unit, a weaker kick device, a kick into NG)
   traded the overshoot at tt and ff_hot against a slow start at ss_cold, and none
   held 1% at all three corners.

The larger devices raise the capacitance of the core gates (and in moderate
inversion their gate-source capacitance), and the core then settles from the
start-up with a time constant near 20 us at 11 nA, against about 6 us before. The
reference was left as it was. Closing the row needs either more core current,
which the sleep budget and the 300 nA stretch row at 70 C leave little room for,
or a start-up that sets the core near its running point instead of kicking it.
vhigh_sigma stands in signoff/pending.

Timestep too small at the enable edges
--------------------------------------

The whole-circuit transient benches (thresholds, cycle, recharge, drift) stop with
"Timestep too small" and name the reference npn13G2. On the thresholds ramp at tt
the run stops at 4.385 ms, the instant that the falling comparator output reaches
the threshold of the enable NAND, just before EN falls. The last accepted point is
normal (every node within the rails, EN still high).

What was run, and what it showed:

* The last step tried is the minimum step divided by 8, which ngspice takes after
  Newton fails to converge, so this is a Newton failure and not a step rejection.
* An ideal diode in place of the npn13G2 fails as well, at 4.762 ms, and is named
  instead. The npn and the diode are the only devices here with a current-based
  convergence test, so the device at VBE is blamed whatever fails.
* The run completes, with EN falling at 4.4056 ms, when the LDO and the load are
  both removed. Every variant that keeps the LDO fails at the EN fall, including
  the LDO held off.
* These left the failure exactly in place: KLU, device bypass off, 1e-17 F on every
  node, the clamp supplies of the comparator tied to the node, an ideal VREF2 and
  PBIAS for the LDO. These moved it or made it worse: reltol 1e-3 and 1e-5, abstol
  1e-9 to 1e-15, vntol, gmin, rshunt 1e12 and 1e14, trtol, chgtol, pivtol and
  pivrel, itl4, trap integration, maximum steps of 1 us, 0.2 us, 0.1 us and
  0.05 us, selft=0 and the five-terminal npn with its thermal node grounded,
  added capacitance on the buffer and comparator nodes, and splitting the long
  rhigh resistors into 560 um units.
* ``method=gear maxord=1`` (now in signoff/yelgate.toml) let one cycle run get
  through its first enable and disable edges, and the reworked comparator moved
  the thresholds failure from the rising edge to the falling one.
* The enable buffer alone, with a slowly ramped input, runs cleanly.
* Runs that pass the first enable edge show a double EN edge there: EN rises,
  falls about 8 ns later and rises again about 11 ns after that. This also appears
  without the LDO. It was not investigated further.

Cause and fix, found by running the 200 uA cycle's slow fall (27 s a run) at eight
source resistances from 100 to 150 Ohm, so that each variant was judged on eight
slightly different trajectories instead of one:

* The default truncation-error factor (trtol 7) failed 6 of 8; removing the LDO
  passed 8 of 8, the LDO held off failed 4 of 8, and itl4 of 100 failed at the same
  instants as the default, so the iteration count was never the limit.
* ``trtol=1`` passed 8 of 8, and 8 of 8 again at eight other resistances (95 to
  140 Ohm). It takes about three times the points, so each run is about twice as
  long. It is now in signoff/yelgate.toml. It tightens the step control; it loosens
  no tolerance.
* With the runs going through, the double EN edge at the first enable turned out to
  be real: OUT crosses the NAND threshold slowly in sleep bias, and when the burst
  legs and the clamps come on, D1 overshoots for a few ns and Mn3 pulls OUT back.
  Fix: a 0.5 uA keeper on OUT from a burst-leg copy, on only in a burst, and the
  TAPH mux switch driven from a local EN inverter, so that it opens as the TAPL
  switch closes rather than a whole stage earlier (ENB leads EN by a stage, and its
  switch charge had pulled SENSE 25 mV under VREF; from EN, SENSE dips about 10 mV
  and stays above VREF at tt, in a copy of the 200 uA cycle deck).
* One of the 30 fixed-seed thresholds runs (sample 18) still stopped at the falling
  edge with trtol=1. With a 0.5 us maximum step it completes. Once the divider and
  the input pair were simulated as extracted, sample 23 stopped the same way at
  4.609 ms with 0.5 us, and completes with 0.35 us and with 0.25 us (a copy of its
  deck), so the thresholds bench now uses 0.35 us. In the next CI run, samples 2,
  9 and 22 stopped the same way with 0.35 us, so a smaller step only moves the
  failure between samples. This is open: vhigh_sigma has no figure from that run
  (signoff/pending).

Status: closed for the benches that run in CI, with the figures of the last sign-off
run in README.md.

Drift bench ran its hot half at the corner temperature
------------------------------------------------------

The drift bench set ``option temp=70`` and then called ``reset`` before its second
transient. ``reset`` restores the deck's ``.temp``, so the hot run was at the
corner's own temperature: the figures were 0 to 27 C at tt, 0 to 0 C at ss_cold
(exactly 0 mV of drift) and 0 to 70 C at ff_hot. A one-diode deck showed the
same (0.5943 V at 0 C, then 0.5360 V, the 27 C value, after ``option temp=70`` and
``reset``).

Fix: the temperature is set after ``reset``. The tt figure in README.md is from the
mended bench.

First DRC run of the divider: four errors
-----------------------------------------

The kit's DRC deck found NW.e1 once and M2.b and M3.b three times in the first GDS
of the divider. At a 0.6 um track pitch, 0.4 um via pads on one bus left a 0.2 um
notch, under the 0.21 um minimum space of Metal2 and Metal3. The pads cannot shrink,
because Metal2 to Metal5 need at least 0.144 um2 of area. The n-well around the
ntap of the mux PMOS lay under ThickGateOx, where it must enclose the tap by
0.62 um.

Fix: a 0.7 um track pitch and a wider well around the tap. The next run was clean.

Kit PCells that need hand-drawn parts
-------------------------------------

The pmosHV PCell leaves its poly fingers unjoined and gives 0.16 um Metal1 source and
drain columns with no margin around their contacts, so the input pair's gate bars,
their contacts and a Metal1 pad under every Via1 are drawn by the layout script. The
via_stack PCell raised an error in its own code (``each_via_box``) when asked for a
Metal1 to TopMetal1 stack, so the divider's script draws the via stacks of its
capacitor plates itself.

Extracted reference a hundred times slower than its schematic
-------------------------------------------------------------

Magic extracts the body of each of the reference's 288 rhigh segments as a net of its
own, held only by wiring capacitance. A 150 us start-up transient of the reference
then took 13 to 22 minutes a corner, against about 5 s on the schematic. Merging the
series segments into five resistors did not help (9 minutes), and removing the
wiring capacitors did (10 s). The extraction also writes the npn13G2 without
``selft=0``, which moved the run time by about 10%.

Cause: the netlist that signoff simulates ties each body net to ground through
1e15 Ohm. That conductance is under the default solver's smallest accepted pivot
(pivtol 1e-13), so the matrix was refactored at every Newton iteration. The run took
as many time points as the schematic (4765 against 4692), at about 30 ms an
iteration instead of 0.2 ms. The layout is not at fault, because the poly runs
continuously from head to head. This was first taken for a limit of the tool and
listed as a tool item, which was wrong.

Fix: on the 150 us block_reference bench at tt, ``klu`` ran the extracted reference
in 15 s instead of 366 s, with the same figures to five digits (VREF 0.39973 V at
149.9 us), and ``pivtol=1e-17`` with the default solver did the same. ``rshunt`` was
fast but bent the figures (1e11 Ohm lowered VREF by 2.2 mV), and gmin did not help.
signoff/yelgate.toml uses KLU, because on the whole circuit a thresholds sample took
about 4 minutes with it and about 9 with the default solver. The block configurations
of the reference and the divider keep the default solver with ``pivtol=1e-17``. KLU
breaks .noise, so a deck that runs .noise must select the default solver itself with
``.option sparse``. Every whole-circuit bench in signoff/yelgate.toml now runs on the
extracted reference.

Reference layout: core pair finger width and bus order
------------------------------------------------------

Drawing XN2 as sixteen 2 um units instead of the schematic's 4 um fingers passed
LVS, because the widths sum, but lowered VREF by 6.7 mV at ss_cold on the extracted
netlist. In the first bus order RDY ran beside PG and TIMER beside VBE, and VREF was
still 4 mV low 25 us after RDY rose at ss_cold. Fix: 4 um fingers as in the
schematic, and a bus order that keeps the switching nets away from the core nets.
The pmosHV PCells at a pitch of w + 0.95 um also left 0.15 um pSD gaps (pSD.b), now
filled with one pSD shape a row.

LDO drew several microamps while the node charged
-------------------------------------------------

With the node ramped to 1.05 V and held at ss_cold, and EN low throughout, the LDO
alone drew 0.41, 2.5, 11.7, 7.1, 3.6, 1.0 and 0.06 uA at 60, 80, 100, 120, 150, 200
and 290 us. The 100 kOhm harvester gives 9 to 10 uA near 1 V. In the powerup bench
at ss_cold the pass gate sat at 0.36 V with the node at 0.99 V, the IP drew 6.0 to
6.8 uA from 90 us on, and the node had reached only 1.117 V after 154 us.

Cause: while the IP is off, the pass gate follows the node only through the PRE
diode and the XSP and XSN switches, which barely conduct below a 1.2 V node at
ss_cold. The pass device then drew into the XPD pull-down.

Fix: XPU, a 4/0.5 um PMOS driven by RDY, holds the gate at the node until RDY rises.
The LDO takes RDY as a new port. The powerup bench gave 0.613 uA (tt), 0.666 uA
(ss_cold) and 1.533 uA (ff_hot), where the ff_hot peak came from the reference's RDY
edge (1.552 uA without XPU, next entries).

No LDO operating point on the extracted reference
-------------------------------------------------

With the reference extracted, the ldo bench gave no value at 3 of its 18 points. At
tt (20 uA, 1.4 V) and ff_hot (20 uA, 1.1 V) the run stopped with "Transient op
failed, timestep too small". At ss_cold (20 uA, 1.1 V) the 10 us transient fallback
left VREF2 at 1.019 V and VOUT at 0.29 V, so no crossover was found. Newton, gmin
stepping and source stepping all failed on the extracted reference, and the default
transient fallback was too short for its core.

Fix: the bench sets ``optran 1 1 1 100n 300u 20u``, a 300 us transient operating
point. The three points then gave 63.7, 72.9 and 53.9 degrees, in line with their
neighbours, at about 2 minutes a point.

Startup bench without an operating point on the extracted core
--------------------------------------------------------------

The startup bench stopped before its transient at tt with "Transient op failed,
timestep too small", after gmin and source stepping had failed (singular matrix at
nets of the extracted divider, and at internal nodes of its rhigh and MOS models).
KLU and the default solver failed alike, and ``rshunt=1e15`` did not help, because
it does not reach the internal nodes of the models. The bench had never used the
initial conditions it sets for its running copy: without ``uic`` they only
constrained the operating point.

Fix: the transient starts from the initial conditions (``uic``), with every node of
the ramped copy at zero, which is its true state. At tt the ratio was 1.00498 for
the 1 us ramp and 1.00004 for the 1 ms ramp, and the running copy read 0.39997 V,
as the extracted reference's own bench does (copies of the startup deck, KLU).

VOUT dip at the disable edge with a loaded EN pin
-------------------------------------------------

A copy of the cycle deck with 1 pF from EN to ground (ss_cold, 200 uA) gave a burst
error of 81.3 mV, against 24.9 mV without the load. VOUT fell to 0.719 V just before
EN crossed half the node and rose to 0.889 V just after. ENB turned the LDO off one
stage before EN, and the 1.6/0.8 um EN stage was slow to discharge the pin, so the
load drew from an LDO that was already off.

Fix: EN has its own output stage (24/24 um) rated for 5 pF. ENB is a NOR of the
early enable and the EN pin, so it falls ahead of EN and rises only after the pin
has fallen. Every whole-circuit bench puts 5 pF on EN. On the schematic at 200 uA
the cycle's burst error was 13.3, 18.1 and 11.9 mV at tt, ss_cold and ff_hot,
against 18.5, 23.3 and 17.3 mV with the previous buffer and no pin load (copies of
the cycle deck, ``--schematic``). The disable lag moved by at most 0.2 mV.

Operating point of the enabled buffer
-------------------------------------

With EN high, the series node of the ENB NOR lay between two off PMOS, and only
leakage defined it. In the ldo bench gmin and source stepping failed, and the
transient operating point left VREF2 at 1.09 V. Fix: a 0.5/10 um PMOS ties that node
to the supply. It carries current only in the few nanoseconds after the rising edge.

VOUT peak after the disable edge
--------------------------------

The row vout_peak missed at 200 uA with 0.854 V at tt and 0.851 V at ss_cold
(cycle, clean-clone CI run of 168c884, reference, divider and input pair extracted).
After ENB rises, XSN lifts the pass gate only to ENB minus an NMOS threshold, and XSP
hardly conducts at a low node, so the 280 um pass device kept sourcing into the
unloaded 10 pF output. VOUT peaked about 20 ns after the falling edge.

Attempts:

1. An LDO-alone deck with the node held at 1.15 V and ENB moved from 8 ns before to
   7 ns after the EN midpoint. Peaks were 0.856 to 0.886 V at ff_hot and 0.895 to
   0.909 V at ss_cold, lowest at about 3 ns before. With ENB 8 ns early, VOUT fell to
   0.773 V before the load was off.
2. The NOR series PMOS widened from 4 to 8 um. The ss_cold 200 uA peak went from
   0.9125 to 0.9090 V.
3. A pull-up PMOS from the node to the pass gate whose gate rested at the node through
   rhigh and was pulled down from EN by cap_cmim. On block_ldo_stop (node at 1.15 V,
   200 uA) the rise after the edge fell only from 67.2 to 43.5 mV at tt and was still
   63.7 mV at ss_cold. Wider pull-ups and larger capacitors (up to 160 um and 2 pF)
   gave 42.6 to 50.3 mV at tt. The pull-up turns on only when EN has fallen by a PMOS
   threshold divided by the coupling ratio, and at a 1.1 V node that is after the EN
   midpoint, where the load is already off.
4. The same pull-up biased just under its threshold as a mirror of a diode (XDK) fed
   from NBIAS, with the coupling into its gate taken through rhigh from the diode.
   With XPK at twice the diode width, the rest current of about 1.3 uA into the gate
   lowered VOUT by 10 mV and pulled it 20 mV down before the load was off. With the
   diode at four times XPK and 75 fF of coupling, VOUT still dipped 20 mV at ss_cold
   before the edge.

Fix: attempt 4 with XDK at four times XPK (XPK rests near 80 nA) and 37 fF in XCK.
block_ldo_stop at 1.15 V now rises 24.3, 18.4 and 34.5 mV (tt, ss_cold, ff_hot,
schematic) with at most 3.6 mV of dip before the edge, against 67.2, 79.2 and
59.1 mV before. In copies of the cycle deck at 200 uA (reference, divider and input
pair extracted), vout_peak is 0.8035, 0.7966 and 0.8049 V at tt, ss_cold and ff_hot,
and the burst error is 32.2, 32.8 and 35.4 mV against 31.1, 30.8 and 34.1 mV before,
from the offset of the rest current. The cycle at ff_hot and 20 uA gives 0.8388 V,
which is the start overshoot. The ldo bench keeps a phase margin of 54.95 deg or more
(ff_hot, 200 uA, 1.8 V node) and the sleep current at tt reads 221.7 nA.

Comparator samples outside the testbench's input range
------------------------------------------------------

In a two-sample fixed-seed run of block_comparator at tt (reference, divider and
input pair extracted), the sleep instance of sample 1 never tripped (``ttrip`` out
of interval). The operating point of both samples went to source stepping after
dynamic and true gmin stepping failed, and the two samples took 28 minutes.

Cause: the sleep ramp covered only 5 mV either side of VREF (0.395 to 0.405 V) and
the burst ramp 10 mV. In sample 1 the sleep instance had OUT at 1.599 V in its
operating point with INP 5 mV under INN, so its trip point lay under the ramp. The
comparator itself works. The run time comes from the extracted input pair while OUT
is low in sleep, where the transient needs 33 to 47 Newton iterations per accepted
point, against about 5 with the schematic pair.

Attempts, each on a copy of the deck at tt, seed 1 unless stated:

1. ``.option rshunt=1e12``: the operating point converged by gmin stepping, but the
   transient took as many iterations, and the sleep current read 0.21 nA high from
   the shunts themselves. Removing the pair's substrate resistors, its dummies or its
   wiring capacitors, raising itl4 to 50, or giving every finger the same drain and
   source orientation left the iteration count as it was.
2. One comparator run through every test in turn (alterparam and reset), with a
   0.5 mV/us ramp over 30 mV either side of VREF to find the trip point and then a
   25 uV/us ramp from 8 mV under it. Both samples gave every figure, but they took
   18.5 minutes, and the fast ramp tripped 5.4 and 5.7 mV late, which left too
   little of the slow window under the trip.
3. The fast ramp replaced by a DC sweep from 0.37 to 0.43 V in 0.1 mV steps, then
   the 25 uV/us ramp from 3 mV under to 3 mV over the static trip point. The slow
   ramp still took 268 s of the 291 s of a sample.
4. The slow window cut to 2 mV under and 2.5 mV over the static point. The ramp
   offset moved by -0.07 and -0.13 mV (seeds 1 and 2) against the 3 mV start.

Fix: attempt 4 is the testbench. ``signoff sim signoff/yelgate.toml
block_comparator --corner tt --samples 30`` completes all 30 samples in 50 minutes
on two cores. The sleep offset at 25 uV/us has a mean of -0.53 mV and a sigma of
3.26 mV (static 3.25 mV), and the burst offset -1.33 and 2.92 mV. Measured from each
sample's own trip level, the delay at 60 mV/us is 32.3 ns with a 0.77 ns sigma (from
the printed figures, about 17 ns a millivolt of offset). Every sample's offsets now
come from one comparator, where the earlier deck used five separate instances.

Drift bench compared the ends of its range only
-----------------------------------------------

The drift bench ran the slow rise at 0 and 70 C and reported the difference of the
two Vhigh levels, so a curve that bows between the ends could show no drift.

Fix: the bench runs the rise at 0, 27 and 70 C, setting each temperature after
``reset``, and ``vhigh_drift_mv`` is the highest Vhigh minus the lowest. Vhigh is
highest at 27 C at every corner: 0.677 mV at tt (1.60346, 1.60414 and 1.60372 V),
0.827 mV at ss_cold and 1.076 mV at ff_hot (``signoff sim signoff/yelgate.toml
drift``, reference, divider and input pair extracted, before the EN buffer rework).
The end difference alone would have given 0.26, 0.22 and 0.83 mV.

RDY crowbar at power-up
-----------------------

The powerup bench gave 1.533 uA at ff_hot against its 1 uA limit, at a 1.205 V node.
The peak sat on the RDY edge: RDYB crosses mid-rail slowly on the timer ramp, and the
1/0.4 um pull-up of the RDY inverter conducted against its pull-down for about
0.8 us. Fix: the pull-up XPi2 is 0.5/10 um, which bounds the stage current near
0.28 uA at ff_hot, while the pull-down stays short to hold RDY low on a fast ramp.

Mismatch samples stopped at the disable edge of the slow ramp
-------------------------------------------------------------

In the clean-clone CI run before the reference was extracted, samples 2, 9 and 22 of
the 30-sample thresholds run stopped with "Timestep too small" at the falling edge of
the slow ramp, so vhigh_sigma had no figure. The failure sits where the comparator
output crosses the threshold of the enable NAND and ENB starts to rise. ngspice names
the npn13G2 because it is the only device here with a current convergence test, and
the step then shrinks to 4.4e-19 s, under the resolution of the time itself at 4 ms,
so no step size recovers the point. More Newton iterations (itl4 100) failed at the
same instant.

Runs of the whole 30-sample set at tt (``signoff sim signoff/yelgate.toml thresholds
--corner tt``), each on the extracted reference, divider and input pair:

============================================  =====================================
Setting                                       Samples that stopped
============================================  =====================================
KLU                                           4 and 15 (the 28 others: 35.4 mV)
default solver, pivtol 1e-17                  1, in the first 5 (run stopped)
KLU, abstol 1e-14                             11, in the first 26 (run stopped)
KLU, abstol 1e-14, npn13G2 with selft=0       none
============================================  =====================================

Single failing samples also completed with gmin 1e-15, trtol 0.5 or rshunt 1e15, so a
single sample proves nothing, and each setting was judged on the whole set. maxord 2
failed earlier, at a rising edge.

Fix: Magic writes the npn13G2 without the ``selft=0`` of the schematic, so the
extracted core simulated the kit's self-heating network, whose thermal node carries a
few nanowatts and which the kit's notes name as a cause of stalled steps. With the
extracted netlist given the schematic's ``selft=0`` (build/extracted/reference_selft0.spice,
made by ``make layout`` from Magic's netlist and named in signoff/yelgate.toml), every
sample completed, with a Vhigh sigma of 35.3 mV (Vlow 24.6 mV). That run started
before the reference's track order and slew capacitor changed (next entry), so its
later samples ran on the newer layout. Note that the runs on the schematic reference,
which had ``selft=0``, also stopped in 3 of 30 samples, so the thermal node is not
shown to be the whole cause, only the change that made this set complete. abstol
1e-14 stays, because it only tightens the current tolerance.

VREF sag through the burst on the extracted reference
-----------------------------------------------------

With the reference simulated as extracted, VREF fell from 0.406 to 0.358 V through
the 20 uA burst at tt, against about 2 mV on the schematic. EN then fell at a 1.069 V
node, and burst, ldo_settling and disable_lag missed at every corner (cycle bench).

Cause: the extraction adds about 40 fF of wiring from nets that follow the node (PG
27.5 fF, PBIAS 12.5 fF) to NG, the gate of the NMOS core, which is held to ground.
When the node falls, that charge is pulled out of NG and every leg loses current.
With those three coupling capacitors taken out of a copy of the extracted netlist,
the sag fell to 5.7 mV (cycle at tt, 20 uA, 70 fF XCs). The bus ran VSTORE, PG and NG
side by side across the whole block.

Fix: the bus and the channel tracks are ordered so that NG, RS, VBE, VREF and VREF2
are separated from the nets that follow the node by VSS or static nets, which brings
the NG coupling to about 17 fF (PG 8.7 fF, PBIAS 8.2 fF, mostly inside the device
rows). XCs was resized on the extracted layout, by the cycle at tt:

=========  ===================================  ==================================
XCs        20 uA: VREF sag, VOUT error, settle   200 uA: VREF sag, VOUT error
=========  ===================================  ==================================
45 fF      35.0 mV, 46.2 mV                      46.1 mV, 58.5 mV
70 fF      21.9 mV, 24.2 mV                      36.7 mV, 44.8 mV
96 fF      8.3 mV, 11.0 mV, 414 ns               26.5 mV, 31.1 mV, 472 ns
122 fF     -2.8 mV, 15.1 mV, 5646 ns             18.3 mV, 27.1 mV, 489 ns
=========  ===================================  ==================================

With 96 fF the burst error is 30.8 and 34.1 mV at 200 uA at ss_cold and ff_hot. Two
rows still miss on the extracted core (signoff/pending): the disable lag, because
VREF still sags 26 to 32 mV at 180 mV/us, and the settling at ss_cold and 20 uA
(2641 ns), where VREF dips 6.6 mV in the first 3 us of the burst and recovers over
15 us, and VOUT drifts with it. The rest of the NG coupling sits in the device rows,
and a layout that shields NG there is the next step.

Start-up rows on the extracted core
-----------------------------------

In the clean-clone CI run of 168c884 the startup bench gave 1.0217 at ss_cold with
the 1 us ramp, against 1.01: VREF read 0.4071 V 50 us after the ramp, over a running
0.3985 V. At ff_hot both runs stopped at the first step (12.5 ps) with "Timestep too
small" at the node of the held copy.

The held copy started at vdd from its initial conditions while every other node of
that copy, the internal bulk nodes of its MOS models among them, was at zero, so its
wells started forward-biased by the whole node. Initial conditions on its pass gate,
pre-bias, mirror, ENB and buffer nodes gave the same stop, and so did ``itl4=500``,
``gmin`` of 1e-15 and 1e-11, ``chgtol=1e-18``, ``method=trap``, the default solver and
``pivtol=1e-17`` in place of KLU, and a 1 ns step. The ramped copy alone ran at ff_hot.
Fix: both copies start from zero. The held copy's node rises in 1 us whatever the
ramp, and the bench pulls its mirror gate down with 2 uA from 2 to 7 us, so that it
starts however the start-up circuit behaves, and it is still read 250 us after the
start. Its VREF agreed with the old held copy's to 0.01 mV at tt and ss_cold.

The ss_cold overshoot came from the start-up. At ss_cold the kick pulls PG down for
several microseconds before NG, which 20 nA of mirror current charges, lets XN2
conduct, and START fell only at 8.7 us, with PG at 0.27 V against a running 0.405 V.
VREF2 then reached 1.06 V and VREF 0.657 V, and the rhigh legs, whose bodies hold
about 1.5 pF on VREF2, took over 50 us to come back. Runs of the ss_cold 1 us ramp
on copies of the extracted netlist, VREF 50 us after the ramp over its running value:

=====================================================  =========  ===============
Start-up change                                        VREF peak  Ratio at 51 us
=====================================================  =========  ===============
none (XNst 0.5/30, XNiv 0.5/4, XCal 37 fF)             0.657 V    1.0216
XNst 0.5/60                                            0.503 V    1.0286
XNst 0.5/120                                           0.421 V    1.0422
XCal 13 fF                                             0.541 V    1.0194
XNiv 4/1                                               0.574 V    1.0182
XNiv 4/1 and XCal 13 fF                                0.463 V    1.0125
XNiv 8/0.5, XPiv 0.5/10 and XCal 13 fF (start 17 us)   0.417 V    1.0121
XNiv 4/1 and XCal 7 fF                                 0.422 V    1.0070
=====================================================  =========  ===============

A weaker kick lowers the peak but starts the core later, which leaves less of the
50 us for the slow legs. A START inverter that switches at a lower ALIVE, with less
capacitance on ALIVE, ends the kick earlier. Fix: XNiv 4/1 um and XCal 2 x 2 um.
The drawn 2 um capacitor needed its TopMetal1 over the whole plate (TM1.a). startup
bench, extracted reference: 1.0032 and 1.0000 at tt, 1.0086 and 0.9994 at ss_cold,
0.9990 and 1.0000 at ff_hot, for the 1 us and 1 ms ramps, with no early enable edge.

The gentler start cost the enable level at ss_cold. The old overshoot had charged the
ready timer quickly, and without it RDY came 15 us later on the charging node, so EN
rose at a 1.704 V node in the 20 uA cycle (1.666 V before), over the 1.70 V limit.
The timer threshold rises with the node, so the timer sets the enable level there.
XCt cut from 600 to 390 fF gave 1.639 V, and 290 fF gave the same 1.639 V, where the
comparator and not RDY decides (cycle, ss_cold, 20 uA, copies of the extracted
netlist). Fix: XCt 16 x 16 um.


Settling at ss_cold and 20 uA
-----------------------------

With the new start-up the ss_cold 20 uA cycle settled in 1106 ns against 1000 ns (it
was 2641 ns in the clean-clone CI run of 168c884). VOUT reached 0.787 V 1 us after the
enable and then rose to 0.803 V at the disable, because VREF dipped 5.6 mV in the first
5 us of the burst and XCs then over-compensated it as the node fell. Runs of the cycle
on copies of the extracted netlist, ss_cold unless named:

=========  ====================  ===================================================
XCs        20 uA settle          other points
=========  ====================  ===================================================
80 fF      891 ns                tt 20 uA: VOUT error 16.8 mV; 200 uA not run
89 fF      861 ns                200 uA: burst 40.6 mV, settle 1337 ns (tt 1110 ns)
96 fF      1106 ns               200 uA: burst 30.8 mV (CI of 168c884)
104 fF     6294 ns
110 fF     8357 ns
=========  ====================  ===================================================

The 89 fF run was on the redrawn layout with the schematic change, the rest on edited
extracted netlists. A smaller XCs meets the 20 uA settling and breaks the 200 uA burst
and settling rows, because the compensation scales with the fall rate while the dip it
cancels does not. XCs stays at 96 fF. A reference that holds VREF2 through the burst
without XCs is the real fix, and it is the same change that the disable lag needs.

With the disable kick of the LDO (next entry), whose rest current lowers the
regulated VOUT by about 1.3 mV, the same cycle settles in 882 ns at ss_cold and 20 uA
and 451 ns at tt (cycle bench, extracted reference). The row is met, with 12% margin
at ss_cold, and the drift that nearly fills the 2% band is still there.


Fault build stopped when two faults were built together
-------------------------------------------------------

With a second planted fault in the reference, signoff built both faulted copies at
once, and one build stopped in the kit's PCell library with "No such file or
directory: /tmp/via_stack_code_pre.py" (clean-clone CI of c9399dc). The library
writes each preprocessed module under a fixed name in the temp folder, loads it and
deletes it, so two layout scripts that start together delete each other's files.

Fix: layout/kit.py loads the library with a private temp folder. Six layout scripts
started together then all finished, and the reference and divider GDS are the same as
before by KLayout's LayoutDiff.

Thin margins at ss_cold after the start-up and disable-kick changes
-------------------------------------------------------------------

In the clean-clone CI run of 9d06bc6 (threshold core extracted, the rest schematic)
three rows were met with little margin at ss_cold. The powerup current read 0.939 uA
against its 1 uA limit, where the CI run of 168c884 gave 0.692 uA. The 200 uA burst
error read 38.5 mV against 40 mV, where 168c884 gave 30.8 mV. The 200 uA settling read
984 ns against 1000 ns.

Cause: both rises came with the new start-up and timer of the reference and the LDO's
disable kick. A run of the powerup bench at ss_cold with the reference changes alone
gave 0.778 uA, and a copy of the cycle deck with the disable kick alone gave a burst
error of 32.8 mV. The rest of each rise has not been traced.

Status: not repaired.

Node dip at the enable edge in the model bench
----------------------------------------------

In the CI run of 9d06bc6 (threshold core extracted, the rest schematic) the model's
Vhigh differed from the transistors' by 7.48 mV at ff_hot, against 2.68 mV at tt and
0.85 mV at ss_cold.

Cause: at ff_hot about 5 mV of the difference is a dip of the node at the enable edge.
The LDO is enabled one stage ahead of EN and charges its 10 pF output from the node
before EN crosses mid-rail, and the model bench reads the transistors' Vhigh at that
crossing (a copy of the ramp deck with VREF and SENSE saved, ff_hot).

Status: not repaired. The model leaves the dip out.

EN rises above the static Vhigh on the harvester's slope
--------------------------------------------------------

On the harvester's own slope (2.5 to 3.1 mV/us near Vhigh) EN rose 28.9, 38.9 and
17.7 mV above the static Vhigh at tt, ss_cold and ff_hot (copies of the cycle deck,
schematic core).

Cause: nearly all of it comes from the comparator's sleep bias. A 40 nA sleep tail in
place of 20 nA took 16 mV off at ss_cold in a copy of the comparator.

Status: not repaired. The larger sleep tail is not built.

Planted VREF leg fault and the end of the thresholds ramp
---------------------------------------------------------

The vref_leg_resistor fault makes XRb, the VREF leg's summing resistor to ground,
4939 um long in place of 4339 um in both the reference's schematic and its layout, so
the resistor is 14% high and VREF is 8% high. In the block_reference bench on the
extracted reference, VREF rose from 0.4000, 0.3985 and 0.4034 V to 0.4325, 0.4311 and
0.4361 V at tt, ss_cold and ff_hot. The thresholds bench on the patched, extracted
threshold core gave a Vhigh of 1.7305, 1.7295 and 1.7381 V at tt, ss_cold and ff_hot,
and Vlow left its range as well. Those runs used a ramp that stopped at 1.75 V.

Cause: the fault is caught only while the ramp carries the node past the faulted
Vhigh. A ramp that ended under it would leave EN low, and the bench would then report
no figure instead of catching the fault.

Fix: the thresholds bench runs its 0.1 mV/us part up to 1.72 V and goes on at 1 mV/us
to 1.80 V, so a Vhigh of 1.73 V still gives an edge. On that ramp the fault gives a
Vhigh of 1.7504 V at ff_hot (``signoff sim`` of the thresholds bench on the patched
copy, extracted threshold core), which the vhigh row fails. In the CI run of 9d06bc6
the sign-off's faults check caught both planted faults of signoff/yelgate.toml. A slip
that lifted Vhigh past 1.80 V would still leave EN low on the whole ramp.

CI run time
-----------

The clean-clone CI run of e74f51d took 57 minutes, against the 30 minutes it aims at.

Fix: the thresholds and drift benches ramp at 0.1 mV/us only across each threshold's
limit window, so every threshold inside its limits is still crossed at the same slope.
The thresholds ramp now takes 4.08 ms of simulated time, against 5.6 ms before. The
drawn blocks' sign-offs (14 to 21 s each) run beside the whole-circuit one. The
clean-clone CI run of 9d06bc6 took 26.6 minutes on 8 cores, of which the
whole-circuit sign-off took 26.1 minutes, with the model bench and a second planted
fault added. How much of the drop each change gave was not measured.

LDO kept running after the disable edge
---------------------------------------

After a 200 uA burst the LDO went on drawing current from the node for about 60 us.
It drew 34 uA just after the falling EN edge, 17 uA after 10 us and 7.7 uA after
60 us (a copy of the cycle deck at tt with a 0 V source in each block's supply,
schematic LDO). Its pass gate stayed near 0.5 V while the error amplifier's tail
decayed, so the pass device conducted into the VOUT pull-down. The node fell to
0.923 V before the harvester turned it round.

The figures below are from ``signoff sim signoff/yelgate.toml block_ldo_stop`` on the
schematic LDO, at the corner and node level named, and from copies of that deck.

Cause: when XS1 opens, NBIAS floats and the amplifier's tail decays over about 60 us,
while the amplifier goes on regulating VOUT against the XPD pull-down through the pass
device. At a 1.15 V node (tt), once the tail was gone, XCC still dragged the pass gate
down as XPD emptied VOUT, faster than the PRE diode could lift it. The gate sat at
0.56 V against PRE at 0.76 V, and the pass device fed 30 uA into XPD 2 us after the
edge.

Attempts:

1. A pulse from the rising ENB edge through a 54 fF cap_cmim and a 0.8 MOhm rhigh onto
   a 4/0.5 um NMOS that empties NBIAS. At a 1.4 V node (tt) the LDO drew 0.16 uA 2 us
   after the edge (0.56 uA before). At a 1.15 V node (tt) NBIAS fell only to 0.18 V
   and the LDO drew 30.4 uA, and at a 1.1 V node (ss_cold) NBIAS stayed at 0.57 V and
   the LDO drew 23.5 uA at 2 and 10 us. The pulse peaks at a fraction of the node,
   which is under the NMOS threshold at ss_cold, and the XCC drag still held the gate
   down.
2. A shutdown window. One PBIAS unit charges a 54 fF cap_cmim (HOLD), which EN clears
   through the burst. While HOLD is low after the edge, a long inverter turns on an
   NMOS that empties NBIAS (in series with an ENB switch), and two PMOS in series
   (gated by HOLD and EN) hold the pass gate at the node. Emptying NBIAS alone still
   left 22.6 uA at 2 us at ss_cold and 1.1 V, so the gate hold is needed. With the
   switches first ordered so that their middle nodes floated in the burst, the
   operating point failed at ss_cold and 1.1 V. Gmin and source stepping failed, and
   the transient operating point left VOUT at 0.14 V. Putting the ENB switch on the
   NBIAS side and the EN switch on the gate side fixed it. The LDO then drew 0.015 to
   0.018 uA 2 us after the edge at tt, ss_cold and ff_hot and node levels of 1.1 to
   1.8 V, and the VOUT rise at the edge stayed at 24 to 27 mV at 1.1 to 1.2 V as
   before.
3. In the whole cycle (cycle bench, ss_cold), the window also opened while the node
   charged from zero, because HOLD starts low, so NBIAS lost its sleep level before
   the first burst. The 200 uA burst error rose from 38.5 to 63.0 mV, and the settling
   from 882 to 1358 ns (20 uA) and from 984 to 1064 ns (200 uA). A PMOS that holds
   HOLD at the node until RDY rises brought the burst error back to 38.1 mV, but the
   settling still read 1254 ns (20 uA) and 1016 ns (200 uA).
4. Copies of the ss_cold cycle deck then split the rest. Without the NBIAS switches the
   200 uA settling was 982 ns. NBIAS still lagged before the first burst (7.8 against
   19.2 mV 60 us into the charge), because HOLD stayed low until the node passed a
   PMOS threshold and RDY could act. With XCT taken to the node instead of ground,
   HOLD rises with the node from zero, and the settling read 891 and 993 ns. A
   0.5/0.5 um ENB switch in place of the 4/0.5 um one gave 886 and 988 ns, and
   dropping the 5 fF wire estimates of DRAIN_D and LIFT, which are shared diffusions
   of each series pair and carry no wire, gave 881.5 and 983.2 ns. Putting the window
   switch on the NBIAS side instead shared DRAIN_D's charge with NBIAS at each enable
   and gave 1002 ns at 200 uA.

5. The powerup bench then gave 1.183 uA at ss_cold (0.939 uA before), a peak at the
   reference's start 0.7 us later than before and at a higher node. Copies of that
   deck split it: without the HOLD pull-up on RDY the peak came back to its old time
   and read 1.041 uA, and without the gate hold as well 0.928 uA. The gate hold's two
   4/0.4 um PMOS pushed some 80 nA into the pass gate, which the gate's sink at power-up
   turned into pass current. With XCT to the node the RDY pull-up is not needed, and a
   0.5/2 um XNT keeps HOLD near the node while EN creeps up to 0.29 V at power-up.
   With 1/0.4 um gate-hold devices the bench read 0.919 uA.

Fix: the shutdown window of attempt 2, with XCT to the node, a 0.5/2 um XNT, 1/0.4 um
gate-hold devices, a 0.5/0.5 um ENB switch on the NBIAS side and a 0.5/1 um window
switch. The sign-off run of ff9233b (extracted threshold core, schematic LDO) gave the
figures below, and a power-up current of 0.919 uA at ss_cold.

=========  =======================  ==================  ====================  ==================
Corner     IP current 2 us after    Node fall in        Settling, 20 / 200    Burst error, 20 /
           the edge, 20 / 200 uA    100 us, 20 / 200    uA                    200 uA
=========  =======================  ==================  ====================  ==================
tt         0.228 / 0.212 uA         0.59 / 0.68 mV      450 / 661 ns          12.5 / 36.7 mV
ss_cold    0.172 / 0.166 uA         0.59 / 0.60 mV      880 / 982 ns          13.9 / 38.3 mV
ff_hot     0.381 / 0.354 uA         0.71 / 1.11 mV      267 / 678 ns          7.6 / 31.5 mV
=========  =======================  ==================  ====================  ==================

The settling and burst error at ss_cold are as they were before the change (882 / 984 ns
and 13.9 / 38.5 mV in the cycle bench on the circuits of bdb3eba). The VREF2 shift 1 us
after an EN edge (a stretch row) moved from 2.21, 8.22 and 2.45 mV to 2.81, 7.64 and
3.22 mV at tt, ss_cold and ff_hot with the change. Which part of the shutdown window
moves it has not been traced, and the row stays open.

EN rose far below Vhigh after the harvest stopped
-------------------------------------------------

With the node left to sag in sleep on the IP's own current (gap bench: 1.3 V, the
source opened for 5 ms, then the 2.0 V / 100 kOhm harvester), EN rose at a 0.576 V
node at tt and at 0.460 V at ff_hot, and at ff_hot again at 1.709 V once the harvester
was back. With the node forced down to 0.5 V and back (sag bench) it rose at 0.550 V
at tt and 0.707 V at ss_cold. Runs of ``signoff sim`` on the extracted core at every
corner, on the reference of commit eaea7a7.

Cause: below about 0.6 V the core current fades and VREF2, then VREF, fall towards
zero. ALIVE and TIMER keep their charge, so START never fires and the timer is never
cleared. ROOM fell correctly near a 0.81 V node at tt, but as VREF faded the copy of
the pair regained headroom and ROOM rose again at a 0.60 V node, so RDY followed the
node. The comparator then compared a quarter of the node with a dead VREF.

Attempts, gap bench on the schematic unless noted:

1. ALIVE and TIMER cleared by an inverter on VREF2 with a 0.5/100 um pull-up. At tt
   the core was still running at a 0.6 V node with VREF2 near 0.4 V, so the inverter
   never tripped and EN still rose at 0.576 V.
2. A detector pulled up by half a PBIAS unit and pulled down by a 0.5/4 um NMOS on
   VREF2, clearing the timer. EN rose only at Vhigh at tt, but DEAD tripped at a
   0.61 V node and ROOM rose again at 0.60 V, 10 mV later.
3. One PBIAS unit against a 0.5/20 um NMOS. The trip moved to VREF2 = 0.71 V at
   ss_cold, only 60 mV under VREF2 in a burst, and on the harvester's rise the timer
   then started at a 1.23 V node, so EN rose at 1.665 V.
4. One PBIAS unit against a 0.5/10 um NMOS, so that the trip follows the core gate
   voltage (16 times the core's current density, about 90 mV over NG). DEAD rose at
   VREF2 = 0.569 / 0.640 / 0.485 V (nodes 0.636 / 0.723 / 0.537 V) at tt / ss_cold /
   ff_hot, with VREF still 0.29 / 0.32 / 0.26 V, well over SENSE. Gap and sag rows met
   at every corner.

Drawn, the detector moved reference_startup at ss_cold and the 1 us ramp from 1.0085
to 1.0100, and with DEAD beside START in the track order to 1.0108. Copies of that
extracted netlist gave 1.0107 without XPdd, 1.0118 without XNdd and 1.0108 with XNtd
held off, so the detector itself was not the cause. Restoring ALIVE's extracted
coupling to its old values gave 1.0096: the wider device rows lengthened ALIVE's
tracks, ALIVE rose later, START pulled PG down longer and VREF overshot further.
VREF 50 us after the ramp lies on the tail of that overshoot, and the kick device
set it: with XNst at 0.5 um wide and 30, 33, 35, 37 and 40 um long the copies gave
1.0108, 1.0080, 1.0056, 1.0028 and 0.9962, and a 0.38/30 um device drawn gave 0.9889.
Without XCal it read 1.0029 at ss_cold but 0.9891 at ff_hot.

Fix: the detector of attempt 4, DEAD drawn beside TIMER and RDY away from START and
the references, and XNst at 0.5/38 um. Drawn and extracted, startup read 1.0027 /
0.99998, 1.0047 / 0.99898 and 0.99898 / 1.0000 at tt, ss_cold and ff_hot (1 us / 1 ms
ramps), and the power-up current 0.717 / 0.954 / 0.556 uA. That current is a spike
of about 100 ns at a 0.65 V node, whose height moved from 0.919 to 0.972 uA at ss_cold
with the first drawn detector while the current around it was unchanged.

The sign-off run of that drawn reference, with the 1.1 nF store of the cycle bench,
then gave a longer disable lag than the reference before it (90.7 to 93.0 against 84.0
to 85.6 mV at ff_hot and ss_cold), and at ss_cold and 200 uA a burst error of 46.1 mV
and a settling of 1630 ns (998 ns before), and a VOUT peak of 0.8402 V at ff_hot and
20 uA (0.8389 V before). The extraction gave NG 3 fF more to PBIAS and PG and VREF
1.3 fF more to the node, so VREF sagged further in the burst. Copies of the extracted
cycle decks with XCs at 103 and 111 fF gave 42.4 and 38.7 mV and 1194 and 949 ns at
ss_cold and 200 uA, and 452 and 536 ns at tt and 20 uA. With XCs drawn at 111 fF the
sign-off run met the burst error, the lag read 79.0 to 83.7 mV and the VOUT peak held,
but the settling at ss_cold and 20 uA read 6480 ns, where the larger XCs
over-compensates the sag. No XCs size was found that meets both loads at ss_cold on
that circuit. On the 20 uA burst's slow fall the core settles onto XCs's current, so
at 111 fF the PG diode carried more than its share and VREF2 rose 14 mV through the
burst, and VOUT followed it through the 2% band. The repair, with XCs at 103 fF, is in
the next entry.

The schematic reference does not start on the 1 us ramp at ss_cold (0.417) and
ff_hot (0.002), with or without the detector: without the extracted wiring on ALIVE,
the ramp couples ALIVE up to 0.56 V and START never fires. Only the extracted
reference is signed off, and the schematic start is not repaired.

VOUT low and slow in every burst after the first
------------------------------------------------

The cycle bench runs three bursts in its 450 us, and its figures were read from the
first only. With the store held at exactly 1.1 nF and the second burst read as well
(``signoff sim signoff/yelgate.toml cycle --corner ss_cold``, schematic LDO,
extracted core), the LDO missed its rows at ss_cold:

=========  ========================  ========================
Load       First burst               Second burst
=========  ========================  ========================
20 uA      13.9 mV, 891 ns           15.9 mV, 4337 ns
200 uA     41.9 mV, 998 ns           51.8 mV, 1645 ns
=========  ========================  ========================

Each figure is the VOUT error from 0.80 V after the first microsecond, then the
settling time. With the corner-scaled cap_cmim store of the earlier bench (10% high at
ss_cold) the first burst at 200 uA gave 38.3 mV and so had hidden the miss.

Cause: before the first burst NBIAS stands at only 0.187 V and the tail at 0.735 V,
because XP3 refills NBIAS at about 0.1 nA, so XM2 is off. Within 0.5 us of the
enable the tail falls to 0.04 V and D2 to 0.12 V, and the charge that XM2 then
takes from its gate pulls VREF2 from 0.7977 to 0.7849 V. VREF2 has megaohms behind
it and does not recover within the burst. The shutdown window empties NBIAS after
every burst, so later bursts start from 0.123 V on NBIAS and 0.895 V on the tail,
and VREF2 falls 14.5 mV at the start. Through the burst the pair runs at about
50 mV of drain-source voltage (XMD's VGS is only that much above XM4's), and VOUT
falls from 11 to 22 mV under VREF2 as the node falls to 1.10 V. These figures are
from a copy of the ss_cold, 200 uA cycle deck with the LDO's inner nodes saved. In
block_ldo_start, whose operating point gives NBIAS its sleep level (0.43 V, tail at
0.25 V), VREF2 moved only 0.56 mV, with a 15 MOhm and 2 pF stand-in for the reference.

Attempts, on copies of the ss_cold, 200 uA cycle deck unless named:

1. A sleep diode. XP3 became one PBIAS unit (0.5/2.5 um) and a 64/0.5 um diode was
   placed on NBIAS through a switch that ENB turns off in the burst. NBIAS stood at
   0.479 V and the tail at 0.19 V before every burst, refilled about 20 us after the
   window, and VREF2 fell 3.5 mV in the first 300 ns in place of 13 to 14 mV. Every
   burst then started alike. VOUT came up about 300 ns sooner, however, and ran up
   to 33 and 35 mV under VREF2 by the end of the first and second bursts, so the
   lowest VOUT fell from 0.7581 and 0.7482 V to 0.7499 and 0.7396 V.
2. The sleep diode with XMD at 0.5/12 um, which lifted the pair's drain-source voltage
   to about 0.15 V in the burst. VOUT ended 24 mV under VREF2 in place of 35 mV. The
   cycle bench at every corner (``signoff sim signoff/yelgate.toml cycle --corner
   tt,ss_cold,ff_hot``) gave the figures below.

   =========  ========  ===================  ===================
   Corner     Load      First burst          Second burst
   =========  ========  ===================  ===================
   tt         20 uA     7.7 mV, 305 ns       9.1 mV, 303 ns
   tt         200 uA    34.2 mV, 900 ns      36.4 mV, 970 ns
   ss_cold    20 uA     9.6 mV, 496 ns       11.4 mV, 440 ns
   ss_cold    200 uA    39.5 mV, 1051 ns     48.9 mV, 1547 ns
   ff_hot     20 uA     5.5 mV, 196 ns       5.5 mV, 196 ns
   ff_hot     200 uA    27.7 mV, 756 ns      27.7 mV, 757 ns
   =========  ========  ===================  ===================

   The 20 uA bursts were mended, but the first-burst settling at ss_cold and 200 uA
   went over its limit. VOUT now reached 0.78 V 0.7 us after the enable and then fell
   16 mV through the burst, and it entered the band around that lower final value only
   late. The disable lag at 200 uA became 88.9, 90.8 and 84.8 mV at tt, ss_cold and
   ff_hot (85.6 mV at ss_cold before), the sleep current at tt rose from 221.7 to
   269.9 nA (sleep bench), and the lowest phase margin of the ldo bench fell from 54.9 to 50.6 degrees (ff_hot, 200 uA,
   1.8 V). The VOUT peak at ff_hot and 20 uA also rose to 0.848 V, over its 0.84 V
   limit. The change was not kept.

3. A hold on XM2's gate. XM2 was given its own node behind a 2 MOhm rhigh (0.5/680 um)
   from VREF2, with 4 pF of cap_cmim (52/52 um) to VSS, to take the start kick from the
   capacitor and filter the sag. The capacitor charges through the reference's own
   8 MOhm as well, so its time constant is about 56 us and not 8 us, and its charging current
   also pulled VREF down. At the first enable (173.8 us in place of 195.8 us) VREF2
   stood at 0.528 V and VREF at 0.356 V, the node at 1.568 V, and the burst error was
   379 mV. The hold was not kept.
4. A charge copy. XM2C, a copy of XM2 (8/0.5 um, two fingers) with its gate on VREF2
   and its source and drain on EN, is inverted in sleep and gives its channel charge
   back to VREF2 as EN rises, while XM2 takes the same kind of charge as its tail
   falls. VREF2 1 us after the enable then stood 0.3 mV above its level before the
   first burst and 2.7 mV under it before the second, in place of 13 to 14.5 mV under.

   =========  ===================  ===================
   Load       First burst          Second burst
   =========  ===================  ===================
   20 uA      5.7 mV, 860 ns       8.7 mV, 817 ns
   200 uA     37.6 mV, 1623 ns     47.5 mV, 1992 ns
   =========  ===================  ===================

   The 20 uA bursts were mended, but VOUT at 200 uA reached 0.78 V within 1 us and then
   fell 19 mV to the disable edge, more than the 16 mV band, so the first-burst settling
   went over its limit. The kick bench (``signoff sim signoff/yelgate.toml kick
   --corner tt,ss_cold``) gave a VREF shift of 0.37 and 0.44 mV and a VREF2 shift of
   0.55 and 5.12 mV 1 us after the edges at tt and ss_cold, but VREF2 jumped 36.8 and
   30.9 mV at the enable edge and fell 34.4 and 30.0 mV at the disable edge. EN moves
   in nanoseconds, whereas XM2 takes its charge over about 0.5 us, and the copy's
   overlap charge grows with the node level. A half copy (4/0.5 um) gave 8.3 mV and
   871 ns, 11.1 mV and 828 ns at 20 uA and 39.4 mV and 1449 ns, 49.4 mV and 1869 ns at
   200 uA. Neither was kept.
5. The copy with XM5 and XM6 at 40/1 um, to test the mirror's length: 36.5 mV and
   1596 ns, 46.5 mV and 1979 ns at 200 uA. The mirror is not the cause.
6. To separate the LDO from the reference, XM2's gate was put on an ideal 0.7973 V
   source. The error at 200 uA fell to 24.3 and 25.3 mV and the settling to 969 and
   908 ns. VREF2, which then drove nothing in the LDO, still fell 6 mV by 1 us after
   the enable and 14 and 21 mV by the end of the first and second bursts, and VREF fell
   from 0.399 to 0.376 V through the burst. VOUT ran 11 to 22 mV under the ideal input
   while the node fell at about 185 mV/us. The ldo bench at ss_cold, 200 uA and a
   1.1 V node gives 0.7946 V against 0.7968 V on VREF2, so that offset only appears on
   a falling node.

Attempts 3 to 6 ran on copies of the ss_cold cycle decks that signoff wrote, with the
LDO subcircuit replaced and the LDO's inner nodes saved.

After these six attempts, with the start kick
removed (attempt 2), VREF2 still fell 15.5 mV through the first burst at ss_cold
and 21.9 mV through the second, although NBIAS and the tail started both bursts at
the same level. The nodes around XM2 move too little in the burst to account for it
(D2 by 55 mV, the tail by 22 mV), so the sag is taken to come from the reference as
the node falls, and its repair lies outside the LDO. It was not traced inside the
reference. Why the amplifier falls behind as the node falls, with a static loop gain
over 70 dB in the ldo bench, has not been traced either. NBIAS sinks from 0.65 to
0.61 V through the burst.

The start kick can be cancelled (attempt 4), but at ss_cold and 200 uA the first-burst
settling then fails, because VOUT starts near 0.78 V and falls by more than the 2%
band through the burst. Today's circuit meets that row only because the kick holds VOUT
low at the start. The repair must remove the fall of VOUT through the burst,
which is the reference's sag on a falling node (attempt 6) and the LDO's own offset on
a falling node, before the kick can be cancelled.

A trace of the same deck with the reference's nodes saved showed two more causes.
PBIAS could not follow the node down: its 21 nA diode sink fell behind the load gates'
wiring and drain capacitance, the PBIAS legs lost 53 mV of VSG by the end of the
200 uA burst, and the amplifier's tail lost most of its current with them. And VREF
and VREF2 sagged while the core's current rose (PG's VSG up 4 mV), so their sag came
from their own coupling to the node: the drains of their legs and 7.7 and 9.0 fF of
extracted wiring, most of it a 50 um drop of each beside a VSTORE drop at the mirror
array's exit.

Attempts 7 to 16, on copies of the ss_cold cycle decks with the LDO replaced and the
reference's and the LDO's nodes saved (first burst, then second, 200 uA unless named):

7. A hold capacitor of 1 or 2 pF on VREF2 in the LDO. The collapse detector then held
   RDY until VREF2 was up, and the first enable came at a 1.809 or 1.861 V node.
8. 1 pF from PBIAS to the node in the LDO, with XCs at 111 fF: 29.2 mV and 825 ns,
   39.3 mV and 888 ns (38.8 / 950 and 49.0 / 1428 before). At 3 pF the first enable
   came at 1.718 V. The 20 uA settling stayed near 6 us.
9. The same with XCs at 96 fF: 20 uA met (785 and 788 ns); 200 uA gave 34.4 mV and
   873 ns, 45.9 mV and 1330 ns.
10. A 0.6 pF feed-forward capacitor from the node to the pass gate: 45.1 mV and
    1421 ns in the second burst. Not kept.
11. The wiring of VREF and VREF2 to the node moved to VSS in a copy of the extracted
    netlist: 38.4 mV and 878 ns in the second burst. Drawn, with the mirror array's leg
    nets leaving before its VSTORE rails, VREF2's coupling to the node fell from 9.0 to
    5.1 fF. The same order in the PMOS row took VREF's from 7.7 to 3.7 fF, but put RDY
    beside DSRC (0.1 to 3.0 fF), and the power-up current at ss_cold rose to 1.33 uA,
    so that row keeps its order. Copies of the power-up deck with a longer NAND stack
    and wider NAND PMOS in the enable buffer brought it only to 0.914 uA, and a PMOS
    holding ENB up until RDY to 1.515 uA.
12. A capacitor from NBIAS to VREF2 to cancel the start kick, 5, 10 and 15 fF: 28.9,
    26.3 and 24.1 mV with 861, 848 and 1061 ns, then 39.8, 36.9 and 34.0 mV with 1307,
    1461 and 1585 ns. VOUT then started high and fell through the band. Not kept.
13. A capacitor on VREF2 in the LDO of 200, 300, 500 and 726 fF: 37.3, 35.2, 32.0 and
    29.5 mV with about 865 ns in the second burst, but VREF2 charging it pulls VBE, and
    VREF 50 us after the 1 us ramp at ss_cold read 0.978 of its running value at 500 fF
    (0.967 with the PBIAS capacitor). Not kept.
14. The PBIAS capacitor at 0.5 and 1 pF on the redrawn reference with XCs at 96 fF:
    35.1 mV and 914 ns, 45.4 mV and 1404 ns; 31.7 mV and 872 ns, 43.1 mV and 1158 ns.
    Start-up at ss_cold and the 1 us ramp read 1.0036 and 0.9947 (1.0046 without it).
15. The shutdown window draining NBIAS into a 20/0.5 um diode (XNQ) instead of ground:
    NBIAS stood at 0.432 V before the second burst (0.111 V before), the tail at
    0.236 V (0.892 V), and the second burst gave 39.9 mV and 1078 ns.
16. Attempt 15 with XCs at 103 fF: 28.6 mV and 853 ns, 36.6 mV and 578 ns; at 20 uA
    774 and 481 ns.

Fix: attempt 16. The mirror array's leg nets leave before its VSTORE rails, XCs is
103 fF, the LDO ties PBIAS to the node with 1 pF (XCPB), and the shutdown window
drains NBIAS into XNQ, so every burst after the first starts from NBIAS's sleep level.
The sign-off run of this circuit (`signoff run signoff/yelgate.toml`, extracted threshold
core, schematic LDO, 1.1 nF store) met every burst row in both bursts:

=========  ========  ===================  ===================
Corner     Load      First burst          Second burst
=========  ========  ===================  ===================
tt         20 uA     11.1 mV, 441 ns      9.3 mV, 308 ns
tt         200 uA    28.7 mV, 476 ns      31.3 mV, 642 ns
ss_cold    20 uA     10.6 mV, 775 ns      10.8 mV, 480 ns
ss_cold    200 uA    28.6 mV, 853 ns      36.6 mV, 578 ns
ff_hot     20 uA     6.3 mV, 265 ns       5.4 mV, 242 ns
ff_hot     200 uA    26.9 mV, 518 ns      25.6 mV, 620 ns
=========  ========  ===================  ===================

In the same run the VOUT peak read 0.838 V at ff_hot and 20 uA, the power-up current
0.708 / 0.986 / 0.560 uA, start-up 1.0053 / 1.0000, 0.9950 / 0.9989 and 0.9989 /
1.0000 (1 us / 1 ms ramps), the sleep current 232.2 nA and the lowest phase margin
54.8 degrees. The disable lag read 81.2 to 85.4 mV (79.0 to 83.7 mV before) and the
Vhigh sigma of the 30 fixed-seed samples 27.6 mV (33.6 mV before, on renumbered
devices). The power-up current at ss_cold and the start-up at ss_cold and the 1 us
ramp are met with little margin, both moved by the PBIAS capacitor.
