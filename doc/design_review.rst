Design review
=============

The plan was reviewed before any circuit was designed, and again by a second
reading of the plan and the specification. The table keeps each finding, its
severity, the fix, and the run that covers it, with what that run showed. Figures
are from the schematic at tt unless a corner is named. Whole-circuit figures are
from the last ``signoff run signoff/yelgate.toml`` (the README gives the run), and
block figures from ``signoff sim signoff/yelgate.toml BENCH --corner CORNER`` on the
netlists of their time.

Plan review
-----------

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - R1
     - EN rises at power-up while VREF is still low
     - Blocks the cycle rows
     - RDY from a timer on the core current, NAND of OUT and RDY in the buffer,
       and PBIAS boosted until RDY so the comparator is biased first
     - startup.early_edges: 0 at all three corners for 1 us and 1 ms ramps.
       The cycle gives one rising and one falling EN edge at every corner and
       both loads, after the output keeper of the comparator removed an 8 ns
       glitch at the first enable (doc/failures.rst). RDY rises 46 us
       (tt), 83 us (ss_cold) and 23 us (ff_hot) after the core starts, with VREF
       within 0.1%, 0.02% and 5.2% of its running value (block_reference)
   * - R2
     - LDO slews too slowly at enable
     - Blocks ldo_settling
     - Pass gate pre-biased to a replica, slew assist
     - block_ldo_start settles in 265 to 609 ns at the three corners. The
       cycle: 223 to 800 ns at every corner and load, once the reference slew
       capacitor was cut to 45 fF (it was 3022 ns at ss_cold and 20 uA with
       51 fF, where VREF2 drifted through the burst)
   * - R3
     - LDO enable kick on VREF2 reaches VREF
     - Blocks disable_lag
     - Separate VREF and VREF2 legs, cascoded LDO pair, tails kept alive in sleep
     - block_ldo_start: VREF2 kick at most 0.79 mV against a 15 MOhm, 2 pF
       source. Kick bench on the real reference: VREF 0.19 to 0.46 mV, VREF2
       1.7 mV at ff_hot, and 4.7 mV (tt) and 5.4 mV (ss_cold), over its 2 mV
       stretch goal
   * - R4
     - LDO phase margin at 20 uA
     - Blocks ldo_phase_margin
     - About 10 pF output, rppd nulling resistor
     - ldo bench with the real reference: 64 to 81 degrees at tt, 73 to 114 at
       ss_cold, 51 to 56 at ff_hot
   * - R5
     - 20 MOhm string cannot track a 200 mV/us fall
     - Blocks disable_lag
     - EN-switched 1.2 MOhm burst string for TAPL
     - block_divider: TAPL lag -1.4 mV (tt), -2.3 mV (ss_cold), -0.2 mV (ff_hot)
   * - R6
     - Comparator delay at burst bias
     - Costs disable-lag margin
     - Ten burst tail legs, 16/1 um mirror
     - block_threshold_path: node-referred lag 15.8 mV (tt), 21.2 mV (ss_cold),
       9.2 mV (ff_hot) without the buffer. The 200 uA cycle: 47.4, 48.9 and
       59.9 mV, over the 30 mV limit, because VREF sags at a 180 mV/us fall
       (pending, doc/failures.rst)
   * - R7
     - LDO error while the node falls
     - Blocks burst at a low corner
     - Crossover of 4 MHz or more
     - block_ldo_start: at most 7.2 mV from 0.800 V from 1 us after enable.
       The cycle: 6.7 mV (20 uA) and 17.5 mV (200 uA) at tt, at most 22.4 mV
       over the three corners, after the reference slew compensation
   * - R8
     - A dead core passes reference_startup
     - Row passes for the wrong reason
     - Running VREF from a copy held at vdd whose core starts at its running
       point, and the no_startup fault
     - startup: 1.0003 (1 us) and 1.000 (1 ms) at tt. The fault removes the
       start-up device, and the core then stays at VREF near 0
   * - R9
     - Two cycles counted in one run
     - Row fails for an outside reason
     - Edges counted until 20 us after the first falling edge
     - yelgate/post.py and its tests
   * - R10
     - Slope factor spread not seen by the corners
     - Risk outside the rows
     - Carried by the model
     - Not built yet (model)
   * - R11
     - Vhigh mismatch budget
     - Costs margin on vhigh_sigma
     - Budget of 14.5 mV
     - thresholds, 30 fixed-seed samples at tt: over the 20 mV limit and the
       14.5 mV budget (pending, README gives the figure). block_reference with
       30 samples: VREF sigma 6.07 mV, 24 mV at the node, against a 3 mV
       budget; block_comparator, 30 samples at tt with the input pair extracted:
       sleep offset sigma 3.26 mV (3.25 mV static), burst 2.92 mV, against 2 mV
   * - R12
     - Headroom at 1.13 V, ss_cold
     - Risk to check
     - Pair at 0.45 um length, tail headroom shown in the path bench
     - block_threshold_path at ss_cold: 140 mV of tail headroom at 1.2 V and
       95 mV at 1.13 V. block_ldo at ss_cold, 1.1 V, 200 uA: pass gate 136 mV
       above the amplifier floor

