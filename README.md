# Yelgate

Yelgate is a storage-capacitor supervisor with a gated 0.8 V LDO in IHP SG13G2. It watches a 1.1 nF storage node, enables the LDO and the load when the node rises through 1.60 V and releases them at 1.20 V, untrimmed.

## Status

The design is a first cut in progress. The divider and the enable buffer are transistor circuits with block testbenches (run at tt, and the buffer at ss_cold with a 1.0 V node). The comparator and its input pair are written but not yet simulated. The reference and the LDO are still resistor placeholders, so no whole-circuit figure exists yet. Every open item is listed in signoff/pending.

| Block figure (schematic, `signoff sim`, tt) | Value |
|---|---|
| divider burst ratio (TAPL over node) | 0.33338 |
| divider tracking on a 200 mV/us fall, node-referred | -0.07 mV |
| enable buffer delay, rise and fall | 2.2 ns, 2.7 ns |
| enable buffer delay at ss_cold, 1.0 V node | 7.4 ns, 8.7 ns |

## Tools

The project needs the `signoff` command, ngspice and the IHP SG13G2 PDK under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

| Command | What it does |
|---|---|
| `make sim` | runs the charge-and-burst cycle at the typical corner and prints its figures |
| `make test` | runs what CI runs: the unit tests, `signoff run` and the open items |
