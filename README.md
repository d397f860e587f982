# WACOR

WACOR is a ring-VCO-locked charge-pump regulator for the SkyWater SKY130 process. It turns a 0.4 to 0.6 V thermoelectric harvester rail (VIN) into a regulated 0.7 V (VOUT) for an always-on retention domain, with no LDO. Five cross-coupled doublers pump charge from VIN to VOUT. Their ten flying capacitors are driven by the ten phases of a five-stage differential ring VCO built from bootstrapped inverters. An OTA supplied from VOUT compares half of VOUT with a 0.35 V reference and sets the frequency and drive strength of the ring through one control voltage (VCTRL). Above that range it opens an over-voltage shunt. The OTA is a single stage, compensated at VCTRL by 4 pF (cap_mim_m3_1) in series with 167 kOhm (res_xhigh_po), whose zero at about 245 kHz sits under the loop crossover. An nfet_01v8_lvt power gate, whose gate follows the enable pin, cuts the ring, the OTA and the divider. Raise EN at least 1 us after VIN has settled. With EN raised 1 us after VIN, all 40 mismatch samples at tt, 0.5 V, 30 uA started and regulated (0.682 to 0.695 V, 4.2 to 4.7 us after EN), in the start-up bench run by `signoff sim signoff/wacor.toml startup --corner tt --at vdd=0.5 --at iload=30u --at ten=2u --at tstop=22u --samples 40` outside CI. EN tied to a VIN that rises over 10 to 100 us was run only on an earlier circuit, in which the ring could start in a mode where the doublers do not pump and the output stays near ground.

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

The circuits are the first cut at schematic level, and pump_core (the ring VCO and the five doublers) is drawn by a klayout.db script and simulated from its extraction. At the typical corner the whole circuit regulates from 0.5 to 0.6 V with a 30 uA load and from 0.4 to 0.6 V with no load. With 30 uA the output stays under its window at 0.45 V (0.575 V) and at 0.4 V (0.069 V). At slow_cold the ring does not start at 0.4 V, nor at 0.5 V with 30 uA, and at fast_hot the output stays below the window (0.51 to 0.66 V). Start-up, mismatch, restart and the low-input rows are therefore missed. Each miss is listed, with its measured figure, in `signoff/pending`. A second design round for start-up at 0.4 V was built block by block but did not regulate when put together, so it was not adopted (see `doc/failures.rst`).

![pump_core layout](doc/pump_core.png)

## Results

The table holds the worst figure of each row over the corners, copied from spec/table.md of the `signoff run signoff/wacor.toml` made by `.ci/run` on a clean clone of this landing's last circuit and bench change. Every figure in it is from the schematic: the pump_core schematic carries no wire loads of its own, and every node of the circuit gets 5 fF as its estimated wire load. The extracted core is simulated alone in `signoff/pump_core.toml`, whose one row is given below the table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 0.5 V input, 30 uA, typical corner | at least 0.665, at most 0.735 | 0.68885 | V | tt iload=30u vdd=0.5 | 0.68885 | 0.68885 | met on the schematic |
| Output at 0.5 V input, 30 uA, every corner | at least 0.665, at most 0.735 | 0.045665 | V | slow_cold iload=30u vdd=0.5 | 0.045665 | 0.68885 | missed on the schematic |
| Lowest output over ten VCO periods, 0.4 to 0.6 V input, 0 and 30 uA | at least 0.665 | 1.2701e-05 | V | slow_cold iload=30u vdd=0.4 | 1.2701e-05 | 0.69636 | missed on the schematic |
| Highest output over ten VCO periods, 0.4 to 0.6 V input, 0 and 30 uA | at most 0.735 | 0.98571 | V | slow_cold iload=0 vdd=0.6 | 1.3377e-05 | 0.98571 | missed on the schematic |
| Enable to within 5% of final value, 0.4 V input, 30 uA | at most 10 | 19.946 | us | tt iload=30u vdd=0.4 | 8.8661 | 19.946 | missed on the schematic |
| Starts and regulates in every mismatch sample, 0.4 V input, 30 uA, slow cold corner | at least 1 | 0 |  | slow_cold iload=30u vdd=0.4 sample 1 | 0 | 0 | missed on the schematic |
| Output ripple at 30 uA, 0.4 to 0.6 V input | at most 15 | 18.378 | mV | fast_hot iload=30u vdd=0.6 | 0.00067527 | 18.378 | missed on the schematic |
| Power efficiency at 0.45 V input, 30 uA | at least 40 | 0.00023093 | % | slow_cold iload=30u vdd=0.45 | 0.00023093 | 30.1 | missed on the schematic, with the output below its window (0.575 V at tt, 0.593 V at fast_hot) |
| Input current with no load at 0.5 V, typical, 27 C | at most 20 | 12.706 | uA | tt iload=0 vdd=0.5 | 12.706 | 12.706 | met on the schematic |
| Input current with enable low, 0.6 V, 70 C, sink off | at most 1 | 1.7053 | uA | fast_hot temp=70 vdd=0.6 | 0.12665 | 1.7053 | missed on the schematic |
| Recovery into the 0.7 V +-5% window after each edge of a 0 to 30 uA load step with 1 us edges | at most 20 | 22 | us | tt vdd=0.4 | 6.155 | 22 | missed on the schematic |
| Model output minus transistor output at 30 uA | at most 10 |  | mV |  |  |  | not measured |
| Starts and regulates at 0.35 V input, 30 uA | at least 1 | 0 |  | tt iload=30u vdd=0.35 | 0 | 0 | missed on the schematic (stretch) |
| Power efficiency at 0.45 V input, 30 uA, typical corner | at least 55 | 30.1 | % | tt iload=30u vdd=0.45 | 30.1 | 30.1 | missed on the schematic (stretch), with the output at 0.575 V |
| Back within 5 % of the final value after EN rises again, 0.4 V input, 30 uA, after a brief and a long sleep | at most 10 | 14.946 | us | tt iload=30u tsleep=0.5u vdd=0.4 | 1.4686 | 14.946 | missed on the schematic |
| Regulates again after a brief and a long sleep, 0.4 V input, 30 uA | at least 1 | 0 |  | tt iload=30u tsleep=0.5u vdd=0.4 | 0 | 0 | missed on the schematic |
| Highest output during start-up from enable, 0.6 V input, no load | at most 0.77 | 1.1063 | V | tt iload=0 vdd=0.6 | 0.91601 | 1.1063 | missed on the schematic |
| Zero of the OTA compensation network, VCTRL to ground | at least 150, at most 350 | 164.24 | kHz | fast_hot | 164.24 | 333.2 | met on the schematic |

