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
                    └── EN ────────┴───────────────┘
```

The reference is a subthreshold beta multiplier whose PTAT current is summed in rhigh legs with a divided VBE of a diode-connected npn13G2, giving VREF (0.40 V) for the comparator and VREF2 (0.80 V) for the LDO. Its RDY output holds EN low until the core has run for about 50 us (tt) and the comparator pair has headroom. The divider taps a 20 MOhm sleep string at 1/4 (Vhigh = 4 VREF) and an EN-switched 1.2 MOhm burst string at 1/3 (Vlow = 3 VREF). Every block is a hand-written SPICE subcircuit in circuit/, with a testbench in bench/block/.

## Results

All figures below are from the schematic (no block is drawn yet), from one `signoff run signoff/yelgate.toml` on the netlists in circuit/ as committed. That run's verdict was SIGNOFF FAIL only because eleven lines of signoff/pending stood over rows that it found met; those lines are now removed. The no_startup fault was caught. The drift row alone comes from a later run, after its bench was mended (doc/failures.rst). Corners: tt is tt MOS at 27 C; ss_cold is ss MOS with wcs passives and HBT at 0 C; ff_hot is ff MOS with bcs passives and HBT at 70 C. Rows that miss their limit are marked and stand in signoff/pending.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Sleep current, node at 1.4 V | at most 400 nA | 221 nA | | | sleep |
| Sleep current, node at 1.4 V, 70 C (stretch) | at most 300 nA | 268 nA | | | sleep |
| VOUT 4 ms into sleep | at most 50 mV | 0.016 mV | 0.011 mV | 0.032 mV | sleep |
| Vhigh, slow rise | 1.50 to 1.70 V | 1.6036 V | 1.6019 V | 1.6123 V | thresholds |
| Vlow, slow fall | 1.13 to 1.27 V | 1.1966 V | 1.1948 V | 1.2031 V | thresholds |
| Hysteresis | at least 0.32 V | 0.407 V | 0.407 V | 0.409 V | thresholds |
| Vhigh sigma, 30 fixed-seed samples | at most 20 mV | **33.1 mV, missed** | | | thresholds |
| LDO output, 20 and 200 uA, node 1.1 to 1.8 V | 0.76 to 0.84 V | 0.798 to 0.802 V | 0.796 to 0.801 V | 0.803 to 0.808 V | ldo |
| LDO phase margin, same points | at least 45 deg | 63 to 73 deg | 72 to 114 deg | 49 to 54 deg | ldo |
| VOUT error in the burst, 20 / 200 uA | at most 40 mV | 6.7 / 17.5 mV | 9.2 / 22.4 mV | 3.6 / 16.2 mV | cycle |
| VREF at the rising EN edge | 0.36 to 0.44 V | 0.4001 V | 0.3991 V | 0.4027 V | cycle |
| Rising and falling EN edges in one cycle | 1 and 1 | 1 and 1 | 1 and 1 | 1 and 1 | cycle |
| LDO settling, 20 / 200 uA | at most 1000 ns | 475 / 468 ns | **3022**, missed / 806 ns | 269 / 224 ns | cycle |
| Disable lag under the static Vlow, 200 uA | at most 30 mV | **43.6 mV, missed** | **47.1 mV, missed** | **53.8 mV, missed** | cycle |
| Node at the falling EN edge, 20 / 200 uA | at most 1.27 V | 1.190 / 1.153 V | 1.199 / 1.147 V | | cycle |
| VREF 50 us after a 1 us / 1 ms ramp, over its running value | 0.99 to 1.01 | 1.0036 / 1.0000 | 1.0086 / 0.9999 | 1.0003 / 1.0000 | startup |
| EN edges below a 1.45 V node, 1 us and 1 ms ramps | 0 | 0 | 0 | 0 | startup |
| VOUT before a second burst, after a 4 ms recharge | at most 50 mV | 0.014 mV | 0.010 mV | 0.027 mV | recharge |
| Highest VOUT in that second burst | at most 0.84 V | 0.805 V | 0.799 V | 0.829 V | recharge |
| VREF shift 1 us after an EN edge (stretch) | at most 1 mV | 0.16 mV | 0.46 mV | 0.25 mV | kick |
| VREF2 shift 1 us after an EN edge (stretch) | at most 2 mV | **4.70 mV, missed** | 1.74 mV | 1.67 mV | kick |
| Vhigh drift, 0 to 70 C (stretch) | at most 20 mV | 0.37 mV | 0.08 mV | 0.95 mV | drift |
| Model Vhigh against the transistors | at most 10 mV | not built | | | model |

The drift row comes from the mended bench, from `bash .ci/run` in a clean clone of the commit before this table was last edited (tt: 1.6029 V at 0 C and 1.6033 V at 70 C); every other figure of that CI run equals the table.

The thresholds, cycle, recharge and drift benches run the whole IP through its enable edges at every corner. The disable lag at 200 uA misses because VREF sags about 9 mV while the node falls at 180 mV/us and the comparator adds about 20 mV; the ss_cold settling misses because VREF2 and VOUT drift up by 19 mV through the 20 uA burst; both are in doc/failures.rst. The model, the layout of the threshold core and the datasheet are not built yet. Every open item is a line of signoff/pending.

## Tools

The project needs the `signoff` command, ngspice with the kit's OSDI models, and the IHP SG13G2 PDK under PDK_ROOT. `signoff` is the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | runs the charge-and-burst cycle at the typical corner and prints its figures |
| `make test` | runs what CI runs: the unit tests, `signoff run` and the open items |

CI (`.ci/run`) installs make, patch and python3-venv where they are missing, puts numpy, scipy, pytest and matplotlib into a venv outside the clone, and runs `make test`.