Found while running the whole circuit
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - VREF and VREF2 sag while the node falls in a burst, because the core gate
       PG cannot follow the node on 11 nA
     - Blocked burst, ldo_settling and disable_lag
     - XCs from the node to RS, 51 fF and then 45 fF (doc/failures.rst)
     - cycle at tt: VOUT error 40.9 to 6.7 mV at 20 uA. Still about 9 mV of
       VREF sag at 200 uA (disable_lag pending)
   * - EN glitch at the first enable: the burst legs and clamps kick D1 while
       OUT sits at the NAND threshold
     - Two enables in one cycle
     - 0.5 uA keeper on OUT in a burst
     - cycle: one rising and one falling edge at every corner and load
   * - TAPH switch opened before TAPL closed, with SENSE pulled 25 mV under
       VREF by its channel charge
     - Risk of a glitch at the enable
     - TAPH switch driven by a local EN inverter, so that it opens as the TAPL
       switch closes; the divider no longer takes ENB
     - A copy of the 200 uA cycle deck at tt: SENSE dips about 10 mV at the
       enable and stays above VREF
   * - The drift bench set 70 C before ``reset``, which restores the deck's
       temperature, so the hot run was at the corner's temperature
     - vhigh_drift measured the wrong interval
     - Temperature set after ``reset``
     - drift at tt (README)

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Covered by
   * - VOUT drifts up to the node in sleep without a pull-down
     - Held for the plan. The LDO has an ENB-driven pull-down on VOUT
     - vout_off_in_sleep: 0.016 mV after 4 ms at tt. The recharge bench:
       at most 0.027 mV before the second burst and at most 0.829 V in it, at
       all three corners
   * - A burst that ends early passes the cycle rows
     - Held for the plan
     - The project row burst_end holds the node at the falling edge of EN under
       1.27 V at both loads and every corner
   * - Settling measured against a value that has not settled
     - Held for the plan
     - yelgate/post.py takes the final value 50 ns before the falling edge and
       holds the 2% band up to that edge

Repairs of the first cut
------------------------

A review of the first netlists, benches and sign-off log asked for seven repairs.
The block figures below are from ``signoff sim signoff/yelgate.toml BENCH --corner
CORNER`` with the drawn divider and input pair extracted (C only) and every other
block as schematic, unless the schematic is named.