At tt, 0.5 V and no load the ring keeps running at about 0.5 MHz and the output stays between 0.689 and 0.707 V, so the no-load row is met with the regulator at work. The circuit does not regulate at 0.45 V, so both efficiency rows are taken with the output below its window. The outputs given beside them are the regulation bench's vout_avg at 0.45 V in the same run.

Two typical-corner points outside the rows were run with the regulation and load-step benches alone on the same circuits (`signoff sim signoff/wacor.toml BENCH --corner tt`). At 0.55 V and 30 uA the output settles at 0.694 V with 1.5 mV of ripple. At 0.5 V a load step from 0 to 30 uA and back recovers into the window within 3.9 us of the rising edge and 8.7 us of the falling one.

The extracted core alone, from `signoff run signoff/pump_core.toml` in the same CI run: DRC with no error, LVS match, and an output current into 0.7 V at full speed of -0.084 uA at slow_cold, 0.4 V (limit at least 37 uA), because the ring does not start there. At tt, 0.5 V the same bench gives 22.4 uA on the extracted core and 49.1 uA on the schematic (`signoff sim ... doubler --corner tt --at vdd=0.5`), with the ring slowed by its wiring from 13.3 to 6.1 MHz. The whole circuit on the extracted core reaches 0.537 V at tt, 0.5 V, 30 uA (`make extracted`).

## Layout

`layout/pump_core.py` reads `circuits/pump_core.sp` and draws each ring stage and each doubler as a cell: rows of devices under a channel of met2 tracks, one track a net, with the cell's MIM capacitors as arrays of equal cap_mim_m3_1 units on shared plates above them. The top level places three doublers above a channel of top-level tracks and the ring stages, with the enable and start-up devices, between the other two doublers below it. The ten phase tracks run the whole width of the core, so every phase carries the same wire. The two nets of each differential pair sit at opposite ends of every channel, and the top channel's tracks are 1 um apart, so that each ring node carries 149 to 201 fF of wiring capacitance in Magic's extraction. The doublers sit in rows on either side of that channel rather than at equal distance around the ring, which is listed in `signoff/pending`. The drawn core is 0.172 mm² (171,640 um², `signoff run signoff/pump_core.toml`), with no DRC error and an LVS match.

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

One block bench runs at one corner with `make ring CORNER=slow_cold` (also `doubler`, `ota`, `compensation`, `power_gate`, `divider`). `make layout` draws pump_core into `build/gds/pump_core.gds`, `make layout-png` renders `doc/pump_core.png` from it with KLayout, and `make pump CORNER=slow_cold` runs the pump-current bench of `signoff/pump_core.toml` on the extracted core. `make extracted` runs the regulation bench at tt, 0.5 V, 30 uA on the extracted core (`signoff/extracted/wacor_extracted.toml`, about 30 minutes). `make crossed` runs each block bench once at six crossings of the specification's ranges (`signoff/crossed/wacor_crossed.toml`). `make mismatch` runs the 300-sample start-up sweep at slow_cold, which takes hours and was not run for this landing.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`. `signoff/wacor.toml` lists pump_core, the OTA, the divider and the power gate, and its whole-circuit benches simulate the pump_core schematic. The circuit built on the extracted core reaches only 0.537 V at tt, 0.5 V, 30 uA, and one run on it takes about 28 minutes (listed in `signoff/pending`). `signoff/pump_core.toml` holds the drawn core alone: DRC, LVS, extraction, its pump-current row and the planted layout fault.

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


## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file |
| benches/ | plain ngspice decks, and `measure.py`, which turns the waveforms that a deck writes into its figures |
| signoff/ | `wacor.toml`, `pump_core.toml`, the copied locked limits, the pending list, `crossed/` (the crossed corners) and `extracted/` (the whole circuit on the extracted core) |
| layout/ | `pump_core.py`, the klayout.db script that draws pump_core, and `pump_core_png.py`, which renders the committed picture |
| doc/ | `design_review.rst` (the review table) and `failures.rst` (design failures met, with cause and fix) |
| tests/ | unit tests of `measure.py` and of the zero that the compensation bench reads; `tests/cases/` holds their input files, OTA stand-ins included, and the planted ring and layout faults |

Build output goes under `build/` and is never committed.
