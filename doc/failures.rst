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

Timestep too small at the first enable edge
-------------------------------------------

The thresholds bench stopped with "Timestep too small" at the instant that the
slow comparator output crossed the enable NAND threshold. The run passes with the
comparator's EN input tied low, and with the enable buffer replaced by two
inverters. Reltol, abstol, vntol, gmin, trtol, trap integration, a smaller maximum
step and added node capacitances did not help. KLU helped in a reduced circuit
but not in the whole one.

Status: open. The comparator is being reworked for the corners, and its reworked
version passes the reduced circuit. See signoff/pending for the rows that this
blocks.
