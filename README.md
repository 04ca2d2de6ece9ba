# Yelgate

Yelgate is a storage-capacitor supervisor with a gated 0.8 V LDO for battery-less harvesting tags, in IHP SG13G2. It watches a 1.1 nF storage node (VSTORE), which is also its only supply. When the node rises through Vhigh (1.60 V) it asserts EN, which starts the LDO and the load. When the node falls to Vlow (1.20 V) it releases EN. Both thresholds are untrimmed, and the IP sleeps at about 230 nA.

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

The reference is a subthreshold beta multiplier whose PTAT current is summed in rhigh legs with a divided VBE of a diode-connected npn13G2, giving VREF (0.40 V) for the comparator and VREF2 (0.80 V) for the LDO. Its RDY output holds EN low until the core has run for about 50 us (tt) and the comparator pair has headroom. A detector on VREF2 clears the ready timer whenever the reference collapses on a node that sags far below Vlow in sleep, so after a gap in the harvest EN waits for the reference to restart and the node to reach Vhigh again. The divider taps a 20 MOhm sleep string at 1/4 (Vhigh = 4 VREF) and an EN-switched 1.2 MOhm burst string at 1/3 (Vlow = 3 VREF). Every block is a hand-written SPICE subcircuit in circuit/, with a testbench in bench/block/.

The LDO is enabled one stage ahead of the EN pin, and at the falling edge its disable (ENB) waits for the EN pin itself to fall, so the LDO regulates before the load turns on and stays on until the load is off. Until RDY rises, the LDO's pass gate is held at the node, so the IP draws well under a microamp while the node charges from zero.

After the falling EN edge the LDO is shut down, with its amplifier bias (NBIAS) drained down to its sleep level and its pass gate held at the node for a few microseconds.

The user guide, with pin and operating tables, the electrical characteristics over the corners and the main curves, is doc/datasheet.rst.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VSTORE | supply | Storage node and the only supply, 1.1 to 1.8 V in operation. The 1.1 nF storage capacitor and the harvester connect here. |
| VOUT | output | 0.80 V for 20 to 200 uA while EN is high, pulled to ground in sleep. It carries 10 pF of on-chip output capacitance. |
| EN | output | High, at the node level, while the load may run. Rated for 5 pF to ground (a load-switch gate), which every whole-circuit testbench puts on it. With 5 pF at ss_cold it rises in 9 ns at a 1.64 V node and falls in 7 ns at a 1.15 V node, 10 to 90% (cycle bench, schematic). |
| VSS | ground | |

## Results

