# Yelgate

Yelgate is a storage-capacitor supervisor with a gated 0.8 V LDO for battery-less harvesting tags, in IHP SG13G2. It watches a 1.1 nF storage node (VSTORE), which is also its only supply. When the node rises through Vhigh (1.60 V) it asserts EN, which starts the LDO and the load. When the node falls to Vlow (1.20 V) it releases EN. Both thresholds are untrimmed, and the IP sleeps at about 220 nA.

```
            VSTORE (1.1 to 1.8 V, the only supply)
   ┌────────────┬──────────────┬──────────────┬──────────────┐
┌──┴────────┐ ┌─┴──────────┐ ┌─┴──────────┐ ┌─┴───────────┐ ┌┴─────────┐
│ reference │ │ divider    │ │ comparator │ │enable_buffer│ │ ldo      │
│ VREF  ────┼─┼────────────┼►│ INN        │ │ NAND(OUT,   │ │          │
│ VREF2 ────┼─┼────────────┼─┼────────────┼─┼─────────────┼►│ 5T amp + ├──► VOUT
│ PBIAS ────┼─┼────────────┼►│ bias       │ │   RDY)      │ │ hv PMOS  │
│ RDY   ────┼─┼────────────┼─┼────────────┼►│ inverters   │ │ pass     │
└───────────┘ │ SENSE ─────┼►│ INP   OUT ─┼►│ EN, ENB ────┼►│ enable   ├──► EN (load)
              └─────▲──────┘ └─────▲──────┘ └──────┬──────┘ └──────────┘
                    └── EN, ENB ───┴───────────────┘
```

The reference is a subthreshold beta multiplier whose PTAT current is summed in rhigh legs with a divided VBE of a diode-connected npn13G2, giving VREF (0.40 V) for the comparator and VREF2 (0.80 V) for the LDO. Its RDY output holds EN low until the core has run for about 50 us (tt) and the comparator pair has headroom. The divider taps a 20 MOhm sleep string at 1/4 (Vhigh = 4 VREF) and an EN-switched 1.2 MOhm burst string at 1/3 (Vlow = 3 VREF). Every block is a hand-written SPICE subcircuit in circuit/, with a testbench in bench/block/.

## Results

All figures below are from the schematic (no block is drawn yet). The whole-circuit figures come from `signoff run signoff/yelgate.toml` on the netlists in circuit/ as committed, and the block figures from `signoff sim signoff/yelgate.toml BENCH --corner CORNER` on the earlier netlists noted in doc/failures.rst. The whole-circuit rows that are not listed here are open in signoff/pending.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Sleep current, node at 1.4 V | 221 nA | | | sleep |
| Sleep current, node at 1.4 V, 70 C | 268 nA | | | sleep |
| VOUT 4 ms into sleep | 0.016 mV | | | sleep |
| LDO output, 20 to 200 uA, node 1.1 to 1.8 V | 0.798 to 0.802 V | 0.796 to 0.801 V | 0.803 to 0.808 V | ldo |
| LDO phase margin, same points | 63 to 73 deg | 72 to 114 deg | 49 to 54 deg | ldo |
| VREF 50 us after a 1 us ramp, over its running value | 1.004 | 1.008 | 1.000 | startup |
| EN edges below a 1.45 V node, 1 us and 1 ms ramps | 0 | 0 | 0 | startup |
| Threshold path lag at Vlow, 200 mV/us, node-referred | 15.8 mV | 21.2 mV | 9.2 mV | block_threshold_path |
| LDO settling after enable, 200 uA | 359 ns | 442 ns | 333 ns | block_ldo_start |
| Vhigh on a 0.1 mV/us rise, at 0 C and 70 C | 1.6032 V, 1.6039 V | | 1.6116 V, 1.6125 V | drift |
| VOUT just before a second burst, after a 4 ms recharge | | | 0.088 mV | recharge |
| Highest VOUT in that second burst | | | 0.829 V | recharge |
| Cycle at 20 uA: node at the EN edges, up and down | 1.643 V, 1.1215 V | | | cycle |
| Cycle at 20 uA: largest VOUT error, settling | 40.9 mV, 9.4 us | | | cycle |

The drift and recharge benches run the whole IP through its enable edges, and the drift bench gives Vhigh on the slow ramp (ff_hot there means ff MOS with bcs passives, at 0 C and 70 C). The 20 uA cycle at tt completes but misses its LDO error, settling and disable-lag rows. The 200 uA cycle and the thresholds bench do not complete yet, because ngspice stops with "timestep too small" near an enable edge (doc/failures.rst), and ss_cold stops the same way in drift and recharge, as does tt in recharge. Their rows, the model and the layout are open items in signoff/pending.

## Tools

The project needs the `signoff` command, ngspice with the kit's OSDI models, and the IHP SG13G2 PDK under PDK_ROOT. `signoff` is the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | runs the charge-and-burst cycle at the typical corner and prints its figures |
| `make test` | runs what CI runs: the unit tests, `signoff run` and the open items |

CI (`.ci/run`) installs make, patch and python3-venv where they are missing, puts numpy, scipy, pytest and matplotlib into a venv outside the clone, and runs `make test`.
