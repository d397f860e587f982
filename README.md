# WACOR

WACOR is a ring-VCO-locked charge-pump regulator for the SkyWater SKY130 process. It turns a 0.4 to 0.6 V thermoelectric harvester rail (VIN) into a regulated 0.7 V (VOUT) for an always-on retention domain, with no LDO. Five cross-coupled doublers pump charge from VIN to VOUT. Their ten flying capacitors are driven by the ten phases of a five-stage differential ring VCO built from bootstrapped inverters. An OTA supplied from VOUT compares half of VOUT with a 0.35 V reference and sets the frequency and drive strength of the ring through one control voltage (VCTRL). Above that range it opens an over-voltage shunt. An nfet_01v8_lvt power gate, whose gate follows the enable pin, cuts the ring, the OTA and the divider.

```
 VIN ──┬──────────────────────────────┬──────────────┐
       │                              │              │
  ┌────┴──────────────┐  ph0..ph9  ┌──┴───────────┐   │
  │ ring_vco          ├───────────►│ doubler x 5  ├───┴─► VOUT ──┬── 50 pF + sink (bench)
  │ 5 bootstrapped    │            │ 10 x MIM     │              │
  │ differential      │            └──────────────┘     ┌────────┴───┐
  │ stages, frequency │                                 │ divider 2:1│
  │ and drive sub-    │◄── VCTRL ──┬── ota ◄── VFB ─────┤ xhigh_po   │
  │ inverters starved │            │  + shunt, VREF     └────────┬───┘
  └──┬───────────┬────┘            │                      VSSG_SENSE
     │ clk_a/b   │ VSSG_RING,      │ VSSG_SENSE                 │
     ▼           │ VSSG_DRIVE      │                            │
  EN ──► power_gate (EN-level leg, boosted legs, booster) ──► GND
```

The circuits are the first cut at schematic level, and pump_core (the ring VCO and the five doublers) is drawn by a klayout.db script and simulated from its extraction. The whole circuit regulates at the typical corner. At 0.4 V the ring does not start, so start-up, mismatch, restart and the low-input rows are missed. Each miss is listed, with its measured figure, in `signoff/pending`. A second design round for start-up at 0.4 V was built block by block but did not regulate when put together, so it was not adopted (see `doc/failures.rst`).

![pump_core layout](doc/pump_core.png)

## Results

The table holds the worst figure of each row over the corners, copied from spec/table.md of the `signoff run signoff/wacor.toml` made by `.ci/run` on a clean clone of this landing. Every figure in it is from the schematic: the pump_core schematic carries no wire loads of its own, and every node of the circuit gets 5 fF as its estimated wire load. The extracted core is simulated alone in `signoff/pump_core.toml`, whose one row is given below the table.

RESULTS_TABLE

## Layout

`layout/pump_core.py` reads `circuits/pump_core.sp` and draws each ring stage and each doubler as a cell: rows of devices under a channel of met2 tracks, one track a net, with the cell's MIM capacitors as arrays of equal cap_mim_m3_1 units on shared plates above them. The top level places three doublers above a channel of top-level tracks and the ring stages, with the enable and start-up devices, between the other two doublers below it. The ten phase tracks run the whole width of the core, so every phase carries the same wire. The doublers sit in rows on either side of that channel rather than at equal distance around the ring, which is listed in `signoff/pending`. The drawn core is 0.151 mm² (151,120 um², `signoff run signoff/pump_core.toml`), with no DRC error and an LVS match.

## Using it

You need a machine with ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 and the project's sign-off command, `signoff`. `signoff` is a tool this project needs: it runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the regulation bench at the typical corner (0.5 V, 27 C, 0 and 30 uA):

```
make regulation
```

Run everything that CI runs (the unit tests of the measurement code, then `signoff run` on each configuration in `signoff/`, with the time of each run and the open items):

```
make test
```

One block bench runs at one corner with `make ring CORNER=slow_cold` (also `doubler`, `ota`, `power_gate`, `divider`). `make layout` draws pump_core into `build/gds/pump_core.gds`, `make layout-png` renders `doc/pump_core.png` from it with KLayout, and `make pump CORNER=slow_cold` runs the pump-current bench of `signoff/pump_core.toml` on the extracted core. `make crossed` runs each block bench once at six crossings of the specification's ranges (`signoff/crossed/wacor_crossed.toml`). `make mismatch` runs the 300-sample start-up sweep at slow_cold, which takes hours and was not run for this landing.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`. `signoff/wacor.toml` lists pump_core with its layout, so every whole-circuit bench runs on the extracted core, and lists the OTA, the divider and the power gate as schematics. `signoff/pump_core.toml` holds the drawn core alone: DRC, LVS, extraction, its pump-current row and the planted layout fault.

| Block | Level | Ports |
|---|---|---|
| ring_stage | leaf | vin vctrl vssg_ring vssg_drive in_p in_n out_p out_n drv_p drv_n gnd |
| ring_vco | parent | vin vctrl vssg_ring vssg_drive ph0 … ph9 clk_a clk_b gnd |
| doubler | leaf | vin vout pa pb gnd |
| pump_core | drawn core | vin vout vctrl vssg_ring vssg_drive clk_a clk_b gnd |
| ota | leaf | vout vfb vref vctrl vssg_sense vin en gnd |
| divider | leaf | vout vfb vssg_sense gnd |
| power_gate | leaf | en vin ph_a ph_b vssg_ring vssg_drive vssg_sense gnd |
| wacor | top | vin vout en vref gnd |

The ports differ from the plan in three ways. Every block has a gnd port for its substrate and true-ground returns. The ring exports two ring nodes (clk_a, clk_b) for the power-gate booster, because the drive phases are idle until the boost is up. The OTA takes EN and true ground, so that it can hold VCTRL at ground during sleep.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file |
| benches/ | plain ngspice decks, and `measure.py`, which turns the waveforms that a deck writes into its figures |
| signoff/ | `wacor.toml`, `pump_core.toml`, the copied locked limits, the pending list and `crossed/`, the crossed corners |
| layout/ | `pump_core.py`, the klayout.db script that draws pump_core, and `pump_core_png.py`, which renders the committed picture |
| doc/ | `design_review.rst` (the review table) and `failures.rst` (design failures met, with cause and fix) |
| tests/ | unit tests of `measure.py`; `tests/cases/` holds their input files and the planted ring and layout faults |

Build output goes under `build/` and is never committed.