The figures below are from `signoff run signoff/yelgate.toml` on the circuits and benches of commit 07480db, run on 8 cores, on the netlists in circuit/ as committed (its reference.sp differs from the netlist run only in a comment). The model rows come from the model and its ramp of the whole IP. The reference, the divider and the input pair are simulated as extracted (C only), and the comparator, the enable buffer, the LDO and the top-level wires as schematic with estimated wire loads, so the sign-off labels the rows schematic. EN carries its rated 5 pF in every whole-circuit bench. The cycle, gap and sag benches hold the store at exactly 1.1 nF, and the others use a cap_cmim store that follows the corner (1.21 nF at ss_cold, 0.99 nF at ff_hot). The corners are tt (tt MOS at 27 C), ss_cold (ss MOS with wcs passives and HBT at 0 C) and ff_hot (ff MOS with bcs passives and HBT at 70 C). Rows that miss their limit, or were not measured, are marked and stand in signoff/pending.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Sleep current, node at 1.4 V | at most 400 nA | 232.2 nA | | | sleep |
| Sleep current, node at 1.4 V, 70 C (stretch) | at most 300 nA | 281.2 nA | | | sleep |
| VOUT 4 ms into sleep | at most 50 mV | 0.018 mV | 0.012 mV | 0.034 mV | sleep |
| Highest supply current while the node charges to 1.45 V, EN low | at most 1 uA | 0.708 uA | 0.986 uA | 0.560 uA | powerup |
| Vhigh, slow rise | 1.50 to 1.70 V | 1.5996 V | 1.5983 V | 1.6074 V | thresholds |
| Vlow, slow fall | 1.13 to 1.27 V | 1.1964 V | 1.1947 V | 1.2029 V | thresholds |
| Hysteresis | at least 0.32 V | 0.403 V | 0.404 V | 0.405 V | thresholds |
| Vhigh sigma, 30 fixed-seed samples | at most 20 mV | **27.6 mV, missed** | | | thresholds |
| LDO output, 20 and 200 uA, node 1.1 to 1.8 V | 0.76 to 0.84 V | 0.795 to 0.801 V | 0.793 to 0.799 V | 0.801 to 0.806 V | ldo |
| LDO phase margin, same points | at least 45 deg | 64.5 to 82.5 deg | 72.9 to 115.3 deg | 54.8 to 59.1 deg | ldo |
| LDO gain margin, same points | at least 10 dB | 14.4 to 27.3 dB | 14.7 to 27.5 dB | 14.1 to 27.0 dB | ldo |
| VOUT error in the first burst, 20 / 200 uA | at most 40 mV | 11.1 / 28.7 mV | 10.6 / 28.6 mV | 6.3 / 26.9 mV | cycle |
| VOUT error in the second burst, 20 / 200 uA | at most 40 mV | 9.3 / 31.3 mV | 10.8 / 36.6 mV | 5.4 / 25.6 mV | cycle |
| LDO settling to within 2% of VOUT 50 ns before the falling EN edge, first burst, 20 / 200 uA | at most 1000 ns | 441 / 476 ns | 775 / 853 ns | 265 / 518 ns | cycle |
| The same in the second burst, 20 / 200 uA | at most 1000 ns | 308 / 642 ns | 480 / 578 ns | 242 / 620 ns | cycle |
| Highest VOUT from enable to 1 us after disable, 20 / 200 uA | at most 0.84 V | 0.813 / 0.803 V | 0.811 / 0.800 V | 0.838 / 0.806 V | cycle |
| Node at the rising EN edge on the harvester's slope | 1.50 to 1.70 V | 1.628 V | 1.635 V | 1.630 V | cycle |
| VREF at the rising EN edge | 0.36 to 0.44 V | 0.4000 V | 0.3996 V | 0.4024 V | cycle |
| Rising and falling EN edges in one cycle | 1 and 1 | 1 and 1 | 1 and 1 | 1 and 1 | cycle |
| Disable lag under the static Vlow, 200 uA | at most 30 mV | **81.2 mV** | **81.2 mV** | **85.4 mV** | cycle |
| Node at the falling EN edge, 20 / 200 uA | at most 1.27 V | 1.177 / 1.115 V | 1.192 / 1.114 V | 1.175 / 1.116 V | cycle |
| IP supply current 2 us after the falling EN edge, 20 / 200 uA | at most 1 uA | 0.247 / 0.236 uA | 0.210 / 0.222 uA | 0.412 / 0.396 uA | cycle |
| Node fall in the 100 us after the falling EN edge, 20 / 200 uA | at most 10 mV | 0.61 / 0.75 mV | 0.65 / 0.73 mV | 0.68 / 0.90 mV | cycle |
| Node at every rising EN edge after a 5 ms gap in the harvest | 1.50 to 1.70 V | 1.628 to 1.629 V | 1.641 to 1.668 V | 1.631 to 1.632 V | gap |
| Node at every rising EN edge, node forced down to 0.5 V and back | 1.50 to 1.70 V | 1.606 V | 1.607 V | 1.615 V | sag |
| Rising EN edges below a 1.45 V node in the gap and sag benches | 0 | 0 | 0 | 0 | gap, sag |
| VREF 50 us after a 1 us / 1 ms ramp, over its running value | 0.99 to 1.01 | 1.0053 / 1.0000 | 0.9950 / 0.9989 | 0.9989 / 1.0000 | startup |
| EN edges below a 1.45 V node, 1 us and 1 ms ramps | 0 | 0 | 0 | 0 | startup |
| VOUT before a second burst, after a 4 ms recharge | at most 50 mV | 0.015 mV | 0.011 mV | 0.028 mV | recharge |
| Highest VOUT in that second burst | at most 0.84 V | 0.804 V | 0.803 V | 0.820 V | recharge |
| VREF shift 1 us after an EN edge (stretch) | at most 1 mV | 0.32 mV | 0.58 mV | 0.33 mV | kick |
| VREF2 shift 1 us after an EN edge (stretch) | at most 2 mV | **2.45 mV** | **7.52 mV** | **2.38 mV** | kick |
| Vhigh drift, greatest minus least at 0, 27 and 70 C (stretch) | at most 20 mV | 0.62 mV | 0.87 mV | 0.90 mV | drift |
| Model Vhigh minus the transistors' Vhigh | at most 10 mV in magnitude | +4.43 mV | +3.98 mV | +5.46 mV | model |
| Model Vhigh | 1.50 to 1.70 V | 1.6040 V | 1.6022 V | 1.6129 V | model |

