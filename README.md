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
│ RDY   ────┼─┼────────────┼─┼────────────┼►│ EN stage,   │ │ pass     │
└───────────┘ │ SENSE ─────┼►│ INP   OUT ─┼►│ ENB NOR ────┼►│ enable   ├──► EN (load)
              └─────▲──────┘ └─────▲──────┘ └──────┬──────┘ └──────────┘
                    └── EN ────────┴───────────────┘
```

The reference is a subthreshold beta multiplier whose PTAT current is summed in rhigh legs with a divided VBE of a diode-connected npn13G2, giving VREF (0.40 V) for the comparator and VREF2 (0.80 V) for the LDO. Its RDY output holds EN low until the core has run for about 50 us (tt) and the comparator pair has headroom. The divider taps a 20 MOhm sleep string at 1/4 (Vhigh = 4 VREF) and an EN-switched 1.2 MOhm burst string at 1/3 (Vlow = 3 VREF). Every block is a hand-written SPICE subcircuit in circuit/, with a testbench in bench/block/.

The LDO is enabled one stage ahead of the EN pin, and at the falling edge its disable (ENB) waits for the EN pin itself to fall, so the LDO regulates before the load turns on and stays on until the load is off. Until RDY rises, the LDO's pass gate is held at the node, so the IP draws well under a microamp while the node charges from zero.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VSTORE | supply | Storage node and the only supply, 1.1 to 1.8 V in operation. The 1.1 nF storage capacitor and the harvester connect here. |
| VOUT | output | 0.80 V for 20 to 200 uA while EN is high, pulled to ground in sleep. It carries 10 pF of on-chip output capacitance. |
| EN | output | High, at the node level, while the load may run. Rated for 5 pF to ground (a load-switch gate), which every whole-circuit testbench puts on it. With 5 pF at ss_cold it rises in 9 ns at a 1.64 V node and falls in 7 ns at a 1.15 V node, 10 to 90% (cycle bench, schematic). |
| VSS | ground | |

## Results

The figures below are from `signoff run signoff/yelgate.toml` in the clean-clone CI run (`bash .ci/run`, 42 minutes) of commit 26503ec, on the netlists in circuit/ as committed, with the drawn divider and input pair extracted (C only) and every other block as schematic (see the layout section). The sign-off labels the rows schematic, because the reference is still simulated as schematic. Corners: tt is tt MOS at 27 C; ss_cold is ss MOS with wcs passives and HBT at 0 C; ff_hot is ff MOS with bcs passives and HBT at 70 C. Rows that miss their limit are marked and stand in signoff/pending.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Sleep current, node at 1.4 V | at most 400 nA | 221 nA | | | sleep |
| Sleep current, node at 1.4 V, 70 C (stretch) | at most 300 nA | 268 nA | | | sleep |
| VOUT 4 ms into sleep | at most 50 mV | 0.016 mV | 0.011 mV | 0.032 mV | sleep |
| Vhigh, slow rise | 1.50 to 1.70 V | 1.6036 V | 1.6019 V | 1.6122 V | thresholds |
| Vlow, slow fall | 1.13 to 1.27 V | 1.1966 V | 1.1948 V | 1.2031 V | thresholds |
| Hysteresis | at least 0.32 V | 0.407 V | 0.407 V | 0.409 V | thresholds |
| Vhigh sigma, 30 fixed-seed samples | at most 20 mV | **not measured, missed** (see below) | | | thresholds |
| LDO output, 20 and 200 uA, node 1.1 to 1.8 V | 0.76 to 0.84 V | 0.798 to 0.802 V | 0.796 to 0.801 V | 0.803 to 0.808 V | ldo |
| LDO phase margin, same points | at least 45 deg | 63 to 73 deg | 72 to 114 deg | 49 to 54 deg | ldo |
| VOUT error in the burst, 20 / 200 uA | at most 40 mV | 6.6 / 20.0 mV | 8.3 / 24.9 mV | 6.5 / 19.0 mV | cycle |
| VREF at the rising EN edge | 0.36 to 0.44 V | 0.4008 V | 0.3997 V | 0.4032 V | cycle |
| Rising and falling EN edges in one cycle | 1 and 1 | 1 and 1 | 1 and 1 | 1 and 1 | cycle |
| LDO settling, 20 / 200 uA | at most 1000 ns | 389 / 461 ns | 703 / 800 ns | 264 / 223 ns | cycle |
| Disable lag under the static Vlow, 200 uA | at most 30 mV | **47.4 mV, missed** | **48.9 mV, missed** | **59.9 mV, missed** | cycle |
| Node at the falling EN edge, 20 / 200 uA | at most 1.27 V | 1.184 / 1.149 V | 1.193 / 1.145 V | 1.180 / 1.143 V | cycle |
| VREF 50 us after a 1 us / 1 ms ramp, over its running value | 0.99 to 1.01 | 1.0036 / 1.0000 | 1.0083 / 0.9999 | 1.0003 / 1.0000 | startup |
| EN edges below a 1.45 V node, 1 us and 1 ms ramps | 0 | 0 | 0 | 0 | startup |
| VOUT before a second burst, after a 4 ms recharge | at most 50 mV | 0.014 mV | 0.010 mV | 0.027 mV | recharge |
| Highest VOUT in that second burst | at most 0.84 V | 0.805 V | 0.799 V | 0.829 V | recharge |
| VREF shift 1 us after an EN edge (stretch) | at most 1 mV | 0.19 mV | 0.46 mV | 0.28 mV | kick |
| VREF2 shift 1 us after an EN edge (stretch) | at most 2 mV | **4.71 mV, missed** | **5.38 mV, missed** | 1.70 mV | kick |
| Vhigh drift, 0 to 70 C (stretch) | at most 20 mV | 0.39 mV | 0.06 mV | 0.94 mV | drift |
| Model Vhigh against the transistors | at most 10 mV | not built | | | model |

In that run 3 of the 30 fixed-seed thresholds samples (2, 9 and 22) stopped with "timestep too small" at the disable edge of the slow fall, so signoff gives no Vhigh sigma. The 27 that completed give 35.5 mV (Vlow 26.6 mV), computed from their post.log figures, not by signoff. The last run in which all 30 completed (schematic divider and input pair, 0.5 us step) gave 33.1 mV.

The thresholds, cycle, recharge and drift benches run the whole IP through its enable edges at every corner. The disable lag at 200 uA misses because VREF sags while the node falls at 180 mV/us and the comparator adds about 20 mV. The Vhigh sigma misses because VREF alone has a 6.07 mV sigma (24 mV at the node) and the comparator about 3 mV; larger reference devices halved that but broke the reference start-up. Both are in doc/failures.rst with their attempts. The model and the datasheet are not built yet. Every open item is a line of signoff/pending.

Crossings outside the sign-off corners (slow MOS cold at a 1.10 V node, fast MOS hot at a 1.10 V node, and the passives against the transistors) are recorded in doc/crossings.rst. No block stops working there and no figure misses a limit of the specification; the enable buffer (18.7 ns, slow and cold) and the threshold path at a 1.13 V node (24.0 mV of lag, slow and cold) exceed their plan budgets.

## Layout of the threshold core

The reference, the divider and the comparator's input pair are drawn by short klayout.db scripts in layout/, which place the kit's PCells (and the kit's own npn13G2 cell) and draw every wire explicitly. `make layout` writes build/gds/CELL.gds; no GDS is committed. Each drawn block has its own configuration of kind analog, in which signoff runs the kit's DRC, matches the layout against circuit/CELL.sp in LVS, extracts its wiring capacitance and holds one row of that block alone on the extracted netlist.

| Block | Matching | Area | Row on the extracted block (tt / ss_cold / ff_hot) |
|---|---|---|---|
| input_pair | common centroid, ABBA over BAAB, one dummy at each row end | 172 um2 | source-gate voltage at 0.5 uA a side at most 650 mV: 509.5 / 609.0 / 382.5 mV |
| divider | each unit split in two mirrored halves, so the 3 and 9 units of the sleep string and the 4 and 8 of the burst string share one centroid, with dummy units at both ends | 24,780 um2 | TAPH ratio 0.2490 to 0.2510: 0.25 / 0.25 / 0.249999 |
| reference | one interdigitated PMOS mirror array in which every leg is centred, the NMOS core pair common centroid (BBABB in two rows), the long rhigh resistors as 100 um segments side by side in one array, dummies at the array ends | 49,342 um2 | VREF 0.38 to 0.42 V: 0.39997 / 0.39853 / 0.40340 V |

In signoff/yelgate.toml the divider and the input pair are simulated as extracted (C only), so the threshold rows run with them extracted, while the comparator, the enable buffer, the LDO and the top-level wires stay schematic with estimated wire loads. The reference also stays schematic there. Magic extracts the body of each of its 288 rhigh segments as a net held only by wiring capacitance, and with that netlist a 150 us reference transient takes about 9 minutes against 5 s on the schematic, which the 5.6 ms thresholds ramp and its 30 samples cannot afford in CI. This stands in signoff/pending as a tool item. The divider's configuration also holds the planted layout fault: the TAPH tap drawn one unit too high, which its ratio row catches (LVS finds it as well).

![Input pair](doc/img/layout_input_pair.png) ![Divider](doc/img/layout_divider.png) ![Reference](doc/img/layout_reference.png)

The PNGs are written by the layout scripts (`make layout-images`).

## Tools

The project needs the `signoff` command, ngspice with the kit's OSDI models, and the IHP SG13G2 PDK under PDK_ROOT. `signoff` is the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | draws the threshold core, then runs the charge-and-burst cycle at the typical corner on it and prints each figure with the verdict of each row (about 10 minutes). It exits non-zero while a row of the cycle misses at tt, as disable_lag and vout_peak do now (both stand in signoff/pending). |
| `make layout` | draws the threshold core into build/gds, and writes the extracted reference with the schematic's `selft=0` on its npn13G2 (build/extracted/reference_selft0.spice) |
| `make test` | runs what CI runs: the unit tests, the layouts, `signoff run` on signoff/input_pair.toml, signoff/divider.toml, signoff/reference.toml and signoff/yelgate.toml, and the open items |
| `make crossings` | runs every block testbench at four corner crossings outside the sign-off corners and writes doc/crossings.rst (about 15 minutes, outside CI) |

CI (`.ci/run`) installs make, patch and python3-venv where they are missing, puts numpy, scipy, pytest, matplotlib and klayout into a venv outside the clone, and runs `make test`.
