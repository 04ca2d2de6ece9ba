Design review
=============

The plan was reviewed before any circuit was designed, and again by a second
reading of the plan and the specification. The table keeps each finding, its
severity, the fix, and the run that covers it, with what that run showed. Figures
are from the schematic at tt unless a corner is named, from
``signoff sim signoff/yelgate.toml BENCH --corner CORNER``.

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
     - startup.early_edges: 0 at tt for 1 us and 1 ms ramps. RDY rises 46 us
       (tt), 83 us (ss_cold) and 23 us (ff_hot) after the core starts, with VREF
       within 0.1%, 0.02% and 5.2% of its running value (block_reference)
   * - R2
     - LDO slews too slowly at enable
     - Blocks ldo_settling
     - Pass gate pre-biased to a replica, slew assist
     - block_ldo_start settles in 265 to 609 ns at the three corners. The cycle
       bench does not complete yet (see signoff/pending)
   * - R3
     - LDO enable kick on VREF2 reaches VREF
     - Blocks disable_lag
     - Separate VREF and VREF2 legs, cascoded LDO pair, tails kept alive in sleep
     - block_ldo_start: VREF2 kick at most 0.79 mV against a 15 MOhm, 2 pF
       source. The kick bench is not run yet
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
       9.2 mV (ff_hot) without the buffer
   * - R7
     - LDO error while the node falls
     - Blocks burst at a low corner
     - Crossover of 4 MHz or more
     - block_ldo_start: at most 7.2 mV from 0.800 V from 1 us after enable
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
     - thresholds mismatch run, not complete yet
   * - R12
     - Headroom at 1.13 V, ss_cold
     - Risk to check
     - Pair at 0.45 um length, tail headroom shown in the path bench
     - block_threshold_path at ss_cold: 140 mV of tail headroom at 1.2 V and
       95 mV at 1.13 V. block_ldo at ss_cold, 1.1 V, 200 uA: pass gate 136 mV
       above the amplifier floor

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Covered by
   * - VOUT drifts up to the node in sleep without a pull-down
     - Held for the plan. The LDO has an ENB-driven pull-down on VOUT
     - vout_off_in_sleep: 0.016 mV after 4 ms at tt. The recharge bench
       (second burst after a 4 ms recharge) is written but not passing yet
   * - A burst that ends early passes the cycle rows
     - Held for the plan
     - The project row burst_end holds the node at the falling edge of EN under
       1.27 V at both loads and every corner
   * - Settling measured against a value that has not settled
     - Held for the plan
     - yelgate/post.py takes the final value 50 ns before the falling edge and
       holds the 2% band up to that edge

Resistors of the reference
--------------------------

The reference holds 85 MOhm of rhigh at 0.5 um width (28,700 um of length): 5 MOhm
in the core, 32.7 MOhm in the VREF leg and 46.2 MOhm in the VREF2 leg. It draws
104 nA at tt and 1.4 V (block_reference), against the 110 nA budget.