The open rows stand in signoff/pending, and the attempts to close them are recorded in doc/failures.rst:

- The Vhigh sigma of 30 fixed-seed samples is 27.6 mV against 20 mV, most of it from the mismatch of VREF. The same seeds gave 33.6 mV and 24.7 mV on earlier extractions of the reference, because they fall on renumbered devices.
- The disable lag at 200 uA is 81 to 85 mV against 30 mV, most of it from VREF sagging while the node falls.
- The VREF2 shift 1 us after an EN edge misses its 2 mV stretch goal at every corner, and that row gates nothing.
- The lower-threshold second channel is not designed.

## Threshold model

yelgate/model.py gives both thresholds as equations in the block figures of one corner:

| Figure | Equation |
|---|---|
| Vhigh | (VREF,high + Vos,sleep) / kH |
| Vlow on a node falling at S | (VREF,low + Vos,burst) / kL - S td |
| Vhigh noise (estimate) | vn / kH |

Each figure is taken with the node where its threshold trips. The reference testbench (bench/block/reference_vref.sp) gives VREF,high with the node at 1.6 V and VREF,low with the node at 1.2 V, which share one mismatch draw in the yield model, and the current of one PBIAS unit at each level. The divider testbench (bench/block/divider_ratio.sp) gives the sleep and burst tap ratios kH and kL. The comparator testbench (bench/block/comparator.sp) runs the comparator from one PBIAS unit carrying the reference's unit current at the same node level, and gives its offset Vos on a slow rise in sleep bias at 1.6 V, on a fall in burst bias at 1.2 V, and its delay td at a 60 mV/us fall. The comparator's input noise vn comes from .noise at its trip point in sleep bias (bench/block/comparator_noise.sp), the first-stage output noise integrated from 1 Hz to 100 MHz and divided by the first-stage gain. ngspice has no noise in a transient, so every noise figure is an estimate and is printed as one.

The model bench (`signoff sim signoff/yelgate.toml model --corner tt`) simulates those block testbenches on the configured netlists of the corner, builds the model from their figures, then ramps the whole IP through Vhigh (bench/model_ramp.sp, 0.1 mV/us from 1.55 to 1.68 V, then 1 mV/us to 1.80 V). It prints the model's Vhigh against the transistors' as `model.vhigh_error_mv`, which the row model_vhigh holds to 10 mV, with its sign, and beside it the residual at the tap: the model's trip level VREF,high + Vos,sleep against SENSE 0.5 us before the rising EN edge (`model.vhigh_tap_residual_mv`), read there because at the edge the divider has already begun to switch to its burst tap. The row model_vhigh_level holds the model's own Vhigh to the specification's 1.50 to 1.70 V, so that a fault in a block shows in the model. The bench exits non-zero when a testbench fails or leaves out a figure.

`make yield` (scripts/yield.py, outside CI) takes the block sigmas from 30 fixed-seed samples of the same block testbenches on the kit's mismatch models at each corner, draws a million parts a corner from the model, and writes the untrimmed threshold yield to doc/yield.rst and the parameters to doc/yield_parameters.csv. Because a sigma from 30 samples is itself uncertain, the record also gives the yield with every block sigma at 0.796 and 1.344 times its value, the ends of its 95% chi-square interval. The datasheet's Vhigh histogram reads those parameters. In the record now in doc/yield.rst, made on commit ff9233b, the model's untrimmed yield is 99.903% at tt, 99.839% at ss_cold and 99.909% at ff_hot, and 98.56%, 98.19% and 98.67% with every block sigma at 1.344 times its value.

## Layout of the threshold core