.. list-table::
   :header-rows: 1

   * - Repair
     - What was done
     - Run, and what it showed
   * - One wildcard pending row hid every row
     - signoff/pending gives each unmet row its own line with its best figure,
       and a met row is taken off
     - ``signoff run signoff/yelgate.toml`` fails on any row that is missed and not
       listed, and on a listed row that is met
   * - Benches listed with no deck, decks including missing files
     - signoff/yelgate.toml lists only decks that exist
     - ``signoff run`` runs every listed bench; a missing deck or include would
       void its run
   * - LDO pass device against the amplifier floor at ss_cold, 1.10 V, 200 uA
     - Pass device 280/0.5 um, sized with the amplifier stack under its gate (a
       wide tail device and a narrow cascode diode that sets the pair's VDS). The
       ldo bench now prints the gate level and each VDS of that stack
     - ldo at ss_cold, 1.1 V, 200 uA (schematic): VOUT 0.796 V, pass VSG 831 mV,
       gate at 249 mV over 105 mV of cascode VDS, 80 mV of pair VDS and 64 mV of
       tail VDS, phase margin 113.5 degrees
   * - Comparator without a block bench, though its delay leads the lag budget
     - block_comparator (offset in sleep and burst bias, delay, INN kick) and
       block_threshold_path (the real divider and mux drive the comparator through
       the real buffer while the node falls at 200 mV/us through Vlow)
     - block_comparator at tt (schematic): offset 0.66 mV in sleep and -0.38 mV in
       burst bias, 38 ns at a 60 mV/us input. block_threshold_path: delay 80.7,
       100.0 and 61.9 ns and node-referred lag 16.2, 20.0 and 12.4 mV (tt, ss_cold,
       ff_hot)
   * - TAPL mux switch too resistive at ss_cold
     - The TAPL switch XMl is 4/0.45 um, twice the TAPH switch
     - block_threshold_path: mux lag 0.13, 0.37 and 0.08 mV (tt, ss_cold, ff_hot).
       The 200 uA cycle at ss_cold still misses disable_lag (pending), for the VREF
       sag in doc/failures.rst
   * - Comparator headroom at the disable edge
     - Input pair at W/L 71 a side (four 16/0.45 um devices), which puts it in weak
       inversion at the burst current
     - block_threshold_path at ss_cold: tail VSD 126 mV as the node crosses 1.2 V and
       80.5 mV at 1.13 V (195 and 148 mV at tt). The drawn pair's source-gate voltage
       at 0.5 uA a side is 609 mV at ss_cold (signoff/input_pair.toml)
   * - Total rhigh of the reference and its sleep share
     - Stated below
     - block_reference: 85 MOhm of rhigh and 104 nA at tt, 1.4 V

Repairs of the drawn core
-------------------------

A review of the netlists, benches and sign-off log after the threshold core was drawn
asked for nine repairs. Figures are from ``signoff sim signoff/yelgate.toml BENCH
--corner CORNER`` on the extracted reference, divider and input pair with the other
blocks as schematic, unless the schematic is named, and the whole-circuit rows from
the sign-off run that the README gives.

.. list-table::
   :header-rows: 1

   * - Repair
     - What was done
     - Run, and what it showed
   * - The extracted reference ran a hundred times slower than its schematic, and
       the whole-circuit benches kept it as schematic
     - KLU in signoff/yelgate.toml, pivtol 1e-17 in the block configurations, and
       the reference's layout key in signoff/yelgate.toml, so every whole-circuit
       row runs on the extracted core. The extraction carries the schematic's
       ``selft=0`` on the npn13G2
     - thresholds at tt: about 4 minutes a sample. The startup bench starts from its
       initial conditions, because no operating point converges on the extracted
       core: 1.00498 (1 us ramp) and 1.00004 (1 ms ramp) at tt. The cycle on the
       extracted core showed a VREF sag from wiring to NG, mended by the track order
       and a 96 fF XCs (doc/failures.rst)
   * - 3 of 30 mismatch samples stopped at the disable edge, and vhigh_sigma had no
       figure
     - Each solver setting judged on the whole set. With the npn13G2's ``selft=0``
       in the extraction, KLU and abstol 1e-14, every sample completed
     - thresholds, 30 samples at tt (sign-off run): 30 of 30, Vhigh sigma 32.7 mV
       (pending)
   * - Comparator bench samples outside its input range
     - block_comparator runs every test on one comparator from a settled operating
       point, and finds the sleep trip point with a DC sweep before its slow ramp
     - block_comparator, 30 samples at tt: 30 of 30. Sleep offset sigma 3.26 mV
       (3.25 mV static), burst 2.92 mV, delay 32.3 ns from each sample's own trip
       level
   * - No bench loaded EN, and ENB cut the LDO a stage before EN released the load
     - EN rated for 5 pF, with its own 24/24 um output stage, ENB a NOR of the early
       enable and the EN pin, 5 pF on EN in every whole-circuit bench, and the row
       vout_peak (at most 0.84 V from the enable to 1 us after the disable)
     - block_buffer with 5 pF: ENB 5.5 ns ahead of EN at the rise and 1.5 ns after
       it at the fall at tt (15.8 and 5.2 ns at ss_cold). The disable kick of the
       LDO (XPK, resting just under its threshold and kicked from EN through 37 fF)
       brings vout_peak at 200 uA to 0.804, 0.797 and 0.805 V at tt, ss_cold and
       ff_hot (copies of the cycle deck), from 0.854 and 0.851 V
   * - The LDO drew up to 11.7 uA at power-up with EN low
     - XPU holds the pass gate at the node until RDY rises, the RDY pull-up is
       0.5/10 um against its crowbar current, and the row powerup_current (at most
       1 uA while the node rises through 1.45 V)
     - powerup: 0.617, 0.692 and 0.516 uA at tt, ss_cold and ff_hot (sign-off run).
       At ff_hot the RDY inverter drew 1.53 uA before its pull-up was lengthened
   * - The LDO's internal nodes had no wire loads, with 45.7 degrees left at ff_hot
     - Wire loads on every internal node, pass device, replica and mirror at
       0.4 um, a quarter-size slew-assist copy, XRZ 31 um, and the row
       ldo_gain_margin (at least 10 dB)
     - ldo (sign-off run): 55.3 to 115.6 degrees and 14.1 to 27.6 dB over the
       18 points, worst at ff_hot, 200 uA and 1.8 V, so the 55 degree aim holds
   * - The node charges at 2 to 4 mV/us at Vhigh, not at the slow ramp's
       0.1 mV/us
     - The row enable_level (1.50 to 1.70 V at the rising EN edge of the cycle)
     - Copies of the cycle deck (schematic): 28.9, 38.9 and 17.7 mV over the
       static Vhigh at tt, ss_cold and ff_hot, nearly all of it the comparator's
       sleep bias. A 40 nA sleep tail cut 16 mV at ss_cold for 20 nA of sleep
       current, which is not yet taken
   * - Drift compared the ends of its range only
     - drift runs 0, 27 and 70 C and reports the greatest minus the least Vhigh
     - drift: 0.677, 0.827 and 1.076 mV (tt, ss_cold, ff_hot), highest at 27 C
   * - The startup bench stopped at its first step at ff_hot, and the 1 us ramp
       left VREF 2.2% high 50 us later at ss_cold
     - Both copies of the startup bench start from zero, the running copy with a
       bench pull on its mirror gate. The start-up kick ends at a lower ALIVE
       (XNiv 4/1 um, XCal 2 x 2 um), and XCt is cut to 390 fF to keep the enable
       level at ss_cold
     - startup: 1.0026 and 1.0000 at tt, 1.0085 and 0.9997 at ss_cold, 0.9990 and
       1.0000 at ff_hot (1 us and 1 ms ramps). The no_startup fault drops the 1 us
       ratio to 0.0084 at tt
   * - ``make sim`` stopped on a fresh clone, because nothing had drawn the core
     - ``sim`` depends on ``layout``
     - ``make sim`` on a fresh clone draws the core and runs the cycle
   * - CI took 57 minutes (clean clone of e74f51d) against the 30 it aims at
     - The thresholds and drift benches ramp at 0.1 mV/us only across each
       threshold's limit window and a margin, and faster between. The drawn blocks'
       sign-offs run beside the whole-circuit one, and ``make signoff`` prints the
       time of each
     - Clean-clone CI of 9d06bc6: 26.6 minutes on 8 cores, with the model bench and
       a second planted fault added. Vhigh and Vlow moved by at most 0.1 mV

Review of commit bdb3eba
------------------------

A review of commit bdb3eba found four faults. Figures are from the schematic LDO and
the extracted threshold core, in the sign-off run of ff9233b unless a bench is named.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - B1
     - The LDO keeps running after the falling EN edge. At tt and 200 uA it draws
       34.3 uA 0.1 us after the edge, 17.4 uA after 10 us and 7.4 uA after 60 us,
       and the node falls to 0.923 V
     - Drains the node after every burst
     - A shutdown window after the falling edge, in which NBIAS is emptied and the
       pass gate is held at the node (doc/failures.rst)
     - The cycle rows off_current and node_fall_after_disable: 0.17 to 0.38 uA 2 us
       after the edge and a fall of at most 1.11 mV at every corner and both loads.
       block_ldo_stop: the LDO draws 0.005 to 0.012 uA 2 us after the edge at tt,
       ss_cold and ff_hot and node levels of 1.1 to 1.8 V
   * - B2
     - The model takes VREF at the corner supply (1.1, 1.4 or 1.8 V) instead of at
       the node level where each threshold trips, so a model with its comparator
       term dropped or its sign flipped also met the 10 mV row
     - Row passes for the wrong reason
     - VREF taken at the Vhigh and Vlow node levels, the comparator testbench biased
       from one PBIAS unit carrying the reference testbench's unit current at the same
       node level, and the residual at the tap printed
     - The model bench: model minus transistors +4.40, +3.90 and +5.45 mV at tt,
       ss_cold and ff_hot, tap residual +0.10, +0.13 and +0.10 mV
   * - B3
     - The planted fault could not move the model, because bench/model_ramp.sp
       stopped at 1.68 V and the model bench stopped with "EN never rose on the
       ramp"
     - Fault not caught
     - The ramp runs to 1.80 V, and the new row model_vhigh_level (1.50 to 1.70 V)
       has the fault entry vref_leg_resistor_model aimed at it
     - The sign-off's faults check: the fault moved the model's Vhigh to 1.7328 to
       1.7435 V, outside 1.50 to 1.70 V
   * - B4
     - The yield interval covers only the randomness of the draws
     - Yield reads as better known than it is
     - The yield is given at both chi-square 95% bounds of a 30-sample sigma (0.796
       and 1.344 times each block sigma), with 10^6 draws a corner
     - doc/yield.rst
   * - B5
     - After a harvest gap, RDY follows the sagging node and EN rises at 0.46 to 0.71 V
     - Enables the load
     - VREF2 collapse detector clears the ready timer
     - gap and sag benches: every rising edge at 1.606 to 1.668 V
   * - B6
     - Second burst at ss_cold: VREF2 kicked and sagging, 51.8 mV error, 4.3 us settling
     - Misses burst rows
     - PBIAS tied to the node, NBIAS drained to a diode, VREF2's drop moved off VSTORE's, XCs 103 fF
     - cycle rows burst_second and ldo_settling_second: 36.6 mV and 642 ns at worst

Resistors of the reference
--------------------------

The reference holds 85 MOhm of rhigh at 0.5 um width (28,700 um of length): 5 MOhm
in the core, 32.7 MOhm in the VREF leg and 46.2 MOhm in the VREF2 leg. It draws
104 nA at tt and 1.4 V (block_reference), against the 110 nA budget.