The reference, the divider and the comparator's input pair are drawn by short klayout.db scripts in layout/, which place the kit's PCells (and the kit's own npn13G2 cell) and draw every wire explicitly. `make layout` writes build/gds/CELL.gds, and no GDS is committed. Each drawn block has its own configuration of kind analog, in which signoff runs the kit's DRC, matches the layout against circuit/CELL.sp in LVS, extracts its wiring capacitance and holds one row of that block alone on the extracted netlist.

| Block | Matching | Area | Row on the extracted block, CI run of 9d06bc6 |
|---|---|---|---|
| input_pair | common centroid, ABBA over BAAB, one dummy at each row end | 172 um2 | source-gate voltage at 0.5 uA a side at most 650 mV: 509.5 / 609.0 / 382.5 mV |
| divider | each unit split in two mirrored halves, so the 3 and 9 units of the sleep string and the 4 and 8 of the burst string share one centroid, with dummy units at both ends | 24,780 um2 | TAPH ratio 0.2490 to 0.2510: 0.25 / 0.25 / 0.249999 |
| reference | one interdigitated PMOS mirror array in which every leg is centred, the NMOS core pair common centroid (BBABB in two rows), the long rhigh resistors as 100 um segments side by side in one array, dummies at the array ends | 53,490 um2 | VREF 0.38 to 0.42 V: 0.39853 V (ss_cold) to 0.4034 V (ff_hot), in `signoff run signoff/reference.toml` of 07480db |

In signoff/yelgate.toml all three drawn blocks are simulated as extracted (C only), so every whole-circuit row runs on the extracted threshold core, while the comparator, the enable buffer, the LDO and the top-level wires stay schematic with estimated wire loads. The extracted rhigh bodies are nets held only by wiring capacitance, which the default solver refactored at every iteration, so the configuration runs KLU. The reference is simulated from build/extracted/reference_selft0.spice, Magic's netlist with the schematic's `selft=0` on the npn13G2, which `make layout` writes. The divider's configuration also holds the planted layout fault: the TAPH tap drawn one unit too high, which its ratio row catches (LVS finds it as well). The no_startup fault leaves the start-up device out of both the reference's schematic and its layout.

The vref_leg_resistor fault is a slip in typing the length of XRb, the VREF leg's summing resistor to ground, as 4939 um in place of 4339 um in both the reference's schematic and its layout, which makes VREF 8% high. The vhigh row catches it on the transistors and the model_vhigh_level row in the model, and reference_startup catches no_startup. In the sign-off run of ff9233b the faults check caught all three planted faults of signoff/yelgate.toml: vref_leg_resistor moved Vhigh to 1.7424 to 1.7503 V and the model's Vhigh to 1.7328 to 1.7435 V, and no_startup left VREF at under 2% of its running value.

![Input pair](doc/img/layout_input_pair.png) ![Divider](doc/img/layout_divider.png) ![Reference](doc/img/layout_reference.png)

The PNGs are written by the layout scripts (`make layout-images`).

## Tools

The project needs the `signoff` command, ngspice with the kit's OSDI models, and the IHP SG13G2 PDK under PDK_ROOT. `signoff` is the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | draws the threshold core, then runs the charge-and-burst cycle at the typical corner on it and prints each figure with the verdict of each row (about 10 minutes). It exits non-zero while a row of the cycle misses at tt, as disable_lag does now (it stands in signoff/pending). |
| `make layout` | draws the threshold core into build/gds, and writes the extracted reference with the schematic's `selft=0` on its npn13G2 (build/extracted/reference_selft0.spice) |
| `make test` | runs what CI runs: the unit tests, the layouts, `signoff run` on signoff/input_pair.toml, signoff/divider.toml, signoff/reference.toml and signoff/yelgate.toml, and the open items |
| `make yield` | takes block mismatch sigmas at each corner from 30 fixed-seed samples of the block testbenches, and writes the model's untrimmed threshold yield to doc/yield.rst (80 minutes on 4 cores for the record now committed, outside CI) |
| `make datasheet` | redraws the curves of doc/datasheet.rst in doc/img from the last `signoff run signoff/yelgate.toml` |
| `make crossings` | runs every block testbench at four corner crossings outside the sign-off corners and writes doc/crossings.rst (about 15 minutes, outside CI) |

Yelgate has no synthesised logic. Its only gates are the hv transistors of the enable buffer, drawn by hand in circuit/enable_buffer.sp, so it has no OpenROAD flow.

CI (`.ci/run`) installs make, patch and python3-venv where they are missing, puts numpy, scipy, pytest, matplotlib and klayout into a venv outside the clone, and runs `make test`.

The clean-clone CI run of 2be5f13 took 47.2 minutes on 8 cores, over the 30 minutes that CI aims at (32.4 minutes for 905110d). Its whole-circuit spec check took 2125 s and its faults check 665 s, which caught all three planted faults, and its values.csv is identical to that of the sign-off run quoted above. This stands as an open item in signoff/pending.
